// cairn command line

#include <iostream>
#include <string>
#include <vector>

#include "commands.hpp"

int main(int argc, char** argv)
{
    return cairn::run_cairn(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
