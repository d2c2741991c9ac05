#define BOOST_TEST_MODULE writers
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "geom/error.hpp"
#include "write/writers.hpp"

using namespace zgs;
namespace fs = std::filesystem;

namespace {

LayerMap test_layers()
{
    LayerMap map;
    map.keys = {
        {Layer::Activ, {1, 0}},      {Layer::GatPoly, {5, 0}},     {Layer::Cont, {6, 0}},
        {Layer::Metal1, {8, 0}},     {Layer::Via1, {19, 0}},       {Layer::Metal2, {10, 0}},
        {Layer::NWell, {31, 0}},     {Layer::pSD, {14, 0}},        {Layer::Metal1Pin, {8, 2}},
        {Layer::Metal2Pin, {10, 2}}, {Layer::Metal1Text, {8, 25}}, {Layer::Metal2Text, {10, 25}},
        {Layer::Boundary, {189, 4}},
    };
    return map;
}

CellTemplate test_template()
{
    CellTemplate tmpl;
    tmpl.site_name = "CoreSite";
    tmpl.site_width = 480;
    tmpl.site_height = 3780;
    return tmpl;
}

const Rect a_rect{150, 1520, 410, 1850};
const Rect y_rect{620, 610, 850, 3175};
const Rect vdd_rect{0, 3560, 960, 4000};
const Rect vss_rect{0, -220, 960, 220};
const Rect inner_rect{400, 2400, 560, 2900};
const Rect m2_rect{430, 1000, 630, 2600};

CellLayout test_cell()
{
    CellLayout cell;
    cell.name = "zgs_test_1";
    cell.width = 960;
    cell.height = 3780;

    cell.shapes = {
        {Layer::Activ, {180, 320, 780, 1060}, ""},
        {Layer::Metal1, vdd_rect, "VDD"},
        {Layer::Metal1, vss_rect, "VSS"},
        {Layer::Metal1, a_rect, "A"},
        {Layer::Metal1, y_rect, "Y"},
        {Layer::Metal1, inner_rect, "n1"},
        {Layer::Metal2, m2_rect, "Y"},
        {Layer::Metal1Pin, vdd_rect, "VDD"},
        {Layer::Metal1Pin, vss_rect, "VSS"},
        {Layer::Metal1Pin, a_rect, "A"},
        {Layer::Metal1Pin, y_rect, "Y"},
    };

    Pin a{"A", PinDirection::Input, PinUse::Signal, {a_rect}, false, {{240, 1680}}};
    Pin y{"Y", PinDirection::Output, PinUse::Signal, {y_rect}, false, {{720, 1260}, {720, 1680}}};
    Pin vdd{"VDD", PinDirection::InOut, PinUse::Power, {vdd_rect}, true, {}};
    Pin vss{"VSS", PinDirection::InOut, PinUse::Ground, {vss_rect}, true, {}};
    cell.pins = {a, y, vdd, vss};

    cell.labels = {
        {Layer::Metal1Text, "A", 280, 1685},
        {Layer::Metal1Text, "Y", 735, 1900},
        {Layer::Metal1Text, "VDD", 480, 3780},
        {Layer::Metal1Text, "VSS", 480, 0},
    };
    return cell;
}

// scratch folder per test run
struct Scratch {
    fs::path dir;
    Scratch()
    {
        dir = fs::temp_directory_path() / ("zgs_test_writers_" + std::to_string(::getpid()));
        fs::create_directories(dir);
    }
    ~Scratch() { fs::remove_all(dir); }
    std::string file(const std::string& name) const { return (dir / name).string(); }
};

std::string read_bytes(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

// GDS record walker
struct Record {
    std::uint16_t type = 0;
    std::string data;

    std::int32_t int16(std::size_t i) const
    {
        auto b = reinterpret_cast<const unsigned char*>(data.data()) + 2 * i;
        return std::int16_t(std::uint16_t(b[0] << 8 | b[1]));
    }
    std::int32_t int32(std::size_t i) const
    {
        auto b = reinterpret_cast<const unsigned char*>(data.data()) + 4 * i;
        return std::int32_t(std::uint32_t(b[0]) << 24 | std::uint32_t(b[1]) << 16 | std::uint32_t(b[2]) << 8 | b[3]);
    }
    std::string text() const { return data.substr(0, data.find('\0')); }
};

std::vector<Record> walk(const std::string& bytes)
{
    std::vector<Record> records;
    std::size_t at = 0;
    while (at + 4 <= bytes.size()) {
        auto b = reinterpret_cast<const unsigned char*>(bytes.data()) + at;
        std::size_t length = std::size_t(b[0]) << 8 | b[1];
        BOOST_REQUIRE_GE(length, 4u);
        BOOST_REQUIRE_LE(at + length, bytes.size());
        records.push_back({std::uint16_t(b[2] << 8 | b[3]), bytes.substr(at + 4, length - 4)});
        at += length;
    }
    BOOST_REQUIRE_EQUAL(at, bytes.size());
    return records;
}

// one BOUNDARY or TEXT element
struct Element {
    std::uint16_t kind = 0;
    int layer = -1, datatype = -1, presentation = -1;
    std::vector<std::int32_t> xy;
    std::string string;
};

std::vector<Element> elements(const std::vector<Record>& records)
{
    std::vector<Element> found;
    Element current;
    bool inside = false;
    for (const Record& r : records) {
        switch (r.type) {
        case 0x0800:
        case 0x0C00:
            current = Element{};
            current.kind = r.type;
            inside = true;
            break;
        case 0x0D02: current.layer = r.int16(0); break;
        case 0x0E02:
        case 0x1602: current.datatype = r.int16(0); break;
        case 0x1701: current.presentation = r.int16(0); break;
        case 0x1003:
            for (std::size_t i = 0; i < r.data.size() / 4; ++i)
                current.xy.push_back(r.int32(i));
            break;
        case 0x1906: current.string = r.text(); break;
        case 0x1100:
            BOOST_REQUIRE(inside);
            found.push_back(current);
            inside = false;
            break;
        default: break;
        }
    }
    return found;
}

std::vector<std::int32_t> closed(const Rect& r)
{
    return {std::int32_t(r.x0), std::int32_t(r.y0), std::int32_t(r.x1), std::int32_t(r.y0), std::int32_t(r.x1),
            std::int32_t(r.y1), std::int32_t(r.x0), std::int32_t(r.y1), std::int32_t(r.x0), std::int32_t(r.y0)};
}

std::size_t count_boundaries(const std::vector<Element>& found, int layer, int datatype, const Rect& r)
{
    std::size_t n = 0;
    for (const Element& e : found)
        if (e.kind == 0x0800 && e.layer == layer && e.datatype == datatype && e.xy == closed(r))
            ++n;
    return n;
}

std::string hex(const std::string& bytes)
{
    std::ostringstream out;
    for (unsigned char c : bytes) {
        const char* digits = "0123456789ABCDEF";
        out << digits[c >> 4] << digits[c & 15] << ' ';
    }
    std::string s = out.str();
    return s.substr(0, s.size() - 1);
}

double decode_real(const std::string& eight)
{
    auto b = reinterpret_cast<const unsigned char*>(eight.data());
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i)
        mantissa = mantissa << 8 | b[i];
    double value = std::ldexp(double(mantissa), 4 * ((b[0] & 0x7F) - 64) - 56);
    return b[0] & 0x80 ? -value : value;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

bool has_line(const std::string& text, const std::string& line)
{
    std::istringstream in(text);
    for (std::string l; std::getline(in, l);)
        if (l == line)
            return true;
    return false;
}

std::size_t count_of(const std::string& text, const std::string& what)
{
    std::size_t n = 0;
    for (auto at = text.find(what); at != std::string::npos; at = text.find(what, at + 1))
        ++n;
    return n;
}

// the lines between "PIN name" and "END name"
std::string pin_block(const std::string& lef, const std::string& name)
{
    auto begin = lef.find("  PIN " + name + "\n");
    auto end = lef.find("  END " + name + "\n", begin);
    BOOST_REQUIRE(begin != std::string::npos && end != std::string::npos);
    return lef.substr(begin, end - begin);
}

}  // namespace

BOOST_AUTO_TEST_SUITE(gds)

BOOST_AUTO_TEST_CASE(identical_bytes_twice)
{
    Scratch scratch;
    write_gds(test_cell(), test_layers(), scratch.file("first.gds"));
    write_gds(test_cell(), test_layers(), scratch.file("second.gds"));
    std::string first = read_bytes(scratch.file("first.gds"));
    BOOST_TEST(!first.empty());
    BOOST_TEST(first == read_bytes(scratch.file("second.gds")));
}

BOOST_AUTO_TEST_CASE(library_records)
{
    Scratch scratch;
    write_gds(test_cell(), test_layers(), scratch.file("cell.gds"));
    auto records = walk(read_bytes(scratch.file("cell.gds")));
    BOOST_REQUIRE_GE(records.size(), 8u);

    BOOST_TEST(records[0].type == 0x0002);
    BOOST_TEST(records[0].int16(0) == 600);

    // fixed timestamp
    BOOST_TEST(records[1].type == 0x0102);
    BOOST_REQUIRE_EQUAL(records[1].data.size(), 24u);
    for (int i : {0, 6})
        BOOST_TEST(records[1].int16(i) == 2000);
    for (int i : {1, 2, 7, 8})
        BOOST_TEST(records[1].int16(i) == 1);
    for (int i : {3, 4, 5, 9, 10, 11})
        BOOST_TEST(records[1].int16(i) == 0);

    BOOST_TEST(records[2].type == 0x0206);
    BOOST_TEST(records[2].text() == "zgs");
    BOOST_TEST(records[3].type == 0x0305);
    BOOST_TEST(records[4].type == 0x0502);
    BOOST_TEST(records[4].data == records[1].data);
    BOOST_TEST(records[5].type == 0x0606);
    BOOST_TEST(records[5].text() == "zgs_test_1");

    BOOST_TEST(records[records.size() - 2].type == 0x0700);
    BOOST_TEST(records.back().type == 0x0400);
}

// Many published streams carry 3E 41 89 37 4B C6 A7 EF for 1e-3, the decimal
// value truncated. The double 1e-3 converts exactly to ...A7 F0, which is what
// KLayout writes, and both decode to the same double.
BOOST_AUTO_TEST_CASE(units_reals)
{
    Scratch scratch;
    write_gds(test_cell(), test_layers(), scratch.file("cell.gds"));
    auto records = walk(read_bytes(scratch.file("cell.gds")));
    const Record& units = records.at(3);
    BOOST_REQUIRE_EQUAL(units.type, 0x0305);
    BOOST_REQUIRE_EQUAL(units.data.size(), 16u);

    std::string user = units.data.substr(0, 8);
    std::string database = units.data.substr(8, 8);
    BOOST_TEST(hex(user) == "3E 41 89 37 4B C6 A7 F0");
    BOOST_TEST(hex(database) == "39 44 B8 2F A0 9B 5A 54");
    BOOST_TEST(decode_real(user) == 1e-3);
    BOOST_TEST(decode_real(database) == 1e-9);
    BOOST_TEST(decode_real(std::string("\x3E\x41\x89\x37\x4B\xC6\xA7\xEF", 8)) == 1e-3);
}

BOOST_AUTO_TEST_CASE(shapes_and_text)
{
    Scratch scratch;
    write_gds(test_cell(), test_layers(), scratch.file("cell.gds"));
    auto found = elements(walk(read_bytes(scratch.file("cell.gds"))));

    BOOST_TEST(count_boundaries(found, 8, 0, a_rect) == 1u);
    BOOST_TEST(count_boundaries(found, 8, 2, a_rect) == 1u);
    BOOST_TEST(count_boundaries(found, 8, 0, vss_rect) == 1u);
    BOOST_TEST(count_boundaries(found, 10, 0, m2_rect) == 1u);
    BOOST_TEST(count_boundaries(found, 1, 0, {180, 320, 780, 1060}) == 1u);
    BOOST_TEST(count_boundaries(found, 189, 4, {0, 0, 960, 3780}) == 1u);

    std::size_t texts = 0;
    for (const Element& e : found) {
        if (e.kind != 0x0C00)
            continue;
        ++texts;
        BOOST_TEST(e.layer == 8);
        BOOST_TEST(e.datatype == 25);
        BOOST_TEST(e.presentation == 0x0005);
        if (e.string == "A")
            BOOST_TEST((e.xy == std::vector<std::int32_t>{280, 1685}));
    }
    BOOST_TEST(texts == 4u);
    BOOST_TEST(found.size() == test_cell().shapes.size() + 1 + 4);
}

BOOST_AUTO_TEST_CASE(drawn_outline_kept)
{
    Scratch scratch;
    CellLayout cell = test_cell();
    cell.shapes.push_back({Layer::Boundary, {0, 0, 960, 3780}, ""});
    write_gds(cell, test_layers(), scratch.file("cell.gds"));
    auto found = elements(walk(read_bytes(scratch.file("cell.gds"))));
    BOOST_TEST(count_boundaries(found, 189, 4, {0, 0, 960, 3780}) == 1u);
}

BOOST_AUTO_TEST_CASE(unknown_layer_throws)
{
    Scratch scratch;
    LayerMap layers = test_layers();
    layers.keys.erase(Layer::Metal2);
    BOOST_CHECK_THROW(write_gds(test_cell(), layers, scratch.file("cell.gds")), std::exception);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_SUITE(lef)

BOOST_AUTO_TEST_CASE(macro_header)
{
    Scratch scratch;
    write_lef(test_cell(), test_template(), scratch.file("cell.lef"));
    std::string lef = read_text(scratch.file("cell.lef"));

    BOOST_TEST(lef.rfind("# Generated by zgs from cells/zgs_test_1.cdl; do not edit.\n", 0) == 0u);
    BOOST_TEST(has_line(lef, "VERSION 5.7 ;"));
    BOOST_TEST(has_line(lef, "BUSBITCHARS \"[]\" ;"));
    BOOST_TEST(has_line(lef, "DIVIDERCHAR \"/\" ;"));
    BOOST_TEST(has_line(lef, "MACRO zgs_test_1"));
    BOOST_TEST(has_line(lef, "  CLASS CORE ;"));
    BOOST_TEST(has_line(lef, "  ORIGIN 0 0 ;"));
    BOOST_TEST(has_line(lef, "  FOREIGN zgs_test_1 0 0 ;"));
    BOOST_TEST(has_line(lef, "  SIZE 0.96 BY 3.78 ;"));
    BOOST_TEST(has_line(lef, "  SYMMETRY X Y ;"));
    BOOST_TEST(has_line(lef, "  SITE CoreSite ;"));
    BOOST_TEST(has_line(lef, "END zgs_test_1"));
    BOOST_TEST(lef.size() >= 12);
    BOOST_TEST(lef.substr(lef.size() - 12) == "END LIBRARY\n");

    // the site is the kit's
    BOOST_TEST(count_of(lef, "SITE ") == 1u);
}

BOOST_AUTO_TEST_CASE(pins)
{
    Scratch scratch;
    write_lef(test_cell(), test_template(), scratch.file("cell.lef"));
    std::string lef = read_text(scratch.file("cell.lef"));

    std::string a = pin_block(lef, "A");
    BOOST_TEST(has_line(a, "    DIRECTION INPUT ;"));
    BOOST_TEST(has_line(a, "    USE SIGNAL ;"));
    BOOST_TEST(has_line(a, "      LAYER Metal1 ;"));
    BOOST_TEST(has_line(a, "        RECT 0.15 1.52 0.41 1.85 ;"));

    std::string y = pin_block(lef, "Y");
    BOOST_TEST(has_line(y, "    DIRECTION OUTPUT ;"));
    BOOST_TEST(has_line(y, "        RECT 0.62 0.61 0.85 3.175 ;"));

    std::string vdd = pin_block(lef, "VDD");
    BOOST_TEST(has_line(vdd, "    DIRECTION INOUT ;"));
    BOOST_TEST(has_line(vdd, "    USE POWER ;"));
    BOOST_TEST(has_line(vdd, "        RECT 0 3.56 0.96 4 ;"));

    std::string vss = pin_block(lef, "VSS");
    BOOST_TEST(has_line(vss, "    USE GROUND ;"));
    BOOST_TEST(has_line(vss, "        RECT 0 -0.22 0.96 0.22 ;"));

    // abutment on the rails only
    BOOST_TEST(count_of(lef, "SHAPE ABUTMENT ;") == 2u);
    BOOST_TEST(count_of(vdd, "SHAPE ABUTMENT ;") == 1u);
    BOOST_TEST(count_of(vss, "SHAPE ABUTMENT ;") == 1u);
}

BOOST_AUTO_TEST_CASE(obstructions)
{
    Scratch scratch;
    write_lef(test_cell(), test_template(), scratch.file("cell.lef"));
    std::string lef = read_text(scratch.file("cell.lef"));

    auto begin = lef.find("  OBS\n");
    BOOST_REQUIRE(begin != std::string::npos);
    auto end = lef.find("  END\n", begin);
    BOOST_REQUIRE(end != std::string::npos);
    std::string obs = lef.substr(begin, end - begin);

    BOOST_TEST(obs == "  OBS\n"
                      "      LAYER Metal1 ;\n"
                      "        RECT 0.4 2.4 0.56 2.9 ;\n"
                      "      LAYER Metal2 ;\n"
                      "        RECT 0.43 1 0.63 2.6 ;\n");
}

BOOST_AUTO_TEST_CASE(no_obstructions)
{
    Scratch scratch;
    CellLayout cell = test_cell();
    cell.shapes.erase(cell.shapes.begin() + 5, cell.shapes.begin() + 7);
    write_lef(cell, test_template(), scratch.file("cell.lef"));
    BOOST_TEST(count_of(read_text(scratch.file("cell.lef")), "OBS") == 0u);
}

BOOST_AUTO_TEST_SUITE_END()

BOOST_AUTO_TEST_CASE(pin_report)
{
    Scratch scratch;
    write_pin_report(test_cell(), scratch.file("cell.txt"));
    BOOST_TEST(read_text(scratch.file("cell.txt")) == "# zgs pin report for zgs_test_1\n"
                                                        "\n"
                                                        "PIN A INPUT SIGNAL\n"
                                                        "  Metal1 0.15 1.52 0.41 1.85\n"
                                                        "  access 0.24 1.68\n"
                                                        "\n"
                                                        "PIN Y OUTPUT SIGNAL\n"
                                                        "  Metal1 0.62 0.61 0.85 3.175\n"
                                                        "  access 0.72 1.26\n"
                                                        "  access 0.72 1.68\n"
                                                        "\n"
                                                        "PIN VDD INOUT POWER\n"
                                                        "  Metal1 0 3.56 0.96 4\n"
                                                        "\n"
                                                        "PIN VSS INOUT GROUND\n"
                                                        "  Metal1 0 -0.22 0.96 0.22\n");
}

BOOST_AUTO_TEST_CASE(unwritable_path_throws)
{
    Scratch scratch;
    std::string path = scratch.file("missing/folder/cell");
    auto names_path = [&](const ZgsError& e) { return std::string(e.what()).find(path) != std::string::npos; };

    BOOST_CHECK_EXCEPTION(write_gds(test_cell(), test_layers(), path + ".gds"), ZgsError, names_path);
    BOOST_CHECK_EXCEPTION(write_lef(test_cell(), test_template(), path + ".lef"), ZgsError, names_path);
    BOOST_CHECK_EXCEPTION(write_pin_report(test_cell(), path + ".txt"), ZgsError, names_path);
}

// a pin's own Metal2 is written under the pin, not as obstruction
BOOST_AUTO_TEST_CASE(pin_metal2_is_part_of_the_pin)
{
    Scratch scratch;
    CellLayout cell = test_cell();
    for (Pin& pin : cell.pins)
        if (pin.name == "Y")
            for (const Shape& s : cell.shapes)
                if (s.layer == Layer::Metal2 && s.net == "Y")
                    pin.metal2.push_back(s.rect);
    write_lef(cell, test_template(), scratch.file("cell.lef"));
    std::string lef = read_text(scratch.file("cell.lef"));
    std::string y = pin_block(lef, "Y");
    BOOST_TEST(has_line(y, "      LAYER Metal2 ;"));
    BOOST_TEST(has_line(y, "        RECT 0.43 1 0.63 2.6 ;"));
    BOOST_TEST(count_of(lef, "RECT 0.43 1 0.63 2.6 ;") == 1u);
}

// a folder in the way of the last file: nothing is written, the first file keeps its earlier text
BOOST_AUTO_TEST_CASE(files_are_written_all_or_none)
{
    Scratch scratch;
    std::string first = scratch.file("cell.lef"), last = scratch.file("cell.txt");
    write_files({{first, "earlier\n"}});
    fs::create_directory(last);
    auto names_last = [&](const ZgsError& e) { return std::string(e.what()).find(last) != std::string::npos; };
    BOOST_CHECK_EXCEPTION(write_files({{first, "new\n"}, {last, "new\n"}}), ZgsError, names_last);
    BOOST_TEST(read_text(first) == "earlier\n");
    BOOST_TEST(fs::is_directory(last));
    size_t entries = std::distance(fs::directory_iterator(fs::path(first).parent_path()), fs::directory_iterator());
    BOOST_TEST(entries == 2u);

    fs::remove(last);
    write_files({{first, "new\n"}, {last, "new too\n"}});
    BOOST_TEST(read_text(first) == "new\n");
    BOOST_TEST(read_text(last) == "new too\n");
}
