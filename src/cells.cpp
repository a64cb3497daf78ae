// ==========================================================================
// cells.cpp  layout recipes of the library cells
// ==========================================================================
#include "cells.hpp"

#include <map>

#include "devices.hpp"
#include "row.hpp"

namespace sumcell {

namespace {

// --------------------------------------------------------------------------
// su_xnx2_1
// --------------------------------------------------------------------------

// The output inverters sit at the ends, each beside half of the feedback pair. The pass devices come
// next, and the input inverter pair sits in the middle, so that A and B meet the channel in the centre.
// B joins its gates above the PMOS row, over the input pair.
CellView build_xnx2(const RuleTable& rules, const Subckt& schematic, RowReport* report) {
    RowSpec spec;
    spec.cell    = "su_xnx2_1";
    spec.slots   = {
        {"MPXN", "MNXN"},
        {"MT7", "MT8"},
        {"MT1", "MT4"},
        {"MPA2", "MNA2"},
        {"MPA1", "MNA1"},
        {"MT3", "MT2"},
        {"MT5", "MT6"},
        {"MPX", "MNX"},
    };
    spec.inputs  = {"A", "B"};
    spec.outputs = {"X", "XN"};
    spec.over    = {"B"};
    return build_row(rules, schematic, spec, report);
}

using Recipe = CellView (*)(const RuleTable&, const Subckt&, RowReport*);

const std::map<std::string, Recipe>& recipes() {
    static const std::map<std::string, Recipe> table = {{"su_xnx2_1", build_xnx2}};
    return table;
}

}  // namespace

std::vector<std::string> recipe_names() {
    std::vector<std::string> names;
    for (const auto& [name, recipe] : recipes()) names.push_back(name);
    return names;
}

CellView build_cell(const std::string& name, const RuleTable& rules, const Subckt& schematic, RowReport* report) {
    auto found = recipes().find(name);
    if (found == recipes().end()) throw LayoutError(name + ": no layout recipe");
    if (schematic.name != name) throw LayoutError(name + ": the schematic defines " + schematic.name);
    return found->second(rules, schematic, report);
}

}  // namespace sumcell
