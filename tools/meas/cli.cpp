// obrix-meas: the command line (definitions of the figures are in the library headers).
#include "cli.hpp"

#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "bits.hpp"
#include "clockphase.hpp"
#include "energy.hpp"
#include "eye.hpp"
#include "joined.hpp"
#include "margin.hpp"
#include "prbs.hpp"
#include "pwl.hpp"
#include "util.hpp"
#include "wave.hpp"
#include "words.hpp"
#include "settled.hpp"
#include "stress.hpp"

namespace obrix::meas {

const char* const usage_text =
    "usage: obrix-meas SUBCOMMAND OPTIONS\n"
    "  prbs   --order 7|15|31 --seed S --bits N\n"
    "  pwl    --order 7|15|31 --seed S --bits N --ui T --edge T --vcm V --vdiff V\n"
    "         [--delay T] [--lead first|idle] --name NAME --nodes \"NP NN\" [--bitsout FILE]\n"
    "  bits   --wave FILE --sent FILE --ui T --t0 T --settle T --threshold V\n"
    "         --clock NAME --data NAME[,NAME...] [--clock NAME --data ...]\n"
    "         [--edge-clock NAME --edge-data NAME[,NAME...] ...]\n"
    "         [--data-threshold V] [--positions N] [--max-latency K]\n"
    "  joined --wave FILE --sent FILE --ui T --t0 T --settle T --threshold V\n"
    "         [--data-threshold V] --even-clock NAME --even-data NAME[,NAME...]\n"
    "         --odd-clock NAME --odd-data NAME[,NAME...] [--kind data|edge] [--max-latency K]\n"
    "  eye    --wave FILE --p NAME --n NAME --sent FILE --ui T --t0 T --from T --to T\n"
    "         [--max-latency K] [--bins B] [--csv FILE]\n"
    "  energy --wave FILE --from T --to T --rate BITS_PER_S --supply NAME:VOLTS [--supply ...]\n"
    "  nrz    --order 7|15|31 --seed S [--skip K] --bits N --ui T --edge T --low V --high V\n"
    "         [--delay T] --name NAME --node NODE [--bitsout FILE]\n"
    "  words  --wave FILE --clock NAME --sample-on rising|falling --threshold V --guard V\n"
    "         --first T --period T --window T --count M --bit-offset K\n"
    "         --stream SENTFILE=NAME[,NAME...] [--stream ...]\n"
    "  margin --wave FILE --p NAME --n NAME --sent FILE --ui T --t0 T --from T --to T\n"
    "         --clock NAME --even-offset-mv MV --odd-offset-mv MV [--max-latency K]\n"
    "  margin-error --model-mv MV --lane-mv MV\n"
    "  clockphase --wave FILE --clock NAME --ui T --t0 T --from T --to T --params FILE\n"
    "         --code N [--threshold V]\n"
    "  stress --devices LISTING (--raw FILE [--prefix P] [--top N] [--from T] [--to T] [--over-list FILE] | --save-list FILE)\n"
    "  settled --settled FILE --run FILE --max-mv X [--min-nodes N]\n"
    "  lastpoint --raw FILE (--nodeset OUT [--min N] | --value VEC)\n"
    "Numbers may carry a SPICE scale suffix (62.5p, 1n, 16g). Exit: 0 ok, 2 error, 3 position clash.\n"
    "Definitions: tools/meas/README.md.\n";

namespace {

using Options = std::vector<std::pair<std::string, std::string>>;

// Parse "--key value" pairs; every option takes a value. Only keys in `allowed` are
// accepted, and only keys in `repeatable` may appear more than once.
Options parse_options(const std::vector<std::string>& args, const std::set<std::string>& allowed,
                      const std::set<std::string>& repeatable) {
    Options opts;
    std::set<std::string> seen;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() < 3 || a.compare(0, 2, "--") != 0)
            throw Error(args[0] + ": unexpected argument '" + a + "'");
        const std::string key = a.substr(2);
        if (!allowed.count(key)) throw Error(args[0] + ": unknown option '" + a + "'");
        if (i + 1 >= args.size()) throw Error(args[0] + ": option '" + a + "' needs a value");
        if (seen.count(key) && !repeatable.count(key))
            throw Error(args[0] + ": option '" + a + "' given twice");
        seen.insert(key);
        opts.emplace_back(key, args[++i]);
    }
    return opts;
}

