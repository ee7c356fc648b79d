// GDS reader and writer tests

#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <vector>

#include "gds.hpp"
#include "support.hpp"

using namespace cairn;

BOOST_AUTO_TEST_SUITE(gds)

BOOST_AUTO_TEST_CASE(real8_round_trip)
{
    for (double v : {1e-3, 1e-9, 0.0, -2.5, 1.0, 16.0, 0.0625}) {
        unsigned char bytes[8];
        encode_real8(v, bytes);
        BOOST_TEST(decode_real8(bytes) == v, boost::test_tools::tolerance(1e-15));
    }
}

BOOST_AUTO_TEST_CASE(real8_exact_bytes)
{
    // The first byte is the sign bit and the exponent of 16 plus 64, the other seven a 56-bit
    // fraction f with 1/16 <= f < 1. Worked for 1e-3, which is 0.256 x 16^-2:
    //   exponent byte   64 - 2 = 62 = 0x3E
    //   nearest double  0x10624DD2F1A9FC x 2^-62
    //   fraction        that x 16^2 x 2^56 = 0x10624DD2F1A9FC x 4 = 0x4189374BC6A7F0
    // 1.0, 1/16 and 16 have a fraction of exactly 1/16, the bound of the normalising loop.
    struct Case {
        double value;
        std::vector<int> bytes;
    };
    const std::vector<Case> cases{
        {0.0, {0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {-0.0, {0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {1.0, {0x41, 0x10, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {0.0625, {0x40, 0x10, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {16.0, {0x42, 0x10, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {2.5, {0x41, 0x28, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {-2.5, {0xC1, 0x28, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}},
        {1e-3, {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0}},
        {1e-9, {0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}},
    };

    // Encoding, then decoding the expected bytes
    for (const auto& c : cases) {
        BOOST_TEST_CONTEXT("value " << c.value)
        {
            unsigned char bytes[8];
            encode_real8(c.value, bytes);
            std::vector<int> encoded(bytes, bytes + 8);
            BOOST_TEST(encoded == c.bytes, boost::test_tools::per_element());

            unsigned char expected[8];
            std::copy(c.bytes.begin(), c.bytes.end(), expected);
            BOOST_TEST(decode_real8(expected) == c.value);
        }
    }
}

BOOST_AUTO_TEST_CASE(reads_the_usual_units)
{
    // Many GDS files carry the units one fraction step away from the exact doubles written above,
    // 0x...A7EF for 1e-3 and 0x...5A53 for 1e-9. Their 55 significant bits round to the same doubles.
    const unsigned char user_unit[8] = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xEF};
    const unsigned char metre_unit[8] = {0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x53};
    BOOST_TEST(decode_real8(user_unit) == 1e-3);
    BOOST_TEST(decode_real8(metre_unit) == 1e-9);
}

BOOST_AUTO_TEST_CASE(writes_and_reads_back)
{
    GdsLibrary library;
    library.name = "case";
    GdsStructure s;
    s.name = "top";
    GdsBoundary b;
    b.layer = 8;
    b.datatype = 2;
    b.points = {{0, -220}, {0, 220}, {4320, 220}, {4320, -220}, {0, -220}};
    s.boundaries.push_back(b);
    s.texts.push_back({8, 25, 2160, 0, "VSS"});
    library.structures.push_back(s);

    std::string path = cairn_test::scratch("gds") + "/case.gds";
    write_gds(library, path);
    GdsLibrary back = read_gds(path);
    const GdsStructure* top = back.find("top");
    BOOST_REQUIRE(top);
    BOOST_TEST(back.user_unit == 1e-3, boost::test_tools::tolerance(1e-12));
    BOOST_REQUIRE(top->boundaries.size() == 1u);
    BOOST_TEST(top->boundaries[0].layer == 8);
    BOOST_TEST(top->boundaries[0].datatype == 2);
    BOOST_TEST((top->boundaries[0].bounding_box() == Rect{0, -220, 4320, 220}));
    BOOST_REQUIRE(top->texts.size() == 1u);
    BOOST_TEST(top->texts[0].text == "VSS");
    BOOST_TEST(top->texts[0].texttype == 25);
}

BOOST_AUTO_TEST_CASE(writes_the_units_record)
{
    std::string path = cairn_test::scratch("gds_units") + "/units.gds";
    write_gds(GdsLibrary(), path);
    std::ifstream in(path, std::ios::binary);
    std::vector<unsigned char> file((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    // Records in order, each a two-byte length, a type and a data type
    std::vector<int> units;
    std::size_t offset = 0;
    while (offset + 4 <= file.size()) {
        std::size_t length = std::size_t(file[offset] << 8 | file[offset + 1]);
        BOOST_REQUIRE(length >= 4u);
        BOOST_REQUIRE(offset + length <= file.size());
        if (file[offset + 2] == 0x03 && file[offset + 3] == 0x05)
            units.assign(file.begin() + std::ptrdiff_t(offset + 4), file.begin() + std::ptrdiff_t(offset + length));
        offset += length;
    }
    BOOST_TEST(offset == file.size());

    const std::vector<int> expected{0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                                    0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54};
    BOOST_TEST(units == expected, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(fails_on_a_cut_or_missing_file)
{
    std::string folder = cairn_test::scratch("gds_cut");
    GdsLibrary library;
    library.structures.push_back({"top", {}, {}});
    write_gds(library, folder + "/whole.gds");

    std::ifstream in(folder + "/whole.gds", std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::ofstream(folder + "/cut.gds", std::ios::binary) << bytes.substr(0, bytes.size() - 6);

    BOOST_CHECK_THROW(read_gds(folder + "/cut.gds"), std::runtime_error);
    BOOST_CHECK_THROW(read_gds(folder + "/missing.gds"), std::runtime_error);
}

BOOST_AUTO_TEST_SUITE_END()
