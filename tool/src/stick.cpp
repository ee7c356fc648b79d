// Stick description reader

#include "stick.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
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

}  // namespace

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
            int index = -1;
            for (int r = 0; r < 4; ++r)
                if (tokens[1] == row_names[r])
                    index = r;
            if (index < 0)
                throw error_at(path, line, "row '" + tokens[1] + "' is not bottom-nmos, bottom-pmos, top-pmos or top-nmos");
            StickRow& row = stick.rows[index];
            if (row.given)
                throw error_at(path, line, "row " + tokens[1] + " given twice");
            row.given = true;
            row.line = line;
            for (std::size_t i = 2; i < tokens.size(); ++i)
                row.columns.push_back(parse_column(tokens[i], path, line));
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

    // Storage nodes: on a device, and never a pin
    std::set<std::string> used;
    for (const auto& row : stick.rows)
        for (const auto& column : row.columns)
            if (column.kind != ColumnKind::Empty)
                used.insert(column.net);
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
