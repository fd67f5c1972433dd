// obrix-model: the command line.
//
//   obrix-model run --params FILE [--seed S] [--boost K] [--prbs 7|31] [--trace CSV]
//                   [--scan CSV] [--jtol-steps N] [--ppm P] [--gains G]
//                   [--front-end tables|direct]
//   obrix-model scenario NAME --params FILE [--seed S]
//   obrix-model scenario list
//
// Figures go to stdout as "name = number", notes as lines starting "note:"; every error
// goes to stderr with a non-zero exit and nothing on stdout (stdout is written at the end).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "params.hpp"
#include "scenarios.hpp"
#include "session.hpp"

using namespace obrix::model;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* const kUsage =
    "usage: obrix-model run --params FILE [--seed S] [--boost K] [--prbs 7|31]\n"
    "                       [--trace CSV] [--scan CSV] [--jtol-steps N] [--ppm P]\n"
    "                       [--gains G]   (G: the GAINS register, e.g. 0xa372)\n"
    "                       [--front-end tables|direct]\n"
    "       obrix-model scenario NAME --params FILE [--seed S]\n"
    "       obrix-model scenario list\n";

std::string num(double v) {
    if (v == 0) v = 0;  // no -0
    char b[64];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

long long to_int(const std::string& s, const std::string& opt, long long lo, long long hi) {
    char* end = nullptr;
    const long long v = std::strtoll(s.c_str(), &end, 0);
    if (s.empty() || *end != '\0' || v < lo || v > hi)
        throw UsageError(opt + ": '" + s + "' is not an integer in " + std::to_string(lo) + ".." +
                         std::to_string(hi));
    return v;
}

struct Options {
    std::map<std::string, std::string> kv;
    std::vector<std::string> positional;
};

Options parse(int argc, char** argv, int from, const std::vector<std::string>& known) {
    Options o;
    for (int i = from; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) == 0) {
            bool ok = false;
            for (const auto& k : known) ok = ok || k == a;
            if (!ok) throw UsageError("unknown option " + a);
            if (i + 1 >= argc) throw UsageError(a + " needs a value");
            if (o.kv.count(a)) throw UsageError(a + " given twice");
            o.kv[a] = argv[++i];
        } else {
            o.positional.push_back(a);
        }
    }
    return o;
}

