// cairn command line

#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds.hpp"
#include "grid.hpp"
#include "kit.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "route.hpp"
#include "stick.hpp"

using namespace cairn;

namespace {

const char* usage =
    "usage:\n"
    "  cairn place STICK.sym -o CELL.grid [--kit DIR]\n"
    "  cairn route CELL.grid --layers Metal1,Metal2 -o CELL.gds --lef CELL.lef [--passes N] [--kit DIR]\n"
    "  cairn site -o SITE.lef [--kit DIR]\n"
    "DIR is the ihp-sg13g2 folder of the kit; the default is $PDK_ROOT/ihp-sg13g2.\n";

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv, const std::vector<std::string>& known)
{
    Arguments args;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("-", 0) == 0) {
            bool ok = false;
            for (const auto& k : known)
                ok = ok || k == word;
            if (!ok || i + 1 >= argc)
                throw std::runtime_error("unknown option or missing value: " + word);
            args.options[word] = argv[++i];
        } else {
            args.positional.push_back(word);
        }
    }
    return args;
}

std::string required(const Arguments& args, const std::string& option)
{
    auto it = args.options.find(option);
    if (it == args.options.end())
        throw std::runtime_error("missing " + option);
    return it->second;
}

Kit kit_for(const Arguments& args)
{
    auto it = args.options.find("--kit");
    return load_kit(it != args.options.end() ? it->second : default_kit_root());
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

int place_command(int argc, char** argv)
{
    Arguments args = parse(argc, argv, {"-o", "--kit"});
    if (args.positional.size() != 1)
        throw std::runtime_error("place takes one stick description");
    Kit kit = kit_for(args);
    Stick stick = read_stick(args.positional[0]);
    GridCell grid = place(stick, kit);
    write_grid(grid, required(args, "-o"), args.positional[0]);
    std::cout << "placed " << grid.cell << ": " << stick.sites << " sites, " << grid.nets.size()
              << " signal nets, " << grid.pins.size() << " pins\n";
    return 0;
}

int route_command(int argc, char** argv)
{
    Arguments args = parse(argc, argv, {"-o", "--lef", "--layers", "--passes", "--kit"});
    if (args.positional.size() != 1)
        throw std::runtime_error("route takes one grid");
    if (required(args, "--layers") != "Metal1,Metal2")
        throw std::runtime_error("the router routes on Metal1,Metal2 only");
    int passes = 60;
    if (args.options.count("--passes"))
        passes = std::stoi(args.options["--passes"]);
    Kit kit = kit_for(args);
    WireRules rules = WireRules::from_kit(kit);
    GridCell grid = read_grid(args.positional[0]);
    RouteResult result = route(grid, rules, passes);
    if (!result.routed) {
        std::cerr << "cairn route: " << grid.cell << ": unrouted after " << result.passes << " passes:";
        for (const auto& n : result.unrouted)
            std::cerr << " " << n;
        std::cerr << "\n";
        return 1;
    }
    CellLayout layout = assemble(grid, result, rules);
    write_gds(to_gds(layout, kit), required(args, "-o"));
    write_text(required(args, "--lef"), lef_macro(layout));
    std::cout << "routed " << grid.cell << " in " << result.passes << " passes\n";
    return 0;
}

int site_command(int argc, char** argv)
{
    Arguments args = parse(argc, argv, {"-o", "--kit"});
    if (!args.positional.empty())
        throw std::runtime_error("site takes no file");
    write_text(required(args, "-o"), lef_site(kit_for(args)));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "place")
            return place_command(argc, argv);
        if (command == "route")
            return route_command(argc, argv);
        if (command == "site")
            return site_command(argc, argv);
    } catch (const std::exception& e) {
        std::cerr << "cairn " << command << ": " << e.what() << "\n";
        return 1;
    }
    std::cerr << usage;
    return 2;
}
