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

BlockInstance& named(Block& block, const std::string& name) {
    return const_cast<BlockInstance&>(named(static_cast<const Block&>(block), name));
}

std::vector<const BlockInstance*> of_cell(const Block& block, const std::string& cell) {
    std::vector<const BlockInstance*> found;
    for (const BlockInstance& instance : block.instances) {
        if (instance.cell == cell) found.push_back(&instance);
    }
    return found;
}

// the instance whose output pin drives the net, or none for a port or an undriven net
const BlockInstance* driver(const Block& block, const std::string& net) {
    const std::set<std::string> outputs = {"Q", "Q_N", "X", "XN", "Y", "S", "CO"};
    for (const BlockInstance& instance : block.instances) {
        for (const auto& pin : instance.pins) {
            if (outputs.count(pin.first) && pin.second == net) return &instance;
        }
    }
    return nullptr;
}

// the flip-flops and ports behind a net, through the decode's gates
void sources(const Block& block, const std::string& net, std::set<std::string>& found) {
    const BlockInstance* gate = driver(block, net);
    if (!gate) {
        found.insert("port " + net);
    } else if (gate->cell == "sg13g2_sdfrbp_1") {
        found.insert(gate->name);
    } else if (gate->cell == "sg13g2_and2_1" || gate->cell == "sg13g2_and3_1" || gate->cell == "sg13g2_inv_1") {
        for (const auto& pin : gate->pins) {
            if (pin.first == "A" || pin.first == "B" || pin.first == "C") sources(block, pin.second, found);
        }
    } else {
        found.insert("cell " + gate->cell);
    }
}

// the decode's gates evaluated in netlist order from the given nets
std::map<std::string, bool> evaluate(const Block& block, std::map<std::string, bool> values) {
    for (const BlockInstance& instance : block.instances) {
        const bool inverter = instance.cell == "sg13g2_inv_1";
        if (!inverter && instance.cell != "sg13g2_and2_1" && instance.cell != "sg13g2_and3_1") continue;
        bool output = true;
        std::string net;
        for (const auto& pin : instance.pins) {
            if (pin.first == "X" || pin.first == "Y") {
                net = pin.second;
            } else {
                output = output && values.at(pin.second);
            }
        }
        values[net] = inverter ? !output : output;
    }
    return values;
}

std::map<std::string, bool> address(const std::string& stem, int word) {
    std::map<std::string, bool> values;
    for (int i = 0; i < ADDRESS_BITS; ++i) {
        const bool high = (word >> i) & 1;
        values["array_" + stem + std::to_string(i)]        = high;
        values["array_" + stem + std::to_string(i) + "_n"] = !high;
    }
    return values;
}

}  // namespace

// --------------------------------------------------------------------------
// Plan
// --------------------------------------------------------------------------

TEST(block_width_is_one_to_sixteen_bits) {
    CHECK_THROWS(BlockError, plan_block(0), "0 bits, not 1 to 16");
    CHECK_THROWS(BlockError, plan_block(17), "17 bits, not 1 to 16");
    CHECK_EQUAL(plan_block(1).chain.size(), std::size_t(19));
    CHECK_EQUAL(plan_block(16).chain.size(), std::size_t(109));
}

TEST(block_chain_loads_operands_then_captures_outputs) {
    const Block block = plan_block(4);
    CHECK(block.chain == std::vector<std::string>({"op_a0",     "op_a1",     "op_a2",     "op_a3",     "op_b0",
                                                   "op_b1",     "op_b2",     "op_b3",     "op_ci",     "op_data0",
                                                   "op_data1",  "op_data2",  "op_data3",  "op_waddr0", "op_waddr1",
                                                   "op_raddr0", "op_raddr1", "cap_s0",    "cap_s1",    "cap_s2",
                                                   "cap_s3",    "cap_c1",    "cap_c2",    "cap_c3",    "cap_c4",
                                                   "cap_x0",    "cap_x1",    "cap_x2",    "cap_x3",    "cap_xn0",
                                                   "cap_xn1",   "cap_xn2",   "cap_xn3",   "cap_rbl0",  "cap_rbl1",
                                                   "cap_rbl2",  "cap_rbl3"}));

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
            if (instance.cell.rfind("su_", 0) != 0) continue;
            const bool output = pin.first == "S" || pin.first == "CO" || pin.first == "X" || pin.first == "XN" ||
                                pin.first == "RBL";
            if (output) CHECK(captured.count(pin.second) == 1);
        }
    }
    CHECK_EQUAL(cells["su_fa_1"], 4);
    CHECK_EQUAL(cells["su_xnx2_1"], 4);
    CHECK_EQUAL(cells["su_latbit_1"], 16);
}

// --------------------------------------------------------------------------
// Latch array
// --------------------------------------------------------------------------

