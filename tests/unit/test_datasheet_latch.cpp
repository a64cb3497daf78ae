// ==========================================================================
// test_datasheet_latch.cpp  datasheet and design notes of latch cells
// ==========================================================================
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "char.hpp"
#include "check.hpp"
#include "datasheet_helpers.hpp"
#include "datasheet.hpp"
#include "design_notes.hpp"
#include "latch.hpp"
#include "liberty.hpp"
#include "liberty_reader.hpp"
#include "logic.hpp"
#include "text.hpp"

namespace fs = std::filesystem;
using namespace sumcell;
using namespace datasheet_helpers;

namespace {

const std::string TWO_POINT_TYPICAL = "tests/cases/latbit_2x2_typ_1p20V_25C.lib";
const std::string TWO_POINT_SLOW    = "tests/cases/latbit_2x2_slow_1p08V_125C.lib";
const std::string LATCH_NOTES       = "doc/datasheets/su_latbit_1.notes";

// --------------------------------------------------------------------------
// su_latbit_1 written by the characteriser's own writer
// --------------------------------------------------------------------------

// base + 0.1 a slew step + 0.01 a load step on the base grid, times scale
Table grid_table(double base, double scale) {
    const Grid grid = base_grid();
    Table table;
    table.index_1 = grid.slews;
    table.index_2 = grid.loads;
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < grid.loads.size(); ++j) row.push_back((base + 0.1 * i + 0.01 * j) * scale);
        table.values.push_back(row);
    }
    return table;
}

// base + 0.01 an enable slew step + 0.001 a data slew step, times scale
Table check_table(double base, double scale) {
    Table table;
    table.index_1 = constraint_slews();
    table.index_2 = constraint_slews();
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < table.index_2.size(); ++j) row.push_back((base + 0.01 * i + 0.001 * j) * scale);
        table.values.push_back(row);
    }
    return table;
}

ArcTables arc_tables(double rise, double fall, double rise_power, double fall_power, double scale) {
    ArcTables tables;
    tables.cell_rise = grid_table(rise, scale);
    tables.cell_fall = grid_table(fall, scale);
    tables.rise_transition = grid_table(rise / 4, scale);
    tables.fall_transition = grid_table(fall / 5, scale);
    tables.rise_power = grid_table(rise_power, scale);
    tables.fall_power = grid_table(fall_power, scale);
    return tables;
}

const std::string FUNCTIONS = "cell\tpin\tfunction\n"
                              "su_latbit_1\tRBL\tIQ\n"
                              "su_latbit_1\tRBL:three_state\t!RE\n"
                              "su_latbit_1\tlatch:enable\tWE\n"
                              "su_latbit_1\tlatch:data_in\tD\n"
                              "su_latbit_1\tWE_N:complementary_pin\tWE\n";

// The data arc's fall, the enable arc's rise, the enable's fall to a driven pin and the disable's rise
// are the slower edges; setup is greater falling and hold rising.
CellResult latch_result(const Corner& corner, double scale) {
    CellResult cell;
    cell.cell = "su_latbit_1";
    cell.corner = corner;
    cell.area = 29.0304;
    cell.ports = {"RBL", "D", "WE", "WE_N", "RE"};
    cell.function = parse_function(FUNCTIONS, "functions.tsv", "su_latbit_1", {"D", "WE", "WE_N", "RE"}, {"RBL"});
    ArcTables data = arc_tables(0.20, 0.25, 0.010, 0.012, scale);
    data.arc.input = "D";
    data.arc.output = "RBL";
    cell.arcs.push_back(data);
    cell.capacitance = {{"D", {0.0012 * scale, 0.0014 * scale}},
                        {"WE", {0.0015 * scale, 0.0015 * scale}},
                        {"WE_N", {0.0016 * scale, 0.0016 * scale}},
                        {"RE", {0.0011 * scale, 0.0013 * scale}}};

    LatchTables latch;
    latch.group = cell.function.latches.front();
    latch.enable_edge = arc_tables(0.31, 0.30, 0.020, 0.022, scale);
    latch.output_enable = arc_tables(0.12, 0.14, 0.005, 0.006, scale);
    latch.output_disable = arc_tables(0.09, 0.08, 0.001, 0.001, scale);
    latch.setup_rise = check_table(0.05, scale);
    latch.setup_fall = check_table(0.06, scale);
    latch.hold_rise = check_table(0.03, scale);
    latch.hold_fall = check_table(0.02, scale);
    latch.pulse_width.index_1 = constraint_slews();
    latch.pulse_width.values = {{0.10 * scale}, {0.12 * scale}, {0.20 * scale}};
    latch.output_capacitance = {0.0021 * scale, 0.0023 * scale};
    cell.latches.push_back(latch);

    const std::vector<LatchState> states = latch_states(latch.group);
    std::vector<double> powers;
    for (std::size_t k = 0; k < states.size(); ++k) powers.push_back(1e-10 * (k + 1) * scale);
    cell.leakage = latch_leakage(latch.group, states, powers);
    return cell;
}

std::string latch_liberty(const Corner& corner = Corner{"typ_1p20V_25C", "tt", 1.2, 25}, double scale = 1) {
    std::ostringstream out;
    write_liberty(out, "sumcell_" + corner.name, corner, {latch_result(corner, scale)});
    return out.str();
}

LibertyCell latch_cell() { return parse_liberty(latch_liberty(), "latch.lib").cell("su_latbit_1"); }

