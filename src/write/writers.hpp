// Output views of a finished cell: GDS, LEF and the pin report.
#pragma once

#include <string>

#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace zgs {

// GDSII stream with a fixed timestamp, so a rebuild gives identical bytes.
void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path);

void write_lef(const CellLayout& cell, const CellTemplate& tmpl, const std::string& path);

void write_pin_report(const CellLayout& cell, const std::string& path);

}  // namespace zgs
