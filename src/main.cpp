#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "geom/error.hpp"
#include "place/place.hpp"
#include "route/synth.hpp"
#include "rules/rules.hpp"
#include "write/finish.hpp"
#include "write/writers.hpp"

namespace {

const char* kUsage =
    "usage: zgs CELL.cdl [--cell NAME] [--kit DIR] [--rules FILE] [--out DIR]\n"
    "           [--n-strip NM] [--p-strip NM] [--cont-cost NM] [--via-cost NM] [--report FILE]\n"
    "           [--no-compaction] [--verbose]\n"
    "Builds one cell from its CDL: OUT/gds/NAME.gds, OUT/lef/NAME.lef, OUT/pins/NAME.txt.\n"
    "--kit defaults to $PDK_ROOT/ihp-sg13g2, --out to build, --cell to the file's name.\n"
    "--report FILE writes the completion record of the cell, also when it does not route.\n"
    "--n-strip and --p-strip cap the N and P fingers; by default the template sets them.\n"
    "--no-compaction keeps the gates on site centres, as zgs drew them before compaction.\n"
    "--verbose prints the gate columns of both rows.\n";

struct Completion {
    std::string cell;
    int first_sites = 0, final_sites = 0, attempts = 0;
    long least_width = 0;
    bool first_routed = false, routed = false, compacted = false;
    std::vector<std::string> unrouted;
    double seconds = 0;

    void write(const std::string& path) const
    {
        if (path.empty())
            return;
        std::ofstream out(path);
        std::string nets;
        for (const auto& n : unrouted)
            nets += (nets.empty() ? "" : " ") + n;
        out << "cell = " << cell << "\nfirst_sites = " << first_sites << "\nfirst_routed = " << first_routed
            << "\nfinal_sites = " << final_sites << "\nrouted = " << routed << "\ncompacted = " << compacted
            << "\nleast_width_nm = " << least_width << "\nattempts = " << attempts << "\nunrouted = " << nets << "\nseconds = " << seconds << "\n";
        if (!out)
            throw zgs::ZgsError("cannot write " + path);
    }
};

long number(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || value < 0)
        throw zgs::ZgsError("option " + option + ": '" + text + "' is not a whole number");
    return value;
}

}  // namespace

int main(int argc, char** argv)
{
    namespace fs = std::filesystem;
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string cdl, cell_name, kit, rules_file, out = "build", report;
    Completion completion;
    bool verbose = false;
    zgs::PlaceOptions place_options;
    zgs::RouteOptions route_options;
    if (const char* root = std::getenv("PDK_ROOT"))
        kit = std::string(root) + "/ihp-sg13g2";

    try {
        for (size_t i = 0; i < args.size(); ++i) {
            const std::string& a = args[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= args.size())
                    throw zgs::ZgsError("option " + a + " needs a value");
                return args[++i];
            };
            if (a == "-h" || a == "--help") {
                std::cout << kUsage;
                return 0;
            } else if (a == "--cell")
                cell_name = value();
            else if (a == "--kit")
                kit = value();
            else if (a == "--rules")
                rules_file = value();
            else if (a == "--out")
                out = value();
            else if (a == "--report")
                report = value();
            else if (a == "--verbose")
                verbose = true;
            else if (a == "--no-compaction")
                place_options.compact = false;
            else if (a == "--n-strip")
                place_options.frame.n_strip = number(a, value());
            else if (a == "--p-strip")
                place_options.frame.p_strip = number(a, value());
            else if (a == "--cont-cost")
                route_options.cont_cost = number(a, value());
            else if (a == "--via-cost")
                route_options.via_cost = number(a, value());
            else if (!a.empty() && a[0] == '-')
                throw zgs::ZgsError("unknown option " + a);
            else if (cdl.empty())
                cdl = a;
            else
                throw zgs::ZgsError("one CDL file at a time, got " + cdl + " and " + a);
        }
        if (cdl.empty()) {
            std::cerr << kUsage;
            return 2;
        }
        if (kit.empty())
            throw zgs::ZgsError("no kit: give --kit DIR or set PDK_ROOT");
        if (cell_name.empty())
            cell_name = fs::path(cdl).stem().string();

        auto start = std::chrono::steady_clock::now();
        zgs::Technology tech = zgs::load_technology(kit, rules_file);
        auto subckts = zgs::read_cdl(cdl);
        const zgs::Subckt& cell = zgs::find_subckt(subckts, cell_name);

        zgs::Synthesis synthesis = zgs::place_and_route(cell, tech, place_options, route_options, &std::cerr, verbose);
        const zgs::PlacedCell& placed = synthesis.placed;
        const zgs::RouteResult& routed = synthesis.routed;
        int first_width = synthesis.first_sites;
        completion.first_routed = synthesis.first_routed;
        completion.final_sites = static_cast<int>(placed.width / placed.frame.site);
        completion.cell = cell_name;
        completion.first_sites = first_width;
        completion.routed = routed.complete;
        completion.compacted = placed.compacted;
        completion.least_width = static_cast<long>(placed.least_width);
        completion.attempts = synthesis.attempts;
        completion.unrouted = routed.unrouted;
        completion.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (!routed.complete) {
            completion.write(report);
            std::string nets;
            for (const auto& n : routed.unrouted)
                nets += " " + n;
            throw zgs::ZgsError(cell_name + ": not routed in " + std::to_string(synthesis.attempts) +
                                " attempts from " + std::to_string(first_width) + " sites; unrouted nets:" + nets);
        }

        const zgs::CellLayout& layout = synthesis.layout;
        for (const char* sub : {"gds", "lef", "pins"})
            fs::create_directories(fs::path(out) / sub);
        zgs::write_gds(layout, tech.layers, (fs::path(out) / "gds" / (cell_name + ".gds")).string());
        zgs::write_lef(layout, tech.cell, (fs::path(out) / "lef" / (cell_name + ".lef")).string());
        zgs::write_pin_report(layout, (fs::path(out) / "pins" / (cell_name + ".txt")).string());
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        completion.seconds = seconds;
        completion.write(report);
        std::cerr << "zgs: " << cell_name << ": " << layout.width / 1000.0 << " x " << layout.height / 1000.0
                  << " um, " << (placed.compacted ? "compacted, " : "site-centred, ")
                  << (placed.extra_sites ? "widened by " + std::to_string(placed.extra_sites) + " site(s), " : "")
                  << "written in " << seconds << " s\n";
    } catch (const zgs::ZgsError& e) {
        std::cerr << "zgs: error: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
