// ==========================================================================
// cells.cpp  layout recipes of the library cells
// ==========================================================================
#include "cells.hpp"

#include <map>
#include <set>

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
std::vector<Slot> core_slots(const Slot& on_x_core, const Slot& on_xn_core) {
    return {
        on_x_core,
        {"MT7", "MT8"},
        {"MT1", "MT4"},
        {"MPA2", "MNA2"},
        {"MPA1", "MNA1"},
        {"MT3", "MT2"},
        {"MT5", "MT6"},
        on_xn_core,
    };
}

CellView build_xnx2(const RuleTable& rules, const Subckt& schematic, RowReport* report) {
    RowSpec spec;
    spec.cell    = "su_xnx2_1";
    spec.slots   = core_slots({"MPXN", "MNXN"}, {"MPX", "MNX"});
    spec.inputs  = {"A", "B"};
    spec.outputs = {"X", "XN"};
    spec.over    = {"B"};
    return build_row(rules, schematic, spec, report);
}

// --------------------------------------------------------------------------
// su_fa_1
// --------------------------------------------------------------------------

// the devices of the given slots as a schematic of their own, with the given ports
Subckt part_of(const Subckt& schematic, const RowSpec& spec, const std::vector<std::string>& ports) {
    Subckt part;
    part.name  = spec.cell;
    part.ports = ports;
    for (const auto& slot : spec.slots)
        for (const std::string& name : {slot.p, slot.n})
            if (!name.empty()) part.devices.push_back(schematic.device(name));
    return part;
}

// Two rows side by side. The multiplexer row on the left carries p and pn on Metal2 trunks over its
// rows, and the trunks run on over the gate row on the right to its select inverters. A is joined from
// the multiplexer row's carry inverter to the gate row's input pair.
CellView build_fa(const RuleTable& rules, const Subckt& schematic, RowReport* report) {
    RowSpec mux;
    mux.cell    = "su_fa_1_mux";
    mux.slots   = {
        {"MPS", "MNS"},
        {"M1P", "M2N"},
        {"M2P", "M1N"},
        {"MPC2", "MNC2"},
        {"MPC1", "MNC1"},
        {"M4P", "M3N"},
        {"M3P", "M4N"},
        {"MPA3", "MNA3"},
        {"MPCO", "MNCO"},
    };
    mux.inputs  = {"A", "CI"};
    mux.outputs = {"S", "CO"};
    mux.metal2  = {"p", "pn"};

    RowSpec gate;
    gate.cell    = "su_fa_1_gate";
    gate.slots   = core_slots({"MPPN", "MNPN"}, {"MPP", "MNP"});
    gate.inputs  = {"A", "B"};
    gate.outputs = {"p", "pn"};
    gate.over    = {"B"};

    std::size_t placed = mux.slots.size() * 2 + gate.slots.size() * 2;
    if (schematic.devices.size() != placed) {
        std::set<std::string> names;
        for (const RowSpec* spec : {&mux, &gate})
            for (const auto& slot : spec->slots) names.insert({slot.p, slot.n});
        for (const auto& mos : schematic.devices)
            if (!names.count(mos.name)) throw LayoutError(mos.name + ": in the schematic but not placed by the recipe");
    }
    Subckt mux_part  = part_of(schematic, mux, {"S", "CO", "A", "CI", "VDD", "VSS"});
    Subckt gate_part = part_of(schematic, gate, {"p", "pn", "A", "B", "VDD", "VSS"});
    std::vector<JoinedRow> rows(2);
    rows[0].view   = build_row(rules, mux_part, mux, report);
    rows[0].metal2 = mux.metal2;
    rows[1].view   = build_row(rules, gate_part, gate);
    std::vector<PinInfo> ports = {{"S", "OUTPUT", "SIGNAL"}, {"CO", "OUTPUT", "SIGNAL"}, {"A", "INPUT", "SIGNAL"},
                                  {"B", "INPUT", "SIGNAL"},  {"CI", "INPUT", "SIGNAL"},  {"VDD", "INOUT", "POWER"},
                                  {"VSS", "INOUT", "GROUND"}};
    return join_rows(rules, schematic.name, rows, {"p", "pn", "A"}, ports);
}

using Recipe = CellView (*)(const RuleTable&, const Subckt&, RowReport*);

const std::map<std::string, Recipe>& recipes() {
    static const std::map<std::string, Recipe> table = {{"su_fa_1", build_fa}, {"su_xnx2_1", build_xnx2}};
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
