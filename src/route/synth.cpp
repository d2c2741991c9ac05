#include "route/synth.hpp"

#include "geom/error.hpp"

namespace zgs {

namespace {

const char* landing_name(Landings landings)
{
    switch (landings) {
    case Landings::FirstRound: return "landings probed once";
    case Landings::HeldProbe: return "landings held as probed";
    case Landings::Probes: return "landings probed until complete";
    case Landings::OneSided: return "landings probed until complete, held to one side";
    }
    return "";
}

void log_rows(const PlacedCell& placed, std::ostream& log)
{
    for (auto type : {MosType::N, MosType::P}) {
        log << "zgs: " << (type == MosType::N ? "N" : "P") << " row:";
        for (const auto& g : placed.gates)
            if (g.finger.type == type)
                log << " " << g.column << "@" << g.x << ":" << g.finger.left << "|" << g.finger.gate << "|" << g.finger.right;
        log << "\n";
    }
}

// A routed attempt is finished and tested against the router's spacing; a failure there makes it
// a miss, so that the next attempt is tried.
void finish(Synthesis& result, const Subckt& cell, const Technology& tech, std::ostream* log)
{
    try {
        result.layout = finish_cell(result.placed, result.routed, cell, tech);
        auto conflicts = spacing_conflicts(result.layout.shapes, result.routed.reserved, tech.rules);
        if (!conflicts.empty())
            throw ZgsError("finished shapes break the router's spacing (" + std::to_string(conflicts.size()) +
                           "), first " + conflicts.front());
    } catch (const ZgsError& e) {
        result.routed.complete = false;
        result.routed.unrouted = {"(finish)"};
        if (log)
            *log << "zgs: " << cell.name << ": " << e.what() << "\n";
    }
}

void log_attempt(const Synthesis& result, const Subckt& cell, bool compact, int variant, Landings landings,
                 std::ostream& log)
{
    const PlacedCell& placed = result.placed;
    log << "zgs: " << cell.name << ": attempt " << result.attempts << ", " << (compact ? "compacted" : "site-centred")
        << " placement " << variant + 1 << " of " << placed.variants << ", " << placed.width / placed.frame.site
        << " sites, " << landing_name(landings) << ", " << (result.routed.complete ? "routed" : "unrouted") << " after "
        << result.routed.rounds_used << " round(s)";
    if (!result.routed.complete) {
        log << ", unrouted:";
        for (const auto& net : result.routed.unrouted)
            log << " " << net;
    }
    log << "\n";
}

bool attempts_spent(Synthesis& result, const SynthesisLimits& limits)
{
    if (result.attempts < limits.attempts)
        return false;
    result.stopped = "the limit of " + std::to_string(limits.attempts) + " attempts";
    return true;
}

// One placement under each landing strategy in turn, until one routes or a limit is reached.
void route_placement(Synthesis& result, const Subckt& cell, const Technology& tech, RouteOptions route_options,
                     const SynthesisLimits& limits, SearchBudget& budget, bool compact, int variant, std::ostream* log)
{
    const Landings strategies[] = {Landings::FirstRound, Landings::HeldProbe, Landings::Probes, Landings::OneSided};
    for (Landings landings : strategies) {
        if (attempts_spent(result, limits))
            return;
        route_options.landings = landings;
        result.routed = route_cell(result.placed, cell, tech, route_options, &budget);
        if (result.routed.complete)
            finish(result, cell, tech, log);
        ++result.attempts;
        result.search_steps = budget.used;
        if (log)
            log_attempt(result, cell, compact, variant, landings, *log);
        if (result.routed.complete)
            return;
        if (budget.spent()) {
            result.stopped = "the limit of " + std::to_string(limits.search_steps) + " search steps";
            return;
        }
    }
}

}  // namespace

int count_fingers(const Subckt& cell, const Technology& tech, const TemplateOptions& options)
{
    Frame frame = make_frame(tech, options);
    int fingers = 0;
    for (const Device& d : cell.devices)
        fingers += static_cast<int>(split_fingers(d, frame).size());
    return fingers;
}

Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          RouteOptions route_options, const SynthesisLimits& limits, std::ostream* log, bool verbose)
{
    int fingers = count_fingers(cell, tech, place_options.frame);
    if (fingers > limits.fingers)
        throw ZgsError(cell.name + ": " + std::to_string(fingers) + " fingers, more than the " +
                       std::to_string(limits.fingers) + " that zgs places in one cell");
    const int tries_per_width = 8, widenings = 4;
    Synthesis result;
    SearchBudget budget{limits.search_steps, 0};
    bool first = true;
    // the compacted columns first, then the gates on site centres
    std::vector<bool> modes = place_options.compact ? std::vector<bool>{true, false} : std::vector<bool>{false};
    for (bool compact : modes) {
        place_options.compact = compact;
        for (int extra = 0; extra <= widenings; ++extra) {
            for (int variant = 0; variant < tries_per_width; ++variant) {
                // the record keeps the placement of the last attempt
                if (attempts_spent(result, limits))
                    return result;
                place_options.extra_sites = extra;
                place_options.variant = variant;
                result.placed = place_cell(cell, tech, place_options);
                if (log && verbose)
                    log_rows(result.placed, *log);
                route_placement(result, cell, tech, route_options, limits, budget, compact, variant, log);
                if (first) {
                    result.first_sites = static_cast<int>(result.placed.width / result.placed.frame.site);
                    result.first_routed = result.routed.complete;
                    first = false;
                }
                if (result.routed.complete || !result.stopped.empty())
                    return result;
                if (variant + 1 >= result.placed.variants)
                    break;
            }
        }
    }
    result.stopped = "every placement tried";
    return result;
}

}  // namespace zgs
