#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <string>
#include <vector>

#include "geom/error.hpp"
#include "write/writers.hpp"

namespace zgs {

namespace {

// record types with their data type byte
enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701,
    STRING = 0x1906,
};

// 2000-01-01 00:00:00, twice: modification and access
const std::int16_t fixed_time[12] = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

// vertical middle, horizontal centre
const std::uint16_t centred_text = 0x0005;

// Excess-64 base-16 real: sign bit, 7-bit exponent, 56-bit mantissa below 1.
// The double's 53 significant bits are shifted into place without rounding,
// so the value is exact and matches what KLayout writes.
std::uint64_t gds_real(double value)
{
    if (value == 0.0)
        return 0;

    std::uint64_t sign = 0;
    if (value < 0) {
        sign = std::uint64_t(1) << 63;
        value = -value;
    }

    // value = fraction * 2^power, fraction in [0.5, 1)
    int power = 0;
    double fraction = std::frexp(value, &power);
    auto bits = static_cast<std::uint64_t>(std::ldexp(fraction, 53));

    // smallest exponent with mantissa below 1 and leading hex digit non-zero
    int exponent = power >= 0 ? (power + 3) / 4 : -((-power) / 4);
    int shift = power + 3 - 4 * exponent;
    if (exponent + 64 < 0 || exponent + 64 > 127)
        throw ZgsError("GDS real out of range: " + std::to_string(value));

    return sign | (std::uint64_t(exponent + 64) << 56) | (bits << shift);
}

class Stream {
public:
    void record(std::uint16_t type) { head(type, 0); }

    void int16s(std::uint16_t type, const std::int16_t* values, std::size_t count)
    {
        head(type, 2 * count);
        for (std::size_t i = 0; i < count; ++i)
            put(std::uint16_t(values[i]), 2);
    }

    void int16(std::uint16_t type, int value)
    {
        if (value < std::numeric_limits<std::int16_t>::min() || value > std::numeric_limits<std::int16_t>::max())
            throw ZgsError("GDS value does not fit 16 bits: " + std::to_string(value));
        auto v = std::int16_t(value);
        int16s(type, &v, 1);
    }

    void bits(std::uint16_t type, std::uint16_t value)
    {
        head(type, 2);
        put(value, 2);
    }

    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        head(type, 8 * values.size());
        for (double v : values)
            put(gds_real(v), 8);
    }

    void text(std::uint16_t type, const std::string& s)
    {
        // odd lengths padded with a NUL
        std::size_t padded = s.size() + s.size() % 2;
        head(type, padded);
        bytes += s;
        if (padded != s.size())
            bytes += '\0';
    }

    void xy(const std::vector<Coord>& coords)
    {
        head(XY, 4 * coords.size());
        for (Coord c : coords) {
            if (c < std::numeric_limits<std::int32_t>::min() || c > std::numeric_limits<std::int32_t>::max())
                throw ZgsError("GDS coordinate does not fit 32 bits: " + std::to_string(c));
            put(std::uint32_t(std::int32_t(c)), 4);
        }
    }

    std::string bytes;

private:
    void head(std::uint16_t type, std::size_t data)
    {
        if (data + 4 > 0xFFFF)
            throw ZgsError("GDS record too long");
        put(std::uint16_t(data + 4), 2);
        put(type, 2);
    }

    // big-endian
    void put(std::uint64_t value, int count)
    {
        for (int i = count - 1; i >= 0; --i)
            bytes += char((value >> (8 * i)) & 0xFF);
    }
};

void boundary(Stream& out, LayerKey key, const Rect& r)
{
    out.record(BOUNDARY);
    out.int16(LAYER, key.layer);
    out.int16(DATATYPE, key.datatype);
    out.xy({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
    out.record(ENDEL);
}

void text(Stream& out, LayerKey key, const Label& label)
{
    out.record(TEXT);
    out.int16(LAYER, key.layer);
    out.int16(TEXTTYPE, key.datatype);
    out.bits(PRESENTATION, centred_text);
    out.xy({label.x, label.y});
    out.text(STRING, label.text);
    out.record(ENDEL);
}

}  // namespace

std::string gds_stream(const CellLayout& cell, const LayerMap& layers)
{
    Stream out;

    // library header
    out.int16(HEADER, 600);
    out.int16s(BGNLIB, fixed_time, 12);
    out.text(LIBNAME, "zgs");
    out.reals(UNITS, {1e-3, 1e-9});

    out.int16s(BGNSTR, fixed_time, 12);
    out.text(STRNAME, cell.name);

    // cell outline unless drawn already
    bool has_outline = std::any_of(cell.shapes.begin(), cell.shapes.end(),
                                   [](const Shape& s) { return s.layer == Layer::Boundary; });
    if (!has_outline)
        boundary(out, layers.at(Layer::Boundary), {0, 0, cell.width, cell.height});

    for (const Shape& shape : cell.shapes) {
        if (shape.rect.empty())
            throw ZgsError(cell.name + ": empty " + layer_name(shape.layer) + " shape on net '" + shape.net + "'");
        boundary(out, layers.at(shape.layer), shape.rect);
    }

    for (const Label& label : cell.labels)
        text(out, layers.at(label.layer), label);

    out.record(ENDSTR);
    out.record(ENDLIB);
    return std::string(out.bytes.begin(), out.bytes.end());
}

void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path)
{
    write_files({{path, gds_stream(cell, layers)}});
}

}  // namespace zgs
