// Layout geometry

#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace cairn {

// Layers that the tool draws, by the kit's names
enum class Layer { Activ, GatPoly, Cont, NWell, pSD, Metal1, Via1, Metal2, Metal3, prBoundary };

const char* layer_name(Layer layer);
bool parse_layer(const std::string& text, Layer& layer);

// Coordinates are integer nanometres.
struct Rect {
    int x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    int width() const { return x1 - x0; }
    int height() const { return y1 - y0; }
    std::int64_t area() const { return std::int64_t(width()) * height(); }
    bool overlaps(const Rect& other) const
    {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool touches(const Rect& other) const
    {
        return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
    }
    Rect grown(int dx, int dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Rect united(const Rect& other) const
    {
        return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1), std::max(y1, other.y1)};
    }
    bool operator==(const Rect& other) const
    {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// Euclidean gap between two rectangles, zero where they touch or overlap
double gap(const Rect& a, const Rect& b);

// Rectangle from a centre and a size
Rect centred(int x, int y, int width, int height);

struct Shape {
    Layer layer;
    Rect box;
    std::string net;  // empty for shapes on no net
};

// The parts of a that b does not cover, at most four
std::vector<Rect> subtract(const Rect& a, const Rect& b);

// Area of the union of rectangles
std::int64_t union_area(const std::vector<Rect>& rects);

// Groups of rectangles that touch or overlap, as index lists
std::vector<std::vector<int>> touching_groups(const std::vector<Rect>& rects);

}  // namespace cairn
