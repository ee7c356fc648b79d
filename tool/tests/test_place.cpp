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

std::vector<Rect> boxes(const GridCell& grid, Layer layer)
{
    std::vector<Rect> out;
    for (const auto& s : grid.shapes)
        if (s.layer == layer)
            out.push_back(s.box);
    return out;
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

BOOST_AUTO_TEST_CASE(rejects_a_net_that_joins_nothing)
{
    BOOST_TEST(place_error("row bottom-nmos VSS A:0.5 Y\n").find("net Y joins nothing") != std::string::npos);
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
