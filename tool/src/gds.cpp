// GDSII reading and writing

#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>

namespace cairn {

namespace {

// Record types
enum : int {
    HEADER = 0x00,
    BGNLIB = 0x01,
    LIBNAME = 0x02,
    UNITS = 0x03,
    ENDLIB = 0x04,
    BGNSTR = 0x05,
    STRNAME = 0x06,
    ENDSTR = 0x07,
    BOUNDARY = 0x08,
    PATH = 0x09,
    SREF = 0x0A,
    AREF = 0x0B,
    TEXT = 0x0C,
    LAYER = 0x0D,
    DATATYPE = 0x0E,
    XY = 0x10,
    ENDEL = 0x11,
    TEXTTYPE = 0x16,
    STRING = 0x19,
    BOX = 0x2D,
    BOXTYPE = 0x2E,
};

// Data types
enum : int { NO_DATA = 0, INT16 = 2, INT32 = 3, REAL8 = 5, ASCII = 6 };

class Writer {
public:
    explicit Writer(const std::string& path) : out_(path, std::ios::binary)
    {
        if (!out_)
            throw std::runtime_error("cannot write " + path);
    }

    void record(int type, int datatype, const std::vector<unsigned char>& data)
    {
        std::size_t length = 4 + data.size();
        if (length > 0xFFFF)
            throw std::runtime_error("GDS record too long");
        put16(int(length));
        out_.put(char(type));
        out_.put(char(datatype));
        out_.write(reinterpret_cast<const char*>(data.data()), std::streamsize(data.size()));
    }

    void empty(int type) { record(type, NO_DATA, {}); }

    void int16s(int type, const std::vector<int>& values)
    {
        std::vector<unsigned char> data;
        for (int v : values) {
            data.push_back((unsigned(v) >> 8) & 0xFF);
            data.push_back(unsigned(v) & 0xFF);
        }
        record(type, INT16, data);
    }

    void int32s(int type, const std::vector<int>& values)
    {
        std::vector<unsigned char> data;
        for (int v : values)
            for (int shift = 24; shift >= 0; shift -= 8)
                data.push_back((std::uint32_t(v) >> shift) & 0xFF);
        record(type, INT32, data);
    }

    void reals(int type, const std::vector<double>& values)
    {
        std::vector<unsigned char> data;
        for (double v : values) {
            unsigned char bytes[8];
            encode_real8(v, bytes);
            data.insert(data.end(), bytes, bytes + 8);
        }
        record(type, REAL8, data);
    }

    void text(int type, const std::string& value)
    {
        std::vector<unsigned char> data(value.begin(), value.end());
        if (data.size() % 2)
            data.push_back(0);
        record(type, ASCII, data);
    }

    void close()
    {
        out_.close();
        if (!out_)
            throw std::runtime_error("GDS write failed");
    }

private:
    void put16(int value)
    {
        out_.put(char((value >> 8) & 0xFF));
        out_.put(char(value & 0xFF));
    }

