// Tests of the device-stress check: one device at a time pushed just over and just under
// each bound of each terminal pair, in both signs; worst picks in both orders; binary and
// ascii rawfiles with an op and a tran plot; missing and garbled inputs.
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <string>
#include <vector>

#include "harness.hpp"
#include "stress.hpp"
#include "util.hpp"

using namespace obrix::meas;

namespace {

// Card lines as ngspice's `listing e` writes them (copied from a run of the kit's
// devices, parameters shortened).
const char* const kLvN =
    "   287 : n.x1.xmn.nsg13_lv_nmos nd ng ns nb x1.xmn:sg13g2_lv_nmos_psp w=    5.0e-07     "
    "l=    1.3e-07     nf=    1.0e+00\n";
const char* const kLvP =
    "   414 : n.x1.xmp.nsg13_lv_pmos pd pg ps pb x1.xmp:sg13g2_lv_pmos_psp w=    1.0e-06     "
    "l=    1.3e-07\n";
const char* const kHvN =
    "   512 : n.x1.xmh.nsg13_hv_nmos hd hg hs hb x1.xmh:sg13g2_hv_nmos_psp w=    1.0e-06     "
    "l=    4.5e-07\n";
const char* const kNpn =
    "  1373 : q.x1.xq.qnpn13g2 qc qb qe x1.xq.s1 x1.xq.t x1.xq:npn13g2_nx_vbic dtemp=    "
    "0.0e+00     m=1\n";
const char* const kOthers =
    "\t* test\n"
    "  1246 : .model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27)\n"
    "  1889 : vdd vdd 0 1.2\n"
    "  1375 : r.x1.xq.rsub x1.xq.s1 0 r=   4.0e+02\n"
    "   900 : n.x1.xr.nrppd a b 0 x1.xr:res_rppd w=2e-06 l=4e-06\n"
    "   902 : n.x1.xs.nr1 a b 0 x1.xs.dt x1.xs:rmod_rsil l=2e-06 w=2.5e-06\n"
    "   903 : n.x1.xh.nr1 a b 0 x1.xh.dt x1.xh:rmod_rhigh l=2e-06 w=1e-06\n"
    "   901 : d.x1.xd.diodevdd_2kv pad vcc diodevdd_mod area=35\n"
    "  1485 : q.x1.xsk.q1 vcc x 0 x1.xsk:mod1_pnp area=    3.0e+01\n";

struct Plot {
    std::string name;
    bool with_time = true;
    std::vector<std::string> nodes;          // voltages v(NODE)
    std::vector<std::vector<double>> rows;   // [point][time?, node voltages...]
};

void write_raw(const std::string& path, const std::vector<Plot>& plots, bool binary) {
    std::ofstream f(path, std::ios::binary);
    for (const Plot& p : plots) {
        const std::size_t nv = p.nodes.size() + (p.with_time ? 1 : 0) + 1;  // + one current
        f << "Title: * test\nDate: today\nPlotname: " << p.name << "\nFlags: real\n"
          << "No. Variables: " << nv << "\nNo. Points: " << p.rows.size() << "\nVariables:\n";
        std::size_t k = 0;
        if (p.with_time) f << "\t" << k++ << "\ttime\ttime\n";
        for (const std::string& n : p.nodes) f << "\t" << k++ << "\tv(" << n << ")\tvoltage\n";
        f << "\t" << k++ << "\ti(vdd)\tcurrent\n";
        f << (binary ? "Binary:\n" : "Values:\n");
        for (std::size_t r = 0; r < p.rows.size(); ++r) {
            std::vector<double> v = p.rows[r];
            v.push_back(-1e-3);
            if (binary) {
                f.write(reinterpret_cast<const char*>(v.data()),
                        static_cast<std::streamsize>(v.size() * sizeof(double)));
            } else {
                f << " " << r;
                char buf[64];
                for (double x : v) {
                    std::snprintf(buf, sizeof buf, "\t%.15e\n", x);
                    f << buf;
                }
                f << "\n";
            }
        }
    }
}

// A device card alone; voltages of its terminals as one tran plot of three points, the
// middle one holding `mid` (the end points all 0.1 V apart from ground).
std::string one_device(const char* card) {
    const std::string path = meas_test::tmp_path("dev.txt");
    meas_test::write_text(path, std::string(kOthers) + card);
    return path;
}

std::string raw_with(const std::vector<std::string>& nodes, const std::vector<double>& mid,
                     bool binary = false) {
    Plot p;
    p.name = "Transient Analysis";
    p.nodes = nodes;
    std::vector<double> quiet(nodes.size() + 1, 0.1);
    quiet[0] = 0;
    p.rows.push_back(quiet);
    std::vector<double> m = mid;
    m.insert(m.begin(), 1e-9);
    p.rows.push_back(m);
    std::vector<double> q2 = quiet;
    q2[0] = 2e-9;
    p.rows.push_back(q2);
    const std::string path = meas_test::tmp_path(binary ? "w.bin.raw" : "w.raw");
    write_raw(path, {p}, binary);
    return path;
}

// Put +x/2 on terminal a and -x/2 on terminal b (others at 0): only the pair (a, b)
// comes near x; every other pair sees at most |x|/2.
std::vector<double> pair_voltages(std::size_t n, int a, int b, double x) {
    std::vector<double> v(n, 0.0);
    v[static_cast<std::size_t>(a)] = x / 2;
    v[static_cast<std::size_t>(b)] = -x / 2;
    return v;
}

// npn: (c, b, e) that put quantity q at x and keep the other two well inside.
std::vector<double> npn_voltages(const std::string& q, double x) {
    if (q == "vce") return {x, x > 0 ? 0.7 : x + 0.1, 0.0};
    if (q == "vbc") return {1.0, 1.0 + x, 0.5};
    return {x > 0 ? 1.4 : 0.0, x, 0.0};  // vbe
}

void check_kind(const char* card, StressKind kind, const std::vector<std::string>& nodes) {
    const auto devs = parse_device_listing(std::string(kOthers) + card, "test");
    CHECK_EQ(devs.size(), std::size_t(1));
    CHECK(devs[0].kind == kind);
    const std::string dpath = meas_test::tmp_path("kind.txt");
    meas_test::write_text(dpath, std::string(kOthers) + card);
    for (const StressLimit& L : stress_limits(kind)) {
        for (int sign = 0; sign < 2; ++sign) {
            const double bound = sign ? L.lo : L.hi;
            if (!std::isfinite(bound)) continue;  // an open side (reverse VBC)
            const double in = sign ? 1e-3 : -1e-3;  // step inside the range
            for (int over = 0; over < 2; ++over) {
                const double x = over ? bound - 2 * in : bound + in;  // 2 mV past, 1 mV short
                const std::vector<double> v = kind == StressKind::Npn
                    ? npn_voltages(L.quantity, x) : pair_voltages(nodes.size(), L.a, L.b, x);
                const std::string raw = raw_with(nodes, v, (sign + over) % 2 == 1);
                const StressResult r = check_stress(devs, raw, "");
                const std::string what = std::string(L.quantity) + (sign ? " low" : " high") +
                                         (over ? " over" : " under");
                if (r.over != static_cast<std::size_t>(over) || r.worst.size() != 1 ||
                    r.worst[0].quantity != L.quantity) {
                    meas_test::fail("stress " + what + ": over " + std::to_string(r.over) +
                                        ", worst " + (r.worst.empty() ? "-" : r.worst[0].quantity),
                                    __FILE__, __LINE__);
                    continue;
                }
                CHECK_NEAR(r.worst[0].value, x, 1e-12);
                CHECK_NEAR(r.worst[0].bound, bound, 1e-12);
                CHECK_NEAR(r.worst[0].margin, over ? -2e-3 : 1e-3, 1e-12);
                CHECK_NEAR(r.worst[0].time, 1e-9, 1e-21);
            }
        }
    }
}

}  // namespace

