// ==========================================================================
// test_latch.cpp  unit tests of the latch rows, searches and views
// ==========================================================================
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "char.hpp"
#include "check.hpp"
#include "latch.hpp"
#include "liberty.hpp"
#include "logic.hpp"

namespace fs = std::filesystem;
using namespace sumcell;

namespace {

const std::string LATCH_ROWS =
    "su_bit\tRBL\tIQ\n"
    "su_bit\tRBL:three_state\t!RE\n"
    "su_bit\tlatch:enable\tWE\n"
    "su_bit\tlatch:data_in\tD\n"
    "su_bit\tWE_N:complementary_pin\tWE\n";

CellFunction latch_function(const std::string& rows) {
    return parse_function(rows, "test.tsv", "su_bit", {"D", "WE", "WE_N", "RE"}, {"RBL"});
}

std::string without(const std::string& rows, const std::string& line) {
    std::string text = rows;
    text.erase(text.find(line), line.size());
    return text;
}

Table filled(const std::vector<double>& index_1, const std::vector<double>& index_2, double value) {
    Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    table.values.assign(index_1.size(), std::vector<double>(std::max<std::size_t>(index_2.size(), 1), value));
    return table;
}

ArcTables arc_tables(const std::string& input, double delay) {
    const Grid grid = base_grid();
    ArcTables arc;
    arc.arc = Arc{input, "RBL", {}, true};
    for (Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition,
                         &arc.rise_power, &arc.fall_power})
        *table = filled(grid.slews, grid.loads, delay);
    return arc;
}

CellResult latch_result(double setup_rise, double setup_fall, double hold_rise, double hold_fall) {
    CellResult cell;
    cell.cell = "su_bit";
    cell.corner = Corner{"typ_1p20V_25C", "tt", 1.2, 25};
    cell.area = 29.0304;
    cell.ports = {"RBL", "D", "WE", "WE_N", "RE"};
    cell.function = latch_function(LATCH_ROWS);
    cell.arcs = {arc_tables("D", 0.3)};
    for (const char* pin : {"D", "WE", "WE_N", "RE"}) cell.capacitance[pin] = {0.002, 0.0021};
    LatchTables latch;
    latch.group = cell.function.latches.front();
    latch.enable_edge = arc_tables("WE", 0.28);
    latch.output_enable = arc_tables("RE", 0.2);
    latch.output_disable = arc_tables("RE", 0.05);
    const auto slews = constraint_slews();
    latch.setup_rise = filled(slews, slews, setup_rise);
    latch.setup_fall = filled(slews, slews, setup_fall);
    latch.hold_rise = filled(slews, slews, hold_rise);
    latch.hold_fall = filled(slews, slews, hold_fall);
    latch.pulse_width = filled(slews, {}, 0.13);
    latch.output_capacitance = {0.0028, 0.0029};
    cell.latches.push_back(latch);
    cell.leakage = latch_leakage(latch.group, latch_states(latch.group), std::vector<double>(12, 1e-10));
    return cell;
}

}  // namespace

// --------------------------------------------------------------------------
// Latch rows
// --------------------------------------------------------------------------

TEST(latch_rows_give_the_group) {
    const CellFunction function = latch_function(LATCH_ROWS);
    CHECK_EQUAL(function.latches.size(), std::size_t(1));
    const LatchGroup& group = function.latches.front();
    CHECK_EQUAL(group.enable, std::string("WE"));
    CHECK_EQUAL(group.complement, std::string("WE_N"));
    CHECK_EQUAL(group.data_in, std::string("D"));
    CHECK_EQUAL(group.output, std::string("RBL"));
    CHECK_EQUAL(group.output_enable, std::string("RE"));
}

