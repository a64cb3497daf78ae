// ==========================================================================
// liberty.hpp  Liberty and Verilog views from characterisation results
// ==========================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "char.hpp"

namespace sumcell {

// one library for one corner; every result must be of that corner
void write_liberty(std::ostream& out, const std::string& library, const Corner& corner,
                   const std::vector<CellResult>& cells);

// Verilog model with specify delays read from the typical tables at SPECIFY_SLEW and SPECIFY_LOAD;
// each conditional path takes its own side state, and ifnone the slowest of them for each edge
void write_verilog(std::ostream& out, const CellResult& typical, const std::string& description);

}  // namespace sumcell
