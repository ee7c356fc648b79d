// cairn commands

#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace cairn {

// Runs one cairn command, given its words after the program name, and returns the exit
// status: 0 when done, 1 when the command failed, 2 for a usage error.
int run_cairn(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace cairn
