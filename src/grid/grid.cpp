#include "grid/grid.hpp"

#include <algorithm>

#include "geom/error.hpp"

namespace zgs {

Frame make_frame(const Technology& tech, const TemplateOptions& options)
{
    const RuleTable& r = tech.rules;
    Frame f;
    f.grid = r.grid();
    f.height = tech.cell.site_height;
    f.site = tech.cell.site_width;
    f.rail_half = tech.cell.rail_width / 2;
    for (auto [item, value] : {std::pair<const char*, Coord>{"cell height", f.height}, {"column centre", f.site / 2},
                               {"site width", f.site}, {"rail half width", f.rail_half}})
        if (value % f.grid != 0)
            throw ZgsError(std::string("template: ") + item + " " + std::to_string(value) +
                           " nm is off the manufacturing grid of " + std::to_string(f.grid) + " nm");
    f.contactable = r.on_grid(r.nm("Cnt_a") + 2 * r.nm("Cnt_c"));
    f.tap_half = r.on_grid((f.contactable + 1) / 2);

    // N strip above the VSS tap and its pSD
    f.psd_tap = f.tap_half + r.nm("pSD_c1");
    f.psd_side = r.nm("pSD_c1");
    f.n_y0 = std::max({f.tap_half + r.nm("Act_b"), f.psd_tap + r.nm("pSD_d"), f.psd_tap + r.nm("pSD_j"),
                       f.tap_half + r.nm("Gat_d") + r.nm("Gat_c")});
    f.n_y0 = r.on_grid(f.n_y0);
    f.n_y1 = f.n_y0 + grid_floor(options.n_strip, f.grid);

    // P strip below the VDD tap, inside pSD
    f.psd_y1 = f.height - f.tap_half - r.nm("pSD_d1");
    f.p_y1 = std::min({f.height - f.tap_half - r.nm("Act_b"), f.psd_y1 - r.nm("pSD_c"), f.psd_y1 - r.nm("pSD_i"),
                       f.height - f.tap_half - r.nm("Gat_d") - r.nm("Gat_c")});
    f.p_y1 = grid_floor(f.p_y1, f.grid);
    f.p_y0 = f.p_y1 - grid_floor(options.p_strip, f.grid);
    f.psd_y0 = f.p_y0 - r.nm("pSD_i");

    // NWell from below the P strip to past the top edge
    f.nwell_y0 = f.p_y0 - r.nm("NW_c");
    f.nwell_top = f.height + f.tap_half + r.nm("NW_e");
    f.nwell_side = r.nm("NW_e");
    if (f.nwell_y0 < f.n_y1 + r.nm("NW_d"))
        throw ZgsError("template: N strip " + std::to_string(options.n_strip) + " nm and P strip " +
                       std::to_string(options.p_strip) + " nm leave no room for NWell (NW_c, NW_d)");

    f.n_margin = r.on_grid((r.nm("Act_b") + 1) / 2);
    f.p_margin = r.nm("pSD_c");

    // gate contacts between the strips
    Coord cont_half = r.nm("Cnt_a") / 2;
    f.poly_window_lo = f.n_y1 + r.nm("Cnt_e") + cont_half;
    f.poly_window_hi = f.p_y0 - r.nm("Cnt_e") - cont_half;
    if (f.poly_window_lo > f.poly_window_hi)
        throw ZgsError("template: no room for a gate contact between the strips (Cnt_e)");

    // inner Metal1 tracks clear of both rails, which are wide lines
    f.m1_pitch = r.nm("M1_a") + r.nm("M1_b");
    Coord half = r.nm("M1_a") / 2;
    Coord rail_space = 2 * f.rail_half > r.nm("M1_e_w") ? std::max(r.nm("M1_b"), r.nm("M1_e")) : r.nm("M1_b");
    Coord first = r.on_grid(f.rail_half + rail_space + half);
    Coord last = f.height - f.rail_half - rail_space - half;
    for (Coord y = first; y <= last; y += f.m1_pitch)
        f.m1_tracks.push_back(y);
    return f;
}

Spacing::Spacing(const RuleTable& r)
    : poly(r.nm("Gat_b")), metal1(r.nm("M1_b")), metal2(r.nm("Mn_b")), wide_width(r.nm("M1_e_w")),
      wide_metal1(std::max(r.nm("M1_b"), r.nm("M1_e")))
{
}

Coord Spacing::between(Layer layer, const Rect& a, const Rect& b) const
{
    if (layer == Layer::GatPoly)
        return poly;
    if (layer == Layer::Metal2)
        return metal2;
    bool wide = std::min(a.width(), a.height()) > wide_width || std::min(b.width(), b.height()) > wide_width;
    return wide ? wide_metal1 : metal1;
}

std::vector<Shape> frame_shapes(const Technology& tech, const Frame& f, Coord width)
{
    const RuleTable& r = tech.rules;
    std::vector<Shape> shapes;
    Coord h = f.height;

    // rails
    shapes.push_back({Layer::Metal1, {0, -f.rail_half, width, f.rail_half}, "VSS"});
    shapes.push_back({Layer::Metal1, {0, h - f.rail_half, width, h + f.rail_half}, "VDD"});

    // tap strips with a contact in every column
    shapes.push_back({Layer::Activ, {0, -f.tap_half, width, f.tap_half}, "VSS"});
    shapes.push_back({Layer::Activ, {0, h - f.tap_half, width, h + f.tap_half}, "VDD"});
    Coord cont = r.nm("Cnt_a");
    for (Coord x = f.site / 2; x + cont / 2 + r.nm("Cnt_c") <= width; x += f.site) {
        shapes.push_back({Layer::Cont, centred(x, 0, cont, cont, f.grid), "VSS"});
        shapes.push_back({Layer::Cont, centred(x, h, cont, cont, f.grid), "VDD"});
    }

    // wells and implants
    shapes.push_back({Layer::pSD, {-f.psd_side, -f.psd_tap, width + f.psd_side, f.psd_tap}, ""});
    shapes.push_back({Layer::pSD, {0, f.psd_y0, width, f.psd_y1}, ""});
    shapes.push_back({Layer::NWell, {-f.nwell_side, f.nwell_y0, width + f.nwell_side, f.nwell_top}, ""});
    shapes.push_back({Layer::Boundary, {0, 0, width, h}, ""});
    return shapes;
}

}  // namespace zgs
