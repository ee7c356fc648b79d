// Euler trails of a row's diffusion

#include "trails.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>
#include <utility>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>

namespace cairn {

namespace {

// A bound on the search of one group. Dead ends of a large group can cost far more than the
// trails that the limit counts, and a placement must stay within seconds.
const long search_steps = 1000000;

struct DeviceEdge {
    std::size_t device = 0;
};

// Undirected multigraph: a vertex per diffusion net, an edge per device
using DiffusionGraph =
    boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, DeviceEdge>;

std::string list_text(const std::vector<std::string>& items)
{
    std::string text;
    for (std::size_t i = 0; i < items.size(); ++i) {
        if (i)
            text += i + 1 == items.size() ? " and " : ", ";
        text += items[i];
    }
    return text;
}

// Uses of each net by the devices of the whole cell, one for each end and one for the gate
std::map<std::string, int> net_uses(const Stick& stick)
{
    std::map<std::string, int> uses;
    for (const auto& row : stick.rows) {
        if (row.devices_line) {
            for (const auto& group : row.groups)
                for (const auto& device : group) {
                    ++uses[device.ends[0]];
                    ++uses[device.ends[1]];
                    ++uses[device.gate.net];
                }
            continue;
        }
        const auto& columns = row.columns;
        for (std::size_t c = 0; c < columns.size(); ++c) {
            if (columns[c].kind == ColumnKind::Gate)
                ++uses[columns[c].net];
            if (columns[c].kind != ColumnKind::Diffusion)
                continue;
            if (c > 0 && columns[c - 1].kind == ColumnKind::Gate)
                ++uses[columns[c].net];
            if (c + 1 < columns.size() && columns[c + 1].kind == ColumnKind::Gate)
                ++uses[columns[c].net];
        }
    }
    return uses;
}

// Nets that may pass uncontacted between two gates: used by those two devices only, and
// neither a supply, a pin nor a storage node
std::set<std::string> inner_nets(const Stick& stick)
{
    std::set<std::string> held;
    for (const auto& pin : stick.pins)
        held.insert(pin.net);
    held.insert(stick.storage.begin(), stick.storage.end());
    std::set<std::string> inner;
    for (const auto& entry : net_uses(stick))
        if (entry.second == 2 && !held.count(entry.first) && !is_supply(entry.first))
            inner.insert(entry.first);
    return inner;
}

class TrailSearch {
public:
    TrailSearch(const std::vector<StickDevice>& devices, const std::set<std::string>& inner, std::size_t limit)
        : devices_(devices), inner_(inner), limit_(limit), used_(devices.size(), false)
    {
    }

    // Nets in order of first appearance, and the graph over them
    void build()
    {
        std::map<std::string, std::size_t> vertex;
        for (const auto& device : devices_)
            for (const auto& net : device.ends)
                if (vertex.emplace(net, nets_.size()).second)
                    nets_.push_back(net);
        graph_ = DiffusionGraph(nets_.size());
        for (std::size_t d = 0; d < devices_.size(); ++d)
            boost::add_edge(vertex[devices_[d].ends[0]], vertex[devices_[d].ends[1]], DeviceEdge{d}, graph_);

        // Devices at each net in devices-line order
        incident_.resize(nets_.size());
        for (std::size_t v = 0; v < nets_.size(); ++v) {
            for (auto edges = boost::out_edges(v, graph_); edges.first != edges.second; ++edges.first)
                incident_[v].push_back({graph_[*edges.first].device, boost::target(*edges.first, graph_)});
            std::sort(incident_[v].begin(), incident_[v].end());
        }
    }

    // Why the group has no Euler trail, or "" when it has one
    std::string obstacle() const
    {
        std::vector<int> component(nets_.size());
        int parts = boost::connected_components(graph_, component.data());
        if (parts > 1) {
            std::vector<std::string> part_text;
            for (int p = 0; p < parts; ++p) {
                std::vector<std::string> members;
                for (std::size_t v = 0; v < nets_.size(); ++v)
                    if (component[v] == p)
                        members.push_back(nets_[v]);
                part_text.push_back("on " + std::string(members.size() > 1 ? "nets " : "net ") + list_text(members));
            }
            return "its devices fall into " + std::to_string(parts) + " parts that share no net, " +
                   list_text(part_text);
        }
        std::vector<std::string> odd;
        for (std::size_t v = 0; v < nets_.size(); ++v)
            if (boost::degree(v, graph_) % 2)
                odd.push_back(nets_[v]);
        if (odd.size() > 2)
            return "nets " + list_text(odd) + " each end an odd number of devices";
        return "";
    }