int cmd_run(int argc, char** argv) {
    const Options o = parse(argc, argv, 2,
                            {"--params", "--seed", "--boost", "--prbs", "--trace", "--scan",
                             "--jtol-steps", "--ppm", "--gains", "--front-end"});
    if (!o.positional.empty()) throw UsageError("unexpected argument " + o.positional[0]);
    if (!o.kv.count("--params")) throw UsageError("run needs --params FILE");
    const std::uint64_t seed =
        o.kv.count("--seed") ? static_cast<std::uint64_t>(to_int(o.kv.at("--seed"), "--seed", 0, 1LL << 62)) : 1;
    TrainOptions to;
    to.boost = o.kv.count("--boost") ? static_cast<int>(to_int(o.kv.at("--boost"), "--boost", 0, 7)) : 7;
    const int prbs = o.kv.count("--prbs") ? static_cast<int>(to_int(o.kv.at("--prbs"), "--prbs", 7, 31)) : 7;
    if (prbs != 7 && prbs != 31) throw UsageError("--prbs: 7 or 31");
    to.prbs31 = prbs == 31;
    if (o.kv.count("--gains")) {
        to.write_gains = true;
        to.gains_value = static_cast<std::uint32_t>(to_int(o.kv.at("--gains"), "--gains", 0, 0xffff));
    }
    if (o.kv.count("--front-end")) {
        const std::string fe = o.kv.at("--front-end");
        if (fe != "tables" && fe != "direct") throw UsageError("--front-end: tables or direct");
        FrontEnd::set_default_exact(fe == "direct");
    }
    const int jsteps = o.kv.count("--jtol-steps")
                           ? static_cast<int>(to_int(o.kv.at("--jtol-steps"), "--jtol-steps", 1, 20))
                           : 8;
    std::ofstream trace_f, scan_f;
    if (o.kv.count("--trace")) {
        trace_f.open(o.kv.at("--trace"));
        if (!trace_f) throw UsageError("--trace: cannot write " + o.kv.at("--trace"));
    }
    if (o.kv.count("--scan")) {
        scan_f.open(o.kv.at("--scan"));
        if (!scan_f) throw UsageError("--scan: cannot write " + o.kv.at("--scan"));
    }
    const Params p = read_params(o.kv.at("--params"));
    const std::clock_t c0 = std::clock();
    Stats st;
    std::vector<std::string> out;
    auto fig = [&out](const std::string& n, double v) { out.push_back(n + " = " + num(v)); };
    auto note = [&out](const std::string& s) { out.push_back("note: " + s); };
    constexpr double kTarget = 1e-12;

    // 1. Training at 0 ppm, no sinusoidal jitter (noise and random jitter on).
    TxConfig txc;
    txc.prbs_order = prbs;
    if (o.kv.count("--ppm")) {
        char* e = nullptr;
        txc.ppm = std::strtod(o.kv.at("--ppm").c_str(), &e);
        if (*e || std::fabs(txc.ppm) > 2000) throw UsageError("--ppm: a number in -2000..2000");
    }
    Lane lane(p, txc, seed);
    if (trace_f.is_open()) write_trace_header(trace_f);
    const TrainResult tr = train(lane, to, trace_f.is_open() ? &trace_f : nullptr);
    fig("cal_fail", tr.cal_fail ? 1 : 0);
    fig("locked", tr.locked ? 1 : 0);
    fig("trim_de", tr.trim[0]);
    fig("trim_do", tr.trim[1]);
    fig("trim_ee", tr.trim[2]);
    fig("trim_eo", tr.trim[3]);
    fig("boost", tr.boost);
    int rc = 0;
    if (!tr.locked) {
        fig("code_data", tr.code_data);
        fig("code_edge", tr.code_edge);
        std::cerr << "obrix-model: " << p.source << ": the logic did not lock: state "
                  << reg::state_name(reg::status_state(tr.status)) << ", STATUS 0x" << std::hex
                  << tr.status << std::dec << "; no further figures\n";
        rc = 1;
    } else {
        fig("lock_time_us", tr.lock_time_s * 1e6);
        // The trained code: the mean of the dithering loop over 256 cycles after lock.
        const CodeStats cs = code_stats(lane, 256);
        const int code_data = cs.mean_code, code_edge = (cs.mean_code + 16) & 63;
        fig("code_data", code_data);
        fig("code_edge", code_edge);
        fig("code_data_at_lock", tr.code_data);
        fig("code_data_pp", cs.pp);
        note("code_data is the mean of the locked loop's code over 256 cycles (it dithers over "
             "code_data_pp codes peak to peak about the ramp of the frequency offset); "
             "code_edge is code_data + 16");
        // 2. Sampling margin at the trained codes (deterministic).
        double per[2];
        const double mm = deterministic_margin(p, tr.boost, code_data, tr.trim[0], tr.trim[1],
                                               prbs, prbs == 7 ? 1016 : 4096, per);
        fig("model_margin_mv", mm * 1e3);
        fig("model_margin_de_mv", per[0] * 1e3);
        fig("model_margin_do_mv", per[1] * 1e3);
        // 3. Horizontal margin scan on the trained lane.
        const auto scan = margin_scan(lane, to, -32, 31, 64, code_data);
        std::vector<int> offs;
        std::vector<bool> pass;
        std::int64_t scan_dec = 0;
        for (const auto& s : scan) {
            offs.push_back(s.offset);
            pass.push_back(s.log10_ber <= std::log10(kTarget));
            scan_dec += s.decisions;
        }
        if (scan_f.is_open()) {
            scan_f << "code_offset,log10_ber\n";
            for (const auto& s : scan) scan_f << s.offset << "," << s.log10_ber << "\n";
        }
        const int span = passing_span_codes(offs, pass);
        fig("hmargin_ui", span < 0 ? 0.0 : span * 2.0 / kCodes);
        fig("hmargin_codes", span < 0 ? 0 : span);
        fig("hmargin_bits", static_cast<double>(scan_dec));
        if (span < 0) note("the trained code itself is above 1e-12 in the scan: hmargin_ui is 0");
        st.add(lane);
        // 4. Jitter tolerance at 1 MHz, +200 and -200 ppm, the worse of the two.
        const double kHi = 8.0;
        const JtolSearch jp = jtol_search(p, seed, to, +200, kHi, jsteps, kTarget, st);
        const JtolSearch jm = jtol_search(p, seed, to, -200, kHi, jsteps, kTarget, st);
        fig("jtol_plus200_uipp", jp.uipp);
        fig("jtol_minus200_uipp", jm.uipp);
        fig("jtol_1mhz_uipp", worst_of(jp.uipp, jm.uipp));
        fig("jtol_bits", static_cast<double>(jp.decisions + jm.decisions));
        fig("code_data_pp_plus200", jp.code_pp_no_sj);
        fig("code_data_pp_minus200", jm.code_pp_no_sj);
        note("code_data_pp_plus200 and _minus200: the locked loop's data code at +200 and "
             "-200 ppm without sinusoidal jitter, peak to peak over 500 cycles about the "
             "ramp of the offset (the first trial of each jitter-tolerance search)");
        fig("jtol_steps", jsteps);
        if (jp.lock_failed || jm.lock_failed)
            note("a jitter-tolerance trial did not lock at its frequency offset: counted as failing");
        if (jp.hit_top || jm.hit_top)
            note("jitter tolerance reached the top of the search (" + num(kHi) +
                 " UIpp): the figure is a lower bound");
    }
    // 5. What the estimate assumes, and where from.
    fig("model_rj_ui_rms", std::sqrt(p.rj_tx_s_rms * p.rj_tx_s_rms + p.rj_clk_s_rms * p.rj_clk_s_rms) / p.ui_s);
    fig("model_noise_mv_rms", p.noise_mv_rms);
    note("model_rj_ui_rms is sqrt(rj_tx_s_rms^2 + rj_clk_s_rms^2) / ui_s and model_noise_mv_rms is "
         "noise_mv_rms, both from the parameter file " + p.source);
    note("error rates (jtol, hmargin) are estimates from the margin with Gaussian tails of that "
         "noise and random jitter, at 1e-12, not counted errors");
    const double cpu = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    fig("model_bits", static_cast<double>(st.bits));
    fig("bits_per_cpu_s", cpu > 0 ? static_cast<double>(st.bits) / cpu : 0.0);
    for (const auto& l : out) std::cout << l << "\n";
    return rc;
}

