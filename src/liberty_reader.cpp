// ==========================================================================
// liberty_reader.cpp  model of a Liberty library as sumcell char writes it
// ==========================================================================
#include "liberty_reader.hpp"

#include <algorithm>
#include <cctype>

#include "text.hpp"

namespace sumcell {

namespace {

double to_number(const std::string& text, const std::string& where) {
    const std::optional<double> number = parse_number(text);
    if (!number) throw LibertyError(where + ": '" + trim(text) + "' is not a number");
    return *number;
}

// --------------------------------------------------------------------------
// Liberty syntax
// --------------------------------------------------------------------------

struct Token {
    char kind = 'w';  // w word, s string, or the punctuation character itself
    std::string text;
    int line = 0;
};

std::vector<Token> tokenize(const std::string& text, const std::string& source) {
    std::vector<Token> tokens;
    int line = 1;
    std::size_t i = 0;
    const std::string punctuation = "(){}:;,";
    while (i < text.size()) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
            ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            const auto end = text.find("*/", i + 2);
            if (end == std::string::npos)
                throw LibertyError(source + ":" + std::to_string(line) + ": unterminated comment");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
        } else if (c == '"') {
            const auto end = text.find('"', i + 1);
            if (end == std::string::npos || text.find('\n', i + 1) < end)
                throw LibertyError(source + ":" + std::to_string(line) + ": unterminated string");
            tokens.push_back(Token{'s', text.substr(i + 1, end - i - 1), line});
            i = end + 1;
        } else if (punctuation.find(c) != std::string::npos) {
            tokens.push_back(Token{c, std::string(1, c), line});
            ++i;
        } else {
            std::size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
                   punctuation.find(text[end]) == std::string::npos && text[end] != '"' && text[end] != '\\')
                ++end;
            tokens.push_back(Token{'w', text.substr(i, end - i), line});
            i = end;
        }
    }
    return tokens;
}

// a group, a complex attribute (arguments without body) or a simple attribute (value)
struct Node {
    std::string type;
    int line = 0;
    bool group = false;
    bool simple = false;
    std::string value;
    std::vector<std::string> arguments;
    std::vector<Node> children;
};

class LibertyParser {
public:
    LibertyParser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    std::vector<Node> statements(bool nested) {
        std::vector<Node> nodes;
        while (position_ < tokens_.size() && !(nested && tokens_[position_].kind == '}'))
            nodes.push_back(statement());
        return nodes;
    }

private:
    std::vector<Token> tokens_;
    std::string source_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& reason) const {
        const int line = tokens_.empty() ? 0 : tokens_[std::min(position_, tokens_.size() - 1)].line;
        throw LibertyError(source_ + ":" + std::to_string(line) + ": " + reason);
    }

    const Token& next() {
        if (position_ >= tokens_.size()) fail("unexpected end of file");
        return tokens_[position_++];
    }

    bool take(char kind) {
        if (position_ < tokens_.size() && tokens_[position_].kind == kind) {
            ++position_;
            return true;
        }
        return false;
    }

    void expect(char kind) {
        if (!take(kind)) fail(std::string("expected '") + kind + "'");
    }

    std::string value() {
        const Token& token = next();
        if (token.kind != 'w' && token.kind != 's') fail("expected a value, found '" + token.text + "'");
        return token.text;
    }

    Node statement() {
        const Token& name = next();
        if (name.kind != 'w') fail("expected a name, found '" + name.text + "'");
        Node node;
        node.type = name.text;
        node.line = name.line;
        if (take(':')) {
            node.simple = true;
            node.value = value();
            expect(';');
            return node;
        }
        expect('(');
        while (!take(')')) {
            node.arguments.push_back(value());
            if (!take(',') && (position_ >= tokens_.size() || tokens_[position_].kind != ')')) fail("expected ',' or ')'");
        }
        if (take('{')) {
            node.group = true;
            node.children = statements(true);
            expect('}');
            take(';');
        } else {
            expect(';');
        }
        return node;
    }
};

// --------------------------------------------------------------------------
// Liberty content
// --------------------------------------------------------------------------

