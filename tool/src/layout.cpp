// Routed cell layout and its GDS

#include "layout.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

#include "route.hpp"
#include "via.hpp"

namespace cairn {

namespace {

const char* rail_net(std::size_t i)
{
    return i == 1 ? "VDD" : "VSS";
}

// Grows each piece of Metal1 or Metal2 that is under the minimum area along its track.
void grow_to_area(CellLayout& layout, Layer layer, const WireRules& rules)
{
    const double minimum = layer == Layer::Metal1 ? rules.metal1_area : rules.metal2_area;
    const int width = rules.width(layer);
    const int space = rules.space(layer);
    const std::int64_t minimum_nm2 = std::int64_t(std::llround(minimum * 1e6));

    std::map<std::string, std::vector<Rect>> by_net;
    for (const auto& s : layout.shapes)
        if (s.layer == layer)
            by_net[s.net].push_back(s.box);

    for (const auto& entry : by_net) {
        for (const auto& group : touching_groups(entry.second)) {
            std::vector<Rect> piece;
            Rect bounds = entry.second[std::size_t(group[0])];
            for (int i : group) {
                piece.push_back(entry.second[std::size_t(i)]);
                bounds = bounds.united(entry.second[std::size_t(i)]);
            }
            std::int64_t area = union_area(piece);
            if (area >= minimum_nm2)
                continue;

            // Metal2 runs along a column and Metal1 along a track
            bool vertical = layer == Layer::Metal2;
            int missing = int((minimum_nm2 - area + width - 1) / width);
            missing = (missing + 4) / 5 * 5;
            int centre = vertical ? (bounds.x0 + bounds.x1) / 2 : (bounds.y0 + bounds.y1) / 2;
            std::vector<Rect> candidates;
            for (int before : {missing / 2 / 5 * 5, 0, missing}) {
                int after = missing - before;
                if (vertical)
                    candidates.push_back({centre - width / 2, bounds.y0 - before, centre + width / 2, bounds.y1 + after});
                else
                    candidates.push_back({bounds.x0 - before, centre - width / 2, bounds.x1 + after, centre + width / 2});
            }
            bool grown = false;
            for (const auto& c : candidates) {
                bool clear = c.x0 >= (space + 1) / 2 && c.x1 <= layout.width - (space + 1) / 2;
                for (const auto& s : layout.shapes) {
                    if (!clear)
                        break;
                    if (s.layer != layer)
                        continue;
                    double d = gap(c, s.box);
                    bool own = s.net == entry.first && c.touches(s.box);
                    if (!own && d < space)
                        clear = false;
                }
                if (clear) {
                    layout.shapes.push_back({layer, c, entry.first});
                    grown = true;
                    break;
                }
            }
            if (!grown)
                throw std::runtime_error(std::string(layer_name(layer)) + " of net " + entry.first +
                                         " is under the minimum area and has no room to grow");
        }
    }
}

}  // namespace

CellLayout assemble(const GridCell& grid, const RouteResult& routes, const WireRules& rules)
{
    if (!routes.routed)
        throw std::logic_error("assemble needs a routed cell");
    CellLayout layout;
    layout.cell = grid.cell;
    layout.width = grid.width;
    layout.height = grid.height;
    layout.shapes = grid.shapes;
    layout.pins = grid.pins;
    layout.storage = grid.storage;
    layout.rules = rules;
    layout.rails = grid.rails;
    layout.rail_width = grid.rail_width;
    for (const auto& pin : grid.pins)
        layout.shapes.push_back({Layer::Metal1, pin.bar, pin.net});

    Geometry geometry(grid, rules);
    for (const auto& net : routes.nets) {
        std::vector<Feature> features;
        for (const auto& p : net.points)
            geometry.features(p, 0, features);
        for (const auto& step : net.steps)
            geometry.features(step.first, step.second, 0, features);
        for (const auto& f : features)
            layout.shapes.push_back({f.layer, f.box, net.net});
    }

    grow_to_area(layout, Layer::Metal1, rules);
    grow_to_area(layout, Layer::Metal2, rules);
    return layout;
}

GdsLibrary to_gds(const CellLayout& layout, const Kit& kit)
{
    GdsLibrary library;
    library.name = layout.cell;
    GdsStructure cell;
    cell.name = layout.cell;

    auto boundary = [&](LayerNumber number, const Rect& r) {
        GdsBoundary b;
        b.layer = number.layer;
        b.datatype = number.datatype;
        b.points = {{r.x0, r.y0}, {r.x0, r.y1}, {r.x1, r.y1}, {r.x1, r.y0}, {r.x0, r.y0}};
        cell.boundaries.push_back(b);
    };
    const std::map<Layer, std::string> names = {
        {Layer::Activ, "Activ.drawing"},   {Layer::GatPoly, "GatPoly.drawing"}, {Layer::Cont, "Cont.drawing"},
        {Layer::NWell, "NWell.drawing"},   {Layer::pSD, "pSD.drawing"},         {Layer::Metal1, "Metal1.drawing"},
        {Layer::Via1, "Via1.drawing"},     {Layer::Metal2, "Metal2.drawing"},   {Layer::prBoundary, "prBoundary.boundary"},
    };
    for (const auto& s : layout.shapes)
        boundary(kit.layer(names.at(s.layer)), s.box);

    // Pins: shapes on Metal1.pin and labels on Metal1.text, as the kit's cells have them
    LayerNumber pin_layer = kit.layer("Metal1.pin");
    LayerNumber text_layer = kit.layer("Metal1.text");
    auto label = [&](const std::string& text, int x, int y) {
        GdsText t;
        t.layer = text_layer.layer;
        t.texttype = text_layer.datatype;
        t.x = x;
        t.y = y;
        t.text = text;
        cell.texts.push_back(t);
    };
    for (const auto& pin : layout.pins) {
        boundary(pin_layer, pin.bar);
        label(pin.net, (pin.bar.x0 + pin.bar.x1) / 2, (pin.bar.y0 + pin.bar.y1) / 2);
    }
    for (std::size_t i = 0; i < layout.rails.size(); ++i) {
        Rect rail{0, layout.rails[i] - layout.rail_width / 2, layout.width, layout.rails[i] + layout.rail_width / 2};
        boundary(pin_layer, rail);
        label(rail_net(i), layout.width / 2, layout.rails[i]);
    }

    library.structures.push_back(cell);
    return library;
}

}  // namespace cairn
