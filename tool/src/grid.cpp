// Placed cell on the routing grid

#include "grid.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cairn {

const GridNet* GridCell::find_net(const std::string& name) const
{
    for (const auto& n : nets)
        if (n.name == name)
            return &n;
    return nullptr;
}

void write_grid(const GridCell& grid, const std::string& path, const std::string& source)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out << "# Cell grid written by cairn place from " << source << "\n";
    out << "cell " << grid.cell << "\n";
    out << "size " << grid.width << " " << grid.height << "\n";
    out << "rails " << grid.rail_width;
    for (int y : grid.rails)
        out << " " << y;
    out << "\ncolumns";
    for (int x : grid.columns)
        out << " " << x;
    out << "\ntracks";
    for (std::size_t i = 0; i < grid.tracks.size(); ++i)
        out << " " << grid.tracks[i] << ":" << grid.half[i];
    out << "\n";
    for (const auto& pin : grid.pins)
        out << "pin " << pin.net << " " << pin.direction << " " << pin.bar.x0 << " " << pin.bar.y0 << " "
            << pin.bar.x1 << " " << pin.bar.y1 << "\n";
    if (!grid.storage.empty()) {
        out << "storage";
        for (const auto& net : grid.storage)
            out << " " << net;
        out << "\n";
    }
    for (const auto& s : grid.shapes)
        out << "shape " << layer_name(s.layer) << " " << (s.net.empty() ? "-" : s.net) << " " << s.box.x0 << " "
            << s.box.y0 << " " << s.box.x1 << " " << s.box.y1 << "\n";
    for (const auto& net : grid.nets) {
        out << "net " << net.name << "\n";
        for (const auto& t : net.terminals) {
            out << "  terminal";
            for (const auto& p : t.points)
                out << " " << p.column << "," << p.track;
            out << "\n";
        }
    }
    out << "end\n";
    if (!out)
        throw std::runtime_error("write failed: " + path);
}

GridCell read_grid(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read grid " + path);
    GridCell grid;
    std::string raw;
    int line = 0;
    bool ended = false;
    GridNet* net = nullptr;
    auto fail = [&](const std::string& message) {
        return std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
    };
    auto integer = [&](const std::string& text) {
        try {
            std::size_t used = 0;
            int v = std::stoi(text, &used);
            if (used != text.size())
                throw std::invalid_argument(text);
            return v;
        } catch (const std::exception&) {
            throw fail("'" + text + "' is not a whole number");
        }
    };

    while (std::getline(in, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        std::vector<std::string> t;
        std::string word;
        while (words >> word)
            t.push_back(word);
        if (t.empty())
            continue;
        if (ended)
            throw fail("text after end");
        const std::string& key = t[0];
        if (key == "cell" && t.size() == 2) {
            grid.cell = t[1];
        } else if (key == "size" && t.size() == 3) {
            grid.width = integer(t[1]);
            grid.height = integer(t[2]);
        } else if (key == "rails" && t.size() >= 3) {
            grid.rail_width = integer(t[1]);
            for (std::size_t i = 2; i < t.size(); ++i)
                grid.rails.push_back(integer(t[i]));
        } else if (key == "columns" && t.size() >= 2) {
            for (std::size_t i = 1; i < t.size(); ++i)
                grid.columns.push_back(integer(t[i]));
        } else if (key == "tracks" && t.size() >= 2) {
            for (std::size_t i = 1; i < t.size(); ++i) {
                auto colon = t[i].find(':');
                if (colon == std::string::npos)
                    throw fail("track '" + t[i] + "' is not Y:HALF");
                grid.tracks.push_back(integer(t[i].substr(0, colon)));
                grid.half.push_back(integer(t[i].substr(colon + 1)));
            }
        } else if (key == "pin" && t.size() == 7) {
            grid.pins.push_back({t[1], t[2], {integer(t[3]), integer(t[4]), integer(t[5]), integer(t[6])}});
        } else if (key == "storage" && t.size() >= 2) {
            grid.storage.insert(grid.storage.end(), t.begin() + 1, t.end());
        } else if (key == "shape" && t.size() == 7) {
            Shape s;
            if (!parse_layer(t[1], s.layer))
                throw fail("unknown layer '" + t[1] + "'");
            s.net = t[2] == "-" ? "" : t[2];
            s.box = {integer(t[3]), integer(t[4]), integer(t[5]), integer(t[6])};
            if (s.box.x0 >= s.box.x1 || s.box.y0 >= s.box.y1)
                throw fail("empty shape");
            grid.shapes.push_back(s);
        } else if (key == "net" && t.size() == 2) {
            grid.nets.push_back({t[1], {}});
            net = &grid.nets.back();
        } else if (key == "terminal" && t.size() >= 2) {
            if (!net)
                throw fail("terminal outside a net");
            Terminal terminal;
            for (std::size_t i = 1; i < t.size(); ++i) {
                auto comma = t[i].find(',');
                if (comma == std::string::npos)
                    throw fail("point '" + t[i] + "' is not COLUMN,TRACK");
                terminal.points.push_back({integer(t[i].substr(0, comma)), integer(t[i].substr(comma + 1))});
            }
            net->terminals.push_back(terminal);
        } else if (key == "end" && t.size() == 1) {
            ended = true;
        } else {
            throw fail("cannot read '" + raw + "'");
        }
    }
    if (!ended)
        throw std::runtime_error(path + ": grid ends without 'end'");
    if (grid.cell.empty() || !grid.width || !grid.height || grid.columns.empty() || grid.tracks.empty() ||
        grid.rails.empty())
        throw std::runtime_error(path + ": grid lacks cell, size, rails, columns or tracks");
    for (const auto& n : grid.nets)
        for (const auto& term : n.terminals)
            for (const auto& p : term.points)
                if (p.column < 0 || p.column >= int(grid.columns.size()) || p.track < 0 ||
                    p.track >= int(grid.tracks.size()))
                    throw std::runtime_error(path + ": net " + n.name + " has a point off the grid");
    for (const auto& net : grid.storage)
        if (!grid.find_net(net))
            throw std::runtime_error(path + ": storage node " + net + " is not a signal net of the grid");
    return grid;
}

}  // namespace cairn