class LibertyReader {
public:
    explicit LibertyReader(std::string source) : source_(std::move(source)) {}

    LibertyLibrary library(const Node& root) {
        if (!root.group || root.type != "library" || root.arguments.size() != 1)
            fail(root, "expected one library group");
        LibertyLibrary library;
        library.name = root.arguments[0];
        unit(root, "time_unit", "1ns");
        unit(root, "leakage_power_unit", "1pw");
        unit(root, "voltage_unit", "1v");
        const Node& load_unit = only(root, "capacitive_load_unit", false);
        if (load_unit.arguments.size() != 2 || to_number(load_unit.arguments[0], where(load_unit)) != 1 ||
            lower(load_unit.arguments[1]) != "pf")
            fail(load_unit, "capacitive_load_unit is not (1,pf)");
        library.voltage = number(root, "nom_voltage");
        library.temperature = number(root, "nom_temperature");
        library.delay_pct = same(root, {"input_threshold_pct_rise", "input_threshold_pct_fall",
                                        "output_threshold_pct_rise", "output_threshold_pct_fall"});
        library.slew_low_pct = same(root, {"slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"});
        library.slew_high_pct = same(root, {"slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"});

        for (const Node& child : root.children) {
            if (child.group && child.type == "lu_table_template" && child.arguments == std::vector<std::string>{"delay_template"}) {
                library.slews = numbers(only(child, "index_1", false));
                library.loads = numbers(only(child, "index_2", false));
            }
            if (child.group && child.type == "cell") library.cells.push_back(cell(child));
        }
        if (library.slews.empty() || library.loads.empty()) fail(root, "no lu_table_template (delay_template)");
        if (library.cells.empty()) fail(root, "no cell");
        return library;
    }

private:
    std::string source_;

    std::string where(const Node& node) const { return source_ + ":" + std::to_string(node.line); }

    [[noreturn]] void fail(const Node& node, const std::string& reason) const {
        throw LibertyError(where(node) + ": " + reason);
    }

    const Node& only(const Node& group, const std::string& type, bool simple) const {
        const Node* found = nullptr;
        for (const Node& child : group.children) {
            if (child.type != type || child.group || child.simple != simple) continue;
            if (found) fail(child, type + " given twice");
            found = &child;
        }
        if (!found) fail(group, group.type + " has no " + type);
        return *found;
    }

    std::string text(const Node& group, const std::string& type) const { return only(group, type, true).value; }

    std::string optional_text(const Node& group, const std::string& type) const {
        for (const Node& child : group.children)
            if (child.simple && child.type == type) return text(group, type);
        return "";
    }

    double number(const Node& group, const std::string& type) const {
        const Node& node = only(group, type, true);
        return to_number(node.value, where(node) + ": " + type);
    }

    double same(const Node& group, const std::vector<std::string>& types) const {
        const double first = number(group, types.front());
        for (const std::string& type : types)
            if (number(group, type) != first) fail(group, type + " differs from " + types.front());
        return first;
    }

    void unit(const Node& group, const std::string& type, const std::string& wanted) const {
        const Node& node = only(group, type, true);
        if (lower(node.value) != wanted) fail(node, type + " is " + node.value + ", not " + wanted);
    }

    std::vector<double> numbers(const Node& node) const {
        std::vector<double> values;
        for (const std::string& argument : node.arguments)
            for (const std::string& field : split(argument, ','))
                values.push_back(to_number(field, where(node) + ": " + node.type));
        if (values.empty()) fail(node, node.type + " is empty");
        return values;
    }

