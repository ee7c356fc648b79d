// Shared test helpers

#pragma once

#include <string>

#include "kit.hpp"

namespace cairn_test {

// The kit, loaded once
const cairn::Kit& kit();

// A test case under tests/cases
std::string case_path(const std::string& name);

// A file of the project, such as cells/tspc_lath.sym
std::string root_path(const std::string& name);

// A fresh scratch folder for one test
std::string scratch(const std::string& name);

}  // namespace cairn_test
