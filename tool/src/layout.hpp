// Routed cell layout and its GDS

#pragma once

#include <string>
#include <vector>

#include "gds.hpp"
#include "grid.hpp"
#include "kit.hpp"
#include "route.hpp"
#include "via.hpp"

namespace cairn {

struct CellLayout {
    std::string cell;
    int width = 0;
    int height = 0;
    std::vector<Shape> shapes;  // every drawn shape, fixed and routed
    std::vector<GridPin> pins;  // signal pins
    std::vector<std::string> storage;
    std::vector<int> rails;     // rail centres, VSS VDD VSS
    int rail_width = 0;
    WireRules rules;            // the rules it was routed by, for the LEF's obstructions
};

// Joins the fixed geometry and the routes, and grows metal to the kit's minimum area.
CellLayout assemble(const GridCell& grid, const RouteResult& routes, const WireRules& rules);

// The cell as one GDS structure in the kit's layer numbers, with pin shapes and labels
GdsLibrary to_gds(const CellLayout& layout, const Kit& kit);

}  // namespace cairn