    // an index whose entries rise
    std::vector<double> index(const Node& group, const std::string& type) const {
        const Node& node = only(group, type, false);
        const std::vector<double> values = numbers(node);
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1])) fail(node, type + " does not rise at " + exact(values[i]));
        return values;
    }

    bool has_group(const Node& group, const std::string& type) const {
        return std::any_of(group.children.begin(), group.children.end(),
                           [&](const Node& child) { return child.group && child.type == type; });
    }

    // a table of two indices, or of one index held as values[slew][0]
    Table table(const Node& group, const std::string& type, bool one_index = false) const {
        const Node* found = nullptr;
        for (const Node& child : group.children) {
            if (!child.group || child.type != type) continue;
            if (found) fail(child, type + " given twice");
            found = &child;
        }
        if (!found) fail(group, group.type + " has no " + type + " table");
        Table result;
        result.index_1 = index(*found, "index_1");
        const Node& values = only(*found, "values", false);
        if (one_index) {
            for (const Node& child : found->children)
                if (child.type == "index_2") fail(child, type + " of one index has an index_2");
            if (values.arguments.size() != 1)
                fail(values, type + " has " + std::to_string(values.arguments.size()) + " rows, not one");
            for (const std::string& field : split(values.arguments[0], ','))
                result.values.push_back({to_number(field, where(values) + ": " + type)});
            if (result.values.size() != result.index_1.size())
                fail(values, type + " has " + std::to_string(result.values.size()) + " values for " +
                                 std::to_string(result.index_1.size()) + " slews");
            return result;
        }
        result.index_2 = index(*found, "index_2");
        if (values.arguments.size() != result.index_1.size())
            fail(values, type + " has " + std::to_string(values.arguments.size()) + " rows for " +
                             std::to_string(result.index_1.size()) + " slews");
        for (const std::string& row : values.arguments) {
            std::vector<double> entries;
            for (const std::string& field : split(row, ',')) entries.push_back(to_number(field, where(values) + ": " + type));
            if (entries.size() != result.index_2.size())
                fail(values, type + " has a row of " + std::to_string(entries.size()) + " values for " +
                                 std::to_string(result.index_2.size()) + " loads");
            result.values.push_back(entries);
        }
        return result;
    }

    // names of a Liberty expression, each of which must be one of allowed
    void names_within(const Node& node, const std::string& what, const std::string& text,
                      const std::vector<std::string>& allowed) const {
        std::vector<std::string> names;
        try {
            names = Expression::parse(text).names();
        } catch (const LogicError& error) {
            fail(node, what + " '" + text + "': " + error.what());
        }
        for (const std::string& name : names)
            if (std::find(allowed.begin(), allowed.end(), name) == allowed.end())
                fail(node, what + " '" + text + "' names " + name + ", which is no input pin");
    }

    LibertyLatch latch(const Node& group) const {
        if (group.arguments.size() != 2) fail(group, "latch group without its two state names");
        return LibertyLatch{group.arguments[0], group.arguments[1], text(group, "enable"), text(group, "data_in")};
    }

    LibertyConstraint constraint(const Node& entry, const LibertyPin& pin) const {
        LibertyConstraint check;
        check.pin = pin.name;
        check.related_pin = text(entry, "related_pin");
        check.type = optional_text(entry, "timing_type");
        if (check.type == "min_pulse_width") {
            check.rise = table(entry, "rise_constraint", true);
            if (has_group(entry, "fall_constraint")) check.fall = table(entry, "fall_constraint", true);
        } else if (check.type == "setup_falling" || check.type == "hold_falling") {
            check.rise = table(entry, "rise_constraint");
            check.fall = table(entry, "fall_constraint");
        } else {
            fail(entry, "timing_type '" + check.type + "' of input pin " + pin.name + " is not read");
        }
        const std::string sense = optional_text(entry, "timing_sense");
        if (!sense.empty() && sense != "positive_unate" && sense != "negative_unate" && sense != "non_unate")
            fail(entry, "timing_sense " + sense + " is not read");
        return check;
    }

    LibertyCell cell(const Node& group) const {
        if (group.arguments.size() != 1) fail(group, "cell without one name");
        LibertyCell cell;
        cell.name = group.arguments[0];
        cell.area = number(group, "area");
        cell.leakage_mean = number(group, "cell_leakage_power");

        std::vector<std::pair<LibertyArc, int>> powers;
        std::vector<std::pair<std::string, const Node*>> related;  // related pins with their groups
        std::vector<const Node*> pin_nodes;
        const Node* latch_node = nullptr;
        for (const Node& child : group.children) {
            if (!child.group) continue;
            if (child.type == "leakage_power") {
                cell.leakage.emplace_back(text(child, "when"), number(child, "value"));
                continue;
            }
            if (child.type == "latch") {
                if (latch_node) fail(child, "latch group given twice");
                latch_node = &child;
                cell.latches.push_back(latch(child));
                continue;
            }
            if (child.type != "pin") continue;
            if (child.arguments.size() != 1) fail(child, "pin without one name");
            LibertyPin pin;
            pin.name = child.arguments[0];
            pin.direction = text(child, "direction");
            if (pin.direction == "input") {
                pin.capacitance = number(child, "capacitance");
                pin.complementary_pin = optional_text(child, "complementary_pin");
                const std::string clock = optional_text(child, "clock");
                if (!clock.empty() && clock != "true" && clock != "false")
                    fail(only(child, "clock", true), "clock is " + clock + ", not true or false");
                pin.clock = clock == "true";
            } else if (pin.direction == "output") {
                pin.function = text(child, "function");
                pin.min_capacitance = number(child, "min_capacitance");
                pin.max_capacitance = number(child, "max_capacitance");
            } else if (pin.direction == "inout") {
                pin.function = text(child, "function");
                pin.three_state = text(child, "three_state");
                pin.capacitance = number(child, "capacitance");
                if (!optional_text(child, "min_capacitance").empty()) pin.min_capacitance = number(child, "min_capacitance");
                pin.max_capacitance = number(child, "max_capacitance");
            } else {
                fail(child, "pin " + pin.name + " of direction " + pin.direction + " is not read");
            }
            for (const Node& entry : child.children) {
                if (!entry.group || (entry.type != "timing" && entry.type != "internal_power")) continue;
                if (entry.type == "timing" && pin.direction == "input") {
                    cell.constraints.push_back(constraint(entry, pin));
                    related.emplace_back(cell.constraints.back().related_pin, &entry);
                    continue;
                }
                LibertyArc arc;
                arc.pin = pin.name;
                arc.related_pin = text(entry, "related_pin");
                arc.when = optional_text(entry, "when");
                if (entry.type == "internal_power") {
                    arc.rise_power = table(entry, "rise_power");
                    arc.fall_power = table(entry, "fall_power");
                    powers.emplace_back(arc, entry.line);
                    continue;
                }
                const std::string type = optional_text(entry, "timing_type");
                if (!type.empty()) arc.type = type;
                if (arc.type != "combinational" && arc.type != "rising_edge" && arc.type != "three_state_enable" &&
                    arc.type != "three_state_disable")
                    fail(entry, "timing_type " + arc.type + " of pin " + pin.name + " is not read");
                arc.sense = text(entry, "timing_sense");
                const bool unate = arc.sense == "positive_unate" || arc.sense == "negative_unate";
                if (!unate && !(arc.sense == "non_unate" && arc.type != "combinational"))
                    fail(entry, "timing_sense " + arc.sense + " of a " + arc.type + " arc is not read");
                arc.positive = arc.sense == "positive_unate";
                arc.cell_rise = table(entry, "cell_rise");
                arc.cell_fall = table(entry, "cell_fall");
                arc.rise_transition = table(entry, "rise_transition");
                arc.fall_transition = table(entry, "fall_transition");
                cell.arcs.push_back(arc);
                related.emplace_back(arc.related_pin, &entry);
            }
            cell.pins.push_back(pin);
            pin_nodes.push_back(&child);
        }

        // names that must be input pins of the cell
        std::vector<std::string> inputs;
        for (const LibertyPin& pin : cell.pins)
            if (pin.direction == "input") inputs.push_back(pin.name);
        auto is_input = [&](const std::string& name) { return std::find(inputs.begin(), inputs.end(), name) != inputs.end(); };
        for (const auto& [name, node] : related)
            if (!is_input(name)) fail(*node, "related_pin " + name + " is no input pin");
        std::vector<std::string> states = inputs;
        for (const LibertyLatch& latch : cell.latches) {
            for (const std::string& name : {latch.enable, latch.data_in})
                if (!is_input(name)) fail(*latch_node, "latch group names " + name + ", which is no input pin");
            states.push_back(latch.state);
            states.push_back(latch.inverse);
        }
        for (std::size_t k = 0; k < cell.pins.size(); ++k) {
            const LibertyPin& pin = cell.pins[k];
            if (!pin.complementary_pin.empty() && (!is_input(pin.complementary_pin) || pin.complementary_pin == pin.name))
                fail(*pin_nodes[k], "complementary_pin " + pin.complementary_pin + " of " + pin.name + " is no other input pin");
            if (pin.direction != "inout") continue;
            names_within(*pin_nodes[k], "three_state of " + pin.name, pin.three_state, inputs);
            names_within(*pin_nodes[k], "function of " + pin.name, pin.function, states);
        }

        // energies join the timing group of the same output, related pin and when; a three-state pin
        // gives its enable's energy once, with the group that drives it
        for (const auto& [power, line] : powers) {
            int matched = 0;
            for (LibertyArc& arc : cell.arcs) {
                if (arc.pin != power.pin || arc.related_pin != power.related_pin || arc.when != power.when ||
                    arc.type == "three_state_disable")
                    continue;
                if (!arc.rise_power.values.empty())
                    throw LibertyError(source_ + ":" + std::to_string(line) + ": second internal_power of " + power.pin +
                                         " from " + power.related_pin);
                arc.rise_power = power.rise_power;
                arc.fall_power = power.fall_power;
                ++matched;
            }
            if (matched != 1)
                throw LibertyError(source_ + ":" + std::to_string(line) + ": internal_power of " + power.pin +
                                     " from " + power.related_pin + " matches " + std::to_string(matched) +
                                     " timing groups");
        }
        for (const LibertyArc& arc : cell.arcs) {
            if (arc.rise_power.values.empty() && arc.type != "three_state_disable")
                fail(group, "timing of " + arc.pin + " from " + arc.related_pin +
                                (arc.when.empty() ? "" : " when " + arc.when) + " has no internal_power");
        }
        if (cell.leakage.empty()) fail(group, "cell " + cell.name + " has no leakage_power by state");
        return cell;
    }
};

