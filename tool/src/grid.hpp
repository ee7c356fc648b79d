// Placed cell on the routing grid

#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"

namespace cairn {

struct GridPoint {
    int column = 0;
    int track = 0;
    bool operator==(const GridPoint& other) const { return column == other.column && track == other.track; }
    bool operator<(const GridPoint& other) const
    {
        return column != other.column ? column < other.column : track < other.track;
    }
};

// Metal1 points that fixed geometry already joins
struct Terminal {
    std::vector<GridPoint> points;
};

struct GridNet {
    std::string name;
    std::vector<Terminal> terminals;
};

struct GridPin {
    std::string net;
    std::string direction;  // input, output, inout
    Rect bar;               // Metal1 pin shape
};

// Everything that placement fixes, and what routing must join.
struct GridCell {
    std::string cell;
    int width = 0;
    int height = 0;
    std::vector<int> columns;  // x of each site column
    std::vector<int> tracks;   // y of each Metal1 track, rising
    std::vector<int> half;     // half of the cell of each track, 0 bottom or 1 top
    std::vector<Shape> shapes;
    std::vector<GridNet> nets;  // signal nets to route; supplies are drawn whole
    std::vector<GridPin> pins;
    std::vector<std::string> storage;  // storage nodes, kept clear of block wires in the LEF
    std::vector<int> rails;     // y of each rail centre, VSS VDD VSS
    int rail_width = 0;

    const GridNet* find_net(const std::string& name) const;
};

void write_grid(const GridCell& grid, const std::string& path, const std::string& source);
GridCell read_grid(const std::string& path);

}  // namespace cairn
