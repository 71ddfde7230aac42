#pragma once

#include "geometry/geometry.hpp"

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

namespace aglo::gds {

struct Boundary {
    geometry::LayerKey layer;
    geometry::Polygon points;  // the writer closes the ring
};

struct Text {
    geometry::LayerKey layer;
    std::string text;
    geometry::Point at;
};

struct Reference {
    std::string structure;
    geometry::Point at;
};

struct Structure {
    std::string name;
    std::vector<Boundary> boundaries;
    std::vector<Text> texts;
    std::vector<Reference> references;
};

struct Library {
    std::string name;
    double user_units_per_db = geometry::microns_per_dbu;
    double metres_per_db = geometry::metres_per_dbu;
    std::vector<Structure> structures;
};

void write(const Library& library, std::ostream& out);
void write_file(const Library& library, const std::string& path);

// GDSII 8-byte real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
std::uint64_t pack_real8(double value);
double unpack_real8(std::uint64_t bits);

}  // namespace aglo::gds
