// ==========================================================================
// cells.hpp  the library cells that the engine draws
// ==========================================================================
#pragma once

#include <string>
#include <vector>

#include "cdl.hpp"
#include "engine.hpp"
#include "rules.hpp"

namespace sumcell {

std::vector<std::string> recipe_names();

// draws the named cell from its schematic; throws LayoutError naming what stops it
CellView build_cell(const std::string& name, const RuleTable& rules, const Subckt& schematic,
                    BuildReport* report = nullptr);

}  // namespace sumcell
