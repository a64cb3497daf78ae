// ==========================================================================
// test_recipe.cpp  CDL reader, folding and su_xnx2_1 recipe refusals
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
#include "row.hpp"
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

CellView build(const std::string& text, RowReport* report = nullptr) {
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
// Recipe
// --------------------------------------------------------------------------

TEST(recipe_draws_the_test_schematic) {
    RowReport report;
    CellView view = build(XNX, &report);
    CHECK_EQUAL(view.width, Coord(14 * 480));
    CHECK_EQUAL(view.height, Coord(3780));
    CHECK_EQUAL(view.pins.size(), std::size_t(6));
    CHECK_EQUAL(view.pins[0].name, std::string("X"));
    for (const auto& [name, count] : report.fingers) CHECK_EQUAL(count, 1);
}

// MPX stands at the cell's end beside the top track: one finger up to the room the channel leaves, more
// just past it
TEST(recipe_folds_just_past_the_single_finger_band) {
    RowReport first;
    build(XNX, &first);
    Coord room = first.room.at("MPX");
    CHECK(room > 700);
    auto with = [&](Coord width) {
        RowReport report;
        build(edited("MPX (.*) w=700.00n", "MPX $1 w=" + std::to_string(width) + ".00n"), &report);
        return report.fingers.at("MPX");
    };
    CHECK_EQUAL(with(room), 1);
    CHECK(with(room + 5) >= 2);
}

TEST(recipe_folds_into_three_fingers) {
    RowReport first;
    build(XNX, &first);
    Coord width = 2 * first.room.at("MPX") + 10;
    RowReport report;
    build(edited("MPX (.*) w=700.00n", "MPX $1 w=" + std::to_string(width) + ".00n"), &report);
    CHECK_EQUAL(report.fingers.at("MPX"), 3);
}

TEST(recipe_draws_an_uneven_ng_and_m) {
    RowReport report;
    CellView view = build(edited("MPX (.*) w=700.00n l=130.00n ng=1", "MPX $1 w=1000.00n l=130.00n ng=3"), &report);
    CHECK(report.fingers.at("MPX") >= 3);
    CHECK(view.width > 0);
    RowReport copies;
    build(edited("MPXN (.*) m=1 w=700.00n", "MPXN $1 m=2 w=400.00n"), &copies);
    CHECK(copies.fingers.at("MPXN") >= 2);
}

// MPA1 sits under the poly that joins B and MT2 in the middle of the NMOS row, where the channel leaves
// the least room
TEST(recipe_folds_devices_in_the_middle) {
    RowReport pmos;
    build(edited("MPA1 (.*) w=520.00n", "MPA1 $1 w=1120.00n"), &pmos);
    CHECK(pmos.fingers.at("MPA1") >= 2);
    CHECK_EQUAL(pmos.width, Coord(16 * 480));
    RowReport nmos;
    build(edited("MT2 (.*) w=500.00n", "MT2 $1 w=800.00n"), &nmos);
    CHECK(nmos.fingers.at("MT2") >= 2);
}

TEST(recipe_refuses_a_device_it_does_not_place) {
    std::string text = edited("\\.ENDS", "MEXTRA x_core B an VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\n.ENDS");
    CHECK_THROWS(LayoutError, build(text), "MEXTRA: in the schematic but not placed");
}

TEST(recipe_refuses_a_missing_device) {
    CHECK_THROWS(CdlError, build(edited("MT5 .*\n", "")), "no device MT5");
}

// a refusal names the device that was changed and the rule or room that stops it
TEST(recipe_refuses_a_resize_naming_the_device) {
    CHECK_THROWS(LayoutError, build(edited("MT8 (.*) w=300.00n", "MT8 $1 w=145.00n")), "MT8: w=145n");
    CHECK_THROWS(LayoutError, build(edited("MT8 (.*) w=300.00n", "MT8 $1 w=145.00n")), "rule Act_a");
    CHECK_THROWS(LayoutError, build(edited("MT1 (.*) w=700.00n", "MT1 $1 w=1123.00n")), "MT1: w=1123n is off");
    CHECK_THROWS(LayoutError, build(edited("MT1 (.*) w=700.00n", "MT1 $1 w=1123.00n")), "rule grid");
    CHECK_THROWS(LayoutError, build(edited("MNX (.*) w=600.00n l=130.00n ng=1", "MNX $1 w=600.00n l=130.00n ng=5")),
                 "MNX: w=600n over ng=5");
    CHECK_THROWS(LayoutError, build(edited("MT4 (.*) w=500.00n", "MT4 $1 w=60000.00n")), "MT4: w=60000n");
}

TEST(recipe_refuses_a_gate_net_it_cannot_draw) {
    CHECK_THROWS(LayoutError, build(edited("MPA1 an A VDD", "MPA1 an Q VDD")), "MPA1: gate net Q connects to nothing else");
    CHECK_THROWS(LayoutError, build(edited("MNX X xn_core VSS", "MNX X xq VSS")), "MNX: gate net xq");
}

TEST(recipe_refuses_wrong_rows_lengths_and_bulks) {
    CHECK_THROWS(LayoutError, build(edited("MT6 (.*) l=130.00n", "MT6 $1 l=260.00n")), "MT6: l=260n");
    CHECK_THROWS(LayoutError, build(edited("MT2 x_core B an VSS", "MT2 x_core B an VDD")), "MT2: bulk VDD");
    CHECK_THROWS(LayoutError, build(edited("MT2 x_core B an VSS sg13_lv_nmos", "MT2 x_core B an VDD sg13_lv_pmos")),
                 "MT2: a sg13_lv_pmos cannot sit in the NMOS row");
    CHECK_THROWS(LayoutError, build(edited("MT4 xn_core B ab VSS", "MT4 xn_core B VDD VSS")),
                 "MT4: diffusion on VDD cannot sit in the NMOS row");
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
    CHECK_EQUAL(view.width, Coord(14 * 480));
}

TEST(recipe_places_narrow_feedback_devices) {
    CellView view = build(edited("(MT[68] .*)w=300.00n", "$1w=150.00n"));
    CHECK_EQUAL(view.width, Coord(14 * 480));
}

TEST(recipe_refuses_another_cell) {
    Subckt schematic = parse_cdl(XNX, "test.cdl");
    CHECK_THROWS(LayoutError, build_cell("su_nokit_1", table(), schematic), "no layout recipe");
}
