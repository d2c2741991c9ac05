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
    }
    return "";
}

}  // namespace

Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          RouteOptions route_options, std::ostream* log, bool verbose)
{
    const int tries_per_width = 8, widenings = 4;
    const Landings strategies[] = {Landings::FirstRound, Landings::HeldProbe, Landings::Probes};
    Synthesis result;
    bool first = true;
    // the compacted columns first, then the gates on site centres
    std::vector<bool> modes = place_options.compact ? std::vector<bool>{true, false} : std::vector<bool>{false};
    for (bool compact : modes) {
        place_options.compact = compact;
        for (int extra = 0; extra <= widenings && !result.routed.complete; ++extra) {
            for (int variant = 0; variant < tries_per_width && !result.routed.complete; ++variant) {
                place_options.extra_sites = extra;
                place_options.variant = variant;
                result.placed = place_cell(cell, tech, place_options);
                const PlacedCell& placed = result.placed;
                int sites = static_cast<int>(placed.width / placed.frame.site);
                if (log && verbose)
                    for (auto type : {MosType::N, MosType::P}) {
                        *log << "zgs: " << (type == MosType::N ? "N" : "P") << " row:";
                        for (const auto& g : placed.gates)
                            if (g.finger.type == type)
                                *log << " " << g.column << "@" << g.x << ":" << g.finger.left << "|" << g.finger.gate
                                     << "|" << g.finger.right;
                        *log << "\n";
                    }
                for (Landings landings : strategies) {
                    route_options.landings = landings;
                    result.routed = route_cell(placed, cell, tech, route_options);
                    if (result.routed.complete) {
                        try {
                            result.layout = finish_cell(placed, result.routed, cell, tech);
                            auto conflicts = spacing_conflicts(result.layout.shapes, result.routed.reserved, tech.rules);
                            if (!conflicts.empty())
                                throw ZgsError("finished shapes break the router's spacing (" +
                                               std::to_string(conflicts.size()) + "), first " + conflicts.front());
                        } catch (const ZgsError& e) {
                            result.routed.complete = false;
                            result.routed.unrouted = {"(finish)"};
                            if (log)
                                *log << "zgs: " << cell.name << ": " << e.what() << "\n";
                        }
                    }
                    ++result.attempts;
                    if (log) {
                        *log << "zgs: " << cell.name << ": " << (compact ? "compacted" : "site-centred") << " placement "
                             << variant + 1 << " of " << placed.variants << ", " << sites << " sites, "
                             << landing_name(landings) << ", " << (result.routed.complete ? "routed" : "unrouted")
                             << " after " << result.routed.rounds_used << " round(s)";
                        if (!result.routed.complete) {
                            *log << ", unrouted:";
                            for (const auto& net : result.routed.unrouted)
                                *log << " " << net;
                        }
                        *log << "\n";
                    }
                    if (result.routed.complete)
                        break;
                }
                if (first) {
                    result.first_sites = sites;
                    result.first_routed = result.routed.complete;
                    first = false;
                }
                if (variant + 1 >= placed.variants)
                    break;
            }
        }
        if (result.routed.complete)
            break;
    }
    return result;
}

}  // namespace zgs
