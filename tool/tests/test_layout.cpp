// Layout, GDS and LEF tests

#include <boost/test/unit_test.hpp>

#include <set>

#include "gds.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "support.hpp"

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

BOOST_AUTO_TEST_CASE(prints_micrometres)
{
    BOOST_TEST(micrometres(4320) == "4.32");
    BOOST_TEST(micrometres(-220) == "-0.22");
    BOOST_TEST(micrometres(5) == "0.005");
    BOOST_TEST(micrometres(0) == "0");
    BOOST_TEST(micrometres(7560) == "7.56");
}

BOOST_AUTO_TEST_SUITE_END()
