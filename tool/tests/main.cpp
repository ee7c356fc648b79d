// cairn unit tests

#define BOOST_TEST_MODULE cairn
#include <boost/test/included/unit_test.hpp>

#include <filesystem>
#include <unistd.h>

#include "support.hpp"

namespace cairn_test {

const cairn::Kit& kit()
{
    static cairn::Kit loaded = cairn::load_kit(cairn::default_kit_root());
    return loaded;
}

std::string case_path(const std::string& name)
{
    return std::string(CAIRN_ROOT) + "/tests/cases/" + name;
}

std::string root_path(const std::string& name)
{
    return std::string(CAIRN_ROOT) + "/" + name;
}

std::string scratch(const std::string& name)
{
    auto path = std::filesystem::temp_directory_path() / ("cairn_tests_" + std::to_string(::getpid())) / name;
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path);
    return path.string();
}

}  // namespace cairn_test
