// ==========================================================================
// logic.hpp  cell functions, truth tables and sensitised arcs
// ==========================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace sumcell {

struct LogicError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Assignment = std::map<std::string, bool>;

// Liberty function syntax: ! and ' (not), ^ (xor), & and * (and), | and + (or), 0, 1 and parentheses,
// bound in that order. A missing operator, an unknown character or an unbalanced parenthesis throws.
class Expression {
public:
    static Expression parse(const std::string& text);

    bool evaluate(const Assignment& values) const;  // throws for a name the assignment lacks
    std::vector<std::string> names() const;         // sorted, each once
    std::string liberty() const;
    std::string verilog() const;

private:
    struct Node {
        char kind = 'v';  // v name, c constant, ! not, ^ xor, & and, | or
        std::string name;
        bool value = false;
        int left = -1;
        int right = -1;
    };
    std::vector<Node> nodes_;
    int root_ = -1;

    bool evaluate(int node, const Assignment& values) const;
    std::string print(int node, bool verilog) const;
    friend class ExpressionParser;
};

// A latch that is transparent while enable is high, with complement its inverse input, whose state IQ
// drives output while output_enable is high and leaves it floating otherwise (three_state "!RE").
struct LatchGroup {
    std::string enable;
    std::string complement;
    std::string data_in;
    std::string output;
    std::string output_enable;
};

struct CellFunction {
    std::string cell;
    std::vector<std::string> inputs;                       // pin order of the schematic
    std::vector<std::pair<std::string, Expression>> outputs;
    std::vector<LatchGroup> latches;                       // none, or one
};

// One arc: the input toggles while the other inputs hold the side state, and the output follows it
// (positive) or against it (negative).
struct Arc {
    std::string input;
    std::string output;
    Assignment side;
    bool positive = true;

    std::string when() const;       // Liberty, e.g. "!B", "A&!CI"; "" without side inputs
    std::string condition() const;  // Verilog, e.g. "(B == 1'b0)"
    std::string label() const;      // e.g. A-X@!B
};

// every input, output and side state in which the output depends on the input; throws for an output
// whose function names a pin that is not an input of the cell
std::vector<Arc> sensitised_arcs(const CellFunction& function);

// every assignment of the inputs, in binary order of the pin list (first pin most significant)
std::vector<Assignment> input_states(const std::vector<std::string>& inputs);

// Liberty "A&!B" style state for leakage_power's when
std::string state_when(const Assignment& state);

// Functions table: cell, pin and function, tab separated, with '#' comments. Each output of the cell
// needs exactly one row; a row for another pin, a garbled row or a function of a non-input throws.
// A latch cell gives its output the function IQ and adds the rows latch:enable, latch:data_in,
// PIN:complementary_pin (the enable's inverse input) and OUTPUT:three_state ("!E", E an input), each once.
CellFunction read_function(const std::string& path, const std::string& cell, const std::vector<std::string>& inputs,
                           const std::vector<std::string>& outputs);
CellFunction parse_function(const std::string& text, const std::string& source, const std::string& cell,
                            const std::vector<std::string>& inputs, const std::vector<std::string>& outputs);

}  // namespace sumcell