TEST(latch_rows_refuse_a_missing_a_second_or_a_garbled_row) {
    CHECK_THROWS(LogicError, latch_function(without(LATCH_ROWS, "su_bit\tlatch:data_in\tD\n")), "no data_in");
    CHECK_THROWS(LogicError, latch_function(without(LATCH_ROWS, "su_bit\tRBL:three_state\t!RE\n")),
                 "no three_state");
    CHECK_THROWS(LogicError, latch_function(LATCH_ROWS + "su_bit\tlatch:enable\tWE\n"), "second latch:enable");
    CHECK_THROWS(LogicError, latch_function(without(LATCH_ROWS, "su_bit\tRBL:three_state\t!RE\n") +
                                            "su_bit\tRBL:three_state\tRE\n"),
                 "three_state must be");
    CHECK_THROWS(LogicError, latch_function(LATCH_ROWS + "su_bit\tlatch:clear\tD\n"), "unknown row");
    CHECK_THROWS(LogicError, latch_function(without(LATCH_ROWS, "su_bit\tlatch:enable\tWE\n") +
                                            "su_bit\tlatch:enable\tRE\n"),
                 "must complement");
    CHECK_THROWS(LogicError, latch_function(without(LATCH_ROWS, "su_bit\tlatch:data_in\tD\n") +
                                            "su_bit\tlatch:data_in\tnokit\n"),
                 "is no input");
}

// --------------------------------------------------------------------------
// Searches
// --------------------------------------------------------------------------

namespace {

// bisection of one bracket against a cell that works on one side of limit, as constraint_task runs it
double bisect(Bracket bracket, double limit, double resolution) {
    const auto works = [&](double value) {
        return bracket.working > bracket.failing ? value >= limit : value <= limit;
    };
    bracket.check_ends(works(bracket.working), works(bracket.failing));
    while (bracket.open(resolution)) {
        const double middle = bracket.middle();
        bracket.record(middle, works(middle));
    }
    return bracket.working;
}

}  // namespace

TEST(bracket_finds_the_limit_from_either_side) {
    // a setup: works from 0.3 up, the result on the working side
    const double least = bisect(Bracket{0.0, 1.0}, 0.3, 1e-3);
    CHECK(least >= 0.3 && least - 0.3 <= 1e-3);

    // the ends in the other order: works from 0.7 down
    const double most = bisect(Bracket{1.0, 0.0}, 0.7, 1e-3);
    CHECK(most <= 0.7 && 0.7 - most <= 1e-3);
}

TEST(bracket_width_just_inside_and_just_past_the_resolution) {
    CHECK(!Bracket{0.3, 0.3009}.open(1e-3));
    CHECK(Bracket{0.3, 0.3011}.open(1e-3));
    CHECK(Bracket{0.3011, 0.3}.open(1e-3));
    const Bracket wide{0.0, 1.0};
    CHECK_THROWS(CharError, wide.open(0.0), "resolution");
}

TEST(bracket_refuses_ends_that_do_not_behave) {
    const Bracket bracket{0.0, 1.0};
    bracket.check_ends(true, false);
    CHECK_THROWS(CharError, bracket.check_ends(false, false), "fails at the working end");
    CHECK_THROWS(CharError, bracket.check_ends(true, true), "works at the failing end");

    // each tried value replaces the end that it matches
    Bracket moved{0.0, 1.0};
    moved.record(0.5, true);
    CHECK(moved.working == 0.5 && moved.failing == 0.0);
    moved.record(0.25, false);
    CHECK(moved.working == 0.5 && moved.failing == 0.25);
}

// --------------------------------------------------------------------------
// States and leakage
// --------------------------------------------------------------------------

TEST(latch_states_hold_the_stored_bit_only_while_closed) {
    const LatchGroup group = latch_function(LATCH_ROWS).latches.front();
    const auto states = latch_states(group);
    CHECK_EQUAL(states.size(), std::size_t(12));
    for (const LatchState& state : states)
        if (state.inputs.at("WE")) CHECK(state.stored == state.inputs.at("D"));
}

