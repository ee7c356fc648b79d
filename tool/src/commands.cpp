// cairn commands

#include "commands.hpp"

#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <unistd.h>

#include "gds.hpp"
#include "grid.hpp"
#include "kit.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "route.hpp"
#include "stick.hpp"
#include "template.hpp"
#include "trails.hpp"

namespace cairn {

namespace {

const char* usage =
    "usage:\n"
    "  cairn place STICK.sym -o CELL.grid [--kit DIR]\n"
    "  cairn trails STICK.sym [--limit N]\n"
    "  cairn route CELL.grid --layers Metal1,Metal2 -o CELL.gds [--lef CELL.lef] [--passes N] [--kit DIR]\n"
    "  cairn site -o SITE.lef [--kit DIR]\n"
    "  cairn template [--kit DIR]\n"
    "DIR is the ihp-sg13g2 folder of the kit; the default is $PDK_ROOT/ihp-sg13g2.\n"
    "Without --lef, route writes the LEF beside the GDS.\n"
    "trails prints the Euler trails of each row with a devices line, at most N per group (1000 without --limit).\n";

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
};

Arguments parse(const std::vector<std::string>& words, const std::vector<std::string>& known)
{
    Arguments args;
    for (std::size_t i = 1; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("-", 0) == 0) {
            bool ok = false;
            for (const auto& k : known)
                ok = ok || k == word;
            if (!ok || i + 1 >= words.size())
                throw std::runtime_error("unknown option or missing value: " + word);
            args.options[word] = words[++i];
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

// The output files of one command. Each is written under a temporary name in its own
// folder, and all are renamed into place together; whatever is not renamed is removed.
class Outputs {
public:
    Outputs() = default;
    Outputs(const Outputs&) = delete;
    Outputs& operator=(const Outputs&) = delete;

    ~Outputs()
    {
        for (const auto& file : files_) {
            std::error_code ignored;
            std::filesystem::remove(file.temporary, ignored);
        }
    }

    // Claims a destination, creating its temporary file, and returns the file's index
    std::size_t add(const std::string& destination)
    {
        std::error_code code;
        if (std::filesystem::is_directory(destination, code))
            throw std::runtime_error("cannot write " + destination + ": it is a folder");
        std::filesystem::path path(destination);
        std::string name = "." + path.filename().string() + ".cairn-" + std::to_string(::getpid()) + "-" +
                           std::to_string(files_.size());
        std::string temporary = (path.parent_path() / name).string();
        int descriptor = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL, 0666);
        if (descriptor < 0)
            throw std::runtime_error("cannot write " + destination + ": " + std::strerror(errno));
        ::close(descriptor);
        files_.push_back({temporary, destination});
        return files_.size() - 1;
    }

    // Writes a claimed file through a writer that takes a path
    void write(std::size_t index, const std::function<void(const std::string&)>& writer)
    {
        const File& file = files_.at(index);
        try {
            writer(file.temporary);
        } catch (const std::exception& e) {
            throw std::runtime_error("cannot write " + file.destination + ": " + e.what());
        }
    }

    void write_text(std::size_t index, const std::string& text)
    {
        write(index, [&](const std::string& path) {
            std::ofstream out(path);
            out << text;
            out.close();
            if (!out)
                throw std::runtime_error(errno ? std::strerror(errno) : "the write failed");
        });
    }

    // Renames every file into place
    void commit()
    {
        for (const auto& file : files_) {
            std::error_code code;
            std::filesystem::rename(file.temporary, file.destination, code);
            if (code)
                throw std::runtime_error("cannot write " + file.destination + ": " + code.message());
        }
    }

private:
    struct File {
        std::string temporary;
        std::string destination;
    };
    std::vector<File> files_;
};

std::string columns_text(const std::vector<StickColumn>& columns)
{
    std::string text;
    for (const auto& column : columns)
        text += " " + column_text(column);
    return text;
}

int place_command(const std::vector<std::string>& words, std::ostream& out)
{
    Arguments args = parse(words, {"-o", "--kit"});
    if (args.positional.size() != 1)
        throw std::runtime_error("place takes one stick description");
    Outputs outputs;
    std::size_t grid_file = outputs.add(required(args, "-o"));

    Kit kit = kit_for(args);
    Stick stick = read_stick(args.positional[0]);
    Placement placement = place_stick(stick, kit);
    const GridCell& grid = placement.grid;

    outputs.write(grid_file, [&](const std::string& path) { write_grid(grid, path, args.positional[0]); });
    outputs.commit();
    for (const auto& order : placement.orders) {
        const std::string row = std::string("place: row ") + row_names[order.row];
        for (const auto& note : order.stopped)
            out << row << ": " << note << "\n";
        out << row << ": trail " << order.trail << " of " << order.trails << " from column " << order.start << ":"
            << columns_text(order.columns) << "\n";
    }
    out << "placed " << grid.cell << ": " << stick.sites << " sites, " << grid.nets.size() << " signal nets, "
        << grid.pins.size() << " pins\n";
    return 0;
}

// One line per trail of each row with a devices line. A search reads these lines, so notes go to err.
int trails_command(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    Arguments args = parse(words, {"--limit"});
    if (args.positional.size() != 1)
        throw std::runtime_error("trails takes one stick description");
    std::size_t limit = default_trail_limit;
    if (args.options.count("--limit")) {
        const std::string& text = args.options["--limit"];
        std::size_t used = 0;
        long value = 0;
        try {
            value = std::stol(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || value < 1)
            throw std::runtime_error("--limit takes a whole number above 0, not '" + text + "'");
        limit = std::size_t(value);
    }

    Stick stick = read_stick(args.positional[0]);
    for (int r = 0; r < 4; ++r) {
        if (!stick.rows[r].devices_line)
            continue;
        std::vector<GroupTrails> groups = row_trails(stick, r, limit);
        for (std::size_t g = 0; g < groups.size(); ++g)
            if (!groups[g].stopped.empty())
                err << "cairn trails: row " << row_names[r]
                    << (groups.size() > 1 ? " group " + std::to_string(g + 1) : std::string()) << ": "
                    << groups[g].stopped << "\n";
        std::size_t count = row_trail_count(groups);
        for (std::size_t i = 0; i < count; ++i)
            out << "trail " << row_names[r] << " " << i << columns_text(row_trail(groups, i)) << "\n";
    }
    return 0;
}

int route_command(const std::vector<std::string>& words, std::ostream& out, std::ostream& err)
{
    Arguments args = parse(words, {"-o", "--lef", "--layers", "--passes", "--kit"});
    if (args.positional.size() != 1)
        throw std::runtime_error("route takes one grid");
    if (required(args, "--layers") != "Metal1,Metal2")
        throw std::runtime_error("the router routes on Metal1,Metal2 only");
    int passes = 60;
    if (args.options.count("--passes")) {
        const std::string& text = args.options["--passes"];
        std::size_t used = 0;
        try {
            passes = std::stoi(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || passes < 1)
            throw std::runtime_error("--passes takes a whole number above 0, not '" + text + "'");
    }

    // Outputs: the LEF goes beside the GDS unless --lef names it
    const std::string gds_path = required(args, "-o");
    std::string lef_path = std::filesystem::path(gds_path).replace_extension(".lef").string();
    if (args.options.count("--lef"))
        lef_path = args.options["--lef"];
    if (lef_path == gds_path)
        throw std::runtime_error("the GDS and the LEF would both be " + gds_path);
    Outputs outputs;
    std::size_t gds_file = outputs.add(gds_path);
    std::size_t lef_file = outputs.add(lef_path);

    Kit kit = kit_for(args);
    WireRules rules = WireRules::from_kit(kit);
    GridCell grid = read_grid(args.positional[0]);
    RouteResult result = route(grid, rules, passes);
    if (!result.routed) {
        err << "cairn route: " << grid.cell << ": unrouted after " << result.passes << " passes:";
        for (const auto& n : result.unrouted)
            err << " " << n;
        err << "\n";
        return 1;
    }

    CellLayout layout = assemble(grid, result, rules);
    GdsLibrary library = to_gds(layout, kit);
    std::string lef = lef_macro(layout);
    outputs.write(gds_file, [&](const std::string& path) { write_gds(library, path); });
    outputs.write_text(lef_file, lef);
    outputs.commit();
    out << "routed " << grid.cell << " in " << result.passes << " passes\n";
    return 0;
}

int site_command(const std::vector<std::string>& words)
{
    Arguments args = parse(words, {"-o", "--kit"});
    if (!args.positional.empty())
        throw std::runtime_error("site takes no file");
    Outputs outputs;
    std::size_t site_file = outputs.add(required(args, "-o"));
    outputs.write_text(site_file, lef_site(kit_for(args)));
    outputs.commit();
    return 0;
}

int template_command(const std::vector<std::string>& words, std::ostream& out)
{
    Arguments args = parse(words, {"--kit"});
    if (!args.positional.empty())
        throw std::runtime_error("template takes no file");
    out << template_table(make_template(kit_for(args)));
    return 0;
}

}  // namespace

int run_cairn(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }
    const std::string& command = args[0];
    try {
        if (command == "place")
            return place_command(args, out);
        if (command == "trails")
            return trails_command(args, out, err);
        if (command == "route")
            return route_command(args, out, err);
        if (command == "site")
            return site_command(args);
        if (command == "template")
            return template_command(args, out);
    } catch (const std::exception& e) {
        err << "cairn " << command << ": " << e.what() << "\n";
        return 1;
    }
    err << usage;
    return 2;
}

}  // namespace cairn
