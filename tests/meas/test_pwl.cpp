// Tests of the PWL stimulus: levels, edges centred on the bit boundaries, polarity.
#include <cmath>
#include <sstream>

#include "harness.hpp"
#include "prbs.hpp"
#include "pwl.hpp"
#include "util.hpp"

using namespace obrix::meas;

namespace {

struct Source {
    std::string inst, node_p, node_m;
    std::vector<std::pair<double, double>> pts;
};

// Parse the two sources written by pwl_netlist (one header line, '+' lines, '+ )').
std::vector<Source> parse_sources(const std::string& text) {
    std::vector<Source> out;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        if (line[0] != '+') {
            std::istringstream h(line);
            Source s;
            std::string pwl;
            h >> s.inst >> s.node_p >> s.node_m >> pwl;
            if (pwl != "PWL(") meas_test::fail("bad source line: " + line, __FILE__, __LINE__);
            out.push_back(s);
            continue;
        }
        std::istringstream c(line.substr(1));
        std::string a, b;
        while (c >> a) {
            if (a == ")") break;
            if (!(c >> b)) {
                meas_test::fail("odd PWL line: " + line, __FILE__, __LINE__);
                break;
            }
            out.back().pts.emplace_back(std::stod(a), std::stod(b));
        }
    }
    return out;
}

double eval(const std::vector<std::pair<double, double>>& p, double t) {
    if (t <= p.front().first) return p.front().second;
    for (std::size_t i = 1; i < p.size(); ++i)
        if (t <= p[i].first)
            return p[i - 1].second +
                   (t - p[i - 1].first) / (p[i].first - p[i - 1].first) * (p[i].second - p[i - 1].second);
    return p.back().second;
}

const double UI = 62.5e-12, EDGE = 20e-12, VCM = 0.9, VDIFF = 0.4, DELAY = 1e-9;

}  // namespace

TEST(pwl_levels_edges_and_polarity) {
    // PRBS7 from 0x7f starts 0000001000001100...: bit 6 is the first 1.
    const auto bits = prbs_bits(7, 0x7f, 64);
    PwlConfig c{UI, EDGE, VCM, VDIFF, DELAY, "in", "inp", "inn"};
    const auto src = parse_sources(pwl_netlist(bits, c));
    CHECK_EQ(src.size(), std::size_t{2});
    if (src.size() != 2) return;
    CHECK_EQ(src[0].inst, std::string("Vin_p"));
    CHECK_EQ(src[0].node_p, std::string("inp"));
    CHECK_EQ(src[0].node_m, std::string("0"));
    CHECK_EQ(src[1].inst, std::string("Vin_n"));
    CHECK_EQ(src[1].node_p, std::string("inn"));
    const auto& p = src[0].pts;
    const auto& n = src[1].pts;
    // bit centres: p = vcm + vdiff/2 for a 1, vcm - vdiff/2 for a 0; n mirrored
    int bad = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        const double t = DELAY + (static_cast<double>(k) + 0.5) * UI;
        const double want = bits[k] ? VCM + VDIFF / 2 : VCM - VDIFF / 2;
        if (std::fabs(eval(p, t) - want) > 1e-9) ++bad;
        if (std::fabs(eval(n, t) - (2 * VCM - want)) > 1e-9) ++bad;
    }
    CHECK_EQ(bad, 0);
    // the first rising edge (bits 5 -> 6) is centred on the boundary at delay + 6 UI
    const double tb = DELAY + 6 * UI;
    CHECK_NEAR(eval(p, tb), VCM, 1e-9);
    CHECK_NEAR(eval(p, tb - EDGE / 2), VCM - VDIFF / 2, 1e-9);
    CHECK_NEAR(eval(p, tb - EDGE / 4), VCM - VDIFF / 4, 1e-9);
    CHECK_NEAR(eval(p, tb + EDGE / 4), VCM + VDIFF / 4, 1e-9);
    CHECK_NEAR(eval(p, tb + EDGE / 2), VCM + VDIFF / 2, 1e-9);
    CHECK_NEAR(eval(n, tb + EDGE / 4), VCM - VDIFF / 4, 1e-9);
    // before the delay the first bit's level is held
    CHECK_NEAR(eval(p, 0), VCM - VDIFF / 2, 1e-12);
    CHECK_NEAR(eval(p, DELAY * 0.999), VCM - VDIFF / 2, 1e-12);
    // p + n = 2 vcm at every point
    for (std::size_t i = 0; i < p.size(); ++i)
        if (std::fabs(p[i].second + eval(n, p[i].first) - 2 * VCM) > 1e-9) ++bad;
    CHECK_EQ(bad, 0);
    // times increase strictly, the last point ends the last bit
    for (std::size_t i = 1; i < p.size(); ++i)
        if (!(p[i].first > p[i - 1].first)) ++bad;
    CHECK_EQ(bad, 0);
    CHECK_NEAR(p.back().first, DELAY + 64 * UI, 1e-18);
}

