// Tests of the supply power and energy per bit: supplies with known currents.
#include <cmath>

#include "energy.hpp"
#include "harness.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;

namespace {

// 0 .. 10 ns in 10 ps steps. ngspice's sign: a source delivering power has negative current.
//   i(vcc):  -2 mA, with a -20 mA pulse from 4 to 6 ns (edges 4.00-4.01 and 5.99-6.00 ns):
//            mean over 0..10 ns = -(2 + 18 * (2.00 - 0.01) / 10) mA = -5.582 mA.
//   i(vdd):  -5 mA flat.
//   i(vramp): -(1 + t/10ns) mA: mean over [a, b] = -(1 + (a + b)/20ns) mA.
//   i(vsink): +1 mA (a source that absorbs power).
//   i(vidle): 0 everywhere (a source that carries no current: the wrong source, or an
//             unsupplied block); i(vlate): 0 up to 5 ns, then -1 mA.
Wave make_wave() {
    Wave w;
    w.source = "synthetic";
    w.names = {"time", "i(vcc)", "i(vdd)", "i(vramp)", "i(vsink)", "v(x)", "i(vidle)", "i(vlate)"};
    const std::size_t n = 1001;
    w.cols.assign(w.names.size(), std::vector<double>(n));
    for (std::size_t i = 0; i < n; ++i) {
        const double t = static_cast<double>(i) * 10e-12;
        double icc = -2e-3;
        if (i >= 401 && i <= 599) icc = -20e-3;
        w.cols[0][i] = t;
        w.cols[1][i] = icc;
        w.cols[2][i] = -5e-3;
        w.cols[3][i] = -(1e-3 + 1e-3 * t / 10e-9);
        w.cols[4][i] = 1e-3;
        w.cols[5][i] = 0.5;
        w.cols[6][i] = 0.0;
        w.cols[7][i] = i > 500 ? -1e-3 : 0.0;
    }
    return w;
}
const Wave& wave() {
    static const Wave w = make_wave();
    return w;
}

std::string wave_file() {
    static std::string path;
    if (path.empty()) {
        path = meas_test::tmp_path("energy.txt");
        meas_test::write_wave(path, wave().names, wave().cols);
    }
    return path;
}

}  // namespace

TEST(energy_mean_of_known_currents) {
    const auto& t = wave().time();
    CHECK_NEAR(mean_over(t, wave().column("vcc", NameKind::Current), 0, 10e-9), -5.582e-3, 1e-12);
    CHECK_NEAR(mean_over(t, wave().column("vdd", NameKind::Current), 1.234e-9, 8.765e-9), -5e-3, 1e-15);
    // a linear current between rows: exact under the trapezoidal rule
    const double a = 2.345e-9, b = 7.891e-9;
    CHECK_NEAR(mean_over(t, wave().column("vramp", NameKind::Current), a, b),
               -(1e-3 + 1e-3 * (a + b) / 2 / 10e-9), 1e-13);
    CHECK_THROWS(mean_over(t, wave().column("vdd", NameKind::Current), 5e-9, 11e-9), "not inside");
    CHECK_THROWS(mean_over(t, wave().column("vdd", NameKind::Current), 5e-9, 5e-9), "after --from");
}

TEST(energy_per_supply_and_total) {
    const auto r = measure_energy(wave(), {{"vcc", 2.5}, {"vdd", 1.2}}, 0, 10e-9, 16e9);
    CHECK_EQ(r.supplies.size(), std::size_t{2});
    CHECK_EQ(r.supplies[0].label, std::string("vcc"));
    CHECK_NEAR(r.supplies[0].power_w, 2.5 * 5.582e-3, 1e-12);
    CHECK_EQ(r.supplies[1].label, std::string("vdd"));
    CHECK_NEAR(r.supplies[1].power_w, 6e-3, 1e-12);
    CHECK_NEAR(r.power_w, 13.955e-3 + 6e-3, 1e-12);
    CHECK_NEAR(r.pj_per_bit, 19.955e-3 / 16e9 * 1e12, 1e-9);
    // listed in the other order: the same figures under the same names
    const auto q = measure_energy(wave(), {{"i(vdd)", 1.2}, {"vcc", 2.5}}, 0, 10e-9, 16e9);
    CHECK_EQ(q.supplies[0].label, std::string("vdd"));
    CHECK_NEAR(q.supplies[0].power_w, 6e-3, 1e-12);
    CHECK_NEAR(q.supplies[1].power_w, 2.5 * 5.582e-3, 1e-12);
    CHECK_NEAR(q.power_w, r.power_w, 1e-15);
}

