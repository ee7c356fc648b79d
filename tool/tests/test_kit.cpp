// Kit reader tests

#include <boost/test/unit_test.hpp>

#include <filesystem>
#include <fstream>

#include "kit.hpp"
#include "support.hpp"

using namespace cairn;

BOOST_AUTO_TEST_SUITE(kit_reader)

BOOST_AUTO_TEST_CASE(reads_the_installed_kit)
{
    const Kit& kit = cairn_test::kit();
    BOOST_TEST(kit.site_width == 480);
    BOOST_TEST(kit.site_height == 3780);
    BOOST_TEST(kit.rail_width == 440);
    BOOST_TEST(kit.metal1_pitch == 420);
    BOOST_TEST(kit.rule("Act_b") == 210);
    BOOST_TEST(kit.rule("Cnt_a") == 160);
    BOOST_TEST(kit.area_rule("Mn_d") == 0.144);
    BOOST_TEST(kit.layer("Activ.drawing").layer == 1);
    BOOST_TEST(kit.layer("Metal1.pin").datatype == 2);
    BOOST_TEST(kit.nwell.y0 == 1750);
    BOOST_TEST(kit.nmos_band.y0 < kit.nmos_band.y1);
    BOOST_TEST(kit.nmos_band.y1 < kit.pmos_band.y0);
}

BOOST_AUTO_TEST_CASE(rounds_to_the_five_nanometre_grid)
{
    BOOST_TEST(to_nm(0.105) == 105);
    BOOST_TEST(to_nm(0.1049) == 105);
    BOOST_TEST(to_nm(0.1024) == 100);
    BOOST_TEST(to_nm(-0.22) == -220);
}

BOOST_AUTO_TEST_CASE(fails_on_a_missing_kit)
{
    BOOST_CHECK_THROW(load_kit("/nonexistent/nokit"), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(fails_on_a_garbled_rule_table)
{
    std::string root = cairn_test::scratch("garbled_kit");
    auto table = std::filesystem::path(root) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    std::filesystem::create_directories(table.parent_path());
    std::ofstream(table) << "{ \"drc_rules\": { \"Act_b\": 0.21, ";
    BOOST_CHECK_THROW(load_kit(root), std::runtime_error);
}

// A kit folder with the real rule table and the given layer map and technology LEF
std::string partial_kit(const std::string& name, const std::string& layer_map, const std::string& tech_lef)
{
    namespace fs = std::filesystem;
    const std::string real = cairn_test::kit().root;
    std::string root = cairn_test::scratch(name);
    const std::string table = "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    fs::create_directories(fs::path(root + table).parent_path());
    fs::copy_file(real + table, root + table);
    std::ofstream(root + "/libs.tech/klayout/tech/sg13g2.lyp") << layer_map;
    fs::create_directories(root + "/libs.ref/sg13g2_stdcell/lef");
    std::ofstream(root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef") << tech_lef;
    return root;
}

BOOST_AUTO_TEST_CASE(fails_on_a_garbled_layer_map)
{
    std::string map = "<layer-properties><properties><name>Activ.drawing</name><source>1/x</source>"
                      "</properties></layer-properties>";
    BOOST_CHECK_THROW(load_kit(partial_kit("garbled_layers", map, "")), std::runtime_error);
    BOOST_CHECK_THROW(load_kit(partial_kit("cut_layers", "<layer-properties><properties>", "")), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(fails_on_a_garbled_or_missing_lef)
{
    std::string map = "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                      "</properties></layer-properties>";
    BOOST_CHECK_THROW(load_kit(partial_kit("garbled_lef", map, "LAYER Metal1\n  PITCH zero ;\nEND Metal1\n")),
                      std::runtime_error);
    BOOST_CHECK_THROW(load_kit(partial_kit("no_pitch", map, "LAYER Metal1\nEND Metal1\n")), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(fails_on_a_missing_rule_or_layer)
{
    const Kit& kit = cairn_test::kit();
    BOOST_CHECK_THROW(kit.rule("No_such_rule"), std::runtime_error);
    BOOST_CHECK_THROW(kit.layer("Nolayer.drawing"), std::runtime_error);
}

BOOST_AUTO_TEST_SUITE_END()
