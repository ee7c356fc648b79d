// Euler trail tests

#include <boost/test/unit_test.hpp>

#include "place.hpp"
#include "support.hpp"
#include "trails.hpp"

using namespace cairn;

namespace {

const std::string head = "cell c\nsites 9\npin A input column 1\npin Y output column 2\n";

std::string columns_text(const std::vector<StickColumn>& columns)
{
    std::string text;
    for (const auto& column : columns)
        text += (text.empty() ? "" : " ") + column_text(column);
    return text;
}

// Every trail of a row, in the syntax of a row line
std::vector<std::string> trail_texts(const Stick& stick, int row, std::size_t limit = default_trail_limit)
{
    std::vector<GroupTrails> groups = row_trails(stick, row, limit);
    std::vector<std::string> texts;
    for (std::size_t i = 0; i < row_trail_count(groups); ++i)
        texts.push_back(columns_text(row_trail(groups, i)));
    return texts;
}

std::vector<std::string> bottom_nmos_trails(const std::string& lines)
{
    return trail_texts(parse_stick(head + lines, "case.sym"), BottomNmos);
}

// Message of the error that finding the trails of the bottom NMOS row throws, or "" when none
std::string trail_error(const std::string& lines)
{
    try {
        bottom_nmos_trails(lines);
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

// An inverter from A to Y and a series pair from Z through m to VSS
const std::string pair_devices = "devices bottom-nmos Y/A:0.74/VSS VSS/B:0.74/m m/C:0.74/Z\n";

}  // namespace

BOOST_AUTO_TEST_SUITE(euler_trails)

BOOST_AUTO_TEST_CASE(orders_an_inverter_and_a_series_pair)
{
    // Y and Z are the odd nets, and Y comes first. m is used by B and C only, so it has no contact.
    std::vector<std::string> trails = bottom_nmos_trails(pair_devices);
    BOOST_REQUIRE(trails.size() == 2u);
    BOOST_TEST(trails[0] == "Y A:0.74 VSS B:0.74 C:0.74 Z");
    BOOST_TEST(trails[1] == "Z C:0.74 B:0.74 VSS A:0.74 Y");
}

BOOST_AUTO_TEST_CASE(keeps_a_contact_on_a_net_that_a_third_device_uses)
{
    const std::string contacted = "Y A:0.74 VSS B:0.74 m C:0.74 Z";
    BOOST_TEST(bottom_nmos_trails(pair_devices + "row bottom-pmos VDD m:1.12 Q\n")[0] == contacted);
    BOOST_TEST(bottom_nmos_trails(pair_devices + "devices bottom-pmos VDD/Q:1.12/m\n")[0] == contacted);

    // A pin or a storage node keeps its contact, and so do series gates of unequal width
    BOOST_TEST(bottom_nmos_trails(pair_devices + "pin m output column 5\n")[0] == contacted);
    BOOST_TEST(bottom_nmos_trails(pair_devices + "storage m\n")[0] == contacted);
    BOOST_TEST(bottom_nmos_trails("devices bottom-nmos Y/A:0.74/VSS VSS/B:0.74/m m/C:0.5/Z\n")[0] ==
               "Y A:0.74 VSS B:0.74 m C:0.5 Z");
}

BOOST_AUTO_TEST_CASE(leaves_the_inner_nets_of_a_weak_stack_uncontacted)
{
    Stick stick = read_stick(cairn_test::case_path("stick/open_weak_stack.sym"));
    std::vector<std::string> trails = trail_texts(stick, TopNmos);
    BOOST_REQUIRE(trails.size() == 2u);
    BOOST_TEST(trails[0] == "Y stage2:0.15:0.3 stage2:0.15:0.3 stage2:0.15:0.3 VSS Y:0.55 stage2");

    // Placed, the three weak gates sit in adjacent columns, and h1 and h2 have no metal
    Placement placement = place_stick(stick, cairn_test::kit());
    const auto& columns = placement.stick.rows[TopNmos].columns;
    for (int c : {1, 2, 3}) {
        BOOST_TEST(int(columns[std::size_t(c)].kind) == int(ColumnKind::Gate));
        BOOST_TEST(columns[std::size_t(c)].net == "stage2");
    }
    int inner = 0;
    for (const auto& shape : placement.grid.shapes)
        inner += shape.net == "h1" || shape.net == "h2";
    BOOST_TEST(inner == 0);
    BOOST_TEST(!placement.grid.find_net("h1"));
}

BOOST_AUTO_TEST_CASE(orders_each_group_of_a_split_row_on_its_own)
{
    // The last group's trail varies fastest, and one break joins the groups
    std::vector<std::string> trails = bottom_nmos_trails("devices bottom-nmos VSS/A:0.5/Y . Z/B:0.5/VSS\n");
    std::vector<std::string> expected{"VSS A:0.5 Y . Z B:0.5 VSS", "VSS A:0.5 Y . VSS B:0.5 Z",
                                      "Y A:0.5 VSS . Z B:0.5 VSS", "Y A:0.5 VSS . VSS B:0.5 Z"};
    BOOST_TEST(trails == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(finds_no_trail_for_four_odd_nets)
{
    BOOST_TEST(trail_error("devices bottom-nmos A/X:0.5/M M/Z:0.5/B M/W:0.5/C\n") ==
               "case.sym:5: row bottom-nmos has no Euler trail: nets A, M, B and C each end an odd number of "
               "devices; it needs a diffusion break ('.' in its devices line)");
    BOOST_TEST(trail_error("devices bottom-nmos A/X:0.5/M . M/Z:0.5/B M/W:0.5/C\n").empty());
}

BOOST_AUTO_TEST_CASE(finds_no_trail_for_devices_that_share_no_net)
{
    BOOST_TEST(trail_error("devices bottom-nmos VSS/A:0.5/Y Z/B:0.5/W\n") ==
               "case.sym:5: row bottom-nmos has no Euler trail: its devices fall into 2 parts that share no net, "
               "on nets VSS and Y and on nets Z and W; it needs a diffusion break ('.' in its devices line)");

    // The second group of a split row
    BOOST_TEST(trail_error("devices bottom-nmos VSS/A:0.5/Y . Z/B:0.5/W Q/C:0.5/R\n")
                   .find("case.sym:5: row bottom-nmos group 2 has no Euler trail") == 0u);

    // The placer stops on the same error
    Stick stick = parse_stick(head + "devices bottom-nmos VSS/A:0.5/Y Z/B:0.5/W\n", "case.sym");
    BOOST_CHECK_EXCEPTION(place(stick, cairn_test::kit()), std::runtime_error, [](const std::runtime_error& e) {
        return std::string(e.what()).find("it needs a diffusion break") != std::string::npos;
    });
}

BOOST_AUTO_TEST_CASE(drops_trails_that_repeat_columns)
{
    // Two like devices in parallel: swapping them gives the same columns
    std::vector<std::string> trails = bottom_nmos_trails("devices bottom-nmos Y/A:0.5/VSS VSS/A:0.5/Y\n");
    std::vector<std::string> expected{"Y A:0.5 VSS A:0.5 Y", "VSS A:0.5 Y A:0.5 VSS"};
    BOOST_TEST(trails == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(stops_at_the_limit_and_says_so)
{
    Stick stick = parse_stick(head + pair_devices, "case.sym");
    std::vector<GroupTrails> groups = row_trails(stick, BottomNmos, 1);
    BOOST_REQUIRE(groups.size() == 1u);
    BOOST_TEST(groups[0].trails.size() == 1u);
    BOOST_TEST(groups[0].stopped == "the search stopped at the limit of 1 trail");

    // A limit that every trail fits under says nothing
    groups = row_trails(stick, BottomNmos, 2);
    BOOST_TEST(groups[0].trails.size() == 2u);
    BOOST_TEST(groups[0].stopped.empty());
}

BOOST_AUTO_TEST_CASE(reads_every_trail_back_as_a_fixed_row)
{
    // What cairn trails prints, after leading breaks, passes as the row line of the same devices
    const std::string lines = "devices bottom-nmos Y/A:0.74/VSS VSS/B:0.74/m m/C:0.74/Z . Z/D:0.3:0.2/VSS\n"
                              "devices bottom-pmos VDD/A:1.12/Y Y/B:0.5/VDD\n";
    Stick stick = parse_stick(head + lines, "case.sym");
    for (int row : {BottomNmos, BottomPmos})
        for (const auto& trail : trail_texts(stick, row)) {
            BOOST_TEST_MESSAGE(row_names[row] << ": " << trail);
            const std::string fixed = "row " + std::string(row_names[row]) + " . " + trail + "\n";
            BOOST_CHECK_NO_THROW(parse_stick("cell c\nsites 12\n" + lines + fixed, "case.sym"));
        }
}

BOOST_AUTO_TEST_SUITE_END()
