// Tests of `settled`: the settled file's last point against the run file's first point, the
// worst node picked whichever node it is, internal nodes and ground left out, a node over
// the bound failing with its name, and missing, garbled or too small inputs failing.
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "harness.hpp"
#include "settled.hpp"
#include "util.hpp"

using namespace obrix::meas;

namespace {

// An ascii rawfile of one tran plot: time, then v(NODE) for each node, then one current.
std::string raw(const std::string& name, const std::vector<std::string>& nodes,
                const std::vector<std::vector<double>>& points) {
    std::ostringstream f;
    f << "Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
      << "No. Variables: " << nodes.size() + 2 << "\nNo. Points: " << points.size() << "\nVariables:\n"
      << "\t0\ttime\ttime\n";
    for (std::size_t i = 0; i < nodes.size(); ++i) f << "\t" << i + 1 << "\tv(" << nodes[i] << ")\tvoltage\n";
    f << "\t" << nodes.size() + 1 << "\ti(vdd)\tcurrent\nValues:\n";
    for (std::size_t k = 0; k < points.size(); ++k) {
        f << " " << k << "\t" << 1e-12 * static_cast<double>(k) << "\n";
        for (double v : points[k]) f << "\t" << v << "\n";
        f << "\t-1e-3\n";
    }
    const std::string path = meas_test::tmp_path(name);
    meas_test::write_text(path, f.str());
    return path;
}

const std::vector<std::string> kNodes = {"a", "b", "x.q#int", "c", "0"};

// settled: its FIRST point equals the run's start (so reading the wrong point gives 0 mV);
// its last point is a = 1.0, b = 2.0, c = 0.5. run: first point a +3 mV, b -100 mV, c equal,
// the internal node and ground off by volts (left out); its LAST point far off everywhere.
std::string settled_file() {
    return raw("settled.raw", kNodes, {{1.003, 1.9, 9.0, 0.5, 7.0}, {1.0, 2.0, 0.0, 0.5, 0.0}});
}
std::string run_file(double da, double db) {
    return raw("run.raw", kNodes, {{1.0 + da, 2.0 + db, 9.0, 0.5, 7.0}, {5.0, 5.0, 5.0, 5.0, 5.0}});
}

}  // namespace

TEST(settled_picks_the_largest_change_of_the_right_points) {
    SettledResult r = compare_settled(settled_file(), run_file(0.003, -0.100));
    CHECK_EQ(r.nodes, std::size_t(3));
    CHECK_EQ(r.by_change.front().node, std::string("b"));
    CHECK_NEAR(r.by_change.front().run - r.by_change.front().settled, -0.100, 1e-9);
    // the other node the worst, with the other sign
    r = compare_settled(settled_file(), run_file(0.200, 0.001));
    CHECK_EQ(r.by_change.front().node, std::string("a"));
    CHECK_NEAR(r.by_change.front().run - r.by_change.front().settled, 0.200, 1e-9);
}