TEST(stress_lv_nmos_every_pair_both_signs) {
    check_kind(kLvN, StressKind::LvMos, {"nd", "ng", "ns", "nb"});
}
TEST(stress_lv_pmos_every_pair_both_signs) {
    check_kind(kLvP, StressKind::LvMos, {"pd", "pg", "ps", "pb"});
}
TEST(stress_hv_nmos_every_pair_both_signs) {
    check_kind(kHvN, StressKind::HvMos, {"hd", "hg", "hs", "hb"});
}
TEST(stress_npn_every_pair_both_signs) {
    check_kind(kNpn, StressKind::Npn, {"qc", "qb", "qe"});
}

TEST(stress_limit_values) {
    // the figures themselves, so that a changed constant fails here
    auto find = [](StressKind k, const std::string& q) {
        for (const StressLimit& L : stress_limits(k))
            if (q == L.quantity) return L;
        return StressLimit{"", 0, 0, 0, 0, ""};
    };
    CHECK_EQ(find(StressKind::LvMos, "vds").hi, 1.5);
    CHECK_EQ(find(StressKind::LvMos, "vgs").lo, -1.5);
    CHECK_EQ(find(StressKind::LvMos, "vgd").hi, 1.5);
    CHECK_EQ(find(StressKind::LvMos, "vdb").hi, 1.6);
    CHECK_EQ(find(StressKind::LvMos, "vsb").lo, -1.6);
    CHECK_EQ(find(StressKind::LvMos, "vgb").hi, 1.6);
    // hv: the kit's card (VGS_MAX = VGD_MAX = VDS_MAX = VGB_MAX = 3.0, VDB_MAX = VSB_MAX
    // = 1.6), both signs; the 3.3 V of the card file's comment header is not a limit
    CHECK_EQ(find(StressKind::HvMos, "vds").hi, 3.0);
    CHECK_EQ(find(StressKind::HvMos, "vds").lo, -3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgs").hi, 3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgs").lo, -3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgd").hi, 3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgd").lo, -3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgb").hi, 3.0);
    CHECK_EQ(find(StressKind::HvMos, "vgb").lo, -3.0);
    CHECK_EQ(find(StressKind::HvMos, "vdb").hi, 1.6);
    CHECK_EQ(find(StressKind::HvMos, "vdb").lo, -1.6);
    CHECK_EQ(find(StressKind::HvMos, "vsb").hi, 1.6);
    CHECK_EQ(find(StressKind::HvMos, "vsb").lo, -1.6);
    CHECK_EQ(stress_limits(StressKind::HvMos).size(), std::size_t(6));
    // hv terminal order: vdb = d - b, vsb = s - b, vgb = g - b (d g s b = 0 1 2 3)
    CHECK_EQ(find(StressKind::HvMos, "vdb").a, 0);
    CHECK_EQ(find(StressKind::HvMos, "vdb").b, 3);
    CHECK_EQ(find(StressKind::HvMos, "vsb").a, 2);
    CHECK_EQ(find(StressKind::HvMos, "vsb").b, 3);
    CHECK_EQ(find(StressKind::HvMos, "vgb").a, 1);
    CHECK_EQ(find(StressKind::HvMos, "vgb").b, 3);
    CHECK_EQ(find(StressKind::Npn, "vce").hi, 1.5);
    CHECK_EQ(find(StressKind::Npn, "vbc").hi, 0.3);
    CHECK(std::isinf(find(StressKind::Npn, "vbc").lo));
    CHECK_EQ(find(StressKind::Npn, "vbe").hi, 1.6);
    // terminal order: vgs = g - s, vbc = b - c, vce = c - e
    CHECK_EQ(find(StressKind::LvMos, "vgs").a, 1);
    CHECK_EQ(find(StressKind::LvMos, "vgs").b, 2);
    CHECK_EQ(find(StressKind::Npn, "vbc").a, 1);
    CHECK_EQ(find(StressKind::Npn, "vbc").b, 0);
}

