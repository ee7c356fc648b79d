// GDS reader and writer tests

#include <boost/test/unit_test.hpp>

#include <fstream>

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

    // 1.0 is 0x41 0x10 00..., as the GDSII manual gives it
    unsigned char one[8];
    encode_real8(1.0, one);
    BOOST_TEST(int(one[0]) == 0x41);
    BOOST_TEST(int(one[1]) == 0x10);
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
