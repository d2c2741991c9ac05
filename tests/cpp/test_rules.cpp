#define BOOST_TEST_MODULE rules
#include <boost/test/unit_test.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <stdlib.h>

#include "geom/error.hpp"
#include "rules/rules.hpp"

using namespace zgs;
namespace fs = std::filesystem;

namespace {

const char* const default_rules = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const char* const tech_rules = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";

std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    BOOST_TEST_REQUIRE(root != nullptr, "PDK_ROOT is not set");
    return root;
}

std::string kit_root() { return pdk_root() + "/ihp-sg13g2"; }

std::string case_file(const std::string& name)
{
    return std::string(ZGS_SOURCE_DIR) + "/tests/cases/rules/" + name;
}

std::string load_error(const std::string& root, const std::string& rules_file)
{
    try {
        load_technology(root, rules_file);
    } catch (const ZgsError& error) {
        return error.what();
    }
    BOOST_FAIL("load_technology did not fail");
    return {};
}

// copy of the kit files that load_technology reads
struct ScratchKit {
    fs::path root;

    ScratchKit()
    {
        std::string pattern = (fs::temp_directory_path() / "zgs-rules-XXXXXX").string();
        BOOST_TEST_REQUIRE(mkdtemp(pattern.data()) != nullptr);
        root = pattern;
        for (const char* file : {default_rules, tech_rules, "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
                                 "libs.tech/klayout/tech/sg13g2.lyp", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                                 "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"}) {
            fs::create_directories((root / file).parent_path());
            fs::copy_file(fs::path(kit_root()) / file, root / file);
        }
    }

    ~ScratchKit() { fs::remove_all(root); }

    void rename_key(const char* file, const std::string& key, const std::string& new_key)
    {
        std::ifstream in(root / file);
        std::stringstream text;
        text << in.rdbuf();
        std::string json = text.str();
        std::size_t at = json.find("\"" + key + "\":");
        BOOST_TEST_REQUIRE(at != std::string::npos);
        json.replace(at + 1, key.size(), new_key);
        std::ofstream(root / file) << json;
    }
};

}  // namespace

BOOST_AUTO_TEST_CASE(kit_files_load)
{
    Technology technology = load_technology(kit_root());

    BOOST_TEST(technology.rules.nm("M1_b") == 180);
    BOOST_TEST(technology.rules.nm("Cnt_a") == 160);
    BOOST_TEST(technology.rules.grid() == 5);
    BOOST_TEST(technology.rules.area_nm2("M1_d") == 90000);
    BOOST_TEST(technology.rules.source("M1_b") == kit_root() + "/" + tech_rules);

    BOOST_TEST(technology.layers.at(Layer::Metal1).layer == 8);
    BOOST_TEST(technology.layers.at(Layer::Metal1).datatype == 0);
    BOOST_TEST(technology.layers.at(Layer::Metal1Text).layer == 8);
    BOOST_TEST(technology.layers.at(Layer::Metal1Text).datatype == 25);
    BOOST_TEST(technology.layers.at(Layer::Boundary).layer == 189);
    BOOST_TEST(technology.layers.at(Layer::Boundary).datatype == 4);

    BOOST_TEST(technology.cell.site_name == "CoreSite");
    BOOST_TEST(technology.cell.site_width == 480);
    BOOST_TEST(technology.cell.site_height == 3780);
    BOOST_TEST(technology.cell.rail_width == 440);
    BOOST_TEST(technology.cell.m1_track_pitch == 420);
    BOOST_TEST(technology.cell.m2_track_pitch == 480);
}

BOOST_AUTO_TEST_CASE(tech_file_wins)
{
    Technology wider = load_technology(kit_root(), case_file("tech_m1b_wider.json"));
    BOOST_TEST(wider.rules.nm("M1_b") == 250);
    BOOST_TEST(wider.rules.source("M1_b") == case_file("tech_m1b_wider.json"));
    BOOST_TEST(wider.rules.source("M1_a") == kit_root() + "/" + default_rules);

    Technology narrower = load_technology(kit_root(), case_file("tech_m1b_narrower.json"));
    BOOST_TEST(narrower.rules.nm("M1_b") == 150);
}

BOOST_AUTO_TEST_CASE(missing_key)
{
    ScratchKit kit;
    kit.rename_key(default_rules, "M1_b", "M1_b_renamed");

    std::string message = load_error(kit.root.string(), case_file("tech_without_m1b.json"));
    BOOST_TEST(message.find(case_file("tech_without_m1b.json")) != std::string::npos, message);
    BOOST_TEST(message.find((kit.root / default_rules).string()) != std::string::npos, message);
    BOOST_TEST(message.find("key M1_b ") != std::string::npos, message);
}

