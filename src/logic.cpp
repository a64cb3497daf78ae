// ==========================================================================
// logic.cpp  cell functions, truth tables and sensitised arcs
// ==========================================================================
#include "logic.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace sumcell {

// --------------------------------------------------------------------------
// Parser
// --------------------------------------------------------------------------

class ExpressionParser {
public:
    ExpressionParser(const std::string& text, Expression& target) : text_(text), target_(target) {}

    void run() {
        target_.root_ = parse_or();
        skip();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    }

private:
    const std::string& text_;
    Expression& target_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& reason) const {
        throw LogicError("function \"" + text_ + "\": " + reason + " at character " + std::to_string(position_ + 1));
    }

    void skip() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool take(const std::string& characters) {
        skip();
        if (position_ < text_.size() && characters.find(text_[position_]) != std::string::npos) {
            ++position_;
            return true;
        }
        return false;
    }

    int add(Expression::Node node) {
        target_.nodes_.push_back(std::move(node));
        return static_cast<int>(target_.nodes_.size()) - 1;
    }

    int binary(char kind, int left, int right) {
        Expression::Node node;
        node.kind  = kind;
        node.left  = left;
        node.right = right;
        return add(node);
    }

    int parse_or() {
        int node = parse_and();
        while (take("|+")) node = binary('|', node, parse_and());
        return node;
    }

    int parse_and() {
        int node = parse_xor();
        while (take("&*")) node = binary('&', node, parse_xor());
        return node;
    }

    int parse_xor() {
        int node = parse_unary();
        while (take("^")) node = binary('^', node, parse_unary());
        return node;
    }

    int parse_unary() {
        if (take("!")) {
            Expression::Node node;
            node.kind = '!';
            node.left = parse_unary();
            return postfix(add(node));
        }
        return postfix(parse_primary());
    }

    int postfix(int node) {
        while (take("'")) {
            Expression::Node inverted;
            inverted.kind = '!';
            inverted.left = node;
            node = add(inverted);
        }
        return node;
    }

    int parse_primary() {
        skip();
        if (position_ >= text_.size()) fail("operand missing");
        const char next = text_[position_];
        if (next == '(') {
            ++position_;
            const int node = parse_or();
            if (!take(")")) fail("')' missing");
            return node;
        }
        if (next == '0' || next == '1') {
            ++position_;
            Expression::Node node;
            node.kind  = 'c';
            node.value = next == '1';
            return add(node);
        }
        if (std::isalpha(static_cast<unsigned char>(next)) || next == '_') {
            std::size_t end = position_;
            while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_'))
                ++end;
            Expression::Node node;
            node.kind = 'v';
            node.name = text_.substr(position_, end - position_);
            position_ = end;
            return add(node);
        }
        fail("unexpected '" + std::string(1, next) + "'");
    }
};

Expression Expression::parse(const std::string& text) {
    Expression expression;
    ExpressionParser(text, expression).run();
    return expression;
}

// --------------------------------------------------------------------------
// Evaluation and printing
// --------------------------------------------------------------------------

bool Expression::evaluate(const Assignment& values) const {
    if (root_ < 0) throw LogicError("empty function");
    return evaluate(root_, values);
}

bool Expression::evaluate(int index, const Assignment& values) const {
    const Node& node = nodes_[index];
    switch (node.kind) {
    case 'c': return node.value;
    case '!': return !evaluate(node.left, values);
    case '^': return evaluate(node.left, values) != evaluate(node.right, values);
    case '&': return evaluate(node.left, values) && evaluate(node.right, values);
    case '|': return evaluate(node.left, values) || evaluate(node.right, values);
    default: break;
    }
    const auto found = values.find(node.name);
    if (found == values.end()) throw LogicError("function names " + node.name + ", which has no value");
    return found->second;
}

std::vector<std::string> Expression::names() const {
    std::set<std::string> found;
    for (const Node& node : nodes_)
        if (node.kind == 'v') found.insert(node.name);
    return {found.begin(), found.end()};
}

std::string Expression::print(int index, bool verilog) const {
    const Node& node = nodes_[index];
    switch (node.kind) {
    case 'v': return node.name;
    case 'c': return verilog ? (node.value ? "1'b1" : "1'b0") : (node.value ? "1" : "0");
    case '!': return (verilog ? "~" : "!") + print(node.left, verilog);
    default: break;
    }
    const std::string operation(1, node.kind);
    return "(" + print(node.left, verilog) + operation + print(node.right, verilog) + ")";
}

std::string Expression::liberty() const {
    return print(root_, false);
}

std::string Expression::verilog() const {
    return print(root_, true);
}

// --------------------------------------------------------------------------
// Arcs
// --------------------------------------------------------------------------

std::string Arc::when() const {
    return state_when(side);
}

std::string Arc::condition() const {
    std::string text;
    for (const auto& [name, level] : side)
        text += (text.empty() ? "" : " && ") + std::string("(") + name + " == 1'b" + (level ? "1" : "0") + ")";
    return text;
}

std::string Arc::label() const {
    const std::string state = when();
    return input + "-" + output + (state.empty() ? "" : "@" + state);
}

std::string state_when(const Assignment& state) {
    std::string text;
    for (const auto& [name, level] : state) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + name;
    return text;
}

