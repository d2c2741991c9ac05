#include "route/synth.hpp"

#include "geom/error.hpp"

namespace zgs {

Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          const RouteOptions& route_options, std::ostream* log, bool verbose)
{
    const int tries_per_width = 4;
    Synthesis result;
    for (int extra = 0; extra <= 4 && !result.routed.complete; ++extra) {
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
                            *log << " " << g.column << ":" << g.finger.left << "|" << g.finger.gate << "|"
                                 << g.finger.right;
                    *log << "\n";
                }
            result.routed = route_cell(placed, cell, tech, route_options);
            if (result.routed.complete) {
                try {
                    result.layout = finish_cell(placed, result.routed, cell, tech);
                } catch (const ZgsError& e) {
                    result.routed.complete = false;
                    result.routed.unrouted = {"(finish)"};
                    if (log)
                        *log << "zgs: " << cell.name << ": " << e.what() << "\n";
                }
            }
            if (extra == 0 && variant == 0) {
                result.first_sites = sites;
                result.first_routed = result.routed.complete;
            }
            if (log)
                *log << "zgs: " << cell.name << ": placement " << variant + 1 << " of " << placed.variants << ", "
                     << sites << " sites, " << (result.routed.complete ? "routed" : "unrouted") << " after "
                     << result.routed.rounds_used << " round(s)\n";
            if (variant + 1 >= placed.variants)
                break;
        }
    }
    return result;
}

}  // namespace zgs
