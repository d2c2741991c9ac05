#define BOOST_TEST_MODULE route
#include <boost/test/included/unit_test.hpp>

#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "geom/merge.hpp"
#include "route/route.hpp"
#include "route/synth.hpp"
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

// Metal2 of zgs_ckdrv_4 keeps Mn_b = 0.45 um between nets and within each net
BOOST_AUTO_TEST_CASE(wide_metal2_spacing_is_kept)
{
    Technology tech = load_technology(kit(), source("tests/cases/rules/tech_mnb_wider.json"));
    auto subckts = read_cdl(source("cells/zgs_ckdrv_4.cdl"));
    Synthesis synthesis = place_and_route(find_subckt(subckts, "zgs_ckdrv_4"), tech, {}, {});
    BOOST_TEST_REQUIRE(synthesis.routed.complete);

    std::map<std::string, std::vector<Rect>> metal2;
    for (const Shape& s : synthesis.layout.shapes)
        if (s.layer == Layer::Metal2)
            metal2[s.net].push_back(s.rect);
    BOOST_TEST(metal2.size() > 1u);
    for (const auto& [net, rects] : metal2) {
        BOOST_TEST(narrow_gaps(rects, 450).empty(), net);
        for (const auto& [other, other_rects] : metal2)
            if (net < other)
                for (const Rect& a : rects)
                    for (const Rect& b : other_rects)
                        BOOST_TEST(!closer_than(a, b, 450), net << " and " << other);
    }
}
