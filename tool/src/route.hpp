// Maze router on Metal1 and Metal2

#pragma once

#include <string>
#include <vector>

#include "grid.hpp"
#include "via.hpp"

namespace cairn {

// A routed point: layer 0 is Metal1, 1 is Metal2
struct RoutePoint {
    int layer = 0;
    int column = 0;
    int track = 0;
    bool operator==(const RoutePoint& o) const { return layer == o.layer && column == o.column && track == o.track; }
    bool operator<(const RoutePoint& o) const
    {
        if (layer != o.layer)
            return layer < o.layer;
        return column != o.column ? column < o.column : track < o.track;
    }
};

struct NetRoute {
    std::string net;
    std::vector<RoutePoint> points;
    std::vector<std::pair<RoutePoint, RoutePoint>> steps;  // wires and vias between points
};

struct RouteResult {
    bool routed = false;
    int passes = 0;
    std::vector<NetRoute> nets;
    std::vector<std::string> unrouted;
};

// A shape that a route or the fixed layout puts on a metal or via layer
struct Feature {
    Layer layer;
    Rect box;
    int net;  // index into the net list; fixed shapes of other nets have their own indices
};

// Whether two features break a spacing rule: any gap under the space between nets, or a gap
// above zero but under the space within one net, which is a notch.
bool crowds(const Feature& a, const Feature& b, const WireRules& rules);

class Geometry {
public:
    Geometry(const GridCell& grid, const WireRules& rules) : grid_(grid), rules_(rules) {}
    Rect point_box(const RoutePoint& p) const;
    Rect step_box(const RoutePoint& a, const RoutePoint& b) const;
    // Features that a route step or point adds
    void features(const RoutePoint& a, const RoutePoint& b, int net, std::vector<Feature>& out) const;
    void features(const RoutePoint& p, int net, std::vector<Feature>& out) const;

private:
    const GridCell& grid_;
    const WireRules& rules_;
};

// Routes every net of the grid; fails with the nets left unrouted after max_passes.
RouteResult route(const GridCell& grid, const WireRules& rules, int max_passes = 60);

}  // namespace cairn
