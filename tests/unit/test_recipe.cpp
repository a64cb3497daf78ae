// ==========================================================================
// test_recipe.cpp  CDL reader, folding and su_xnx2_1 drawn by the engine
// ==========================================================================
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "cells.hpp"
#include "check.hpp"
#include "devices.hpp"
#include "engine.hpp"
#include "rules.hpp"

using namespace sumcell;

namespace {

const char* XNX = R"(* test schematic
.SUBCKT su_xnx2_1 X XN A B VDD VSS
*.PININFO A:I B:I X:O XN:O VDD:B VSS:B
MPA1 an A VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNA1 an A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA2 ab an VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNA2 ab an VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MT1 x_core B ab VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MT2 x_core B an VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MT3 xn_core B an VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MT4 xn_core B ab VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MT5 xn_core x_core VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MT8 xn_core x_core VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MT7 x_core xn_core VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MT6 x_core xn_core VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPX X xn_core VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MNX X xn_core VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MPXN XN x_core VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
+ 
MNXN XN x_core VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
)";

const RuleTable& table() {
    static const RuleTable rules = RuleTable::load("rules/sg13g2_rules.tsv");
    return rules;
}

std::string edited(const std::string& pattern, const std::string& replacement) {
    return std::regex_replace(std::string(XNX), std::regex(pattern), replacement);
}

CellView build(const std::string& text, BuildReport* report = nullptr) {
    Subckt schematic = parse_cdl(text, "test.cdl");
    return build_cell("su_xnx2_1", table(), schematic, report);
}

}  // namespace

// --------------------------------------------------------------------------
// CDL reader
// --------------------------------------------------------------------------

TEST(cdl_reads_devices_ports_and_pininfo) {
    Subckt schematic = parse_cdl(XNX, "test.cdl");
    CHECK_EQUAL(schematic.name, std::string("su_xnx2_1"));
    CHECK_EQUAL(schematic.ports.size(), std::size_t(6));
    CHECK_EQUAL(schematic.devices.size(), std::size_t(16));
    CHECK_EQUAL(schematic.pin_kinds.at("X"), std::string("O"));
    const Mos& t1 = schematic.device("MT1");
    CHECK_EQUAL(t1.drain, std::string("x_core"));
    CHECK_EQUAL(t1.gate, std::string("B"));
    CHECK_EQUAL(t1.source, std::string("ab"));
    CHECK_EQUAL(t1.width, Coord(700));
    CHECK_EQUAL(t1.length, Coord(130));
    CHECK(t1.pmos());
}

TEST(cdl_lengths_in_nm) {
    CHECK_EQUAL(parse_length_nm("1.12u"), Coord(1120));
    CHECK_EQUAL(parse_length_nm("130.00n"), Coord(130));
    CHECK_THROWS(CdlError, parse_length_nm("130.5n"), "whole");
    CHECK_THROWS(CdlError, parse_length_nm("wide"), "unparsed");
    CHECK_THROWS(CdlError, parse_length_nm("1.2x"), "unparsed");
}

TEST(cdl_refuses_garbled_schematics) {
    CHECK_THROWS(CdlError, parse_cdl(edited("\\.ENDS", ""), "test.cdl"), "no complete");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT5 ", "R5 "), "test.cdl"), "test.cdl:12: unsupported device R5");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT5 xn_core x_core VDD VDD sg13_lv_pmos", "MT5 xn_core x_core VDD VDD sg13_hv_pmos"),
                                     "test.cdl"),
                 "MT5: model sg13_hv_pmos");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) w=300.00n", "MT6 $1 w=3oo.00n"), "test.cdl"), "MT6");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT7 ", "MT8 "), "test.cdl"), "MT8 is defined twice");
    CHECK_THROWS(CdlError, parse_cdl(std::string("+ w=1u\n") + XNX, "test.cdl"), "continuation");
}

// --------------------------------------------------------------------------
// Fingers
// --------------------------------------------------------------------------

TEST(finger_widths_add_up_on_the_grid) {
    CHECK(finger_widths(1120, 2, 5) == std::vector<Coord>({560, 560}));
    CHECK(finger_widths(1000, 3, 5) == std::vector<Coord>({335, 335, 330}));
    CHECK(finger_widths(4000, 7, 5) == std::vector<Coord>({575, 575, 570, 570, 570, 570, 570}));
    CHECK_THROWS(LayoutError, finger_widths(1123, 2, 5), "off-grid");
    CHECK_THROWS(LayoutError, finger_widths(1000, 0, 5), "off-grid");
}

TEST(cdl_reads_ng_and_m) {
    Subckt schematic = parse_cdl(edited("MPX (.*) m=1 (.*) ng=1", "MPX $1 m=2 $2 ng=3"), "test.cdl");
    CHECK_EQUAL(schematic.device("MPX").fingers, 3);
    CHECK_EQUAL(schematic.device("MPX").copies, 2);
    CHECK_EQUAL(schematic.device("MPX").total(), Coord(1400));
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) m=1", "MT6 $1 m=0"), "test.cdl"), "MT6: m=0");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) ng=1", "MT6 $1 ng=65"), "test.cdl"), "MT6: ng=65");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) ng=1", "MT6 $1 ng=2x"), "test.cdl"), "MT6: ng=2x");
}

