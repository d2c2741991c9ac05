#include "rules/rules.hpp"

#include <boost/json/src.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>

#include "geom/error.hpp"

namespace zgs {

namespace fs = std::filesystem;

namespace {

const char* const default_rules_path = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const char* const tech_rules_path = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";
const char* const layers_path = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc";
const char* const properties_path = "libs.tech/klayout/tech/sg13g2.lyp";
const char* const stdcell_lef_path = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
const char* const tech_lef_path = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

std::string read_text(const fs::path& path, const char* kind)
{
    if (!fs::is_regular_file(path))
        throw ZgsError(path.string() + ": missing " + kind);
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw ZgsError(path.string() + ": cannot read " + kind);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

Coord micrometres_to_nm(double value) { return static_cast<Coord>(std::llround(value * 1e3)); }

Coord square_micrometres_to_nm2(double value) { return static_cast<Coord>(std::llround(value * 1e6)); }

// drc rule files

struct RuleFile {
    std::string path;
    boost::json::object rules;
};

RuleFile read_rule_file(const fs::path& path, const char* kind)
{
    std::string text = read_text(path, kind);

    boost::system::error_code error;
    boost::json::value document = boost::json::parse(text, error);
    if (error)
        throw ZgsError(path.string() + ": not valid JSON (" + error.message() + ")");

    const boost::json::object* top = document.if_object();
    const boost::json::value* rules = top ? top->if_contains("drc_rules") : nullptr;
    if (!rules || !rules->is_object())
        throw ZgsError(path.string() + ": no \"drc_rules\" object");
    return {path.string(), rules->get_object()};
}

std::optional<double> rule_value(const RuleFile& file, const std::string& key)
{
    const boost::json::value* value = file.rules.if_contains(key);
    if (!value)
        return std::nullopt;
    if (!value->is_number())
        throw ZgsError(file.path + ": key " + key + ": value " + boost::json::serialize(*value) +
                       " is not a number");
    return value->to_number<double>();
}

// The tech file wins where both set a key. The deck merges the other way
// round, which makes no difference because the kit's two files agree on every
// shared key.
void merge_rules(RuleTable& table, const RuleFile& defaults, const RuleFile& tech)
{
    auto take = [&](const std::string& key, bool area) {
        std::optional<double> default_value = rule_value(defaults, key);
        std::optional<double> tech_value = rule_value(tech, key);
        const RuleFile* source = tech_value ? &tech : &defaults;
        std::optional<double> value = tech_value ? tech_value : default_value;
        if (!value)
            throw ZgsError(tech.path + ", " + defaults.path + ": key " + key + " is missing from both");
        table.values[key] = area ? square_micrometres_to_nm2(*value) : micrometres_to_nm(*value);
        table.sources[key] = source->path;
    };

    for (const std::string& key : used_length_keys())
        take(key, false);
    for (const std::string& key : used_area_keys())
        take(key, true);

    Coord grid = table.values.at("grid");
    if (grid <= 0)
        throw ZgsError(table.sources.at("grid") + ": key grid: must be positive");

    // Every length goes onto the manufacturing grid. Least distances round up
    // and the wide-line threshold rounds down, both towards the safe side; a
    // cut has one exact size, so a cut off the grid cannot be drawn.
    for (const std::string& key : used_length_keys()) {
        Coord& value = table.values.at(key);
        if (key == "grid" || value % grid == 0)
            continue;
        if (key == "Cnt_a" || key == "V1_a")
            throw ZgsError(table.sources.at(key) + ": key " + key + ": " + std::to_string(value) +
                           " nm is off the manufacturing grid of " + std::to_string(grid) + " nm");
        value = key == "M1_e_w" ? grid_floor(value, grid) : grid_ceil(value, grid);
    }
}

// layer numbers

LayerMap read_layers(const fs::path& deck_path, const fs::path& properties)
{
    std::string deck = read_text(deck_path, "kit file");
    std::map<std::string, LayerKey> found;
    static const std::regex assignment(R"(^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\))");
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, assignment))
            found.emplace(match[1], LayerKey{std::stoi(match[2]), std::stoi(match[3])});
    }

