// Maze router on Metal1 and Metal2

#include "route.hpp"

#include <lemon/dijkstra.h>
#include <lemon/list_graph.h>

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

namespace cairn {

bool crowds(const Feature& a, const Feature& b, const WireRules& rules)
{
    if (a.layer != b.layer)
        return false;
    double d = gap(a.box, b.box);
    if (a.net != b.net)
        return d < rules.space(a.layer);
    return d > 0 && d < rules.space(a.layer);
}

Rect Geometry::point_box(const RoutePoint& p) const
{
    int w = p.layer == 0 ? rules_.metal1_width : rules_.metal2_width;
    return centred(grid_.columns[std::size_t(p.column)], grid_.tracks[std::size_t(p.track)], w, w);
}

Rect Geometry::step_box(const RoutePoint& a, const RoutePoint& b) const
{
    return point_box(a).united(point_box(b));
}

void Geometry::features(const RoutePoint& p, int net, std::vector<Feature>& out) const
{
    out.push_back({p.layer == 0 ? Layer::Metal1 : Layer::Metal2, point_box(p), net});
}

void Geometry::features(const RoutePoint& a, const RoutePoint& b, int net, std::vector<Feature>& out) const
{
    if (a.layer != b.layer) {
        int x = grid_.columns[std::size_t(a.column)];
        int y = grid_.tracks[std::size_t(a.track)];
        out.push_back({Layer::Via1, via_cut(x, y, rules_), net});
        out.push_back({Layer::Metal1, via_pad(Layer::Metal1, x, y, rules_, grid_.width), net});
        out.push_back({Layer::Metal2, via_pad(Layer::Metal2, x, y, rules_, grid_.width), net});
        return;
    }
    out.push_back({a.layer == 0 ? Layer::Metal1 : Layer::Metal2, step_box(a, b), net});
}

namespace {

using Graph = lemon::ListDigraph;

const double blocked_cost = 1e15;
const double reachable_limit = 1e14;

// Step costs: Metal2 and vias cost more, so routes keep to Metal1 where they can
// and leave Metal2 over the cell to the block router.
const double metal1_along_cost = 10;
const double metal1_across_cost = 12;
const double metal2_cost = 16;
const double via_cost = 24;
const double crowding_cost = 20;
const double history_step = 10;
const double pressure_growth = 1.6;

struct Edge {
    int from, to;
    double base;
};

class Router {
public:
    Router(const GridCell& grid, const WireRules& rules) : grid_(grid), rules_(rules), geometry_(grid, rules)
    {
        columns_ = int(grid.columns.size());
        tracks_ = int(grid.tracks.size());
        build_graph();
        build_fixed();
    }

    RouteResult run(int max_passes)
    {
        RouteResult result;
        const int nets = int(grid_.nets.size());
        routes_.assign(std::size_t(nets), Route());
        node_history_.assign(points_.size(), 0);
        edge_history_.assign(edges_.size(), 0);

        // Larger nets first
        std::vector<int> order(static_cast<std::size_t>(nets));
        for (int i = 0; i < nets; ++i)
            order[std::size_t(i)] = i;
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) {
            return grid_.nets[std::size_t(a)].terminals.size() > grid_.nets[std::size_t(b)].terminals.size();
        });

        double pressure = 1;
        std::set<int> failed;
        for (int pass = 1; pass <= max_passes; ++pass) {
            result.passes = pass;
            failed.clear();
            for (int n : order) {
                routes_[std::size_t(n)] = Route();
                if (!route_net(n, pressure))
                    failed.insert(n);
            }
            std::set<int> crowded = find_conflicts(true);
            if (failed.empty() && crowded.empty()) {
                result.routed = true;
                break;
            }
            for (int n : crowded)
                failed.insert(n);
            pressure *= pressure_growth;
        }