int cmd_scenario(int argc, char** argv) {
    const Options o = parse(argc, argv, 2, {"--params", "--seed"});
    if (o.positional.size() != 1) throw UsageError("scenario needs one NAME (or 'list')");
    const std::string name = o.positional[0];
    if (name == "list") {
        for (const auto& n : scenario_names()) std::cout << n << "\n";
        return 0;
    }
    if (!o.kv.count("--params")) throw UsageError("scenario needs --params FILE");
    const std::uint64_t seed =
        o.kv.count("--seed") ? static_cast<std::uint64_t>(to_int(o.kv.at("--seed"), "--seed", 0, 1LL << 62)) : 1;
    bool known = false;
    for (const auto& n : scenario_names()) known = known || n == name;
    if (!known) throw UsageError("unknown scenario " + name + " (obrix-model scenario list)");
    const Params p = read_params(o.kv.at("--params"));
    std::ostringstream log;
    const bool ok = run_scenario(name, p, seed, log);
    std::cout << log.str();
    std::cout << "scenario " << name << " = " << (ok ? 1 : 0) << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2) throw UsageError("no command");
        const std::string c = argv[1];
        if (c == "run") return cmd_run(argc, argv);
        if (c == "scenario") return cmd_scenario(argc, argv);
        if (c == "--help" || c == "-h" || c == "help") {
            std::cout << kUsage;
            return 0;
        }
        throw UsageError("unknown command " + c);
    } catch (const UsageError& e) {
        std::cerr << "obrix-model: " << e.what() << "\n" << kUsage;
        return 2;
    } catch (const ParamError& e) {
        std::cerr << "obrix-model: " << e.what() << "\n";
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "obrix-model: " << e.what() << "\n";
        return 3;
    }
}
