// ==========================================================================
// cells.hpp  layout recipes of the library cells
// ==========================================================================
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geometry.hpp"
#include "lef.hpp"
#include "row.hpp"
#include "rules.hpp"

namespace sumcell {

std::vector<std::string> recipe_names();

// draws the named cell from its schematic; throws LayoutError for a schematic the recipe cannot place
CellView build_cell(const std::string& name, const RuleTable& rules, const Subckt& schematic,
                    RowReport* report = nullptr);

}  // namespace sumcell