    static const std::pair<Layer, const char*> deck_names[] = {
        {Layer::Activ, "activ_drw"},       {Layer::GatPoly, "gatpoly_drw"},   {Layer::Cont, "cont_drw"},
        {Layer::Metal1, "metal1_drw"},     {Layer::Metal1Pin, "metal1_pin"},  {Layer::Metal1Text, "metal1_text"},
        {Layer::Via1, "via1_drw"},         {Layer::Metal2, "metal2_drw"},     {Layer::Metal2Pin, "metal2_pin"},
        {Layer::Metal2Text, "metal2_text"}, {Layer::NWell, "nwell_drw"},      {Layer::pSD, "psd_drw"},
    };
    LayerMap map;
    for (const auto& [layer, name] : deck_names) {
        auto it = found.find(name);
        if (it == found.end())
            throw ZgsError(deck_path.string() + ": layer " + name + " not found");
        map.keys[layer] = it->second;
    }

    // boundary purpose from the layer properties
    std::string text = read_text(properties, "kit file");
    const std::string boundary_name = "prBoundary.boundary";
    std::size_t name_at = text.find("<name>" + boundary_name + "</name>");
    std::size_t open = name_at == std::string::npos ? name_at : text.rfind("<properties>", name_at);
    std::size_t close = name_at == std::string::npos ? name_at : text.find("</properties>", name_at);
    if (open == std::string::npos || close == std::string::npos)
        throw ZgsError(properties.string() + ": layer " + boundary_name + " not found");
    std::string block = text.substr(open, close - open);
    static const std::regex source(R"(<source>\s*(\d+)/(\d+))");
    std::smatch match;
    if (!std::regex_search(block, match, source))
        throw ZgsError(properties.string() + ": layer " + boundary_name + " has no layer/datatype source");
    map.keys[Layer::Boundary] = LayerKey{std::stoi(match[1]), std::stoi(match[2])};
    return map;
}

// LEF reading

struct LefLine {
    std::vector<std::string> words;
    int number = 0;
    bool terminated = false;  // ends with ';'
};

std::vector<LefLine> lef_lines(const std::string& text)
{
    std::vector<LefLine> result;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        LefLine entry{{}, number, false};
        std::string word;
        while (words >> word) {
            if (!word.empty() && word.back() == ';') {
                word.pop_back();
                entry.terminated = true;
            }
            if (!word.empty())
                entry.words.push_back(word);
        }
        if (!entry.words.empty())
            result.push_back(std::move(entry));
    }
    return result;
}

Coord lef_nm(const std::string& word, const fs::path& path, const LefLine& line, const std::string& item)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw ZgsError(path.string() + ":" + std::to_string(line.number) + ": " + item + ": cannot read \"" +
                       word + "\"");
    return micrometres_to_nm(value);
}

struct MacroRails {
    Coord width = 0, height = 0;
    std::vector<Rect> vdd, vss;
};

// a Metal1 rectangle across the whole cell that straddles the given edge
std::optional<Coord> rail_height(const std::vector<Rect>& rects, Coord cell_width, Coord edge)
{
    for (const Rect& rect : rects)
        if (rect.x0 <= 0 && rect.x1 >= cell_width && rect.y0 < edge && rect.y1 > edge)
            return rect.height();
    return std::nullopt;
}

