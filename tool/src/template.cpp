// Cell template

#include "template.hpp"

#include <algorithm>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

#include "lef.hpp"

namespace cairn {

namespace {

// A strip of the kit cell, with its x edges taken against the cell's edges, which are
// those of its VSS tap Activ
Strip strip_of(const Rect& r, const Kit& kit)
{
    return {r.y0, r.y1, kit.ptap_activ.x0 - r.x0, r.x1 - kit.ptap_activ.x1};
}

struct Row {
    std::string item;
    std::string value;
    std::string source;
};

std::string track_list(const CellTemplate& cell, int half)
{
    std::string text;
    for (std::size_t i = 0; i < cell.tracks.size(); ++i)
        if (cell.track_half[i] == half)
            text += (text.empty() ? "" : " ") + micrometres(cell.tracks[i]);
    return text;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        while (!line.empty() && (line.back() == '\r' || line.back() == ' '))
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

// The first cell of a table row
std::string row_item(const std::string& line)
{
    auto start = line.find('|');
    auto end = start == std::string::npos ? start : line.find('|', start + 1);
    if (end == std::string::npos)
        return line;
    std::string item = line.substr(start + 1, end - start - 1);
    auto first = item.find_first_not_of(' ');
    auto last = item.find_last_not_of(' ');
    return first == std::string::npos ? "" : item.substr(first, last - first + 1);
}

}  // namespace

GateContactRules GateContactRules::from_kit(const Kit& kit)
{
    GateContactRules rules;
    rules.contact = kit.rule("Cnt_a");
    rules.poly_enclosure = kit.rule("Cnt_d");
    rules.contact_to_activ = kit.rule("Cnt_e");
    rules.poly_to_activ = kit.rule("Gat_d");
    return rules;
}

int gate_contact_track(const std::vector<int>& tracks, const Rect& nmos, const Rect& pmos,
                       const GateContactRules& rules)
{
    const int contact_half = rules.contact / 2;
    const int pad_half = contact_half + rules.poly_enclosure;
    int best = -1;
    for (int y : tracks) {
        bool contact_clear = y - contact_half - nmos.y1 >= rules.contact_to_activ &&
                             pmos.y0 - (y + contact_half) >= rules.contact_to_activ;
        bool pad_clear = y - pad_half - nmos.y1 >= rules.poly_to_activ &&
                         pmos.y0 - (y + pad_half) >= rules.poly_to_activ;
        if (contact_clear && pad_clear)
            best = std::max(best, y);
    }
    return best;
}

CellTemplate make_template(const Kit& kit)
{
    CellTemplate cell;

    // Site and columns
    cell.site = site_name;
    cell.site_width = kit.site_width;
    cell.site_height = 2 * kit.site_height;
    cell.kit_site = kit.site_name;
    cell.kit_site_height = kit.site_height;
    cell.kit_cell = kit.template_cell;
    cell.column_offset = kit.site_width / 2;
    cell.column_pitch = kit.site_width;

    // Rails
    const int half_height = kit.site_height;
    cell.rail_width = kit.rail_width;
    cell.rails = {0, half_height, cell.site_height};

    // Wells, implants, taps and rows of the kit cell
    cell.nwell = strip_of(kit.nwell, kit);
    cell.nwell.top = cell.site_height - kit.nwell.y0;
    cell.psd_tap = strip_of(kit.psd_tap, kit);
    cell.psd_pmos = strip_of(kit.psd_pmos, kit);
    cell.ptap = strip_of(kit.ptap_activ, kit);
    cell.ntap = strip_of(kit.ntap_activ, kit);
    cell.tap_contact = kit.tap_contact;
    cell.nmos_row = kit.nmos_band;
    cell.pmos_row = kit.pmos_band;

    // Metal1 tracks clear of the rails
    const int metal1_width = kit.rule("M1_a");
    const int clearance = kit.rail_width / 2 + kit.rule("M1_b") + metal1_width / 2;
    cell.metal1_pitch = kit.metal1_pitch;
    if (cell.metal1_pitch <= 0)
        throw std::runtime_error("the kit's Metal1 pitch is not positive");
    std::vector<int> bottom_tracks;
    for (int y = kit.metal1_pitch; y < cell.site_height; y += kit.metal1_pitch) {
        bool clear = true;
        for (int rail : cell.rails)
            if (std::abs(y - rail) < clearance)
                clear = false;
        if (!clear)
            continue;
        cell.tracks.push_back(y);
        cell.track_half.push_back(y < half_height ? 0 : 1);
        if (y < half_height)
            bottom_tracks.push_back(y);
    }

    // Tracks over the rows
    for (int y : bottom_tracks) {
        if (y >= kit.nmos_band.y0 && y <= kit.nmos_band.y1)
            cell.nmos_tracks.push_back(y);
        else if (y >= kit.pmos_band.y0 && y <= kit.pmos_band.y1)
            cell.pmos_tracks.push_back(y);
    }
    if (cell.nmos_tracks.empty() || cell.pmos_tracks.empty())
        throw std::runtime_error("a device row of the kit has no Metal1 track over it");

    // Gate-contact track between the rows
    cell.gate_track = gate_contact_track(bottom_tracks, kit.nmos_band, kit.pmos_band, GateContactRules::from_kit(kit));
    if (cell.gate_track < 0)
        throw std::runtime_error("the kit's rows leave no Metal1 track for gate contacts between NMOS and PMOS");

    // Metal2 on the columns
    if (kit.metal2_pitch != kit.site_width)
        throw std::runtime_error("Metal2 runs on the site columns, but the kit's Metal2 pitch " +
                                 micrometres(kit.metal2_pitch) + " um is not the site width " +
                                 micrometres(kit.site_width) + " um");
    cell.metal2_pitch = kit.metal2_pitch;
    cell.metal2_offset = cell.column_offset;

    // Pin bar over three columns
    cell.pin_width = metal1_width;
    cell.pin_length = 2 * cell.column_pitch + metal1_width;
    return cell;
}

std::string template_table(const CellTemplate& cell)
{
    const std::string cell_lef = "kit cell LEF";
    const std::string kit_gds = cell.kit_cell + " in the kit GDS";
    const std::string row_rules = "derived from the tracks, the rows and Cnt.a, Cnt.d, Cnt.e and Gat.d";
    const std::string track_rules = "derived from the pitch, the rails and M1.a and M1.b";
    auto um = micrometres;

    std::vector<Row> rows = {
        {"Site", cell.site, "named by cairn"},
        {"Site width", um(cell.site_width), cell_lef + ", " + cell.kit_site + " width"},
        {"Site height", um(cell.site_height), "derived, twice the " + cell.kit_site + " height"},
        {"Kit site", cell.kit_site, cell_lef},
        {"Kit site height", um(cell.kit_site_height), cell_lef},
        {"First column", um(cell.column_offset), "derived, half the site width"},
        {"Column pitch", um(cell.column_pitch), "derived, the site width"},
        {"Rail width", um(cell.rail_width), cell_lef + ", VDD rail of " + cell.kit_cell},
        {"Lower VSS rail centre", um(cell.rails[0]), "derived, the cell's lower edge"},
        {"VDD rail centre", um(cell.rails[1]), "derived, the " + cell.kit_site + " height"},
        {"Upper VSS rail centre", um(cell.rails[2]), "derived, the site height"},
        {"NWell bottom edge", um(cell.nwell.bottom), kit_gds},
        {"NWell top edge", um(cell.nwell.top), "derived, the bottom edge mirrored about the VDD rail"},
        {"NWell past the left edge", um(cell.nwell.left), kit_gds},
        {"NWell past the right edge", um(cell.nwell.right), kit_gds},
        {"pSD over the VSS tap, bottom edge", um(cell.psd_tap.bottom), kit_gds},
        {"pSD over the VSS tap, top edge", um(cell.psd_tap.top), kit_gds},
        {"pSD over the VSS tap, past the left edge", um(cell.psd_tap.left), kit_gds},
        {"pSD over the VSS tap, past the right edge", um(cell.psd_tap.right), kit_gds},
        {"pSD over the PMOS row, bottom edge", um(cell.psd_pmos.bottom), kit_gds},
        {"pSD over the PMOS row, top edge", um(cell.psd_pmos.top), kit_gds},
        {"pSD over the PMOS row, past the left edge", um(cell.psd_pmos.left), kit_gds},
        {"pSD over the PMOS row, past the right edge", um(cell.psd_pmos.right), kit_gds},
        {"ptap Activ, bottom edge", um(cell.ptap.bottom), kit_gds},
        {"ptap Activ, top edge", um(cell.ptap.top), kit_gds},
        {"ntap Activ, bottom edge", um(cell.ntap.bottom), kit_gds},
        {"ntap Activ, top edge", um(cell.ntap.top), kit_gds},
        {"Tap contact size", um(cell.tap_contact), kit_gds},
        {"NMOS row Activ, bottom edge", um(cell.nmos_row.y0), kit_gds},
        {"NMOS row Activ, top edge", um(cell.nmos_row.y1), kit_gds},
        {"PMOS row Activ, bottom edge", um(cell.pmos_row.y0), kit_gds},
        {"PMOS row Activ, top edge", um(cell.pmos_row.y1), kit_gds},
        {"Metal1 pitch", um(cell.metal1_pitch), "kit tech LEF"},
        {"Metal1 tracks, bottom half", track_list(cell, 0), track_rules},
        {"Metal1 tracks, top half", track_list(cell, 1), track_rules},
        {"Gate-contact track, bottom half", um(cell.gate_track), row_rules},
        {"Gate-contact track, top half", um(cell.site_height - cell.gate_track),
         "derived, the bottom half's track mirrored about the VDD rail"},
        {"Metal2 pitch", um(cell.metal2_pitch), "kit tech LEF"},
        {"Metal2 offset", um(cell.metal2_offset), "derived, the first column"},
        {"Pin bar length", um(cell.pin_length), "derived, two column pitches and M1.a"},
        {"Pin bar width", um(cell.pin_width), "kit rule table, M1.a"},
    };

    std::string table = "| Item | Value | Read from |\n| --- | --- | --- |\n";
    for (const auto& row : rows)
        table += "| " + row.item + " | " + row.value + " | " + row.source + " |\n";
    return table;
}

std::string template_table_difference(const std::string& document, const std::string& table)
{
    const std::vector<std::string> lines = lines_of(document);

    // Section and its first table
    std::size_t i = 0;
    while (i < lines.size() && lines[i] != "## Cell template")
        ++i;
    if (i == lines.size())
        return "no '## Cell template' section";
    std::vector<std::string> found;
    for (++i; i < lines.size() && lines[i].rfind("## ", 0) != 0 && lines[i].rfind("# ", 0) != 0; ++i) {
        if (lines[i].rfind("|", 0) == 0)
            found.push_back(lines[i]);
        else if (!found.empty())
            break;
    }
    if (found.empty())
        return "the '## Cell template' section has no table";

    // Row by row
    const std::vector<std::string> expected = lines_of(table);
    for (std::size_t row = 0; row < expected.size(); ++row) {
        if (row == found.size())
            return "row '" + row_item(expected[row]) + "' is missing; cairn template prints '" + expected[row] + "'";
        if (found[row] != expected[row])
            return "row '" + row_item(expected[row]) + "' differs: the document has '" + found[row] +
                   "', cairn template prints '" + expected[row] + "'";
    }
    if (found.size() > expected.size())
        return "row '" + row_item(found[expected.size()]) + "' is not in cairn template's table";
    return "";
}

}  // namespace cairn
