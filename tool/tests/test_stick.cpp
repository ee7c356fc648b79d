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

BOOST_AUTO_TEST_CASE(reads_a_devices_line)
{
    Stick s = parse_stick(head + "devices top-pmos Y/A:0.96/VDD VDD/B:0.15:0.3/Z . Q/C:1.12/VDD\n", "case.sym");
    const StickRow& row = s.rows[TopPmos];
    BOOST_TEST(row.open());
    BOOST_TEST(row.devices_line == 3);
    BOOST_REQUIRE(row.groups.size() == 2u);
    BOOST_REQUIRE(row.groups[0].size() == 2u);
    BOOST_TEST(row.groups[0][1].ends[0] == "VDD");
    BOOST_TEST(row.groups[0][1].ends[1] == "Z");
    BOOST_TEST(row.groups[0][1].gate.net == "B");
    BOOST_TEST(row.groups[0][1].gate.width == 150);
    BOOST_TEST(row.groups[0][1].gate.length == 300);
    BOOST_TEST(device_text(row.groups[1][0]) == "Q/C:1.12/VDD");
    BOOST_TEST(!s.rows[TopNmos].open());
}

BOOST_AUTO_TEST_CASE(names_the_line_of_each_devices_error)
{
    const std::string garbled = "case.sym:3: 'Y/A:0.5' is not a device NET/GATE:W[:L]/NET or a break '.'";
    BOOST_TEST(parse_error(head + "devices bottom-nmos Y/A:0.5\n") == garbled);
    BOOST_TEST(parse_error(head + "devices bottom-nmos VSS/A:0.5/Y/Z\n").find("is not a device") != std::string::npos);
    BOOST_TEST(parse_error(head + "devices bottom-nmos VSS/A:x/Y\n").find("case.sym:3: gate width 'x'") == 0u);
    BOOST_TEST(parse_error(head + "devices bottom-nmos VSS/A/Y\n") == "case.sym:3: device 'VSS/A/Y' has no gate width");
    BOOST_TEST(parse_error(head + "devices middle VSS/A:0.5/Y\n").find("case.sym:3: row 'middle' is not") == 0u);
    BOOST_TEST(parse_error(head + "devices bottom-nmos VSS/A:0.5/Y\ndevices bottom-nmos VSS/B:0.5/Y\n") ==
               "case.sym:4: devices line of row bottom-nmos given twice");
    BOOST_TEST(parse_error(head + "devices bottom-nmos VSS/VDD:0.5/Y\n") ==
               "case.sym:3: device 'VSS/VDD:0.5/Y' has its gate on supply VDD");
    BOOST_TEST(parse_error(head + "devices bottom-nmos Y/A:0.5/Y\n") == "case.sym:3: device 'Y/A:0.5/Y' has both ends on net Y");
    BOOST_TEST(parse_error(head + "devices bottom-nmos VDD/A:0.5/Y\n") ==
               "case.sym:3: device 'VDD/A:0.5/Y' has VDD diffusion in an NMOS row");
    BOOST_TEST(parse_error(head + "devices bottom-nmos\n") == "case.sym:3: expected 'devices NAME DEVICE...'");
    for (const std::string breaks : {". VSS/A:0.5/Y", "VSS/A:0.5/Y .", "VSS/A:0.5/Y . . Y/B:0.5/VSS"})
        BOOST_TEST(parse_error(head + "devices bottom-nmos " + breaks + "\n") ==
                   "case.sym:3: a break '.' in a devices line stands between two devices");
}

BOOST_AUTO_TEST_CASE(checks_a_fixed_row_against_its_devices_line)
{
    const std::string devices = "devices bottom-nmos Y/A:0.74/VSS VSS/B:0.74/m m/C:0.74/Z . Q/D:0.5/VSS\n";
    auto fixed = [&](const std::string& columns) {
        return parse_error("cell c\nsites 14\n" + devices + "row bottom-nmos " + columns + "\n");
    };

    // Any trail of each group, in group order, with breaks between and around them
    BOOST_TEST(fixed("Y A:0.74 VSS B:0.74 C:0.74 Z . Q D:0.5 VSS").empty());
    BOOST_TEST(fixed(". Z C:0.74 B:0.74 VSS A:0.74 Y . . VSS D:0.5 Q .").empty());
    BOOST_TEST(fixed("Y A:0.74 VSS B:0.74 m C:0.74 Z . Q D:0.5 VSS").empty());

    // A device missing, changed or repeated, a group out of order or split, or no break between groups
    const std::string wrong = "case.sym:4: row bottom-nmos is not an order of its devices line";
    BOOST_TEST(fixed("Y A:0.74 VSS B:0.74 C:0.74 Z") == wrong);
    BOOST_TEST(fixed("Y A:0.74 VSS B:0.5 C:0.74 Z . Q D:0.5 VSS") == wrong);
    BOOST_TEST(fixed("Y A:0.74 VSS C:0.74 B:0.74 Z . Q D:0.5 VSS") == wrong);
    BOOST_TEST(fixed("Y A:0.74 VSS A:0.74 Y . Q D:0.5 VSS") == wrong);
    BOOST_TEST(fixed("Q D:0.5 VSS . Y A:0.74 VSS B:0.74 C:0.74 Z") == wrong);
    BOOST_TEST(fixed("Y A:0.74 VSS . VSS B:0.74 C:0.74 Z . Q D:0.5 VSS") == wrong);
    BOOST_TEST(fixed("Y A:0.74 VSS B:0.74 C:0.74 Z D:0.5 Q") == wrong);
}

BOOST_AUTO_TEST_CASE(fails_on_a_missing_file)
{
    BOOST_CHECK_THROW(read_stick(cairn_test::case_path("stick/missing.sym")), std::runtime_error);
}

BOOST_AUTO_TEST_SUITE_END()
