// ==========================================================================
// place.hpp  fingers, gate columns and the search for their order
// ==========================================================================
#pragma once

#include <string>
#include <vector>

#include "cdl.hpp"
#include "geometry.hpp"

namespace sumcell {

enum Row { PMOS = 0, NMOS = 1 };

struct Finger {
    std::string device;
    int row = PMOS;
    int index = 0;  // finger of its device
    std::string gate, left, right;
    Coord width = 0;
};

// widths of f fingers on the layout grid that add up to total, the larger ones first
std::vector<Coord> finger_widths(Coord total, int fingers, Coord grid);

// Each device in the fewest fingers that its row's band holds, never fewer than ng times m. Throws
// LayoutError naming the device and rule Act_a when a finger would be narrower than the least Activ.
std::vector<Finger> fold_devices(const Subckt& schematic, Coord p_band, Coord n_band, Coord least, Coord grid);

// one gate column: a PMOS and an NMOS finger on one gate net, or one finger alone
struct Column {
    int finger[2] = {-1, -1};  // per row, index into the fingers
    bool flip[2]  = {false, false};
    bool gap      = false;  // an empty position before it, where a row breaks its diffusion
};

struct Order {
    std::vector<Column> columns;
    int breaks  = 0;  // empty positions
    int density = 0;  // most signal nets across one cut
    Coord poly  = 0;  // gate poly length, summed over columns
    std::vector<int> cuts;  // signal nets across the cut after each column
};

struct SearchLimits {
    long visits = 4000000;  // orders and partial orders visited
    int keep    = 12;       // ranked orders returned
    int most_density = 1 << 20;  // orders above this are not kept (a failed route's cut supply)
};

struct SearchResult {
    std::vector<Order> orders;  // best first
    long visited  = 0;
    bool complete = false;  // the search finished inside its count
};

// left and right diffusion nets of a finger as placed
const std::string& left_net(const Finger& finger, bool flip);
const std::string& right_net(const Finger& finger, bool flip);

// Branch and bound over column orders. Ranks by breaks, then density, then poly length; equal orders
// keep the first found, and the walk is deterministic.
SearchResult search_orders(const std::vector<Finger>& fingers, const SearchLimits& limits);

// true where the two rows meet at that column boundary without a break
bool joins(const std::vector<Finger>& fingers, const Column& a, const Column& b, int row);

}  // namespace sumcell