BOOST_AUTO_TEST_CASE(garbled_value)
{
    std::string message = load_error(kit_root(), case_file("tech_m1b_garbled.json"));
    BOOST_TEST(message.find(case_file("tech_m1b_garbled.json") + ": key M1_b: value \"abc\" is not a number") !=
                   std::string::npos,
               message);
}

BOOST_AUTO_TEST_CASE(unused_keys_ignored)
{
    Technology technology = load_technology(kit_root(), case_file("tech_unused_keys.json"));
    BOOST_TEST(technology.rules.nm("M1_b") == 200);
    BOOST_TEST(technology.rules.values.count("LBE_h") == 0u);
}

BOOST_AUTO_TEST_CASE(missing_kit)
{
    std::string message = load_error(pdk_root() + "/nokit", "");
    BOOST_TEST(message.find(pdk_root() + "/nokit/" + default_rules) != std::string::npos, message);
}

BOOST_AUTO_TEST_CASE(invalid_json)
{
    std::string message = load_error(kit_root(), case_file("tech_invalid.json"));
    BOOST_TEST(message.find(case_file("tech_invalid.json") + ": not valid JSON") != std::string::npos, message);
}

BOOST_AUTO_TEST_CASE(grid_rounding)
{
    RuleTable rules;
    rules.values["grid"] = 5;
    BOOST_TEST(rules.on_grid(181) == 185);
    BOOST_TEST(rules.on_grid(180) == 180);
    BOOST_TEST(rules.on_grid(-7) == -5);
}

BOOST_AUTO_TEST_CASE(grid_rounding_on_a_coarser_grid)
{
    RuleTable rules;
    rules.values["grid"] = 10;
    BOOST_TEST(rules.on_grid(181) == 190);
    BOOST_TEST(rules.on_grid(190) == 190);
    BOOST_TEST(rules.on_grid(-15) == -10);
}

// On a 10 nm grid the least distances round up (Mn_b 0.215 um, Mn_c 0.005 um),
// the wide-line threshold rounds down (M1_e_w 0.305 um) and values on the grid stay.
BOOST_AUTO_TEST_CASE(lengths_go_onto_the_file_grid)
{
    Technology technology = load_technology(kit_root(), case_file("tech_grid_coarser.json"));
    BOOST_TEST(technology.rules.grid() == 10);
    BOOST_TEST(technology.rules.nm("Mn_b") == 220);
    BOOST_TEST(technology.rules.nm("Mn_c") == 10);
    BOOST_TEST(technology.rules.nm("M1_e_w") == 300);
    BOOST_TEST(technology.rules.nm("Cnt_a") == 160);
    BOOST_TEST(technology.rules.nm("V1_a") == 190);
    BOOST_TEST(technology.rules.nm("Gat_a") == 130);
    BOOST_TEST(technology.rules.area_nm2("M1_d") == 90000);

    Technology kit = load_technology(kit_root());
    BOOST_TEST(kit.rules.nm("Mn_c") == 5);
    BOOST_TEST(kit.rules.nm("M1_e_w") == 300);
}

// a Via1 of 0.19 um cannot be drawn on a 20 nm grid
BOOST_AUTO_TEST_CASE(cut_off_the_grid)
{
    std::string message = load_error(kit_root(), case_file("tech_grid_too_coarse.json"));
    BOOST_TEST(message.find(kit_root() + "/" + default_rules + ": key V1_a: 190 nm is off the manufacturing grid of 20 nm") !=
                   std::string::npos,
               message);
}

BOOST_AUTO_TEST_CASE(zero_or_garbled_grid)
{
    std::string zero = load_error(kit_root(), case_file("tech_grid_zero.json"));
    BOOST_TEST(zero.find(case_file("tech_grid_zero.json") + ": key grid: must be positive") != std::string::npos, zero);
    std::string garbled = load_error(kit_root(), case_file("tech_grid_garbled.json"));
    BOOST_TEST(garbled.find(case_file("tech_grid_garbled.json") + ": key grid: value \"five\" is not a number") !=
                   std::string::npos,
               garbled);
}

BOOST_AUTO_TEST_CASE(unknown_names)
{
    RuleTable rules;
    BOOST_CHECK_THROW(rules.nm("M1_b"), ZgsError);
    BOOST_CHECK_THROW(LayerMap{}.at(Layer::Metal2), ZgsError);
}
