// obrix-meas settled: does a run start where the run that settled it ended?
//
// The lane bench settles the lane in one ngspice run (its last point kept, every node, as an
// ascii rawfile) and starts the clocked run from that state: the clocked run's operating
// point is solved with the settled node voltages as .nodeset, and a .nodeset only sets where
// Newton starts. This compares the two: for every node voltage in both files (device-internal
// nodes, with '#' in the name, and ground left out), the settled file's LAST point against the
// run file's FIRST point (its operating point).
//
//   settled --settled A.raw --run B.raw --max-mv X [--min-nodes N]
//
// Prints, when every node is within X mV and at least N nodes (default 100) are in both:
//   settled_nodes = N           nodes compared
//   settled_max_dv_mv = V       the largest |v_run - v_settled|, mV
//   settled_worst_node = NAME   (on stderr, with the two voltages)
// Exits 1, naming every node over X mV (up to 20, worst first) on stderr, when any is; 2 on a
// missing or garbled file, too few common nodes, or a bad option.
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace obrix::meas {

struct SettledNode {
    std::string node;
    double settled = 0, run = 0;  // volts
};

struct SettledResult {
    std::size_t nodes = 0;
    std::vector<SettledNode> by_change;  // every common node, largest |run - settled| first
};

// The comparison of two node sets (exposed for the tests).
SettledResult compare_settled(const std::string& settled_raw, const std::string& run_raw);

int cmd_settled(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

// obrix-meas lastpoint: the settled state itself, from the last point of a rawfile (binary or
// ascii; the settle run of the lane bench writes every vector of its whole span, in binary,
// which its stress check also reads):
//
//   lastpoint --raw FILE --nodeset OUT [--min N]   writes .nodeset lines, eight a line, of every
//       node voltage of the last point (device-internal nodes, with '#', branch currents and
//       ground left out) to OUT and prints lastpoint_nodes = N and lastpoint_time_s = T; fails
//       with fewer than N nodes (default 100)
//   lastpoint --raw FILE --value VEC               prints "value = X", VEC's last value
//
// Exits 2 on a missing or garbled file, an unknown vector or a bad option.
int cmd_lastpoint(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace obrix::meas
