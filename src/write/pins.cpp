#include <sstream>
#include <string>

#include "geom/error.hpp"
#include "write/text.hpp"
#include "write/writers.hpp"

namespace zgs {

std::string pin_report_text(const CellLayout& cell)
{
    std::ostringstream out;
    out << "# zgs pin report for " << cell.name << "\n";

    for (const Pin& pin : cell.pins) {
        out << "\nPIN " << pin.name << ' ' << direction_word(pin.direction) << ' ' << use_word(pin.use) << "\n";
        for (const Rect& r : pin.rects)
            out << "  Metal1 " << um(r.x0) << ' ' << um(r.y0) << ' ' << um(r.x1) << ' ' << um(r.y1) << "\n";
        for (const Rect& r : pin.metal2)
            out << "  Metal2 " << um(r.x0) << ' ' << um(r.y0) << ' ' << um(r.x1) << ' ' << um(r.y1) << "\n";
        for (const auto& [x, y] : pin.access)
            out << "  access " << um(x) << ' ' << um(y) << "\n";
    }

    return out.str();
}

void write_pin_report(const CellLayout& cell, const std::string& path)
{
    write_files({{path, pin_report_text(cell)}});
}

}  // namespace zgs