TEST(stress_npn_forward_vbc_sign) {
    // VBC = +0.35 V is over (forward); VBC = -0.35 V is fine. A swapped sign fails here.
    const auto devs = parse_device_listing(std::string(kOthers) + kNpn, "test");
    const std::vector<std::string> n = {"qc", "qb", "qe"};
    StressResult r = check_stress(devs, raw_with(n, {1.0, 1.35, 0.5}), "");
    CHECK_EQ(r.over, std::size_t(1));
    CHECK_EQ(r.worst[0].quantity, std::string("vbc"));
    CHECK_NEAR(r.worst[0].value, 0.35, 1e-12);
    r = check_stress(devs, raw_with(n, {1.35, 1.0, 0.3}), "");
    CHECK_EQ(r.over, std::size_t(0));
}

TEST(stress_worst_in_both_orders) {
    // Two devices over by different amounts, listed in both orders: the larger is first.
    const std::vector<std::string> n = {"nd", "ng", "ns", "nb", "pd", "pg", "ps", "pb"};
    // nmos vds 1.70 V (200 mV over), pmos vds -1.55 V (50 mV over)
    const std::vector<double> mid = {1.7, 0.5, 0, 0, 0, 0.5, 1.55, 1.55};
    for (int order = 0; order < 2; ++order) {
        const std::string text = std::string(kOthers) + (order ? kLvP : kLvN) + (order ? kLvN : kLvP);
        const auto devs = parse_device_listing(text, "test");
        const StressResult r = check_stress(devs, raw_with(n, mid), "");
        CHECK_EQ(r.over, std::size_t(2));
        CHECK_EQ(r.worst[0].device, std::string("n.x1.xmn.nsg13_lv_nmos"));
        CHECK_NEAR(r.worst[0].margin, -0.2, 1e-12);
        CHECK_EQ(r.worst[1].device, std::string("n.x1.xmp.nsg13_lv_pmos"));
        CHECK_NEAR(r.worst[1].margin, -0.05, 1e-12);
    }
    // One device over at two times by unequal amounts, in both time orders.
    const auto devs = parse_device_listing(std::string(kOthers) + kLvN, "test");
    for (int order = 0; order < 2; ++order) {
        Plot p;
        p.name = "Transient Analysis";
        p.nodes = {"nd", "ng", "ns", "nb"};
        const double a = order ? 1.9 : 1.6, b = order ? 1.6 : 1.9;
        p.rows = {{0, 0.1, 0.1, 0, 0}, {1e-9, a, 0.5, 0, 0}, {2e-9, b, 0.5, 0, 0}, {3e-9, 0.1, 0, 0, 0}};
        const std::string path = meas_test::tmp_path("order.raw");
        write_raw(path, {p}, true);
        const StressResult r = check_stress(devs, path, "");
        CHECK_EQ(r.over, std::size_t(1));
        CHECK_NEAR(r.worst[0].margin, -0.4, 1e-12);  // vdb 1.9 - 1.6 = 0.3; vds 1.9 - 1.5 = 0.4
        CHECK_EQ(r.worst[0].quantity, std::string("vds"));
        CHECK_NEAR(r.worst[0].time, order ? 1e-9 : 2e-9, 1e-21);
    }
}

