// Placer tests

#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <fstream>
#include <iterator>

#include "place.hpp"
#include "support.hpp"

using namespace cairn;

namespace {

const std::string head = "cell c\nsites 5\npin A input column 2\n";

std::string place_error(const std::string& rows)
{
    try {
        place(parse_stick(head + rows, "case.sym"), cairn_test::kit());
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

// Message of the error that placing a whole stick throws, or "" when none
std::string place_error_in(const std::string& text)
{
    try {
        place(parse_stick(text, "case.sym"), cairn_test::kit());
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

std::vector<Rect> boxes(const GridCell& grid, Layer layer)
{
    std::vector<Rect> out;
    for (const auto& s : grid.shapes)
        if (s.layer == layer)
            out.push_back(s.box);
    return out;
}

// Seven sites packed with devices in both halves. Each gate net finds a free bar only over its own
// gate column, on the gate-contact track of either half, and Z finds none.
const std::string packed_rows = "row bottom-nmos VSS A:0.74 Y B:0.74 VSS C:0.74 Z\n"
                                "row bottom-pmos VDD A:1.12 Y B:1.12 VDD C:1.12 Z\n"
                                "row top-pmos    VDD A:1.12 Y B:1.12 VDD C:1.12 Z\n"
                                "row top-nmos    VSS A:0.74 Y B:0.74 VSS C:0.74 Z\n";

GridCell place_packed(const std::string& pins)
{
    return place(parse_stick("cell c\nsites 7\n" + pins + packed_rows, "case.sym"), cairn_test::kit());
}

// Centre column and track of a net's pin bar; -1 where the bar matches no grid place
struct BarPlace {
    int centre = -1;
    int track = -1;
};

BarPlace pin_place(const GridCell& grid, const std::string& net)
{
    const int half_width = cairn_test::kit().rule("M1_a") / 2;
    BarPlace found;
    for (const auto& pin : grid.pins) {
        if (pin.net != net)
            continue;
        for (std::size_t c = 1; c + 1 < grid.columns.size(); ++c)
            if (pin.bar.x0 == grid.columns[c - 1] - half_width && pin.bar.x1 == grid.columns[c + 1] + half_width)
                found.centre = int(c);
        for (std::size_t t = 0; t < grid.tracks.size(); ++t)
            if (pin.bar.y0 == grid.tracks[t] - half_width && pin.bar.y1 == grid.tracks[t] + half_width)
                found.track = int(t);
    }
    return found;
}

}  // namespace

BOOST_AUTO_TEST_SUITE(placer)

BOOST_AUTO_TEST_CASE(places_an_inverter)
{
    GridCell grid = place(read_stick(cairn_test::case_path("stick/inverter.sym")), cairn_test::kit());
    BOOST_TEST(grid.width == 1440);
    BOOST_TEST(grid.height == 7560);
    BOOST_TEST(grid.columns.size() == 3u);
    BOOST_TEST(grid.tracks.size() == 12u);
    BOOST_TEST(grid.tracks.front() == 840);
    BOOST_REQUIRE(grid.find_net("Y"));
    BOOST_TEST(grid.find_net("Y")->terminals.size() >= 2u);
    BOOST_REQUIRE(grid.pins.size() == 2u);
    BOOST_TEST(grid.pins[0].bar.width() == 2 * 480 + 160);
}

BOOST_AUTO_TEST_CASE(keeps_edge_activ_off_the_cell_side)
{
    // Contacts in both edge columns: Activ keeps half of Act.b from each side,
    // and PMOS keeps pSD.c inside the kit's pSD overhang.
    const Kit& kit = cairn_test::kit();
    GridCell grid = place(read_stick(cairn_test::case_path("stick/inverter.sym")), kit);
    int half_space = kit.rule("Act_b") / 2;
    int psd_room = kit.rule("pSD_c") - (kit.ptap_activ.x0 - kit.psd_pmos.x0);
    for (const auto& a : boxes(grid, Layer::Activ)) {
        if (a.x0 == 0)
            continue;  // tap strips run across the cell
        bool pmos = a.overlaps(kit.pmos_band);
        int edge = pmos ? std::max(half_space, psd_room) : half_space;
        BOOST_TEST(a.x0 >= edge);
        BOOST_TEST(grid.width - a.x1 >= edge);
    }
}

BOOST_AUTO_TEST_CASE(joins_a_three_gate_weak_stack)
{
    GridCell grid = place(read_stick(cairn_test::case_path("stick/weak_stack.sym")), cairn_test::kit());
    const GridNet* w = grid.find_net("W");
    BOOST_REQUIRE(w);
    // The three gate contacts between the rows form one terminal.
    int gap_track = 2;
    bool joined = false;
    for (const auto& t : w->terminals) {
        int found = 0;
        for (int column : {3, 4, 5})
            for (const auto& p : t.points)
                if (p.column == column && p.track == gap_track)
                    ++found;
        joined = joined || found == 3;
    }
    BOOST_TEST(joined);

    // Three weak gates of 0.2 um length, one per column
    int weak = 0;
    for (const auto& p : boxes(grid, Layer::GatPoly))
        if (p.width() == 200)
            ++weak;
    BOOST_TEST(weak == 3);
}

BOOST_AUTO_TEST_CASE(narrow_devices_free_the_inner_track)
{
    // The inner NMOS track is at 1.26 um. A 0.56 um NMOS strip keeps M1.b from it; a 0.57 um one reaches it.
    auto strip_top = [](const std::string& width) {
        GridCell grid = place(parse_stick(head + "row bottom-nmos VSS A:" + width + " Y\npin Y output column 2\n",
                                          "case.sym"),
                              cairn_test::kit());
        int top = 0;
        for (const auto& s : grid.shapes)
            if (s.layer == Layer::Metal1 && s.net == "Y" && s.box.y1 < 3780)
                top = std::max(top, s.box.y1);
        return top;
    };
    const Kit& kit = cairn_test::kit();
    int track_bottom = 1260 - kit.rule("M1_a") / 2;
    BOOST_TEST(track_bottom - strip_top("0.56") >= kit.rule("M1_b"));
    BOOST_TEST(strip_top("0.57") >= track_bottom);
}

BOOST_AUTO_TEST_CASE(gate_width_up_to_the_row)
{
    // The NMOS row of the kit's template is 0.74 um.
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.74 Y\npin Y output column 2\n").empty());
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.745 Y\npin Y output column 2\n")
                   .find("row bottom-nmos column 1: gate width 745 nm is wider than the row") != std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.145 Y\npin Y output column 2\n").find("under Act.a") !=
               std::string::npos);
}

BOOST_AUTO_TEST_CASE(gate_length_up_to_the_contact_space)
{
    // 0.48 um pitch, 0.16 um contact, Cnt.f 0.11 um: 0.58 um fits and 0.59 does not.
    BOOST_TEST(place_error("row bottom-nmos . VSS A:0.5:0.58 Y\npin Y output column 2\n").empty());
    BOOST_TEST(place_error("row bottom-nmos . VSS A:0.5:0.59 Y\npin Y output column 2\n")
                   .find("row bottom-nmos column 2: gate length 590 nm") != std::string::npos);

    // A contact in the edge column moves inward by 15 nm, so there 0.55 um fits and 0.56 does not.
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5:0.55 Y\npin Y output column 2\n").empty());
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5:0.56 Y\npin Y output column 2\n")
                   .find("row bottom-nmos column 1: gate length 560 nm") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(long_gate_poly_keeps_gat_b_from_the_next_gate_column)
{
    // The NMOS gate A at column 1 reaches the gate-contact track, where its 0.3 um pad sits.
    // A PMOS gate at column 2 leaves Gat.b (0.18 um) for 0.3 um and not for 0.31 um.
    const std::string nmos = "row bottom-nmos VSS A:0.5 Y . .\n";
    BOOST_TEST(place_error(nmos + "row bottom-pmos . VDD Y:0.15:0.3 Y .\n").empty());
    BOOST_TEST(place_error(nmos + "row bottom-pmos . VDD Y:0.15:0.31 Y .\n")
                   .find("row bottom-pmos column 2: gate length 310 nm leaves too little poly space to gate A in the next column") !=
               std::string::npos);

    // The same with the long gate on the left of A
    const std::string right = "row bottom-nmos . . VSS A:0.5 Y\n";
    BOOST_TEST(place_error(right + "row bottom-pmos . VDD Y:0.15:0.3 Y .\n").empty());
    BOOST_TEST(place_error(right + "row bottom-pmos . VDD Y:0.15:0.31 Y .\n")
                   .find("row bottom-pmos column 2: gate length 310 nm leaves too little poly space to gate A in the next column") !=
               std::string::npos);
}

BOOST_AUTO_TEST_CASE(narrow_long_gate_keeps_gat_d_from_a_taller_contact)
{
    // A 0.15 um gate beside the 0.3 um Activ of the edge contact, which moves inward by 15 nm:
    // 0.48 - 0.08 - L/2 - 0.015 - Cnt.c (0.07) must reach Gat.d (0.07), so 0.49 um fits and 0.5 does not.
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.15:0.49 Y A:0.5 VSS\npin Y output column 2\n").empty());
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.15:0.5 Y A:0.5 VSS\npin Y output column 2\n")
                   .find("row bottom-nmos column 1: gate length 500 nm brings its poly within Gat.d") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(puts_a_pin_on_its_given_track)
{
    GridCell grid = place(parse_stick(head + "pin Y output column 2 track 1\nrow bottom-nmos VSS A:0.5 Y . .\n"
                                             "row bottom-pmos VDD A:0.5 Y . .\n",
                                      "case.sym"),
                          cairn_test::kit());
    BOOST_REQUIRE(grid.pins.size() == 2u);
    BOOST_TEST((grid.pins[1].bar.y0 + grid.pins[1].bar.y1) / 2 == grid.tracks[1]);
    BOOST_TEST(place_error("pin Y output column 2 track 12\nrow bottom-nmos VSS A:0.5 Y . .\n")
                   .find("pin Y track 12 is outside the cell's 12 tracks") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(names_row_and_column_of_each_error)
{
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5 B:0.4 Y\n").find("row bottom-nmos column 1: series gates of unequal width") !=
               std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5 Y\nrow bottom-pmos VDD B:0.5 Y\n")
                   .find("row bottom-pmos column 1: gate B shares its column with gate A") != std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos A:0.5 Y\n").find("row bottom-nmos column 0: gate A is not between two diffusions") !=
               std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos VDD A:0.5 Y\n").find("row bottom-nmos column 0: VDD diffusion in an NMOS row") !=
               std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5 Y Z A:0.5\n").find("row bottom-nmos column 2: two contacted diffusions") !=
               std::string::npos);
    BOOST_TEST(place_error("row bottom-nmos VSS Y:0.5 Y\n").find("pin A is on a net that no device uses") !=
               std::string::npos);
}

BOOST_AUTO_TEST_CASE(moves_a_blocked_pin_to_the_nearest_free_column)
{
    // The gate-contact track of the bottom half is track 2, of the top half track 9. Both are
    // equally near the gate, and the lower wins.
    GridCell grid = place_packed("pin A input column 2\npin C input column 4\n");
    BarPlace a = pin_place(grid, "A");
    BOOST_TEST(a.centre == 1);
    BOOST_TEST(a.track == 2);
    BarPlace c = pin_place(grid, "C");
    BOOST_TEST(c.centre == 5);
    BOOST_TEST(c.track == 2);

    // Three columns away, past blocked centres on both sides
    BarPlace far = pin_place(place_packed("pin A input column 4\n"), "A");
    BOOST_TEST(far.centre == 1);
    BOOST_TEST(far.track == 2);
}

BOOST_AUTO_TEST_CASE(clamps_a_pin_in_an_edge_column_inward)
{
    GridCell grid = place_packed("pin A input column 0\npin C input column 6\n");
    BarPlace a = pin_place(grid, "A");
    BOOST_TEST(a.centre == 1);
    BOOST_TEST(a.track == 2);
    BarPlace c = pin_place(grid, "C");
    BOOST_TEST(c.centre == 5);
    BOOST_TEST(c.track == 2);
}

BOOST_AUTO_TEST_CASE(takes_the_right_hand_column_on_a_tie)
{
    // The top half mirrors the bottom half. Column 3 is blocked. X finds a free bar on track 2 over
    // column 4 and on track 9 over column 2, each three steps from an X contact.
    GridCell grid = place(parse_stick("cell c\nsites 7\npin X input column 3\n"
                                      "row bottom-nmos . X A:0.74 Y . . .\n"
                                      "row bottom-pmos . X A:1.12 Y . . .\n"
                                      "row top-pmos    . . . Y A:1.12 X .\n"
                                      "row top-nmos    . . . Y A:0.74 X .\n",
                                      "case.sym"),
                          cairn_test::kit());
    BarPlace x = pin_place(grid, "X");
    BOOST_TEST(x.centre == 4);
    BOOST_TEST(x.track == 2);
}

BOOST_AUTO_TEST_CASE(names_a_pin_that_cannot_be_placed)
{
    auto packed_error = [](const std::string& pins) {
        try {
            place_packed(pins);
        } catch (const std::runtime_error& e) {
            return std::string(e.what());
        }
        return std::string();
    };
    BOOST_TEST(packed_error("pin Z output column 6\n") == "case.sym:3: no free track for pin Z");
    BOOST_TEST(packed_error("pin A input column 7\n") == "case.sym:3: pin A column 7 is outside the cell");
    BOOST_TEST(packed_error("pin A input column -1\n") == "case.sym:3: pin A column -1 is outside the cell");
}

BOOST_AUTO_TEST_CASE(rejects_a_net_that_joins_nothing)
{
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5 Y\n").find("net Y joins nothing") != std::string::npos);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(open_rows)

BOOST_AUTO_TEST_CASE(takes_the_first_trail_in_enumeration_order)
{
    // The net named first starts the first trail, and both trails would place
    for (const std::string& device : {std::string("VSS/A:0.74/Y"), std::string("Y/A:0.74/VSS")}) {
        Placement placement = place_stick(parse_stick("cell c\nsites 3\npin A input column 1\npin Y output column 1\n"
                                                      "devices bottom-nmos " + device +
                                                          "\nrow bottom-pmos VDD A:1.12 Y\n",
                                                      "case.sym"),
                                          cairn_test::kit());
        BOOST_REQUIRE(placement.orders.size() == 1u);
        const OpenRowOrder& order = placement.orders[0];
        BOOST_TEST(order.row == int(BottomNmos));
        BOOST_TEST(order.trail == 0u);
        BOOST_TEST(order.trails == 2u);
        BOOST_TEST(order.start == 0);
        BOOST_TEST(column_text(placement.stick.rows[BottomNmos].columns[0]) == device.substr(0, device.find('/')));
    }
}

BOOST_AUTO_TEST_CASE(aligns_the_gates_of_a_half_with_both_rows_open)
{
    // NMOS Y-A-B-VSS in series, PMOS A and B in parallel between Y and VDD. The first PMOS trail
    // puts B over A at either NMOS start, so the second PMOS trail is taken.
    const std::string stick = "cell c\nsites 5\npin A input column 1\npin B input column 3\npin Y output column 2\n";
    Placement placement = place_stick(parse_stick(stick + "devices bottom-nmos Y/A:0.5/m m/B:0.5/VSS\n"
                                                          "devices bottom-pmos VDD/B:0.5/Y Y/A:0.5/VDD\n",
                                                  "case.sym"),
                                      cairn_test::kit());
    BOOST_REQUIRE(placement.orders.size() == 2u);
    BOOST_TEST(placement.orders[0].trail == 0u);
    BOOST_TEST(placement.orders[0].start == 0);
    BOOST_TEST(placement.orders[1].trail == 1u);
    BOOST_TEST(placement.orders[1].trails == 4u);
    BOOST_TEST(placement.orders[1].start == 0);
    std::string pmos;
    for (const auto& column : placement.stick.rows[BottomPmos].columns)
        pmos += column_text(column) + " ";
    BOOST_TEST(pmos == "VDD A:0.5 Y B:0.5 VDD ");

    // The first candidate fails on the rule of one gate net per column
    BOOST_TEST(place_error_in(stick + "row bottom-nmos Y A:0.5 B:0.5 VSS .\nrow bottom-pmos VDD B:0.5 Y A:0.5 VDD\n")
                   .find("row bottom-pmos column 1: gate B shares its column with gate A") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(names_the_rows_and_the_first_error_when_no_candidate_places)
{
    // Two trails at three starts in each row, and every candidate fails on the pin
    BOOST_TEST(place_error_in("cell c\nsites 5\npin Q input column 1\ndevices bottom-nmos VSS/A:0.5/Y\n"
                              "devices bottom-pmos VDD/A:0.5/Y\n") ==
               "case.sym: open rows bottom-nmos and bottom-pmos: none of the 36 candidates places; the first failed "
               "with: case.sym:3: pin Q is on a net that no device uses");
    BOOST_TEST(place_error_in("cell c\nsites 2\ndevices bottom-nmos VSS/A:0.5/Y\n") ==
               "case.sym:3: row bottom-nmos needs 3 columns in a cell of 2 sites");
}

BOOST_AUTO_TEST_CASE(stops_after_the_most_candidates)
{
    // Seven gates in parallel give 1000 trails at the limit, each at six starts
    std::string devices = "devices bottom-nmos";
    for (const char* gate : {"A", "B", "C", "D", "E", "F", "G"})
        devices += std::string(" VSS/") + gate + ":0.5/Y";
    std::string message = place_error_in("cell c\nsites 20\npin Q input column 1\n" + devices + "\n");
    BOOST_TEST(message.find("case.sym: open row bottom-nmos: none of the first 5000 candidates places, the most that "
                            "the placer tries; the first failed with: case.sym:3: pin Q") == 0u);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(grid_file)

BOOST_AUTO_TEST_CASE(writes_and_reads_back)
{
    GridCell grid = place(read_stick(cairn_test::case_path("stick/weak_stack.sym")), cairn_test::kit());
    std::string path = cairn_test::scratch("grid") + "/case.grid";
    write_grid(grid, path, "weak_stack.sym");
    GridCell back = read_grid(path);
    BOOST_TEST(back.cell == grid.cell);
    BOOST_TEST(back.width == grid.width);
    BOOST_TEST(back.tracks == grid.tracks);
    BOOST_TEST(back.half == grid.half);
    BOOST_TEST(back.rails == grid.rails);
    BOOST_REQUIRE(back.shapes.size() == grid.shapes.size());
    for (std::size_t i = 0; i < grid.shapes.size(); ++i) {
        BOOST_TEST((back.shapes[i].box == grid.shapes[i].box));
        BOOST_TEST(back.shapes[i].net == grid.shapes[i].net);
    }
    BOOST_REQUIRE(back.nets.size() == grid.nets.size());
    BOOST_TEST(back.nets[0].terminals.size() == grid.nets[0].terminals.size());
    BOOST_REQUIRE(back.pins.size() == grid.pins.size());
    BOOST_TEST((back.pins[0].bar == grid.pins[0].bar));
}

BOOST_AUTO_TEST_CASE(carries_the_storage_nodes)
{
    GridCell grid = place(read_stick(cairn_test::root_path("cells/tspc_lath.sym")), cairn_test::kit());
    BOOST_TEST(grid.storage == (std::vector<std::string>{"Y", "stage2"}));
    std::string folder = cairn_test::scratch("grid_storage");
    write_grid(grid, folder + "/latch.grid", "tspc_lath.sym");
    BOOST_TEST(read_grid(folder + "/latch.grid").storage == grid.storage);

    // A storage node that is no net of the grid
    std::ifstream in(folder + "/latch.grid");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    text.replace(text.find("storage Y stage2"), 16, "storage Y stage3");
    std::ofstream(folder + "/wrong.grid") << text;
    BOOST_CHECK_THROW(read_grid(folder + "/wrong.grid"), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(fails_on_a_garbled_or_cut_grid)
{
    GridCell grid = place(read_stick(cairn_test::case_path("stick/inverter.sym")), cairn_test::kit());
    std::string folder = cairn_test::scratch("grid_garbled");
    write_grid(grid, folder + "/whole.grid", "inverter.sym");
    std::ifstream in(folder + "/whole.grid");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    std::string garbled = text;
    garbled.replace(garbled.find("shape Metal1"), 12, "shape Metal9");
    std::ofstream(folder + "/garbled.grid") << garbled;
    BOOST_CHECK_THROW(read_grid(folder + "/garbled.grid"), std::runtime_error);

    std::ofstream(folder + "/cut.grid") << text.substr(0, text.rfind("end"));
    BOOST_CHECK_THROW(read_grid(folder + "/cut.grid"), std::runtime_error);

    std::string off_grid = text;
    off_grid.replace(off_grid.find("  terminal "), 11, "  terminal 99,0 ");
    std::ofstream(folder + "/off.grid") << off_grid;
    BOOST_CHECK_THROW(read_grid(folder + "/off.grid"), std::runtime_error);

    BOOST_CHECK_THROW(read_grid(folder + "/missing.grid"), std::runtime_error);
}

BOOST_AUTO_TEST_SUITE_END()