// Liberty, schematic, LEF, limits, notes and bench logs of su_latbit_1 in a scratch folder
struct LatchScratch {
    fs::path folder;
    DatasheetPaths paths;

    explicit LatchScratch(const std::string& name) {
        folder = fs::temp_directory_path() / ("sumcell_datasheet_latch_" + name);
        fs::remove_all(folder);
        write_text(folder / "sumcell_typ_1p20V_25C.lib", latch_liberty());
        write_text(folder / "sumcell_slow_1p08V_125C.lib", latch_liberty(Corner{"slow_1p08V_125C", "ss", 1.08, 125}, 1.5));
        paths.typical = (folder / "sumcell_typ_1p20V_25C.lib").string();
        paths.slow = (folder / "sumcell_slow_1p08V_125C.lib").string();
        write_text(folder / "lef" / "su_latbit_1.lef", "MACRO su_latbit_1\n  SIZE 7.68 BY 3.78 ;\nEND su_latbit_1\n");
        write_text(folder / "limits.toml", "[[spec]]\nname   = \"latbit_area\"\nmax    = 30.8448\n");
        write_text(folder / "su_latbit_1.notes", read_text(LATCH_NOTES));
        paths.lef = (folder / "lef").string();
        paths.limits = (folder / "limits.toml").string();
        paths.notes = (folder / "su_latbit_1.notes").string();
        paths.signoff = (folder / "signoff").string();

        // the kit bench as it stands before it compares the latch, and no read bench
        for (const std::string corner : {"typ_1p20V_25C", "slow_1p08V_125C"})
            write_text(spec("kit_compare/" + corner + "/run.log"), "xnx_errors = 0\nxnx_delay_ps = 230\n");
    }

    fs::path spec(const std::string& relative) const { return folder / "signoff" / "spec" / relative; }

    // kit figures of one corner whose ratios agree with them
    void kit_log(const std::string& corner, double own_delay) const {
        std::ostringstream log;
        log << "xnx_errors = 0\nlatbit_errors = 0\ndlhq_errors = " << (corner == "slow_1p08V_125C" ? 1 : 0) << "\n"
            << "latbit_delay_ps = " << own_delay << "\ndlhq_delay_ps = 200\nlatbit_energy_fj = 30\ndlhq_energy_fj = 20\n"
            << "latbit_leak_pw = 300\ndlhq_leak_pw = 600\nlatbit_delay_ratio = " << own_delay / 200 << "\n"
            << "latbit_energy_ratio = 1.5\nlatbit_leak_ratio = 0.5\n";
        write_text(spec("kit_compare/" + corner + "/run.log"), log.str());
    }

    void read_log(const std::string& corner, const std::string& text) const {
        write_text(spec("latbit_read/" + corner + "/run.log"), text);
    }

    void edit(const fs::path& path, const std::string& from, const std::string& to) const {
        write_text(path, replaced(read_text(path), from, to));
    }
};

Table point_table(const std::vector<double>& slews, const std::vector<double>& loads,
                  const std::vector<std::vector<double>>& values) {
    Table table;
    table.index_1 = slews;
    table.index_2 = loads;
    table.values = values;
    return table;
}

}  // namespace

// --------------------------------------------------------------------------
// Liberty reader
// --------------------------------------------------------------------------

TEST(latch_liberty_reads_what_the_characteriser_writes) {
    const LibertyLibrary library = parse_liberty(latch_liberty(), "latch.lib");
    const LibertyCell& cell = library.cell("su_latbit_1");
    CHECK(cell.latch());
    CHECK_EQUAL(cell.latches[0].state, "IQ");
    CHECK_EQUAL(cell.latches[0].inverse, "IQN");
    CHECK_EQUAL(cell.latches[0].enable, "WE");
    CHECK_EQUAL(cell.latches[0].data_in, "D");

    const LibertyPin& output = cell.pin("RBL");
    CHECK_EQUAL(output.direction, "inout");
    CHECK_EQUAL(output.function, "IQ");
    CHECK_EQUAL(output.three_state, "!RE");
    CHECK(near(output.capacitance, 0.0022));
    CHECK(near(output.min_capacitance, 0.001));
    CHECK(near(output.max_capacitance, 0.3));
    CHECK(cell.pin("WE").clock);
    CHECK(!cell.pin("D").clock);
    CHECK_EQUAL(cell.pin("WE_N").complementary_pin, "WE");
    CHECK(near(cell.pin("D").capacitance, 0.0013));

    CHECK_EQUAL(cell.arcs.size(), std::size_t(4));
    CHECK_EQUAL(cell.arcs[0].type, "combinational");
    CHECK_EQUAL(cell.arcs[1].type, "rising_edge");
    CHECK_EQUAL(cell.arcs[1].sense, "non_unate");
    CHECK_EQUAL(cell.arcs[2].type, "three_state_enable");
    CHECK_EQUAL(cell.arcs[3].type, "three_state_disable");
    CHECK(!cell.arcs[3].positive);

    // the output enable's energy joins the enable arc and not the disable arc
    CHECK(!cell.arcs[2].rise_power.values.empty());
    CHECK(cell.arcs[3].rise_power.values.empty());
    CHECK(near(cell.arcs[2].rise_power.at(SPECIFY_SLEW, SPECIFY_LOAD), 0.005 + 0.11));

    CHECK_EQUAL(cell.constraints.size(), std::size_t(3));
    CHECK_EQUAL(cell.constraints[0].type, "setup_falling");
    CHECK_EQUAL(cell.constraints[2].type, "min_pulse_width");
    CHECK_EQUAL(cell.constraints[2].pin, "WE");
    CHECK(cell.constraints[2].rise.index_2.empty());
    CHECK_EQUAL(cell.constraints[2].rise.values.size(), std::size_t(3));
    CHECK(near(cell.constraints[2].rise.values[2][0], 0.20));
    CHECK(cell.constraints[2].fall.values.empty());

    // 12 states, of which the four with RE and WE low share a when by their hidden bit
    CHECK_EQUAL(cell.leakage.size(), std::size_t(10));
    CHECK(std::any_of(cell.leakage.begin(), cell.leakage.end(),
                      [](const auto& state) { return state.first == "!D&RBL&RE&!WE"; }));
    CHECK(near(cell.leakage_mean, 710));
}

