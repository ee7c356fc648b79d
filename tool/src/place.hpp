// Placement of a stick description

#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "grid.hpp"
#include "kit.hpp"
#include "stick.hpp"

namespace cairn {

// The order that the placer chose for an open row
struct OpenRowOrder {
    int row = 0;
    std::size_t trail = 0;   // as cairn trails numbers the row's trails
    std::size_t trails = 0;  // the row's trails
    int start = 0;           // column of the trail's first column
    std::vector<StickColumn> columns;
    std::vector<std::string> stopped;  // groups whose search for trails stopped short, and why
};

struct Placement {
    GridCell grid;
    Stick stick;  // the stick with its open rows filled in
    std::vector<OpenRowOrder> orders;
};

// Candidates for the open rows that the placer tries at most
const std::size_t candidate_limit = 5000;

// Turns a stick into fixed geometry and terminals; throws with the row and column of any input it cannot place.
// Open rows take the first candidate order that places: trail combinations with the bottom row's trail
// varying slowest, and for each, start columns from 0 upward in the same way.
Placement place_stick(const Stick& stick, const Kit& kit);
GridCell place(const Stick& stick, const Kit& kit);

}  // namespace cairn