struct Lookup {
    const Options& opts;
    std::string cmd;
    bool has(const std::string& key) const {
        for (const auto& kv : opts)
            if (kv.first == key) return true;
        return false;
    }
    std::string str(const std::string& key) const {
        for (const auto& kv : opts)
            if (kv.first == key) return kv.second;
        throw Error(cmd + ": missing --" + key);
    }
    double num(const std::string& key) const { return parse_number(str(key), cmd + " --" + key); }
    double num(const std::string& key, double def) const { return has(key) ? num(key) : def; }
    long long integer(const std::string& key) const {
        return parse_integer(str(key), cmd + " --" + key);
    }
    long long integer(const std::string& key, long long def) const {
        return has(key) ? integer(key) : def;
    }
};

void figure(std::ostream& out, const std::string& name, double value) {
    out << name << " = " << format_number(value) << '\n';
}
void figure(std::ostream& out, const std::string& name, long long value) {
    out << name << " = " << value << '\n';
}

std::vector<std::uint8_t> prbs_from(const Lookup& o) {
    const long long order = o.integer("order");
    const std::uint64_t seed = parse_unsigned(o.str("seed"), o.cmd + " --seed");
    const long long n = o.integer("bits");
    if (n < 1 || n > 100000000) throw Error(o.cmd + ": --bits must be in 1..100000000");
    const long long skip = o.integer("skip", 0);
    if (skip < 0 || skip > 100000000) throw Error(o.cmd + ": --skip must be in 0..100000000");
    std::vector<std::uint8_t> bits =
        prbs_bits(static_cast<int>(order), seed, static_cast<std::size_t>(skip + n));
    bits.erase(bits.begin(), bits.begin() + skip);
    return bits;
}

int cmd_prbs(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(args, {"order", "seed", "bits"}, {});
    const Lookup o{opts, "prbs"};
    out << bits_to_string(prbs_from(o)) << '\n';
    return 0;
}

int cmd_pwl(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(
        args,
        {"order", "seed", "bits", "ui", "edge", "vcm", "vdiff", "delay", "lead", "name", "nodes",
         "bitsout"},
        {});
    const Lookup o{opts, "pwl"};
    const std::vector<std::uint8_t> bits = prbs_from(o);
    PwlConfig cfg;
    cfg.ui = o.num("ui");
    cfg.edge = o.num("edge");
    cfg.vcm = o.num("vcm");
    cfg.vdiff = o.num("vdiff");
    cfg.delay = o.num("delay", 0.0);
    if (o.has("lead")) {
        const std::string lead = o.str("lead");
        if (lead != "first" && lead != "idle")
            throw Error("pwl: --lead must be 'first' or 'idle', not '" + lead + "'");
        cfg.idle_lead = lead == "idle";
    }
    cfg.name = o.str("name");
    std::istringstream nodes(o.str("nodes"));
    std::string extra;
    if (!(nodes >> cfg.node_p >> cfg.node_n) || (nodes >> extra))
        throw Error("pwl: --nodes must be two node names, as \"NP NN\"");
    const std::string text = pwl_netlist(bits, cfg);
    if (o.has("bitsout")) write_bits_file(o.str("bitsout"), bits);
    out << text;
    return 0;
}

int cmd_nrz(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(args,
                                       {"order", "seed", "skip", "bits", "ui", "edge", "low", "high",
                                        "delay", "name", "node", "bitsout"},
                                       {});
    const Lookup o{opts, "nrz"};
    const std::vector<std::uint8_t> bits = prbs_from(o);
    const std::string text =
        nrz_netlist(bits, o.num("ui"), o.num("edge"), o.num("delay", 0.0), o.num("low"),
                    o.num("high"), o.str("name"), o.str("node"));
    if (o.has("bitsout")) write_bits_file(o.str("bitsout"), bits);
    out << text;
    return 0;
}

