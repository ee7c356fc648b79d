// LEF writer

#pragma once

#include <string>

#include "kit.hpp"
#include "layout.hpp"

namespace cairn {

const char* const site_name = "CairnSite";

// The double-height site, as its own LEF file
std::string lef_site(const Kit& kit);

struct Obstruction {
    Layer layer;  // Metal2 or Metal3
    Rect box;
};

// Obstructions that keep block wires off the storage nodes: Metal2 over their Metal1,
// the Metal2 tracks beside their Metal2 and Metal3 over it, each widened by the layer's
// spacing, clipped to the cell and opened where a via may land on a pin.
std::vector<Obstruction> storage_obstructions(const CellLayout& layout);

// One macro, as its own LEF file: each pin with all the Metal1 and Metal2 of its net, rails as
// supply pins, other metal and the storage-node obstructions as OBS.
std::string lef_macro(const CellLayout& layout);

// nm as um with no trailing zeros
std::string micrometres(int nm);

}  // namespace cairn
