#include "gds/writer.hpp"

#include <cmath>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace aglo::gds {

namespace {

// RECORD TYPES

constexpr std::uint8_t HEADER = 0x00;
constexpr std::uint8_t BGNLIB = 0x01;
constexpr std::uint8_t LIBNAME = 0x02;
constexpr std::uint8_t UNITS = 0x03;
constexpr std::uint8_t ENDLIB = 0x04;
constexpr std::uint8_t BGNSTR = 0x05;
constexpr std::uint8_t STRNAME = 0x06;
constexpr std::uint8_t ENDSTR = 0x07;
constexpr std::uint8_t BOUNDARY = 0x08;
constexpr std::uint8_t SREF = 0x0A;
constexpr std::uint8_t TEXT = 0x0C;
constexpr std::uint8_t LAYER = 0x0D;
constexpr std::uint8_t DATATYPE = 0x0E;
constexpr std::uint8_t XY = 0x10;
constexpr std::uint8_t ENDEL = 0x11;
constexpr std::uint8_t SNAME = 0x12;
constexpr std::uint8_t TEXTTYPE = 0x16;
constexpr std::uint8_t STRING = 0x19;

// DATA TYPES

constexpr std::uint8_t NO_DATA = 0;
constexpr std::uint8_t INT16 = 2;
constexpr std::uint8_t INT32 = 3;
constexpr std::uint8_t REAL8 = 5;
constexpr std::uint8_t ASCII = 6;

constexpr int STREAM_VERSION = 600;
constexpr std::size_t MAX_RECORD_BYTES = 0xFFFF;
constexpr std::size_t MAX_BOUNDARY_POINTS = 8190;  // 8191 with the closing one fill an XY record
constexpr std::size_t DATE_SHORTS = 12;

// BYTE ENCODING

void put(std::string& bytes, std::uint64_t value, int width) {
    for (int shift = 8 * (width - 1); shift >= 0; shift -= 8)
        bytes.push_back(static_cast<char>((value >> shift) & 0xFF));
}

std::int32_t coordinate(geometry::Coord value) {
    if (value < std::numeric_limits<std::int32_t>::min() ||
        value > std::numeric_limits<std::int32_t>::max())
        throw std::range_error("GDSII coordinate out of 32-bit range: " + std::to_string(value));
    return static_cast<std::int32_t>(value);
}

std::int16_t layer_number(int value) {
    if (value < 0 || value > std::numeric_limits<std::int16_t>::max())
        throw std::range_error("GDSII layer or datatype out of range: " + std::to_string(value));
    return static_cast<std::int16_t>(value);
}

// RECORD WRITING

class RecordWriter {
public:
    void empty(std::uint8_t record) { emit(record, NO_DATA, {}); }

    void int16(std::uint8_t record, const std::vector<std::int16_t>& values) {
        std::string payload;
        for (std::int16_t value : values) put(payload, static_cast<std::uint16_t>(value), 2);
        emit(record, INT16, payload);
    }

    void real8(std::uint8_t record, const std::vector<double>& values) {
        std::string payload;
        for (double value : values) put(payload, pack_real8(value), 8);
        emit(record, REAL8, payload);
    }

    void ascii(std::uint8_t record, const std::string& text) {
        if (text.empty()) throw std::invalid_argument("GDSII string must not be empty");
        std::string payload = text;
        if (payload.size() % 2 != 0) payload.push_back('\0');
        emit(record, ASCII, payload);
    }

    void xy(const std::vector<geometry::Point>& points) {
        std::string payload;
        for (const auto& point : points) {
            put(payload, static_cast<std::uint32_t>(coordinate(point.x)), 4);
            put(payload, static_cast<std::uint32_t>(coordinate(point.y)), 4);
        }
        emit(XY, INT32, payload);
    }

    const std::string& bytes() const { return bytes_; }

private:
    void emit(std::uint8_t record, std::uint8_t type, const std::string& payload) {
        const std::size_t length = payload.size() + 4;
        if (length > MAX_RECORD_BYTES)
            throw std::invalid_argument("GDSII record too long: " + std::to_string(length) +
                                        " bytes");

        put(bytes_, length, 2);
        bytes_.push_back(static_cast<char>(record));
        bytes_.push_back(static_cast<char>(type));
        bytes_ += payload;
    }