TEST(pwl_points_only_at_transitions) {
    const std::vector<std::uint8_t> bits{1, 1, 0, 0, 0, 1};
    const auto pts = pwl_points(bits, 1.0, 0.2, 0.5, 1.0, -1.0);
    // start, two points per change (2), end
    CHECK_EQ(pts.size(), std::size_t{6});
    CHECK_NEAR(pts[1].first, 2.4, 1e-12);
    CHECK_NEAR(pts[1].second, 1.0, 1e-12);
    CHECK_NEAR(pts[2].first, 2.6, 1e-12);
    CHECK_NEAR(pts[2].second, -1.0, 1e-12);
    CHECK_NEAR(pts[3].first, 5.4, 1e-12);
    CHECK_NEAR(pts[4].first, 5.6, 1e-12);
    CHECK_NEAR(pts[5].first, 6.5, 1e-12);
}

TEST(pwl_idle_lead_starts_at_the_common_mode) {
    // Electrical idle before the first bit: the mid level until delay - edge/2, then the
    // first bit's level by delay + edge/2; a first bit of 0 and of 1 move opposite ways.
    const auto a = pwl_points({0, 1}, 1.0, 0.2, 0.5, 1.0, -1.0, true, 0.25);
    CHECK_EQ(a.size(), std::size_t{6});
    CHECK_NEAR(a[0].first, 0.0, 1e-12);
    CHECK_NEAR(a[0].second, 0.25, 1e-12);
    CHECK_NEAR(a[1].first, 0.4, 1e-12);
    CHECK_NEAR(a[1].second, 0.25, 1e-12);
    CHECK_NEAR(a[2].first, 0.6, 1e-12);
    CHECK_NEAR(a[2].second, -1.0, 1e-12);
    CHECK_NEAR(a[3].first, 1.4, 1e-12);
    CHECK_NEAR(a[4].second, 1.0, 1e-12);
    const auto b = pwl_points({1, 0}, 1.0, 0.2, 0.5, 1.0, -1.0, true, 0.25);
    CHECK_NEAR(b[2].second, 1.0, 1e-12);
    CHECK_NEAR(b[4].second, -1.0, 1e-12);
    // without the idle lead the first bit's level is held from time 0
    const auto c = pwl_points({1, 0}, 1.0, 0.2, 0.5, 1.0, -1.0);
    CHECK_NEAR(c[0].second, 1.0, 1e-12);
    CHECK_THROWS(pwl_points({1, 0}, 1.0, 0.2, 0.05, 1.0, -1.0, true, 0.0), "--lead idle");
}

TEST(pwl_rejects_bad_settings) {
    const std::vector<std::uint8_t> bits{0, 1};
    CHECK_THROWS(pwl_points(bits, 1.0, 1.0, 0, 1, 0), "--edge");
    CHECK_THROWS(pwl_points(bits, 1.0, 0.0, 0, 1, 0), "--edge");
    CHECK_THROWS(pwl_points(bits, 1.0, 0.1, -1, 1, 0), "--delay");
    CHECK_THROWS(pwl_points({}, 1.0, 0.1, 0, 1, 0), "no bits");
    PwlConfig c{UI, EDGE, VCM, VDIFF, DELAY, "in", "inp", ""};
    CHECK_THROWS(pwl_netlist(bits, c), "--nodes");
}

TEST(cli_pwl_writes_sources_and_bits) {
    const std::string bf = meas_test::tmp_path("pwl_bits.txt");
    auto r = meas_test::run_cli({"pwl", "--order", "7", "--seed", "0x7f", "--bits", "100", "--ui", "62.5p",
                                 "--edge", "20p", "--vcm", "0.9", "--vdiff", "0.4", "--delay", "1n",
                                 "--name", "tx", "--nodes", "pad_p pad_n", "--bitsout", bf});
    CHECK_EQ(r.code, 0);
    CHECK(r.out.rfind("Vtx_p pad_p 0 PWL(\n+ 0 0.7 ", 0) == 0);
    CHECK(r.out.find("\nVtx_n pad_n 0 PWL(\n+ 0 1.1 ") != std::string::npos);
    CHECK_EQ(meas_test::read_text(bf), bits_to_string(prbs_bits(7, 0x7f, 100)) + "\n");
    const auto src = parse_sources(r.out);
    CHECK_EQ(src.size(), std::size_t{2});
    for (const auto& args : std::vector<std::vector<std::string>>{
             {"pwl", "--order", "7", "--seed", "1", "--bits", "10", "--ui", "62.5p", "--edge", "70p",
              "--vcm", "0.9", "--vdiff", "0.4", "--name", "tx", "--nodes", "a b"},
             {"pwl", "--order", "7", "--seed", "1", "--bits", "10", "--ui", "62.5p", "--edge", "20p",
              "--vcm", "0.9", "--vdiff", "0.4", "--name", "tx", "--nodes", "a"},
             {"pwl", "--order", "7", "--seed", "1", "--bits", "10", "--ui", "62.5p", "--edge", "20p",
              "--vcm", "0.9", "--vdiff", "0.4", "--name", "tx", "--nodes", "a b c"},
             {"pwl", "--order", "7", "--seed", "1", "--bits", "10", "--ui", "62.5p", "--edge", "20p",
              "--vcm", "0.9", "--name", "tx", "--nodes", "a b"}}) {
        r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
    }
}

