// ============================================================================
// units.hpp           nm as um text for messages
// ============================================================================
#pragma once

#include <sstream>
#include <string>

#include "rules.hpp"

namespace ipcalm {

inline std::string um(Coord nm) {
    std::ostringstream text;
    text << static_cast<double>(nm) / 1000.0;
    return text.str();
}

}  // namespace ipcalm
