// ==========================================================================
// engine.hpp  a standard cell drawn from its schematic
// ==========================================================================
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "devices.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "route.hpp"
#include "rules.hpp"

namespace sumcell {

// a drawn cell with its size and pins
struct CellView {
    std::unique_ptr<Cell> cell;
    Coord width  = 0;
    Coord height = 0;
    std::vector<PinInfo> pins;
};

// what a recipe may fix; everything else follows from the schematic and the rule table
struct Recipe {
    std::vector<std::string> pins;  // pin order of the LEF, inputs and outputs
    long visits    = 400000;        // count of the order search
    int orders     = 3;             // ranked orders that the router tries, one after the other
    int most_sites = 12;            // sites past an order's tightest width before it is dropped
    int attempts   = 60;            // routes tried before the cell is refused
};

// choices the engine made, for the datasheet and the tests
struct BuildReport {
    std::vector<Finger> fingers;
    Order order;
    bool search_complete = false;
    long visited = 0;
    int orders_tried = 0;  // routes tried
    int rank = 0;          // the routed order's place among the ranked orders, 0 for the best
    int added_sites  = 0;
    int contacts     = 0;
    int metal2_nets  = 0;
    std::vector<std::string> metal2;  // nets with Metal2
};

// Draws the cell; throws LayoutError naming the device or nets and the rule or room that stops it.
CellView build_cell_from(const RuleTable& rules, const Subckt& schematic, const Recipe& recipe,
                         BuildReport* report = nullptr);

// --------------------------------------------------------------------------
// Pieces exposed for the tests
// --------------------------------------------------------------------------

// y of the routing tracks, bottom first
std::vector<Coord> track_heights(const RuleTable& rules);

// band of Metal2 kept free along each rail for the block's power grid: lowest and highest y
std::pair<Coord, Coord> metal2_band(const RuleTable& rules);

// true where a Metal1 pin from x0 to x1 (cell coordinates) in a cell of the given width holds two
// Via1 landings on the block router's Metal2 tracks in every placement and flip
bool pin_reaches_two_tracks(const RuleTable& rules, Coord x0, Coord x1, Coord width);

}  // namespace sumcell