TEST(block_array_bits_have_every_pin_connected) {
    const Block block = plan_block(4);
    const auto bits = of_cell(block, "su_latbit_1");
    CHECK_EQUAL(bits.size(), std::size_t(ARRAY_WORDS * WORD_BITS));
    for (const BlockInstance* bit : bits) {
        CHECK_EQUAL(bit->pins.size(), std::size_t(5));
        for (const std::string pin : {"RBL", "D", "WE", "WE_N", "RE"}) {
            const std::string net = pin_net(*bit, pin);
            CHECK(!net.empty() && net.find("(no pin") == std::string::npos);
        }
    }
}

TEST(block_columns_share_rbl_by_four_words) {
    const Block block = plan_block(4);
    std::map<std::string, std::set<std::string>> words;  // RBL net, write enables
    std::map<std::string, std::set<std::string>> reads;  // RBL net, read enables
    std::map<std::string, std::set<std::string>> data;   // RBL net, D nets
    for (const BlockInstance* bit : of_cell(block, "su_latbit_1")) {
        words[pin_net(*bit, "RBL")].insert(pin_net(*bit, "WE"));
        reads[pin_net(*bit, "RBL")].insert(pin_net(*bit, "RE"));
        data[pin_net(*bit, "RBL")].insert(pin_net(*bit, "D"));
    }
    CHECK_EQUAL(words.size(), std::size_t(WORD_BITS));
    for (int i = 0; i < WORD_BITS; ++i) {
        const std::string column = "rbl" + std::to_string(i);
        CHECK_EQUAL(words[column].size(), std::size_t(ARRAY_WORDS));
        CHECK_EQUAL(reads[column].size(), std::size_t(ARRAY_WORDS));
        CHECK(data[column] == std::set<std::string>({"array_data" + std::to_string(i)}));
        CHECK_EQUAL(pin_net(named(block, "cap_" + column), "D"), column);
        CHECK(driver(block, column) == nullptr);
    }

    // every word has its own enables
    std::set<std::string> enables;
    for (const auto& entry : words) enables.insert(entry.second.begin(), entry.second.end());
    CHECK(enables == std::set<std::string>({"we0", "we1", "we2", "we3"}));
}

TEST(block_we_n_is_an_inverter_of_we) {
    const Block block = plan_block(4);
    for (const BlockInstance* bit : of_cell(block, "su_latbit_1")) {
        const BlockInstance* inverter = driver(block, pin_net(*bit, "WE_N"));
        CHECK(inverter != nullptr);
        if (!inverter) continue;
        CHECK_EQUAL(inverter->cell, std::string("sg13g2_inv_1"));
        CHECK_EQUAL(pin_net(*inverter, "A"), pin_net(*bit, "WE"));
    }
}

TEST(block_update_register_stands_between_chain_and_array) {
    const Block block = plan_block(4);
    const std::set<std::string> chain(block.chain.begin(), block.chain.end());
    for (const BlockInstance* bit : of_cell(block, "su_latbit_1")) {
        for (const std::string pin : {"D", "WE", "WE_N", "RE"}) {
            std::set<std::string> found;
            sources(block, pin_net(*bit, pin), found);
            CHECK(!found.empty());
            for (const std::string& source : found) {
                const bool update = source.rfind("update_", 0) == 0 && !chain.count(source);
                CHECK(update || source == "port write_enable");
            }
            CHECK_EQUAL(found.count("port write_enable"), std::size_t(pin == "WE" || pin == "WE_N" ? 1 : 0));
        }
    }

    // each update flip-flop holds unless update loads it from the chain
    const auto flops = of_cell(block, "sg13g2_sdfrbp_1");
    int updates = 0;
    for (const BlockInstance* flop : flops) {
        if (chain.count(flop->name)) continue;
        ++updates;
        CHECK_EQUAL(pin_net(*flop, "SCE"), std::string("update"));
        CHECK_EQUAL(pin_net(*flop, "D"), pin_net(*flop, "Q"));
        const BlockInstance* stage = driver(block, pin_net(*flop, "SCD"));
        CHECK(stage != nullptr && chain.count(stage->name) == 1);
    }
    CHECK_EQUAL(updates, WORD_BITS + 2 * ADDRESS_BITS);
}

TEST(block_decode_enables_exactly_the_addressed_word) {
    const Block block = plan_block(4);
    for (int word = 0; word < ARRAY_WORDS; ++word) {
        std::map<std::string, bool> values = address("raddr", word);
        const auto write = address("waddr", word);
        values.insert(write.begin(), write.end());

        // no word line without the write pulse
        values["write_enable"] = false;
        auto result = evaluate(block, values);
        for (int w = 0; w < ARRAY_WORDS; ++w) {
            CHECK_EQUAL(result.at("re" + std::to_string(w)), w == word);
            CHECK_EQUAL(result.at("we" + std::to_string(w)), false);
            CHECK_EQUAL(result.at("we_n" + std::to_string(w)), true);
        }

        values["write_enable"] = true;
        result = evaluate(block, values);
        for (int w = 0; w < ARRAY_WORDS; ++w) {
            CHECK_EQUAL(result.at("we" + std::to_string(w)), w == word);
            CHECK_EQUAL(result.at("we_n" + std::to_string(w)), w != word);
        }
    }
}