TEST(latch_leakage_shows_the_bit_on_the_driven_output_and_averages_a_hidden_one) {
    const LatchGroup group = latch_function(LATCH_ROWS).latches.front();
    const auto states = latch_states(group);
    std::vector<double> powers;
    for (std::size_t k = 0; k < states.size(); ++k) powers.push_back(1e-10 * static_cast<double>(k + 1));
    const auto leakage = latch_leakage(group, states, powers);
    CHECK_EQUAL(leakage.size(), std::size_t(10));

    // closed and not read: both stored bits under one when, at their mean
    double hidden = 0;
    int found = 0;
    for (std::size_t k = 0; k < states.size(); ++k) {
        if (!states[k].inputs.at("WE") && !states[k].inputs.at("RE") && !states[k].inputs.at("D")) {
            hidden += powers[k];
            ++found;
        }
    }
    CHECK_EQUAL(found, 2);
    bool seen = false;
    for (const Leakage& state : leakage) {
        const std::string when = state_when(state.state);
        if (when == "!D&!RE&!WE") {
            CHECK(std::abs(state.power - hidden / 2) < 1e-15);
            seen = true;
        }
        if (state.state.at("RE") && !state.state.at("WE")) CHECK(state.state.count("RBL") == 1);
    }
    CHECK(seen);
    CHECK_THROWS(CharError, latch_leakage(group, states, std::vector<double>(3, 0.0)), "differ in number");
}

// --------------------------------------------------------------------------
// Views
// --------------------------------------------------------------------------

TEST(latch_liberty_holds_the_latch_group_and_three_state_arcs) {
    const CellResult cell = latch_result(0.12, 0.16, -0.09, -0.12);
    std::ostringstream out;
    write_liberty(out, "sumcell_typ_1p20V_25C", cell.corner, {cell});
    const std::string text = out.str();
    for (const char* fragment :
         {"direction : \"inout\"", "three_state : \"!RE\"", "timing_type : three_state_enable;",
          "timing_type : three_state_disable;", "timing_type : rising_edge;", "timing_type : setup_falling;",
          "timing_type : hold_falling;", "timing_type : min_pulse_width;", "complementary_pin : \"WE\"",
          "clock : true;", "latch (IQ, IQN)", "enable : \"WE\"", "data_in : \"D\"",
          "lu_table_template (constraint_template)", "when : \"!D&!RBL&RE&!WE\""})
        CHECK(text.find(fragment) != std::string::npos);
}

// the Verilog limit is the worse of the data's two edges, whichever it is
TEST(latch_verilog_takes_the_worse_edge_in_both_orders) {
    std::ostringstream first, second;
    write_verilog(first, latch_result(0.12, 0.16, -0.09, -0.12), "model");
    write_verilog(second, latch_result(0.16, 0.12, -0.12, -0.09), "model");
    for (const std::string& text : {first.str(), second.str()}) {
        CHECK(text.find("$setuphold(negedge WE, D, 0.160, -0.090);") != std::string::npos);
        CHECK(text.find("assign RBL = RE ? IQ : 1'bz;") != std::string::npos);
        CHECK(text.find("inout RBL;") != std::string::npos);
    }
}

// --------------------------------------------------------------------------
// Runs
// --------------------------------------------------------------------------

TEST(latch_task_fails_on_a_failed_run_and_on_a_cell_without_latch) {
    const fs::path folder = fs::temp_directory_path() / "sumcell_test_latch";
    fs::remove_all(folder);
    fs::create_directories(folder);
    {
        std::ofstream netlist(folder / "su_bit.spice");
        netlist << ".subckt su_bit RBL D WE WE_N RE VDD VSS\nX0 RBL D VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n";
    }
    CellSource cell;
    cell.name = "su_bit";
    cell.netlist = (folder / "su_bit.spice").string();
    cell.ports = {"RBL", "D", "WE", "WE_N", "RE", "VDD", "VSS"};
    cell.signal_ports = {"RBL", "D", "WE", "WE_N", "RE"};
    cell.function = latch_function(LATCH_ROWS);
    const Corner corner{"typ_1p20V_25C", "tt", 1.2, 25};
    CharOptions options;
    options.runner = [](const std::string&, const std::string&) { return 1; };
    for (const LatchTask task : latch_tasks()) {
        LatchJob job;
        job.cell = &cell;
        job.corner = &corner;
        job.options = &options;
        job.task = task;
        job.folder = (folder / latch_task_name(task)).string();
        job.name = "su_bit/" + latch_task_name(task);
        CHECK_THROWS(CharError, run_latch_task(job), "ngspice failed");
    }

    // a runner that succeeds but writes nothing: no waveform, no leakage
    options.runner = [](const std::string&, const std::string&) { return 0; };
    LatchJob job;
    job.cell = &cell;
    job.corner = &corner;
    job.options = &options;
    job.task = LatchTask::enable_edge;
    job.folder = (folder / "empty").string();
    job.name = "su_bit/empty";
    CHECK_THROWS(CharError, run_latch_task(job), "no waveform");
    job.task = LatchTask::leakage;
    CHECK_THROWS(CharError, run_latch_task(job), "no log of write.sp");

    CellSource plain = cell;
    plain.function.latches.clear();
    job.cell = &plain;
    CHECK_THROWS(CharError, run_latch_task(job), "has no latch");
    fs::remove_all(folder);
}