TEST(stress_op_and_tran_plots) {
    // The op plot (no time) holds the over-stress, the tran plot none: both are read.
    const auto devs = parse_device_listing(std::string(kOthers) + kLvN + kNpn, "test");
    Plot op;
    op.name = "Operating Point";
    op.with_time = false;
    op.nodes = {"nd", "ng", "ns", "nb", "qc", "qb", "qe"};
    op.rows = {{2.0, 1.0, 0, 0, 1.0, 0.8, 0.0}};  // vgs 1.0, vgd -1.0, vds 2.0, vdb 2.0
    Plot tr;
    tr.name = "Transient Analysis";
    tr.nodes = op.nodes;
    tr.rows = {{0, 0.2, 0, 0, 0, 1.0, 0.8, 0.0}, {1e-9, 0.3, 0, 0, 0, 1.2, 0.8, 0.0}};
    for (int binary = 0; binary < 2; ++binary) {
        const std::string path = meas_test::tmp_path("two.raw");
        write_raw(path, {op, tr}, binary == 1);
        const StressResult r = check_stress(devs, path, "");
        CHECK_EQ(r.plots, std::size_t(2));
        CHECK_EQ(r.points, std::size_t(3));
        CHECK_EQ(r.over, std::size_t(1));
        CHECK_EQ(r.worst[0].plot, std::string("Operating Point"));
        CHECK_NEAR(r.worst[0].value, 2.0, 1e-12);  // vds 2.0 (margin -0.5) beyond vdb (-0.4)
        CHECK_EQ(r.worst[0].quantity, std::string("vds"));
        CHECK_NEAR(r.worst[1].margin, 0.3, 1e-12);  // npn: vce 1.2 at 1 ns, 0.3 V inside
    }
}

TEST(stress_prefix_and_ground) {
    const std::string text = std::string(kOthers) + kLvN +
        "   300 : n.x2.xa.nsg13_lv_nmos 0 g2 0 0 x2.xa:sg13g2_lv_nmos_psp w=1e-6 l=1e-6\n";
    const auto devs = parse_device_listing(text, "test");
    CHECK_EQ(devs.size(), std::size_t(2));
    const std::vector<std::string> n = {"nd", "ng", "ns", "nb", "g2"};
    const std::string raw = raw_with(n, {0.2, 0.2, 0, 0, 1.55});
    StressResult r = check_stress(devs, raw, "x2.");
    CHECK_EQ(r.devices, std::size_t(1));
    CHECK_EQ(r.over, std::size_t(1));  // vgs 1.55 with d, s, b at ground
    r = check_stress(devs, raw, "x1.");
    CHECK_EQ(r.over, std::size_t(0));
    CHECK_THROWS(check_stress(devs, raw, "x3."), "no device under prefix");
}

