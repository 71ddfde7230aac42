#pragma once

#include "files.hpp"
#include "kit/kit.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace aglo::test {

// The kit under PDK_ROOT, opened once
inline const kit::Kit& real_kit() {
    static const kit::Kit kit = kit::Kit::open(kit::pdk_root_from_environment(), "ihp-sg13g2");
    return kit;
}

}  // namespace aglo::test
