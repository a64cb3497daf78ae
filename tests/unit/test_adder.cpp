// ==========================================================================
// test_adder.cpp  su_fa_1 recipe, Metal2 nets and rows side by side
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
#include "row.hpp"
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

// two inverters in a row, A to y and y to Z
const char* PAIR = R"(.SUBCKT pair Z A VDD VSS
MP1 y A VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MN1 y A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MP2 Z y VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MN2 Z y VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
)";

RowSpec pair_spec() {
    RowSpec spec;
    spec.cell    = "pair";
    spec.slots   = {{"MP1", "MN1"}, {"MP2", "MN2"}};
    spec.inputs  = {"A"};
    spec.outputs = {"Z"};
    return spec;
}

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

TEST(adder_draws_two_rows_joined_in_metal2) {
    CellView view = build(adder());
    Layers layers(table());
    CHECK_EQUAL(view.width, Coord(43 * 480));
    CHECK_EQUAL(view.height, Coord(3780));
    std::set<std::string> pins;
    for (const auto& pin : view.pins) pins.insert(pin.name);
    CHECK(pins == std::set<std::string>({"A", "B", "CI", "S", "CO", "VDD", "VSS"}));
    CHECK(labels(*view.cell) == std::multiset<std::string>({"A", "B", "CI", "CO", "S", "VDD", "VSS"}));
    CHECK(count(*view.cell, layers.metal2) > 0);
    CHECK(count(*view.cell, layers.via1) > 0);
    CHECK_EQUAL(count(*view.cell, layers.boundary), std::size_t(1));
}

// each of the four select gates has a pad alone on its track, whose Via1 landing keeps the least Metal1 area
TEST(adder_landings_keep_the_least_metal1_area) {
    CellView view = build(adder());
    Layers layers(table());
    Coord landing = table().nm("V1_a") + 2 * table().nm("V1_c1");
    int seen = 0;
    for (const auto& polygon : view.cell->shapes().at(layers.metal1).polygons) {
        Rect box = polygon.bbox();
        if (box.width() != landing || box.height() <= landing) continue;
        CHECK(static_cast<long double>(box.width()) * box.height() >= table().area_nm2("M1_d"));
        ++seen;
    }
    CHECK_EQUAL(seen, 4);
}

TEST(adder_refuses_a_device_it_does_not_place) {
    std::string text = edited("\\.ENDS", "MEXTRA sn p cn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\n.ENDS");
    CHECK_THROWS(LayoutError, build(text), "MEXTRA: in the schematic but not placed");
}

TEST(adder_refuses_a_resize_naming_the_device) {
    CHECK_THROWS(LayoutError, build(edited("M1P (.*) w=340.00n", "M1P $1 w=145.00n")), "M1P: w=145n");
    CHECK_THROWS(LayoutError, build(edited("M1P (.*) w=340.00n", "M1P $1 w=145.00n")), "rule Act_a");
    CHECK_THROWS(LayoutError, build(edited("MT2 (.*) w=500.00n", "MT2 $1 w=60000.00n")), "MT2: w=60000n");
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

// --------------------------------------------------------------------------
// Metal2 nets of a row
// --------------------------------------------------------------------------

TEST(metal2_nets_are_internal_and_at_most_two) {
    Subckt schematic = parse_cdl(PAIR, "pair.cdl");
    RowSpec spec = pair_spec();
    spec.metal2 = {"A"};
    CHECK_THROWS(LayoutError, build_row(table(), schematic, spec), "pin A cannot be a Metal2 net");
    spec.metal2 = {"q"};
    CHECK_THROWS(LayoutError, build_row(table(), schematic, spec), "Metal2 net q is not in the schematic");
    spec.metal2 = {"y", "q", "r"};
    CHECK_THROWS(LayoutError, build_row(table(), schematic, spec), "at most two Metal2 nets");
}

TEST(metal2_net_joins_its_diffusion_and_gate_over_the_row) {
    Subckt schematic = parse_cdl(PAIR, "pair.cdl");
    RowSpec spec = pair_spec();
    CellView plain = build_row(table(), schematic, spec);
    spec.metal2 = {"y"};
    CellView lifted = build_row(table(), schematic, spec);
    Layers layers(table());
    CHECK_EQUAL(count(*plain.cell, layers.via1), std::size_t(0));
    // the drain stacks of both rows and the pad of the second gate
    CHECK_EQUAL(count(*lifted.cell, layers.via1), std::size_t(3));
    CHECK(count(*lifted.cell, layers.metal2) >= 4);
}

// --------------------------------------------------------------------------
// Rows side by side
// --------------------------------------------------------------------------

TEST(rows_side_by_side_join_a_pin_and_keep_one_label) {
    Subckt schematic = parse_cdl(PAIR, "pair.cdl");
    std::vector<JoinedRow> rows(2);
    rows[0].view = build_row(table(), schematic, pair_spec());
    rows[1].view = build_row(table(), schematic, pair_spec());
    Coord one    = rows[0].view.width;
    CellView view = join_rows(table(), "twice", rows, {"A"}, {{"A", "INPUT", "SIGNAL"}, {"VDD", "INOUT", "POWER"},
                                                              {"VSS", "INOUT", "GROUND"}});
    Layers layers(table());
    CHECK_EQUAL(view.width, 2 * one);
    CHECK(labels(*view.cell) == std::multiset<std::string>({"A", "VDD", "VSS"}));
    CHECK_EQUAL(count(*view.cell, layers.via1), std::size_t(2));
    CHECK_EQUAL(count(*view.cell, layers.boundary), std::size_t(1));
}

TEST(rows_side_by_side_refuse_a_join_without_two_labels) {
    Subckt schematic = parse_cdl(PAIR, "pair.cdl");
    std::vector<JoinedRow> rows(2);
    rows[0].view = build_row(table(), schematic, pair_spec());
    rows[1].view = build_row(table(), schematic, pair_spec());
    std::vector<PinInfo> ports = {{"A", "INPUT", "SIGNAL"}};
    CHECK_THROWS(LayoutError, join_rows(table(), "twice", rows, {"y"}, ports), "y is labelled 0 times");
    rows.pop_back();
    CHECK_THROWS(LayoutError, join_rows(table(), "once", rows, {"A"}, ports), "A is labelled 1 times");
    rows[0].metal2 = {"Z"};
    CHECK_THROWS(LayoutError, join_rows(table(), "once", rows, {"Z"}, ports), "Z has no trunk");
}
