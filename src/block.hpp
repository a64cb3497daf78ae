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

// Four bits a word let four distinct words set every column both high and low, while the sixteen
// bits and their eight update flip-flops keep the routed stage short.
constexpr int ARRAY_WORDS  = 4;
constexpr int WORD_BITS    = 4;
constexpr int ADDRESS_BITS = 2;

struct BlockInstance {
    std::string cell;
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net
};

// The scan flip-flops come first in chain order, from scan_in to scan_out, then the update
// register, its decode and the library's cells.
struct Block {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> chain;  // flip-flop names, scan_in side first
    std::vector<BlockInstance> instances;
};

// su_block: a ripple adder of su_fa_1, a su_xnx2_1 comparator on each operand bit and a latch array
// of su_latbit_1 behind an update register, loaded and captured by a chain of sg13g2_sdfrbp_1;
// adder bits from 1 to 16
Block plan_block(int bits);

// every cell known, every input driven, one driver a net except the three-state columns
void check_block(const Block& block);

void write_block_verilog(std::ostream& out, const Block& block);

}  // namespace sumcell
