// The symbolic grid of a cell: rows, gate columns, routing tracks and the fixed
// drawing of taps, rails, wells and implants, all derived from the rule table.
#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace zgs {

// widest N and P fingers; 0 takes them from the template
struct TemplateOptions {
    Coord n_strip = 0;
    Coord p_strip = 0;
};

// Vertical template and grid pitches of the library, in nm.
struct Frame {
    Coord grid = 0;                     // manufacturing grid
    Coord height = 0, site = 0, rail_half = 0;
    Coord tap_half = 0;                 // tap strip half height
    Coord n_y0 = 0, n_y1 = 0;           // N diffusion strip, as wide as the widest N finger may be
    Coord p_y0 = 0, p_y1 = 0;           // P diffusion strip
    Coord gate_row = 0;                 // the Metal1 track of the gate contacts that sets both strips
    Coord nwell_y0 = 0, nwell_top = 0, nwell_side = 0;
    Coord psd_y0 = 0, psd_y1 = 0;       // pSD over the P strip
    Coord psd_tap = 0;                  // pSD half height over the VSS tap
    Coord psd_side = 0;                 // pSD beyond the cell edge at the VSS tap
    Coord psd_past = 0;                 // pSD beyond the cell edge over the P strip
    Coord n_margin = 0, p_margin = 0;   // Activ to the cell edge
    Coord poly_window_lo = 0, poly_window_hi = 0;  // gate contact centres
    Coord contactable = 0;              // narrowest finger with a contact
    Coord m1_pitch = 0;                 // inner Metal1 pitch
    std::vector<Coord> m1_tracks;       // inner horizontal Metal1 tracks
    Coord column_x(int k) const { return site / 2 + site * k; }
    // drawn extent of a gate of length l to the left and right of its column
    Coord gate_left(Coord l) const { return grid_ceil(l / 2, grid); }
    Coord gate_right(Coord l) const { return l - gate_left(l); }
};

Frame make_frame(const Technology& tech, const TemplateOptions& options);

// The frame of one cell: the gate contact window follows the widest fingers
// that the cell really has, so a cell of narrow devices keeps the gap between
// its rows. NWell and pSD stay where the template puts them, so that every
// cell of a row has them at one height.
Frame fit_frame(const Frame& frame, const Technology& tech, Coord widest_n, Coord widest_p);

// Least space between shapes of two nets on a routing layer. Next to a Metal1
// line wider than M1_e_w the deck wants M1_e where the two run side by side for
// more than M1_e_cr.
struct Spacing {
    Coord poly = 0, metal1 = 0, metal2 = 0, wide_width = 0, wide_metal1 = 0, wide_run = 0;

    explicit Spacing(const RuleTable& rules);
    Coord between(Layer layer, const Rect& a, const Rect& b) const;
};

// taps, rails, wells and implants of a cell of that width
std::vector<Shape> frame_shapes(const Technology& tech, const Frame& frame, Coord width);

}  // namespace zgs
