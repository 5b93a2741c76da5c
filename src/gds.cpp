// dalyx GDSII stream writer

#include "io.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>

namespace dalyx {

namespace {

// Record types with their data type in the low byte.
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
    STRING = 0x1906,
};

class Stream {
public:
    void record(Record type, const std::vector<std::uint8_t> &data = {}) {
        std::size_t length = 4 + data.size();
        if (length > 0xFFFF)
            throw Error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes.insert(bytes.end(), data.begin(), data.end());
    }

    void shorts(Record type, const std::vector<int> &values) {
        std::vector<std::uint8_t> data;
        for (int value : values) {
            if (value < std::numeric_limits<std::int16_t>::min() || value > std::numeric_limits<std::int16_t>::max())
                throw Error("GDS value " + std::to_string(value) + " does not fit two bytes");
            auto word = static_cast<std::uint16_t>(static_cast<std::int16_t>(value));
            data.push_back(static_cast<std::uint8_t>(word >> 8));
            data.push_back(static_cast<std::uint8_t>(word));
        }
        record(type, data);
    }

    void points(const std::vector<Coord> &values) {
        std::vector<std::uint8_t> data;
        for (Coord value : values) {
            if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max())
                throw Error("GDS coordinate " + std::to_string(value) + " does not fit four bytes");
            auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
            for (int shift = 24; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>(word >> shift));
        }
        record(XY, data);
    }

    // Strings are padded with a NUL to an even length.
    void text(Record type, const std::string &value) {
        std::vector<std::uint8_t> data(value.begin(), value.end());
        if (data.size() % 2 != 0)
            data.push_back(0);
        record(type, data);
    }

    void reals(Record type, const std::vector<double> &values) {
        std::vector<std::uint8_t> data;
        for (double value : values) {
            std::uint64_t word = real8(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>(word >> shift));
        }
        record(type, data);
    }

    std::vector<std::uint8_t> bytes;

private:
    void put16(std::uint16_t value) {
        bytes.push_back(static_cast<std::uint8_t>(value >> 8));
        bytes.push_back(static_cast<std::uint8_t>(value));
    }

    // Excess-64 base-16 real: sign bit, 7-bit exponent, 56-bit fraction in [1/16, 1).
    static std::uint64_t real8(double value) {
        if (value == 0)
            return 0;
        std::uint64_t sign = value < 0 ? 1 : 0;
        double fraction = std::fabs(value);
        int exponent = 0;
        while (fraction >= 1) {
            fraction /= 16;
            ++exponent;
        }
        while (fraction < 1.0 / 16) {
            fraction *= 16;
            --exponent;
        }
        if (exponent + 64 < 0 || exponent + 64 > 127)
            throw Error("GDS real out of range");
        auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(fraction, 56)));
        return sign << 63 | static_cast<std::uint64_t>(exponent + 64) << 56 | mantissa;
    }
};

// A fixed date, so that equal cells give equal bytes.
const std::vector<int> stamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

void boundary(Stream &stream, LayerId layer, const Rect &rect) {
    stream.record(BOUNDARY);
    stream.shorts(LAYER, {layer.layer});
    stream.shorts(DATATYPE, {layer.datatype});
    stream.points({rect.x0, rect.y0, rect.x1, rect.y0, rect.x1, rect.y1, rect.x0, rect.y1, rect.x0, rect.y0});
    stream.record(ENDEL);
}

}  // namespace

void write_gds(const std::string &path, const CellView &cell, const Kit &kit) {
    Stream stream;

    // Write the library header
    stream.shorts(HEADER, {600});
    stream.shorts(BGNLIB, stamp);
    stream.text(LIBNAME, "dalyx");
    stream.reals(UNITS, {1e-3, 1e-9});

    // Write the one structure
    stream.shorts(BGNSTR, stamp);
    stream.text(STRNAME, cell.name);
    for (const Shape &shape : cell.shapes) {
        if (shape.rect.x0 >= shape.rect.x1 || shape.rect.y0 >= shape.rect.y1)
            throw Error("empty rectangle on " + shape.layer + " of net '" + shape.net + "' in " + cell.name);
        boundary(stream, kit.layer(shape.layer), shape.rect);
    }
    for (const Label &label : cell.labels) {
        LayerId layer = kit.layer(label.layer);
        stream.record(TEXT);
        stream.shorts(LAYER, {layer.layer});
        stream.shorts(TEXTTYPE, {layer.datatype});
        stream.points({label.x, label.y});
        stream.text(STRING, label.text);
        stream.record(ENDEL);
    }
    boundary(stream, kit.outline, Rect{0, 0, cell.width, cell.height});
    stream.record(ENDSTR);
    stream.record(ENDLIB);

    // Write the file
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out)
        throw Error("cannot write " + path);
    out.write(reinterpret_cast<const char *>(stream.bytes.data()), static_cast<std::streamsize>(stream.bytes.size()));
    if (!out)
        throw Error("cannot write " + path);
}

}  // namespace dalyx
