// ============================================================================
// build.hpp           template and device placement of one cell
// ============================================================================
#pragma once

#include "geometry.hpp"
#include "symbolic.hpp"

namespace ipcalm {

// Template, devices and pins, before any routing. Throws SourceError where
// a device cannot be drawn as written.
Cell place_cell(const Symbolic &source);

// The placed cell with its nets routed. Throws SourceError where a device
// cannot be drawn or a net cannot be routed.
Cell build_cell(const Symbolic &source);

}  // namespace ipcalm