        for (int n = 0; n < nets; ++n) {
            NetRoute net;
            net.net = grid_.nets[std::size_t(n)].name;
            for (int p : routes_[std::size_t(n)].points)
                net.points.push_back(points_[std::size_t(p)]);
            for (int e : routes_[std::size_t(n)].edges)
                net.steps.push_back({points_[std::size_t(edges_[std::size_t(e)].from)],
                                     points_[std::size_t(edges_[std::size_t(e)].to)]});
            result.nets.push_back(net);
        }
        if (!result.routed)
            for (int n : failed)
                result.unrouted.push_back(grid_.nets[std::size_t(n)].name);
        std::sort(result.unrouted.begin(), result.unrouted.end());
        return result;
    }

private:
    struct Route {
        std::set<int> points;
        std::set<int> edges;
    };

    const GridCell& grid_;
    const WireRules& rules_;
    Geometry geometry_;
    int columns_ = 0, tracks_ = 0;
    Graph graph_;
    std::vector<RoutePoint> points_;
    std::vector<Graph::Node> nodes_;
    std::vector<Edge> edges_;
    std::vector<std::pair<Graph::Arc, Graph::Arc>> arcs_;
    std::vector<int> arc_edge_;
    std::vector<Feature> fixed_;
    std::vector<std::vector<char>> node_blocked_, edge_blocked_;
    std::vector<Route> routes_;
    std::vector<double> node_history_, edge_history_;

    int index(int layer, int column, int track) const { return (layer * columns_ + column) * tracks_ + track; }

    void add_edge(int a, int b, double base)
    {
        edges_.push_back({a, b, base});
        Graph::Arc forward = graph_.addArc(nodes_[std::size_t(a)], nodes_[std::size_t(b)]);
        Graph::Arc backward = graph_.addArc(nodes_[std::size_t(b)], nodes_[std::size_t(a)]);
        arcs_.push_back({forward, backward});
    }

    void build_graph()
    {
        for (int layer = 0; layer < 2; ++layer)
            for (int c = 0; c < columns_; ++c)
                for (int t = 0; t < tracks_; ++t) {
                    points_.push_back({layer, c, t});
                    nodes_.push_back(graph_.addNode());
                }
        for (int c = 0; c < columns_; ++c)
            for (int t = 0; t < tracks_; ++t) {
                if (c + 1 < columns_)
                    add_edge(index(0, c, t), index(0, c + 1, t), metal1_along_cost);
                if (t + 1 < tracks_ && grid_.half[std::size_t(t)] == grid_.half[std::size_t(t + 1)])
                    add_edge(index(0, c, t), index(0, c, t + 1), metal1_across_cost);
                if (t + 1 < tracks_)
                    add_edge(index(1, c, t), index(1, c, t + 1), metal2_cost);
                add_edge(index(0, c, t), index(1, c, t), via_cost);
            }
        arc_edge_.assign(std::size_t(graph_.maxArcId() + 1), -1);
        for (std::size_t e = 0; e < arcs_.size(); ++e) {
            arc_edge_[std::size_t(Graph::id(arcs_[e].first))] = int(e);
            arc_edge_[std::size_t(Graph::id(arcs_[e].second))] = int(e);
        }
    }

