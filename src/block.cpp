// ==========================================================================
// block.cpp  structural netlist of the routed test block
// ==========================================================================
#include "block.hpp"

#include <set>

namespace sumcell {

namespace {

const char* const SCAN_FLOP = "sg13g2_sdfrbp_1";

std::string bit(const std::string& stem, int index) {
    return stem + std::to_string(index);
}

// --------------------------------------------------------------------------
// Scan chain
// --------------------------------------------------------------------------

struct ChainBuilder {
    Block& block;
    std::string previous = "scan_in";

    // an operand register holds its value while the chain captures
    void operand(const std::string& net) {
        add("op_" + net, net, net);
    }

    void capture(const std::string& net) {
        add("cap_" + net, net, "q_" + net);
    }

    void add(const std::string& name, const std::string& data, const std::string& output) {
        block.instances.push_back({SCAN_FLOP, name,
                                   {{"CLK", "clk"},
                                    {"RESET_B", "rst_n"},
                                    {"SCE", "scan_en"},
                                    {"SCD", previous},
                                    {"D", data},
                                    {"Q", output},
                                    {"Q_N", ""}}});
        block.chain.push_back(name);
        previous = output;
    }
};

}  // namespace

// --------------------------------------------------------------------------
// Plan
// --------------------------------------------------------------------------

Block plan_block(int bits) {
    if (bits < 1 || bits > 16) throw BlockError("block width of " + std::to_string(bits) + " bits, not 1 to 16");
    Block block;
    block.name = "su_block";

    ChainBuilder chain{block};
    for (int i = 0; i < bits; ++i) chain.operand(bit("a", i));
    for (int i = 0; i < bits; ++i) chain.operand(bit("b", i));
    chain.operand("ci");
    for (int i = 0; i < bits; ++i) chain.capture(bit("s", i));
    for (int i = 1; i <= bits; ++i) chain.capture(bit("c", i));
    for (int i = 0; i < bits; ++i) chain.capture(bit("x", i));
    for (int i = 0; i < bits; ++i) chain.capture(bit("xn", i));

    // the last flip-flop drives the port itself
    BlockInstance& last = block.instances.back();
    for (auto& pin : last.pins) {
        if (pin.first == "Q") pin.second = "scan_out";
    }

    for (int i = 0; i < bits; ++i) {
        const std::string carry_in = i == 0 ? "ci" : bit("c", i);
        block.instances.push_back({"su_fa_1", bit("fa", i),
                                   {{"A", bit("a", i)},
                                    {"B", bit("b", i)},
                                    {"CI", carry_in},
                                    {"S", bit("s", i)},
                                    {"CO", bit("c", i + 1)}}});
    }
    for (int i = 0; i < bits; ++i) {
        block.instances.push_back(
            {"su_xnx2_1", bit("cmp", i), {{"A", bit("a", i)}, {"B", bit("b", i)}, {"X", bit("x", i)}, {"XN", bit("xn", i)}}});
    }
    return block;
}

// --------------------------------------------------------------------------
// Verilog
// --------------------------------------------------------------------------

void write_block_verilog(std::ostream& out, const Block& block) {
    const std::set<std::string> ports = {"clk", "rst_n", "scan_en", "scan_in", "scan_out"};
    std::set<std::string> wires;
    for (const BlockInstance& instance : block.instances) {
        for (const auto& pin : instance.pins) {
            if (!pin.second.empty() && !ports.count(pin.second)) wires.insert(pin.second);
        }
    }

    out << "// ==========================================================================\n"
        << "// " << block.name << ".v  routed test block, written by sumcell block\n"
        << "// ==========================================================================\n\n"
        << "module " << block.name << " (clk, rst_n, scan_en, scan_in, scan_out);\n\n"
        << "\tinput clk, rst_n, scan_en, scan_in;\n"
        << "\toutput scan_out;\n\n";
    for (const std::string& wire : wires) out << "\twire " << wire << ";\n";

    std::string cell;
    for (const BlockInstance& instance : block.instances) {
        if (instance.cell != cell) {
            out << "\n\t// " << instance.cell << "\n\n";
            cell = instance.cell;
        }
        out << "\t" << instance.cell << " " << instance.name << " (";
        for (std::size_t i = 0; i < instance.pins.size(); ++i) {
            out << (i ? ", " : "") << "." << instance.pins[i].first << "(" << instance.pins[i].second << ")";
        }
        out << ");\n";
    }
    out << "\nendmodule\n";
}

}  // namespace sumcell
