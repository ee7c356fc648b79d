// Stick description reader

#pragma once

#include <string>
#include <vector>

namespace cairn {

enum class ColumnKind { Empty, Diffusion, Gate };

struct StickColumn {
    ColumnKind kind = ColumnKind::Empty;
    std::string net;
    int width = 0;   // nm, gates only
    int length = 0;  // nm, gates only; 0 takes the kit's least gate length
};

// Rows from bottom to top
enum RowIndex { BottomNmos = 0, BottomPmos = 1, TopPmos = 2, TopNmos = 3 };
extern const char* const row_names[4];

// A device of a devices line, between its two diffusion nets in the order given
struct StickDevice {
    std::string ends[2];
    StickColumn gate;
};

struct StickRow {
    bool given = false;  // a row line fixes the columns
    int line = 0;
    std::vector<StickColumn> columns;
    int devices_line = 0;                          // 0 when the row has no devices line
    std::vector<std::vector<StickDevice>> groups;  // the devices line, split at its breaks

    // A row with a devices line and no row line, whose columns the placer fills
    bool open() const { return devices_line && !given; }
};

struct StickPin {
    std::string net;
    std::string direction;  // input, output or inout
    int column = 0;
    int track = -1;  // Metal1 track from the bottom, or -1 for the placer's choice
    int line = 0;
};

struct Stick {
    std::string path;
    std::string cell;
    int sites = 0;
    std::vector<StickPin> pins;
    std::vector<std::string> storage;  // dynamic storage nodes, never pins
    int storage_line = 0;
    StickRow rows[4];
};

// Parses a .sym file; throws with the file and line on any error
Stick read_stick(const std::string& path);
Stick parse_stick(const std::string& text, const std::string& path);

// A column or device in the stick's own syntax, lengths in um in their shortest form
std::string column_text(const StickColumn& column);
std::string device_text(const StickDevice& device);

// Gates of one net, width and length
bool same_gate(const StickColumn& a, const StickColumn& b);

bool is_supply(const std::string& net);
bool is_pmos_row(int row);
bool is_top_row(int row);

}  // namespace cairn
