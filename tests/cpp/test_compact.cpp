#define BOOST_TEST_MODULE compact
#include <boost/test/unit_test.hpp>

#include <cstdlib>
#include <string>

#include "cdl/cdl.hpp"
#include "compact/compact.hpp"
#include "geom/error.hpp"
#include "grid/grid.hpp"
#include "place/place.hpp"
#include "rules/rules.hpp"

using namespace zgs;

namespace {

std::string kit() { return std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") + "/ihp-sg13g2"; }
std::string source(const std::string& path) { return std::string(ZGS_SOURCE_DIR) + "/" + path; }

// a gate of length l on an N finger of island 0, and a diffusion contact on the same island
Column gate(const RuleTable& r, Coord l = 130)
{
    Coord half = l / 2;
    return {"gate", {{Layer::Activ, half, l - half, 480, 1220, 0}, {Layer::GatPoly, half, l - half, 300, 1620, 0}}};
}

Column contact(const RuleTable& r)
{
    Coord cnt = r.nm("Cnt_a"), m1 = r.nm("M1_a"), cnt_c = r.nm("Cnt_c");
    return {"contact", {{Layer::Cont, cnt / 2, cnt - cnt / 2, 560, 1140, 0},
                        {Layer::Metal1, m1 / 2, m1 - m1 / 2, 510, 1300, 0},
                        {Layer::Activ, cnt / 2 + cnt_c, cnt - cnt / 2 + cnt_c, 480, 1220, 0}}};
}

}  // namespace

// R16: a contact beside a gate sits Cnt_f plus both half widths from it, on either side
BOOST_AUTO_TEST_CASE(contact_to_gate_is_cnt_f_plus_half_widths)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    Coord expected = r.nm("Cnt_a") / 2 + r.nm("Cnt_f") + r.nm("Gat_a") / 2;
    BOOST_TEST(expected == 255);
    Compaction right = compact_columns({gate(r), contact(r)}, r, tech.cell.site_width);
    BOOST_TEST(right.x[1] - right.x[0] == expected);
    Compaction left = compact_columns({contact(r), gate(r)}, r, tech.cell.site_width);
    BOOST_TEST(left.x[1] - left.x[0] == expected);
}

// the contacted pitch of two gates follows from the rules: Gat_a + 2 Cnt_f + Cnt_a
BOOST_AUTO_TEST_CASE(contacted_pitch_from_the_rules)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    Compaction c = compact_columns({contact(r), gate(r), contact(r), gate(r), contact(r)}, r, tech.cell.site_width);
    BOOST_TEST(c.x[3] - c.x[1] == r.nm("Gat_a") + 2 * r.nm("Cnt_f") + r.nm("Cnt_a"));
    // R17: half of Act_b from each edge to the end contact's Activ
    Coord end = r.on_grid((r.nm("Act_b") + 1) / 2) + r.nm("Cnt_c") + r.nm("Cnt_a") / 2;
    BOOST_TEST(c.least_width == 2 * end + 4 * 255);
    // the room that rounding leaves is shared, half to each side
    BOOST_TEST(c.x[0] - end == (c.width - c.x[4]) - end);
    BOOST_TEST(c.x[0] - end == (c.width - c.least_width) / 2);
    BOOST_TEST(c.width == 1920);
    BOOST_TEST(c.width % tech.cell.site_width == 0);
}

// two gates on one island with no contact between them keep only the poly spacing
BOOST_AUTO_TEST_CASE(uncontacted_gates_keep_gat_b)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    Compaction c = compact_columns({contact(r), gate(r), gate(r), contact(r)}, r, tech.cell.site_width);
    BOOST_TEST(c.x[2] - c.x[1] == r.nm("Gat_a") + r.nm("Gat_b"));
}

// Activ of two islands keeps Act_b, but one island's own Activ does not
BOOST_AUTO_TEST_CASE(islands_keep_act_b)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    Column a = contact(r), b = contact(r);
    for (auto& s : b.shapes)
        s.island = 1;
    Compaction apart = compact_columns({a, b}, r, tech.cell.site_width);
    Coord activ = r.nm("Cnt_a") + 2 * r.nm("Cnt_c");
    BOOST_TEST(apart.x[1] - apart.x[0] == activ + r.nm("Act_b"));
}

// a rule copy with a wider Cnt_f moves the contact by exactly the change
BOOST_AUTO_TEST_CASE(compaction_follows_a_changed_rule)
{
    Technology tech = load_technology(kit());
    RuleTable wider = tech.rules;
    wider.values["Cnt_f"] = tech.rules.nm("Cnt_f") + 40;
    Compaction kit_rules = compact_columns({gate(tech.rules), contact(tech.rules)}, tech.rules, tech.cell.site_width);
    Compaction changed = compact_columns({gate(wider), contact(wider)}, wider, tech.cell.site_width);
    BOOST_TEST((changed.x[1] - changed.x[0]) - (kit_rules.x[1] - kit_rules.x[0]) == 40);
}

// shapes apart in y by their rule or more set no distance in x
BOOST_AUTO_TEST_CASE(shapes_apart_in_y_are_free)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    Column low{"low", {{Layer::Metal1, 80, 80, 0, 500, -1}}};
    Column high{"high", {{Layer::Metal1, 80, 80, 500 + r.nm("M1_b"), 1000, -1}}};
    Column near{"near", {{Layer::Metal1, 80, 80, 500 + r.nm("M1_b") - r.grid(), 1000, -1}}};
    BOOST_TEST(compact_columns({low, high}, r, 480).x[1] - compact_columns({low, high}, r, 480).x[0] == 0);
    Compaction c = compact_columns({low, near}, r, 480);
    BOOST_TEST(c.x[1] - c.x[0] == 160 + r.nm("M1_b"));
}

