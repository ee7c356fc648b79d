// LEF writer

#include "lef.hpp"

#include <algorithm>
#include <cstdlib>
#include <set>
#include <sstream>

#include "stick.hpp"
#include "via.hpp"

namespace cairn {

namespace {

const char* header = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

std::string rect_line(const Rect& r)
{
    return "        RECT " + micrometres(r.x0) + " " + micrometres(r.y0) + " " + micrometres(r.x1) + " " +
           micrometres(r.y1) + " ;\n";
}

// Where block vias may land on a pin, with the spacing around them
Rect landing_window(const CellLayout& layout, const GridPin& pin)
{
    const WireRules& rules = layout.rules;
    int space = std::max(rules.metal2_space, rules.metal3_space);
    Rect left = via_landing(pin, pin.bar.x0, rules, space);
    Rect right = via_landing(pin, pin.bar.x1, rules, space);
    return left.united(right);
}

}  // namespace

std::vector<Obstruction> storage_obstructions(const CellLayout& layout)
{
    const WireRules& rules = layout.rules;
    std::set<std::string> storage(layout.storage.begin(), layout.storage.end());
    std::vector<Obstruction> grown;
    for (const auto& s : layout.shapes) {
        if (!storage.count(s.net))
            continue;
        if (s.layer == Layer::Metal1)
            grown.push_back({Layer::Metal2, s.box.grown(rules.metal2_space, rules.metal2_space)});
        if (s.layer == Layer::Metal2) {
            grown.push_back({Layer::Metal2, s.box.grown(rules.metal2_pitch + rules.metal2_space, rules.metal2_space)});
            grown.push_back({Layer::Metal3, s.box.grown(rules.metal3_space, rules.metal3_space)});
        }
    }

    // Pin Metal2, with room for a block via's pad on it and the spacing of a wide
    // line around that, which no Metal2 or Metal3 obstruction may cover. A router keeps
    // wide-line spacing from an obstruction, and no wire of another net fits in the room.
    // Without the Metal3 room, a Via2 pad on pin Metal2 one column from storage Metal2
    // came within spacing of the storage node's Metal3 obstruction.
    std::set<std::string> pin_nets;
    for (const auto& pin : layout.pins)
        pin_nets.insert(pin.net);
    const int room = via_pad_overhang(rules) + std::max(rules.metal2_space, rules.metal2_wide_space);
    std::vector<Rect> pin_metal2;
    for (const auto& s : layout.shapes)
        if (pin_nets.count(s.net) && s.layer == Layer::Metal2)
            pin_metal2.push_back(s.box.grown(room, room));

    // Clipped to the cell, short of its sides by the wide-line spacing, then opened at each pin
    // bar and over pin metal. A block wire or via on a neighbour's pin in its edge column keeps
    // that spacing from these obstructions.
    const int inset = std::max(rules.metal2_space, rules.metal2_wide_space);
    const Rect cell{inset, 0, layout.width - inset, layout.height};
    std::vector<Obstruction> result;
    for (const auto& o : grown) {
        Rect clipped{std::max(o.box.x0, cell.x0), std::max(o.box.y0, cell.y0), std::min(o.box.x1, cell.x1),
                     std::min(o.box.y1, cell.y1)};
        std::vector<Rect> parts{clipped};
        auto open = [&](const Rect& hole) {
            std::vector<Rect> left;
            for (const auto& part : parts)
                for (const auto& piece : subtract(part, hole))
                    left.push_back(piece);
            parts = left;
        };
        for (const auto& pin : layout.pins)
            open(landing_window(layout, pin));
        if (o.layer == Layer::Metal2 || o.layer == Layer::Metal3)
            for (const auto& hole : pin_metal2)
                open(hole);
        for (const auto& part : parts)
            result.push_back({o.layer, part});
    }
    return result;
}

std::string micrometres(int nm)
{
    std::string sign = nm < 0 ? "-" : "";
    int magnitude = std::abs(nm);
    std::string text = sign + std::to_string(magnitude / 1000);
    int fraction = magnitude % 1000;
    if (fraction) {
        std::string digits = std::to_string(1000 + fraction).substr(1);
        while (digits.back() == '0')
            digits.pop_back();
        text += "." + digits;
    }
    return text;
}

std::string lef_site(const Kit& kit)
{
    std::ostringstream out;
    out << "# Cairn double-height site, written by cairn site\n" << header;
    out << "SITE " << site_name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SIZE " << micrometres(kit.site_width) << " BY " << micrometres(2 * kit.site_height) << " ;\n";
    out << "END " << site_name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string lef_macro(const CellLayout& layout)
{
    std::ostringstream out;
    out << "# " << layout.cell << " abstract, written by cairn route\n" << header;
    out << "MACRO " << layout.cell << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << layout.cell << " 0 0 ;\n";
    out << "  SIZE " << micrometres(layout.width) << " BY " << micrometres(layout.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << site_name << " ;\n";

    // Shapes of one layer that pass a test, less those inside another
    auto layer_lines = [&](Layer layer, const std::vector<Rect>& boxes, const std::string& indent) {
        std::string lines;
        for (std::size_t i = 0; i < boxes.size(); ++i) {
            bool inside = false;
            for (std::size_t j = 0; j < boxes.size() && !inside; ++j)
                inside = j != i && boxes[j].united(boxes[i]) == boxes[j] && (!(boxes[j] == boxes[i]) || j < i);
            if (!inside)
                lines += rect_line(boxes[i]);
        }
        return lines.empty() ? "" : indent + "LAYER " + layer_name(layer) + " ;\n" + lines;
    };
    auto net_boxes = [&](Layer layer, const std::string& net) {
        std::vector<Rect> boxes;
        for (const auto& s : layout.shapes)
            if (s.layer == layer && s.net == net)
                boxes.push_back(s.box);
        return boxes;
    };

    // Signal pins, with all the metal of their nets
    std::set<std::string> pin_nets;
    for (const auto& pin : layout.pins) {
        pin_nets.insert(pin.net);
        std::string direction = pin.direction == "input" ? "INPUT" : pin.direction == "output" ? "OUTPUT" : "INOUT";
        out << "  PIN " << pin.net << "\n";
        out << "    DIRECTION " << direction << " ;\n";
        out << "    USE SIGNAL ;\n";
        out << "    PORT\n";
        for (Layer layer : {Layer::Metal1, Layer::Via1, Layer::Metal2})
            out << layer_lines(layer, net_boxes(layer, pin.net), "      ");
        out << "    END\n";
        out << "  END " << pin.net << "\n";
    }

    // Supplies: the rails and the Metal1 joined to them
    for (const std::string supply : {"VDD", "VSS"}) {
        out << "  PIN " << supply << "\n";
        out << "    DIRECTION INOUT ;\n";
        out << "    USE " << (supply == "VDD" ? "POWER" : "GROUND") << " ;\n";
        out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        out << layer_lines(Layer::Metal1, net_boxes(Layer::Metal1, supply), "      ");
        out << "    END\n";
        out << "  END " << supply << "\n";
    }

    // Everything else, then the storage obstructions. The Via1 cuts are written too, because a
    // block router that cannot see them puts its own Via1 within V1.b of them.
    std::vector<Obstruction> storage = storage_obstructions(layout);
    out << "  OBS\n";
    for (Layer layer : {Layer::Metal1, Layer::Via1, Layer::Metal2, Layer::Metal3}) {
        std::vector<Rect> boxes;
        for (const auto& s : layout.shapes)
            if (s.layer == layer && !pin_nets.count(s.net) && !is_supply(s.net))
                boxes.push_back(s.box);
        for (const auto& o : storage)
            if (o.layer == layer)
                boxes.push_back(o.box);
        out << layer_lines(layer, boxes, "    ");
    }
    out << "  END\n";
    out << "END " << layout.cell << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace cairn