// --------------------------------------------------------------------------
// su_xnx2_1 on the engine
// --------------------------------------------------------------------------

namespace {

int fingers_of(const BuildReport& report, const std::string& device) {
    int count = 0;
    for (const auto& finger : report.fingers) count += finger.device == device;
    return count;
}

// the test schematic, drawn once for the tests that only read it
const CellView& drawn(BuildReport* report = nullptr) {
    static BuildReport kept;
    static const CellView view = build(XNX, &kept);
    if (report) *report = kept;
    return view;
}

}  // namespace

TEST(recipe_draws_the_test_schematic) {
    BuildReport report;
    const CellView& view = drawn(&report);
    CHECK(view.width <= Coord(16 * 480));
    CHECK_EQUAL(view.height, Coord(3780));
    CHECK_EQUAL(view.pins.size(), std::size_t(6));
    CHECK_EQUAL(view.pins[0].name, std::string("X"));
    CHECK_EQUAL(view.pins[3].name, std::string("B"));
    for (const auto& mos : parse_cdl(XNX, "test.cdl").devices) CHECK_EQUAL(fingers_of(report, mos.name), 1);
    CHECK_EQUAL(report.order.columns.size(), std::size_t(8));
}

// MPX at 4 um folds in its band and the cell still builds
TEST(recipe_folds_a_wide_device_and_builds) {
    BuildReport report;
    CellView view = build(edited("MPX (.*) w=700.00n", "MPX $1 w=4000.00n"), &report);
    CHECK(fingers_of(report, "MPX") >= 3);
    CHECK(view.width > drawn().width);
}

TEST(recipe_draws_an_uneven_ng_and_m) {
    BuildReport report;
    build(edited("MPX (.*) w=700.00n l=130.00n ng=1", "MPX $1 w=1000.00n l=130.00n ng=3"), &report);
    CHECK(fingers_of(report, "MPX") >= 3);
}

// a refusal names the device that was changed and the rule or room that stops it
TEST(recipe_refuses_a_resize_naming_the_device) {
    CHECK_THROWS(LayoutError, build(edited("MT8 (.*) w=300.00n", "MT8 $1 w=145.00n")), "MT8: 1 fingers of 145 nm");
    CHECK_THROWS(LayoutError, build(edited("MT8 (.*) w=300.00n", "MT8 $1 w=145.00n")), "rule Act_a");
    CHECK_THROWS(LayoutError, build(edited("MT1 (.*) w=700.00n", "MT1 $1 w=1123.00n")), "MT1: width 1123 nm is off");
    CHECK_THROWS(LayoutError, build(edited("MNX (.*) w=600.00n l=130.00n ng=1", "MNX $1 w=600.00n l=130.00n ng=5")),
                 "MNX: 5 fingers of 120 nm");
    CHECK_THROWS(LayoutError, build(edited("MT4 (.*) w=500.00n", "MT4 $1 w=60000.00n")), "MT4: width 60000 nm needs");
}

TEST(recipe_refuses_a_gate_net_it_cannot_draw) {
    CHECK_THROWS(LayoutError, build(edited("MPA1 an A VDD", "MPA1 an Q VDD")), "MPA1: gate net Q connects to nothing else");
    CHECK_THROWS(LayoutError, build(edited("MNX X xn_core VSS", "MNX X xq VSS")), "MNX: gate net xq");
    // two gates on one net that no diffusion or port drives
    CHECK_THROWS(LayoutError, build(edited("(MPX|MNX) X xn_core", "$1 X xq")), "gate net xq connects to nothing else");
}

TEST(recipe_refuses_wrong_lengths_and_bulks) {
    CHECK_THROWS(LayoutError, build(edited("MT6 (.*) l=130.00n", "MT6 $1 l=260.00n")), "MT6: gate length 260 nm");
    CHECK_THROWS(LayoutError, build(edited("MT2 x_core B an VSS", "MT2 x_core B an VDD")), "MT2: bulk VDD");
}

// the rule_cut fault cuts Cnt_a below its rule: the cell must still build, so that the kit's deck judges it
TEST(recipe_builds_with_a_contact_cut_below_its_rule) {
    std::ifstream in("rules/sg13g2_rules.tsv");
    std::stringstream text;
    text << in.rdbuf();
    std::string cut = std::regex_replace(text.str(), std::regex("rule\tCnt_a\t0.16\tum"), "rule\tCnt_a\t0.15\tum");
    CHECK(cut != text.str());
    std::istringstream stream(cut);
    RuleTable rules = RuleTable::read(stream, "cut.tsv");
    CellView view = build_cell("su_xnx2_1", rules, parse_cdl(XNX, "test.cdl"));
    CHECK(view.width > 0);
}

TEST(recipe_places_narrow_feedback_devices) {
    CellView view = build(edited("(MT[68] .*)w=300.00n", "$1w=150.00n"));
    CHECK(view.width <= Coord(17 * 480));
}

TEST(recipe_refuses_another_cell) {
    Subckt schematic = parse_cdl(XNX, "test.cdl");
    CHECK_THROWS(LayoutError, build_cell("su_nokit_1", table(), schematic), "no layout recipe");
    CHECK_THROWS(LayoutError, build_cell("su_fa_1", table(), schematic), "the schematic defines su_xnx2_1");
}