TEST(stress_save_list) {
    const auto devs = parse_device_listing(std::string(kOthers) + kLvN + kNpn, "test");
    std::string text;
    CHECK_EQ(stress_save_lines(devs, text), std::size_t(7));
    CHECK(text.find(".save v(nb) v(nd) v(ng) v(ns) v(qb) v(qc) v(qe)\n") == 0);
    CHECK(text.find("x1.xq.s1") == std::string::npos);
}

TEST(stress_rejects_bad_listings) {
    CHECK_THROWS(read_device_listing(meas_test::tmp_path("nothere.txt")), "nothere");
    CHECK_THROWS(parse_device_listing("", "t"), "no card lines");
    CHECK_THROWS(parse_device_listing("just some text\nno cards\n", "t"), "no card lines");
    CHECK_THROWS(parse_device_listing(kOthers, "t"), "no MOS or bipolar device");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) +
                     "   12 : n.x1.xc.nmoscl a b c d x1.xc:nmoscl_psp w=1e-6\n", "t"),
                 "does not know");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) +
                     "   13 : q.x1.xq.qnpn13g2v c b e s t x1.xq:npn13g2v_vbic m=1\n", "t"),
                 "does not know");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) +
                     "   17 : n.x1.xr.nr1 a b 0 x1.xr.dt x1.xr:rmod_nokit l=2e-06 w=1e-06\n", "t"),
                 "does not know");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) + "   14 : m1 d g s b nch w=1e-6\n", "t"),
                 "built-in model");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) +
                     "   15 : n.x1.xm.nsg13_lv_nmos d g s x1.xm:sg13g2_lv_nmos_psp w=1e-6\n", "t"),
                 "not 4");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) + "   16 : n.x1.xm.nsg13_lv_nmos\n", "t"),
                 "garbled device card");
    CHECK_THROWS(parse_device_listing(std::string(kOthers) + kLvN + kLvN, "t"), "listed twice");
}

TEST(stress_rejects_bad_rawfiles) {
    const auto devs = parse_device_listing(std::string(kOthers) + kLvN, "test");
    const std::vector<std::string> n = {"nd", "ng", "ns", "nb"};
    CHECK_THROWS(check_stress(devs, meas_test::tmp_path("none.raw"), ""), "cannot read");
    const std::string empty = meas_test::tmp_path("empty.raw");
    meas_test::write_text(empty, "");
    CHECK_THROWS(check_stress(devs, empty, ""), "empty rawfile");
    const std::string text = meas_test::tmp_path("text.raw");
    meas_test::write_text(text, "time v(nd)\n0 1\n");
    CHECK_THROWS(check_stress(devs, text, ""), "not an ngspice rawfile");
    // a node the device needs is not saved
    CHECK_THROWS(check_stress(devs, raw_with({"nd", "ng", "ns"}, {0, 0, 0}), ""), "no voltage of node nb");
    // binary and ascii cut short
    for (int binary = 0; binary < 2; ++binary) {
        const std::string good = raw_with(n, {0.1, 0.1, 0.1, 0.1}, binary == 1);
        std::string s = meas_test::read_text(good);
        const std::string cut = meas_test::tmp_path("cut.raw");
        meas_test::write_text(cut, s.substr(0, s.size() - (binary ? 12 : 30)));
        CHECK_THROWS(check_stress(devs, cut, ""), "cut short");
    }
    // complex data, garbled variable line, no points, a NaN, time going back
    const std::string good = raw_with(n, {0.1, 0.1, 0.1, 0.1});
    const std::string s = meas_test::read_text(good);
    auto variant = [&](const std::string& from, const std::string& to) {
        std::string t = s;
        const std::size_t at = t.find(from);
        CHECK(at != std::string::npos);
        if (at != std::string::npos) t.replace(at, from.size(), to);
        const std::string p = meas_test::tmp_path("variant.raw");
        meas_test::write_text(p, t);
        return p;
    };
    CHECK_THROWS(check_stress(devs, variant("Flags: real", "Flags: complex"), ""), "complex");
    CHECK_THROWS(check_stress(devs, variant("\t1\tv(nd)\tvoltage", "\t7\tv(nd)"), ""), "garbled variable");
    CHECK_THROWS(check_stress(devs, variant("No. Points: 3", "No. Points: 0"), ""), "no points");
    CHECK_THROWS(check_stress(devs, variant("No. Points: 3", "No. Points: x"), ""), "No. Points");
    CHECK_THROWS(check_stress(devs, variant("\t1.000000000000000e-09", "\tnan"), ""), "");
    CHECK_THROWS(check_stress(devs, variant("\t2.000000000000000e-09", "\t5.000000000000000e-10"), ""),
                 "time does not increase");
    CHECK_THROWS(check_stress(devs, variant("Values:", "Nothing:"), ""), "not an ngspice rawfile");
}