int cmd_bits(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options opts = parse_options(args,
                                       {"wave", "sent", "ui", "t0", "settle", "threshold",
                                        "data-threshold", "clock", "data", "positions",
                                        "max-latency", "edge-clock", "edge-data"},
                                       {"clock", "data", "edge-clock", "edge-data"});
    const Lookup o{opts, "bits"};
    BitsConfig cfg;
    cfg.ui = o.num("ui");
    cfg.t0 = o.num("t0");
    cfg.settle = o.num("settle");
    cfg.threshold = o.num("threshold");
    cfg.data_threshold = o.num("data-threshold", cfg.threshold);
    const long long k = o.integer("max-latency", 64);
    if (k < 0 || k > 1000000) throw Error("bits: --max-latency must be in 0..1000000");
    cfg.max_latency = static_cast<int>(k);
    const long long p = o.integer("positions", 0);
    if (p < 0 || p > 4096) throw Error("bits: --positions must be in 1..4096");
    cfg.positions = static_cast<int>(p);
    // --clock/--data and --edge-clock/--edge-data groups, each list after its clock
    auto add_list = [](std::vector<BitsGroup>& groups, const std::string& ck, const std::string& dk,
                       const std::string& value) {
        if (groups.empty()) throw Error("bits: --" + dk + " before any --" + ck);
        if (!groups.back().data.empty())
            throw Error("bits: two --" + dk + " after --" + ck + " " + groups.back().clock +
                        " (list the columns as one comma-separated --" + dk + ")");
        std::size_t s = 0;
        while (true) {
            const std::size_t e = value.find(',', s);
            const std::string name = value.substr(s, e == std::string::npos ? e : e - s);
            if (name.empty()) throw Error("bits: empty name in --" + dk + " '" + value + "'");
            groups.back().data.push_back(name);
            if (e == std::string::npos) break;
            s = e + 1;
        }
    };
    auto add_clock = [](std::vector<BitsGroup>& groups, const std::string& ck,
                        const std::string& dk, const std::string& value) {
        if (!groups.empty() && groups.back().data.empty())
            throw Error("bits: --" + ck + " " + groups.back().clock + " has no --" + dk);
        groups.push_back({value, {}});
    };
    for (const auto& [key, value] : opts) {
        if (key == "clock") add_clock(cfg.groups, "clock", "data", value);
        else if (key == "data") add_list(cfg.groups, "clock", "data", value);
        else if (key == "edge-clock") add_clock(cfg.edge_groups, "edge-clock", "edge-data", value);
        else if (key == "edge-data") add_list(cfg.edge_groups, "edge-clock", "edge-data", value);
    }
    if (cfg.groups.empty()) throw Error("bits: missing --clock");
    if (cfg.groups.back().data.empty())
        throw Error("bits: --clock " + cfg.groups.back().clock + " has no --data");
    if (!cfg.edge_groups.empty() && cfg.edge_groups.back().data.empty())
        throw Error("bits: --edge-clock " + cfg.edge_groups.back().clock + " has no --edge-data");
    const std::string wave_path = o.str("wave");
    const std::string sent_path = o.str("sent");
    const Wave wave = read_wave(wave_path);
    const std::vector<std::uint8_t> sent = read_bits_file(sent_path);
    const BitsResult r = compare_bits(wave, sent, cfg);
    if (!r.clash.empty()) {
        err << "obrix-meas bits: " << r.clash << '\n';
        for (std::size_t i = 0; i < r.streams.size(); ++i) {
            const StreamResult& s = r.streams[i];
            err << "  stream " << i << " " << s.data << " on " << s.clock << ": latency "
                << s.latency << " errors " << s.errors << " position " << s.position << '\n';
        }
        return 3;
    }
    for (std::size_t i = 0; i < r.streams.size(); ++i) {
        const StreamResult& s = r.streams[i];
        if (s.errors > 0 && !s.skipped_latencies.empty())
            err << "obrix-meas bits: note: stream " << i << " (" << s.data << ") has " << s.errors
                << " errors at latency " << s.latency << "; latencies " << s.skipped_latencies.size()
                << " of 0.." << cfg.max_latency
                << " were not tried as they map samples outside the sent bits\n";
    }
    figure(out, "bit_errors", static_cast<long long>(r.bit_errors));
    figure(out, "bits", static_cast<long long>(r.bits));
    for (std::size_t i = 0; i < r.streams.size(); ++i) {
        const StreamResult& s = r.streams[i];
        const std::string n = std::to_string(i);
        figure(out, "latency_" + n, static_cast<long long>(s.latency));
        figure(out, "errors_" + n, static_cast<long long>(s.errors));
        figure(out, "bits_" + n, static_cast<long long>(s.samples));
        figure(out, "phase_ui_" + n, s.phase_ui);
        if (cfg.positions > 0) figure(out, "position_" + n, static_cast<long long>(s.position));
    }
    if (!cfg.edge_groups.empty()) {
        for (std::size_t i = 0; i < r.edges.size(); ++i) {
            const StreamResult& s = r.edges[i];
            if (s.errors > 0 && !s.skipped_latencies.empty())
                err << "obrix-meas bits: note: edge stream " << i << " (" << s.data << ") has "
                    << s.errors << " errors at latency " << s.latency << "; latencies "
                    << s.skipped_latencies.size() << " of 0.." << cfg.max_latency
                    << " were not tried as they map samples before the first sent bit\n";
        }
        figure(out, "edge_errors", static_cast<long long>(r.edge_errors));
        figure(out, "edge_bits", static_cast<long long>(r.edge_bits));
        for (std::size_t i = 0; i < r.edges.size(); ++i) {
            const StreamResult& s = r.edges[i];
            const std::string n = std::to_string(i);
            figure(out, "edge_latency_" + n, static_cast<long long>(s.latency));
            figure(out, "edge_errors_" + n, static_cast<long long>(s.errors));
            figure(out, "edge_bits_" + n, static_cast<long long>(s.samples));
            figure(out, "edge_phase_ui_" + n, s.phase_ui);
        }
    }
    return 0;
}

