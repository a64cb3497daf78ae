// ==========================================================================
// rules.cpp  reader of the generated rule table
// ==========================================================================
#include "rules.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <vector>

namespace sumcell {

namespace {

// Rule values are compared on the nm grid with this slack for binary rounding of decimals
constexpr double GRID_SLACK_NM = 1e-6;
constexpr int LAYER_LIMIT = 32767;

std::vector<std::string> split_tabs(const std::string& line) {
    std::vector<std::string> fields;
    std::size_t start = 0;
    while (true) {
        const std::size_t tab = line.find('\t', start);
        fields.push_back(line.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
        if (tab == std::string::npos) return fields;
        start = tab + 1;
    }
}

bool all_digits(const std::string& text) {
    if (text.empty()) return false;
    for (unsigned char character : text) {
        if (!std::isdigit(character)) return false;
    }
    return true;
}

bool is_decimal(const std::string& text) {
    const std::size_t dot = text.find('.');
    if (dot == std::string::npos) return all_digits(text);
    return all_digits(text.substr(0, dot)) && all_digits(text.substr(dot + 1));
}

bool is_name(const std::string& text) {
    if (text.empty()) return false;
    for (unsigned char character : text) {
        if (std::isspace(character) || !std::isprint(character)) return false;
    }
    return true;
}

std::string decimal(double value) {
    std::ostringstream text;
    text << std::setprecision(12) << value;
    return text.str();
}

bool is_blank(const std::string& line) {
    for (unsigned char character : line) {
        if (!std::isspace(character)) return false;
    }
    return true;
}

}  // namespace

// ==========================================================================
// Reading
// ==========================================================================

RuleTable RuleTable::read(std::istream& in, const std::string& source) {
    RuleTable table;
    table.source_ = source;
    std::map<std::string, std::string> seen;

    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#' || is_blank(line)) continue;
        const std::string where = source + ":" + std::to_string(number);
        auto fail = [&](const std::string& reason) {
            throw RuleError(where + ": " + reason + " in line '" + line + "'");
        };

        const std::vector<std::string> fields = split_tabs(line);
        if (fields.size() != 4) fail("expected 4 tab-separated fields, found " + std::to_string(fields.size()));
        const std::string& kind = fields[0];
        const std::string& name = fields[1];
        if (kind != "rule" && kind != "layer") fail("unknown kind '" + kind + "'");
        if (!is_name(name)) fail("bad name '" + name + "'");

        const auto previous = seen.find(name);
        if (previous != seen.end()) {
            throw RuleError(where + ": " + kind + " " + name + " duplicated, first read at " + previous->second);
        }

        if (kind == "rule") {
            if (!is_decimal(fields[2])) fail("value '" + fields[2] + "' is not a decimal number");
            if (fields[3] != "um" && fields[3] != "um2") fail("unknown unit '" + fields[3] + "'");
            table.rules_[name] = Value{std::stod(fields[2]), fields[3], where};
        } else {
            for (std::size_t i = 2; i < 4; ++i) {
                if (!all_digits(fields[i]) || fields[i].size() > 5 || std::stoi(fields[i]) > LAYER_LIMIT) {
                    fail("'" + fields[i] + "' is not a GDS layer or datatype number");
                }
            }
            table.layers_[name] = {Layer{std::stoi(fields[2]), std::stoi(fields[3])}, where};
        }
        seen.emplace(name, where);
    }
    if (in.bad()) throw RuleError(source + ": read error");
    return table;
}

RuleTable RuleTable::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw RuleError(path + ": cannot open rule table");
    return read(in, path);
}

// ==========================================================================
// Queries
// ==========================================================================

bool RuleTable::has_rule(const std::string& name) const {
    return rules_.count(name) != 0;
}

Coord RuleTable::nm(const std::string& name) const {
    const auto found = rules_.find(name);
    if (found == rules_.end()) throw RuleError(source_ + ": no line for rule " + name);
    const Value& rule = found->second;
    if (rule.unit != "um") {
        throw RuleError(rule.where + ": rule " + name + " is an area in " + rule.unit + ", asked for as a length");
    }
    const double nanometres = rule.value * 1000.0;
    const double whole = std::round(nanometres);
    if (std::fabs(nanometres - whole) > GRID_SLACK_NM) {
        throw RuleError(rule.where + ": rule " + name + " value " + decimal(rule.value) +
                        " um is not a whole number of nm");
    }
    return static_cast<Coord>(whole);
}

long double RuleTable::area_nm2(const std::string& name) const {
    const auto found = rules_.find(name);
    if (found == rules_.end()) throw RuleError(source_ + ": no line for rule " + name);
    const Value& rule = found->second;
    if (rule.unit != "um2") {
        throw RuleError(rule.where + ": rule " + name + " is a length in " + rule.unit + ", asked for as an area");
    }

    // snap to whole nm2 where the decimal meant one
    const long double area = static_cast<long double>(rule.value) * 1e6L;
    const long double whole = std::round(area);
    return std::fabs(area - whole) < 1e-3L ? whole : area;
}

Layer RuleTable::layer(const std::string& name) const {
    const auto found = layers_.find(name);
    if (found == layers_.end()) throw RuleError(source_ + ": no line for layer " + name);
    return found->second.first;
}

std::string RuleTable::where(const std::string& name) const {
    const auto rule = rules_.find(name);
    if (rule != rules_.end()) return rule->second.where;
    const auto layer = layers_.find(name);
    if (layer != layers_.end()) return layer->second.second;
    return source_ + ": no line for " + name;
}

}  // namespace sumcell
