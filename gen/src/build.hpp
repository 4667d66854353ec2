// ============================================================================
// build.hpp           template and device placement of one cell
// ============================================================================
#pragma once

#include "geometry.hpp"
#include "symbolic.hpp"

namespace ipcalm {

// Throws SourceError where a device cannot be drawn as written.
Cell build_cell(const Symbolic &source);

}  // namespace ipcalm
