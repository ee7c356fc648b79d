// Layout geometry

#include "geometry.hpp"

#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <set>

namespace cairn {

namespace {

const std::pair<Layer, const char*> layer_names[] = {
    {Layer::Activ, "Activ"},   {Layer::GatPoly, "GatPoly"}, {Layer::Cont, "Cont"},
    {Layer::NWell, "NWell"},   {Layer::pSD, "pSD"},         {Layer::Metal1, "Metal1"},
    {Layer::Via1, "Via1"},     {Layer::Metal2, "Metal2"},   {Layer::Metal3, "Metal3"},
    {Layer::prBoundary, "prBoundary"},
};

}  // namespace

const char* layer_name(Layer layer)
{
    for (const auto& entry : layer_names)
        if (entry.first == layer)
            return entry.second;
    return "?";
}

bool parse_layer(const std::string& text, Layer& layer)
{
    for (const auto& entry : layer_names)
        if (text == entry.second) {
            layer = entry.first;
            return true;
        }
    return false;
}

double gap(const Rect& a, const Rect& b)
{
    double dx = std::max({0, a.x0 - b.x1, b.x0 - a.x1});
    double dy = std::max({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::sqrt(dx * dx + dy * dy);
}

Rect centred(int x, int y, int width, int height)
{
    return {x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height};
}

std::vector<Rect> subtract(const Rect& a, const Rect& b)
{
    if (!a.overlaps(b))
        return {a};
    std::vector<Rect> parts;
    if (b.y0 > a.y0)
        parts.push_back({a.x0, a.y0, a.x1, b.y0});
    if (b.y1 < a.y1)
        parts.push_back({a.x0, b.y1, a.x1, a.y1});
    int y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
    if (b.x0 > a.x0)
        parts.push_back({a.x0, y0, b.x0, y1});
    if (b.x1 < a.x1)
        parts.push_back({b.x1, y0, a.x1, y1});
    return parts;
}

std::int64_t union_area(const std::vector<Rect>& rects)
{
    // Sweep over the distinct x coordinates
    std::set<int> xs;
    for (const auto& r : rects) {
        xs.insert(r.x0);
        xs.insert(r.x1);
    }
    std::vector<int> cuts(xs.begin(), xs.end());
    std::int64_t total = 0;
    for (std::size_t i = 0; i + 1 < cuts.size(); ++i) {
        int left = cuts[i], right = cuts[i + 1];
        std::vector<std::pair<int, int>> spans;
        for (const auto& r : rects)
            if (r.x0 <= left && r.x1 >= right)
                spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        std::int64_t covered = 0;
        int top = std::numeric_limits<int>::min();
        for (const auto& span : spans) {
            int start = std::max(span.first, top);
            if (span.second > start)
                covered += span.second - start;
            top = std::max(top, span.second);
        }
        total += covered * (right - left);
    }
    return total;
}

std::vector<std::vector<int>> touching_groups(const std::vector<Rect>& rects)
{
    std::vector<int> parent(rects.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int i) {
        while (parent[i] != i)
            i = parent[i] = parent[parent[i]];
        return i;
    };
    for (std::size_t i = 0; i < rects.size(); ++i)
        for (std::size_t j = i + 1; j < rects.size(); ++j)
            if (rects[i].overlaps(rects[j]) ||
                (rects[i].touches(rects[j]) &&
                 (std::min(rects[i].x1, rects[j].x1) > std::max(rects[i].x0, rects[j].x0) ||
                  std::min(rects[i].y1, rects[j].y1) > std::max(rects[i].y0, rects[j].y0))))
                parent[find(int(i))] = find(int(j));
    std::map<int, std::vector<int>> groups;
    for (std::size_t i = 0; i < rects.size(); ++i)
        groups[find(int(i))].push_back(int(i));
    std::vector<std::vector<int>> result;
    for (auto& entry : groups)
        result.push_back(entry.second);
    return result;
}

}  // namespace cairn
