// ==========================================================================
// test_adder.cpp  su_fa_1 drawn by the engine in one row
// ==========================================================================
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <string>

#include "cdl.hpp"
#include "cells.hpp"
#include "check.hpp"
#include "devices.hpp"
#include "engine.hpp"
#include "rules.hpp"

using namespace sumcell;

namespace {

const RuleTable& table() {
    static const RuleTable rules = RuleTable::load("rules/sg13g2_rules.tsv");
    return rules;
}

std::string text_of(const std::string& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

const std::string& adder() {
    static const std::string text = text_of("cells/su_fa_1.cdl");
    return text;
}

std::string edited(const std::string& pattern, const std::string& replacement) {
    return std::regex_replace(adder(), std::regex(pattern), replacement);
}

CellView build(const std::string& text) { return build_cell("su_fa_1", table(), parse_cdl(text, "su_fa_1.cdl")); }

std::multiset<std::string> labels(const Cell& cell) {
    std::multiset<std::string> found;
    for (const auto& [layer, shapes] : cell.shapes())
        for (const auto& label : shapes.labels) found.insert(label.text);
    return found;
}

std::size_t count(const Cell& cell, const Layer& layer) {
    auto shapes = cell.shapes().find(layer);
    return shapes == cell.shapes().end() ? 0 : shapes->second.polygons.size();
}

}  // namespace

// --------------------------------------------------------------------------
// Spacing
// --------------------------------------------------------------------------

TEST(distance_between_rects_in_x_y_and_across_a_corner) {
    Rect a(0, 0, 200, 200);
    CHECK_EQUAL(distance(a, Rect(410, 0, 600, 200)), 210.0);
    CHECK_EQUAL(distance(Rect(410, 0, 600, 200), a), 210.0);
    CHECK_EQUAL(distance(a, Rect(0, 405, 200, 600)), 205.0);
    CHECK_EQUAL(distance(a, Rect(300, 400, 500, 600)), std::sqrt(100.0 * 100.0 + 200.0 * 200.0));
    CHECK_EQUAL(distance(a, Rect(100, 100, 300, 300)), 0.0);
    CHECK_EQUAL(distance(a, Rect(200, 0, 400, 200)), 0.0);
}

// --------------------------------------------------------------------------
// su_fa_1
// --------------------------------------------------------------------------

namespace {

// the adder as committed, drawn once for the tests that only read it
const CellView& drawn(BuildReport* report = nullptr) {
    static BuildReport kept;
    static const CellView view = [] {
        BuildReport made;
        CellView built = build_cell("su_fa_1", table(), parse_cdl(adder(), "su_fa_1.cdl"), &made);
        kept = made;
        return built;
    }();
    if (report) *report = kept;
    return view;
}

}  // namespace

// one row: every device in one column order, the pins and labels of the ports, one boundary
TEST(adder_draws_one_row) {
    BuildReport report;
    const CellView& view = drawn(&report);
    Layers layers(table());
    CHECK_EQUAL(view.height, Coord(3780));
    CHECK_EQUAL(view.width % 480, Coord(0));
    std::size_t devices = parse_cdl(adder(), "su_fa_1.cdl").devices.size();
    CHECK_EQUAL(devices, std::size_t(34));
    CHECK_EQUAL(report.fingers.size(), devices);
    std::size_t placed = 0;
    for (const auto& column : report.order.columns) placed += (column.finger[0] >= 0) + (column.finger[1] >= 0);
    CHECK_EQUAL(placed, devices);
    std::vector<std::string> pins;
    for (const auto& pin : view.pins) pins.push_back(pin.name);
    CHECK(pins == std::vector<std::string>({"S", "CO", "A", "B", "CI", "VDD", "VSS"}));
    CHECK(labels(*view.cell) == std::multiset<std::string>({"A", "B", "CI", "CO", "S", "VDD", "VSS"}));
    CHECK_EQUAL(count(*view.cell, layers.boundary), std::size_t(1));
}

TEST(adder_refuses_a_resize_naming_the_device) {
    CHECK_THROWS(LayoutError, build(edited("M1P (.*) w=340.00n", "M1P $1 w=145.00n")), "M1P: 1 fingers of 145 nm");
    CHECK_THROWS(LayoutError, build(edited("M1P (.*) w=340.00n", "M1P $1 w=145.00n")), "rule Act_a");
    CHECK_THROWS(LayoutError, build(edited("MT2 (.*) w=740.00n", "MT2 $1 w=60000.00n")), "MT2: width 60000 nm needs");
}

TEST(adder_refuses_a_gate_net_it_cannot_draw) {
    CHECK_THROWS(LayoutError, build(edited("M3N( +)con( +)p ", "M3N$1con$2q ")), "M3N: gate net q connects to nothing else");
}

// the Metal2 end cap of Via1 is a rule of its own, read like every other
TEST(adder_needs_the_metal2_end_cap_rule) {
    std::string text = std::regex_replace(text_of("rules/sg13g2_rules.tsv"), std::regex("rule\tMn_c1\t[^\n]*\n"), "");
    CHECK(text != text_of("rules/sg13g2_rules.tsv"));
    std::istringstream stream(text);
    RuleTable rules = RuleTable::read(stream, "cut.tsv");
    CHECK_THROWS(RuleError, build_cell("su_fa_1", rules, parse_cdl(adder(), "su_fa_1.cdl")), "Mn_c1");
}