    std::ofstream out_;
};

int int16_at(const std::vector<unsigned char>& data, std::size_t offset)
{
    return std::int16_t((data.at(offset) << 8) | data.at(offset + 1));
}

int int32_at(const std::vector<unsigned char>& data, std::size_t offset)
{
    std::uint32_t v = 0;
    for (int i = 0; i < 4; ++i)
        v = (v << 8) | data.at(offset + i);
    return std::int32_t(v);
}

std::string ascii(const std::vector<unsigned char>& data)
{
    std::string s(data.begin(), data.end());
    while (!s.empty() && s.back() == '\0')
        s.pop_back();
    return s;
}

}  // namespace

Rect GdsBoundary::bounding_box() const
{
    if (points.empty())
        return {};
    Rect box{points[0].first, points[0].second, points[0].first, points[0].second};
    for (const auto& p : points)
        box = box.united({p.first, p.second, p.first, p.second});
    return box;
}

const GdsStructure* GdsLibrary::find(const std::string& name) const
{
    for (const auto& s : structures)
        if (s.name == name)
            return &s;
    return nullptr;
}

void encode_real8(double value, unsigned char bytes[8])
{
    std::fill(bytes, bytes + 8, 0);
    if (value == 0)
        return;
    int sign = value < 0 ? 1 : 0;
    double mantissa = std::fabs(value);
    int exponent = 64;

    // Mantissa into [1/16, 1)
    while (mantissa >= 1) {
        mantissa /= 16;
        ++exponent;
    }
    while (mantissa < 1.0 / 16) {
        mantissa *= 16;
        --exponent;
    }

    // The 53 bits of a double fit the 56-bit fraction even under three leading zero bits, so the
    // fraction is exact and never rounds up to 1.
    std::uint64_t fraction = std::uint64_t(std::ldexp(mantissa, 56));
    bytes[0] = (unsigned char)((sign << 7) | (exponent & 0x7F));
    for (int i = 1; i < 8; ++i)
        bytes[i] = (unsigned char)((fraction >> (8 * (7 - i))) & 0xFF);
}

double decode_real8(const unsigned char bytes[8])
{
    int sign = bytes[0] & 0x80 ? -1 : 1;
    int exponent = (bytes[0] & 0x7F) - 64;
    std::uint64_t fraction = 0;
    for (int i = 1; i < 8; ++i)
        fraction = (fraction << 8) | bytes[i];
    return sign * std::ldexp(double(fraction), 4 * exponent - 56);
}

GdsLibrary read_gds(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot read " + path);

    GdsLibrary library;
    library.structures.clear();
    GdsStructure* current = nullptr;
    enum class Element { None, Boundary, Text, Other } element = Element::None;
    GdsBoundary boundary;
    GdsText text;
    bool ended = false;

    while (!ended) {
        unsigned char head[4];
        if (!in.read(reinterpret_cast<char*>(head), 4))
            throw std::runtime_error(path + ": GDS stream ends without ENDLIB");
        int length = (head[0] << 8) | head[1];
        int type = head[2];
        if (length < 4)
            throw std::runtime_error(path + ": GDS record of length " + std::to_string(length));
        std::vector<unsigned char> data(std::size_t(length - 4));
        if (!data.empty() && !in.read(reinterpret_cast<char*>(data.data()), std::streamsize(data.size())))
            throw std::runtime_error(path + ": GDS record cut short");

        switch (type) {
        case LIBNAME:
            library.name = ascii(data);
            break;
        case UNITS:
            library.user_unit = decode_real8(&data.at(0));
            library.metre_unit = decode_real8(&data.at(8));
            break;
        case BGNSTR:
            library.structures.emplace_back();
            current = &library.structures.back();
            break;
        case STRNAME:
            if (!current)
                throw std::runtime_error(path + ": STRNAME outside a structure");
            current->name = ascii(data);
            break;
        case ENDSTR:
            current = nullptr;
            break;
        case BOUNDARY:
        case BOX:
            element = Element::Boundary;
            boundary = GdsBoundary();
            break;
        case TEXT:
            element = Element::Text;
            text = GdsText();
            break;
        case PATH:
        case SREF:
        case AREF:
            element = Element::Other;
            break;
        case LAYER:
            if (element == Element::Boundary)
                boundary.layer = int16_at(data, 0);
            else if (element == Element::Text)
                text.layer = int16_at(data, 0);
            break;
        case DATATYPE:
        case BOXTYPE:
            if (element == Element::Boundary)
                boundary.datatype = int16_at(data, 0);
            break;
        case TEXTTYPE:
            if (element == Element::Text)
                text.texttype = int16_at(data, 0);
            break;
        case STRING:
            if (element == Element::Text)
                text.text = ascii(data);
            break;
        case XY:
            if (element == Element::Boundary) {
                for (std::size_t i = 0; i + 7 < data.size(); i += 8)
                    boundary.points.push_back({int32_at(data, i), int32_at(data, i + 4)});
            } else if (element == Element::Text) {
                text.x = int32_at(data, 0);
                text.y = int32_at(data, 4);
            }
            break;
        case ENDEL:
            if (current && element == Element::Boundary)
                current->boundaries.push_back(boundary);
            if (current && element == Element::Text)
                current->texts.push_back(text);
            element = Element::None;
            break;
        case ENDLIB:
            ended = true;
            break;
        default:
            break;
        }
    }
    return library;
}

void write_gds(const GdsLibrary& library, const std::string& path)
{
    Writer w(path);

    // A fixed time stamp keeps rebuilt files identical.
    const std::vector<int> stamp{2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

    w.int16s(HEADER, {600});
    w.int16s(BGNLIB, stamp);
    w.text(LIBNAME, library.name);
    w.reals(UNITS, {library.user_unit, library.metre_unit});
    for (const auto& s : library.structures) {
        w.int16s(BGNSTR, stamp);
        w.text(STRNAME, s.name);
        for (const auto& b : s.boundaries) {
            w.empty(BOUNDARY);
            w.int16s(LAYER, {b.layer});
            w.int16s(DATATYPE, {b.datatype});
            std::vector<int> xy;
            for (const auto& p : b.points) {
                xy.push_back(p.first);
                xy.push_back(p.second);
            }
            w.int32s(XY, xy);
            w.empty(ENDEL);
        }
        for (const auto& t : s.texts) {
            w.empty(TEXT);
            w.int16s(LAYER, {t.layer});
            w.int16s(TEXTTYPE, {t.texttype});
            w.int32s(XY, {t.x, t.y});
            w.text(STRING, t.text);
            w.empty(ENDEL);
        }
        w.empty(ENDSTR);
    }
    w.empty(ENDLIB);
    w.close();
}

}  // namespace cairn