// A comma-separated list of column names; an empty name is an error.
std::vector<std::string> name_list(const std::string& cmd, const std::string& option,
                                   const std::string& value) {
    std::vector<std::string> names;
    std::size_t s = 0;
    while (true) {
        const std::size_t e = value.find(',', s);
        const std::string name = value.substr(s, e == std::string::npos ? e : e - s);
        if (name.empty()) throw Error(cmd + ": empty name in --" + option + " '" + value + "'");
        names.push_back(name);
        if (e == std::string::npos) break;
        s = e + 1;
    }
    return names;
}

int cmd_joined(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options opts = parse_options(args,
                                       {"wave", "sent", "ui", "t0", "settle", "threshold",
                                        "data-threshold", "even-clock", "even-data", "odd-clock",
                                        "odd-data", "kind", "max-latency"},
                                       {});
    const Lookup o{opts, "joined"};
    JoinedConfig cfg;
    cfg.ui = o.num("ui");
    cfg.t0 = o.num("t0");
    cfg.settle = o.num("settle");
    cfg.threshold = o.num("threshold");
    cfg.data_threshold = o.num("data-threshold", cfg.threshold);
    const long long k = o.integer("max-latency", 128);
    if (k < 0 || k > 1000000) throw Error("joined: --max-latency must be in 0..1000000");
    cfg.max_latency = static_cast<int>(k);
    cfg.kind = parse_joined_kind(o.has("kind") ? o.str("kind") : std::string("data"));
    cfg.even_clock = o.str("even-clock");
    cfg.even_data = name_list("joined", "even-data", o.str("even-data"));
    cfg.odd_clock = o.str("odd-clock");
    cfg.odd_data = name_list("joined", "odd-data", o.str("odd-data"));
    const std::string wave_path = o.str("wave");
    const std::string sent_path = o.str("sent");
    const Wave wave = read_wave(wave_path);
    const std::vector<std::uint8_t> sent = read_bits_file(sent_path);
    const JoinedResult r = measure_joined(wave, sent, cfg);
    if (r.missing_odd > 0)
        err << "obrix-meas joined: " << r.missing_odd << " of " << r.words
            << " words have no rising crossing of " << cfg.odd_clock
            << " within one word period after their even instant (the first at "
            << format_number(r.missing_times.front()) << " s): their "
            << 2 * cfg.even_data.size() << " bits each count as errors\n";
    if (r.errors > 0 && r.latencies_tried < cfg.max_latency + 1)
        err << "obrix-meas joined: note: " << r.errors << " errors at latency " << r.latency
            << "; latencies " << r.latencies_tried << ".." << cfg.max_latency
            << " were not tried as they map words before the first sent bit\n";
    figure(out, "joined_errors", static_cast<long long>(r.errors));
    figure(out, "joined_bits", static_cast<long long>(r.bits));
    figure(out, "joined_latency", static_cast<long long>(r.latency));
    figure(out, "joined_words", static_cast<long long>(r.words));
    figure(out, "joined_missing_odd", static_cast<long long>(r.missing_odd));
    figure(out, "joined_errors_even", static_cast<long long>(r.errors_even));
    figure(out, "joined_errors_odd", static_cast<long long>(r.errors_odd));
    figure(out, "odd_lag_ui", r.odd_lag_ui);
    return 0;
}

