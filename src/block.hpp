// ==========================================================================
// block.hpp  structural netlist of the routed test block
// ==========================================================================
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace sumcell {

struct BlockError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct BlockInstance {
    std::string cell;
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net
};

// The scan flip-flops come first in chain order, from scan_in to scan_out, then the library's cells.
struct Block {
    std::string name;
    std::vector<std::string> chain;  // flip-flop names, scan_in side first
    std::vector<BlockInstance> instances;
};

// su_block: a ripple adder of su_fa_1 and a su_xnx2_1 comparator on each operand bit, loaded and
// captured by a chain of sg13g2_sdfrbp_1; bits from 1 to 16
Block plan_block(int bits);

void write_block_verilog(std::ostream& out, const Block& block);

}  // namespace sumcell
