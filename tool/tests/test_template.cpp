// Cell template tests

#include <boost/test/unit_test.hpp>

#include <fstream>
#include <iterator>

#include "place.hpp"
#include "support.hpp"
#include "template.hpp"

using namespace cairn;

namespace {

// Made-up rule values in which Cnt.e is wider than Cnt.d and Gat.d together, so that the
// contact's own space to the NMOS Activ decides. The kit's Cnt.e equals that sum.
GateContactRules made_up_rules()
{
    GateContactRules rules;
    rules.contact = 160;
    rules.poly_enclosure = 70;
    rules.contact_to_activ = 200;
    rules.poly_to_activ = 70;
    return rules;
}

// One track between the rows, at 1680, with the PMOS row far enough above it
const std::vector<int> tracks = {840, 1680, 2520};
const Rect pmos{0, 2200, 480, 3000};

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    BOOST_REQUIRE_MESSAGE(in, "cannot read " + path);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

}  // namespace

BOOST_AUTO_TEST_SUITE(cell_template)

BOOST_AUTO_TEST_CASE(gate_contact_takes_a_track_that_keeps_cnt_e_from_the_nmos_row)
{
    // 1680 - 80 - 1400 is exactly Cnt.e.
    Rect nmos{0, 400, 480, 1400};
    BOOST_TEST(gate_contact_track(tracks, nmos, pmos, made_up_rules()) == 1680);
}

BOOST_AUTO_TEST_CASE(gate_contact_refuses_a_track_under_cnt_e_from_the_nmos_row)
{
    // The NMOS row 20 nm higher: the contact comes 20 nm under Cnt.e, while its poly pad
    // still keeps Gat.d and the PMOS side keeps both rules.
    Rect nmos{0, 400, 480, 1420};
    const GateContactRules rules = made_up_rules();
    BOOST_TEST(1680 - (rules.contact / 2 + rules.poly_enclosure) - nmos.y1 >= rules.poly_to_activ);
    BOOST_TEST(pmos.y0 - (1680 + rules.contact / 2) >= rules.contact_to_activ);
    BOOST_TEST(gate_contact_track(tracks, nmos, pmos, rules) == -1);
}

BOOST_AUTO_TEST_CASE(gate_contact_refuses_a_track_under_cnt_e_from_the_pmos_row)
{
    Rect nmos{0, 400, 480, 1400};
    Rect low_pmos{0, 1950, 480, 3000};
    BOOST_TEST(gate_contact_track(tracks, nmos, low_pmos, made_up_rules()) == -1);
}

BOOST_AUTO_TEST_CASE(kit_template_puts_the_gate_contact_between_the_rows)
{
    const Kit& kit = cairn_test::kit();
    CellTemplate cell = make_template(kit);
    BOOST_TEST(cell.gate_track > kit.nmos_band.y1);
    BOOST_TEST(cell.gate_track < kit.pmos_band.y0);
    BOOST_TEST(!cell.nmos_tracks.empty());
    BOOST_TEST(!cell.pmos_tracks.empty());
    BOOST_TEST(cell.site_height == 2 * kit.site_height);
}

BOOST_AUTO_TEST_CASE(placer_draws_on_the_template)
{
    CellTemplate cell = make_template(cairn_test::kit());
    GridCell grid = place(read_stick(cairn_test::case_path("stick/inverter.sym")), cairn_test::kit());
    BOOST_TEST(grid.height == cell.site_height);
    BOOST_TEST(grid.rails == cell.rails, boost::test_tools::per_element());
    BOOST_TEST(grid.tracks == cell.tracks, boost::test_tools::per_element());
    BOOST_TEST(grid.half == cell.track_half, boost::test_tools::per_element());
    BOOST_REQUIRE(!grid.columns.empty());
    BOOST_TEST(grid.columns.front() == cell.column_offset);
}

BOOST_AUTO_TEST_CASE(readme_table_is_the_output_of_cairn_template)
{
    std::string readme = read_text(cairn_test::root_path("README.md"));
    std::string difference = template_table_difference(readme, template_table(make_template(cairn_test::kit())));
    BOOST_TEST(difference.empty(), "README.md: " << difference);
}

BOOST_AUTO_TEST_CASE(a_changed_value_is_reported_by_its_row)
{
    std::string table = template_table(make_template(cairn_test::kit()));
    std::string readme = read_text(cairn_test::root_path("README.md"));

    // The README with the rail width changed
    std::string row_start = "| Rail width | ";
    auto at = readme.find(row_start);
    BOOST_REQUIRE_MESSAGE(at != std::string::npos, "the README has no Rail width row");
    auto value_end = readme.find(" |", at + row_start.size());
    BOOST_REQUIRE(value_end != std::string::npos);
    readme.replace(at + row_start.size(), value_end - at - row_start.size(), "9.99");

    std::string difference = template_table_difference(readme, table);
    BOOST_TEST_MESSAGE("reported: " << difference);
    BOOST_TEST(difference.find("row 'Rail width' differs") == 0u);
    BOOST_TEST(difference.find("9.99") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(a_document_without_the_section_fails)
{
    std::string table = template_table(make_template(cairn_test::kit()));
    std::string difference = template_table_difference("# Cairn\n\n## Cells\n\n" + table, table);
    BOOST_TEST(difference == "no '## Cell template' section");
    difference = template_table_difference("# Cairn\n\n## Cell template\n\nNo table yet.\n", table);
    BOOST_TEST(difference == "the '## Cell template' section has no table");
}

BOOST_AUTO_TEST_SUITE_END()
