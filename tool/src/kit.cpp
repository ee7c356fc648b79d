// Kit values read at build time

#include "kit.hpp"

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <boost/property_tree/xml_parser.hpp>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "gds.hpp"

namespace cairn {

namespace {

const char* rule_table = "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const char* layer_map = "/libs.tech/klayout/tech/sg13g2.lyp";
const char* tech_lef = "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const char* cell_lef = "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
const char* cell_gds = "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";
const char* template_cell = "sg13g2_inv_1";
const char* site = "CoreSite";

std::vector<std::string> lef_tokens(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read kit LEF " + path);
    std::vector<std::string> tokens;
    std::string line;
    while (std::getline(in, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            tokens.push_back(word);
    }
    return tokens;
}

// Index of the token after "KEYWORD NAME", or throws
std::size_t find_block(const std::vector<std::string>& tokens, const std::string& keyword,
                       const std::string& name, const std::string& path)
{
    for (std::size_t i = 0; i + 1 < tokens.size(); ++i)
        if (tokens[i] == keyword && tokens[i + 1] == name)
            return i + 2;
    throw std::runtime_error(path + ": no " + keyword + " " + name);
}

double number(const std::string& text, const std::string& path)
{
    try {
        std::size_t used = 0;
        double v = std::stod(text, &used);
        if (used != text.size())
            throw std::invalid_argument(text);
        return v;
    } catch (const std::exception&) {
        throw std::runtime_error(path + ": expected a number, found '" + text + "'");
    }
}

void read_rules(Kit& kit)
{
    std::string path = kit.root + rule_table;
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read kit rule table " + path);
    boost::property_tree::ptree tree;
    try {
        boost::property_tree::read_json(in, tree);
    } catch (const std::exception& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
    auto rules = tree.get_child_optional("drc_rules");
    if (!rules)
        throw std::runtime_error(path + ": no drc_rules");
    for (const auto& entry : *rules) {
        auto value = entry.second.get_value_optional<double>();
        if (value)
            kit.rules[entry.first] = *value;
    }
}

void read_layers(Kit& kit)
{
    std::string path = kit.root + layer_map;
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read kit layer map " + path);
    boost::property_tree::ptree tree;
    try {
        boost::property_tree::read_xml(in, tree);
    } catch (const std::exception& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
    for (const auto& entry : tree.get_child("layer-properties")) {
        if (entry.first != "properties")
            continue;
        std::string name = entry.second.get<std::string>("name", "");
        std::string source = entry.second.get<std::string>("source", "");
        auto slash = source.find('/');
        if (name.empty() || slash == std::string::npos)
            continue;
        LayerNumber number_pair;
        try {
            number_pair.layer = std::stoi(source.substr(0, slash));
            number_pair.datatype = std::stoi(source.substr(slash + 1));
        } catch (const std::exception&) {
            throw std::runtime_error(path + ": layer " + name + " has source '" + source + "'");
        }
        kit.layers[name] = number_pair;
    }
    if (kit.layers.empty())
        throw std::runtime_error(path + ": no layers");
}

void read_lefs(Kit& kit)
{
    std::string tech = kit.root + tech_lef;
    auto tokens = lef_tokens(tech);
    auto pitch_of = [&](const std::string& layer) {
        for (std::size_t i = find_block(tokens, "LAYER", layer, tech); i + 1 < tokens.size(); ++i) {
            if (tokens[i] == "END")
                break;
            if (tokens[i] == "PITCH")
                return to_nm(number(tokens[i + 1], tech));
        }
        throw std::runtime_error(tech + ": no PITCH for " + layer);
    };
    kit.metal1_pitch = pitch_of("Metal1");
    kit.metal2_pitch = pitch_of("Metal2");

    std::string cells = kit.root + cell_lef;
    tokens = lef_tokens(cells);
    kit.site_name = site;
    std::size_t i = find_block(tokens, "SITE", site, cells);
    for (; i + 3 < tokens.size() && tokens[i] != "END"; ++i)
        if (tokens[i] == "SIZE" && tokens[i + 2] == "BY") {
            kit.site_width = to_nm(number(tokens[i + 1], cells));
            kit.site_height = to_nm(number(tokens[i + 3], cells));
        }
    if (!kit.site_width || !kit.site_height)
        throw std::runtime_error(cells + ": no SIZE for " + site);

    // Rail width: the template cell's VDD rectangle that spans the cell
    i = find_block(tokens, "MACRO", template_cell, cells);
    int cell_width = 0;
    for (; i + 4 < tokens.size() && !(tokens[i] == "END" && tokens[i + 1] == template_cell); ++i) {
        if (tokens[i] == "SIZE")
            cell_width = to_nm(number(tokens[i + 1], cells));
        if (tokens[i] == "PIN" && tokens[i + 1] == "VDD") {
            for (; i + 4 < tokens.size() && !(tokens[i] == "END" && tokens[i + 1] == "VDD"); ++i)
                if (tokens[i] == "RECT") {
                    int x0 = to_nm(number(tokens[i + 1], cells));
                    int y0 = to_nm(number(tokens[i + 2], cells));
                    int x1 = to_nm(number(tokens[i + 3], cells));
                    int y1 = to_nm(number(tokens[i + 4], cells));
                    if (x0 == 0 && x1 == cell_width && !kit.rail_width)
                        kit.rail_width = y1 - y0;
                }
            break;
        }
    }
    if (!kit.rail_width)
        throw std::runtime_error(cells + ": no full-width VDD rail in " + template_cell);
}

void read_template(Kit& kit)
{
    std::string path = kit.root + cell_gds;
    GdsLibrary library = read_gds(path);
    const GdsStructure* cell = library.find(template_cell);
    if (!cell)
        throw std::runtime_error(path + ": no cell " + template_cell);
    kit.template_cell = template_cell;

    auto boxes = [&](const std::string& name) {
        LayerNumber n = kit.layer(name);
        std::vector<Rect> result;
        for (const auto& b : cell->boundaries)
            if (b.layer == n.layer && b.datatype == n.datatype)
                result.push_back(b.bounding_box());
        return result;
    };
    auto fail = [&](const std::string& what) {
        return std::runtime_error(path + ": " + template_cell + " " + what);
    };

    auto nwells = boxes("NWell.drawing");
    if (nwells.size() != 1)
        throw fail("has no single NWell");
    kit.nwell = nwells[0];

    const int rail_y = kit.site_height;
    bool have_ptap = false, have_ntap = false, have_nmos = false, have_pmos = false;
    for (const auto& r : boxes("Activ.drawing")) {
        if (r.y0 < 0 && r.y1 > 0) {
            kit.ptap_activ = r;
            have_ptap = true;
        } else if (r.y0 < rail_y && r.y1 > rail_y) {
            kit.ntap_activ = r;
            have_ntap = true;
        } else if (r.overlaps(kit.nwell)) {
            kit.pmos_band = r;
            have_pmos = true;
        } else {
            kit.nmos_band = r;
            have_nmos = true;
        }
    }
    if (!have_ptap || !have_ntap || !have_nmos || !have_pmos)
        throw fail("lacks a tap strip or a device row in Activ");

    bool have_psd_tap = false, have_psd_pmos = false;
    for (const auto& r : boxes("pSD.drawing")) {
        if (r.y0 < 0 && r.y1 > 0) {
            kit.psd_tap = r;
            have_psd_tap = true;
        } else if (r.overlaps(kit.pmos_band)) {
            kit.psd_pmos = r;
            have_psd_pmos = true;
        }
    }
    if (!have_psd_tap || !have_psd_pmos)
        throw fail("lacks pSD over its tap or its PMOS");

    for (const auto& r : boxes("Cont.drawing"))
        if (r.y0 < 0 && r.y1 > 0)
            kit.tap_contact = r.width();
    if (!kit.tap_contact)
        throw fail("has no tap contact");
}

}  // namespace

int to_nm(double micrometres)
{
    return int(std::lround(micrometres * 200.0)) * 5;
}

int Kit::rule(const std::string& name) const
{
    auto it = rules.find(name);
    if (it == rules.end())
        throw std::runtime_error("kit rule table has no " + name);
    return to_nm(it->second);
}

double Kit::area_rule(const std::string& name) const
{
    auto it = rules.find(name);
    if (it == rules.end())
        throw std::runtime_error("kit rule table has no " + name);
    return it->second;
}

LayerNumber Kit::layer(const std::string& name) const
{
    auto it = layers.find(name);
    if (it == layers.end())
        throw std::runtime_error("kit layer map has no " + name);
    return it->second;
}

Kit load_kit(const std::string& root)
{
    Kit kit;
    kit.root = root;
    read_rules(kit);
    read_layers(kit);
    read_lefs(kit);
    read_template(kit);
    return kit;
}

std::string default_kit_root()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw std::runtime_error("PDK_ROOT is not set and no --kit was given");
    return std::string(pdk_root) + "/ihp-sg13g2";
}

}  // namespace cairn
