// obrix-meas: the command line (a thin layer over the library).
//
// Exit codes: 0 figures printed; 2 any error (bad option, bad or missing input, a
// measurement that cannot be made), message on stderr and no figure on stdout;
// 3 the bits --positions check failed (the clash is described on stderr).
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace obrix::meas {

// args excludes the program name: {"bits", "--wave", "w.txt", ...}.
int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

extern const char* const usage_text;

}  // namespace obrix::meas
