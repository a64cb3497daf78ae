// ==========================================================================
// cells.cpp  the library cells that the engine draws
// ==========================================================================
#include "cells.hpp"

#include <map>

#include "devices.hpp"

namespace sumcell {

namespace {

// A recipe fixes the pin order of the LEF and nothing else: the engine folds, orders and routes every
// device from the schematic.
const std::map<std::string, Recipe>& recipes() {
    static const std::map<std::string, Recipe> table = [] {
        std::map<std::string, Recipe> cells;
        cells["su_xnx2_1"].pins = {"X", "XN", "A", "B"};
        cells["su_fa_1"].pins   = {"S", "CO", "A", "B", "CI"};
        cells["su_latbit_1"].pins = {"RBL", "D", "WE", "WE_N", "RE"};
        return cells;
    }();
    return table;
}

}  // namespace

std::vector<std::string> recipe_names() {
    std::vector<std::string> names;
    for (const auto& [name, recipe] : recipes()) names.push_back(name);
    return names;
}

CellView build_cell(const std::string& name, const RuleTable& rules, const Subckt& schematic, BuildReport* report) {
    auto found = recipes().find(name);
    if (found == recipes().end()) throw LayoutError(name + ": no layout recipe");
    if (schematic.name != name) throw LayoutError(name + ": the schematic defines " + schematic.name);
    return build_cell_from(rules, schematic, found->second, report);
}

}  // namespace sumcell