TEST(latch_liberty_of_two_point_tables) {
    const LibertyLibrary library = read_liberty(TWO_POINT_TYPICAL);
    const LibertyCell& cell = library.cell("su_latbit_1");
    CHECK_EQUAL(cell.arcs.size(), std::size_t(4));
    CHECK_EQUAL(cell.arcs[0].cell_rise.index_1.size(), std::size_t(2));
    CHECK(near(cell.pin("RBL").min_capacitance, 0));
    CHECK(near(cell.constraints[0].rise.index_1.back(), 0.3294));
    CHECK_EQUAL(cell.leakage.size(), std::size_t(10));
}

TEST(latch_liberty_garbled_fails) {
    const std::string text = latch_liberty();
    auto refused = [&](const std::string& from, const std::string& to, const std::string& message) {
        CHECK_THROWS(LibertyError, parse_liberty(replaced(text, from, to), "a.lib"), message);
    };
    refused("timing_type : setup_falling;", "timing_type : setup_rising;", "timing_type 'setup_rising' of input pin D is not read");
    refused("timing_type : rising_edge;", "timing_type : falling_edge;", "timing_type falling_edge of pin RBL is not read");
    refused("timing_sense : non_unate;", "timing_sense : both_unate;", "timing_sense both_unate of a rising_edge arc");
    refused("timing_sense : positive_unate;\n        timing_type : combinational;",
            "timing_sense : non_unate;\n        timing_type : combinational;", "timing_sense non_unate of a combinational arc");
    refused("three_state : \"!RE\";", "three_state : \"!(RE\";", "three_state of RBL '!(RE'");
    refused("three_state : \"!RE\";", "three_state : \"!RX\";", "names RX, which is no input pin");
    refused("      three_state : \"!RE\";\n", "", "pin has no three_state");
    refused("function : \"IQ\";", "function : \"IZ\";", "function of RBL 'IZ' names IZ");
    refused("complementary_pin : \"WE\";", "complementary_pin : \"WX\";", "complementary_pin WX of WE_N is no other input pin");
    refused("complementary_pin : \"WE\";", "complementary_pin : \"WE_N\";", "complementary_pin WE_N of WE_N");
    refused("clock : true;", "clock : yes;", "clock is yes, not true or false");
    refused("enable : \"WE\";", "enable : \"WX\";", "latch group names WX, which is no input pin");
    refused("      data_in : \"D\";\n", "", "latch has no data_in");
    refused("latch (IQ, IQN)", "latch (IQ)", "latch group without its two state names");
    refused("    latch (IQ, IQN) {", "    latch (IQ, IQN) {\n      enable : \"WE\";\n      data_in : \"D\";\n    }\n    latch (IQ, IQN) {",
            "latch group given twice");
    refused("related_pin : \"WE\";\n        timing_type : min_pulse_width;", "related_pin : \"WX\";\n        timing_type : min_pulse_width;",
            "related_pin WX is no input pin");
    refused("          values (\"0.1, 0.12, 0.2\");", "          values (\"0.1, 0.12\");", "rise_constraint has 2 values for 3 slews");
    refused("          values (\"0.1, 0.12, 0.2\");", "          values (\"0.1, 0.12, 0.2\", \"0.3\");", "rise_constraint has 2 rows, not one");
    refused("          values (\"0.1, 0.12, 0.2\");", "          values (\"0.1, 0.12, 0.2x\");", "'0.2x' is not a number");
    refused("          index_1 (\"0.0186, 0.3294, 2.5074\");\n          values (\"0.1",
            "          index_1 (\"0.0186, 0.3294, 2.5074\");\n          index_2 (\"0.001\");\n          values (\"0.1",
            "rise_constraint of one index has an index_2");
    refused("index_1 (\"0.0186, 0.3294, 2.5074\");\n          index_2", "index_1 (\"0.0186, 2.5074, 0.3294\");\n          index_2",
            "index_1 does not rise at 0.3294");
    refused("index_1 (\"0.0186, 0.3294, 2.5074\");\n          index_2", "index_1 (\"0.0186, 0.0186, 2.5074\");\n          index_2",
            "index_1 does not rise at 0.0186");
    refused("direction : \"inout\";", "direction : \"bidirectional\";", "of direction bidirectional is not read");
    refused("        rise_constraint (constraint_template) {", "        rise_limit (constraint_template) {", "has no rise_constraint table");
}