    GroupTrails run()
    {
        // Start at the odd nets if there are any, else at every net
        std::vector<std::size_t> starts;
        for (std::size_t v = 0; v < nets_.size(); ++v)
            if (boost::degree(v, graph_) % 2)
                starts.push_back(v);
        if (starts.empty())
            for (std::size_t v = 0; v < nets_.size(); ++v)
                starts.push_back(v);

        for (std::size_t v : starts) {
            start_ = v;
            walk(v);
            if (done_)
                break;
        }
        return result_;
    }

private:
    const std::vector<StickDevice>& devices_;
    const std::set<std::string>& inner_;
    std::size_t limit_;
    std::vector<std::string> nets_;
    DiffusionGraph graph_;
    std::vector<std::vector<std::pair<std::size_t, std::size_t>>> incident_;  // device, other net

    std::vector<bool> used_;
    std::vector<std::pair<std::size_t, std::size_t>> path_;  // device, net it ends at
    std::size_t start_ = 0;
    long steps_ = 0;
    bool done_ = false;
    std::set<std::string> seen_;
    GroupTrails result_;

    void walk(std::size_t vertex)
    {
        if (path_.size() == devices_.size()) {
            record();
            return;
        }
        if (++steps_ > search_steps) {
            result_.stopped = "the search stopped after " + std::to_string(search_steps) + " steps";
            done_ = true;
            return;
        }

        // Devices alike in gate and far net give the same columns, so only the first is tried
        const auto& steps = incident_[vertex];
        std::vector<std::size_t> tried;
        for (std::size_t s = 0; s < steps.size(); ++s) {
            const std::size_t device = steps[s].first;
            const std::size_t next = steps[s].second;
            if (used_[device])
                continue;
            bool alike = false;
            for (std::size_t t : tried)
                alike = alike ||
                        (steps[t].second == next && same_gate(devices_[steps[t].first].gate, devices_[device].gate));
            if (alike)
                continue;
            tried.push_back(s);

            used_[device] = true;
            path_.push_back(steps[s]);
            walk(next);
            path_.pop_back();
            used_[device] = false;
            if (done_)
                return;
        }
    }

    // A net between two gates stays uncontacted when only those two devices use it and their
    // widths agree, so the gates sit in adjacent columns
    void record()
    {
        std::vector<StickColumn> columns;
        StickColumn contact;
        contact.kind = ColumnKind::Diffusion;
        contact.net = nets_[start_];
        columns.push_back(contact);
        for (std::size_t i = 0; i < path_.size(); ++i) {
            const StickDevice& device = devices_[path_[i].first];
            columns.push_back(device.gate);
            contact.net = nets_[path_[i].second];
            bool inner = i + 1 < path_.size() && inner_.count(contact.net) &&
                         devices_[path_[i + 1].first].gate.width == device.gate.width;
            if (!inner)
                columns.push_back(contact);
        }

        std::string key;
        for (const auto& column : columns)
            key += column_text(column) + " ";
        if (!seen_.insert(key).second)
            return;
        if (result_.trails.size() == limit_) {
            result_.stopped = "the search stopped at the limit of " + std::to_string(limit_) +
                              (limit_ == 1 ? " trail" : " trails");
            done_ = true;
            return;
        }
        result_.trails.push_back(columns);
    }
};

}  // namespace

std::vector<GroupTrails> row_trails(const Stick& stick, int row, std::size_t limit)
{
    const StickRow& stick_row = stick.rows[row];
    const std::set<std::string> inner = inner_nets(stick);
    std::vector<GroupTrails> groups;
    for (std::size_t g = 0; g < stick_row.groups.size(); ++g) {
        std::string where = stick.path + ":" + std::to_string(stick_row.devices_line) + ": row " + row_names[row];
        if (stick_row.groups.size() > 1)
            where += " group " + std::to_string(g + 1);

        TrailSearch search(stick_row.groups[g], inner, limit);
        search.build();
        std::string obstacle = search.obstacle();
        if (!obstacle.empty())
            throw std::runtime_error(where + " has no Euler trail: " + obstacle +
                                     "; it needs a diffusion break ('.' in its devices line)");
        groups.push_back(search.run());
        if (groups.back().trails.empty())
            throw std::runtime_error(where + ": " + groups.back().stopped + " before it found a trail");
    }
    return groups;
}

std::size_t row_trail_count(const std::vector<GroupTrails>& groups)
{
    const std::size_t most = std::numeric_limits<std::size_t>::max();
    std::size_t count = 1;
    for (const auto& group : groups) {
        std::size_t size = group.trails.size();
        count = size && count > most / size ? most : count * size;
    }
    return count;
}

std::vector<StickColumn> row_trail(const std::vector<GroupTrails>& groups, std::size_t index)
{
    std::vector<std::size_t> chosen(groups.size());
    for (std::size_t g = groups.size(); g-- > 0;) {
        chosen[g] = index % groups[g].trails.size();
        index /= groups[g].trails.size();
    }
    std::vector<StickColumn> columns;
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (g)
            columns.push_back(StickColumn());
        const auto& trail = groups[g].trails[chosen[g]];
        columns.insert(columns.end(), trail.begin(), trail.end());
    }
    return columns;
}

}  // namespace cairn