TEST(nrz_single_ended_levels_edges_and_skip) {
    // PRBS15 from seed 1, bits 85..224 (skip 85), 500 ps UI, 60 ps edges, 0 / 1.2 V.
    const std::vector<std::uint8_t> all = prbs_bits(15, 1, 225);
    const std::vector<std::uint8_t> bits(all.begin() + 85, all.end());
    const std::string bf = meas_test::tmp_path("nrz_bits.txt");
    auto r = meas_test::run_cli({"nrz", "--order", "15", "--seed", "1", "--skip", "85", "--bits", "140",
                                 "--ui", "500p", "--edge", "60p", "--low", "0", "--high", "1.2", "--name",
                                 "d0", "--node", "sd0", "--bitsout", bf});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(meas_test::read_text(bf), bits_to_string(bits) + "\n");
    const auto src = parse_sources(r.out);
    CHECK_EQ(src.size(), std::size_t{1});
    CHECK_EQ(src[0].inst, std::string("Vd0"));
    CHECK_EQ(src[0].node_p, std::string("sd0"));
    CHECK_EQ(src[0].node_m, std::string("0"));
    // mid-bit levels, and the crossing of 0.6 V exactly at each boundary k * ui
    for (std::size_t k = 0; k < bits.size(); ++k) {
        CHECK_NEAR(eval(src[0].pts, (k + 0.5) * 500e-12), bits[k] ? 1.2 : 0.0, 1e-12);
        if (k > 0 && bits[k] != bits[k - 1]) {
            CHECK_NEAR(eval(src[0].pts, k * 500e-12), 0.6, 1e-9);
            CHECK_NEAR(eval(src[0].pts, k * 500e-12 - 30e-12), bits[k - 1] ? 1.2 : 0.0, 1e-9);
            CHECK_NEAR(eval(src[0].pts, k * 500e-12 + 30e-12), bits[k] ? 1.2 : 0.0, 1e-9);
        }
    }
    // a delay moves every boundary
    r = meas_test::run_cli({"nrz", "--order", "15", "--seed", "1", "--skip", "85", "--bits", "140",
                            "--ui", "500p", "--edge", "60p", "--low", "0", "--high", "1.2", "--delay",
                            "62.5p", "--name", "d1", "--node", "sd1"});
    CHECK_EQ(r.code, 0);
    const auto s2 = parse_sources(r.out);
    for (std::size_t k = 1; k < bits.size(); ++k)
        if (bits[k] != bits[k - 1]) CHECK_NEAR(eval(s2[0].pts, k * 500e-12 + 62.5e-12), 0.6, 1e-9);
    for (const auto& args : std::vector<std::vector<std::string>>{
             {"nrz", "--order", "15", "--seed", "1", "--bits", "10", "--ui", "500p", "--edge", "60p",
              "--low", "1.2", "--high", "0", "--name", "d0", "--node", "sd0"},
             {"nrz", "--order", "15", "--seed", "1", "--bits", "10", "--ui", "500p", "--edge", "600p",
              "--low", "0", "--high", "1.2", "--name", "d0", "--node", "sd0"},
             {"nrz", "--order", "15", "--seed", "1", "--skip", "-1", "--bits", "10", "--ui", "500p",
              "--edge", "60p", "--low", "0", "--high", "1.2", "--name", "d0", "--node", "sd0"},
             {"nrz", "--order", "9", "--seed", "1", "--bits", "10", "--ui", "500p", "--edge", "60p",
              "--low", "0", "--high", "1.2", "--name", "d0", "--node", "sd0"},
             {"nrz", "--order", "15", "--seed", "1", "--bits", "10", "--ui", "500p", "--edge", "60p",
              "--low", "0", "--high", "1.2", "--name", "d0", "--node", "a b"}}) {
        r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
    }
}