// An energy given twice for one arc, or one that joins no timing group, fails.
TEST(latch_liberty_energy_groups) {
    const std::string text = latch_liberty();
    CHECK_THROWS(LibertyError,
                 parse_liberty(replaced(text, "internal_power () {\n        related_pin : \"RE\"",
                                        "internal_power () {\n        related_pin : \"D\""),
                               "a.lib"),
                 "second internal_power of RBL from D");
    CHECK_THROWS(LibertyError,
                 parse_liberty(replaced(text, "internal_power () {\n        related_pin : \"WE\"",
                                        "internal_power () {\n        related_pin : \"WE_N\""),
                               "a.lib"),
                 "matches 0 timing groups");
}

// --------------------------------------------------------------------------
// Lookups and picks
// --------------------------------------------------------------------------

TEST(lookup_is_exact_at_entries_and_linear_between) {
    const Table table = point_table({0.1, 0.3}, {1, 2, 4}, {{10, 20, 40}, {30, 60, 120}});
    CHECK(near(lookup(table, 0.1, 1), 10));
    CHECK(near(lookup(table, 0.3, 4), 120));
    CHECK(near(lookup(table, 0.3, 2), 60));
    CHECK(near(lookup(table, 0.2, 1), 20));
    CHECK(near(lookup(table, 0.1, 3), 30));
    CHECK(near(lookup(table, 0.2, 3), 0.5 * (30 + 90)));

    // just past each end of each index
    CHECK_THROWS(LibertyError, lookup(table, 0.0999, 1), "0.0999 lies outside index_1 (0.1 to 0.3)");
    CHECK_THROWS(LibertyError, lookup(table, 0.3001, 1), "0.3001 lies outside index_1");
    CHECK_THROWS(LibertyError, lookup(table, 0.1, 0.999), "0.999 lies outside index_2 (1 to 4)");
    CHECK_THROWS(LibertyError, lookup(table, 0.1, 4.001), "lies outside index_2");

    Table one = point_table({0.1, 0.3}, {}, {{2}, {4}});
    CHECK(near(lookup(one, 0.1), 2));
    CHECK(near(lookup(one, 0.25), 3.5));
    CHECK_THROWS(LibertyError, lookup(one, 0.31), "lies outside index_1");
    CHECK_THROWS(LibertyError, lookup(point_table({0.1}, {1}, {{5}}), 0.1, 1.5), "1.5 lies outside index_2 (1 to 1)");
    CHECK(near(lookup(point_table({0.1}, {1}, {{5}}), 0.1, 1), 5));
    CHECK_THROWS(LibertyError, lookup(point_table({0.1, 0.3}, {1}, {{5}}), 0.3, 1), "table smaller than its indices");
}

// The stub's cell_rise of RBL from D holds 0.15 and 0.225 ns at 1 and 64.8 fF for 0.0186 ns, and 0.18 and
// 0.255 ns for 0.3294 ns. At 0.0966 ns and 23.4 fF the fractions are 0.078 / 0.3108 = 0.25097 and
// 0.0224 / 0.0638 = 0.35110, which give 0.15 + 0.03 * 0.25097 + 0.075 * 0.35110 = 0.18386 ns.
TEST(lookup_of_a_two_point_table_by_hand) {
    const LibertyCell cell = read_liberty(TWO_POINT_TYPICAL).cell("su_latbit_1");
    const LatchView view = latch_view(cell);
    CHECK(std::abs(lookup(view.data_arc->cell_rise, SPECIFY_SLEW, SPECIFY_LOAD) - 0.18386) < 5e-6);
}

TEST(slower_edge_in_both_orders) {
    LibertyArc arc;
    arc.pin = "RBL";
    arc.related_pin = "D";
    arc.cell_rise = point_table({0.1}, {1}, {{0.3}});
    arc.cell_fall = point_table({0.1}, {1}, {{0.2}});
    arc.rise_transition = point_table({0.1}, {1}, {{0.05}});
    arc.fall_transition = point_table({0.1}, {1}, {{0.07}});
    OutputEdge edge = slower_edge(arc, 0.1, 1);
    CHECK(edge.rising);
    CHECK(near(edge.delay, 0.3));
    CHECK(near(edge.transition, 0.05));

    std::swap(arc.cell_rise, arc.cell_fall);
    edge = slower_edge(arc, 0.1, 1);
    CHECK(!edge.rising);
    CHECK(near(edge.delay, 0.3));
    CHECK(near(edge.transition, 0.07));
    CHECK_THROWS(LibertyError, slower_edge(arc, 0.2, 1), "D to RBL (combinational) cell_rise: 0.2 lies outside index_1");
}

TEST(worst_constraint_in_both_orders) {
    LibertyConstraint check;
    check.pin = "D";
    check.related_pin = "WE";
    check.type = "setup_falling";
    check.rise = point_table({0.02, 0.3}, {0.02, 0.3}, {{0.05, 0.01}, {0.01, 0.01}});
    check.fall = point_table({0.02, 0.3}, {0.02, 0.3}, {{0.04, 0.09}, {0.09, 0.09}});
    ConstraintEdge worst = worst_constraint(check);
    CHECK(worst.rising);
    CHECK(near(worst.value, 0.05));
    std::swap(check.rise, check.fall);
    worst = worst_constraint(check);
    CHECK(!worst.rising);
    CHECK(near(worst.value, 0.05));

    check.fall = Table{};
    CHECK_THROWS(LibertyError, worst_constraint(check), "setup_falling of D from WE: no fall_constraint");
}

