// Command tests

#include <boost/test/unit_test.hpp>

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "commands.hpp"
#include "support.hpp"
#include "template.hpp"

using namespace cairn;

namespace {

struct Run {
    int status = 0;
    std::string out;
    std::string err;
};

Run cairn_run(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    Run run;
    run.status = run_cairn(args, out, err);
    run.out = out.str();
    run.err = err.str();
    BOOST_TEST_MESSAGE("cairn " << args[0] << " gave " << run.status << (run.err.empty() ? "" : ": ") << run.err);
    return run;
}

// The names in a folder
std::set<std::string> listing(const std::string& folder)
{
    std::set<std::string> names;
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        names.insert(entry.path().filename().string());
    return names;
}

// The inverter case placed into a fresh folder, with a regular file named plain beside it
std::string placed_inverter(const std::string& name)
{
    std::string folder = cairn_test::scratch(name);
    Run place = cairn_run({"place", cairn_test::case_path("stick/inverter.sym"), "-o", folder + "/inverter.grid"});
    BOOST_REQUIRE_EQUAL(place.status, 0);
    std::ofstream(folder + "/plain") << "a regular file\n";
    return folder;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(commands)

BOOST_AUTO_TEST_CASE(route_without_lef_writes_the_lef_beside_the_gds)
{
    std::string folder = placed_inverter("route_without_lef");
    Run route = cairn_run({"route", folder + "/inverter.grid", "--layers", "Metal1,Metal2", "-o",
                           folder + "/inverter.gds"});
    BOOST_REQUIRE_EQUAL(route.status, 0);
    BOOST_TEST(route.out.find("routed case_inverter") == 0u);

    std::ifstream lef(folder + "/inverter.lef");
    BOOST_REQUIRE(lef);
    std::stringstream text;
    text << lef.rdbuf();
    BOOST_TEST(text.str().find("MACRO case_inverter") != std::string::npos);
    BOOST_TEST(std::filesystem::file_size(folder + "/inverter.gds") > 0u);
    std::set<std::string> expected{"inverter.grid", "inverter.gds", "inverter.lef", "plain"};
    BOOST_TEST(listing(folder) == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(route_into_an_unwritable_folder_fails_naming_the_path_and_leaves_no_file)
{
    // CI runs as root, so the folder is a regular file rather than a read-only folder.
    std::string folder = placed_inverter("route_unwritable_folder");
    std::string gds = folder + "/plain/inverter.gds";
    Run route = cairn_run({"route", folder + "/inverter.grid", "--layers", "Metal1,Metal2", "-o", gds});
    BOOST_TEST(route.status == 1);
    BOOST_TEST(route.err == "cairn route: cannot write " + gds + ": Not a directory\n");
    BOOST_TEST(route.out.empty());
    std::set<std::string> expected{"inverter.grid", "plain"};
    BOOST_TEST(listing(folder) == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(route_with_an_unwritable_lef_leaves_no_gds)
{
    std::string folder = placed_inverter("route_unwritable_lef");
    std::string lef = folder + "/plain/inverter.lef";
    Run route = cairn_run({"route", folder + "/inverter.grid", "--layers", "Metal1,Metal2", "-o",
                           folder + "/inverter.gds", "--lef", lef});
    BOOST_TEST(route.status == 1);
    BOOST_TEST(route.err == "cairn route: cannot write " + lef + ": Not a directory\n");
    std::set<std::string> expected{"inverter.grid", "plain"};
    BOOST_TEST(listing(folder) == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(place_with_a_bad_storage_line_writes_nothing)
{
    std::string folder = cairn_test::scratch("place_storage");
    for (const std::string storage : {"storage W", "storage Y"}) {
        std::ofstream(folder + "/case.sym") << "cell c\nsites 3\npin Y output column 1\n" << storage
                                            << "\nrow bottom-nmos VSS A:0.5 Y\n";
        Run run = cairn_run({"place", folder + "/case.sym", "-o", folder + "/case.grid"});
        BOOST_TEST(run.status != 0);
        BOOST_TEST(run.err.find("case.sym:4: storage node") != std::string::npos);
        BOOST_TEST(listing(folder) == std::set<std::string>{"case.sym"});
    }
}

BOOST_AUTO_TEST_CASE(trails_prints_each_trail_in_enumeration_order)
{
    std::string stick = cairn_test::case_path("stick/open_inverter.sym");
    Run run = cairn_run({"trails", stick});
    BOOST_REQUIRE_EQUAL(run.status, 0);
    BOOST_TEST(run.out == "trail bottom-nmos 0 VSS A:0.74 Y\ntrail bottom-nmos 1 Y A:0.74 VSS\n");
    BOOST_TEST(run.err.empty());

    // A limit that bites is told on the error stream, which the lines leave clean
    Run limited = cairn_run({"trails", stick, "--limit", "1"});
    BOOST_REQUIRE_EQUAL(limited.status, 0);
    BOOST_TEST(limited.out == "trail bottom-nmos 0 VSS A:0.74 Y\n");
    BOOST_TEST(limited.err == "cairn trails: row bottom-nmos: the search stopped at the limit of 1 trail\n");

    Run zero = cairn_run({"trails", stick, "--limit", "0"});
    BOOST_TEST(zero.status == 1);
    BOOST_TEST(zero.err == "cairn trails: --limit takes a whole number above 0, not '0'\n");
}

BOOST_AUTO_TEST_CASE(place_prints_the_order_of_each_open_row)
{
    std::string folder = cairn_test::scratch("place_open_row");
    Run run = cairn_run({"place", cairn_test::case_path("stick/open_inverter.sym"), "-o", folder + "/case.grid"});
    BOOST_REQUIRE_EQUAL(run.status, 0);
    BOOST_TEST(run.out == "place: row bottom-nmos: trail 0 of 2 from column 0: VSS A:0.74 Y\n"
                          "placed case_open_inverter: 3 sites, 2 signal nets, 2 pins\n");
    BOOST_TEST(listing(folder) == std::set<std::string>{"case.grid"});
}

BOOST_AUTO_TEST_CASE(usage_names_every_command)
{
    Run run = cairn_run({"help"});
    BOOST_TEST(run.status == 2);
    for (const std::string command : {"place", "trails", "route", "site", "template"})
        BOOST_TEST(run.err.find("  cairn " + command + " ") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(template_prints_the_template_table)
{
    Run run = cairn_run({"template"});
    BOOST_REQUIRE_EQUAL(run.status, 0);
    BOOST_TEST(run.out == template_table(make_template(cairn_test::kit())));
}

BOOST_AUTO_TEST_SUITE_END()