double table_value(const Table& table, double slew, double load, const std::string& what) {
    try {
        return table.at(slew, load);
    } catch (const CharError& error) {
        throw LibertyError(what + ": " + error.what());
    }
}

std::string arc_name(const LibertyArc& arc) {
    return arc.related_pin + " to " + arc.pin + (arc.when.empty() ? "" : " when " + arc.when);
}



}  // namespace

// --------------------------------------------------------------------------
// Liberty
// --------------------------------------------------------------------------

const LibertyCell& LibertyLibrary::cell(const std::string& wanted) const {
    for (const LibertyCell& entry : cells)
        if (entry.name == wanted) return entry;
    throw LibertyError(name + ": no cell " + wanted);
}

const LibertyPin& LibertyCell::pin(const std::string& wanted) const {
    for (const LibertyPin& entry : pins)
        if (entry.name == wanted) return entry;
    throw LibertyError(name + ": no pin " + wanted);
}

LibertyLibrary parse_liberty(const std::string& text, const std::string& source) {
    LibertyParser parser(tokenize(text, source), source);
    const std::vector<Node> top = parser.statements(false);
    if (top.size() != 1) throw LibertyError(source + ": expected exactly one library group");
    return LibertyReader(source).library(top.front());
}

LibertyLibrary read_liberty(const std::string& path) {
    const std::optional<std::string> text = read_whole_file(path);
    if (!text) throw LibertyError(path + ": cannot open; run make char");
    return parse_liberty(*text, path);
}