TEST(latch_view_names_pins_arcs_and_checks) {
    const LibertyCell cell = latch_cell();
    const LatchView view = latch_view(cell);
    CHECK_EQUAL(view.output, "RBL");
    CHECK_EQUAL(view.data, "D");
    CHECK_EQUAL(view.enable, "WE");
    CHECK_EQUAL(view.complement, "WE_N");
    CHECK_EQUAL(view.output_enable, "RE");
    CHECK(view.driven_high);
    CHECK_EQUAL(view.float_arc->type, "three_state_disable");
    CHECK_EQUAL(view.hold->type, "hold_falling");

    // the slower edges at the specify point, grid entry 1 of each index
    CHECK(!slower_edge(*view.data_arc, SPECIFY_SLEW, SPECIFY_LOAD).rising);
    CHECK(near(slower_edge(*view.data_arc, SPECIFY_SLEW, SPECIFY_LOAD).delay, 0.36));
    CHECK(slower_edge(*view.enable_arc, SPECIFY_SLEW, SPECIFY_LOAD).rising);
    CHECK(near(slower_edge(*view.enable_arc, SPECIFY_SLEW, SPECIFY_LOAD).delay, 0.42));
    CHECK(!worst_constraint(*view.setup).rising);
    CHECK(near(worst_constraint(*view.setup).value, 0.06));
    CHECK(worst_constraint(*view.hold).rising);
    CHECK(near(worst_constraint(*view.hold).value, 0.03));

    LibertyCell without = cell;
    without.constraints.pop_back();
    CHECK_THROWS(LibertyError, latch_view(without), "su_latbit_1: no min_pulse_width timing of WE from WE");
    without = cell;
    without.arcs.push_back(without.arcs[1]);
    CHECK_THROWS(LibertyError, latch_view(without), "rising_edge timing of RBL from WE given twice");
    without = cell;
    without.latches.clear();
    CHECK_THROWS(LibertyError, latch_view(without), "su_latbit_1: no latch group");
    CHECK_THROWS(LibertyError, latch_view(read_liberty("lib/sumcell_typ_1p20V_25C.lib").cell("su_xnx2_1")), "no latch group");
}

// D rise and fall, then WE rise and RE rise with RBL rising and falling, each at grid entry 1
TEST(latch_events_move_the_output) {
    const std::vector<OutputEvent> events = latch_events(latch_cell(), SPECIFY_SLEW, SPECIFY_LOAD);
    CHECK_EQUAL(events.size(), std::size_t(6));
    CHECK_EQUAL(events[0].input, "D");
    CHECK(events[0].input_rising && events[0].output_rising);
    CHECK(near(events[0].energy, 0.010 + 0.11));
    CHECK(!events[1].input_rising && !events[1].output_rising);
    CHECK(near(events[1].energy, 0.012 + 0.11));
    CHECK_EQUAL(events[3].input, "WE");
    CHECK(events[3].input_rising && !events[3].output_rising);
    CHECK(near(events[3].energy, 0.022 + 0.11));
    CHECK_EQUAL(events[4].input, "RE");
    CHECK(events[4].input_rising);
    CHECK(near(events[5].energy, 0.006 + 0.11));
}

TEST(combinational_picks_leave_latch_arcs_out) {
    const LibertyCell cell = latch_cell();
    CHECK_EQUAL(worst_delay(cell, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(0));
    CHECK_EQUAL(input_events(cell, SPECIFY_SLEW, SPECIFY_LOAD).size(), std::size_t(2));
    LibertyCell sequential = cell;
    sequential.arcs.erase(sequential.arcs.begin());
    CHECK_THROWS(LibertyError, worst_delay(sequential, SPECIFY_SLEW, SPECIFY_LOAD), "no timing arcs of type combinational");
    CHECK_THROWS(LibertyError, common_loads(sequential), "no timing arcs");
}

// --------------------------------------------------------------------------
// Notes
// --------------------------------------------------------------------------

TEST(latch_notes_read_their_benches) {
    const DatasheetNotes notes = read_notes(LATCH_NOTES);
    CHECK_EQUAL(notes.benches.kit_log.bench, "kit_compare");
    CHECK_EQUAL(notes.benches.kit_log.own, "latbit");
    CHECK_EQUAL(notes.benches.kit_log.kit, "dlhq");
    CHECK_EQUAL(notes.benches.kit_log.kit_cell, "sg13g2_dlhq_1");
    CHECK_EQUAL(notes.benches.read.bench, "latbit_read");
    CHECK_EQUAL(notes.benches.read.flips, "read_flips");
    CHECK_EQUAL(notes.benches.read.disturb, "read_disturb_pct");
    CHECK_EQUAL(notes.benches.area_row, "latbit_area");
    CHECK_EQUAL(notes.groups.size(), std::size_t(6));

    const std::string text = read_text(LATCH_NOTES);
    CHECK_THROWS(DatasheetError, parse_notes(replaced(text, "read_bench\tlatbit_read\tread_flips\tread_disturb_pct\n", ""), "n"),
                 "no read_bench record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(text, "kit_log\tkit_compare\tlatbit\tdlhq\tsg13g2_dlhq_1\n", ""), "n"),
                 "no kit_log record");
    CHECK_THROWS(DatasheetError, parse_notes(text + "sweep\ta\tb\tc\td\te\n", "n"), "sweep record beside the records of a latch cell");
    CHECK_THROWS(DatasheetError, parse_notes(text + "article_load_ff\t2.1\n", "n"), "article_load_ff record beside");
    CHECK_THROWS(DatasheetError, parse_notes(text + "kit_log\tkit_compare\tlatbit\tdlhq\tsg13g2_dlhq_1\n", "n"), "kit_log given twice");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(text, "\tdlhq\tsg13g2_dlhq_1", "\tdlhq"), "n"),
                 "kit_log takes 4 tab-separated fields, found 3");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(text, "\tread_disturb_pct", ""), "n"),
                 "read_bench takes 3 tab-separated fields, found 2");
}

