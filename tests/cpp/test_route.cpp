#define BOOST_TEST_MODULE route
#include <boost/test/included/unit_test.hpp>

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
