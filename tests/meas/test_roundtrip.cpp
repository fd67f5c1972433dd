// Round trip through ngspice: obrix-meas pwl drives a resistive divider, ngspice writes
// the table with wrdata, and obrix-meas bits, eye and energy read it back. The divider
// halves the signal, so the answers are known: no errors at latency 0, a 400 mV eye
// (p - n = +-0.4 V halved to +-0.2 V), and 12.5 mW from a 2.5 V source into 500 ohm.
// Needs ngspice; when it cannot run, the test fails.
#include <cmath>

#include "harness.hpp"

namespace {

const char* const deck =
    "obrix-meas round trip\n"
    ".include src.spice\n"
    "Rp1 inp outp 1k\n"
    "Rp2 outp 0 1k\n"
    "Rn1 inn outn 1k\n"
    "Rn2 outn 0 1k\n"
    "* clocks rising (through 0 V) at the centres of the even and of the odd bits\n"
    "Vclka clka 0 PULSE(-0.5 0.5 1.02625n 10p 10p 52.5p 125p)\n"
    "Vclkb clkb 0 PULSE(-0.5 0.5 1.08875n 10p 10p 52.5p 125p)\n"
    "Vcc vcc 0 2.5\n"
    "Rload vcc 0 500\n"
    ".control\n"
    "set wr_singlescale\n"
    "set wr_vecnames\n"
    "tran 1p 25.5n\n"
    "linearize\n"
    "let d = v(outp) - v(outn)\n"
    "wrdata wave.txt v(outp) v(outn) d v(clka) v(clkb) i(vcc)\n"
    ".endc\n"
    ".end\n";

}  // namespace

TEST(ngspice_round_trip) {
    const std::string& ng = meas_test::env().ngspice;
    CHECK(!ng.empty());
    if (ng.empty()) return;
    const std::string dir = meas_test::tmp_path("roundtrip");
    CHECK_EQ(meas_test::run_shell("mkdir -p '" + dir + "'"), 0);
    auto r = meas_test::run_cli({"pwl", "--order", "7", "--seed", "0x7f", "--bits", "400", "--ui", "62.5p",
                                 "--edge", "20p", "--vcm", "0.9", "--vdiff", "0.4", "--delay", "1n",
                                 "--name", "src", "--nodes", "inp inn", "--bitsout", dir + "/sent.txt"});
    CHECK_EQ(r.code, 0);
    meas_test::write_text(dir + "/src.spice", r.out);
    meas_test::write_text(dir + "/deck.cir", deck);
    const int rc = meas_test::run_shell("cd '" + dir + "' && '" + ng + "' -b deck.cir >ngspice.log 2>&1");
    CHECK_EQ(rc, 0);
    if (rc != 0) return;
    const std::string wave = dir + "/wave.txt";

    r = meas_test::run_cli({"bits", "--wave", wave, "--sent", dir + "/sent.txt", "--ui", "62.5p", "--t0", "1n",
                            "--settle", "2n", "--threshold", "0", "--clock", "clka", "--data", "d",
                            "--clock", "clkb", "--data", "d", "--positions", "2"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("bit_errors"), 0.0);
    CHECK_EQ(r.fig("bits"), 376.0);
    CHECK_EQ(r.fig("latency_0"), 0.0);
    CHECK_EQ(r.fig("latency_1"), 0.0);
    CHECK_EQ(r.fig("position_0"), 0.0);
    CHECK_EQ(r.fig("position_1"), 1.0);
    CHECK_NEAR(r.fig("phase_ui_0"), 0.5, 1e-3);

    r = meas_test::run_cli({"eye", "--wave", wave, "--p", "outp", "--n", "outn", "--sent", dir + "/sent.txt",
                            "--ui", "62.5p", "--t0", "1n", "--from", "2n", "--to", "25n"});
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("eye_height_mv"), 400, 0.5);
    CHECK_NEAR(r.fig("eye_phase_ui"), 0.5, 0.01);
    CHECK_EQ(r.fig("eye_latency_ui"), 0.0);
    CHECK(r.fig("eye_width_ui") > 0.98);

    r = meas_test::run_cli({"energy", "--wave", wave, "--from", "2n", "--to", "25n", "--rate", "16g",
                            "--supply", "vcc:2.5"});
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("power_mw_vcc"), 12.5, 1e-6);
    CHECK_NEAR(r.fig("energy_pj_per_bit"), 0.78125, 1e-6);
}