TEST(notes_of_the_other_kind_of_cell_fail) {
    {
        LatchScratch scratch("combinational_notes");
        scratch.paths.notes = "doc/datasheets/su_xnx2_1.notes";
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_latbit_1", scratch.paths),
                     "su_latbit_1 is a latch cell, and its notes give no kit_log record");
    }
    DatasheetPaths paths;
    paths.notes = LATCH_NOTES;
    CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_xnx2_1", paths), "kit_log record for su_xnx2_1, which has no latch group");
}

// --------------------------------------------------------------------------
// Page
// --------------------------------------------------------------------------

TEST(latch_page) {
    const LatchScratch scratch("page");
    const DatasheetInputs inputs = read_datasheet_inputs("su_latbit_1", scratch.paths);
    const std::string text = page(inputs);
    CHECK(text.find("# su_latbit_1 Latch-Array Bit, Drive 1\n") != std::string::npos);
    CHECK(text.find("holds 16 transistors.") != std::string::npos);
    CHECK(text.find("| WE | WE_N | RE | D | Stored bit | RBL |\n|---|---|---|---|---|---|\n"
                    "| 1 | 0 | 1 | 0 | 0 | 0 |\n| 1 | 0 | 1 | 1 | 1 | 1 |\n| 1 | 0 | 0 | 0 | 0 | Z |\n"
                    "| 1 | 0 | 0 | 1 | 1 | Z |\n| 0 | 1 | 1 | X | hold | stored bit |\n| 0 | 1 | 0 | X | hold | Z |\n")
          != std::string::npos);
    CHECK(text.find("| D | input | latch data | 1.3 | 1.95 |") < text.find("| RBL | inout |"));
    CHECK(text.find("| WE | input | latch enable | 1.5 | 2.25 |") != std::string::npos);
    CHECK(text.find("| WE_N | input | complement of WE | 1.6 | 2.4 |") != std::string::npos);
    CHECK(text.find("| RE | input | enables RBL | 1.2 | 1.8 |") != std::string::npos);
    CHECK(text.find("| RBL | inout | `IQ`, Z while `!RE` | 2.2 off, load 1 to 300 | 3.3 off, load 1 to 300 |") != std::string::npos);
    CHECK(text.find("The cell is 16 sites wide, 7.68 um by 3.78 um or 29.0304 um2") != std::string::npos);
    CHECK(text.find("within the 30.8448 um2 of spec row latbit_area") != std::string::npos);

    // D fall, WE rise, RE rise to a falling RBL and the disable from a low RBL, each at grid entry 1
    CHECK(text.find("| Corner | D to RBL (ns) | WE rise to RBL (ns) | RE rise to RBL driven (ns) | RE fall to RBL floating (ns) | "
                    "Setup (ns) | Hold (ns) | WE high pulse (ns) | Energy (fJ) | Mean leakage (pW) |")
          != std::string::npos);
    CHECK(text.find("Setup and hold of D against WE falling, with WE_N switching with WE, are the greater of D rising and "
                    "falling") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0.36 | 0.42 | 0.25 | 0.2 | 0.06 | 0.03 | 0.1 | 122.5 | 710 |") != std::string::npos);
    CHECK(text.find("| slow_1p08V_125C | 0.54 | 0.63 | 0.375 | 0.3 | 0.09 | 0.045 | 0.15 | " +
                    figure(0.1225 * 1.5 * 1e3) + " | 1065 |") != std::string::npos);
    CHECK(text.find("interpolated") == std::string::npos);

    // energy tables off the specify point are read between their entries, and the page says so
    LatchScratch coarse("page_coarse_energy");
    for (const std::string& path : {coarse.paths.typical, coarse.paths.slow}) {
        std::string liberty = read_text(path);
        const auto power = liberty.find("rise_power (energy_template)");
        const auto index = liberty.find("0.0186, 0.0966, ", power);
        liberty.replace(index, 16, "0.0186, 0.0976, ");
        write_text(path, liberty);
    }
    CHECK(page(read_datasheet_inputs("su_latbit_1", coarse.paths)).find("interpolated between table entries") !=
          std::string::npos);
    CHECK(text.find("<img src=\"su_latbit_1_delay.svg\" alt=\"D to RBL delay of su_latbit_1") != std::string::npos);
    CHECK(page_words(text) <= PAGE_WORDS);
}

// a latch with no complementary pin states its checks without a condition on one
TEST(latch_page_without_a_complement) {
    LatchScratch scratch("no_complement");
    for (const std::string& path : {scratch.paths.typical, scratch.paths.slow})
        scratch.edit(path, "complementary_pin : \"WE\";", "");
    const std::string text = page(read_datasheet_inputs("su_latbit_1", scratch.paths));
    CHECK(text.find("Setup and hold of D against WE falling are the greater of D rising and falling") != std::string::npos);
    CHECK(text.find("switching with") == std::string::npos);
}

TEST(latch_page_of_two_point_tables) {
    LatchScratch scratch("two_point");
    scratch.paths.typical = TWO_POINT_TYPICAL;
    scratch.paths.slow = TWO_POINT_SLOW;
    const std::string text = page(read_datasheet_inputs("su_latbit_1", scratch.paths));
    CHECK(text.find("a load of 23.4 fF, interpolated between table entries.") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0.1839 | 0.1839 | 0.09806 | 0.06129 | 0.05 | 0.02 | 0.1 | 14.52 | 295 |") != std::string::npos);
    CHECK(text.find("| RBL | inout | `IQ`, Z while `!RE` | 2 off, load to 300 |") != std::string::npos);
    CHECK(page_words(text) <= PAGE_WORDS);
}

// the latch page with a summary padded one word at a time: PAGE_WORDS words are written, one more is refused
TEST(latch_page_word_bound) {
    LatchScratch scratch("words");
    const std::string notes = read_text(scratch.paths.notes);
    auto padded = [&](std::size_t count) {
        std::string pad;
        for (std::size_t i = 0; i < count; ++i) pad += " word";
        write_text(scratch.paths.notes, notes + "summary\t" + pad.substr(1) + "\n");
        return read_datasheet_inputs("su_latbit_1", scratch.paths);
    };
    const std::size_t base = page_words(page(padded(1))) - 1;
    CHECK(base < PAGE_WORDS);
    CHECK_EQUAL(page_words(page(padded(PAGE_WORDS - base))), PAGE_WORDS);
    CHECK_THROWS(DatasheetError, page(padded(PAGE_WORDS - base + 1)), "more than the " + std::to_string(PAGE_WORDS));
}

TEST(latch_page_missing_or_garbled_inputs_fail) {
    {
        LatchScratch scratch("no_pulse");
        scratch.edit(scratch.paths.slow, "timing_type : min_pulse_width;", "timing_type : min_pulse_wide;");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_latbit_1", scratch.paths), "min_pulse_wide' of input pin WE");
    }
    {
        LatchScratch scratch("two_setups");
        scratch.edit(scratch.paths.typical, "timing_type : hold_falling;", "timing_type : setup_falling;");
        CHECK_THROWS(DatasheetError, page(read_datasheet_inputs("su_latbit_1", scratch.paths)),
                     "su_latbit_1: setup_falling timing of D from WE given twice");
    }
    {
        LatchScratch scratch("off_grid");
        for (const std::string& path : {scratch.paths.typical, scratch.paths.slow}) {
            std::string text = read_text(path);
            for (auto at = text.find("0.0186, 0.0966, "); at != std::string::npos; at = text.find("0.0186, 0.0966, "))
                text.replace(at, 16, "0.0986, 0.1966, ");
            write_text(path, text);
        }
        CHECK_THROWS(DatasheetError, page(read_datasheet_inputs("su_latbit_1", scratch.paths)),
                     "0.0966 lies outside index_1 (0.0986 to");
    }
    {
        LatchScratch scratch("other_latch");
        scratch.edit(scratch.paths.slow, "data_in : \"D\";", "data_in : \"RE\";");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_latbit_1", scratch.paths),
                     "the latch group differs between the Liberty files");
    }
    {
        LatchScratch scratch("other_three_state");
        scratch.edit(scratch.paths.slow, "three_state : \"!RE\";", "three_state : \"!D\";");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_latbit_1", scratch.paths), "pin RBL differs between the Liberty files");
    }
}

TEST(latch_plot_is_the_data_arc) {
    const LatchScratch scratch("plot");
    const std::string svg = plot(read_datasheet_inputs("su_latbit_1", scratch.paths));
    CHECK(svg.find(">D to RBL delay (ns)</text>") != std::string::npos);
    std::size_t circles = 0;
    for (auto at = svg.find("<circle"); at != std::string::npos; at = svg.find("<circle", at + 1)) ++circles;
    CHECK_EQUAL(circles, std::size_t(10));

    // 0 to 300 fF and 0 to 0.6 ns over x 56 to 344 and y 150 to 28: cell_fall of the slow corner at
    // 300 fF is (0.25 + 0.1 + 0.04) * 1.5 = 0.585 ns, at y 150 - 0.585 / 0.6 * 122 = 31.05
    CHECK(svg.find("<circle cx=\"344\" cy=\"31.05\" r=\"3.5\" fill=\"#b2401f\"/>") != std::string::npos);
}

// --------------------------------------------------------------------------
// Design notes
// --------------------------------------------------------------------------

TEST(latch_design_figures_without_their_benches) {
    const LatchScratch scratch("figures_missing");
    const DesignFigures figures = read_design_figures("su_latbit_1", scratch.paths);
    CHECK(figures.latch_kit.empty());
    CHECK(figures.read.empty());
    CHECK_EQUAL(figures.missing.size(), std::size_t(2));
    CHECK_EQUAL(figures.missing[0], "kit_compare (no latbit_ figures)");

    const std::string text = notes_part(figures);
    CHECK(text.find("### 5.1 Sizes") < text.find("### 5.2 Delay and Transition"));
    CHECK(text.find("### 5.3 Setup, Hold and Pulse Width") < text.find("### 5.4 Internal Energy and Leakage"));
    CHECK(text.find("### 5.5 Kit Comparison") < text.find("### 5.6 Read Disturb"));
    CHECK(text.find("| MPR1, MPR2, MNR2, MNR1 | three-state read stage, qn to RBL | 1000 | 700 |") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0.0966 | 0.0234 | 0.36 fall | 0.42 rise | 0.25 fall | 0.2 rise | 0.1875 |")
          != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | Setup, D fall | 0.06 | 0.082 | 2.5074, 2.5074 |") != std::string::npos);
    CHECK(text.find("| slow_1p08V_125C | WE high pulse | 0.15 | 0.3 | 2.5074 |") != std::string::npos);
    CHECK(text.find("| Corner | D rise (fJ) | D fall (fJ) | WE rise, RBL rise (fJ) |") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 120 | 122 | 130 | 132 | 115 | 116 | 122.5 |") != std::string::npos);
    CHECK(text.find("| State | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |") != std::string::npos);
    CHECK(text.find("| D low, RBL high, RE high, WE low | 400 | 600 |") != std::string::npos);
    CHECK(text.find("hold no latbit_ figure, so the kit_compare comparison of su_latbit_1 with sg13g2_dlhq_1 is not given")
          != std::string::npos);
    CHECK(text.find("latbit_read`, so the figures of the latbit_read bench are not given.\n") != std::string::npos);
}

TEST(latch_design_figures_with_their_benches) {
    const LatchScratch scratch("figures");
    scratch.kit_log("typ_1p20V_25C", 300);
    scratch.kit_log("slow_1p08V_125C", 500);
    scratch.read_log("typ_1p20V_25C", "read_flips = 0\nread_disturb_pct = 1.5\n");
    scratch.read_log("slow_1p08V_125C", "read_flips = 2\nread_disturb_pct = 7.25\n");
    const DesignFigures figures = read_design_figures("su_latbit_1", scratch.paths);
    CHECK(figures.missing.empty());
    CHECK_EQUAL(figures.latch_kit.size(), std::size_t(2));

    const std::string text = notes_part(figures);
    CHECK(text.find("| typ_1p20V_25C | 300 | 200 | 1.5 | 30 | 20 | 1.5 | 300 | 600 | 0.5 |") != std::string::npos);
    CHECK(text.find("| slow_1p08V_125C | 500 | 200 | 2.5 | 30 | 20 | 1.5 | 300 | 600 | 0.5 |") != std::string::npos);
    CHECK(text.find("level errors for sg13g2_dlhq_1 at slow_1p08V_125C.") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0 | 1.5 |") < text.find("| slow_1p08V_125C | 2 | 7.25 |"));
    CHECK(text.find("not given") == std::string::npos);
}

TEST(latch_design_figures_partial_or_garbled_fail) {
    {
        LatchScratch scratch("one_corner");
        scratch.kit_log("typ_1p20V_25C", 300);
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths),
                     "figures of latbit at typ_1p20V_25C but not at slow_1p08V_125C");
    }
    {
        LatchScratch scratch("no_kit_leak");
        scratch.kit_log("typ_1p20V_25C", 300);
        scratch.kit_log("slow_1p08V_125C", 500);
        scratch.edit(scratch.spec("kit_compare/slow_1p08V_125C/run.log"), "dlhq_leak_pw = 600\n", "");
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths), "no line 'dlhq_leak_pw = number'");
    }
    {
        LatchScratch scratch("other_ratio");
        scratch.kit_log("typ_1p20V_25C", 300);
        scratch.kit_log("slow_1p08V_125C", 500);
        scratch.edit(scratch.spec("kit_compare/typ_1p20V_25C/run.log"), "latbit_energy_ratio = 1.5", "latbit_energy_ratio = 1.6");
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths),
                     "latbit_energy_ratio is not latbit_energy_fj over dlhq_energy_fj");
    }
    {
        LatchScratch scratch("no_kit_log");
        fs::remove(scratch.spec("kit_compare/slow_1p08V_125C/run.log"));
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths), "run.log: cannot open; run signoff run");
    }
    {
        LatchScratch scratch("one_read_log");
        scratch.read_log("typ_1p20V_25C", "read_flips = 0\nread_disturb_pct = 1.5\n");
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths), "no bench log of slow_1p08V_125C");
    }
    {
        LatchScratch scratch("garbled_read");
        scratch.read_log("typ_1p20V_25C", "read_flips = 0\nread_disturb_pct = 1.5%\n");
        scratch.read_log("slow_1p08V_125C", "read_flips = 0\nread_disturb_pct = 1.5\n");
        CHECK_THROWS(DatasheetError, read_design_figures("su_latbit_1", scratch.paths), "'1.5%' is not a number");
    }
}

TEST(latch_design_notes_between_the_markers) {
    const LatchScratch scratch("markers");
    const std::string design = read_text("doc/su_latbit_1.md");
    const DesignFigures figures = read_design_figures("su_latbit_1", scratch.paths);
    const std::string text = replace_design_figures(design, figures, "d.md");
    CHECK(text.find("### 5.1 Sizes") != std::string::npos);
    CHECK(text.rfind(design.substr(0, design.find(FIGURES_BEGIN)), 0) == 0);

    // the part between the markers is written anew, whatever stood there
    const std::string begin = FIGURES_BEGIN;
    const std::string emptied =
        design.substr(0, design.find(begin) + begin.size()) + "\n" + design.substr(design.find(FIGURES_END));
    CHECK(replace_design_figures(emptied, figures, "d.md") == text);
    CHECK(replace_design_figures(text, figures, "d.md") == text);
}