TEST(cli_settled_passes_within_the_bound_and_fails_over_it) {
    meas_test::Run r = meas_test::run_cli({"settled", "--settled", settled_file(), "--run",
                                           run_file(0.003, -0.100), "--max-mv", "150", "--min-nodes", "3"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("settled_nodes"), 3.0);
    CHECK_NEAR(r.fig("settled_max_dv_mv"), 100.0, 1e-6);
    r = meas_test::run_cli({"settled", "--settled", settled_file(), "--run", run_file(0.003, -0.100),
                            "--max-mv", "50", "--min-nodes", "3"});
    CHECK_EQ(r.code, 1);
    CHECK(r.out.empty());
    CHECK(r.err.find("  b 2 V settled, 1.9 V") != std::string::npos);
    CHECK(r.err.find("  a ") == std::string::npos);  // 3 mV: inside the bound, not named
}

TEST(cli_settled_errors_exit_2) {
    const std::string s = settled_file(), g = run_file(0, 0);
    const std::string garbled = meas_test::tmp_path("garbled.raw");
    meas_test::write_text(garbled, "Title: x\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                                   "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n");
    const std::vector<std::vector<std::string>> bad = {
        {"settled"},
        {"settled", "--settled", s, "--run", g},
        {"settled", "--settled", s, "--max-mv", "5"},
        {"settled", "--settled", s, "--run", g, "--max-mv", "0"},
        {"settled", "--settled", s, "--run", g, "--max-mv", "x"},
        {"settled", "--settled", s, "--run", meas_test::tmp_path("missing.raw"), "--max-mv", "5", "--min-nodes", "3"},
        {"settled", "--settled", s, "--run", garbled, "--max-mv", "5", "--min-nodes", "1"},
        {"settled", "--settled", s, "--run", g, "--max-mv", "5"},  // 3 common nodes, fewer than 100
        {"settled", "--settled", s, "--run", g, "--max-mv", "5", "--bogus", "1"},
    };
    meas_test::expect_exit_2(bad, __FILE__, __LINE__);
}

TEST(cli_lastpoint_writes_the_last_points_nodeset) {
    // settled_file(): first point a 1.003, b 1.9, c 0.5; last point a 1.0, b 2.0, c 0.5; the
    // internal node and ground are left out, and so is the current
    const std::string ns = meas_test::tmp_path("ns.spice");
    meas_test::Run r = meas_test::run_cli({"lastpoint", "--raw", settled_file(), "--nodeset", ns, "--min", "3"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("lastpoint_nodes"), 3.0);
    CHECK_NEAR(r.fig("lastpoint_time_s"), 1e-12, 1e-24);
    CHECK_EQ(meas_test::read_text(ns),
             std::string(".nodeset v(a)=1.0000000000e+00 v(b)=2.0000000000e+00 v(c)=5.0000000000e-01\n"));
    // nine nodes: eight a line
    std::vector<std::string> nine;
    for (int i = 0; i < 9; ++i) nine.push_back("n" + std::to_string(i));
    const std::string big = raw("nine.raw", nine, {{0, 0, 0, 0, 0, 0, 0, 0, 0}, {1, 2, 3, 4, 5, 6, 7, 8, 9}});
    r = meas_test::run_cli({"lastpoint", "--raw", big, "--nodeset", ns, "--min", "9"});
    CHECK_EQ(r.code, 0);
    const std::string text = meas_test::read_text(ns);
    CHECK(text.find(".nodeset v(n0)=1.0000000000e+00") == 0);
    CHECK(text.find("\n.nodeset v(n8)=9.0000000000e+00\n") != std::string::npos);
    // the last value of a current
    r = meas_test::run_cli({"lastpoint", "--raw", settled_file(), "--value", "i(vdd)"});
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("value"), -1e-3, 1e-15);
    r = meas_test::run_cli({"lastpoint", "--raw", settled_file(), "--value", "v(b)"});
    CHECK_NEAR(r.fig("value"), 2.0, 1e-12);
}

TEST(cli_lastpoint_errors_exit_2) {
    const std::string s = settled_file(), ns = meas_test::tmp_path("ns2.spice");
    const std::string garbled = meas_test::tmp_path("garbled2.raw");
    meas_test::write_text(garbled, "Title: x\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                                   "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-9\n");
    const std::vector<std::vector<std::string>> bad = {
        {"lastpoint"},
        {"lastpoint", "--raw", s},
        {"lastpoint", "--raw", s, "--nodeset", ns, "--value", "v(a)"},
        {"lastpoint", "--raw", s, "--nodeset", ns},  // 3 nodes, fewer than 100
        {"lastpoint", "--raw", s, "--nodeset", ns, "--min", "0"},
        {"lastpoint", "--raw", s, "--value", "v(nothing)"},
        {"lastpoint", "--raw", s, "--value", "v(a)", "--min", "1"},
        {"lastpoint", "--raw", meas_test::tmp_path("missing.raw"), "--value", "v(a)"},
        {"lastpoint", "--raw", garbled, "--value", "v(a)"},
        {"lastpoint", "--raw", s, "--nodeset", meas_test::tmp_path("no/dir/ns.spice"), "--min", "1"},
    };
    meas_test::expect_exit_2(bad, __FILE__, __LINE__);
}
