// ==========================================================================
// test_block.cpp  unit tests of the routed block's netlist
// ==========================================================================
#include <map>
#include <set>
#include <sstream>

#include "block.hpp"
#include "check.hpp"

using namespace sumcell;

namespace {

std::string pin_net(const BlockInstance& instance, const std::string& pin) {
    for (const auto& entry : instance.pins) {
        if (entry.first == pin) return entry.second;
    }
    return "(no pin " + pin + ")";
}

const BlockInstance& named(const Block& block, const std::string& name) {
    for (const BlockInstance& instance : block.instances) {
        if (instance.name == name) return instance;
    }
    throw BlockError("no instance " + name);
}

}  // namespace

// --------------------------------------------------------------------------
// Plan
// --------------------------------------------------------------------------

TEST(block_width_is_one_to_sixteen_bits) {
    CHECK_THROWS(BlockError, plan_block(0), "0 bits, not 1 to 16");
    CHECK_THROWS(BlockError, plan_block(17), "17 bits, not 1 to 16");
    CHECK_EQUAL(plan_block(1).chain.size(), std::size_t(7));
    CHECK_EQUAL(plan_block(16).chain.size(), std::size_t(97));
}

TEST(block_chain_loads_operands_then_captures_outputs) {
    const Block block = plan_block(4);
    CHECK(block.chain == std::vector<std::string>({"op_a0",   "op_a1",   "op_a2",   "op_a3",   "op_b0",
                                                   "op_b1",   "op_b2",   "op_b3",   "op_ci",   "cap_s0",
                                                   "cap_s1",  "cap_s2",  "cap_s3",  "cap_c1",  "cap_c2",
                                                   "cap_c3",  "cap_c4",  "cap_x0",  "cap_x1",  "cap_x2",
                                                   "cap_x3",  "cap_xn0", "cap_xn1", "cap_xn2", "cap_xn3"}));

    // each flip-flop shifts from the one before it
    std::string previous = "scan_in";
    for (const std::string& name : block.chain) {
        const BlockInstance& flop = named(block, name);
        CHECK_EQUAL(flop.cell, std::string("sg13g2_sdfrbp_1"));
        CHECK_EQUAL(pin_net(flop, "SCD"), previous);
        previous = pin_net(flop, "Q");
    }
    CHECK_EQUAL(previous, std::string("scan_out"));

    // operands hold while the chain captures
    CHECK_EQUAL(pin_net(named(block, "op_b2"), "D"), std::string("b2"));
    CHECK_EQUAL(pin_net(named(block, "op_b2"), "Q"), std::string("b2"));
    CHECK_EQUAL(pin_net(named(block, "cap_c3"), "D"), std::string("c3"));
}

TEST(block_ripples_the_carry_and_compares_each_bit) {
    const Block block = plan_block(4);
    CHECK_EQUAL(pin_net(named(block, "fa0"), "CI"), std::string("ci"));
    CHECK_EQUAL(pin_net(named(block, "fa2"), "CI"), std::string("c2"));
    CHECK_EQUAL(pin_net(named(block, "fa2"), "CO"), std::string("c3"));
    CHECK_EQUAL(pin_net(named(block, "fa3"), "S"), std::string("s3"));
    CHECK_EQUAL(pin_net(named(block, "cmp1"), "A"), std::string("a1"));
    CHECK_EQUAL(pin_net(named(block, "cmp1"), "XN"), std::string("xn1"));
}

TEST(block_library_outputs_each_reach_a_flip_flop) {
    const Block block = plan_block(4);
    std::set<std::string> captured;
    for (const BlockInstance& instance : block.instances) {
        if (instance.cell == "sg13g2_sdfrbp_1") captured.insert(pin_net(instance, "D"));
    }
    std::map<std::string, int> cells;
    for (const BlockInstance& instance : block.instances) {
        if (instance.cell == "sg13g2_sdfrbp_1") continue;
        ++cells[instance.cell];
        for (const auto& pin : instance.pins) {
            const bool output = pin.first == "S" || pin.first == "CO" || pin.first == "X" || pin.first == "XN";
            if (output) CHECK(captured.count(pin.second) == 1);
        }
    }
    CHECK_EQUAL(cells["su_fa_1"], 4);
    CHECK_EQUAL(cells["su_xnx2_1"], 4);
}

// --------------------------------------------------------------------------
// Verilog
// --------------------------------------------------------------------------

TEST(block_verilog_declares_every_net_once) {
    std::ostringstream text;
    write_block_verilog(text, plan_block(2));
    const std::string verilog = text.str();
    CHECK(verilog.find("module su_block (clk, rst_n, scan_en, scan_in, scan_out);") != std::string::npos);
    CHECK(verilog.find("su_fa_1 fa1 (.A(a1), .B(b1), .CI(c1), .S(s1), .CO(c2));") != std::string::npos);
    CHECK(verilog.find("sg13g2_sdfrbp_1 cap_xn1 (.CLK(clk), .RESET_B(rst_n), .SCE(scan_en), .SCD(q_xn0), "
                       ".D(xn1), .Q(scan_out), .Q_N());") != std::string::npos);
    CHECK(verilog.find("\twire c2;\n") != std::string::npos);
    CHECK(verilog.find("\twire scan_out;\n") == std::string::npos);
    CHECK(verilog.find("\twire q_xn1;\n") == std::string::npos);
    CHECK(verilog.find("endmodule") != std::string::npos);
}