// --------------------------------------------------------------------------
// Selections
// --------------------------------------------------------------------------

namespace {

bool combinational(const LibertyArc& arc) { return arc.type == "combinational"; }

template <typename Measure>
ArcEdge greatest_edge(const LibertyCell& cell, double slew, double load, Measure measure) {
    if (std::none_of(cell.arcs.begin(), cell.arcs.end(), combinational))
        throw LibertyError(cell.name + ": no timing arcs of type combinational");
    ArcEdge best;
    double best_value = 0;
    bool found = false;
    for (std::size_t k = 0; k < cell.arcs.size(); ++k) {
        const LibertyArc& arc = cell.arcs[k];
        if (!combinational(arc)) continue;
        for (const bool rising : {true, false}) {
            const std::string what = cell.name + " " + arc_name(arc);
            ArcEdge edge;
            edge.arc = k;
            edge.rising = rising;
            edge.delay = table_value(rising ? arc.cell_rise : arc.cell_fall, slew, load, what);
            edge.transition = table_value(rising ? arc.rise_transition : arc.fall_transition, slew, load, what);
            const double value = measure(edge);
            if (!found || value > best_value) {
                best = edge;
                best_value = value;
                found = true;
            }
        }
    }
    return best;
}

}  // namespace

ArcEdge worst_delay(const LibertyCell& cell, double slew, double load) {
    return greatest_edge(cell, slew, load, [](const ArcEdge& edge) { return edge.delay; });
}

