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

    Table table(const Node& group, const std::string& type) const {
        const Node* found = nullptr;
        for (const Node& child : group.children) {
            if (!child.group || child.type != type) continue;
            if (found) fail(child, type + " given twice");
            found = &child;
        }
        if (!found) fail(group, group.type + " has no " + type + " table");
        Table result;
        result.index_1 = numbers(only(*found, "index_1", false));
        result.index_2 = numbers(only(*found, "index_2", false));
        const Node& values = only(*found, "values", false);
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

    LibertyCell cell(const Node& group) const {
        if (group.arguments.size() != 1) fail(group, "cell without one name");
        LibertyCell cell;
        cell.name = group.arguments[0];
        cell.area = number(group, "area");
        cell.leakage_mean = number(group, "cell_leakage_power");

        std::vector<std::pair<LibertyArc, int>> powers;
        for (const Node& child : group.children) {
            if (!child.group) continue;
            if (child.type == "leakage_power") {
                cell.leakage.emplace_back(text(child, "when"), number(child, "value"));
                continue;
            }
            if (child.type != "pin") continue;
            if (child.arguments.size() != 1) fail(child, "pin without one name");
            LibertyPin pin;
            pin.name = child.arguments[0];
            pin.direction = text(child, "direction");
            if (pin.direction == "input") {
                pin.capacitance = number(child, "capacitance");
            } else if (pin.direction == "output") {
                pin.function = text(child, "function");
                pin.min_capacitance = number(child, "min_capacitance");
                pin.max_capacitance = number(child, "max_capacitance");
            } else {
                fail(child, "pin " + pin.name + " of direction " + pin.direction + " is not read");
            }
            for (const Node& entry : child.children) {
                if (!entry.group || (entry.type != "timing" && entry.type != "internal_power")) continue;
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
                const std::string sense = text(entry, "timing_sense");
                if (sense != "positive_unate" && sense != "negative_unate")
                    fail(entry, "timing_sense " + sense + " is not read");
                arc.positive = sense == "positive_unate";
                arc.cell_rise = table(entry, "cell_rise");
                arc.cell_fall = table(entry, "cell_fall");
                arc.rise_transition = table(entry, "rise_transition");
                arc.fall_transition = table(entry, "fall_transition");
                cell.arcs.push_back(arc);
            }
            cell.pins.push_back(pin);
        }

        // energies join the timing group of the same output, related pin and when
        for (const auto& [power, line] : powers) {
            int matched = 0;
            for (LibertyArc& arc : cell.arcs) {
                if (arc.pin != power.pin || arc.related_pin != power.related_pin || arc.when != power.when) continue;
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
            if (arc.rise_power.values.empty())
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

template <typename Measure>
ArcEdge greatest_edge(const LibertyCell& cell, double slew, double load, Measure measure) {
    if (cell.arcs.empty()) throw LibertyError(cell.name + ": no timing arcs");
    ArcEdge best;
    double best_value = 0;
    bool found = false;
    for (std::size_t k = 0; k < cell.arcs.size(); ++k) {
        const LibertyArc& arc = cell.arcs[k];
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
    if (cell.arcs.empty()) throw LibertyError(cell.name + ": no timing arcs");
    std::vector<double> loads = cell.arcs.front().cell_rise.index_2;
    for (const LibertyArc& arc : cell.arcs) {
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

}  // namespace sumcell
