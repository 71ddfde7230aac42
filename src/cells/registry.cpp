#include "cells/generator.hpp"
#include "cells/stick.hpp"

namespace aglo::cells {

std::unique_ptr<layout::CellLayout> draw(const kit::Kit& kit, const Description& description,
                                         const Sizing& sizing) {
    if (description.family == "nand") return draw_nand(kit, description, sizing);
    if (description.family == "nor") return draw_nor(kit, description, sizing);
    if (description.family == "aoi21" || description.family == "oai21") return draw_split21(kit, description, sizing);
    if (description.family == "pdslice") return draw_leaves(kit, description, complete_sizing(description, sizing));
    throw DescriptionError(description.file.string() + ": family: no generator for " + description.family);
}

// A name "KEY/N" is one of N equal copies of KEY.
double parameter(const Description& description, const Sizing& sizing, const std::string& name) {
    const CopyWidth width = copy_width(name, description.file.string() + ": sizing:");
    const auto found = sizing.find(width.key);
    if (found == sizing.end())
        throw DescriptionError(description.file.string() + ": sizing: " + width.key + ": missing");
    return found->second / width.copies;
}

}  // namespace aglo::cells
