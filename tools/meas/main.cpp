// obrix-meas: entry point (see cli.hpp and README.md).
#include <iostream>
#include <string>
#include <vector>

#include "cli.hpp"

int main(int argc, char** argv) {
    std::ios::sync_with_stdio(false);
    std::vector<std::string> args(argv + 1, argv + argc);
    return obrix::meas::run_cli(args, std::cout, std::cerr);
}