TEST(latch_parts_must_be_complete) {
    const LatchGroup group = latch_function(LATCH_ROWS).latches.front();
    CHECK_THROWS(CharError, merge_latch_parts(group, std::vector<LatchPart>(3)), "3 parts, expected 7");
}

// --------------------------------------------------------------------------
// Stimulus and criteria
// --------------------------------------------------------------------------

TEST(ramps_are_straight_and_a_narrow_pulse_peaks_where_they_cross) {
    // 0.06 ns slew: a 0.1 ns ramp centred on its time
    const auto wide = ramp_points(false, {InputRamp{1e-9, true, 0.06}, InputRamp{2e-9, false, 0.06}}, 1.2);
    CHECK_EQUAL(wide.size(), std::size_t(5));
    CHECK(std::abs(wide[1].first - 0.95e-9) < 1e-15 && wide[1].second == 0.0);
    CHECK(std::abs(wide[2].first - 1.05e-9) < 1e-15 && wide[2].second == 1.2);

    // 50 ps apart at 50 %: the peak lies midway, at 0.6 V plus half of 50 ps of a 12 V/ns ramp
    const auto narrow = ramp_points(false, {InputRamp{1e-9, true, 0.06}, InputRamp{1.05e-9, false, 0.06}}, 1.2);
    CHECK_EQUAL(narrow.size(), std::size_t(4));
    CHECK(std::abs(narrow[2].first - 1.025e-9) < 1e-15);
    CHECK(std::abs(narrow[2].second - 0.9) < 1e-9);
    CHECK(narrow.back().second == 0.0);

    CHECK_THROWS(CharError, ramp_points(false, {InputRamp{0.04e-9, true, 0.06}}, 1.2), "too early");
    CHECK_THROWS(CharError, ramp_points(true, {InputRamp{1e-9, true, 0.06}}, 1.2), "repeat a level");
    CHECK_THROWS(CharError, ramp_points(false, {InputRamp{2e-9, true, 0.06}, InputRamp{1e-9, false, 0.06}}, 1.2),
                 "out of order");
}

TEST(output_band_just_inside_and_just_past) {
    const std::vector<double> time{0, 1e-9, 2e-9, 3e-9};
    CHECK(stays_near(time, {0.0, 0.5, 1.081, 1.2}, 1.2, 0.12, 2e-9));
    CHECK(!stays_near(time, {0.0, 0.5, 1.079, 1.2}, 1.2, 0.12, 2e-9));
    CHECK_THROWS(CharError, stays_near(time, {0.0, 0.5, 1.2, 1.2}, 1.2, 0.12, 3.5e-9), "no sample");
    CHECK_THROWS(CharError, stays_near(time, {0.0, 0.5}, 1.2, 0.12, 0), "no waveform");
}

TEST(push_out_just_inside_and_just_past) {
    // 1 % of 300 ps is 3 ps, plus the 1 ps floor
    CHECK(within_push_out(303.9e-12, 300e-12));
    CHECK(!within_push_out(304.1e-12, 300e-12));
    CHECK(within_push_out(299e-12, 300e-12));
    // a negative reference of a slow ramp: the share is of its size
    CHECK(within_push_out(-98.1e-12, -100e-12));
    CHECK(!within_push_out(-97.9e-12, -100e-12));
    CHECK(!within_push_out(std::nan(""), 300e-12));
}
