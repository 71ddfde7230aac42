#define BOOST_TEST_MODULE gds
#include <boost/test/unit_test.hpp>

#include "gds/writer.hpp"

#include <cmath>
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace aglo;

namespace {

// RECORD PARSING

struct Record {
    int type = 0;
    int data_type = 0;
    std::string payload;
};

std::uint64_t big_endian(const std::string& bytes, std::size_t at, int width) {
    std::uint64_t value = 0;
    for (int i = 0; i < width; ++i)
        value = value << 8 | static_cast<std::uint8_t>(bytes[at + i]);
    return value;
}

std::vector<Record> parse(const std::string& bytes) {
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < bytes.size()) {
        const std::size_t length = big_endian(bytes, at, 2);
        BOOST_REQUIRE_GE(length, 4u);
        BOOST_REQUIRE_LE(at + length, bytes.size());
        records.push_back({static_cast<std::uint8_t>(bytes[at + 2]),
                           static_cast<std::uint8_t>(bytes[at + 3]),
                           bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return records;
}

std::vector<std::int32_t> int32s(const Record& record) {
    std::vector<std::int32_t> values;
    for (std::size_t at = 0; at < record.payload.size(); at += 4)
        values.push_back(static_cast<std::int32_t>(big_endian(record.payload, at, 4)));
    return values;
}

std::int16_t int16(const Record& record) {
    return static_cast<std::int16_t>(big_endian(record.payload, 0, 2));
}

std::string encoded(const gds::Library& library) {
    std::ostringstream out;
    gds::write(library, out);
    return out.str();
}

gds::Library sample() {
    gds::Library library;
    library.name = "AGLO";

    gds::Structure cell;
    cell.name = "ag_inv_1";
    cell.boundaries.push_back({{8, 0}, {{0, 0}, {480, 0}, {480, 160}, {0, 160}}});
    cell.texts.push_back({{8, 25}, "A", {120, -40}});

    gds::Structure top;
    top.name = "top";
    top.references.push_back({"ag_inv_1", {-1000, 2000}});

    library.structures = {cell, top};
    return library;
}

}  // namespace

// REAL NUMBERS

// The often quoted 0x3E4189374BC6A7EF (1e-3) and 0x3944B82FA09B5A53 (1e-9) encode the
// decimal values; the doubles 1e-3 and 1e-9 are exactly 0x...F0 and 0x...54, as KLayout
// and gdstk also write them. All four words read back as the same doubles.
BOOST_AUTO_TEST_CASE(real8_known_words) {
    BOOST_TEST(gds::pack_real8(1e-3) == 0x3E4189374BC6A7F0u);
    BOOST_TEST(gds::pack_real8(1e-9) == 0x3944B82FA09B5A54u);
    BOOST_TEST(gds::unpack_real8(0x3E4189374BC6A7EFu) == 1e-3);
    BOOST_TEST(gds::unpack_real8(0x3944B82FA09B5A53u) == 1e-9);
    BOOST_TEST(gds::pack_real8(1.0) == 0x4110000000000000u);
    BOOST_TEST(gds::pack_real8(0.0) == 0u);
    BOOST_TEST(gds::pack_real8(-2.5) == 0xC128000000000000u);
}

BOOST_AUTO_TEST_CASE(real8_round_trip) {
    for (double value : {1e-70, 1e-9, 1e-3, 0.0625, 0.5, 1.0, 3.141592653589793, 16.0, 1e6, 1e70}) {
        BOOST_TEST(gds::unpack_real8(gds::pack_real8(value)) == value);
        BOOST_TEST(gds::unpack_real8(gds::pack_real8(-value)) == -value);
    }

    // Excess-64 base-16 exponents of 0 to 127 hold magnitudes from 16^-65 to just under 16^63.
    const double top = std::pow(16.0, 63);
    const double bottom = std::pow(16.0, -65);
    for (double sign : {1.0, -1.0}) {
        BOOST_CHECK_NO_THROW(gds::pack_real8(sign * std::nextafter(top, 0.0)));
        BOOST_CHECK_THROW(gds::pack_real8(sign * top), std::range_error);
        BOOST_CHECK_NO_THROW(gds::pack_real8(sign * bottom));
        BOOST_CHECK_THROW(gds::pack_real8(sign * std::nextafter(bottom, 0.0)), std::range_error);
    }
    BOOST_CHECK_THROW(gds::pack_real8(std::nan("")), std::range_error);
}

// STREAM LAYOUT

BOOST_AUTO_TEST_CASE(record_sequence) {
    const auto records = parse(encoded(sample()));

    const std::vector<int> expected = {
        0x00, 0x01, 0x02, 0x03,                    // HEADER BGNLIB LIBNAME UNITS
        0x05, 0x06,                                // BGNSTR STRNAME
        0x08, 0x0D, 0x0E, 0x10, 0x11,              // BOUNDARY
        0x0C, 0x0D, 0x16, 0x10, 0x19, 0x11,        // TEXT
        0x07,                                      // ENDSTR
        0x05, 0x06, 0x0A, 0x12, 0x10, 0x11, 0x07,  // top with SREF
        0x04};                                     // ENDLIB
    std::vector<int> types;
    for (const auto& record : records) types.push_back(record.type);
    BOOST_TEST(types == expected, boost::test_tools::per_element());

    BOOST_TEST(int16(records[0]) == 600);
    BOOST_TEST(records[1].payload == std::string(24, '\0'));
    BOOST_TEST(records[2].payload == "AGLO");
}

BOOST_AUTO_TEST_CASE(units_and_boundary) {
    const auto records = parse(encoded(sample()));

    BOOST_TEST(records[3].data_type == 5);
    BOOST_TEST(gds::unpack_real8(big_endian(records[3].payload, 0, 8)) == 1e-3);
    BOOST_TEST(gds::unpack_real8(big_endian(records[3].payload, 8, 8)) == 1e-9);

    BOOST_TEST(records[5].payload == "ag_inv_1");
    BOOST_TEST(int16(records[7]) == 8);
    BOOST_TEST(int16(records[8]) == 0);
    const std::vector<std::int32_t> ring = {0, 0, 480, 0, 480, 160, 0, 160, 0, 0};
    BOOST_TEST(int32s(records[9]) == ring, boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(text_and_reference) {
    const auto records = parse(encoded(sample()));

    BOOST_TEST(int16(records[12]) == 8);
    BOOST_TEST(int16(records[13]) == 25);
    BOOST_TEST(int32s(records[14]) == std::vector<std::int32_t>({120, -40}),
               boost::test_tools::per_element());
    BOOST_TEST(records[15].payload == std::string("A\0", 2));

    BOOST_TEST(records[21].payload == "ag_inv_1");
    BOOST_TEST(int32s(records[22]) == std::vector<std::int32_t>({-1000, 2000}),
               boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(odd_strings_padded) {
    auto library = sample();
    library.name = "abc";
    const auto records = parse(encoded(library));

    BOOST_TEST(records[2].payload.size() == 4u);
    BOOST_TEST(records[2].payload == std::string("abc\0", 4));
    for (const auto& record : records) BOOST_TEST(record.payload.size() % 2 == 0u);
}

// REJECTED INPUT

BOOST_AUTO_TEST_CASE(coordinate_range) {
    auto library = sample();
    library.structures[0].boundaries[0].points[1].x = std::int64_t{1} << 31;
    BOOST_CHECK_THROW(encoded(library), std::range_error);

    library = sample();
    library.structures[0].texts[0].at.y = -(std::int64_t{1} << 31) - 1;
    BOOST_CHECK_THROW(encoded(library), std::range_error);

    library = sample();
    library.structures[1].references[0].at.x = -(std::int64_t{1} << 31);
    BOOST_CHECK_NO_THROW(encoded(library));
}

BOOST_AUTO_TEST_CASE(boundary_point_count) {
    auto library = sample();
    library.structures[0].boundaries[0].points.resize(2);
    BOOST_CHECK_THROW(encoded(library), std::invalid_argument);

    geometry::Polygon largest;
    for (int i = 0; i < 8190; ++i) largest.push_back({i, i % 2});
    library.structures[0].boundaries[0].points = largest;
    BOOST_CHECK_NO_THROW(encoded(library));

    library.structures[0].boundaries[0].points.push_back({0, 5});
    BOOST_CHECK_THROW(encoded(library), std::invalid_argument);
}

BOOST_AUTO_TEST_CASE(unwritable_path) {
    const std::string path = "/nonexistent-aglo-dir/out.gds";
    try {
        gds::write_file(sample(), path);
        BOOST_FAIL("write_file did not throw");
    } catch (const std::runtime_error& error) {
        BOOST_TEST(std::string(error.what()).find(path) != std::string::npos);
    }
}
