// Design rules, layer numbers and the cell template, read from the kit at run time.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace zgs {

struct LayerKey {
    int layer = 0;
    int datatype = 0;
};

struct LayerMap {
    std::map<Layer, LayerKey> keys;
    LayerKey at(Layer layer) const;
};

struct CellTemplate {
    std::string site_name;         // CoreSite
    Coord site_width = 0;          // 480
    Coord site_height = 0;         // 3780
    Coord rail_width = 0;          // from the VDD rail of a kit cell
    Coord m1_track_pitch = 0;      // horizontal Metal1 tracks, y = offset + pitch * j
    Coord m1_track_offset = 0;
    Coord m2_track_pitch = 0;      // vertical Metal2 tracks, x = offset + pitch * k
    Coord m2_track_offset = 0;
};

class RuleTable {
public:
    // a length rule (deck key such as "M1_b") in nanometres
    Coord nm(const std::string& key) const;
    // an area rule (such as "M1_d") in square nanometres
    Coord area_nm2(const std::string& key) const;
    Coord grid() const { return nm("grid"); }
    // rounded up to the manufacturing grid
    Coord on_grid(Coord value) const;
    // which file gave the value
    const std::string& source(const std::string& key) const;

    std::map<std::string, Coord> values;
    std::map<std::string, std::string> sources;
};

struct Technology {
    std::string kit_root;
    RuleTable rules;
    LayerMap layers;
    CellTemplate cell;
};

// kit_root is the kit folder ($PDK_ROOT/ihp-sg13g2). rules_file replaces the
// kit's tech JSON when not empty.
Technology load_technology(const std::string& kit_root, const std::string& rules_file = "");

// the rule keys that zgs reads; nothing else in the JSON files is parsed
const std::vector<std::string>& used_length_keys();
const std::vector<std::string>& used_area_keys();

}  // namespace zgs