TEST(energy_rejects_an_absorbing_supply_and_bad_input) {
    CHECK_THROWS(measure_energy(wave(), {{"vcc", 2.5}, {"vsink", 1.2}}, 0, 10e-9, 16e9), "absorbs");
    CHECK_THROWS(measure_energy(wave(), {{"vcc", -2.5}}, 0, 10e-9, 16e9), "absorbs");
    CHECK_THROWS(measure_energy(wave(), {{"vee", 2.5}}, 0, 10e-9, 16e9), "no column 'vee'");
    CHECK_THROWS(measure_energy(wave(), {{"vcc", 2.5}}, 0, 10e-9, 0), "--rate");
    CHECK_THROWS(measure_energy(wave(), {{"vcc", 2.5}, {"i(vcc)", 2.5}}, 0, 10e-9, 16e9), "twice");
    CHECK_THROWS(measure_energy(wave(), {}, 0, 10e-9, 16e9), "no --supply");
}

TEST(energy_rejects_a_supply_with_no_current) {
    // A zero current gives zero power, which would pass a lone max: it must be an error.
    CHECK_THROWS(measure_energy(wave(), {{"vcc", 2.5}, {"vidle", 1.2}}, 0, 10e-9, 16e9), "no current");
    CHECK_THROWS(measure_energy(wave(), {{"vidle", 1.2}, {"vcc", 2.5}}, 0, 10e-9, 16e9), "no current");
    // zero over the window only (the current flows after it)
    CHECK_THROWS(measure_energy(wave(), {{"vlate", 1.2}}, 1e-9, 4.9e-9, 16e9), "no current");
    // current in part of the window: measured, 1.2 V * 1 mA * (10 - 5.01 + 0.005) / 8 ns
    const auto r = measure_energy(wave(), {{"vlate", 1.2}}, 2e-9, 10e-9, 16e9);
    CHECK_NEAR(r.power_w, 1.2e-3 * (10 - 5.01 + 0.005) / 8, 1e-12);
}

TEST(energy_supply_labels) {
    CHECK_EQ(supply_label("i(xlane.vcc)"), std::string("xlane_vcc"));
    CHECK_EQ(supply_label("VDD"), std::string("vdd"));
    CHECK_EQ(supply_label("vcc#branch"), std::string("vcc"));
}

TEST(cli_energy_prints_the_figures) {
    auto r = meas_test::run_cli({"energy", "--wave", wave_file(), "--from", "0", "--to", "10n", "--rate",
                                 "16g", "--supply", "vcc:2.5", "--supply", "vdd:1.2"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.lines(), std::size_t{4});
    CHECK_NEAR(r.fig("power_mw_vcc"), 13.955, 1e-6);
    CHECK_NEAR(r.fig("power_mw_vdd"), 6.0, 1e-6);
    CHECK_NEAR(r.fig("power_mw"), 19.955, 1e-6);
    CHECK_NEAR(r.fig("energy_pj_per_bit"), 1.2471875, 1e-6);
    r = meas_test::run_cli({"energy", "--wave", wave_file(), "--from", "4n", "--to", "6n", "--rate", "16e9",
                            "--supply", "vdd:1.2", "--supply", "i(vcc):2.5"});
    CHECK_EQ(r.code, 0);
    // 4..6 ns: -20 mA except the two 10 ps edges (half way each): -(20 - 18 * 0.01/2) mA
    CHECK_NEAR(r.fig("power_mw_vcc"), 2.5 * (20 - 18 * 0.005), 1e-6);
}

TEST(cli_energy_exit_codes) {
    const std::vector<std::string> base{"energy", "--wave", wave_file(), "--from", "0", "--to", "10n",
                                        "--rate", "16g"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> a = base;
        a.insert(a.end(), extra.begin(), extra.end());
        return meas_test::run_cli(a);
    };
    auto r = with({"--supply", "vsink:1.2"});
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    CHECK(r.err.find("absorbs") != std::string::npos);
    r = with({"--supply", "vcc:2.5", "--supply", "vidle:1.2"});
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    CHECK(r.err.find("no current") != std::string::npos);
    CHECK_EQ(with({"--supply", "vcc"}).code, 2);
    CHECK_EQ(with({"--supply", "vcc:two"}).code, 2);
    CHECK_EQ(with({"--supply", "vnone:1.2"}).code, 2);
    CHECK_EQ(with({}).code, 2);
    std::vector<std::string> a = base;
    a[2] = meas_test::env().cases + "/empty.txt";
    a.push_back("--supply");
    a.push_back("vcc:1.2");
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    a[2] = meas_test::env().cases + "/backwards.txt";
    CHECK_EQ(meas_test::run_cli(a).code, 2);
}
