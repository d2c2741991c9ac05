#define BOOST_TEST_MODULE place
#include <boost/test/unit_test.hpp>

#include <cstdlib>
#include <map>
#include <set>
#include <string>

#include "cdl/cdl.hpp"
#include "geom/error.hpp"
#include "grid/grid.hpp"
#include "place/place.hpp"
#include "route/synth.hpp"
#include "rules/rules.hpp"
#include "write/finish.hpp"

namespace {

std::string kit() { return std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") + "/ihp-sg13g2"; }
std::string source(const std::string& path) { return std::string(ZGS_SOURCE_DIR) + "/" + path; }

zgs::CellLayout build(const std::string& cdl, const std::string& name, const zgs::Technology& tech)
{
    auto subckts = zgs::read_cdl(source(cdl));
    const auto& cell = zgs::find_subckt(subckts, name);
    auto synthesis = zgs::place_and_route(cell, tech, {}, {}, {});
    BOOST_REQUIRE(synthesis.routed.complete);
    return synthesis.layout;
}

}  // namespace

BOOST_AUTO_TEST_CASE(narrowest_device_is_refused)
{
    auto tech = zgs::load_technology(kit());
    auto subckts = zgs::read_cdl(source("tests/cases/cells/narrow_keeper.cdl"));
    try {
        zgs::place_cell(zgs::find_subckt(subckts, "narrow_keeper"), tech, {});
        BOOST_FAIL("a 150 nm finger was placed");
    } catch (const zgs::ZgsError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("MP1") != std::string::npos);
        BOOST_TEST(what.find("150 nm") != std::string::npos);
        BOOST_TEST(what.find("contactable Activ width 300 nm") != std::string::npos);
    }
}

BOOST_AUTO_TEST_CASE(contactable_width_passes_at_the_limit)
{
    auto tech = zgs::load_technology(kit());
    auto layout = build("cells/zgs_kpinv_1.cdl", "zgs_kpinv_1", tech);
    BOOST_TEST(layout.width % tech.cell.site_width == 0);
    BOOST_TEST(layout.height == tech.cell.site_height);
}

// the inner Metal1 tracks follow M1_a + M1_b, so a wider spacing moves them
BOOST_AUTO_TEST_CASE(tracks_follow_metal1_spacing)
{
    auto kit_tech = zgs::load_technology(kit());
    auto wide_tech = zgs::load_technology(kit(), source("tests/cases/rules/tech_m1b_wider.json"));
    auto kit_frame = zgs::make_frame(kit_tech, {});
    auto wide_frame = zgs::make_frame(wide_tech, {});
    BOOST_TEST(kit_frame.m1_pitch == kit_tech.rules.nm("M1_a") + kit_tech.rules.nm("M1_b"));
    BOOST_TEST(wide_frame.m1_pitch == wide_tech.rules.nm("M1_a") + wide_tech.rules.nm("M1_b"));
    BOOST_TEST(wide_frame.m1_pitch > kit_frame.m1_pitch);
    BOOST_TEST(wide_frame.m1_tracks.front() > kit_frame.m1_tracks.front());
}

BOOST_AUTO_TEST_CASE(frame_matches_the_kit_template)
{
    auto tech = zgs::load_technology(kit());
    auto frame = zgs::make_frame(tech, {});
    BOOST_TEST(frame.column_x(0) == 240);
    BOOST_TEST(frame.column_x(3) == 1680);
    BOOST_TEST(frame.contactable == 300);
    // pSD keeps pSD_j from the NFET gates and pSD_i around the PFET gates
    BOOST_TEST(frame.n_y0 - frame.psd_tap >= tech.rules.nm("pSD_j"));
    BOOST_TEST(frame.p_y0 - frame.psd_y0 >= tech.rules.nm("pSD_i"));
    BOOST_TEST(frame.nwell_y0 - frame.n_y1 >= tech.rules.nm("NW_d"));
}

// wires of different nets keep M1_b apart in the finished cell
BOOST_AUTO_TEST_CASE(routed_metal1_keeps_spacing)
{
    auto tech = zgs::load_technology(kit());
    for (auto [cdl, name] : {std::pair<std::string, std::string>{"cells/zgs_kpinv_1.cdl", "zgs_kpinv_1"},
                             {"cells/zgs_ckdrv_4.cdl", "zgs_ckdrv_4"}}) {
        auto layout = build(cdl, name, tech);
        zgs::Coord space = tech.rules.nm("M1_b");
        int pairs = 0;
        for (const auto& a : layout.shapes)
            for (const auto& b : layout.shapes)
                if (a.layer == zgs::Layer::Metal1 && b.layer == zgs::Layer::Metal1 && a.net < b.net) {
                    ++pairs;
                    BOOST_TEST(!zgs::closer_than(a.rect, b.rect, space), name << ": " << a.net << " and " << b.net);
                }
        BOOST_TEST(pairs > 0);
    }
}

namespace {

bool on_grid(const zgs::Rect& r, zgs::Coord step)
{
    return r.x0 % step == 0 && r.y0 % step == 0 && r.x1 % step == 0 && r.y1 % step == 0;
}

}  // namespace

