// ==========================================================================
// test_recipe.cpp  CDL reader and su_xnx2_1 recipe refusals
// ==========================================================================
#include <map>
#include <regex>
#include <string>

#include "cdl.hpp"
#include "cells.hpp"
#include "check.hpp"
#include "devices.hpp"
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

CellView build(const std::string& text) {
    Subckt schematic = parse_cdl(text, "test.cdl");
    return build_cell("su_xnx2_1", table(), schematic);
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
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) m=1", "MT6 $1 m=2"), "test.cdl"), "MT6: m=2");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT6 (.*) w=300.00n", "MT6 $1 w=3oo.00n"), "test.cdl"), "MT6");
    CHECK_THROWS(CdlError, parse_cdl(edited("MT7 ", "MT8 "), "test.cdl"), "MT8 is defined twice");
    CHECK_THROWS(CdlError, parse_cdl(std::string("+ w=1u\n") + XNX, "test.cdl"), "continuation");
}

// --------------------------------------------------------------------------
// Recipe
// --------------------------------------------------------------------------

TEST(recipe_draws_the_test_schematic) {
    CellView view = build(XNX);
    CHECK_EQUAL(view.width, Coord(14 * 480));
    CHECK_EQUAL(view.height, Coord(3780));
    CHECK_EQUAL(view.pins.size(), std::size_t(6));
}

TEST(recipe_refuses_a_device_it_does_not_place) {
    std::string text = edited("\\.ENDS", "MEXTRA x_core B an VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1\n.ENDS");
    CHECK_THROWS(LayoutError, build(text), "MEXTRA: in the schematic but not placed");
}

TEST(recipe_refuses_a_missing_device) {
    CHECK_THROWS(CdlError, build(edited("MT5 .*\n", "")), "no device MT5");
}

TEST(recipe_refuses_a_device_that_does_not_fit) {
    CHECK_THROWS(LayoutError, build(edited("MT1 (.*) w=700.00n", "MT1 $1 w=1.25u")), "MT1: w=1250n does not fit");
    CHECK_THROWS(LayoutError, build(edited("MNA1 (.*) w=500.00n", "MNA1 $1 w=970.00n")), "MNA1: w=970n does not fit");
    CHECK_THROWS(LayoutError, build(edited("MT3 (.*) w=700.00n", "MT3 $1 w=900.00n")), "MT3: w=900n leaves no room");
    CHECK_THROWS(LayoutError, build(edited("MPA2 (.*) w=520.00n", "MPA2 $1 w=530.00n")), "MPA2: w=530n leaves no room");
    CHECK_THROWS(LayoutError, build(edited("MT8 (.*) w=300.00n", "MT8 $1 w=145.00n")), "MT8: w=145n is narrower");
}

TEST(recipe_refuses_wrong_nets_and_lengths) {
    CHECK_THROWS(LayoutError, build(edited("MT4 xn_core B ab", "MT4 xn_core B an")), "MT4: the recipe places it between");
    CHECK_THROWS(LayoutError, build(edited("MT6 (.*) l=130.00n", "MT6 $1 l=260.00n")), "MT6: l=260n");
    CHECK_THROWS(LayoutError, build(edited("MT2 x_core B an VSS", "MT2 x_core B an VDD")), "MT2: bulk VDD");
}

TEST(recipe_places_narrow_feedback_devices) {
    CellView view = build(edited("(MT[68] .*)w=300.00n", "$1w=150.00n"));
    CHECK_EQUAL(view.width, Coord(14 * 480));
}

TEST(recipe_refuses_another_cell) {
    Subckt schematic = parse_cdl(XNX, "test.cdl");
    CHECK_THROWS(LayoutError, build_cell("su_nokit_1", table(), schematic), "no layout recipe");
}