ArcEdge greatest_transition(const LibertyCell& cell, double slew, double load) {
    return greatest_edge(cell, slew, load, [](const ArcEdge& edge) { return edge.transition; });
}

std::vector<InputEvent> input_events(const LibertyCell& cell, double slew, double load) {
    std::vector<InputEvent> events;
    for (const LibertyArc& arc : cell.arcs) {
        if (!combinational(arc)) continue;
        for (const bool rising : {true, false}) {
            // a positive arc's output follows the input edge, a negative one's opposes it
            const bool output_rising = arc.positive == rising;
            const double energy = table_value(output_rising ? arc.rise_power : arc.fall_power, slew, load,
                                              cell.name + " " + arc_name(arc));
            auto same = [&](const InputEvent& event) {
                return event.input == arc.related_pin && event.when == arc.when && event.rising == rising;
            };
            const auto found = std::find_if(events.begin(), events.end(), same);
            if (found != events.end()) {
                found->energy += energy;
            } else {
                events.push_back(InputEvent{arc.related_pin, arc.when, rising, energy});
            }
        }
    }
    if (events.empty()) throw LibertyError(cell.name + ": no internal energy");
    return events;
}

std::size_t greatest_energy(const std::vector<InputEvent>& events) {
    if (events.empty()) throw LibertyError("no input events to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < events.size(); ++i)
        if (events[i].energy > events[best].energy) best = i;
    return best;
}

std::string describe_when(const std::string& when) {
    if (when.empty()) return "";
    std::string text;
    for (const std::string& term : split(when, '&')) {
        const bool low = !term.empty() && term[0] == '!';
        const std::string name = low ? term.substr(1) : term;
        if (name.empty() || !std::all_of(name.begin(), name.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; }))
            return when;
        text += (text.empty() ? "" : ", ") + name + (low ? " low" : " high");
    }
    return text;
}

std::string describe_edge(const LibertyArc& arc, bool rising) {
    std::string text = arc.related_pin + " to " + arc.pin + (rising ? " rise" : " fall");
    if (!arc.when.empty()) text += ", " + describe_when(arc.when);
    return text;
}

std::vector<double> common_loads(const LibertyCell& cell) {
    const auto first = std::find_if(cell.arcs.begin(), cell.arcs.end(), combinational);
    if (first == cell.arcs.end()) throw LibertyError(cell.name + ": no timing arcs of type combinational");
    std::vector<double> loads = first->cell_rise.index_2;
    for (const LibertyArc& arc : cell.arcs) {
        if (!combinational(arc)) continue;
        for (const Table* table : {&arc.cell_rise, &arc.cell_fall}) {
            std::vector<double> kept;
            for (const double load : loads)
                if (std::find(table->index_2.begin(), table->index_2.end(), load) != table->index_2.end())
                    kept.push_back(load);
            loads = kept;
        }
    }
    std::sort(loads.begin(), loads.end());
    if (loads.empty()) throw LibertyError(cell.name + ": no load that every delay table holds");
    return loads;
}