    // Fixed Metal1 and the points and steps that it closes to each net
    void build_fixed()
    {
        std::map<std::string, int> ids;
        for (std::size_t n = 0; n < grid_.nets.size(); ++n)
            ids[grid_.nets[n].name] = int(n);
        auto id_of = [&](const std::string& name) {
            auto it = ids.find(name);
            if (it != ids.end())
                return it->second;
            int id = int(ids.size());
            ids[name] = id;
            return id;
        };
        for (const auto& s : grid_.shapes)
            if (s.layer == Layer::Metal1 || s.layer == Layer::Metal2 || s.layer == Layer::Via1)
                fixed_.push_back({s.layer, s.box, id_of(s.net)});
        for (const auto& pin : grid_.pins)
            fixed_.push_back({Layer::Metal1, pin.bar, id_of(pin.net)});

        // Pin and storage nets, kept off Metal2 in the edge columns. Metal2 there lies 0.28 um
        // from an abutted neighbour's, where a block via pad on either does not fit.
        std::set<std::string> inner_only(grid_.storage.begin(), grid_.storage.end());
        for (const auto& pin : grid_.pins)
            inner_only.insert(pin.net);

        const int nets = int(grid_.nets.size());
        node_blocked_.assign(std::size_t(nets), std::vector<char>(points_.size(), 0));
        edge_blocked_.assign(std::size_t(nets), std::vector<char>(edges_.size(), 0));
        std::vector<Feature> mine;
        for (int n = 0; n < nets; ++n) {
            const bool inner = inner_only.count(grid_.nets[std::size_t(n)].name) > 0;
            for (std::size_t p = 0; p < points_.size(); ++p) {
                const RoutePoint& point = points_[p];
                if (inner && point.layer == 1 && (point.column == 0 || point.column == columns_ - 1)) {
                    node_blocked_[std::size_t(n)][p] = 1;
                    continue;
                }
                mine.clear();
                geometry_.features(points_[p], n, mine);
                node_blocked_[std::size_t(n)][p] = any_crowding(mine, fixed_);
            }
            for (std::size_t e = 0; e < edges_.size(); ++e) {
                mine.clear();
                geometry_.features(points_[std::size_t(edges_[e].from)], points_[std::size_t(edges_[e].to)], n, mine);
                edge_blocked_[std::size_t(n)][e] = any_crowding(mine, fixed_);
            }
        }
    }

    bool any_crowding(const std::vector<Feature>& mine, const std::vector<Feature>& others) const
    {
        for (const auto& a : mine)
            for (const auto& b : others)
                if (crowds(a, b, rules_))
                    return true;
        return false;
    }

    int count_crowding(const std::vector<Feature>& mine, const std::vector<Feature>& others) const
    {
        int count = 0;
        for (const auto& a : mine)
            for (const auto& b : others)
                if (crowds(a, b, rules_))
                    ++count;
        return count;
    }

    // Features of every routed net but the one given
    std::vector<Feature> routed_features(int except, int own_net, const Route* own) const
    {
        std::vector<Feature> out;
        for (std::size_t n = 0; n < routes_.size(); ++n) {
            if (int(n) == except)
                continue;
            for (int p : routes_[n].points)
                geometry_.features(points_[std::size_t(p)], int(n), out);
            for (int e : routes_[n].edges)
                geometry_.features(points_[std::size_t(edges_[std::size_t(e)].from)],
                                   points_[std::size_t(edges_[std::size_t(e)].to)], int(n), out);
        }
        if (own) {
            for (int p : own->points)
                geometry_.features(points_[std::size_t(p)], own_net, out);
            for (int e : own->edges)
                geometry_.features(points_[std::size_t(edges_[std::size_t(e)].from)],
                                   points_[std::size_t(edges_[std::size_t(e)].to)], own_net, out);
        }
        return out;
    }