int cmd_eye(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(
        args, {"wave", "p", "n", "sent", "ui", "t0", "from", "to", "max-latency", "bins", "csv"},
        {});
    const Lookup o{opts, "eye"};
    EyeConfig cfg;
    cfg.ui = o.num("ui");
    cfg.t0 = o.num("t0");
    cfg.from = o.num("from");
    cfg.to = o.num("to");
    const long long k = o.integer("max-latency", 64);
    if (k < 0 || k > 1000000) throw Error("eye: --max-latency must be in 0..1000000");
    cfg.max_latency = static_cast<int>(k);
    const long long b = o.integer("bins", 128);
    if (b < 4 || b > 100000) throw Error("eye: --bins must be in 4..100000");
    cfg.bins = static_cast<int>(b);
    const std::string pname = o.str("p"), nname = o.str("n");
    const std::string wave_path = o.str("wave");
    const std::string sent_path = o.str("sent");
    const Wave wave = read_wave(wave_path);
    const auto& p = wave.column(pname);
    const auto& n = wave.column(nname);
    if (wave.index(pname) == wave.index(nname)) throw Error("eye: --p and --n are the same column");
    const std::vector<std::uint8_t> sent = read_bits_file(sent_path);
    std::vector<double> v(p.size());
    for (std::size_t i = 0; i < v.size(); ++i) v[i] = p[i] - n[i];
    const EyeResult r = measure_eye(wave.time(), v, sent, cfg);
    if (o.has("csv")) {
        const std::string path = o.str("csv");
        std::ofstream csv(path);
        if (!csv) throw Error("eye: cannot write " + path);
        csv << "phase_ui,min_ones_v,max_zeros_v\n";
        for (const EyePoint& e : r.folded)
            csv << format_number(e.phase_ui) << ',' << format_number(e.min_ones) << ','
                << format_number(e.max_zeros) << '\n';
        if (!csv) throw Error("eye: cannot write " + path);
    }
    figure(out, "eye_height_mv", r.height * 1e3);
    figure(out, "eye_width_ui", r.width_ui);
    figure(out, "eye_phase_ui", r.phase_ui);
    figure(out, "eye_latency_ui", static_cast<long long>(r.latency));
    figure(out, "eye_bits", static_cast<long long>(r.bits));
    return 0;
}

int cmd_words(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options opts = parse_options(args,
                                       {"wave", "clock", "sample-on", "threshold", "guard", "first",
                                        "period", "window", "count", "bit-offset", "stream"},
                                       {"stream"});
    const Lookup o{opts, "words"};
    WordsConfig cfg;
    cfg.clock = o.str("clock");
    const std::string on = o.str("sample-on");
    if (on != "falling" && on != "rising")
        throw Error("words: --sample-on must be 'falling' or 'rising', not '" + on + "'");
    cfg.falling = on == "falling";
    cfg.threshold = o.num("threshold");
    cfg.guard = o.num("guard");
    cfg.first = o.num("first");
    cfg.period = o.num("period");
    cfg.window = o.num("window");
    const long long count = o.integer("count");
    if (count < 1 || count > 1000000) throw Error("words: --count must be in 1..1000000");
    cfg.count = static_cast<int>(count);
    cfg.bit_offset = o.integer("bit-offset");
    for (const auto& [key, value] : opts) {
        if (key != "stream") continue;
        const std::size_t eq = value.rfind('=');
        if (eq == std::string::npos || eq == 0 || eq + 1 == value.size())
            throw Error("words: --stream '" + value + "' is not SENTFILE=NAME[,NAME...]");
        WordStream st;
        st.name = value.substr(0, eq);
        const std::string list = value.substr(eq + 1);
        std::size_t s = 0;
        while (true) {
            const std::size_t e = list.find(',', s);
            const std::string name = list.substr(s, e == std::string::npos ? e : e - s);
            if (name.empty()) throw Error("words: empty name in --stream '" + value + "'");
            st.columns.push_back(name);
            if (e == std::string::npos) break;
            s = e + 1;
        }
        cfg.streams.push_back(std::move(st));
    }
    if (cfg.streams.empty()) throw Error("words: missing --stream");
    const Wave wave = read_wave(o.str("wave"));
    for (WordStream& st : cfg.streams) st.sent = read_bits_file(st.name);
    const WordsResult r = compare_words(wave, cfg);
    for (int m : r.missing_words)
        err << "obrix-meas words: word " << m << ": no " << on << " crossing of " << cfg.clock
            << " in " << format_number(cfg.first + (m - 1) * cfg.period) << " to "
            << format_number(cfg.first + (m - 1) * cfg.period + cfg.window)
            << " s: its bits count as errors\n";
    figure(out, "bit_errors", static_cast<long long>(r.bit_errors));
    figure(out, "bits", static_cast<long long>(r.bits));
    figure(out, "words", static_cast<long long>(r.words_read));
    for (std::size_t i = 0; i < cfg.streams.size(); ++i) {
        const std::string n = std::to_string(i);
        figure(out, "errors_" + n, static_cast<long long>(r.stream_errors[i]));
        figure(out, "bits_" + n, static_cast<long long>(r.stream_bits[i]));
    }
    return 0;
}

