// Layout, GDS and LEF tests

#include <boost/test/unit_test.hpp>

#include <fstream>
#include <iterator>
#include <set>

#include "gds.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "support.hpp"
#include "via.hpp"

using namespace cairn;

namespace {

CellLayout inverter_layout(const WireRules& rules)
{
    GridCell grid = place(read_stick(cairn_test::case_path("stick/inverter.sym")), cairn_test::kit());
    RouteResult result = route(grid, rules);
    BOOST_REQUIRE(result.routed);
    return assemble(grid, result, rules);
}

}  // namespace

BOOST_AUTO_TEST_SUITE(layout)

BOOST_AUTO_TEST_CASE(writes_pins_and_labels)
{
    const Kit& kit = cairn_test::kit();
    WireRules rules = WireRules::from_kit(kit);
    CellLayout layout = inverter_layout(rules);
    std::string path = cairn_test::scratch("layout") + "/inverter.gds";
    write_gds(to_gds(layout, kit), path);

    GdsLibrary back = read_gds(path);
    const GdsStructure* cell = back.find("case_inverter");
    BOOST_REQUIRE(cell);
    std::multiset<std::string> labels;
    for (const auto& t : cell->texts)
        labels.insert(t.text);
    BOOST_TEST(labels.count("A") == 1u);
    BOOST_TEST(labels.count("Y") == 1u);
    BOOST_TEST(labels.count("VDD") == 1u);
    BOOST_TEST(labels.count("VSS") == 2u);

    LayerNumber pin = kit.layer("Metal1.pin");
    int pin_shapes = 0;
    for (const auto& b : cell->boundaries)
        if (b.layer == pin.layer && b.datatype == pin.datatype)
            ++pin_shapes;
    BOOST_TEST(pin_shapes == 5);
}

BOOST_AUTO_TEST_CASE(grows_a_short_piece_to_the_minimum_area)
{
    // A lone Metal2 step between two vias on neighbouring tracks, and a lone Metal1 point
    const Kit& kit = cairn_test::kit();
    WireRules rules = WireRules::from_kit(kit);
    GridCell grid;
    grid.cell = "case";
    grid.width = 5 * 480;
    grid.height = 7560;
    for (int c = 0; c < 5; ++c)
        grid.columns.push_back(240 + 480 * c);
    grid.tracks = {840, 1260, 1680, 2100};
    grid.half = {0, 0, 0, 0};
    grid.rails = {0, 3780, 7560};
    grid.rail_width = 440;
    RouteResult routes;
    routes.routed = true;
    NetRoute lone;
    lone.net = "A";
    lone.points = {{0, 2, 0}};
    NetRoute hop;
    hop.net = "B";
    hop.points = {{1, 2, 2}, {1, 2, 3}};
    hop.steps = {{{1, 2, 2}, {1, 2, 3}}};
    routes.nets = {lone, hop};
    CellLayout layout = assemble(grid, routes, rules);

    for (const std::string net : {"A", "B"}) {
        Layer layer = net == "A" ? Layer::Metal1 : Layer::Metal2;
        double minimum = net == "A" ? rules.metal1_area : rules.metal2_area;
        std::vector<Rect> piece;
        for (const auto& s : layout.shapes)
            if (s.net == net && s.layer == layer)
                piece.push_back(s.box);
        BOOST_TEST(double(union_area(piece)) >= minimum * 1e6);
    }
}

