// Placement of a stick description

#pragma once

#include "grid.hpp"
#include "kit.hpp"
#include "stick.hpp"

namespace cairn {

// Turns a stick into fixed geometry and terminals; throws with the row and column of any input it cannot place.
GridCell place(const Stick& stick, const Kit& kit);

}  // namespace cairn