TEST(cli_stress_prints_the_figures) {
    const std::string dev = one_device(kLvN);
    const std::string raw = raw_with({"nd", "ng", "ns", "nb"}, {1.55, 0.5, 0, 0});
    meas_test::Run r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("device_overstress"), 1.0);
    CHECK_EQ(r.fig("devices_checked"), 1.0);
    CHECK_EQ(r.fig("stress_points"), 3.0);
    CHECK_NEAR(r.fig("worst_margin_mv"), -50.0, 1e-6);
    CHECK(r.err.find("n.x1.xmn.nsg13_lv_nmos vds = 1.55") != std::string::npos);
    r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw_with({"nd", "ng", "ns", "nb"},
                                                                           {1.45, 0.5, 0, 0})});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("device_overstress"), 0.0);
    CHECK_NEAR(r.fig("worst_margin_mv"), 50.0, 1e-6);
    const std::string sv = meas_test::tmp_path("save.spice");
    r = meas_test::run_cli({"stress", "--devices", dev, "--save-list", sv});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("stress_nodes"), 4.0);
    CHECK_EQ(meas_test::read_text(sv), std::string(".save v(nb) v(nd) v(ng) v(ns)\n"));
}

TEST(cli_stress_errors_exit_2_with_no_figure) {
    const std::string dev = one_device(kLvN);
    const std::string raw = raw_with({"nd", "ng", "ns", "nb"}, {0.1, 0.1, 0.1, 0.1});
    const std::vector<std::vector<std::string>> bad = {
        {"stress"},
        {"stress", "--devices", dev},
        {"stress", "--raw", raw},
        {"stress", "--devices", dev, "--raw", meas_test::tmp_path("missing.raw")},
        {"stress", "--devices", meas_test::tmp_path("missing.txt"), "--raw", raw},
        {"stress", "--devices", dev, "--raw", raw, "--top", "-1"},
        {"stress", "--devices", dev, "--raw", raw, "--top", "x"},
        {"stress", "--devices", dev, "--raw", raw, "--bogus", "1"},
        {"stress", "--devices", dev, "--raw", raw, "--raw", raw},
        {"stress", "--devices", dev, "--raw"},
        {"stress", "--devices", dev, "--raw", raw, "--save-list", meas_test::tmp_path("s.txt")},
        {"stress", "--devices", dev, "--raw", raw, "--prefix", "nothing."},
    };
    meas_test::expect_exit_2(bad, __FILE__, __LINE__);
}

TEST(cli_stress_lists_every_device_over_a_limit) {
    // two devices over, one inside; --top 0 still names both that are over, and only them;
    // --top 1 adds the one inside
    const std::string dev = meas_test::tmp_path("dev3.txt");
    meas_test::write_text(dev, std::string(kOthers) + kLvN + kHvN + kLvP);
    const std::string raw = raw_with({"nd", "ng", "ns", "nb", "hd", "hg", "hs", "hb", "pd", "pg", "ps", "pb"},
                                     {1.55, 0.5, 0, 0, 1.7, 0, 0, 0, 0.1, 0.1, 0.1, 0.1});
    meas_test::Run r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw, "--top", "0"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("device_overstress"), 2.0);
    CHECK(r.err.find("n.x1.xmn.nsg13_lv_nmos vds") != std::string::npos);
    CHECK(r.err.find("n.x1.xmh.nsg13_hv_nmos vdb") != std::string::npos);
    CHECK(r.err.find("n.x1.xmp.nsg13_lv_pmos") == std::string::npos);
    r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw, "--top", "1"});
    CHECK_EQ(r.code, 0);
    CHECK(r.err.find("n.x1.xmp.nsg13_lv_pmos") != std::string::npos);
}

