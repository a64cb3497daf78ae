// ==========================================================================
// row.hpp  folded device rows and their channel routing
// ==========================================================================
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "devices.hpp"
#include "lef.hpp"
#include "rules.hpp"

namespace sumcell {

// one gate position of the recipe: a PMOS and an NMOS device of the schematic, either may be ""
struct Slot {
    std::string p;
    std::string n;
};

// A row cell as its recipe gives it: the order of the devices and the pins. Everything else (fingers,
// orientation, shared diffusion, channel tracks, jumpers) follows from the schematic and the rule table.
struct RowSpec {
    std::string cell;
    std::vector<Slot> slots;
    std::vector<std::string> inputs;   // pins on a channel track
    std::vector<std::string> outputs;  // pins on the diffusion stubs of their net
    std::vector<std::string> over;     // gate nets joined in poly above the PMOS row
    std::vector<std::string> metal2;   // nets joined in Metal2, the first over the PMOS row, the second over the NMOS row
};

// choices the builder made, for the datasheet and the tests
struct RowReport {
    std::map<std::string, int> fingers;
    std::map<std::string, Coord> room;  // PMOS devices: the widest single finger that the channel leaves
    int tracks  = 0;
    int jumpers = 0;
    Coord n_limit = 0;  // highest NMOS Activ edge that was allowed
    Coord width   = 0;
};

struct CellView {
    std::unique_ptr<Cell> cell;
    Coord width  = 0;
    Coord height = 0;
    std::vector<PinInfo> pins;
};

// draws the row; throws LayoutError naming the device and the rule or room that stops it
CellView build_row(const RuleTable& rules, const Subckt& schematic, const RowSpec& spec,
                   RowReport* report = nullptr);

// a row of a cell drawn as several rows side by side, with the nets of its RowSpec::metal2
struct JoinedRow {
    CellView view;
    std::vector<std::string> metal2;
};

// Draws rows left to right under one frame. Each joined net meets in Metal2: where a row carries it on
// a trunk, the trunk runs on over the other rows to that net's label there, and a net that two rows
// label is joined from label to label. Only the labels of the ports stay, the first of each name.
// Throws LayoutError naming the nets when the joins break the Metal2 or Via1 space.
CellView join_rows(const RuleTable& rules, const std::string& cell, const std::vector<JoinedRow>& rows,
                   const std::vector<std::string>& joins, const std::vector<PinInfo>& ports);

// widths of f fingers on the layout grid that add up to total, the larger ones first
std::vector<Coord> finger_widths(Coord total, int fingers, Coord grid);

}  // namespace sumcell