int cmd_margin(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(args,
                                       {"wave", "p", "n", "sent", "ui", "t0", "from", "to", "clock",
                                        "threshold", "even-offset-mv", "odd-offset-mv",
                                        "max-latency"},
                                       {});
    const Lookup o{opts, "margin"};
    MarginConfig cfg;
    cfg.ui = o.num("ui");
    cfg.t0 = o.num("t0");
    cfg.from = o.num("from");
    cfg.to = o.num("to");
    cfg.threshold = o.num("threshold", 0.0);
    cfg.even_offset = o.num("even-offset-mv") * 1e-3;
    cfg.odd_offset = o.num("odd-offset-mv") * 1e-3;
    const long long k = o.integer("max-latency", 64);
    if (k < 0 || k > 1000000) throw Error("margin: --max-latency must be in 0..1000000");
    cfg.max_latency = static_cast<int>(k);
    const std::string pname = o.str("p"), nname = o.str("n"), cname = o.str("clock");
    const Wave wave = read_wave(o.str("wave"));
    const auto& p = wave.column(pname);
    const auto& n = wave.column(nname);
    const auto& clk = wave.column(cname);
    if (wave.index(pname) == wave.index(nname))
        throw Error("margin: --p and --n are the same column");
    if (wave.index(cname) == wave.index(pname) || wave.index(cname) == wave.index(nname))
        throw Error("margin: --clock is the column of --p or --n");
    const std::vector<std::uint8_t> sent = read_bits_file(o.str("sent"));
    std::vector<double> v(p.size());
    for (std::size_t i = 0; i < v.size(); ++i) v[i] = p[i] - n[i];
    const MarginResult r = measure_margin(wave.time(), v, clk, sent, cfg);
    figure(out, "margin_mv", r.margin * 1e3);
    figure(out, "margin_even_mv", r.even.margin * 1e3);
    figure(out, "margin_odd_mv", r.odd.margin * 1e3);
    figure(out, "margin_decisions_even", static_cast<long long>(r.even.decisions));
    figure(out, "margin_decisions_odd", static_cast<long long>(r.odd.decisions));
    figure(out, "margin_worst_even_ns", r.even.worst_time * 1e9);
    figure(out, "margin_worst_odd_ns", r.odd.worst_time * 1e9);
    figure(out, "margin_latency_ui", static_cast<long long>(r.latency));
    figure(out, "margin_phase_ui", r.phase_ui);
    figure(out, "margin_sample_offset_ui", r.offset_ui);
    figure(out, "margin_sample_offset_even_ui", r.even.offset_ui);
    figure(out, "margin_sample_offset_odd_ui", r.odd.offset_ui);
    return 0;
}

int cmd_margin_error(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(args, {"model-mv", "lane-mv"}, {});
    const Lookup o{opts, "margin-error"};
    figure(out, "margin_error_pct", margin_error_pct(o.num("model-mv"), o.num("lane-mv")));
    return 0;
}