TEST(stress_window_takes_only_its_points) {
    // One NMOS over at 1 ns only (raw_with: 0.1 V at 0 and 2 ns): a window that holds 1 ns
    // finds it, one on either side does not; the points counted are the window's.
    const auto devs = parse_device_listing(std::string(kOthers) + kLvN, "test");
    for (int binary = 0; binary < 2; ++binary) {
        const std::string raw = raw_with({"nd", "ng", "ns", "nb"}, {1.7, 0.5, 0, 0}, binary == 1);
        StressResult r = check_stress(devs, raw, "", StressWindow{0.5e-9, 1.5e-9});
        CHECK_EQ(r.over, std::size_t(1));
        CHECK_EQ(r.points, std::size_t(1));
        CHECK_NEAR(r.worst[0].time, 1e-9, 1e-21);
        r = check_stress(devs, raw, "", StressWindow{1.5e-9, 3e-9});
        CHECK_EQ(r.over, std::size_t(0));
        CHECK_EQ(r.points, std::size_t(1));
        r = check_stress(devs, raw, "", StressWindow{-1.0, 0.0});  // the first point alone
        CHECK_EQ(r.over, std::size_t(0));
        CHECK_EQ(r.points, std::size_t(1));
        CHECK_NEAR(r.worst[0].time, 0.0, 1e-21);
        r = check_stress(devs, raw, "", StressWindow{1e-9, 1e-9});  // bounds belong to the window
        CHECK_EQ(r.over, std::size_t(1));
        CHECK_THROWS(check_stress(devs, raw, "", StressWindow{1.1e-9, 1.9e-9}), "no point in the window");
        CHECK_THROWS(check_stress(devs, raw, "", StressWindow{2e-9, 1e-9}), "start is after its end");
    }
    // An op plot's point is at t = 0: a window from 0 takes it, one from 1 ps does not.
    Plot op;
    op.name = "Operating Point";
    op.with_time = false;
    op.nodes = {"nd", "ng", "ns", "nb"};
    op.rows = {{2.0, 1.0, 0, 0}};
    const std::string path = meas_test::tmp_path("opw.raw");
    write_raw(path, {op}, true);
    CHECK_EQ(check_stress(devs, path, "", StressWindow{0.0, 1e-9}).over, std::size_t(1));
    CHECK_THROWS(check_stress(devs, path, "", StressWindow{1e-12, 1e-9}), "no point in the window");
}

TEST(cli_stress_window_and_over_list) {
    const std::string dev = meas_test::tmp_path("dev3w.txt");
    meas_test::write_text(dev, std::string(kOthers) + kLvN + kHvN + kLvP);
    const std::string raw = raw_with({"nd", "ng", "ns", "nb", "hd", "hg", "hs", "hb", "pd", "pg", "ps", "pb"},
                                     {1.55, 0.5, 0, 0, 1.7, 0, 0, 0, 0.1, 0.1, 0.1, 0.1});
    const std::string list = meas_test::tmp_path("over.txt");
    meas_test::Run r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw, "--over-list", list,
                                           "--from", "0.5n", "--to", "1.5n"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("device_overstress"), 2.0);
    CHECK_EQ(r.fig("stress_points"), 1.0);
    // worst first: the hv NMOS's vdb 1.7 V is 100 mV over, the lv NMOS's vds 1.55 V 50 mV
    CHECK_EQ(meas_test::read_text(list), std::string("n.x1.xmh.nsg13_hv_nmos\nn.x1.xmn.nsg13_lv_nmos\n"));
    r = meas_test::run_cli({"stress", "--devices", dev, "--raw", raw, "--over-list", list, "--to", "0.5n"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("device_overstress"), 0.0);
    CHECK_EQ(meas_test::read_text(list), std::string(""));
    const std::vector<std::vector<std::string>> bad = {
        {"stress", "--devices", dev, "--raw", raw, "--from", "x"},
        {"stress", "--devices", dev, "--raw", raw, "--from", "2n", "--to", "1n"},
        {"stress", "--devices", dev, "--raw", raw, "--from", "1.1n", "--to", "1.9n"},
        {"stress", "--devices", dev, "--raw", raw, "--over-list", meas_test::tmp_path("no/such/dir/x.txt")},
        {"stress", "--devices", dev, "--save-list", meas_test::tmp_path("s2.txt"), "--to", "1n"},
    };
    meas_test::expect_exit_2(bad, __FILE__, __LINE__);
}