// every shape, pin and label of every core cell lands on a 10 nm grid from the rule file
BOOST_AUTO_TEST_CASE(core_cells_on_the_file_grid)
{
    auto tech = zgs::load_technology(kit(), source("tests/cases/rules/tech_grid_coarser.json"));
    BOOST_TEST_REQUIRE(tech.rules.grid() == 10);
    for (const char* name : {"zgs_ckdrv_4", "zgs_domino_ao21_1", "zgs_dxor2_1", "zgs_ezmodl_gg4_1", "zgs_ezmodl_gp4_1",
                             "zgs_kpinv_1", "zgs_modl_ao21d_1", "zgs_modl_gen2_1", "zgs_modl_prop2_1", "zgs_zmodl_gg4_1",
                             "zgs_zmodl_gp4_1"}) {
        auto layout = build(std::string("cells/") + name + ".cdl", name, tech);
        int off = 0;
        for (const auto& shape : layout.shapes)
            off += !on_grid(shape.rect, 10);
        for (const auto& pin : layout.pins)
            for (const auto& rect : pin.rects)
                off += !on_grid(rect, 10);
        for (const auto& label : layout.labels)
            off += label.x % 10 != 0 || label.y % 10 != 0;
        BOOST_TEST(off == 0, name);
    }
}

// a 0.135 um gate is drawn exactly that long on the kit's 5 nm grid and refused on a 10 nm one
BOOST_AUTO_TEST_CASE(gate_length_against_the_grid)
{
    auto subckts = zgs::read_cdl(source("tests/cases/cells/odd_length.cdl"));
    const auto& cell = zgs::find_subckt(subckts, "odd_length");

    auto kit_tech = zgs::load_technology(kit());
    auto placed = zgs::place_cell(cell, kit_tech, {});
    bool found = false;
    for (const auto& gate : placed.gates)
        if (gate.finger.device == "MN0") {
            found = true;
            BOOST_TEST(gate.poly.width() == 135);
            BOOST_TEST(gate.activ.width() == 135);
            BOOST_TEST(on_grid(gate.poly, 5));
        }
    BOOST_TEST(found);
    for (const auto& shape : placed.shapes)
        BOOST_TEST(on_grid(shape.rect, 5), zgs::layer_name(shape.layer));

    auto coarse = zgs::load_technology(kit(), source("tests/cases/rules/tech_grid_coarser.json"));
    try {
        zgs::place_cell(cell, coarse, {});
        BOOST_FAIL("a 135 nm gate was placed on a 10 nm grid");
    } catch (const zgs::ZgsError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("device MN0: length 135 nm is off the manufacturing grid of 10 nm") != std::string::npos, what);
    }
}

// the contacts of an inner net on both sides of a folded device's middle contact
BOOST_AUTO_TEST_CASE(bridge_pairs_of_a_series_stack)
{
    using Pairs = std::vector<std::pair<size_t, size_t>>;
    std::set<std::string> inner = {"n1", "n2"};
    // F1_N |B| n1 |C| foot |C| n1 |B| F1_N, C folded around foot
    std::vector<std::string> stack = {"F1_N", "n1", "foot", "n1", "F1_N"};
    BOOST_TEST((zgs::bridge_pairs(stack, {false, false, true, false, false}, inner) == Pairs{{1, 3}}));
    BOOST_TEST(zgs::bridge_pairs(stack, {false, false, false, false, false}, inner).empty());
    BOOST_TEST(zgs::bridge_pairs(stack, {false, false, true, false, false}, {"n2"}).empty());

    // overlapping pairs: the first is taken; a chain of one net shares its middle contact
    std::vector<std::string> crossed = {"n1", "n2", "n1", "n2"};
    BOOST_TEST((zgs::bridge_pairs(crossed, {false, true, true, false}, inner) == Pairs{{0, 2}}));
    std::vector<std::string> chain = {"n1", "a", "n1", "b", "n1"};
    BOOST_TEST((zgs::bridge_pairs(chain, {false, true, false, true, false}, inner) == Pairs{{0, 2}, {2, 4}}));

    BOOST_CHECK_THROW(zgs::bridge_pairs(stack, {true}, inner), zgs::ZgsError);
}

// The domino AO21 at two fingers per NMOS has n1 bridged over the middle contact of MN1 and foot
// over those of MN0 and MN3, one bar each on one track. A core cell with one finger per device has no
// bridge.
BOOST_AUTO_TEST_CASE(bridge_drawn_over_a_folded_device)
{
    auto tech = zgs::load_technology(kit());
    auto subckts = zgs::read_cdl(source("tests/cases/fingers2/ao21.cdl"));
    auto placed = zgs::place_cell(zgs::find_subckt(subckts, "fingers2_ao21"), tech, {});
    std::map<int, std::vector<const zgs::DiffusionTerminal*>> bridges;
    for (const auto& t : placed.terminals)
        if (t.bridge >= 0)
            bridges[t.bridge].push_back(&t);
    std::set<std::string> nets;
    for (const auto& [id, ends] : bridges) {
        BOOST_TEST_REQUIRE(ends.size() >= 2u);
        nets.insert(ends.front()->net);
        for (const auto* t : ends) {
            BOOST_TEST(t->net == ends.front()->net);
            BOOST_TEST(t->metal.y1 == ends.front()->metal.y1);
        }
        bool bar = false;
        for (const auto& s : placed.shapes)
            bar = bar || (s.layer == zgs::Layer::Metal1 && s.net == ends.front()->net && s.rect.x0 == ends.front()->metal.x0 &&
                          s.rect.x1 == ends[1]->metal.x1 && s.rect.y1 == ends.front()->metal.y1 &&
                          s.rect.height() == tech.rules.nm("M1_a"));
        BOOST_TEST(bar, ends.front()->net);
    }
    BOOST_TEST((nets == std::set<std::string>{"foot", "n1"}));

    auto core = zgs::read_cdl(source("cells/zgs_zmodl_gg4_1.cdl"));
    auto single = zgs::place_cell(zgs::find_subckt(core, "zgs_zmodl_gg4_1"), tech, {});
    for (const auto& t : single.terminals)
        BOOST_TEST(t.bridge == -1, t.net);
}
