// Wire rules and via pads

#pragma once

#include "geometry.hpp"
#include "grid.hpp"
#include "kit.hpp"

namespace cairn {

// Wire and via rules, from the kit's rule table
struct WireRules {
    int metal1_width = 0, metal1_space = 0;
    int metal2_width = 0, metal2_space = 0;
    int via = 0, via_space = 0;
    int metal1_via_side = 0, metal1_via_end = 0;
    int metal2_via_side = 0, metal2_via_end = 0;
    double metal1_area = 0, metal2_area = 0;  // um2
    int metal3_space = 0;
    int metal2_wide_space = 0;  // beside a wide line over a long run, as obstructions are
    int metal2_pitch = 0;  // the kit's Metal2 track pitch
    int site_width = 0;    // the step of legal placements

    static WireRules from_kit(const Kit& kit);
    int width(Layer layer) const;
    int space(Layer layer) const;
};

// The Metal1 or Metal2 pad of a via at x, y, long across the Metal2 track unless that
// crowds a side edge of a cell of the given width
Rect via_pad(Layer layer, int x, int y, const WireRules& rules, int cell_width);

// The Via1 cut at x, y
Rect via_cut(int x, int y, const WireRules& rules);

// How far a via's Metal2 pad, long across a Metal2 wire, reaches past each side of the wire
int via_pad_overhang(const WireRules& rules);

// The Metal2 pad of a block via on a pin at x, long along its vertical track, grown by a spacing
Rect via_landing(const GridPin& pin, int x, const WireRules& rules, int space);

}  // namespace cairn
