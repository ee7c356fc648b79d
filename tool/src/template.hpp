// Cell template

#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "kit.hpp"

namespace cairn {

// Rule values that place the gate contact, in nm
struct GateContactRules {
    int contact = 0;           // Cnt.a
    int poly_enclosure = 0;    // Cnt.d
    int contact_to_activ = 0;  // Cnt.e
    int poly_to_activ = 0;     // Gat.d

    static GateContactRules from_kit(const Kit& kit);
};

// The highest of the tracks where a gate contact keeps Cnt.e, and its poly pad keeps Gat.d,
// from the Activ of both rows; -1 when no track fits.
int gate_contact_track(const std::vector<int>& tracks, const Rect& nmos, const Rect& pmos,
                       const GateContactRules& rules);

// A strip across the cell: its y edges in the bottom half, and how far it reaches past the
// left and right cell edges
struct Strip {
    int bottom = 0;
    int top = 0;
    int left = 0;
    int right = 0;
};

// What every cell shares, in nm. Heights are in the bottom half; the top half mirrors
// them about the VDD rail.
struct CellTemplate {
    std::string site;
    int site_width = 0;
    int site_height = 0;
    std::string kit_site;
    int kit_site_height = 0;
    std::string kit_cell;  // the kit cell that wells, implants, taps and rows come from

    int column_offset = 0;
    int column_pitch = 0;
    int rail_width = 0;
    std::vector<int> rails;  // VSS, VDD, VSS centres in the cell

    Strip nwell;     // top is the NWell's top edge in the cell
    Strip psd_tap;   // pSD over the VSS tap strip
    Strip psd_pmos;  // pSD over the PMOS row
    Strip ptap;      // Activ of the VSS tap strip
    Strip ntap;      // Activ of the VDD tap strip
    int tap_contact = 0;
    Rect nmos_row;   // Activ band of the NMOS row
    Rect pmos_row;   // Activ band of the PMOS row

    int metal1_pitch = 0;
    std::vector<int> tracks;      // Metal1 tracks clear of the rails, in the cell, rising
    std::vector<int> track_half;  // 0 for the bottom half, 1 for the top
    std::vector<int> nmos_tracks; // tracks over the NMOS row
    std::vector<int> pmos_tracks; // tracks over the PMOS row
    int gate_track = 0;

    int metal2_pitch = 0;
    int metal2_offset = 0;
    int pin_length = 0;
    int pin_width = 0;
};

// The template of the kit; throws when the kit's rows leave no room for it.
CellTemplate make_template(const Kit& kit);

// The template as the Markdown table that cairn template prints
std::string template_table(const CellTemplate& cell);

// How the table in a document's "## Cell template" section differs from the given table,
// naming the first row that differs; empty when they are equal.
std::string template_table_difference(const std::string& document, const std::string& table);

}  // namespace cairn