std::vector<LoadPoint> worst_delay_curve(const LibertyCell& cell, const std::vector<double>& loads, double slew) {
    if (loads.empty()) throw LibertyError(cell.name + ": no loads to plot");
    std::vector<LoadPoint> curve;
    for (const double load : loads) curve.push_back(LoadPoint{load, worst_delay(cell, slew, load).delay});
    return curve;
}

// --------------------------------------------------------------------------
// Latch cells
// --------------------------------------------------------------------------

namespace {

// the entry at or below a value and the fraction of the way to the next entry
std::pair<std::size_t, double> bracket(const std::vector<double>& index, double value, const std::string& what) {
    for (std::size_t i = 0; i < index.size(); ++i)
        if (index[i] == value) return {i, 0.0};
    for (std::size_t i = 0; i + 1 < index.size(); ++i)
        if (index[i] < value && value < index[i + 1]) return {i, (value - index[i]) / (index[i + 1] - index[i])};
    if (index.empty()) throw LibertyError(what + " is empty");
    throw LibertyError(exact(value) + " lies outside " + what + " (" + exact(index.front()) + " to " +
                       exact(index.back()) + ")");
}

double value_of(const Table& table, double slew, double load, const std::string& what) {
    try {
        return lookup(table, slew, load);
    } catch (const LibertyError& error) {
        throw LibertyError(what + ": " + error.what());
    }
}

template <typename Item, typename Match>
const Item* only_one(const std::vector<Item>& items, Match match, const std::string& what) {
    const Item* found = nullptr;
    for (const Item& item : items) {
        if (!match(item)) continue;
        if (found) throw LibertyError(what + " given twice");
        found = &item;
    }
    if (!found) throw LibertyError("no " + what);
    return found;
}

}  // namespace

double lookup(const Table& table, double slew, double load) {
    const auto [i, t] = bracket(table.index_1, slew, "index_1");
    const auto [j, u] = bracket(table.index_2, load, "index_2");
    const std::size_t next_i = t > 0 ? i + 1 : i, next_j = u > 0 ? j + 1 : j;
    auto at = [&](std::size_t a, std::size_t b) {
        if (a >= table.values.size() || b >= table.values[a].size()) throw LibertyError("table smaller than its indices");
        return table.values[a][b];
    };
    return (1 - t) * ((1 - u) * at(i, j) + u * at(i, next_j)) + t * ((1 - u) * at(next_i, j) + u * at(next_i, next_j));
}

double lookup(const Table& table, double slew) {
    const auto [i, t] = bracket(table.index_1, slew, "index_1");
    const std::size_t next = t > 0 ? i + 1 : i;
    if (next >= table.values.size() || table.values[i].empty() || table.values[next].empty())
        throw LibertyError("table smaller than its index");
    return (1 - t) * table.values[i][0] + t * table.values[next][0];
}

OutputEdge slower_edge(const LibertyArc& arc, double slew, double load) {
    const std::string what = arc_name(arc) + " (" + arc.type + ")";
    const double rise = value_of(arc.cell_rise, slew, load, what + " cell_rise");
    const double fall = value_of(arc.cell_fall, slew, load, what + " cell_fall");
    OutputEdge edge;
    edge.rising = rise >= fall;
    edge.delay = edge.rising ? rise : fall;
    edge.transition = edge.rising ? value_of(arc.rise_transition, slew, load, what + " rise_transition")
                                  : value_of(arc.fall_transition, slew, load, what + " fall_transition");
    return edge;
}

ConstraintEdge worst_constraint(const LibertyConstraint& check) {
    const std::string what = check.type + " of " + check.pin + " from " + check.related_pin;
    auto least = [&](const Table& table, const std::string& name) {
        if (table.index_1.empty() || table.index_2.empty() || table.values.empty())
            throw LibertyError(what + ": no " + name + " of two indices");
        return value_of(table, table.index_1.front(), table.index_2.front(), what + " " + name);
    };
    const double rise = least(check.rise, "rise_constraint");
    const double fall = least(check.fall, "fall_constraint");
    return rise >= fall ? ConstraintEdge{true, rise} : ConstraintEdge{false, fall};
}

