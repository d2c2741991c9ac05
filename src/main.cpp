#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <new>
#include <sstream>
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

namespace fs = std::filesystem;

const char* kUsage =
    "usage: zgs CELL.cdl [--cell NAME] [--kit DIR] [--rules FILE] [--out DIR]\n"
    "           [--n-strip NM] [--p-strip NM] [--cont-cost NM] [--via-cost NM] [--report FILE]\n"
    "           [--attempts N] [--search-steps N] [--fingers N] [--no-compaction] [--verbose]\n"
    "Builds one cell from its CDL: OUT/gds/NAME.gds, OUT/lef/NAME.lef, OUT/pins/NAME.txt.\n"
    "--kit defaults to $PDK_ROOT/ihp-sg13g2, --out to build, --cell to the file's name.\n"
    "--report FILE writes the completion record of the cell, also when it does not route.\n"
    "--n-strip and --p-strip cap the N and P fingers; by default the template sets them.\n"
    "--attempts, --search-steps and --fingers bound the work on a cell by count (defaults 240,\n"
    "12000000 and 256); a cell that reaches a bound is a miss with its unrouted nets named.\n"
    "--no-compaction keeps the gates on site centres, as zgs drew them before compaction.\n"
    "--verbose prints the gate columns of both rows.\n";

struct Options {
    std::string cdl, cell, kit, rules, out = "build", report;
    bool verbose = false, help = false;
    zgs::PlaceOptions place;
    zgs::RouteOptions route;
    zgs::SynthesisLimits limits;
};

struct Completion {
    std::string cell;
    int first_sites = 0, final_sites = 0, attempts = 0;
    long least_width = 0;
    long long search_steps = 0;
    bool first_routed = false, routed = false, compacted = false;
    std::vector<std::string> unrouted;
    double seconds = 0;

    std::string text() const
    {
        std::ostringstream out;
        std::string nets;
        for (const auto& n : unrouted)
            nets += (nets.empty() ? "" : " ") + n;
        out << "cell = " << cell << "\nfirst_sites = " << first_sites << "\nfirst_routed = " << first_routed
            << "\nfinal_sites = " << final_sites << "\nrouted = " << routed << "\ncompacted = " << compacted
            << "\nleast_width_nm = " << least_width << "\nattempts = " << attempts << "\nsearch_steps = " << search_steps
            << "\nunrouted = " << nets << "\nseconds = " << seconds << "\n";
        return out.str();
    }
};

long long number(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    errno = 0;
    long long value = std::strtoll(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || value < 0 || errno == ERANGE)
        throw zgs::ZgsError("option " + option + ": '" + text + "' is not a whole number");
    return value;
}

int positive(const std::string& option, const std::string& text)
{
    long long value = number(option, text);
    if (value < 1 || value > 1000000)
        throw zgs::ZgsError("option " + option + ": '" + text + "' is not between 1 and 1000000");
    return static_cast<int>(value);
}

Options parse_options(const std::vector<std::string>& args)
{
    Options o;
    if (const char* root = std::getenv("PDK_ROOT"))
        o.kit = std::string(root) + "/ihp-sg13g2";
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& a = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size())
                throw zgs::ZgsError("option " + a + " needs a value");
            return args[++i];
        };
        if (a == "-h" || a == "--help")
            o.help = true;
        else if (a == "--cell")
            o.cell = value();
        else if (a == "--kit")
            o.kit = value();
        else if (a == "--rules")
            o.rules = value();
        else if (a == "--out")
            o.out = value();
        else if (a == "--report")
            o.report = value();
        else if (a == "--verbose")
            o.verbose = true;
        else if (a == "--no-compaction")
            o.place.compact = false;
        else if (a == "--n-strip")
            o.place.frame.n_strip = number(a, value());
        else if (a == "--p-strip")
            o.place.frame.p_strip = number(a, value());
        else if (a == "--cont-cost")
            o.route.cont_cost = number(a, value());
        else if (a == "--via-cost")
            o.route.via_cost = number(a, value());
        else if (a == "--attempts")
            o.limits.attempts = positive(a, value());
        else if (a == "--search-steps")
            o.limits.search_steps = number(a, value());
        else if (a == "--fingers")
            o.limits.fingers = positive(a, value());
        else if (!a.empty() && a[0] == '-')
            throw zgs::ZgsError("unknown option " + a);
        else if (o.cdl.empty())
            o.cdl = a;
        else
            throw zgs::ZgsError("one CDL file at a time, got " + o.cdl + " and " + a);
    }
    return o;
}