int cmd_clockphase(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(
        args, {"wave", "clock", "ui", "t0", "from", "to", "params", "code", "threshold"}, {});
    const Lookup o{opts, "clockphase"};
    ClockPhaseConfig cfg;
    cfg.ui = o.num("ui");
    cfg.t0 = o.num("t0");
    cfg.from = o.num("from");
    cfg.to = o.num("to");
    cfg.threshold = o.num("threshold", 0.0);
    const long long code = o.integer("code");
    const std::string ppath = o.str("params");
    prediction_from_params(parse_params(read_file(ppath), ppath), code, ppath, cfg.clk_t0, cfg.delay);
    const Wave wave = read_wave(o.str("wave"));
    const ClockPhaseResult r = measure_clock_phase(wave.time(), wave.column(o.str("clock")), cfg);
    figure(out, "clock_phase_error_ui", r.error_ui);
    figure(out, "clock_phase_lane_ui", r.lane_ui);
    figure(out, "clock_phase_model_ui", r.model_ui);
    figure(out, "clock_phase_spread_ui", r.spread_ui);
    figure(out, "clock_phase_crossings", static_cast<long long>(r.crossings));
    return 0;
}

int cmd_energy(const std::vector<std::string>& args, std::ostream& out) {
    const Options opts = parse_options(args, {"wave", "from", "to", "rate", "supply"}, {"supply"});
    const Lookup o{opts, "energy"};
    const double from = o.num("from"), to = o.num("to"), rate = o.num("rate");
    std::vector<Supply> supplies;
    for (const auto& [key, value] : opts) {
        if (key != "supply") continue;
        const std::size_t colon = value.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == value.size())
            throw Error("energy: --supply '" + value + "' is not NAME:VOLTS");
        supplies.push_back({value.substr(0, colon),
                            parse_number(value.substr(colon + 1), "energy --supply " + value)});
    }
    if (supplies.empty()) throw Error("energy: missing --supply");
    const Wave wave = read_wave(o.str("wave"));
    const EnergyResult r = measure_energy(wave, supplies, from, to, rate);
    for (const SupplyPower& s : r.supplies) figure(out, "power_mw_" + s.label, s.power_w * 1e3);
    figure(out, "power_mw", r.power_w * 1e3);
    figure(out, "energy_pj_per_bit", r.pj_per_bit);
    return 0;
}

}  // namespace

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.empty()) {
        err << usage_text;
        return 2;
    }
    const std::string& cmd = args[0];
    if (cmd == "help" || cmd == "--help" || cmd == "-h") {
        out << usage_text;
        return 0;
    }
    // Figures are built in a buffer and written only on success, so an error never
    // leaves a partial set of figures on stdout.
    std::ostringstream buf;
    int rc = 2;
    try {
        if (cmd == "prbs") rc = cmd_prbs(args, buf);
        else if (cmd == "pwl") rc = cmd_pwl(args, buf);
        else if (cmd == "bits") rc = cmd_bits(args, buf, err);
        else if (cmd == "joined") rc = cmd_joined(args, buf, err);
        else if (cmd == "eye") rc = cmd_eye(args, buf);
        else if (cmd == "energy") rc = cmd_energy(args, buf);
        else if (cmd == "nrz") rc = cmd_nrz(args, buf);
        else if (cmd == "words") rc = cmd_words(args, buf, err);
        else if (cmd == "margin") rc = cmd_margin(args, buf);
        else if (cmd == "margin-error") rc = cmd_margin_error(args, buf);
        else if (cmd == "clockphase") rc = cmd_clockphase(args, buf);
        else if (cmd == "stress") rc = cmd_stress(args, buf, err);
        else if (cmd == "settled") rc = cmd_settled(args, buf, err);
        else if (cmd == "lastpoint") rc = cmd_lastpoint(args, buf, err);
        else {
            err << "obrix-meas: unknown subcommand '" << cmd << "'\n" << usage_text;
            return 2;
        }
    } catch (const std::exception& e) {
        std::string msg = e.what();
        const std::string own = cmd + ": ";
        if (msg.compare(0, own.size(), own) == 0) msg = msg.substr(own.size());
        err << "obrix-meas " << cmd << ": error: " << msg << '\n';
        return 2;
    }
    if (rc == 0) {
        out << buf.str();
        out.flush();
        if (!out) {
            err << "obrix-meas " << cmd << ": error: cannot write stdout\n";
            return 2;
        }
    }
    return rc;
}

}  // namespace obrix::meas