void read_stdcell_lef(const fs::path& path, CellTemplate& cell)
{
    std::vector<LefLine> lines = lef_lines(read_text(path, "kit file"));

    bool site_found = false;
    bool rail_found = false;
    std::string site, macro, pin, layer;
    MacroRails rails;

    for (const LefLine& line : lines) {
        const std::vector<std::string>& w = line.words;

        // site definition
        if (macro.empty() && site.empty() && w[0] == "SITE" && w.size() == 2) {
            site = w[1];
            continue;
        }
        if (!site.empty()) {
            if (w[0] == "END" && w.size() == 2 && w[1] == site)
                site.clear();
            else if (site == "CoreSite" && w[0] == "SIZE") {
                if (w.size() != 4 || w[2] != "BY")
                    throw ZgsError(path.string() + ":" + std::to_string(line.number) + ": CoreSite SIZE: cannot read");
                cell.site_name = site;
                cell.site_width = lef_nm(w[1], path, line, "CoreSite SIZE");
                cell.site_height = lef_nm(w[3], path, line, "CoreSite SIZE");
                site_found = true;
            }
            continue;
        }

        // rails of the first cell with a full-width VDD rectangle
        if (macro.empty()) {
            if (w[0] == "MACRO" && w.size() == 2) {
                macro = w[1];
                rails = MacroRails{};
            }
            continue;
        }
        if (w[0] == "END" && w.size() == 2 && w[1] == macro) {
            std::optional<Coord> vdd = rail_height(rails.vdd, rails.width, rails.height);
            if (!rail_found && vdd) {
                std::optional<Coord> vss = rail_height(rails.vss, rails.width, 0);
                if (!vss)
                    throw ZgsError(path.string() + ": macro " + macro + ": no full-width VSS rail");
                if (*vss != *vdd)
                    throw ZgsError(path.string() + ": macro " + macro + ": VDD rail " + std::to_string(*vdd) +
                                   " nm and VSS rail " + std::to_string(*vss) + " nm differ");
                cell.rail_width = *vdd;
                rail_found = true;
            }
            macro.clear();
            continue;
        }
        if (rail_found)
            continue;
        if (pin.empty()) {
            if (w[0] == "SIZE" && w.size() == 4 && w[2] == "BY") {
                rails.width = lef_nm(w[1], path, line, "macro " + macro + " SIZE");
                rails.height = lef_nm(w[3], path, line, "macro " + macro + " SIZE");
            } else if (w[0] == "PIN" && w.size() == 2) {
                pin = w[1];
                layer.clear();
            }
            continue;
        }
        if (w[0] == "END" && w.size() == 2 && w[1] == pin) {
            pin.clear();
        } else if (w[0] == "LAYER" && w.size() >= 2) {
            layer = w[1];
        } else if (w[0] == "RECT" && layer == "Metal1" && (pin == "VDD" || pin == "VSS")) {
            std::size_t first = w.size() >= 3 && w[1] == "MASK" ? 3 : 1;
            if (w.size() != first + 4)
                throw ZgsError(path.string() + ":" + std::to_string(line.number) + ": macro " + macro + " pin " +
                               pin + ": cannot read RECT");
            std::string item = "macro " + macro + " pin " + pin + " RECT";
            Rect rect{lef_nm(w[first], path, line, item), lef_nm(w[first + 1], path, line, item),
                      lef_nm(w[first + 2], path, line, item), lef_nm(w[first + 3], path, line, item)};
            (pin == "VDD" ? rails.vdd : rails.vss).push_back(rect);
        }
    }

    if (!site_found)
        throw ZgsError(path.string() + ": SITE CoreSite with SIZE not found");
    if (!rail_found)
        throw ZgsError(path.string() + ": no macro with a full-width Metal1 VDD rail");
}