// of two constraints between the same nodes the greater holds, in either order
BOOST_AUTO_TEST_CASE(greater_constraint_wins_in_both_orders)
{
    std::vector<std::string> names{"left", "a", "b"};
    std::vector<Constraint> one{{0, 1, 100, "first"}, {1, 2, 250, "wide"}, {1, 2, 120, "narrow"}};
    std::vector<Constraint> two{{0, 1, 100, "first"}, {1, 2, 120, "narrow"}, {1, 2, 250, "wide"}};
    BOOST_TEST(longest_paths(names, one)[2] == 350);
    BOOST_TEST(longest_paths(names, two)[2] == 350);
    // and through two paths the longer one
    std::vector<Constraint> paths{{0, 1, 400, "long"}, {0, 2, 100, "short"}, {1, 2, 10, "after"}};
    BOOST_TEST(longest_paths(names, paths)[2] == 410);
    std::reverse(paths.begin(), paths.end());
    BOOST_TEST(longest_paths(names, paths)[2] == 410);
}

// a positive cycle stops with the nodes and reasons named
BOOST_AUTO_TEST_CASE(infeasible_set_is_named)
{
    std::vector<std::string> names{"left edge", "gate A", "contact Y", "right edge"};
    std::vector<Constraint> cycle{{0, 1, 300, "half Gat_b"}, {1, 2, 255, "Cnt_f"}, {2, 3, 255, "half Act_b"},
                                  {3, 0, -700, "width"}};
    try {
        longest_paths(names, cycle);
        BOOST_FAIL("an infeasible set was solved");
    } catch (const ZgsError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("infeasible") != std::string::npos, what);
        for (const char* part : {"gate A", "contact Y", "Cnt_f", "width"})
            BOOST_TEST(what.find(part) != std::string::npos, part << " in " << what);
    }
    // just feasible at the sum of the distances
    cycle.back().distance = -810;
    BOOST_TEST(longest_paths(names, cycle)[3] == 810);
    cycle.back().distance = -805;
    BOOST_CHECK_THROW(longest_paths(names, cycle), ZgsError);
}

BOOST_AUTO_TEST_CASE(garbled_constraint_is_refused)
{
    BOOST_CHECK_THROW(longest_paths({"left", "a"}, {{0, 5, 10, "outside"}}), ZgsError);
    BOOST_CHECK_THROW(longest_paths({}, {}), ZgsError);
}

// widening shares the added sites among the gaps and keeps every constraint
BOOST_AUTO_TEST_CASE(spread_keeps_the_constraints)
{
    Technology tech = load_technology(kit());
    const RuleTable& r = tech.rules;
    std::vector<Column> columns{contact(r), gate(r), contact(r), gate(r), contact(r)};
    Compaction tight = compact_columns(columns, r, 480);
    Compaction wide = compact_columns(columns, r, 480, 2);
    BOOST_TEST(wide.width == tight.width + 960);
    for (const Constraint& c : column_constraints(columns, r)) {
        std::vector<Coord> x{0};
        x.insert(x.end(), wide.x.begin(), wide.x.end());
        x.push_back(wide.width);
        BOOST_TEST(x[c.to] - x[c.from] >= c.distance, c.reason);
    }
    BOOST_TEST(wide.x[0] > tight.x[0]);
    BOOST_TEST(wide.x[4] - wide.x[0] == tight.x[4] - tight.x[0]);
}

// the widest fingers come from the template: a 0.77 um NMOS stays one finger
BOOST_AUTO_TEST_CASE(finger_limits_from_the_template)
{
    Technology tech = load_technology(kit());
    Frame f = make_frame(tech, {});
    BOOST_TEST(f.n_y1 - f.n_y0 >= 770);
    BOOST_TEST(f.p_y1 - f.p_y0 >= f.n_y1 - f.n_y0);
    BOOST_TEST(f.nwell_y0 - f.n_y1 >= tech.rules.nm("NW_d"));
    BOOST_TEST(f.poly_window_lo <= f.gate_row);
    BOOST_TEST(f.gate_row <= f.poly_window_hi);
    auto cells = read_cdl(source("tests/cases/compact/wide_nmos.cdl"));
    const Subckt& cell = find_subckt(cells, "compact_wide_nmos");
    for (const Device& d : cell.devices)
        BOOST_TEST(split_fingers(d, f).size() == 1u, d.name);
    // a typed cap still splits it
    Frame capped = make_frame(tech, {740, 0});
    for (const Device& d : cell.devices)
        if (d.type == MosType::N)
            BOOST_TEST(split_fingers(d, capped).size() == 2u);
}

// a chain listed from its far end: one pass in topological order, with or without a cycle of zero weight
BOOST_AUTO_TEST_CASE(long_chain_in_reverse_order)
{
    const int n = 200;
    std::vector<std::string> names;
    for (int i = 0; i <= n; ++i)
        names.push_back("column " + std::to_string(i));
    std::vector<Constraint> chain;
    for (int i = n - 1; i >= 0; --i)
        chain.push_back({i, i + 1, i + 1, "step"});
    BOOST_TEST(longest_paths(names, chain)[n] == n * (n + 1) / 2);
    chain.push_back({n, 0, -n * (n + 1) / 2, "back"});
    BOOST_TEST(longest_paths(names, chain)[n] == n * (n + 1) / 2);
    chain.back().distance += 1;
    BOOST_CHECK_THROW(longest_paths(names, chain), ZgsError);
}
