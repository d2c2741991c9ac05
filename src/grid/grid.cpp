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

    // P strip below the VDD tap, inside pSD
    f.psd_y1 = f.height - f.tap_half - r.nm("pSD_d1");
    f.p_y1 = std::min({f.height - f.tap_half - r.nm("Act_b"), f.psd_y1 - r.nm("pSD_c"), f.psd_y1 - r.nm("pSD_i"),
                       f.height - f.tap_half - r.nm("Gat_d") - r.nm("Gat_c")});
    f.p_y1 = grid_floor(f.p_y1, f.grid);

    // inner Metal1 tracks clear of both rails, which are wide lines
    f.m1_pitch = r.nm("M1_a") + r.nm("M1_b");
    Coord half = r.nm("M1_a") / 2;
    Coord rail_space = 2 * f.rail_half > r.nm("M1_e_w") ? std::max(r.nm("M1_b"), r.nm("M1_e")) : r.nm("M1_b");
    Coord first = r.on_grid(f.rail_half + rail_space + half);
    Coord last = f.height - f.rail_half - rail_space - half;
    for (Coord y = first; y <= last; y += f.m1_pitch)
        f.m1_tracks.push_back(y);

    // Between the strips lie one row of gate contacts (Cnt_e, or Cnt_d and Gat_d for
    // the poly around it) and the NWell edge (NW_c, NW_d). Of the inner tracks, the
    // gate row is the one that gives the widest N strip with a P strip at least as
    // wide, because the PMOS is the weaker device.
    Coord cont = r.nm("Cnt_a");
    Coord row_half = std::max(cont / 2 + r.nm("Cnt_e"), cont / 2 + r.nm("Cnt_d") + r.nm("Gat_d"));
    Coord well_gap = r.nm("NW_c") + r.nm("NW_d");
    Coord best_n = -1, best_p = -1;
    for (Coord y : f.m1_tracks)
        for (bool n_side : {true, false}) {
            Coord n_top = grid_floor(y - row_half, f.grid), p_bottom = r.on_grid(y + row_half);
            if (p_bottom - n_top < well_gap) {
                if (n_side)
                    p_bottom = r.on_grid(n_top + well_gap);
                else
                    n_top = grid_floor(p_bottom - well_gap, f.grid);
            }
            Coord n_width = n_top - f.n_y0, p_width = f.p_y1 - p_bottom;
            if (n_width < f.contactable || p_width < n_width)
                continue;
            if (n_width > best_n || (n_width == best_n && p_width > best_p)) {
                best_n = n_width;
                best_p = p_width;
                f.gate_row = y;
            }
        }
    if (best_n < 0)
        throw ZgsError("template: no inner track leaves room for a gate contact row between two contactable strips");
    f.n_y1 = f.n_y0 + (options.n_strip > 0 ? grid_floor(options.n_strip, f.grid) : best_n);
    f.p_y0 = f.p_y1 - (options.p_strip > 0 ? grid_floor(options.p_strip, f.grid) : best_p);
    f.psd_y0 = f.p_y0 - r.nm("pSD_i");

    // NWell from below the P strip to past the top edge
    f.nwell_y0 = f.p_y0 - r.nm("NW_c");
    f.nwell_top = f.height + f.tap_half + r.nm("NW_e");
    f.nwell_side = r.nm("NW_e");
    if (f.nwell_y0 < f.n_y1 + r.nm("NW_d"))
        throw ZgsError("template: N strip " + std::to_string(f.n_y1 - f.n_y0) + " nm and P strip " +
                       std::to_string(f.p_y1 - f.p_y0) + " nm leave no room for NWell (NW_c, NW_d)");

    // Activ keeps half of Act_b from the cell edge, and pSD is drawn past the edge far enough
    // to enclose a P Activ there
    f.n_margin = r.on_grid((r.nm("Act_b") + 1) / 2);
    f.p_margin = f.n_margin;
    f.psd_past = std::max<Coord>(0, r.nm("pSD_c") - f.p_margin);

    // gate contacts between the strips
    Coord cont_half = cont / 2;
    f.poly_window_lo = f.n_y1 + r.nm("Cnt_e") + cont_half;
    f.poly_window_hi = f.p_y0 - r.nm("Cnt_e") - cont_half;
    if (f.poly_window_lo > f.poly_window_hi)
        throw ZgsError("template: no room for a gate contact between the strips (Cnt_e)");
    return f;
}

Frame fit_frame(const Frame& frame, const Technology& tech, Coord widest_n, Coord widest_p)
{
    const RuleTable& r = tech.rules;
    Frame f = frame;
    Coord n_top = f.n_y0 + std::min(widest_n, f.n_y1 - f.n_y0);
    Coord p_bottom = f.p_y1 - std::min(widest_p, f.p_y1 - f.p_y0);
    Coord cont_half = r.nm("Cnt_a") / 2;
    f.poly_window_lo = n_top + r.nm("Cnt_e") + cont_half;
    f.poly_window_hi = p_bottom - r.nm("Cnt_e") - cont_half;
    return f;
}

Spacing::Spacing(const RuleTable& r)
    : poly(r.nm("Gat_b")), metal1(r.nm("M1_b")), metal2(r.nm("Mn_b")), wide_width(r.nm("M1_e_w")),
      wide_metal1(std::max(r.nm("M1_b"), r.nm("M1_e"))), wide_run(r.nm("M1_e_cr"))
{
}

Coord Spacing::between(Layer layer, const Rect& a, const Rect& b) const
{
    if (layer == Layer::GatPoly)
        return poly;
    if (layer == Layer::Metal2)
        return metal2;
    bool wide = std::min(a.width(), a.height()) > wide_width || std::min(b.width(), b.height()) > wide_width;
    Coord run = std::max(std::min(a.x1, b.x1) - std::max(a.x0, b.x0), std::min(a.y1, b.y1) - std::max(a.y0, b.y0));
    return wide && run > wide_run ? wide_metal1 : metal1;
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
    shapes.push_back({Layer::pSD, {-f.psd_past, f.psd_y0, width + f.psd_past, f.psd_y1}, ""});
    shapes.push_back({Layer::NWell, {-f.nwell_side, f.nwell_y0, width + f.nwell_side, f.nwell_top}, ""});
    shapes.push_back({Layer::Boundary, {0, 0, width, h}, ""});
    return shapes;
}

}  // namespace zgs
