// LEF writer

#include "lef.hpp"

#include <cstdlib>
#include <sstream>

namespace cairn {

namespace {

const char* header = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

std::string rect_line(const Rect& r)
{
    return "        RECT " + micrometres(r.x0) + " " + micrometres(r.y0) + " " + micrometres(r.x1) + " " +
           micrometres(r.y1) + " ;\n";
}

}  // namespace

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

    // Signal pins
    for (const auto& pin : layout.pins) {
        std::string direction = pin.direction == "input" ? "INPUT" : pin.direction == "output" ? "OUTPUT" : "INOUT";
        out << "  PIN " << pin.net << "\n";
        out << "    DIRECTION " << direction << " ;\n";
        out << "    USE SIGNAL ;\n";
        out << "    PORT\n      LAYER Metal1 ;\n" << rect_line(pin.bar) << "    END\n";
        out << "  END " << pin.net << "\n";
    }

    // Supplies: the rails and the Metal1 joined to them
    for (const std::string supply : {"VDD", "VSS"}) {
        out << "  PIN " << supply << "\n";
        out << "    DIRECTION INOUT ;\n";
        out << "    USE " << (supply == "VDD" ? "POWER" : "GROUND") << " ;\n";
        out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (const auto& s : layout.shapes)
            if (s.layer == Layer::Metal1 && s.net == supply)
                out << rect_line(s.box);
        out << "    END\n";
        out << "  END " << supply << "\n";
    }

    // Everything else
    out << "  OBS\n";
    for (Layer layer : {Layer::Metal1, Layer::Metal2}) {
        bool any = false;
        for (const auto& s : layout.shapes) {
            if (s.layer != layer || s.net == "VDD" || s.net == "VSS")
                continue;
            bool is_pin = false;
            for (const auto& pin : layout.pins)
                if (pin.net == s.net && pin.bar == s.box)
                    is_pin = true;
            if (is_pin)
                continue;
            if (!any)
                out << "    LAYER " << layer_name(layer) << " ;\n";
            any = true;
            out << rect_line(s.box);
        }
    }
    out << "  END\n";
    out << "END " << layout.cell << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace cairn
