// Stick description reader

#include "stick.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "kit.hpp"

namespace cairn {

const char* const row_names[4] = {"bottom-nmos", "bottom-pmos", "top-pmos", "top-nmos"};

namespace {

std::runtime_error error_at(const std::string& path, int line, const std::string& message)
{
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + message);
}

bool valid_net(const std::string& net)
{
    if (net.empty() || net == ".")
        return false;
    for (char c : net)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

int micrometres(const std::string& text, const std::string& path, int line, const std::string& what)
{
    double value = 0;
    try {
        std::size_t used = 0;
        value = std::stod(text, &used);
        if (used != text.size())
            throw std::invalid_argument(text);
    } catch (const std::exception&) {
        throw error_at(path, line, what + " '" + text + "' is not a number");
    }
    int nm = to_nm(value);
    if (nm <= 0 || std::abs(value * 1000 - nm) > 1e-6)
        throw error_at(path, line, what + " " + text + " um is not a positive multiple of 5 nm");
    return nm;
}

StickColumn parse_column(const std::string& token, const std::string& path, int line)
{
    StickColumn column;
    if (token == ".")
        return column;
    std::vector<std::string> parts;
    std::stringstream stream(token);
    std::string part;
    while (std::getline(stream, part, ':'))
        parts.push_back(part);
    if (token.back() == ':')
        parts.push_back("");
    if (!valid_net(parts[0]))
        throw error_at(path, line, "'" + token + "' is not a net, a gate NET:W[:L] or a break '.'");
    column.net = parts[0];
    if (parts.size() == 1) {
        column.kind = ColumnKind::Diffusion;
        return column;
    }
    if (parts.size() > 3)
        throw error_at(path, line, "gate '" + token + "' has more than NET:W:L");
    column.kind = ColumnKind::Gate;
    column.width = micrometres(parts[1], path, line, "gate width");
    if (parts.size() == 3)
        column.length = micrometres(parts[2], path, line, "gate length");
    return column;
}

int row_index(const std::string& name)
{
    for (int r = 0; r < 4; ++r)
        if (name == row_names[r])
            return r;
    return -1;
}

StickDevice parse_device(const std::string& token, int row, const std::string& path, int line)
{
    std::vector<std::string> parts;
    std::string::size_type start = 0;
    for (;;) {
        auto slash = token.find('/', start);
        parts.push_back(token.substr(start, slash - start));
        if (slash == std::string::npos)
            break;
        start = slash + 1;
    }
    if (parts.size() != 3 || !valid_net(parts[0]) || !valid_net(parts[2]) || parts[1].empty())
        throw error_at(path, line, "'" + token + "' is not a device NET/GATE:W[:L]/NET or a break '.'");

    StickDevice device;
    device.ends[0] = parts[0];
    device.ends[1] = parts[2];
    device.gate = parse_column(parts[1], path, line);
    if (device.gate.kind != ColumnKind::Gate)
        throw error_at(path, line, "device '" + token + "' has no gate width");
    if (is_supply(device.gate.net))
        throw error_at(path, line, "device '" + token + "' has its gate on supply " + device.gate.net);
    if (device.ends[0] == device.ends[1])
        throw error_at(path, line, "device '" + token + "' has both ends on net " + device.ends[0]);
    for (const auto& net : device.ends) {
        if (net == "VSS" && is_pmos_row(row))
            throw error_at(path, line, "device '" + token + "' has VSS diffusion in a PMOS row");
        if (net == "VDD" && !is_pmos_row(row))
            throw error_at(path, line, "device '" + token + "' has VDD diffusion in an NMOS row");
    }
    return device;
}

// Whether a piece of a row between breaks reads as one trail of a group. Each gate column takes an
// unused device of the group that starts at the net before it. A gate right after a gate continues
// on the net that the device before it ends in.
bool reads_as_trail(const std::vector<StickColumn>& columns, const std::vector<StickDevice>& group)
{
    if (columns.size() < 3 || columns.front().kind != ColumnKind::Diffusion ||
        columns.back().kind != ColumnKind::Diffusion)
        return false;
    std::vector<bool> used(group.size(), false);
    std::size_t unused = group.size();

    std::function<bool(std::size_t, const std::string&)> follow = [&](std::size_t c, const std::string& net) {
        if (c == columns.size())
            return unused == 0;
        const StickColumn& column = columns[c];
        if (column.kind != ColumnKind::Gate)
            return false;

        // Devices alike in gate and ends give the same columns, so only the first is tried
        std::vector<std::size_t> tried;
        for (std::size_t i = 0; i < group.size(); ++i) {
            const StickDevice& device = group[i];
            if (used[i] || !same_gate(device.gate, column) || (device.ends[0] != net && device.ends[1] != net))
                continue;
            const std::string& other = device.ends[0] == net ? device.ends[1] : device.ends[0];
            bool alike = false;
            for (std::size_t j : tried)
                alike = alike || (same_gate(group[j].gate, device.gate) &&
                                  (group[j].ends[0] == net ? group[j].ends[1] : group[j].ends[0]) == other);
            if (alike)
                continue;
            tried.push_back(i);

            used[i] = true;
            --unused;
            const StickColumn& next = columns[c + 1];
            bool found = next.kind == ColumnKind::Diffusion ? next.net == other && follow(c + 2, other)
                                                              : follow(c + 1, other);
            used[i] = false;
            ++unused;
            if (found)
                return true;
        }
        return false;
    };
    return follow(1, columns.front().net);
}

// Whether a fixed row's columns, past the empty ones at both ends, read as one trail of each
// group in turn, with breaks between the groups
bool orders_devices(const StickRow& row)
{
    std::vector<std::vector<StickColumn>> pieces;
    bool in_break = true;
    for (const auto& column : row.columns) {
        if (column.kind == ColumnKind::Empty) {
            in_break = true;
            continue;
        }
        if (in_break)
            pieces.emplace_back();
        in_break = false;
        pieces.back().push_back(column);
    }
    if (pieces.size() != row.groups.size())
        return false;
    for (std::size_t g = 0; g < pieces.size(); ++g)
        if (!reads_as_trail(pieces[g], row.groups[g]))
            return false;
    return true;
}

std::string micrometre_text(int nm)
{
    std::string text = std::to_string(nm / 1000);
    if (nm % 1000) {
        std::string fraction = std::to_string(1000 + nm % 1000).substr(1);
        fraction.erase(fraction.find_last_not_of('0') + 1);
        text += "." + fraction;
    }
    return text;
}

}  // namespace

std::string column_text(const StickColumn& column)
{
    switch (column.kind) {
    case ColumnKind::Empty:
        return ".";
    case ColumnKind::Diffusion:
        return column.net;
    case ColumnKind::Gate:
        break;
    }
    std::string text = column.net + ":" + micrometre_text(column.width);
    if (column.length)
        text += ":" + micrometre_text(column.length);
    return text;
}

std::string device_text(const StickDevice& device)
{
    return device.ends[0] + "/" + column_text(device.gate) + "/" + device.ends[1];
}

bool same_gate(const StickColumn& a, const StickColumn& b)
{
    return a.net == b.net && a.width == b.width && a.length == b.length;
}

bool is_supply(const std::string& net)
{
    return net == "VDD" || net == "VSS";
}

bool is_pmos_row(int row)
{
    return row == BottomPmos || row == TopPmos;
}

bool is_top_row(int row)
{
    return row == TopPmos || row == TopNmos;
}

Stick parse_stick(const std::string& text, const std::string& path)
{
    Stick stick;
    stick.path = path;
    std::istringstream in(text);
    std::string raw;
    int line = 0;
    std::set<std::string> pin_nets;

    while (std::getline(in, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word)
            tokens.push_back(word);
        if (tokens.empty())
            continue;

        const std::string& keyword = tokens[0];
        if (keyword == "cell") {
            if (tokens.size() != 2 || !valid_net(tokens[1]))
                throw error_at(path, line, "expected 'cell NAME'");
            if (!stick.cell.empty())
                throw error_at(path, line, "second cell line");
            stick.cell = tokens[1];
        } else if (keyword == "sites") {
            if (tokens.size() != 2)
                throw error_at(path, line, "expected 'sites N'");
            try {
                std::size_t used = 0;
                stick.sites = std::stoi(tokens[1], &used);
                if (used != tokens[1].size())
                    throw std::invalid_argument(tokens[1]);
            } catch (const std::exception&) {
                throw error_at(path, line, "sites '" + tokens[1] + "' is not a whole number");
            }
            if (stick.sites < 1)
                throw error_at(path, line, "a cell needs at least one site");
        } else if (keyword == "pin") {
            if (!(tokens.size() == 5 || (tokens.size() == 7 && tokens[5] == "track")) || tokens[3] != "column")
                throw error_at(path, line, "expected 'pin NET DIRECTION column N [track T]'");
            StickPin pin;
            pin.net = tokens[1];
            pin.direction = tokens[2];
            pin.line = line;
            if (!valid_net(pin.net) || is_supply(pin.net))
                throw error_at(path, line, "pin '" + pin.net + "' is not a signal net");
            if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
                throw error_at(path, line, "pin direction '" + pin.direction + "' is not input, output or inout");
            auto whole = [&](const std::string& text, const std::string& what) {
                try {
                    std::size_t used = 0;
                    int value = std::stoi(text, &used);
                    if (used != text.size())
                        throw std::invalid_argument(text);
                    return value;
                } catch (const std::exception&) {
                    throw error_at(path, line, "pin " + what + " '" + text + "' is not a whole number");
                }
            };
            pin.column = whole(tokens[4], "column");
            if (tokens.size() == 7) {
                pin.track = whole(tokens[6], "track");
                if (pin.track < 0)
                    throw error_at(path, line, "pin track " + tokens[6] + " is below the cell");
            }
            if (!pin_nets.insert(pin.net).second)
                throw error_at(path, line, "second pin on net " + pin.net);
            stick.pins.push_back(pin);
        } else if (keyword == "storage") {
            if (tokens.size() < 2)
                throw error_at(path, line, "expected 'storage NET...'");
            if (stick.storage_line)
                throw error_at(path, line, "second storage line");
            stick.storage_line = line;
            for (std::size_t i = 1; i < tokens.size(); ++i) {
                const std::string& net = tokens[i];
                if (!valid_net(net) || is_supply(net))
                    throw error_at(path, line, "storage node '" + net + "' is not a signal net");
                for (const auto& other : stick.storage)
                    if (other == net)
                        throw error_at(path, line, "storage node " + net + " named twice");
                stick.storage.push_back(net);
            }
        } else if (keyword == "row") {
            if (tokens.size() < 2)
                throw error_at(path, line, "expected 'row NAME COLUMN...'");
            int index = row_index(tokens[1]);
            if (index < 0)
                throw error_at(path, line, "row '" + tokens[1] + "' is not bottom-nmos, bottom-pmos, top-pmos or top-nmos");
            StickRow& row = stick.rows[index];
            if (row.given)
                throw error_at(path, line, "row " + tokens[1] + " given twice");
            row.given = true;
            row.line = line;
            for (std::size_t i = 2; i < tokens.size(); ++i)
                row.columns.push_back(parse_column(tokens[i], path, line));
        } else if (keyword == "devices") {
            if (tokens.size() < 3)
                throw error_at(path, line, "expected 'devices NAME DEVICE...'");
            int index = row_index(tokens[1]);
            if (index < 0)
                throw error_at(path, line, "row '" + tokens[1] + "' is not bottom-nmos, bottom-pmos, top-pmos or top-nmos");
            StickRow& row = stick.rows[index];
            if (row.devices_line)
                throw error_at(path, line, "devices line of row " + tokens[1] + " given twice");
            row.devices_line = line;
            row.groups.emplace_back();
            for (std::size_t i = 2; i < tokens.size(); ++i) {
                if (tokens[i] == ".") {
                    if (row.groups.back().empty() || i + 1 == tokens.size())
                        throw error_at(path, line, "a break '.' in a devices line stands between two devices");
                    row.groups.emplace_back();
                    continue;
                }
                row.groups.back().push_back(parse_device(tokens[i], index, path, line));
            }
        } else {
            throw error_at(path, line, "unknown keyword '" + keyword + "'");
        }
    }

    if (stick.cell.empty())
        throw error_at(path, line, "no cell line");
    if (!stick.sites)
        throw error_at(path, line, "no sites line");
    for (int r = 0; r < 4; ++r) {
        StickRow& row = stick.rows[r];
        if (int(row.columns.size()) > stick.sites)
            throw error_at(path, row.line,
                           std::string("row ") + row_names[r] + " has " + std::to_string(row.columns.size()) +
                               " columns in a cell of " + std::to_string(stick.sites) + " sites");
        row.columns.resize(std::size_t(stick.sites));
    }

    // Fixed rows with a devices line
    for (int r = 0; r < 4; ++r) {
        const StickRow& row = stick.rows[r];
        if (row.given && row.devices_line && !orders_devices(row))
            throw error_at(path, row.line, std::string("row ") + row_names[r] + " is not an order of its devices line");
    }

    // Storage nodes: on a device, and never a pin
    std::set<std::string> used;
    for (const auto& row : stick.rows) {
        for (const auto& column : row.columns)
            if (column.kind != ColumnKind::Empty)
                used.insert(column.net);
        for (const auto& group : row.groups)
            for (const auto& device : group)
                used.insert({device.ends[0], device.gate.net, device.ends[1]});
    }
    for (const auto& net : stick.storage) {
        if (!used.count(net))
            throw error_at(path, stick.storage_line, "storage node " + net + " is on no device");
        if (pin_nets.count(net))
            throw error_at(path, stick.storage_line,
                           "storage node " + net + " is also a pin; a storage node must stay off the block's wires");
    }
    return stick;
}

Stick read_stick(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read stick description " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_stick(text.str(), path);
}

}  // namespace cairn