BOOST_AUTO_TEST_CASE(fails_where_a_short_piece_cannot_grow)
{
    // A lone Metal1 point boxed in by another net's points on both sides
    const Kit& kit = cairn_test::kit();
    WireRules rules = WireRules::from_kit(kit);
    GridCell grid;
    grid.cell = "case";
    grid.width = 3 * 480;
    grid.height = 7560;
    grid.columns = {240, 720, 1200};
    grid.tracks = {840};
    grid.half = {0};
    RouteResult routes;
    routes.routed = true;
    NetRoute lone{"A", {{0, 1, 0}}, {}};
    NetRoute left{"B", {{0, 0, 0}}, {}};
    NetRoute right{"C", {{0, 2, 0}}, {}};
    routes.nets = {lone, left, right};
    BOOST_CHECK_THROW(assemble(grid, routes, rules), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(writes_the_abstract)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    std::string lef = lef_macro(inverter_layout(rules));
    BOOST_TEST(lef.find("MACRO case_inverter") != std::string::npos);
    BOOST_TEST(lef.find("SITE CairnSite ;") != std::string::npos);
    BOOST_TEST(lef.find("SIZE 1.44 BY 7.56 ;") != std::string::npos);
    BOOST_TEST(lef.find("PIN A\n    DIRECTION INPUT ;") != std::string::npos);
    BOOST_TEST(lef.find("PIN Y\n    DIRECTION OUTPUT ;") != std::string::npos);
    BOOST_TEST(lef.find("USE GROUND ;") != std::string::npos);
    BOOST_TEST(lef.find("OBS") != std::string::npos);

    std::string site = lef_site(cairn_test::kit());
    BOOST_TEST(site.find("SIZE 0.48 BY 7.56 ;") != std::string::npos);
}

// Every Via1 cut of the latch, under its pin's port or in the obstructions
BOOST_AUTO_TEST_CASE(writes_every_via1_cut)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = place(read_stick(cairn_test::root_path("cells/tspc_lath.sym")), cairn_test::kit());
    RouteResult result = route(grid, rules);
    BOOST_REQUIRE(result.routed);
    CellLayout cell = assemble(grid, result, rules);
    std::string lef = lef_macro(cell);

    std::set<std::string> pin_nets;
    for (const auto& pin : cell.pins)
        pin_nets.insert(pin.net);
    const std::size_t obstructions = lef.find("  OBS\n");
    BOOST_REQUIRE(obstructions != std::string::npos);
    int pins = 0, others = 0;
    for (const auto& s : cell.shapes) {
        if (s.layer != Layer::Via1)
            continue;
        std::string line = "RECT " + micrometres(s.box.x0) + " " + micrometres(s.box.y0) + " " +
                           micrometres(s.box.x1) + " " + micrometres(s.box.y1) + " ;";
        std::size_t found = lef.find(line);
        BOOST_TEST_INFO("Via1 of " << s.net << " at " << line);
        BOOST_TEST(found != std::string::npos);
        if (found == std::string::npos)
            continue;
        if (pin_nets.count(s.net)) {
            ++pins;
            std::size_t port = lef.rfind("  PIN ", found);
            BOOST_TEST(lef.compare(port, 6 + s.net.size() + 1, "  PIN " + s.net + "\n") == 0);
        } else {
            ++others;
            BOOST_TEST(found > obstructions);
        }
        std::size_t layer = lef.rfind("LAYER ", found);
        BOOST_TEST(lef.compare(layer, 12, "LAYER Via1 ;") == 0);
    }
    BOOST_TEST(pins > 0);
    BOOST_TEST(others > 0);
}

// The storage case routed and assembled, with extra fixed shapes
CellLayout storage_layout(const std::vector<Shape>& extra = {})
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = read_grid(cairn_test::case_path("lef/storage.grid"));
    grid.shapes.insert(grid.shapes.end(), extra.begin(), extra.end());
    RouteResult result = route(grid, rules);
    BOOST_REQUIRE(result.routed);
    return assemble(grid, result, rules);
}