// The output folders are made before any work, so that a folder that cannot be made stops the
// run at once and not after placement and routing.
void make_folders(const std::string& out)
{
    for (const char* sub : {"gds", "lef", "pins"}) {
        fs::path folder = fs::path(out) / sub;
        std::error_code error;
        fs::create_directories(folder, error);
        if (error)
            throw zgs::ZgsError("cannot make the output folder " + folder.string() + ": " + error.message());
        if (!fs::is_directory(folder, error))
            throw zgs::ZgsError("cannot make the output folder " + folder.string() + ": a file of that name is in the way");
    }
}

// All three views and the report are rendered first and written together, so a failure leaves
// none of them.
void write_views(const zgs::CellLayout& layout, const zgs::Technology& tech, const Options& o,
                 const Completion& completion)
{
    fs::path out(o.out);
    std::vector<std::pair<std::string, std::string>> files = {
        {(out / "gds" / (o.cell + ".gds")).string(), zgs::gds_stream(layout, tech.layers)},
        {(out / "lef" / (o.cell + ".lef")).string(), zgs::lef_text(layout, tech.cell)},
        {(out / "pins" / (o.cell + ".txt")).string(), zgs::pin_report_text(layout)},
    };
    if (!o.report.empty())
        files.push_back({o.report, completion.text()});
    zgs::write_files(files);
}

Completion completion_of(const Options& o, const zgs::Synthesis& synthesis)
{
    const zgs::PlacedCell& placed = synthesis.placed;
    Completion c;
    c.cell = o.cell;
    c.first_sites = synthesis.first_sites;
    c.first_routed = synthesis.first_routed;
    c.final_sites = static_cast<int>(placed.width / placed.frame.site);
    c.routed = synthesis.routed.complete;
    c.compacted = placed.compacted;
    c.least_width = static_cast<long>(placed.least_width);
    c.attempts = synthesis.attempts;
    c.search_steps = synthesis.search_steps;
    c.unrouted = synthesis.routed.unrouted;
    return c;
}

void build(Options& o)
{
    if (o.kit.empty())
        throw zgs::ZgsError("no kit: give --kit DIR or set PDK_ROOT");
    if (o.cell.empty())
        o.cell = fs::path(o.cdl).stem().string();

    auto start = std::chrono::steady_clock::now();
    auto elapsed = [&]() { return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(); };
    zgs::Technology tech = zgs::load_technology(o.kit, o.rules);
    auto subckts = zgs::read_cdl(o.cdl);
    const zgs::Subckt& cell = zgs::find_subckt(subckts, o.cell);
    zgs::check_connections(cell);
    make_folders(o.out);

    zgs::Synthesis synthesis = zgs::place_and_route(cell, tech, o.place, o.route, o.limits, &std::cerr, o.verbose);
    Completion completion = completion_of(o, synthesis);
    if (!synthesis.routed.complete) {
        completion.seconds = elapsed();
        if (!o.report.empty())
            zgs::write_files({{o.report, completion.text()}});
        std::string nets;
        for (const auto& n : synthesis.routed.unrouted)
            nets += " " + n;
        throw zgs::ZgsError(o.cell + ": not routed in " + std::to_string(synthesis.attempts) + " attempts from " +
                            std::to_string(synthesis.first_sites) + " sites, stopped at " + synthesis.stopped +
                            "; unrouted nets:" + nets);
    }

    completion.seconds = elapsed();
    write_views(synthesis.layout, tech, o, completion);
    const zgs::PlacedCell& placed = synthesis.placed;
    std::cerr << "zgs: " << o.cell << ": " << synthesis.layout.width / 1000.0 << " x "
              << synthesis.layout.height / 1000.0 << " um, " << (placed.compacted ? "compacted, " : "site-centred, ")
              << (placed.extra_sites ? "widened by " + std::to_string(placed.extra_sites) + " site(s), " : "")
              << "written in " << completion.seconds << " s\n";
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options = parse_options({argv + 1, argv + argc});
        if (options.help) {
            std::cout << kUsage;
            return 0;
        }
        if (options.cdl.empty()) {
            std::cerr << kUsage;
            return 2;
        }
        build(options);
    } catch (const zgs::ZgsError& e) {
        std::cerr << "zgs: error: " << e.what() << "\n";
        return 1;
    } catch (const std::bad_alloc&) {
        std::cerr << "zgs: error: out of memory\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "zgs: error: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