// --------------------------------------------------------------------------
// Netlist check
// --------------------------------------------------------------------------

TEST(block_check_refuses_unknown_cells_and_pins) {
    Block block = plan_block(2);
    named(block, "fa0").cell = "su_fa_9";
    CHECK_THROWS(BlockError, check_block(block), "fa0 (su_fa_9): unknown cell");

    block = plan_block(2);
    named(block, "word1_bit0").pins.pop_back();
    CHECK_THROWS(BlockError, check_block(block), "word1_bit0 (su_latbit_1): 4 pins");

    block = plan_block(2);
    named(block, "word1_bit0").pins.back().first = "RE_N";
    CHECK_THROWS(BlockError, check_block(block), "word1_bit0 (su_latbit_1): no pin RE");

    block = plan_block(2);
    named(block, "word1_bit0").pins.back().first = "WE";
    CHECK_THROWS(BlockError, check_block(block), "pin WE listed twice");

    block = plan_block(2);
    named(block, "word2_bit3").name = "word2_bit2";
    CHECK_THROWS(BlockError, check_block(block), "word2_bit2 (su_latbit_1): instance name used twice");
}

TEST(block_check_refuses_open_inputs_and_wrong_drivers) {
    Block block = plan_block(2);
    named(block, "word3_bit1").pins.back().second = "";
    CHECK_THROWS(BlockError, check_block(block), "word3_bit1 (su_latbit_1): pin RE not connected");

    // an output may stay open
    block = plan_block(2);
    named(block, "update_raddr1").pins.back().second = "";
    named(block, "re_and0").pins[1].second = "array_raddr1";
    named(block, "re_and1").pins[1].second = "array_raddr1";
    check_block(block);

    block = plan_block(2);
    named(block, "re_and1").pins.back().second = "re0";
    CHECK_THROWS(BlockError, check_block(block), "net re0: 2 drivers");

    block = plan_block(2);
    named(block, "re_and1").pins.back().second = "rbl1";
    CHECK_THROWS(BlockError, check_block(block), "net rbl1: a driver and three-state pins");

    block = plan_block(2);
    named(block, "word0_bit0").pins[1].second = "array_data9";
    CHECK_THROWS(BlockError, check_block(block), "net array_data9: no driver");

    block = plan_block(2);
    named(block, "word0_bit0").pins[0].second = "rbl9";
    CHECK_THROWS(BlockError, check_block(block), "net rbl9: no load");

    block = plan_block(2);
    block.inputs.push_back("a0");
    CHECK_THROWS(BlockError, check_block(block), "net a0: 2 drivers");

    block = plan_block(2);
    block.outputs.push_back("spare");
    CHECK_THROWS(BlockError, check_block(block), "net spare: no driver");
}

// --------------------------------------------------------------------------
// Verilog
// --------------------------------------------------------------------------

TEST(block_verilog_declares_every_net_once) {
    std::ostringstream text;
    write_block_verilog(text, plan_block(2));
    const std::string verilog = text.str();
    CHECK(verilog.find("module su_block (clk, rst_n, scan_en, scan_in, update, write_enable, scan_out);\n\n"
                       "\tinput clk, rst_n, scan_en, scan_in, update, write_enable;\n"
                       "\toutput scan_out;\n") != std::string::npos);
    CHECK(verilog.find("su_fa_1 fa1 (.A(a1), .B(b1), .CI(c1), .S(s1), .CO(c2));") != std::string::npos);
    CHECK(verilog.find("sg13g2_sdfrbp_1 cap_rbl3 (.CLK(clk), .RESET_B(rst_n), .SCE(scan_en), .SCD(q_rbl2), "
                       ".D(rbl3), .Q(scan_out), .Q_N());") != std::string::npos);
    CHECK(verilog.find("su_latbit_1 word2_bit1 (.RBL(rbl1), .D(array_data1), .WE(we2), .WE_N(we_n2), .RE(re2));") !=
          std::string::npos);
    CHECK(verilog.find("\twire c2;\n") != std::string::npos);
    CHECK(verilog.find("\twire rbl0;\n") != std::string::npos);
    CHECK(verilog.find("\twire scan_out;\n") == std::string::npos);
    CHECK(verilog.find("\twire write_enable;\n") == std::string::npos);
    CHECK(verilog.find("\twire q_rbl3;\n") == std::string::npos);
    CHECK(verilog.find("endmodule") != std::string::npos);
}