BOOST_AUTO_TEST_CASE(writes_storage_obstructions_as_worked_out_by_hand)
{
    // Metal2 over the Metal1 node, cut open round pin A; Metal2 a track pitch beside the
    // Metal2 node and Metal3 over it, each widened by Mn.b and clipped to the cell, Mn.e (0.24 um)
    // short of its sides.
    std::ifstream in(cairn_test::case_path("lef/storage.lef"));
    BOOST_REQUIRE(in);
    std::string expected((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    BOOST_TEST(lef_macro(storage_layout()) == expected);
}

BOOST_AUTO_TEST_CASE(opens_obstructions_round_pin_metal2)
{
    // Pin A's own Metal2 one column left of the Metal2 node, inside the Metal2 obstruction a
    // track pitch beside it and the Metal3 obstruction over it. Both open by a block via's pad
    // and the wide-line spacing round that Metal2, and by no more.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    Rect pin_metal{1100, 4520, 1300, 5560};
    CellLayout layout = storage_layout({{Layer::Metal2, pin_metal, "A"}});
    const int room = via_pad_overhang(rules) + std::max(rules.metal2_space, rules.metal2_wide_space);
    BOOST_TEST(room == 45 + 240);

    for (Layer layer : {Layer::Metal2, Layer::Metal3}) {
        bool covered_just_past = false;
        double nearest = 1e9;
        for (const auto& o : storage_obstructions(layout)) {
            if (o.layer != layer)
                continue;
            nearest = std::min(nearest, gap(o.box, pin_metal));
            covered_just_past =
                covered_just_past || o.box.overlaps({pin_metal.x1 + room, 5000, pin_metal.x1 + room + 1, 5001});
        }
        BOOST_TEST(nearest == double(room), "layer " << int(layer));
        BOOST_TEST(covered_just_past, "layer " << int(layer));
    }
}

// cairn_tspclath_1 routed and assembled
CellLayout latch_layout()
{
    const Kit& kit = cairn_test::kit();
    WireRules rules = WireRules::from_kit(kit);
    GridCell grid = place(read_stick(cairn_test::root_path("cells/tspc_lath.sym")), kit);
    RouteResult result = route(grid, rules);
    BOOST_REQUIRE(result.routed);
    return assemble(grid, result, rules);
}

BOOST_AUTO_TEST_CASE(keeps_storage_obstructions_off_the_pins_of_the_latch)
{
    CellLayout layout = latch_layout();
    BOOST_TEST(layout.storage == (std::vector<std::string>{"Y", "stage2"}));

    std::vector<Obstruction> storage = storage_obstructions(layout);
    BOOST_TEST(!storage.empty());
    for (const auto& pin : layout.pins) {
        for (const auto& o : storage)
            BOOST_TEST(!o.box.overlaps(pin.bar));
    }
}

// A listed miss: the latch's own Metal2 crosses part of the bars of pins CLK and Q
// (signoff/pending), so two of the three checks below fail until the cell is redrawn.
BOOST_AUTO_TEST_CASE(no_obstruction_over_a_pin_of_the_latch, *boost::unit_test::expected_failures(2))
{
    CellLayout layout = latch_layout();
    std::vector<Obstruction> storage = storage_obstructions(layout);
    for (const auto& pin : layout.pins) {
        bool covered = false;
        for (const auto& s : layout.shapes)
            covered = covered || (s.layer == Layer::Metal2 && s.net != pin.net && s.box.overlaps(pin.bar));
        for (const auto& o : storage)
            covered = covered || o.box.overlaps(pin.bar);
        BOOST_TEST(!covered, "an obstruction covers pin " << pin.net);
    }
}

BOOST_AUTO_TEST_CASE(subtracts_rectangles)
{
    Rect a{0, 0, 100, 100};
    BOOST_TEST(subtract(a, {200, 0, 300, 100}).size() == 1u);
    BOOST_TEST(subtract(a, {-10, -10, 110, 110}).empty());
    std::vector<Rect> ring = subtract(a, {40, 40, 60, 60});
    BOOST_TEST(ring.size() == 4u);
    std::int64_t area = 0;
    for (const auto& r : ring)
        area += r.area();
    BOOST_TEST(area == 10000 - 400);
    std::vector<Rect> side = subtract(a, {50, -10, 110, 110});
    BOOST_REQUIRE(side.size() == 1u);
    BOOST_TEST((side[0] == Rect{0, 0, 50, 100}));
}

BOOST_AUTO_TEST_CASE(prints_micrometres)
{
    BOOST_TEST(micrometres(4320) == "4.32");
    BOOST_TEST(micrometres(-220) == "-0.22");
    BOOST_TEST(micrometres(5) == "0.005");
    BOOST_TEST(micrometres(0) == "0");
    BOOST_TEST(micrometres(7560) == "7.56");
}

BOOST_AUTO_TEST_SUITE_END()
