#define BOOST_TEST_MODULE route
#include <boost/test/unit_test.hpp>

#include <cstdlib>
#include <string>

#include "route/route.hpp"
#include "rules/rules.hpp"

using namespace zgs;

namespace {

std::string kit() { return std::string(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") + "/ihp-sg13g2"; }
std::string source(const std::string& path) { return std::string(ZGS_SOURCE_DIR) + "/" + path; }

}  // namespace

// V1_b and M1_e, both 0.22 um, are the farthest that the router looks with the kit's rules
BOOST_AUTO_TEST_CASE(reach_of_the_kit_rules)
{
    Technology tech = load_technology(kit());
    BOOST_TEST(conflict_reach(tech.rules) == 220);
}

// each distance that the router checks sets the reach once it is the largest
BOOST_AUTO_TEST_CASE(reach_follows_each_rule)
{
    Technology tech = load_technology(kit());
    for (const char* key : {"Gat_b", "M1_b", "M1_e", "Mn_b", "Cnt_b", "V1_b", "Gat_d", "Cnt_e"}) {
        RuleTable rules = tech.rules;
        rules.values[key] = 405;
        BOOST_TEST(conflict_reach(rules) == 405, key);
        rules.values[key] = 1000;
        BOOST_TEST(conflict_reach(rules) == 1000, key);
    }
}

BOOST_AUTO_TEST_CASE(reach_from_a_rule_file)
{
    Technology tech = load_technology(kit(), source("tests/cases/rules/tech_mnb_wider.json"));
    BOOST_TEST(conflict_reach(tech.rules) == 450);
}

// the final check: other nets' Metal1 at M1_b passes, one grid step nearer fails, the same net never
BOOST_AUTO_TEST_CASE(final_check_at_the_metal1_spacing)
{
    Technology tech = load_technology(kit());
    Coord space = tech.rules.nm("M1_b"), grid = tech.rules.grid();
    Rect a{0, 0, 160, 1000};
    for (Coord gap : {space, space - grid}) {
        std::vector<Shape> shapes{{Layer::Metal1, a, "A"}, {Layer::Metal1, {160 + gap, 0, 320 + gap, 1000}, "B"}};
        BOOST_TEST(spacing_conflicts(shapes, {}, tech.rules).size() == (gap < space ? 1u : 0u), gap);
        shapes[1].net = "A";
        BOOST_TEST(spacing_conflicts(shapes, {}, tech.rules).empty());
    }
}

// unequal gaps in both orders: only the near pair is reported
BOOST_AUTO_TEST_CASE(final_check_names_the_near_pair_in_both_orders)
{
    Technology tech = load_technology(kit());
    Coord space = tech.rules.nm("M1_b");
    Shape a{Layer::Metal1, {0, 0, 160, 1000}, "A"};
    Shape near{Layer::Metal1, {160 + space - 20, 0, 320 + space, 1000}, "NEAR"};
    Shape far{Layer::Metal1, {-space - 200, 0, -space, 1000}, "FAR"};
    for (const auto& shapes : {std::vector<Shape>{a, near, far}, std::vector<Shape>{far, near, a}}) {
        auto found = spacing_conflicts(shapes, {}, tech.rules);
        BOOST_TEST_REQUIRE(found.size() == 1u);
        BOOST_TEST(found[0].find("NEAR") != std::string::npos);
        BOOST_TEST(found[0].find("FAR") == std::string::npos);
    }
}

// another net's Metal2 on a held landing: at Mn_b it passes, nearer it fails
BOOST_AUTO_TEST_CASE(final_check_of_a_held_landing)
{
    Technology tech = load_technology(kit());
    Coord space = tech.rules.nm("Mn_b"), grid = tech.rules.grid();
    Shape held{Layer::Metal2, {380, 1535, 580, 1825}, "CKB"};
    for (Coord gap : {space, space - grid}) {
        std::vector<Shape> shapes{{Layer::Metal2, {580 + gap, 1000, 780 + gap, 2500}, "GP3"}};
        BOOST_TEST(spacing_conflicts(shapes, {held}, tech.rules).size() == (gap < space ? 1u : 0u), gap);
        shapes[0].net = "CKB";
        BOOST_TEST(spacing_conflicts(shapes, {held}, tech.rules).empty());
    }
}

// cuts keep their spacing whatever their net
BOOST_AUTO_TEST_CASE(final_check_of_cuts)
{
    Technology tech = load_technology(kit());
    Coord space = tech.rules.nm("V1_b");
    for (Coord gap : {space, space - 5}) {
        std::vector<Shape> shapes{{Layer::Via1, {0, 0, 190, 190}, "A"}, {Layer::Via1, {190 + gap, 0, 380 + gap, 190}, "A"}};
        BOOST_TEST(spacing_conflicts(shapes, {}, tech.rules).size() == (gap < space ? 1u : 0u), gap);
    }
}

// M1_e holds beside a wide line only where the two run side by side for more than M1_e_cr
BOOST_AUTO_TEST_CASE(wide_metal1_needs_its_parallel_run)
{
    Technology tech = load_technology(kit());
    Spacing spacing(tech.rules);
    Coord run = tech.rules.nm("M1_e_cr");
    Rect wide{0, 0, 400, run + 5};
    Rect beside{600, 0, 760, run + 5};
    Rect short_beside{600, 0, 760, run};
    BOOST_TEST(spacing.between(Layer::Metal1, wide, beside) == tech.rules.nm("M1_e"));
    BOOST_TEST(spacing.between(Layer::Metal1, beside, wide) == tech.rules.nm("M1_e"));
    BOOST_TEST(spacing.between(Layer::Metal1, wide, short_beside) == tech.rules.nm("M1_b"));
    Rect corner{600, run + 200, 760, 2 * run + 400};
    BOOST_TEST(spacing.between(Layer::Metal1, wide, corner) == tech.rules.nm("M1_b"));
}

// the budget grants exactly its limit
BOOST_AUTO_TEST_CASE(search_budget_at_its_limit)
{
    SearchBudget budget{3, 0};
    for (int k = 0; k < 3; ++k)
        BOOST_TEST(budget.take());
    BOOST_TEST(budget.spent());
    BOOST_TEST(!budget.take());
    BOOST_TEST(budget.used == 3);
    SearchBudget none{0, 0};
    BOOST_TEST(!none.take());
}