std::vector<double> arc_loads(const LibertyArc& arc) {
    std::vector<double> loads;
    for (const double load : arc.cell_rise.index_2)
        if (std::find(arc.cell_fall.index_2.begin(), arc.cell_fall.index_2.end(), load) != arc.cell_fall.index_2.end())
            loads.push_back(load);
    std::sort(loads.begin(), loads.end());
    if (loads.empty()) throw LibertyError(arc_name(arc) + ": no load that both delay tables hold");
    return loads;
}

LatchView latch_view(const LibertyCell& cell) {
    const std::string at = cell.name + ": ";
    if (!cell.latch()) throw LibertyError(at + "no latch group");
    const LibertyLatch& latch = cell.latches.front();
    LatchView view;
    view.data = latch.data_in;
    view.enable = latch.enable;
    try {
        const LibertyPin* output = only_one(
            cell.pins,
            [&](const LibertyPin& pin) {
                if (pin.direction != "inout") return false;
                const std::vector<std::string> names = Expression::parse(pin.function).names();
                return std::find(names.begin(), names.end(), latch.state) != names.end();
            },
            "inout pin driven by the latch");
        view.output = output->name;
        const std::vector<std::string> names = Expression::parse(output->three_state).names();
        if (names.size() != 1) throw LibertyError("three_state of " + view.output + " names other than one pin");
        view.output_enable = names.front();
        view.driven_high = !Expression::parse(output->three_state).evaluate({{view.output_enable, true}});
        for (const LibertyPin& pin : cell.pins) {
            if (pin.complementary_pin != view.enable) continue;
            if (!view.complement.empty()) throw LibertyError("complement of " + view.enable + " given twice");
            view.complement = pin.name;
        }

        auto arc = [&](const std::string& related, const std::string& type) {
            return only_one(
                cell.arcs, [&](const LibertyArc& a) { return a.pin == view.output && a.related_pin == related && a.type == type; },
                type + " timing of " + view.output + " from " + related);
        };
        view.data_arc = arc(view.data, "combinational");
        view.enable_arc = arc(view.enable, "rising_edge");
        view.drive_arc = arc(view.output_enable, "three_state_enable");
        view.float_arc = arc(view.output_enable, "three_state_disable");

        auto check = [&](const std::string& pin, const std::string& type) {
            return only_one(
                cell.constraints,
                [&](const LibertyConstraint& c) { return c.pin == pin && c.related_pin == view.enable && c.type == type; },
                type + " timing of " + pin + " from " + view.enable);
        };
        view.setup = check(view.data, "setup_falling");
        view.hold = check(view.data, "hold_falling");
        view.pulse = check(view.enable, "min_pulse_width");
    } catch (const LibertyError& error) {
        throw LibertyError(at + error.what());
    } catch (const LogicError& error) {
        throw LibertyError(at + error.what());
    }
    return view;
}

std::vector<OutputEvent> latch_events(const LibertyCell& cell, double slew, double load) {
    const LatchView view = latch_view(cell);
    std::vector<OutputEvent> events;
    auto add = [&](const LibertyArc& arc, bool input_rising, bool output_rising) {
        const Table& table = output_rising ? arc.rise_power : arc.fall_power;
        const std::string what = cell.name + " " + arc_name(arc) + (output_rising ? " rise_power" : " fall_power");
        events.push_back(OutputEvent{arc.related_pin, input_rising, output_rising, value_of(table, slew, load, what)});
    };
    for (const bool rising : {true, false}) add(*view.data_arc, rising, view.data_arc->positive == rising);
    for (const bool rising : {true, false}) add(*view.enable_arc, true, rising);
    for (const bool rising : {true, false}) add(*view.drive_arc, view.driven_high, rising);
    return events;
}

}  // namespace sumcell