    std::string bytes_;
};

// ELEMENTS

void write_boundary(RecordWriter& records, const Boundary& boundary) {
    const std::size_t count = boundary.points.size();
    if (count < 3 || count > MAX_BOUNDARY_POINTS)
        throw std::invalid_argument("GDSII boundary needs 3 to " +
                                    std::to_string(MAX_BOUNDARY_POINTS) + " points, got " +
                                    std::to_string(count));

    std::vector<geometry::Point> ring = boundary.points;
    ring.push_back(ring.front());

    records.empty(BOUNDARY);
    records.int16(LAYER, {layer_number(boundary.layer.layer)});
    records.int16(DATATYPE, {layer_number(boundary.layer.datatype)});
    records.xy(ring);
    records.empty(ENDEL);
}

void write_text(RecordWriter& records, const Text& text) {
    records.empty(TEXT);
    records.int16(LAYER, {layer_number(text.layer.layer)});
    records.int16(TEXTTYPE, {layer_number(text.layer.datatype)});
    records.xy({text.at});
    records.ascii(STRING, text.text);
    records.empty(ENDEL);
}

void write_reference(RecordWriter& records, const Reference& reference) {
    records.empty(SREF);
    records.ascii(SNAME, reference.structure);
    records.xy({reference.at});
    records.empty(ENDEL);
}

// The whole stream is built in memory first, so a library that fails validation
// leaves the output stream or file untouched.
std::string encode(const Library& library) {
    RecordWriter records;
    const std::vector<std::int16_t> no_date(DATE_SHORTS, 0);

    records.int16(HEADER, {STREAM_VERSION});
    records.int16(BGNLIB, no_date);
    records.ascii(LIBNAME, library.name);
    records.real8(UNITS, {library.user_units_per_db, library.metres_per_db});

    for (const auto& structure : library.structures) {
        records.int16(BGNSTR, no_date);
        records.ascii(STRNAME, structure.name);
        for (const auto& boundary : structure.boundaries) write_boundary(records, boundary);
        for (const auto& text : structure.texts) write_text(records, text);
        for (const auto& reference : structure.references) write_reference(records, reference);
        records.empty(ENDSTR);
    }

    records.empty(ENDLIB);
    return records.bytes();
}

}  // namespace

// STREAM OUTPUT

void write(const Library& library, std::ostream& out) {
    const std::string bytes = encode(library);
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!out) throw std::runtime_error("GDSII stream write failed");
}

void write_file(const Library& library, const std::string& path) {
    const std::string bytes = encode(library);

    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot open " + path + " for writing");
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path);
}

// REAL NUMBERS

std::uint64_t pack_real8(double value) {
    if (!std::isfinite(value)) throw std::range_error("GDSII real must be finite");
    if (value == 0.0) return 0;

    const std::uint64_t sign = value < 0.0 ? 1 : 0;
    double fraction = std::fabs(value);
    int exponent = 64;
    while (fraction >= 1.0) {
        fraction /= 16.0;
        ++exponent;
    }
    while (fraction < 1.0 / 16.0) {
        fraction *= 16.0;
        --exponent;
    }
    if (exponent < 0 || exponent > 127)
        throw std::range_error("value outside the GDSII real range");

    // Scaling by 2 and 16 is exact in binary, so a double's 53 mantissa bits land
    // unrounded in the 56 available.
    std::uint64_t mantissa = 0;
    for (int bit = 0; bit < 56; ++bit) {
        fraction *= 2.0;
        mantissa <<= 1;
        if (fraction >= 1.0) {
            mantissa |= 1;
            fraction -= 1.0;
        }
    }

    return sign << 63 | static_cast<std::uint64_t>(exponent) << 56 | mantissa;
}

double unpack_real8(std::uint64_t bits) {
    const bool negative = (bits >> 63) != 0;
    const int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    const std::uint64_t mantissa = bits & ((std::uint64_t{1} << 56) - 1);

    const double magnitude = std::ldexp(static_cast<double>(mantissa), 4 * exponent - 56);
    return negative ? -magnitude : magnitude;
}

}  // namespace aglo::gds
