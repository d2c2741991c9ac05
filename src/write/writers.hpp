// Output views of a finished cell: GDS, LEF and the pin report.
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "geom/layout.hpp"
#include "rules/rules.hpp"

namespace zgs {

// GDSII stream with a fixed timestamp, so a rebuild gives identical bytes.
std::string gds_stream(const CellLayout& cell, const LayerMap& layers);
std::string lef_text(const CellLayout& cell, const CellTemplate& tmpl);
std::string pin_report_text(const CellLayout& cell);

// Each file is written under a temporary name beside it, and all are renamed once every one is
// complete. A failure before the renames, a folder in the way of any file among them, removes the
// temporary files and leaves the files of an earlier run as they were. The ZgsError names the path.
void write_files(const std::vector<std::pair<std::string, std::string>>& files);

void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path);
void write_lef(const CellLayout& cell, const CellTemplate& tmpl, const std::string& path);
void write_pin_report(const CellLayout& cell, const std::string& path);

}  // namespace zgs