void read_tech_lef(const fs::path& path, CellTemplate& cell)
{
    std::vector<LefLine> lines = lef_lines(read_text(path, "kit file"));

    struct Tracks {
        const char* layer;
        const char* direction;
        Coord* pitch;
        Coord* offset;
        bool has_direction = false, has_pitch = false, has_offset = false, done = false;
    };
    Tracks tracks[] = {
        {"Metal1", "HORIZONTAL", &cell.m1_track_pitch, &cell.m1_track_offset},
        {"Metal2", "VERTICAL", &cell.m2_track_pitch, &cell.m2_track_offset},
    };

    Tracks* current = nullptr;
    for (const LefLine& line : lines) {
        const std::vector<std::string>& w = line.words;
        // a definition, not a "LAYER Metal1 ;" reference inside a VIA
        if (!current) {
            if (w[0] == "LAYER" && w.size() == 2 && !line.terminated)
                for (Tracks& entry : tracks)
                    if (w[1] == entry.layer && !entry.done)
                        current = &entry;
            continue;
        }
        std::string item = std::string(current->layer) + " " + w[0];
        if (w[0] == "END" && w.size() == 2 && w[1] == current->layer) {
            current->done = true;
            current = nullptr;
        } else if (w[0] == "DIRECTION" && w.size() == 2) {
            if (w[1] != current->direction)
                throw ZgsError(path.string() + ":" + std::to_string(line.number) + ": " + item + " is " + w[1] +
                               ", expected " + current->direction);
            current->has_direction = true;
        } else if (w[0] == "PITCH" && w.size() >= 2) {
            *current->pitch = lef_nm(w[1], path, line, item);
            current->has_pitch = true;
        } else if (w[0] == "OFFSET" && w.size() >= 2) {
            *current->offset = lef_nm(w[1], path, line, item);
            current->has_offset = true;
        }
    }

    for (const Tracks& entry : tracks) {
        const char* missing = !entry.has_direction ? "DIRECTION"
                              : !entry.has_pitch   ? "PITCH"
                              : !entry.has_offset  ? "OFFSET"
                                                   : nullptr;
        if (missing)
            throw ZgsError(path.string() + ": LAYER " + entry.layer + " " + missing + " not found");
        if (*entry.pitch <= 0)
            throw ZgsError(path.string() + ": LAYER " + entry.layer + " PITCH must be positive");
    }
}

}  // namespace

LayerKey LayerMap::at(Layer layer) const
{
    auto it = keys.find(layer);
    if (it == keys.end())
        throw ZgsError(std::string("layer ") + layer_name(layer) + " is not in the layer map");
    return it->second;
}

namespace {

bool is_area_key(const std::string& key)
{
    const std::vector<std::string>& keys = used_area_keys();
    return std::find(keys.begin(), keys.end(), key) != keys.end();
}

Coord rule_lookup(const RuleTable& table, const std::string& key)
{
    auto it = table.values.find(key);
    if (it == table.values.end())
        throw ZgsError("rule " + key + " was not loaded");
    return it->second;
}

}  // namespace

Coord RuleTable::nm(const std::string& key) const
{
    if (is_area_key(key))
        throw ZgsError("rule " + key + " is an area, read it with area_nm2");
    return rule_lookup(*this, key);
}

Coord RuleTable::area_nm2(const std::string& key) const
{
    if (!is_area_key(key))
        throw ZgsError("rule " + key + " is not an area rule");
    return rule_lookup(*this, key);
}

Coord RuleTable::on_grid(Coord value) const { return grid_ceil(value, grid()); }

const std::string& RuleTable::source(const std::string& key) const
{
    auto it = sources.find(key);
    if (it == sources.end())
        throw ZgsError("rule " + key + " was not loaded");
    return it->second;
}

const std::vector<std::string>& used_length_keys()
{
    static const std::vector<std::string> keys = {
        "grid",  "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b",  "Gat_c", "Gat_d",  "Cnt_a", "Cnt_b",
        "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a",  "M1_b",   "M1_c1", "V1_a",   "V1_b",  "V1_c",
        "V1_c1", "Vn_c1", "M1_e", "M1_e_w", "M1_e_cr", "Mn_a",  "Mn_b",  "Mn_c",  "NW_a",  "NW_b",   "NW_c",  "NW_d",   "NW_e",  "NW_f",
        "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    };
    return keys;
}

const std::vector<std::string>& used_area_keys()
{
    static const std::vector<std::string> keys = {"Act_d", "Gat_e", "M1_d", "Mn_d", "pSD_k"};
    return keys;
}

Technology load_technology(const std::string& kit_root, const std::string& rules_file)
{
    fs::path root(kit_root);
    Technology technology;
    technology.kit_root = kit_root;

    RuleFile defaults = read_rule_file(root / default_rules_path, "kit file");
    RuleFile tech = rules_file.empty() ? read_rule_file(root / tech_rules_path, "kit file")
                                       : read_rule_file(rules_file, "rules file");
    merge_rules(technology.rules, defaults, tech);

    technology.layers = read_layers(root / layers_path, root / properties_path);

    read_stdcell_lef(root / stdcell_lef_path, technology.cell);
    read_tech_lef(root / tech_lef_path, technology.cell);
    return technology;
}

}  // namespace zgs
