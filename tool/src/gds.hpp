// GDSII reading and writing

#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"

namespace cairn {

struct GdsBoundary {
    int layer = 0;
    int datatype = 0;
    std::vector<std::pair<int, int>> points;  // database units, closed

    Rect bounding_box() const;
};

struct GdsText {
    int layer = 0;
    int texttype = 0;
    int x = 0, y = 0;
    std::string text;
};

struct GdsStructure {
    std::string name;
    std::vector<GdsBoundary> boundaries;
    std::vector<GdsText> texts;
};

struct GdsLibrary {
    std::string name = "cairn";
    double user_unit = 1e-3;   // micrometres per database unit
    double metre_unit = 1e-9;  // metres per database unit
    std::vector<GdsStructure> structures;

    const GdsStructure* find(const std::string& name) const;
};

// Reads boundaries, boxes and texts; references and paths are not read.
GdsLibrary read_gds(const std::string& path);

void write_gds(const GdsLibrary& library, const std::string& path);

// GDSII eight-byte real, excess-64 base-16
void encode_real8(double value, unsigned char bytes[8]);
double decode_real8(const unsigned char bytes[8]);

}  // namespace cairn
