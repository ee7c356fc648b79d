// LEF writer

#pragma once

#include <string>

#include "kit.hpp"
#include "layout.hpp"

namespace cairn {

const char* const site_name = "CairnSite";

// The double-height site, as its own LEF file
std::string lef_site(const Kit& kit);

// One macro, as its own LEF file: pins as drawn, rails as supply pins, other metal as obstruction
std::string lef_macro(const CellLayout& layout);

// nm as um with no trailing zeros
std::string micrometres(int nm);

}  // namespace cairn