    bool route_net(int n, double pressure)
    {
        const GridNet& net = grid_.nets[std::size_t(n)];
        Route& route = routes_[std::size_t(n)];
        if (net.terminals.size() < 2)
            return true;

        std::vector<int> terminal_of(points_.size(), -1);
        for (std::size_t t = 0; t < net.terminals.size(); ++t)
            for (const auto& p : net.terminals[t].points)
                terminal_of[std::size_t(index(0, p.column, p.track))] = int(t);
        std::vector<char> joined(net.terminals.size(), 0);
        std::set<int> tree;
        auto join = [&](int t) {
            joined[std::size_t(t)] = 1;
            for (const auto& p : net.terminals[std::size_t(t)].points)
                tree.insert(index(0, p.column, p.track));
        };
        join(0);

        Graph::ArcMap<double> length(graph_);
        std::vector<Feature> mine;
        while (std::count(joined.begin(), joined.end(), 0) > 0) {
            // Costs against the other nets and this net's tree so far
            std::vector<Feature> others = routed_features(n, n, &route);
            std::vector<double> node_cost(points_.size());
            for (std::size_t p = 0; p < points_.size(); ++p) {
                if (node_blocked_[std::size_t(n)][p]) {
                    node_cost[p] = blocked_cost;
                    continue;
                }
                mine.clear();
                geometry_.features(points_[p], n, mine);
                node_cost[p] = node_history_[p] + pressure * crowding_cost * count_crowding(mine, others);
            }
            for (std::size_t e = 0; e < edges_.size(); ++e) {
                double cost = blocked_cost;
                if (!edge_blocked_[std::size_t(n)][e]) {
                    mine.clear();
                    geometry_.features(points_[std::size_t(edges_[e].from)], points_[std::size_t(edges_[e].to)], n, mine);
                    cost = edges_[e].base + edge_history_[e] + pressure * crowding_cost * count_crowding(mine, others);
                }
                length[arcs_[e].first] = cost + node_cost[std::size_t(edges_[e].to)];
                length[arcs_[e].second] = cost + node_cost[std::size_t(edges_[e].from)];
            }

            // Nearest terminal not yet joined
            lemon::Dijkstra<Graph, Graph::ArcMap<double>> search(graph_, length);
            search.init();
            for (int p : tree)
                search.addSource(nodes_[std::size_t(p)], 0);
            int reached = -1;
            while (!search.emptyQueue()) {
                Graph::Node v = search.processNextNode();
                int p = Graph::id(v);
                if (search.dist(v) >= reachable_limit)
                    break;
                if (terminal_of[std::size_t(p)] >= 0 && !joined[std::size_t(terminal_of[std::size_t(p)])]) {
                    reached = p;
                    break;
                }
            }
            if (reached < 0)
                return false;

            // Walk back to the tree
            int p = reached;
            route.points.insert(p);
            while (true) {
                Graph::Arc arc = search.predArc(nodes_[std::size_t(p)]);
                if (arc == lemon::INVALID)
                    break;
                route.edges.insert(arc_edge_[std::size_t(Graph::id(arc))]);
                p = Graph::id(graph_.source(arc));
                route.points.insert(p);
            }
            for (int q : route.points) {
                tree.insert(q);
                if (terminal_of[std::size_t(q)] >= 0 && !joined[std::size_t(terminal_of[std::size_t(q)])])
                    join(terminal_of[std::size_t(q)]);
            }
        }
        return true;
    }

    // Nets whose features crowd another's; raises the history where they do
    std::set<int> find_conflicts(bool raise_history)
    {
        struct Origin {
            int net;
            int point;  // or -1
            int edge;   // or -1
        };
        std::vector<Feature> all;
        std::vector<Origin> origin;
        for (std::size_t n = 0; n < routes_.size(); ++n) {
            for (int p : routes_[n].points) {
                std::size_t before = all.size();
                geometry_.features(points_[std::size_t(p)], int(n), all);
                for (std::size_t i = before; i < all.size(); ++i)
                    origin.push_back({int(n), p, -1});
            }
            for (int e : routes_[n].edges) {
                std::size_t before = all.size();
                geometry_.features(points_[std::size_t(edges_[std::size_t(e)].from)],
                                   points_[std::size_t(edges_[std::size_t(e)].to)], int(n), all);
                for (std::size_t i = before; i < all.size(); ++i)
                    origin.push_back({int(n), -1, e});
            }
        }
        std::set<int> crowded;
        auto raise = [&](const Origin& o) {
            crowded.insert(o.net);
            if (!raise_history)
                return;
            if (o.point >= 0)
                node_history_[std::size_t(o.point)] += history_step;
            if (o.edge >= 0)
                edge_history_[std::size_t(o.edge)] += history_step;
        };
        for (std::size_t i = 0; i < all.size(); ++i) {
            for (std::size_t j = i + 1; j < all.size(); ++j)
                if (crowds(all[i], all[j], rules_)) {
                    raise(origin[i]);
                    raise(origin[j]);
                }
            for (const auto& f : fixed_)
                if (crowds(all[i], f, rules_))
                    raise(origin[i]);
        }
        return crowded;
    }
};

}  // namespace

RouteResult route(const GridCell& grid, const WireRules& rules, int max_passes)
{
    return Router(grid, rules).run(max_passes);
}

}  // namespace cairn
