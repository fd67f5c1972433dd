// obrix-model: the logic bench's scenarios, each self-checking against the logic's contract
// (the project's page "Obrix logic: ports, registers and the contract with the lane and the
// model"): the logic closed around the model, driven only through its ports.
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "params.hpp"

namespace obrix::model {

std::vector<std::string> scenario_names();

// Runs one scenario; writes one "check: ..." line for each thing it checks (expected and
// seen) and returns whether every check held. Throws on an unknown name.
bool run_scenario(const std::string& name, const Params& p, std::uint64_t seed, std::ostream& log);

}  // namespace obrix::model
