// Router tests

#include <boost/test/unit_test.hpp>

#include <map>
#include <set>

#include "place.hpp"
#include "route.hpp"
#include "support.hpp"
#include "via.hpp"

using namespace cairn;

namespace {

// A bare grid with no fixed shapes: columns at the kit's site pitch, tracks 420 nm apart.
// Tracks in different halves have no Metal1 step between them.
GridCell bare_grid(int columns, const std::vector<int>& halves)
{
    GridCell grid;
    grid.cell = "case";
    grid.width = columns * 480;
    for (int c = 0; c < columns; ++c)
        grid.columns.push_back(240 + 480 * c);
    for (std::size_t t = 0; t < halves.size(); ++t) {
        grid.tracks.push_back(840 + 420 * int(t));
        grid.half.push_back(halves[t]);
    }
    grid.height = grid.tracks.back() + 840;
    return grid;
}

void add_net(GridCell& grid, const std::string& name, const std::vector<GridPoint>& points)
{
    GridNet net{name, {}};
    for (const auto& p : points)
        net.terminals.push_back({{p}});
    grid.nets.push_back(net);
}

// Routed points used by more than one net
std::set<RoutePoint> shared_points(const RouteResult& result)
{
    std::map<RoutePoint, std::set<std::string>> users;
    for (const auto& n : result.nets)
        for (const auto& p : n.points)
            users[p].insert(n.net);
    std::set<RoutePoint> shared;
    for (const auto& u : users)
        if (u.second.size() > 1)
            shared.insert(u.first);
    return shared;
}

// Least gap between Metal2 of two different nets, from the shapes that the routes draw
double least_metal2_gap(const GridCell& grid, const RouteResult& result, const WireRules& rules)
{
    Geometry geometry(grid, rules);
    std::vector<std::pair<std::string, Rect>> metal2;
    for (const auto& n : result.nets) {
        std::vector<Feature> f;
        for (const auto& s : n.steps)
            geometry.features(s.first, s.second, 0, f);
        for (const auto& p : n.points)
            geometry.features(p, 0, f);
        for (const auto& x : f)
            if (x.layer == Layer::Metal2)
                metal2.push_back({n.net, x.box});
    }
    double least = 1e9;
    for (const auto& a : metal2)
        for (const auto& b : metal2)
            if (a.first != b.first)
                least = std::min(least, gap(a.second, b.second));
    return least;
}

// Columns in which a net's route holds Metal2
std::set<int> metal2_columns(const RouteResult& result, const std::string& net)
{
    std::set<int> columns;
    for (const auto& n : result.nets)
        if (n.net == net)
            for (const auto& p : n.points)
                if (p.layer == 1)
                    columns.insert(p.column);
    return columns;
}

// Net P joins column 0 of two tracks in different halves, so it must climb on Metal2.
// Its shortest climb is in column 0, an edge column. The tracks are two pitches apart,
// because the long pads of two vias on neighbouring points of an edge column crowd.
GridCell climbing_case(int columns)
{
    GridCell grid = bare_grid(columns, {0, 1});
    grid.tracks[1] += 420;
    grid.height += 420;
    add_net(grid, "P", {{0, 0}, {0, 1}});
    return grid;
}

// A pin bar of P over the first three columns of track 0
void add_pin_bar(GridCell& grid)
{
    grid.pins.push_back({"P", "input", {grid.columns[0] - 80, grid.tracks[0] - 80, grid.columns[2] + 80, grid.tracks[0] + 80}});
}

}  // namespace

BOOST_AUTO_TEST_SUITE(router)

BOOST_AUTO_TEST_CASE(two_nets_that_compete_for_one_point)
{
    // A must cross column 1, where B holds both tracks; Metal2 cannot step sideways.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = bare_grid(3, {0, 0});
    add_net(grid, "A", {{0, 0}, {2, 0}});
    add_net(grid, "B", {{1, 0}, {1, 1}});
    RouteResult result = route(grid, rules, 20);

    BOOST_CHECK_MESSAGE(shared_points(result).empty() || !result.routed,
                        "two nets share a grid point in a routed result");
    BOOST_TEST(!result.routed);
    BOOST_TEST(!result.unrouted.empty());
}

BOOST_AUTO_TEST_CASE(routes_around_a_held_point)
{
    // With a third track, A goes round B.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = bare_grid(3, {0, 0, 0});
    add_net(grid, "A", {{0, 0}, {2, 0}});
    add_net(grid, "B", {{1, 0}, {1, 1}});
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(result.routed);
    BOOST_CHECK_MESSAGE(shared_points(result).empty(), "two nets share a grid point in a routed result");
}