std::vector<Assignment> input_states(const std::vector<std::string>& inputs) {
    std::vector<Assignment> states;
    const std::size_t count = std::size_t(1) << inputs.size();
    for (std::size_t code = 0; code < count; ++code) {
        Assignment state;
        for (std::size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

std::vector<Arc> sensitised_arcs(const CellFunction& function) {
    std::vector<Arc> arcs;
    for (const auto& [output, expression] : function.outputs) {
        for (const std::string& name : expression.names()) {
            if (std::find(function.inputs.begin(), function.inputs.end(), name) == function.inputs.end())
                throw LogicError(function.cell + ": the function of " + output + " names " + name +
                                 ", which is no input");
        }
    }
    for (const std::string& input : function.inputs) {
        std::vector<std::string> others;
        for (const std::string& name : function.inputs)
            if (name != input) others.push_back(name);
        for (const auto& [output, expression] : function.outputs) {
            for (Assignment side : input_states(others)) {
                Assignment low = side;
                Assignment high = side;
                low[input] = false;
                high[input] = true;
                const bool at_low = expression.evaluate(low);
                const bool at_high = expression.evaluate(high);
                if (at_low == at_high) continue;
                arcs.push_back(Arc{input, output, side, at_high});
            }
        }
    }
    return arcs;
}

// --------------------------------------------------------------------------
// Functions table
// --------------------------------------------------------------------------

CellFunction parse_function(const std::string& text, const std::string& source, const std::string& cell,
                            const std::vector<std::string>& inputs, const std::vector<std::string>& outputs) {
    CellFunction function;
    function.cell = cell;
    function.inputs = inputs;
    std::map<std::string, Expression> found;
    std::map<std::string, std::string> latch;  // enable, data_in, complement, three_state and their pins

    auto is_input = [&](const std::string& pin) {
        return std::find(inputs.begin(), inputs.end(), pin) != inputs.end();
    };
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[line.find_first_not_of(" \t")] == '#')
            continue;
        std::vector<std::string> fields;
        std::istringstream cells(line);
        std::string field;
        while (std::getline(cells, field, '\t')) {
            while (!field.empty() && (field.back() == '\r' || field.back() == ' ')) field.pop_back();
            fields.push_back(field);
        }
        if (fields.size() != 3 || fields[0].empty() || fields[1].empty() || fields[2].empty())
            throw LogicError(where + ": expected cell, pin and function separated by tabs");
        if (fields[0] != cell) continue;

        // latch rows
        const auto colon = fields[1].find(':');
        if (colon != std::string::npos) {
            const std::string pin = fields[1].substr(0, colon);
            const std::string key = fields[1].substr(colon + 1);
            const std::string& value = fields[2];
            std::string entry;
            if (pin == "latch" && (key == "enable" || key == "data_in")) {
                if (!is_input(value)) throw LogicError(where + ": latch " + key + " " + value + " is no input");
                entry = key;
            } else if (key == "complementary_pin") {
                if (!is_input(pin) || !is_input(value) || pin == value)
                    throw LogicError(where + ": " + pin + " and " + value + " must be two inputs");
                entry = "complement";
                latch["complement_of"] = value;
                latch["complement_pin"] = pin;
            } else if (key == "three_state") {
                if (std::find(outputs.begin(), outputs.end(), pin) == outputs.end())
                    throw LogicError(where + ": " + pin + " is no output of " + cell);
                if (value.size() < 2 || value[0] != '!' || !is_input(value.substr(1)))
                    throw LogicError(where + ": three_state must be !E with E an input, not " + value);
                entry = "three_state";
                latch["output"] = pin;
            } else {
                throw LogicError(where + ": unknown row " + fields[1]);
            }
            if (latch.count(entry)) throw LogicError(where + ": second " + fields[1] + " of " + cell);
            latch[entry] = entry == "complement" ? pin : value;
            continue;
        }
        if (std::find(outputs.begin(), outputs.end(), fields[1]) == outputs.end())
            throw LogicError(where + ": " + fields[1] + " is no output of " + cell);
        if (found.count(fields[1])) throw LogicError(where + ": second function of " + cell + " " + fields[1]);
        try {
            found.emplace(fields[1], Expression::parse(fields[2]));
        } catch (const LogicError& error) {
            throw LogicError(where + ": " + error.what());
        }
    }
    for (const std::string& output : outputs) {
        const auto entry = found.find(output);
        if (entry == found.end()) throw LogicError(source + ": no function of " + cell + " " + output);
        function.outputs.emplace_back(output, entry->second);
    }
    if (latch.empty()) {
        sensitised_arcs(function);
        return function;
    }

    // a latch needs every row, one output of function IQ, and distinct pins
    for (const char* key : {"enable", "data_in", "complement", "three_state"})
        if (!latch.count(key)) throw LogicError(source + ": latch of " + cell + " has no " + key + " row");
    LatchGroup group;
    group.enable = latch["enable"];
    group.data_in = latch["data_in"];
    group.complement = latch["complement"];
    group.output = latch["output"];
    group.output_enable = latch["three_state"].substr(1);
    if (latch["complement_of"] != group.enable)
        throw LogicError(source + ": " + group.complement + " must complement the latch enable " + group.enable);
    const std::set<std::string> distinct{group.enable, group.data_in, group.complement, group.output_enable};
    if (distinct.size() != 4 || inputs.size() != 4)
        throw LogicError(source + ": latch of " + cell + " needs four distinct inputs, enable, complement, "
                         "data and output enable");
    if (outputs.size() != 1 || function.outputs.front().second.liberty() != "IQ")
        throw LogicError(source + ": latch of " + cell + " needs one output of function IQ");
    function.latches.push_back(group);
    return function;
}

CellFunction read_function(const std::string& path, const std::string& cell, const std::vector<std::string>& inputs,
                           const std::vector<std::string>& outputs) {
    std::ifstream in(path);
    if (!in) throw LogicError(path + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_function(text.str(), path, cell, inputs, outputs);
}

}  // namespace sumcell
