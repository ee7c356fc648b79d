// Stick reader tests

#include <boost/test/unit_test.hpp>

#include "stick.hpp"
#include "support.hpp"

using namespace cairn;

namespace {

// Message of the error that parsing a text throws, or "" when none
std::string parse_error(const std::string& text)
{
    try {
        parse_stick(text, "case.sym");
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

const std::string head = "cell c\nsites 3\n";

}  // namespace

BOOST_AUTO_TEST_SUITE(stick)

BOOST_AUTO_TEST_CASE(reads_an_inverter)
{
    Stick s = read_stick(cairn_test::case_path("stick/inverter.sym"));
    BOOST_TEST(s.cell == "case_inverter");
    BOOST_TEST(s.sites == 3);
    BOOST_REQUIRE(s.pins.size() == 2u);
    BOOST_TEST(s.pins[1].net == "Y");
    BOOST_TEST(s.pins[1].direction == "output");
    const auto& n = s.rows[BottomNmos].columns;
    BOOST_TEST(int(n[0].kind) == int(ColumnKind::Diffusion));
    BOOST_TEST(int(n[1].kind) == int(ColumnKind::Gate));
    BOOST_TEST(n[1].width == 740);
    BOOST_TEST(n[1].length == 0);
    BOOST_TEST(!s.rows[TopPmos].given);
    BOOST_TEST(s.rows[TopPmos].columns.size() == 3u);
}

BOOST_AUTO_TEST_CASE(reads_a_gate_length)
{
    Stick s = parse_stick(head + "row bottom-pmos VDD W:0.15:0.17 Y\n", "case.sym");
    BOOST_TEST(s.rows[BottomPmos].columns[1].length == 170);
}

BOOST_AUTO_TEST_CASE(names_the_line_of_each_error)
{
    BOOST_TEST(parse_error(head + "rows bottom-nmos VSS\n").find("case.sym:3: unknown keyword") == 0u);
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:x Y\n").find("case.sym:3: gate width 'x'") == 0u);
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:0.7401 Y\n").find("not a positive multiple of 5 nm") !=
               std::string::npos);
    BOOST_TEST(parse_error(head + "row middle VSS\n").find("case.sym:3: row 'middle'") == 0u);
    BOOST_TEST(parse_error(head + "pin A input column 1\npin A output column 2\n").find("case.sym:4: second pin") == 0u);
    BOOST_TEST(parse_error(head + "pin VDD input column 1\n").find("not a signal net") != std::string::npos);
    BOOST_TEST(parse_error(head + "pin A sideways column 1\n").find("direction") != std::string::npos);
    BOOST_TEST(parse_error("sites 3\n").find("no cell line") != std::string::npos);
    BOOST_TEST(parse_error("cell c\n").find("no sites line") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(rejects_a_row_longer_than_the_cell)
{
    // Three columns fit three sites; four do not.
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:0.5 Y\n").empty());
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:0.5 Y .\n").find("case.sym:3: row bottom-nmos has 4 columns") ==
               0u);
}

BOOST_AUTO_TEST_CASE(rejects_a_gate_of_no_width)
{
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:0 Y\n").find("case.sym:3: gate width 0 um is not a positive multiple") ==
               0u);
    BOOST_TEST(parse_error(head + "row bottom-nmos VSS A:0.005 Y\n").empty());
}

BOOST_AUTO_TEST_CASE(reads_a_pin_track)
{
    Stick s = parse_stick(head + "pin A input column 1 track 7\npin B input column 1\nrow bottom-nmos VSS A:0.5 B\n",
                          "case.sym");
    BOOST_TEST(s.pins[0].track == 7);
    BOOST_TEST(s.pins[1].track == -1);
    BOOST_TEST(parse_error(head + "pin A input column 1 track -1\n").find("case.sym:3: pin track -1 is below the cell") ==
               0u);
    BOOST_TEST(parse_error(head + "pin A input column 1 track x\n").find("case.sym:3: pin track 'x'") == 0u);
    BOOST_TEST(parse_error(head + "pin A input column 1 rail 2\n").find("case.sym:3: expected 'pin NET") == 0u);
}

BOOST_AUTO_TEST_CASE(reads_the_storage_nodes)
{
    Stick s = parse_stick(head + "storage Y Z\nrow bottom-nmos VSS Y:0.5 Z\n", "case.sym");
    BOOST_REQUIRE(s.storage.size() == 2u);
    BOOST_TEST(s.storage[0] == "Y");
    BOOST_TEST(s.storage[1] == "Z");
    BOOST_TEST(s.storage_line == 3);
}

BOOST_AUTO_TEST_CASE(rejects_a_storage_node_on_no_device_or_on_a_pin)
{
    const std::string row = "row bottom-nmos VSS A:0.5 Y\n";
    BOOST_TEST(parse_error(head + "storage Y W\n" + row).find("case.sym:3: storage node W is on no device") == 0u);
    BOOST_TEST(parse_error(head + "pin Y output column 1\nstorage Y\n" + row)
                   .find("case.sym:4: storage node Y is also a pin") == 0u);
    BOOST_TEST(parse_error(head + "storage Y\nstorage A\n" + row).find("case.sym:4: second storage line") == 0u);
    BOOST_TEST(parse_error(head + "storage Y Y\n" + row).find("case.sym:3: storage node Y named twice") == 0u);
    BOOST_TEST(parse_error(head + "storage VDD\n" + row).find("case.sym:3: storage node 'VDD' is not a signal net") == 0u);
    BOOST_TEST(parse_error(head + "storage\n" + row).find("case.sym:3: expected 'storage NET...'") == 0u);
}

BOOST_AUTO_TEST_CASE(fails_on_a_missing_file)
{
    BOOST_CHECK_THROW(read_stick(cairn_test::case_path("stick/missing.sym")), std::runtime_error);
}

BOOST_AUTO_TEST_SUITE_END()