BOOST_AUTO_TEST_CASE(vias_of_two_nets_on_adjacent_points_of_one_metal2_track)
{
    // Every track in its own half and one column in use: both nets must climb on
    // column 1, with A's upper via and B's lower via on neighbouring points.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = bare_grid(3, {0, 1, 2, 3});
    add_net(grid, "A", {{1, 0}, {1, 1}});
    add_net(grid, "B", {{1, 2}, {1, 3}});
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(result.routed);
    BOOST_TEST(least_metal2_gap(grid, result, rules) >= rules.metal2_space);
}

BOOST_AUTO_TEST_CASE(adjacent_vias_in_an_edge_column_route_legally_or_fail)
{
    // In an edge column the pad turns along the track, which crowds the next point.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = bare_grid(1, {0, 1, 2, 3});
    add_net(grid, "A", {{0, 0}, {0, 1}});
    add_net(grid, "B", {{0, 2}, {0, 3}});
    RouteResult result = route(grid, rules, 20);
    if (result.routed)
        BOOST_TEST(least_metal2_gap(grid, result, rules) >= rules.metal2_space);
    else
        BOOST_TEST(!result.unrouted.empty());
}

BOOST_AUTO_TEST_CASE(plain_net_climbs_in_an_edge_column)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = climbing_case(4);
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(result.routed);
    BOOST_TEST(metal2_columns(result, "P") == std::set<int>{0});
}

BOOST_AUTO_TEST_CASE(pin_net_climbs_inside_the_edge_columns)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = climbing_case(4);
    add_pin_bar(grid);
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(result.routed);
    BOOST_TEST(metal2_columns(result, "P") == std::set<int>{1});
}

BOOST_AUTO_TEST_CASE(storage_net_climbs_inside_the_edge_columns)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = climbing_case(4);
    grid.storage = {"P"};
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(result.routed);
    BOOST_TEST(metal2_columns(result, "P") == std::set<int>{1});
}

BOOST_AUTO_TEST_CASE(pin_net_with_only_edge_columns_fails_by_name)
{
    // In two columns both are edge columns, so P has no way up.
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = climbing_case(2);
    grid.pins.push_back({"P", "input", {grid.columns[0] - 80, grid.tracks[0] - 80, grid.columns[0] + 80, grid.tracks[0] + 80}});
    RouteResult result = route(grid, rules, 20);
    BOOST_TEST(!result.routed);
    BOOST_TEST(result.unrouted == std::vector<std::string>{"P"});
}

BOOST_AUTO_TEST_CASE(orients_pads_by_the_side_edges)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = bare_grid(3, {0});
    Rect inner = via_pad(Layer::Metal2, grid.columns[1], grid.tracks[0], rules, grid.width);
    Rect edge = via_pad(Layer::Metal2, grid.columns[0], grid.tracks[0], rules, grid.width);
    BOOST_TEST(inner.width() > inner.height());
    BOOST_TEST(edge.height() > edge.width());
    BOOST_TEST(edge.x0 >= (rules.metal2_space + 1) / 2);
}

BOOST_AUTO_TEST_CASE(crowding_between_and_within_nets)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    Feature a{Layer::Metal2, {0, 0, 200, 200}, 0};
    Feature touching{Layer::Metal2, {200, 0, 400, 200}, 1};
    Feature just_clear{Layer::Metal2, {410, 0, 610, 200}, 1};
    Feature just_close{Layer::Metal2, {405, 0, 605, 200}, 1};
    BOOST_TEST(crowds(a, touching, rules));
    BOOST_TEST(!crowds(a, just_clear, rules));
    BOOST_TEST(crowds(a, just_close, rules));

    // Within one net, touching joins and a narrow gap is a notch
    Feature own_touching{Layer::Metal2, {200, 0, 400, 200}, 0};
    Feature own_notch{Layer::Metal2, {405, 0, 605, 200}, 0};
    BOOST_TEST(!crowds(a, own_touching, rules));
    BOOST_TEST(crowds(a, own_notch, rules));

    // Other layers never crowd
    Feature metal1{Layer::Metal1, {0, 0, 200, 200}, 1};
    BOOST_TEST(!crowds(a, metal1, rules));
}

BOOST_AUTO_TEST_CASE(routes_the_weak_stack_case_without_sharing)
{
    WireRules rules = WireRules::from_kit(cairn_test::kit());
    GridCell grid = place(read_stick(cairn_test::case_path("stick/weak_stack.sym")), cairn_test::kit());
    RouteResult result = route(grid, rules);
    BOOST_TEST(result.routed);
    BOOST_CHECK_MESSAGE(shared_points(result).empty(), "two nets share a grid point in a routed result");
}

BOOST_AUTO_TEST_SUITE_END()
