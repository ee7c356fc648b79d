// Kit values read at build time

#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace cairn {

struct LayerNumber {
    int layer = 0;
    int datatype = 0;
};

// Rule values, layer numbers and the row template of the kit's own cells.
// Lengths are in nanometres.
struct Kit {
    std::string root;

    // DRC rule table
    std::map<std::string, double> rules;  // as the table gives them, in um or um2
    int rule(const std::string& name) const;         // a length in nm
    double area_rule(const std::string& name) const;  // an area in um2

    // Layer map, "Activ.drawing" and so on
    std::map<std::string, LayerNumber> layers;
    LayerNumber layer(const std::string& name) const;

    // Technology LEF
    int metal1_pitch = 0;
    int metal2_pitch = 0;

    // Cell LEF
    std::string site_name;
    int site_width = 0;
    int site_height = 0;
    int rail_width = 0;

    // Row template, from the kit cell named below, in its own coordinates
    std::string template_cell;
    Rect nwell;
    Rect psd_tap;        // pSD over the VSS tap strip
    Rect psd_pmos;       // pSD over the PMOS row
    Rect ptap_activ;     // Activ of the VSS tap strip
    Rect ntap_activ;     // Activ of the VDD tap strip
    Rect nmos_band;      // Activ of the template's NMOS
    Rect pmos_band;      // Activ of the template's PMOS
    int tap_contact = 0; // Cont size in the tap strips
};

// Reads the kit under root, the ihp-sg13g2 folder of PDK_ROOT.
Kit load_kit(const std::string& root);

// The kit folder named by --kit, or else $PDK_ROOT/ihp-sg13g2
std::string default_kit_root();

// um to nm, on the 5 nm grid
int to_nm(double micrometres);

}  // namespace cairn
