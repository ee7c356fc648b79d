// Euler trails of a row's diffusion

#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "stick.hpp"

namespace cairn {

// Trails of one group of a row's devices line, as columns, in enumeration order, no two alike
struct GroupTrails {
    std::vector<std::vector<StickColumn>> trails;
    std::string stopped;  // why the search stopped before the last trail, or "" when it found them all
};

const std::size_t default_trail_limit = 1000;

// The trails of each group of a row's devices line, at most limit per group. Throws with the
// file, the devices line and the row when a group has no Euler trail.
std::vector<GroupTrails> row_trails(const Stick& stick, int row, std::size_t limit = default_trail_limit);

// Trails of the whole row, one trail of each group joined by a break. They are numbered with the
// first group's trail varying slowest; the count stops at the largest std::size_t.
std::size_t row_trail_count(const std::vector<GroupTrails>& groups);
std::vector<StickColumn> row_trail(const std::vector<GroupTrails>& groups, std::size_t index);

}  // namespace cairn
