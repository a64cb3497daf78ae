// ==========================================================================
// datasheet.cpp  cell datasheet from Liberty, schematic and bench results
// ==========================================================================
#include "datasheet.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "logic.hpp"

namespace sumcell {

namespace {

std::string read_text(const std::string& path, const std::string& hint) {
    std::ifstream in(path);
    if (!in) throw DatasheetError(path + ": cannot open" + (hint.empty() ? "" : "; " + hint));
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

double to_number(const std::string& text, const std::string& where) {
    const std::string value = trim(text);
    char* end = nullptr;
    const double number = value.empty() ? 0 : std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(number))
        throw DatasheetError(where + ": '" + value + "' is not a number");
    return number;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(text);
    while (std::getline(stream, field, separator)) fields.push_back(field);
    if (!text.empty() && text.back() == separator) fields.push_back("");
    return fields;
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
                throw DatasheetError(source + ":" + std::to_string(line) + ": unterminated comment");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
        } else if (c == '"') {
            const auto end = text.find('"', i + 1);
            if (end == std::string::npos || text.find('\n', i + 1) < end)
                throw DatasheetError(source + ":" + std::to_string(line) + ": unterminated string");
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
        throw DatasheetError(source_ + ":" + std::to_string(line) + ": " + reason);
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
        throw DatasheetError(where(node) + ": " + reason);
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
                throw DatasheetError(source_ + ":" + std::to_string(line) + ": internal_power of " + power.pin +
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
        throw DatasheetError(what + ": " + error.what());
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
    throw DatasheetError(name + ": no cell " + wanted);
}

LibertyLibrary parse_liberty(const std::string& text, const std::string& source) {
    LibertyParser parser(tokenize(text, source), source);
    const std::vector<Node> top = parser.statements(false);
    if (top.size() != 1) throw DatasheetError(source + ": expected exactly one library group");
    return LibertyReader(source).library(top.front());
}

LibertyLibrary read_liberty(const std::string& path) {
    return parse_liberty(read_text(path, "run make char"), path);
}

// --------------------------------------------------------------------------
// Selections
// --------------------------------------------------------------------------

namespace {

template <typename Measure>
ArcEdge greatest_edge(const LibertyCell& cell, double slew, double load, Measure measure) {
    if (cell.arcs.empty()) throw DatasheetError(cell.name + ": no timing arcs");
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
    if (events.empty()) throw DatasheetError(cell.name + ": no internal energy");
    return events;
}

std::size_t greatest_energy(const std::vector<InputEvent>& events) {
    if (events.empty()) throw DatasheetError("no input events to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < events.size(); ++i)
        if (events[i].energy > events[best].energy) best = i;
    return best;
}

std::size_t greatest_value(const std::vector<std::pair<std::string, double>>& values) {
    if (values.empty()) throw DatasheetError("no values to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i].second > values[best].second) best = i;
    return best;
}

std::size_t least_value(const std::vector<std::pair<std::string, double>>& values) {
    if (values.empty()) throw DatasheetError("no values to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i].second < values[best].second) best = i;
    return best;
}

double slower_kit_delay(const std::map<std::string, double>& raw, const std::vector<std::string>& names) {
    if (names.empty()) throw DatasheetError("no kit cells to compare");
    double slowest = 0;
    for (const std::string& name : names) {
        const auto found = raw.find(name);
        if (found == raw.end()) throw DatasheetError("no kit figure " + name);
        slowest = std::max(slowest, found->second);
    }
    return slowest;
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

// --------------------------------------------------------------------------
// Bench results
// --------------------------------------------------------------------------

namespace {

std::vector<std::string> csv_fields(const std::string& line) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        const char c = line[i];
        if (quoted) {
            if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
                fields.back() += '"';
                ++i;
            } else if (c == '"') {
                quoted = false;
            } else {
                fields.back() += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else if (c != '\r') {
            fields.back() += c;
        }
    }
    return fields;
}

}  // namespace

std::vector<SpecValue> parse_spec_values(const std::string& text, const std::string& source) {
    std::istringstream stream(text);
    std::string line;
    if (!std::getline(stream, line)) throw DatasheetError(source + ": empty");
    const std::vector<std::string> header = csv_fields(line);
    auto column = [&](const std::string& name) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw DatasheetError(source + ":1: no column " + name);
        return static_cast<std::size_t>(found - header.begin());
    };
    const std::size_t row = column("row"), where = column("where"), value = column("value"), unit = column("unit");

    std::vector<SpecValue> values;
    int number = 1;
    while (std::getline(stream, line)) {
        ++number;
        if (trim(line).empty()) continue;
        const std::vector<std::string> fields = csv_fields(line);
        const std::string at = source + ":" + std::to_string(number);
        if (fields.size() != header.size())
            throw DatasheetError(at + ": " + std::to_string(fields.size()) + " fields for " +
                                 std::to_string(header.size()) + " columns");
        values.push_back(SpecValue{fields[row], fields[where], to_number(fields[value], at + ": value"), fields[unit]});
    }
    return values;
}

double spec_value(const std::vector<SpecValue>& values, const std::string& row, const std::string& where,
                  const std::string& source) {
    const SpecValue* found = nullptr;
    for (const SpecValue& value : values) {
        if (value.row != row || value.where != where) continue;
        if (found) throw DatasheetError(source + ": row " + row + " has two values at " + where);
        found = &value;
    }
    if (!found) throw DatasheetError(source + ": no value of row " + row + " at " + where);
    return found->value;
}

std::vector<std::string> spec_points(const std::vector<SpecValue>& values, const std::string& row,
                                     const std::string& source) {
    std::vector<std::string> points;
    for (const SpecValue& value : values)
        if (value.row == row) points.push_back(value.where);
    if (points.empty()) throw DatasheetError(source + ": no value of row " + row);
    return points;
}

std::string point_supply(const std::string& where) {
    const std::string key = " vdd=";
    const auto at = where.find(key);
    if (at == std::string::npos || at + key.size() >= where.size())
        throw DatasheetError("point '" + where + "' names no supply");
    const std::string supply = where.substr(at + key.size());
    to_number(supply, "point '" + where + "'");
    return supply;
}

std::string point_folder(const std::string& where) {
    std::string folder = where;
    for (char& c : folder)
        if (c == ' ' || c == '=') c = '_';
    return folder;
}

std::map<std::string, double> parse_bench_log(const std::string& text, const std::string& source,
                                              const std::vector<std::string>& names) {
    const std::regex echoed(R"(^\s*(\w+)\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> figures;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::smatch match;
        if (!std::regex_match(line, match, echoed)) continue;
        const std::string name = match[1];
        if (std::find(names.begin(), names.end(), name) == names.end()) continue;
        const std::string at = source + ":" + std::to_string(number);
        if (figures.count(name)) throw DatasheetError(at + ": " + name + " printed a second time");
        figures[name] = to_number(match[2], at + ": " + name);
    }
    for (const std::string& name : names)
        if (!figures.count(name)) throw DatasheetError(source + ": no line '" + name + " = number'");
    return figures;
}

// --------------------------------------------------------------------------
// Notes
// --------------------------------------------------------------------------

namespace {

// half the last written digit of a figure, 0.005 for "2.82" and 0.5 for "11854"
double half_digit(const std::string& figure) {
    const auto exponent = figure.find_first_of("eE");
    const std::string mantissa = figure.substr(0, exponent);
    const auto point = mantissa.find('.');
    const int decimals = point == std::string::npos ? 0 : static_cast<int>(mantissa.size() - point - 1);
    const int shift = exponent == std::string::npos ? 0 : std::atoi(figure.c_str() + exponent + 1);
    return 0.5 * std::pow(10.0, shift - decimals);
}

// The article rounds its figures, so the PDP need only lie within the product of the rounding intervals.
ArticleFigure article_figure(const std::vector<std::string>& fields, std::size_t first, const std::string& at) {
    ArticleFigure figure;
    if (first == 2) figure.output = fields[1];
    figure.supply_v = fields[first];
    figure.delay_ps = fields[first + 1];
    figure.power_uw = fields[first + 2];
    figure.pdp_fj = fields[first + 3];
    to_number(figure.supply_v, at + ": supply");
    const double delay = to_number(figure.delay_ps, at + ": delay");
    const double power = to_number(figure.power_uw, at + ": power");
    const double pdp = to_number(figure.pdp_fj, at + ": PDP");
    const double delay_step = half_digit(figure.delay_ps), power_step = half_digit(figure.power_uw);
    const double least = (delay - delay_step) * (power - power_step) * 1e-3;
    const double most = (delay + delay_step) * (power + power_step) * 1e-3;
    const double pdp_step = half_digit(figure.pdp_fj);
    if (delay <= 0 || power <= 0 || least > pdp + pdp_step || most < pdp - pdp_step)
        throw DatasheetError(at + ": PDP " + figure.pdp_fj + " fJ is not delay " + figure.delay_ps +
                             " ps times power " + figure.power_uw + " uW");
    return figure;
}

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> list;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) list.push_back(word);
    return list;
}

}  // namespace

DatasheetNotes parse_notes(const std::string& text, const std::string& source) {
    const std::map<std::string, std::size_t> kinds = {
        {"title", 1},          {"design", 1},     {"group", 2},          {"reason", 1},
        {"article_load_ff", 1}, {"reference", 3}, {"reference_note", 1}, {"table5", 5},
        {"table5_note", 1},    {"table7", 4},     {"table7_note", 1},    {"levels", 2},
        {"sweep", 5},          {"sweep_log", 1},  {"kit", 4},            {"kit_cell", 2},
        {"kit_circuit", 3},    {"area", 1}};
    DatasheetNotes notes;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    auto join = [](std::string& target, const std::string& more) { target += (target.empty() ? "" : " ") + more; };
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (trim(line).empty() || trim(line)[0] == '#') continue;
        const std::string at = source + ":" + std::to_string(number);
        std::vector<std::string> fields = split(line, '\t');
        const auto kind = kinds.find(fields[0]);
        if (kind == kinds.end()) throw DatasheetError(at + ": unknown record " + fields[0]);
        if (fields.size() != kind->second + 1)
            throw DatasheetError(at + ": " + fields[0] + " takes " + std::to_string(kind->second) +
                                 " tab-separated fields, found " + std::to_string(fields.size() - 1));
        for (std::string& field : fields) {
            field = trim(field);
            if (field.empty()) throw DatasheetError(at + ": empty field in " + fields[0]);
        }
        const bool again = !seen.insert(fields[0]).second;
        const std::string& record = fields[0];
        CellBenches& rows = notes.benches;
        if (record == "title") {
            notes.title = fields[1];
        } else if (record == "design") {
            join(notes.design, fields[1]);
        } else if (record == "group") {
            notes.groups.push_back(DeviceGroup{words(fields[1]), fields[2]});
        } else if (record == "levels") {
            rows.level_low = fields[1];
            rows.level_high = fields[2];
        } else if (record == "sweep") {
            rows.sweep_bench = fields[1];
            rows.sweep_delay = fields[2];
            rows.sweep_power = fields[3];
            rows.sweep_pdp = fields[4];
            rows.sweep_function = fields[5];
        } else if (record == "sweep_log") {
            rows.sweep_log = words(fields[1]);
        } else if (record == "kit") {
            rows.kit_bench = fields[1];
            rows.kit_delay = fields[2];
            rows.kit_energy = fields[3];
            rows.own = fields[4];
        } else if (record == "kit_cell") {
            rows.kit_entries.push_back(KitEntry{fields[1], fields[2], {}});
        } else if (record == "kit_circuit") {
            const std::vector<std::string> cells = words(fields[3]);
            if (cells.size() < 2) throw DatasheetError(at + ": kit_circuit " + fields[2] + " names fewer than two kit cells");
            rows.kit_entries.push_back(KitEntry{fields[1], fields[2], cells});
        } else if (record == "area") {
            if (again) throw DatasheetError(at + ": area given twice");
            rows.area_row = fields[1];
        } else if (record == "reason") {
            join(notes.reasoning, fields[1]);
        } else if (record == "article_load_ff") {
            to_number(fields[1], at + ": article_load_ff");
            notes.article_load_ff = fields[1];
        } else if (record == "reference") {
            if (again) throw DatasheetError(at + ": reference given twice");
            notes.reference.label = fields[1];
            notes.reference.short_name = fields[2];
            notes.reference.name = fields[3];
        } else if (record == "reference_note") {
            join(notes.reference.note, fields[1]);
        } else if (record == "table5") {
            notes.article.push_back(article_figure(fields, 2, at));
        } else if (record == "table7") {
            const ArticleFigure figure = article_figure(fields, 1, at);
            for (const ArticleFigure& other : notes.article_sweep)
                if (to_number(other.supply_v, at) == to_number(figure.supply_v, at))
                    throw DatasheetError(at + ": table7 gives " + figure.supply_v + " V twice");
            notes.article_sweep.push_back(figure);
        } else if (record == "table7_note") {
            join(notes.article_sweep_note, fields[1]);
        } else {
            join(notes.article_note, fields[1]);
        }
    }

    // the levels, area and kit records and one of the article's tables may be left out
    const std::set<std::string> optional = {"levels", "area", "kit_cell", "kit_circuit",
                                            "table5", "table5_note", "table7", "table7_note"};
    for (const auto& [kind, count] : kinds)
        if (!optional.count(kind) && !seen.count(kind)) throw DatasheetError(source + ": no " + kind + " record");
    if (!seen.count("kit_cell") && !seen.count("kit_circuit"))
        throw DatasheetError(source + ": no kit_cell or kit_circuit record");
    if (!seen.count("table5") && !seen.count("table7")) throw DatasheetError(source + ": no table5 or table7 record");
    for (const std::string table : {"table5", "table7"}) {
        if (seen.count(table) && !seen.count(table + "_note")) throw DatasheetError(source + ": no " + table + "_note record");
        if (!seen.count(table) && seen.count(table + "_note")) throw DatasheetError(source + ": " + table + "_note without " + table);
    }
    return notes;
}

DatasheetNotes read_notes(const std::string& path) {
    return parse_notes(read_text(path, ""), path);
}

// --------------------------------------------------------------------------
// Limits and LEF
// --------------------------------------------------------------------------

SpecLimit parse_spec_limit(const std::string& text, const std::string& source, const std::string& row) {
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool inside = false;
    bool found = false;
    SpecLimit limit;
    std::string name;
    std::map<std::string, std::pair<std::string, int>> keys;

    // the [[spec]] table whose name is row, closed by the next table header or the end
    auto close = [&]() {
        if (!inside || name != row) return;
        if (found) throw DatasheetError(source + ": spec row " + row + " given twice");
        found = true;
        limit.row = row;
        if (!keys.count("max")) throw DatasheetError(source + ": spec row " + row + " has no max");
        const auto& [value, line_of_max] = keys.at("max");
        limit.max = to_number(value, source + ":" + std::to_string(line_of_max) + ": max");
        if (keys.count("about")) limit.about = keys.at("about").first;
    };
    while (std::getline(stream, line)) {
        ++number;
        std::string content = trim(line);
        if (content.empty() || content[0] == '#') continue;
        if (content[0] == '[') {
            close();
            inside = content == "[[spec]]";
            name.clear();
            keys.clear();
            continue;
        }
        if (!inside) continue;
        const auto equals = content.find('=');
        if (equals == std::string::npos) continue;
        const std::string key = trim(content.substr(0, equals));
        std::string value = trim(content.substr(equals + 1));
        if (!value.empty() && value[0] == '"') {
            const auto end = value.find('"', 1);
            if (end == std::string::npos) throw DatasheetError(source + ":" + std::to_string(number) + ": unterminated string");
            value = value.substr(1, end - 1);
        } else {
            value = trim(value.substr(0, value.find('#')));
        }
        if (key == "name") name = value;
        keys[key] = {value, number};
    }
    close();
    if (!found) throw DatasheetError(source + ": no spec row " + row);
    return limit;
}

std::pair<double, double> parse_lef_size(const std::string& text, const std::string& source, const std::string& cell) {
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(stream, line)) {
        ++number;
        const std::vector<std::string> tokens = words(line);
        if (tokens.size() >= 2 && tokens[0] == "MACRO") inside = tokens[1] == cell;
        if (tokens.size() >= 2 && tokens[0] == "END" && tokens[1] == cell) inside = false;
        if (!inside || tokens.empty() || tokens[0] != "SIZE") continue;
        const std::string at = source + ":" + std::to_string(number);
        if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";") throw DatasheetError(at + ": SIZE is not 'SIZE w BY h ;'");
        return {to_number(tokens[1], at + ": SIZE"), to_number(tokens[3], at + ": SIZE")};
    }
    throw DatasheetError(source + ": no SIZE of macro " + cell);
}

// --------------------------------------------------------------------------
// Inputs
// --------------------------------------------------------------------------

namespace {

std::string corner_of(const LibertyLibrary& library) {
    const std::string prefix = "sumcell_";
    return library.name.rfind(prefix, 0) == 0 ? library.name.substr(prefix.size()) : library.name;
}

bool agree(double first, double second) {
    return std::abs(first - second) <= 1e-3 * std::max(std::abs(first), std::abs(second));
}

}  // namespace

DatasheetInputs read_datasheet_inputs(const std::string& cell, const DatasheetPaths& paths) {
    DatasheetInputs inputs;
    inputs.cell = cell;
    inputs.paths = paths;
    if (inputs.paths.notes.empty()) inputs.paths.notes = "doc/datasheets/" + cell + ".notes";
    inputs.notes = read_notes(inputs.paths.notes);
    const CellBenches& rows = inputs.notes.benches;

    inputs.typical = read_liberty(paths.typical);
    inputs.slow = read_liberty(paths.slow);
    inputs.typical.cell(cell);
    inputs.slow.cell(cell);
    inputs.schematic = read_cdl(paths.cells + "/" + cell + ".cdl");

    // spec rows of the last signoff run
    const std::string spec = paths.signoff + "/spec";
    const std::string table = spec + "/values.csv";
    const std::vector<SpecValue> values =
        parse_spec_values(read_text(table, "run signoff run signoff/sumcell.toml first"), table);
    if (!rows.level_low.empty()) {
        for (const std::string& where : spec_points(values, rows.level_low, table))
            inputs.levels_low.emplace_back(where, spec_value(values, rows.level_low, where, table));
        for (const std::string& where : spec_points(values, rows.level_high, table))
            inputs.levels_high.emplace_back(where, spec_value(values, rows.level_high, where, table));
    }

    for (const std::string& where : spec_points(values, rows.sweep_delay, table)) {
        SweepPoint point;
        point.where = where;
        point.supply = point_supply(where);
        point.delay_ps = spec_value(values, rows.sweep_delay, where, table);
        point.power_uw = spec_value(values, rows.sweep_power, where, table);
        point.pdp_fj = spec_value(values, rows.sweep_pdp, where, table);
        point.errors = spec_value(values, rows.sweep_function, where, table);
        const std::string log = spec + "/" + rows.sweep_bench + "/" + point_folder(where) + "/run.log";
        const auto figures = parse_bench_log(read_text(log, "no bench log of " + where), log, rows.sweep_log);
        point.paper_delay_ps = figures.at("paper_delay_ps");
        point.paper_power_uw = figures.at("paper_power_uw");
        point.paper_pdp_fj = figures.at("paper_pdp_fj");
        point.paper_errors = figures.at("paper_errors");
        inputs.sweep.push_back(point);
    }
    std::stable_sort(inputs.sweep.begin(), inputs.sweep.end(), [](const SweepPoint& a, const SweepPoint& b) {
        return std::stod(a.supply) < std::stod(b.supply);
    });

    std::vector<std::string> names;
    std::vector<std::string> kit_delays;
    for (const std::string& prefix : {std::string("errors"), std::string("delay_ps"), std::string("energy_fj")}) {
        names.push_back(rows.own + "_" + prefix);
        for (const KitEntry& kit : rows.kit_entries) names.push_back(kit.prefix + "_" + prefix);
    }
    for (const KitEntry& kit : rows.kit_entries) kit_delays.push_back(kit.prefix + "_delay_ps");
    for (const std::string& where : spec_points(values, rows.kit_delay, table)) {
        KitPoint point;
        point.where = where;
        point.delay_ratio = spec_value(values, rows.kit_delay, where, table);
        point.energy_ratio = spec_value(values, rows.kit_energy, where, table);
        const std::string log = spec + "/" + rows.kit_bench + "/" + point_folder(where) + "/run.log";
        point.raw = parse_bench_log(read_text(log, "no bench log of " + where), log, names);

        // ratios of the table and figures of the log must be of one run
        double kit_energy = 0;
        for (const KitEntry& kit : rows.kit_entries) kit_energy += point.raw.at(kit.prefix + "_energy_fj");
        const double delay_ratio = point.raw.at(rows.own + "_delay_ps") / slower_kit_delay(point.raw, kit_delays);
        const double energy_ratio = point.raw.at(rows.own + "_energy_fj") / kit_energy;
        if (!agree(delay_ratio, point.delay_ratio) || !agree(energy_ratio, point.energy_ratio))
            throw DatasheetError(log + ": its figures give ratios other than those of " + table + " at " + where);
        inputs.kit.push_back(point);
    }

    // area limit of the specification and the outline
    if (!rows.area_row.empty()) {
        inputs.area_limit = parse_spec_limit(read_text(paths.limits, ""), paths.limits, rows.area_row);
        const std::string lef = paths.lef + "/" + cell + ".lef";
        std::tie(inputs.width, inputs.height) = parse_lef_size(read_text(lef, "run make update-views"), lef, cell);
    }
    return inputs;
}

// --------------------------------------------------------------------------
// Datasheet
// --------------------------------------------------------------------------

namespace {

// significant digits without an exponent
std::string figure(double value, int digits = 4) {
    if (value == 0) return "0";
    const int magnitude = static_cast<int>(std::floor(std::log10(std::abs(value))));
    const int decimals = std::max(0, digits - 1 - magnitude);
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    std::string text = buffer;
    if (text.find('.') != std::string::npos) {
        text.erase(text.find_last_not_of('0') + 1);
        if (text.back() == '.') text.pop_back();
    }
    return text;
}

// Liberty values as the file writes them
std::string exact(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string count(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.0f", value);
    return text;
}

std::string code(const std::string& text) { return "`" + text + "`"; }

std::string edge_name(const LibertyArc& arc, bool rising) {
    std::string text = arc.related_pin + " to " + arc.pin + (rising ? " rise" : " fall");
    if (!arc.when.empty()) text += ", " + describe_when(arc.when);
    return text;
}

std::string row(const std::vector<std::string>& cells) {
    std::string text = "|";
    for (const std::string& cell : cells) text += " " + cell + " |";
    return text + "\n";
}

std::string rule(std::size_t columns) {
    std::string text = "|";
    for (std::size_t i = 0; i < columns; ++i) text += "---|";
    return text + "\n";
}

const LibertyPin& pin_of(const LibertyCell& cell, const std::string& name, const std::string& library) {
    for (const LibertyPin& pin : cell.pins)
        if (pin.name == name) return pin;
    throw DatasheetError(library + ": " + cell.name + " has no pin " + name);
}

std::string widths(const std::vector<const Mos*>& devices) {
    if (devices.empty()) return "none";
    bool equal = std::all_of(devices.begin(), devices.end(), [&](const Mos* mos) { return mos->total() == devices[0]->total(); });
    if (equal) return std::to_string(devices[0]->total());
    std::string text;
    for (const Mos* mos : devices) text += (text.empty() ? "" : ", ") + mos->name + " " + std::to_string(mos->total());
    return text;
}

// "two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1", in the order of first mention
std::string cell_counts(const std::vector<std::string>& cells) {
    static const char* const numbers[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"};
    std::vector<std::pair<std::string, int>> counted;
    for (const std::string& cell : cells) {
        const auto found = std::find_if(counted.begin(), counted.end(), [&](const auto& entry) { return entry.first == cell; });
        if (found == counted.end()) {
            counted.emplace_back(cell, 1);
        } else {
            ++found->second;
        }
    }
    std::string text;
    for (std::size_t i = 0; i < counted.size(); ++i) {
        const int n = counted[i].second;
        text += (i == 0 ? "" : i + 1 == counted.size() ? " and " : ", ") +
                (n < 10 ? std::string(numbers[n]) : std::to_string(n)) + " " + counted[i].first;
    }
    return text;
}

std::string corner_conditions(const LibertyLibrary& library) {
    return exact(library.voltage) + " V, " + exact(library.temperature) + " C";
}

}  // namespace

void write_datasheet(std::ostream& out, const DatasheetInputs& in) {
    const LibertyLibrary* libraries[] = {&in.typical, &in.slow};
    const std::string library_paths[] = {in.paths.typical, in.paths.slow};
    const LibertyCell& typical = in.typical.cell(in.cell);
    const LibertyCell& slow = in.slow.cell(in.cell);
    const std::string corners[] = {corner_of(in.typical), corner_of(in.slow)};
    const std::string run = code("signoff run signoff/sumcell.toml");
    const CellBenches& rows = in.notes.benches;

    // both corners must describe one cell
    if (typical.area != slow.area) throw DatasheetError(in.cell + ": area differs between the Liberty files");
    if (typical.pins.size() != slow.pins.size()) throw DatasheetError(in.cell + ": pins differ between the Liberty files");
    if (typical.leakage.size() != slow.leakage.size())
        throw DatasheetError(in.cell + ": leakage states differ between the Liberty files");
    for (const LibertyPin& pin : typical.pins) {
        const LibertyPin& other = pin_of(slow, pin.name, in.paths.slow);
        if (other.direction != pin.direction || other.function != pin.function)
            throw DatasheetError(in.cell + ": pin " + pin.name + " differs between the Liberty files");
    }
    if (in.typical.slews != in.slow.slews || in.typical.loads != in.slow.loads)
        throw DatasheetError(in.cell + ": the Liberty indices differ between the corners");

    // header and design
    out << "<!-- Generated by sumcell datasheet " << in.cell
        << " (make datasheet) from the inputs named below. Do not edit by hand. -->\n\n"
        << "# " << in.cell << " " << in.notes.title << "\n\n"
        << "## 1 Design\n\n"
        << in.notes.design;
    int pmos = 0;
    for (const Mos& mos : in.schematic.devices) pmos += mos.pmos();
    out << " The schematic " << code(in.paths.cells + "/" + in.cell + ".cdl") << " holds "
        << in.schematic.devices.size() << " transistors, " << pmos << " sg13_lv_pmos and "
        << in.schematic.devices.size() - pmos << " sg13_lv_nmos.\n\n"
        << "Sections 2 to 6 are read from the Liberty files that " << code("make char")
        << " writes from ngspice on the extracted cell, " << code(library_paths[0]) << " ("
        << corner_conditions(in.typical) << ") and " << code(library_paths[1]) << " (" << corner_conditions(in.slow)
        << "). Sections 7 and 8 are read from the bench results of the last " << run << " in "
        << code(in.paths.signoff + "/spec") << ". The design text, the reasoning for the sizes and the article's "
                                                "figures are kept in "
        << code(in.paths.notes) << ".\n\n";

    // function
    std::vector<std::string> inputs, outputs;
    for (const LibertyPin& pin : typical.pins) (pin.direction == "input" ? inputs : outputs).push_back(pin.name);
    out << "## 2 Function\n\n"
        << "The outputs follow the truth table below, which is evaluated from the Liberty function of each output "
           "(" << code("make char") << ").\n\n";
    std::vector<std::string> header = inputs;
    header.insert(header.end(), outputs.begin(), outputs.end());
    out << row(header) << rule(header.size());
    std::vector<std::pair<std::string, Expression>> functions;
    for (const std::string& name : outputs)
        functions.emplace_back(name, Expression::parse(pin_of(typical, name, in.paths.typical).function));
    for (const Assignment& state : input_states(inputs)) {
        std::vector<std::string> cells;
        for (const std::string& name : inputs) cells.push_back(state.at(name) ? "1" : "0");
        for (const auto& [name, expression] : functions) cells.push_back(expression.evaluate(state) ? "1" : "0");
        out << row(cells);
    }
    if (!rows.level_low.empty()) {
        const auto& low = in.levels_low[greatest_value(in.levels_low)];
        const auto& high = in.levels_high[least_value(in.levels_high)];
        out << "\nAt DC the highest low level of the core nodes is " << exact(low.second) << " % of VDD (at "
            << low.first << ") and their lowest high level is " << exact(high.second) << " % of VDD (at "
            << high.first << "), the worst over the corners of the bench (" << run << ", bench xnx_levels, spec rows "
            << rows.level_low << " and " << rows.level_high << ").\n";
    }
    out << "\n";

    // pins
    out << "## 3 Pins\n\n"
        << "The signal pins are listed in the following table, read from the pin groups of both Liberty files ("
        << code("make char")
        << "). Input capacitance is the Liberty capacitance, the mean of its rise and fall values, and each output "
           "is given with the load range of its tables.\n\n"
        << row({"Pin", "Direction", "Function", "Capacitance at " + corners[0] + " (fF)",
                "Capacitance at " + corners[1] + " (fF)"})
        << rule(5);
    for (const LibertyPin& pin : typical.pins) {
        const LibertyPin& other = pin_of(slow, pin.name, in.paths.slow);
        if (pin.direction == "input") {
            out << row({pin.name, "input", "", figure(pin.capacitance * 1e3), figure(other.capacitance * 1e3)});
        } else {
            out << row({pin.name, "output", code(pin.function),
                        "load " + exact(pin.min_capacitance * 1e3) + " to " + exact(pin.max_capacitance * 1e3),
                        "load " + exact(other.min_capacitance * 1e3) + " to " + exact(other.max_capacitance * 1e3)});
        }
    }

    // sizes
    std::set<std::string> lengths;
    std::set<std::string> placed;
    for (const Mos& mos : in.schematic.devices) lengths.insert(std::to_string(mos.length));
    out << "\n## 4 Sizes and Area\n\n"
        << "The device widths of the schematic " << code(in.paths.cells + "/" + in.cell + ".cdl")
        << " are listed in the following table"
        << (lengths.size() == 1 ? ". Every gate is " + *lengths.begin() + " nm long.\n\n" : ", with their lengths.\n\n");
    std::vector<std::string> size_header = {"Devices", "Role", "PMOS width (nm)", "NMOS width (nm)"};
    if (lengths.size() > 1) size_header.push_back("Length (nm)");
    out << row(size_header) << rule(size_header.size());
    for (const DeviceGroup& group : in.notes.groups) {
        std::vector<const Mos*> p, n;
        std::set<std::string> group_lengths;
        std::string names;
        for (const std::string& name : group.devices) {
            const Mos& mos = in.schematic.device(name);
            if (!placed.insert(name).second)
                throw DatasheetError(in.paths.notes + ": " + name + " is in two groups");
            (mos.pmos() ? p : n).push_back(&mos);
            group_lengths.insert(std::to_string(mos.length));
            names += (names.empty() ? "" : ", ") + name;
        }
        std::vector<std::string> cells = {names, group.role, widths(p), widths(n)};
        if (lengths.size() > 1) {
            std::string text;
            for (const std::string& length : group_lengths) text += (text.empty() ? "" : ", ") + length;
            cells.push_back(text);
        }
        out << row(cells);
    }
    for (const Mos& mos : in.schematic.devices)
        if (!placed.count(mos.name)) throw DatasheetError(in.paths.notes + ": device " + mos.name + " is in no group");
    out << "\n" << in.notes.reasoning << "\n\n"
        << "The cell area is " << exact(typical.area) << " um2 in both Liberty files";
    if (rows.area_row.empty()) {
        out << ".\n\n";
    } else {
        const SpecLimit& limit = in.area_limit;
        out << ", and the outline in " << code(in.paths.lef + "/" + in.cell + ".lef") << " is " << exact(in.width)
            << " um wide and " << exact(in.height) << " um high. "
            << (typical.area > limit.max ? "This is more than" : "This is within") << " the limit of spec row "
            << limit.row << " in " << code(in.paths.limits) << ", at most " << exact(limit.max) << " um2"
            << (limit.about.empty() ? "" : " (" + limit.about + ")") << ".\n\n";
    }

    // delay and transition
    const std::vector<std::pair<double, double>> points = {
        {in.typical.slews.front(), in.typical.loads.front()},
        {SPECIFY_SLEW, SPECIFY_LOAD},
        {in.typical.slews.back(), in.typical.loads.back()}};
    out << "## 5 Delay and Transition\n\n"
        << "The worst arc at three points of the tables is listed in the following table. Delays run from "
        << exact(in.typical.delay_pct) << " % of the input to " << exact(in.typical.delay_pct)
        << " % of the output and transitions from " << exact(in.typical.slew_low_pct) << " % to "
        << exact(in.typical.slew_high_pct) << " %. The Verilog specify delays are read at " << exact(SPECIFY_SLEW)
        << " ns and " << exact(SPECIFY_LOAD)
        << " pF, and the other two points are the ends of the Liberty index. The last column is the greatest "
           "transition of any arc.\n\n"
        << row({"Corner", "Input slew (ns)", "Load (pF)", "Worst arc", "Delay (ns)", "Its transition (ns)",
                "Greatest transition (ns)"})
        << rule(7);
    for (int c = 0; c < 2; ++c) {
        const LibertyCell& cell = libraries[c]->cell(in.cell);
        for (const auto& [slew, load] : points) {
            const ArcEdge worst = worst_delay(cell, slew, load);
            const ArcEdge widest = greatest_transition(cell, slew, load);
            out << row({corners[c], exact(slew), exact(load), edge_name(cell.arcs[worst.arc], worst.rising),
                        figure(worst.delay), figure(worst.transition), figure(widest.transition)});
        }
    }
    out << "\nThe table is read from the cell_rise, cell_fall and transition tables of both Liberty files ("
        << code("make char") << ").\n\n";

    // energy and leakage
    out << "## 6 Internal Energy and Leakage\n\n"
        << "The internal energy of one input edge, summed over the outputs that switch with it, is listed in the "
           "following table at "
        << exact(SPECIFY_SLEW) << " ns and " << exact(SPECIFY_LOAD)
        << " pF. As in every Liberty internal_power table, the energy that charges the load is not included.\n\n"
        << row({"Corner", "Greatest (fJ)", "Input edge", "Mean over input edges (fJ)"}) << rule(4);
    for (int c = 0; c < 2; ++c) {
        const std::vector<InputEvent> events = input_events(libraries[c]->cell(in.cell), SPECIFY_SLEW, SPECIFY_LOAD);
        const InputEvent& most = events[greatest_energy(events)];
        double sum = 0;
        for (const InputEvent& event : events) sum += event.energy;
        std::string edge = most.input + (most.rising ? " rise" : " fall");
        if (!most.when.empty()) edge += ", " + describe_when(most.when);
        out << row({corners[c], figure(most.energy * 1e3), edge, figure(sum / events.size() * 1e3) + " over " +
                                                               std::to_string(events.size())});
    }
    // leakage by state and corner, states across up to four and down beyond
    std::vector<std::vector<std::string>> leakage(2);
    for (int c = 0; c < 2; ++c) {
        const LibertyCell& cell = libraries[c]->cell(in.cell);
        for (const auto& [when, power] : typical.leakage) {
            const auto state = std::find_if(cell.leakage.begin(), cell.leakage.end(),
                                            [&](const auto& entry) { return entry.first == when; });
            if (state == cell.leakage.end()) throw DatasheetError(library_paths[c] + ": no leakage when " + when);
            leakage[c].push_back(figure(state->second));
        }
        leakage[c].push_back(figure(cell.leakage_mean));
    }
    if (typical.leakage.size() <= 4) {
        std::vector<std::string> leakage_header = {"Corner"};
        for (const auto& [when, power] : typical.leakage) leakage_header.push_back(describe_when(when) + " (pW)");
        leakage_header.push_back("Mean (pW)");
        out << "\nThe leakage power by input state is listed in the following table. The mean is the Liberty "
               "cell_leakage_power.\n\n"
            << row(leakage_header) << rule(leakage_header.size());
        for (int c = 0; c < 2; ++c) {
            std::vector<std::string> cells = {corners[c]};
            cells.insert(cells.end(), leakage[c].begin(), leakage[c].end());
            out << row(cells);
        }
    } else {
        out << "\nThe leakage power by input state is listed in the following table. The mean is the Liberty "
               "cell_leakage_power.\n\n"
            << row({"Input state", corners[0] + " (pW)", corners[1] + " (pW)"}) << rule(3);
        for (std::size_t k = 0; k <= typical.leakage.size(); ++k) {
            const std::string state = k < typical.leakage.size() ? describe_when(typical.leakage[k].first) : "Mean";
            out << row({state, leakage[0][k], leakage[1][k]});
        }
    }
    out << "\nBoth tables are read from the internal_power and leakage_power groups of the Liberty files ("
        << code("make char") << ").\n\n";

    // supply sweep
    if (in.sweep.empty()) throw DatasheetError(in.cell + ": no supply sweep");
    const ArticleCircuit& paper = in.notes.reference;
    const std::string sweep_corner = in.sweep.front().where.substr(0, in.sweep.front().where.find(' '));
    out << "## 7 Supply Sweep\n\n"
        << "At " << sweep_corner << " the " << rows.sweep_bench << " bench drives " << in.cell << " and "
        << paper.name << " from sg13g2_buf_1 drivers, loads each output with the article's "
        << in.notes.article_load_ff << " fF (section 4) and makes every input transition of the truth table. "
        << paper.note
        << " Delay is the worst over every input transition, power the average of each circuit's own supply over "
           "the sequence, PDP their product and errors the outputs that end a step away from their rail. The "
           "figures are listed in the following table.\n\n"
        << row({"Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)", "Errors", paper.label + " delay (ps)",
                paper.label + " power (uW)", paper.label + " PDP (fJ)", paper.label + " errors"})
        << rule(9);
    for (const SweepPoint& point : in.sweep) {
        out << row({point.supply, figure(point.delay_ps), figure(point.power_uw), figure(point.pdp_fj),
                    count(point.errors), figure(point.paper_delay_ps), figure(point.paper_power_uw),
                    figure(point.paper_pdp_fj), count(point.paper_errors)});
    }
    out << "\nThe figures of " << in.cell << " come from " << run << ", spec rows " << rows.sweep_delay << ", "
        << rows.sweep_power << ", " << rows.sweep_pdp << " and " << rows.sweep_function << " at points "
        << in.sweep.front().where << " to " << in.sweep.back().where << ", and those of the " << paper.short_name
        << " from the paper_* lines of " << code(in.paths.signoff + "/spec/" + rows.sweep_bench + "/POINT/run.log")
        << " of the same run.\n\n";

    // the article's gate at one supply
    if (!in.notes.article.empty()) {
        out << "The following figures are taken from the article's Table 5 (section 4), for its 180 nm process and "
               "its "
            << in.notes.article_load_ff << " fF load.\n\n"
            << row({"Output", "Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)"}) << rule(5);
        for (const ArticleFigure& figure_row : in.notes.article)
            out << row({figure_row.output, figure_row.supply_v, figure_row.delay_ps, figure_row.power_uw,
                        figure_row.pdp_fj});
        out << "\n" << in.notes.article_note << "\n\n";
    }

    // the article's circuit over supply, its rows at the supplies of the sweep beside the cell
    if (!in.notes.article_sweep.empty()) {
        std::vector<std::pair<const ArticleFigure*, const SweepPoint*>> beside;
        std::vector<const ArticleFigure*> others;
        for (const ArticleFigure& figure_row : in.notes.article_sweep) {
            const double supply = std::stod(figure_row.supply_v);
            const auto point = std::find_if(in.sweep.begin(), in.sweep.end(),
                                            [&](const SweepPoint& entry) { return std::stod(entry.supply) == supply; });
            if (point == in.sweep.end()) {
                others.push_back(&figure_row);
            } else {
                beside.emplace_back(&figure_row, &*point);
            }
        }
        std::stable_sort(beside.begin(), beside.end(), [](const auto& a, const auto& b) {
            return std::stod(a.first->supply_v) < std::stod(b.first->supply_v);
        });
        std::stable_sort(others.begin(), others.end(), [](const ArticleFigure* a, const ArticleFigure* b) {
            return std::stod(a->supply_v) < std::stod(b->supply_v);
        });
        out << "The article's Table 7 (section 4) gives the figures of " << paper.name
            << " over supply, for its 180 nm process and its " << in.notes.article_load_ff << " fF load.";
        if (!beside.empty()) {
            out << " Its rows at the supplies of the sweep are set beside the figures of " << in.cell
                << " in the following table.\n\n"
                << row({"Supply (V)", in.cell + " delay (ps)", "Table 7 delay (ps)", in.cell + " power (uW)",
                        "Table 7 power (uW)", in.cell + " PDP (fJ)", "Table 7 PDP (fJ)"})
                << rule(7);
            for (const auto& [figure_row, point] : beside)
                out << row({point->supply, figure(point->delay_ps), figure_row->delay_ps, figure(point->power_uw),
                            figure_row->power_uw, figure(point->pdp_fj), figure_row->pdp_fj});
            out << "\n" << (others.empty() ? "" : "Its other rows lie outside the sweep and are listed in the "
                                                  "following table.");
        } else {
            out << " Its rows lie outside the sweep and are listed in the following table.";
        }
        if (!others.empty()) {
            out << "\n\n" << row({"Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)"}) << rule(4);
            for (const ArticleFigure* figure_row : others)
                out << row({figure_row->supply_v, figure_row->delay_ps, figure_row->power_uw, figure_row->pdp_fj});
            out << "\n";
        } else {
            out << " ";
        }
        out << in.notes.article_sweep_note << "\n\n";
    }

    // kit comparison
    const std::vector<KitEntry>& kits = rows.kit_entries;
    const bool circuits = std::any_of(kits.begin(), kits.end(), [](const KitEntry& kit) { return !kit.cells.empty(); });
    const std::string kind = circuits ? "kit circuit" : "kit cell";
    auto spoken = [](const KitEntry& kit) { return kit.cells.empty() ? kit.name : "the " + kit.name; };
    std::string kit_names;
    for (std::size_t i = 0; i < kits.size(); ++i)
        kit_names += (i == 0 ? "" : i + 1 == kits.size() ? " and " : ", ") + spoken(kits[i]);
    out << "## 8 Kit Comparison\n\n"
        << "The " << rows.kit_bench << " bench runs the same sequence on " << in.cell
        << (kits.size() == 1 ? " and " : ", ") << kit_names
        << ", each from its own drivers as in the sweep and with the same load on every output.";
    for (const KitEntry& kit : kits) {
        if (kit.cells.empty()) continue;
        out << " The " << kit.name << " is built of " << cell_counts(kit.cells) << " on a supply of its own.";
    }
    if (kits.size() == 1) {
        out << " The delay ratio divides the worst delay of " << in.cell << " by that of " << spoken(kits[0])
            << ", and the energy ratio divides its energy over the sequence by that of " << spoken(kits[0]) << ".";
    } else {
        out << " The delay ratio divides the worst delay of " << in.cell << " by that of the "
            << (kits.size() == 2 ? "slower " : "slowest ") << kind << ", and the energy ratio divides its energy "
            << "over the sequence by the sum of the " << kind << "s' energies.";
    }
    out << " The figures are listed in the following table.\n\n";
    std::vector<std::string> kit_header = {"Corner", in.cell + " delay (ps)"};
    for (const KitEntry& kit : kits) kit_header.push_back(kit.name + " delay (ps)");
    kit_header.push_back("Delay ratio");
    kit_header.push_back(in.cell + " energy (fJ)");
    for (const KitEntry& kit : kits) kit_header.push_back(kit.name + " energy (fJ)");
    kit_header.push_back("Energy ratio");
    out << row(kit_header) << rule(kit_header.size());
    std::vector<std::string> missed;
    for (const KitPoint& point : in.kit) {
        std::vector<std::string> cells = {point.where, figure(point.raw.at(rows.own + "_delay_ps"))};
        for (const KitEntry& kit : kits) cells.push_back(figure(point.raw.at(kit.prefix + "_delay_ps")));
        cells.push_back(figure(point.delay_ratio, 3));
        cells.push_back(figure(point.raw.at(rows.own + "_energy_fj")));
        for (const KitEntry& kit : kits) cells.push_back(figure(point.raw.at(kit.prefix + "_energy_fj")));
        cells.push_back(figure(point.energy_ratio, 3));
        out << row(cells);
        if (point.raw.at(rows.own + "_errors") != 0) missed.push_back(in.cell + " at " + point.where);
        for (const KitEntry& kit : kits)
            if (point.raw.at(kit.prefix + "_errors") != 0) missed.push_back(spoken(kit) + " at " + point.where);
    }
    out << "\n";
    if (missed.empty()) {
        out << "Every " << (circuits ? "circuit" : "cell") << " reached its output levels in every run of the bench.";
    } else {
        out << "The bench counted level errors for ";
        for (std::size_t i = 0; i < missed.size(); ++i) out << (i == 0 ? "" : ", ") << missed[i];
        out << ".";
    }
    out << " The ratios come from " << run << ", spec rows " << rows.kit_delay << " and " << rows.kit_energy
        << " at each corner, and the delays and energies from "
        << code(in.paths.signoff + "/spec/" + rows.kit_bench + "/CORNER/run.log") << " of the same run.\n";
}

}  // namespace sumcell
