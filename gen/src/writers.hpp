// ============================================================================
// writers.hpp         GDS, LEF and summary writers
// ============================================================================
#pragma once

#include <ostream>
#include <string>

#include "geometry.hpp"

namespace ipcalm {

void write_gds(const Cell &cell, std::ostream &out);
void write_lef(const Cell &cell, std::ostream &out);
void write_site_lef(std::ostream &out);
void write_summary(const Cell &cell, std::ostream &out);

}  // namespace ipcalm
