// ==========================================================================
// block.cpp  structural netlist of the routed test block
// ==========================================================================
#include "block.hpp"

#include <map>
#include <set>

namespace sumcell {

static_assert(ARRAY_WORDS == 1 << ADDRESS_BITS, "the decode selects every word");
static_assert(ADDRESS_BITS == 2, "the decode is written for AND2 and AND3 cells");

namespace {

const char* const SCAN_FLOP  = "sg13g2_sdfrbp_1";
const char* const READ_GATE  = "sg13g2_and2_1";
const char* const WRITE_GATE = "sg13g2_and3_1";
const char* const INVERTER   = "sg13g2_inv_1";
const char* const ARRAY_BIT  = "su_latbit_1";

std::string bit(const std::string& stem, int index) {
    return stem + std::to_string(index);
}

// the update register's true or complement output that is high for this word
std::string select(const std::string& address, int word, int index) {
    const std::string net = bit("array_" + address, index);
    return (word >> index) & 1 ? net : net + "_n";
}

// --------------------------------------------------------------------------
// Cell pins
// --------------------------------------------------------------------------

struct CellPins {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<std::string> wired;  // three-state inout
};

const std::map<std::string, CellPins>& cell_pins() {
    static const std::map<std::string, CellPins> cells = {
        {SCAN_FLOP,   {{"CLK", "RESET_B", "SCE", "SCD", "D"}, {"Q", "Q_N"}, {}}},
        {READ_GATE,   {{"A", "B"}, {"X"}, {}}},
        {WRITE_GATE,  {{"A", "B", "C"}, {"X"}, {}}},
        {INVERTER,    {{"A"}, {"Y"}, {}}},
        {"su_fa_1",   {{"A", "B", "CI"}, {"S", "CO"}, {}}},
        {"su_xnx2_1", {{"A", "B"}, {"X", "XN"}, {}}},
        {ARRAY_BIT,   {{"D", "WE", "WE_N", "RE"}, {}, {"RBL"}}},
    };
    return cells;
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

// The flip-flop's scan multiplexer serves as the load enable: update high loads the chain's
// operand, and update low holds the array's input through every shift and capture.
void update_flop(Block& block, const std::string& net, bool complement) {
    block.instances.push_back({SCAN_FLOP, "update_" + net,
                               {{"CLK", "clk"},
                                {"RESET_B", "rst_n"},
                                {"SCE", "update"},
                                {"SCD", net},
                                {"D", "array_" + net},
                                {"Q", "array_" + net},
                                {"Q_N", complement ? "array_" + net + "_n" : ""}}});
}

}  // namespace

// --------------------------------------------------------------------------
// Plan
// --------------------------------------------------------------------------

Block plan_block(int bits) {
    if (bits < 1 || bits > 16) throw BlockError("block width of " + std::to_string(bits) + " bits, not 1 to 16");
    Block block;
    block.name    = "su_block";
    block.inputs  = {"clk", "rst_n", "scan_en", "scan_in", "update", "write_enable"};
    block.outputs = {"scan_out"};

    // chain
    ChainBuilder chain{block};
    for (int i = 0; i < bits; ++i) chain.operand(bit("a", i));
    for (int i = 0; i < bits; ++i) chain.operand(bit("b", i));
    chain.operand("ci");
    for (int i = 0; i < WORD_BITS; ++i) chain.operand(bit("data", i));
    for (int i = 0; i < ADDRESS_BITS; ++i) chain.operand(bit("waddr", i));
    for (int i = 0; i < ADDRESS_BITS; ++i) chain.operand(bit("raddr", i));
    for (int i = 0; i < bits; ++i) chain.capture(bit("s", i));
    for (int i = 1; i <= bits; ++i) chain.capture(bit("c", i));
    for (int i = 0; i < bits; ++i) chain.capture(bit("x", i));
    for (int i = 0; i < bits; ++i) chain.capture(bit("xn", i));
    for (int i = 0; i < WORD_BITS; ++i) chain.capture(bit("rbl", i));

    // the last flip-flop drives the port itself
    BlockInstance& last = block.instances.back();
    for (auto& pin : last.pins) {
        if (pin.first == "Q") pin.second = "scan_out";
    }

    // update register
    for (int i = 0; i < WORD_BITS; ++i) update_flop(block, bit("data", i), false);
    for (int i = 0; i < ADDRESS_BITS; ++i) update_flop(block, bit("waddr", i), true);
    for (int i = 0; i < ADDRESS_BITS; ++i) update_flop(block, bit("raddr", i), true);

    // Write decode. The word line is pulsed on its own port between clock edges, while the update
    // register holds, and WE_N follows WE through one inverter.
    for (int w = 0; w < ARRAY_WORDS; ++w) {
        block.instances.push_back({WRITE_GATE, bit("we_and", w),
                                   {{"A", "write_enable"},
                                    {"B", select("waddr", w, 0)},
                                    {"C", select("waddr", w, 1)},
                                    {"X", bit("we", w)}}});
    }
    for (int w = 0; w < ARRAY_WORDS; ++w) {
        block.instances.push_back({INVERTER, bit("we_inv", w), {{"A", bit("we", w)}, {"Y", bit("we_n", w)}}});
    }

    // Read decode. Exactly one word drives the columns at every read address, so RBL neither
    // floats nor meets a second driver.
    for (int w = 0; w < ARRAY_WORDS; ++w) {
        block.instances.push_back({READ_GATE, bit("re_and", w),
                                   {{"A", select("raddr", w, 0)}, {"B", select("raddr", w, 1)}, {"X", bit("re", w)}}});
    }

    // adder and comparators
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

    // latch array, one RBL a column
    for (int w = 0; w < ARRAY_WORDS; ++w) {
        for (int i = 0; i < WORD_BITS; ++i) {
            block.instances.push_back({ARRAY_BIT, "word" + std::to_string(w) + "_bit" + std::to_string(i),
                                       {{"RBL", bit("rbl", i)},
                                        {"D", bit("array_data", i)},
                                        {"WE", bit("we", w)},
                                        {"WE_N", bit("we_n", w)},
                                        {"RE", bit("re", w)}}});
        }
    }

    check_block(block);
    return block;
}

// --------------------------------------------------------------------------
// Netlist check
// --------------------------------------------------------------------------

void check_block(const Block& block) {
    struct Net {
        int drivers = 0;
        int wired   = 0;
        int loads   = 0;
    };
    std::map<std::string, Net> nets;
    for (const std::string& port : block.inputs) ++nets[port].drivers;
    for (const std::string& port : block.outputs) ++nets[port].loads;

    std::set<std::string> names;
    for (const BlockInstance& instance : block.instances) {
        const std::string where = instance.name + " (" + instance.cell + ")";
        const auto cell = cell_pins().find(instance.cell);
        if (cell == cell_pins().end()) throw BlockError(where + ": unknown cell");
        if (!names.insert(instance.name).second) throw BlockError(where + ": instance name used twice");

        std::map<std::string, std::string> pins;
        for (const auto& pin : instance.pins) {
            if (!pins.insert(pin).second) throw BlockError(where + ": pin " + pin.first + " listed twice");
        }
        const CellPins& expected = cell->second;
        if (pins.size() != expected.inputs.size() + expected.outputs.size() + expected.wired.size()) {
            throw BlockError(where + ": " + std::to_string(pins.size()) + " pins");
        }

        // inputs and three-state pins must be connected, outputs may stay open
        auto net_of = [&](const std::string& pin, bool open) -> std::string {
            const auto found = pins.find(pin);
            if (found == pins.end()) throw BlockError(where + ": no pin " + pin);
            if (found->second.empty() && !open) throw BlockError(where + ": pin " + pin + " not connected");
            return found->second;
        };
        for (const std::string& pin : expected.inputs) ++nets[net_of(pin, false)].loads;
        for (const std::string& pin : expected.wired) ++nets[net_of(pin, false)].wired;
        for (const std::string& pin : expected.outputs) {
            const std::string net = net_of(pin, true);
            if (!net.empty()) ++nets[net].drivers;
        }
    }

    for (const auto& [name, net] : nets) {
        if (net.drivers > 1) throw BlockError("net " + name + ": " + std::to_string(net.drivers) + " drivers");
        if (net.drivers == 1 && net.wired > 0) throw BlockError("net " + name + ": a driver and three-state pins");
        if (net.drivers == 0 && net.wired == 0) throw BlockError("net " + name + ": no driver");
        if (net.loads == 0) throw BlockError("net " + name + ": no load");
    }
}

// --------------------------------------------------------------------------
// Verilog
// --------------------------------------------------------------------------

void write_block_verilog(std::ostream& out, const Block& block) {
    std::set<std::string> ports(block.inputs.begin(), block.inputs.end());
    ports.insert(block.outputs.begin(), block.outputs.end());
    std::set<std::string> wires;
    for (const BlockInstance& instance : block.instances) {
        for (const auto& pin : instance.pins) {
            if (!pin.second.empty() && !ports.count(pin.second)) wires.insert(pin.second);
        }
    }

    auto list = [](const std::vector<std::string>& names) {
        std::string text;
        for (const std::string& name : names) text += (text.empty() ? "" : ", ") + name;
        return text;
    };
    std::vector<std::string> port_order = block.inputs;
    port_order.insert(port_order.end(), block.outputs.begin(), block.outputs.end());

    out << "// ==========================================================================\n"
        << "// " << block.name << ".v  routed test block, written by sumcell block\n"
        << "// ==========================================================================\n\n"
        << "module " << block.name << " (" << list(port_order) << ");\n\n"
        << "\tinput " << list(block.inputs) << ";\n"
        << "\toutput " << list(block.outputs) << ";\n\n";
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
