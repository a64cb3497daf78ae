// ==========================================================================
// test_datasheet.cpp  unit tests of the datasheet and its readers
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
#include "liberty_reader.hpp"
#include "liberty.hpp"
#include "logic.hpp"

namespace fs = std::filesystem;
using namespace sumcell;
using namespace datasheet_helpers;

namespace {

const std::string FIXTURE = "tests/cases/datasheet_signoff";

// --------------------------------------------------------------------------
// Liberty written by the characteriser's own writer
// --------------------------------------------------------------------------

Table filled(double base) {
    const Grid grid = base_grid();
    Table table;
    table.index_1 = grid.slews;
    table.index_2 = grid.loads;
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < grid.loads.size(); ++j) row.push_back(base + 0.1 * i + 0.01 * j);
        table.values.push_back(row);
    }
    return table;
}

// every arc slower than the one before it, so that the last arc is the worst
CellResult synthetic_cell() {
    CellResult cell;
    cell.cell = "su_test";
    cell.corner = Corner{"typ_test", "tt", 1.2, 25};
    cell.area = 12.5;
    cell.ports = {"X", "XN", "A", "B"};
    cell.function = parse_function("cell\tpin\tfunction\nsu_test\tX\tA^B\nsu_test\tXN\t!(A^B)\n", "test.tsv",
                                   "su_test", {"A", "B"}, {"X", "XN"});
    double base = 0.1;
    for (const Arc& arc : sensitised_arcs(cell.function)) {
        ArcTables tables;
        tables.arc = arc;
        tables.cell_rise = filled(base);
        tables.cell_fall = filled(base + 0.05);
        tables.rise_transition = filled(base / 2);
        tables.fall_transition = filled(base / 3);
        tables.rise_power = filled(base / 10);
        tables.fall_power = filled(base / 20);
        cell.arcs.push_back(tables);
        base += 0.1;
    }
    cell.capacitance = {{"A", {0.003, 0.005}}, {"B", {0.002, 0.002}}};
    int k = 1;
    for (const Assignment& state : input_states({"A", "B"})) cell.leakage.push_back(Leakage{state, 1e-10 * k++});
    return cell;
}

std::string synthetic_liberty() {
    const CellResult cell = synthetic_cell();
    std::ostringstream out;
    write_liberty(out, "sumcell_typ_test", cell.corner, {cell});
    return out.str();
}

const LibertyArc& arc_of(const LibertyCell& cell, const std::string& pin, const std::string& related,
                         const std::string& when) {
    for (const LibertyArc& arc : cell.arcs)
        if (arc.pin == pin && arc.related_pin == related && arc.when == when) return arc;
    throw std::runtime_error("no arc " + related + " to " + pin + " when " + when);
}

// one arc with single-point tables, for picks in both orders
LibertyArc point_arc(const std::string& pin, double rise, double fall, double rise_slew, double fall_slew) {
    auto single = [](double value) {
        Table table;
        table.index_1 = {SPECIFY_SLEW};
        table.index_2 = {SPECIFY_LOAD};
        table.values = {{value}};
        return table;
    };
    LibertyArc arc;
    arc.pin = pin;
    arc.related_pin = "A";
    arc.cell_rise = single(rise);
    arc.cell_fall = single(fall);
    arc.rise_transition = single(rise_slew);
    arc.fall_transition = single(fall_slew);
    arc.rise_power = single(0.01);
    arc.fall_power = single(0.02);
    return arc;
}

// --------------------------------------------------------------------------
// Bench fixture on a scratch copy
// --------------------------------------------------------------------------

struct Scratch {
    fs::path folder;
    DatasheetPaths paths;

    explicit Scratch(const std::string& name) {
        folder = fs::temp_directory_path() / ("sumcell_datasheet_" + name);
        fs::remove_all(folder);
        fs::create_directories(folder);
        fs::copy(FIXTURE, folder / "signoff", fs::copy_options::recursive);

        // the stand-in logs are kept as run.txt, and signoff names them run.log
        for (const auto& entry : fs::recursive_directory_iterator(folder / "signoff")) {
            if (entry.path().filename() == "run.txt") fs::rename(entry.path(), entry.path().parent_path() / "run.log");
        }
        paths.signoff = (folder / "signoff").string();
        paths.notes = "doc/datasheets/su_xnx2_1.notes";
    }

    fs::path spec(const std::string& relative) const { return folder / "signoff" / "spec" / relative; }

    // the committed notes, with the notes path moved to a copy in the folder that the test writes
    std::string own_notes() {
        const std::string text = read_text(paths.notes);
        paths.notes = (folder / "su_xnx2_1.notes").string();
        return text;
    }

    void edit(const fs::path& path, const std::string& from, const std::string& to) const {
        write_text(path, replaced(read_text(path), from, to));
    }
};

const std::string NOTES =
    "title\tTest gate\n"
    "summary\tA test gate.\n"
    "group\tMN1 MP1\tinverter\n"
    "reason\tSized for the test.\n"
    "article_load_ff\t2.1\n"
    "reference\tCore\tcore\tthe article's core\n"
    "reference_note\tScaled for the test.\n"
    "table5\tEX-OR\t1.8\t232.62\t2.82\t0.6561\n"
    "table5_note\tRead by its labels.\n"
    "levels\tlow_row\thigh_row\n"
    "sweep\tsweep_bench\tdelay_row\tpower_row\tpdp_row\tfunction_row\n"
    "sweep_log\tpaper_delay_ps paper_errors\n"
    "kit\tkit_bench\tkit_delay_row\tkit_energy_row\tcell\n"
    "kit_cell\tone\tkit_one\n"
    "kit_cell\ttwo\tkit_two\n";

// --------------------------------------------------------------------------
// Three-input, two-output cell with the article's supply sweep
// --------------------------------------------------------------------------

const std::string ADDER_NOTES =
    "title\tTest adder\n"
    "summary\tA test adder.\n"
    "group\tMP1 MN1\toutput inverter\n"
    "reason\tSized for the test.\n"
    "article_load_ff\t2.1\n"
    "reference\tArticle adder\tarticle adder\tthe article's adder\n"
    "reference_note\tBuilt from kit devices.\n"
    "table7\t1.2\t734.69\t1.09\t0.8\n"
    "table7\t1.8\t374.64\t2.73\t1.023\n"
    "table7\t0.6\t11854\t0.23\t2.77\n"
    "table7_note\tRead by its labels.\n"
    "sweep\tadd_sweep\tadd_delay\tadd_power\tadd_pdp\tadd_function\n"
    "sweep_log\tpaper_delay_ps paper_power_uw paper_pdp_fj paper_errors\n"
    "kit\tkit_compare\tadd_kit_delay\tadd_kit_energy\tadd\n"
    "kit_circuit\tadder\tkit adder\tsg13g2_xor2_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1\n"
    "area\tadd_area\n";

CellResult synthetic_adder(const Corner& corner) {
    CellResult cell;
    cell.cell = "su_add";
    cell.corner = corner;
    cell.area = 78.0192;
    cell.ports = {"S", "CO", "A", "B", "CI"};
    cell.function = parse_function("cell\tpin\tfunction\nsu_add\tS\t(A^B^CI)\nsu_add\tCO\t((A&B)|(A&CI)|(B&CI))\n",
                                   "test.tsv", "su_add", {"A", "B", "CI"}, {"S", "CO"});
    double base = 0.1;
    for (const Arc& arc : sensitised_arcs(cell.function)) {
        ArcTables tables;
        tables.arc = arc;
        tables.cell_rise = filled(base);
        tables.cell_fall = filled(base + 0.05);
        tables.rise_transition = filled(base / 2);
        tables.fall_transition = filled(base / 3);
        tables.rise_power = filled(base / 10);
        tables.fall_power = filled(base / 20);
        cell.arcs.push_back(tables);
        base += 0.01;
    }
    cell.capacitance = {{"A", {0.003, 0.005}}, {"B", {0.002, 0.002}}, {"CI", {0.001, 0.001}}};
    int k = 1;
    for (const Assignment& state : input_states({"A", "B", "CI"})) cell.leakage.push_back(Leakage{state, 1e-10 * k++});
    return cell;
}

// Liberty, schematic, LEF, limits, notes and bench results of su_add in a scratch folder
struct AdderScratch {
    fs::path folder;
    DatasheetPaths paths;

    explicit AdderScratch(const std::string& name) {
        folder = fs::temp_directory_path() / ("sumcell_datasheet_adder_" + name);
        fs::remove_all(folder);
        for (const Corner& corner : {Corner{"typ_1p20V_25C", "tt", 1.2, 25}, Corner{"slow_1p08V_125C", "ss", 1.08, 125}}) {
            std::ostringstream text;
            write_liberty(text, "sumcell_" + corner.name, corner, {synthetic_adder(corner)});
            write_text(folder / ("sumcell_" + corner.name + ".lib"), text.str());
        }
        paths.typical = (folder / "sumcell_typ_1p20V_25C.lib").string();
        paths.slow = (folder / "sumcell_slow_1p08V_125C.lib").string();

        write_text(folder / "cells" / "su_add.cdl",
                   ".SUBCKT su_add S CO A B CI VDD VSS\n"
                   "MP1 S A VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1\n"
                   "MN1 S A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1\n"
                   ".ENDS\n");
        write_text(folder / "lef" / "su_add.lef", "MACRO su_add\n  CLASS CORE ;\n  SIZE 20.64 BY 3.78 ;\nEND su_add\n");
        write_text(folder / "limits.toml",
                   "[[spec]]\nname   = \"add_area\"\nfigure = \"su_add.area_um2\"\nmax    = 50.8032  # kit adder\n"
                   "unit   = \"um2\"\nabout  = \"su_add area, 28 sites\"\n\n[[spec]]\nname = \"other\"\nmax = 1\n");
        write_text(folder / "su_add.notes", ADDER_NOTES);
        paths.cells = (folder / "cells").string();
        paths.lef = (folder / "lef").string();
        paths.limits = (folder / "limits.toml").string();
        paths.notes = (folder / "su_add.notes").string();

        const fs::path spec = folder / "signoff" / "spec";
        write_text(spec / "values.csv",
                   "row,where,value,unit,netlist\n"
                   "add_function,typ_1p20V_25C vdd=0.6,0,,layout\n"
                   "add_function,typ_1p20V_25C vdd=1.2,0,,layout\n"
                   "add_delay,typ_1p20V_25C vdd=1.2,300,ps,layout\n"
                   "add_delay,typ_1p20V_25C vdd=0.6,4000,ps,layout\n"
                   "add_power,typ_1p20V_25C vdd=0.6,0.5,uW,layout\n"
                   "add_power,typ_1p20V_25C vdd=1.2,2,uW,layout\n"
                   "add_pdp,typ_1p20V_25C vdd=0.6,2,fJ,layout\n"
                   "add_pdp,typ_1p20V_25C vdd=1.2,0.6,fJ,layout\n"
                   "add_kit_delay,typ_1p20V_25C,2,,layout\n"
                   "add_kit_delay,slow_1p08V_125C,2.5,,layout\n"
                   "add_kit_energy,typ_1p20V_25C,1.5,,layout\n"
                   "add_kit_energy,slow_1p08V_125C,1.2,,layout\n");
        write_text(spec / "add_sweep" / "typ_1p20V_25C_vdd_0.6" / "run.log",
                   "paper_delay_ps = 3000\npaper_power_uw = 0.25\npaper_pdp_fj = 0.75\npaper_errors = 2\n");
        write_text(spec / "add_sweep" / "typ_1p20V_25C_vdd_1.2" / "run.log",
                   "paper_delay_ps = 200\npaper_power_uw = 0.5\npaper_pdp_fj = 0.1\npaper_errors = 0\n");
        write_text(spec / "kit_compare" / "typ_1p20V_25C" / "run.log",
                   "add_errors = 0\nadder_errors = 0\nadd_delay_ps = 300\nadder_delay_ps = 150\n"
                   "add_energy_fj = 150\nadder_energy_fj = 100\n");
        write_text(spec / "kit_compare" / "slow_1p08V_125C" / "run.log",
                   "add_errors = 0\nadder_errors = 1\nadd_delay_ps = 500\nadder_delay_ps = 200\n"
                   "add_energy_fj = 120\nadder_energy_fj = 100\n");
        paths.signoff = (folder / "signoff").string();
    }

    void edit(const fs::path& path, const std::string& from, const std::string& to) const {
        std::ifstream in(path);
        std::stringstream text;
        text << in.rdbuf();
        std::ofstream(path) << replaced(text.str(), from, to);
    }
};

}  // namespace

// --------------------------------------------------------------------------
// Liberty reader
// --------------------------------------------------------------------------

TEST(liberty_reads_what_the_characteriser_writes) {
    const LibertyLibrary library = parse_liberty(synthetic_liberty(), "synthetic.lib");
    CHECK_EQUAL(library.name, "sumcell_typ_test");
    CHECK(near(library.voltage, 1.2));
    CHECK(near(library.delay_pct, 50));
    CHECK(near(library.slew_low_pct, 20));
    CHECK(near(library.slew_high_pct, 80));
    CHECK(library.slews == base_grid().slews);

    const LibertyCell& cell = library.cell("su_test");
    CHECK(near(cell.area, 12.5));
    CHECK_EQUAL(cell.leakage.size(), std::size_t(4));
    CHECK_EQUAL(cell.leakage.front().first, "!A&!B");
    CHECK(near(cell.leakage.front().second, 100));
    CHECK(near(cell.leakage.back().second, 400));
    CHECK(near(cell.leakage_mean, 250));
    CHECK_EQUAL(cell.pins.size(), std::size_t(4));
    CHECK_EQUAL(cell.pins[0].function, "(A^B)");
    CHECK(near(cell.pins[2].capacitance, 0.004));
    CHECK_EQUAL(cell.arcs.size(), std::size_t(8));

    const LibertyArc& arc = arc_of(cell, "XN", "B", "A");
    CHECK(arc.positive);
    CHECK(near(arc.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD), arc.cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD) - 0.05));
    CHECK(!arc_of(cell, "XN", "A", "!B").positive);
}

TEST(liberty_reads_the_committed_files) {
    for (const std::string path : {"lib/sumcell_typ_1p20V_25C.lib", "lib/sumcell_slow_1p08V_125C.lib"}) {
        const LibertyLibrary library = read_liberty(path);
        const LibertyCell& cell = library.cell("su_xnx2_1");
        CHECK(near(cell.area, 27.216));
        CHECK_EQUAL(cell.arcs.size(), std::size_t(8));
        CHECK_EQUAL(cell.leakage.size(), std::size_t(4));
    }
    const LibertyLibrary typical = read_liberty("lib/sumcell_typ_1p20V_25C.lib");
    const LibertyArc& arc = arc_of(typical.cell("su_xnx2_1"), "X", "A", "!B");
    CHECK(near(arc.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD), 0.338542));
}

TEST(liberty_missing_file_fails) {
    CHECK_THROWS(LibertyError, read_liberty(FIXTURE + "/none.lib"), "cannot open");
}

TEST(liberty_garbled_values_fail) {
    const std::string text = synthetic_liberty();
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "area : 12.5;", "area : 12.5x;"), "a.lib"),
                 "'12.5x' is not a number");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "\"0.1, 0.11, ", "\"0.1, 0.1q, "), "a.lib"),
                 "'0.1q' is not a number");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "\"0.1, 0.11, ", "\"0.1, , "), "a.lib"),
                 "is not a number");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "\"0.1, 0.11, ", "\"0.1, "), "a.lib"),
                 "a row of 4 values for 5 loads");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "time_unit : \"1ns\"", "time_unit : \"1ps\""), "a.lib"),
                 "time_unit is 1ps");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "value : 100;", "value : 100"), "a.lib"),
                 "expected ';'");
    CHECK_THROWS(LibertyError, parse_liberty(replaced(text, "\n    cell_leakage_power", "\n    leakage_total"), "a.lib"),
                 "has no cell_leakage_power");
}

TEST(liberty_energy_needs_its_timing_group) {
    const std::string text = synthetic_liberty();
    CHECK_THROWS(LibertyError,
                 parse_liberty(replaced(text, "internal_power () {\n        related_pin : \"A\"",
                                        "internal_power () {\n        related_pin : \"C\""),
                               "a.lib"),
                 "matches 0 timing groups");
}

// --------------------------------------------------------------------------
// Selections
// --------------------------------------------------------------------------

TEST(worst_delay_and_greatest_transition_in_both_orders) {
    LibertyCell cell = parse_liberty(synthetic_liberty(), "synthetic.lib").cell("su_test");
    const ArcEdge worst = worst_delay(cell, SPECIFY_SLEW, SPECIFY_LOAD);
    CHECK_EQUAL(worst.arc, cell.arcs.size() - 1);
    CHECK(!worst.rising);
    const ArcEdge widest = greatest_transition(cell, SPECIFY_SLEW, SPECIFY_LOAD);
    CHECK_EQUAL(widest.arc, cell.arcs.size() - 1);
    CHECK(widest.rising);

    std::reverse(cell.arcs.begin(), cell.arcs.end());
    CHECK_EQUAL(worst_delay(cell, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(0));
    CHECK(near(worst_delay(cell, SPECIFY_SLEW, SPECIFY_LOAD).delay, worst.delay));
    CHECK_EQUAL(greatest_transition(cell, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(0));

    LibertyCell pair;
    pair.name = "pair";
    pair.arcs = {point_arc("X", 0.2, 0.1, 0.05, 0.30), point_arc("XN", 0.1, 0.3, 0.20, 0.04)};
    CHECK_EQUAL(worst_delay(pair, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(1));
    CHECK(near(worst_delay(pair, SPECIFY_SLEW, SPECIFY_LOAD).transition, 0.04));
    CHECK_EQUAL(greatest_transition(pair, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(0));
    std::swap(pair.arcs[0], pair.arcs[1]);
    CHECK_EQUAL(worst_delay(pair, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(0));
    CHECK_EQUAL(greatest_transition(pair, SPECIFY_SLEW, SPECIFY_LOAD).arc, std::size_t(1));
}

TEST(selection_off_the_grid_fails) {
    const LibertyCell cell = parse_liberty(synthetic_liberty(), "synthetic.lib").cell("su_test");
    CHECK_THROWS(LibertyError, worst_delay(cell, 0.05, SPECIFY_LOAD), "no table entry");
}

TEST(input_events_sum_the_outputs_of_one_edge) {
    const LibertyCell cell = parse_liberty(synthetic_liberty(), "synthetic.lib").cell("su_test");
    const std::vector<InputEvent> events = input_events(cell, SPECIFY_SLEW, SPECIFY_LOAD);
    CHECK_EQUAL(events.size(), std::size_t(8));
    const auto rise = std::find_if(events.begin(), events.end(), [](const InputEvent& event) {
        return event.input == "A" && event.when == "!B" && event.rising;
    });
    CHECK(rise != events.end());
    // A rising with B low raises X (positive arc) and lowers XN (negative arc)
    const double expected = arc_of(cell, "X", "A", "!B").rise_power.at(SPECIFY_SLEW, SPECIFY_LOAD) +
                            arc_of(cell, "XN", "A", "!B").fall_power.at(SPECIFY_SLEW, SPECIFY_LOAD);
    CHECK(near(rise->energy, expected));
}

TEST(greatest_energy_in_both_orders) {
    std::vector<InputEvent> events = {{"A", "!B", true, 0.02}, {"B", "A", false, 0.03}};
    CHECK_EQUAL(greatest_energy(events), std::size_t(1));
    std::swap(events[0], events[1]);
    CHECK_EQUAL(greatest_energy(events), std::size_t(0));
    CHECK_THROWS(LibertyError, greatest_energy({}), "no input events");
}

TEST(greatest_and_least_values_in_both_orders) {
    std::vector<std::pair<std::string, double>> values = {{"typ", 0.5}, {"slow", 1.5}};
    CHECK_EQUAL(greatest_value(values), std::size_t(1));
    CHECK_EQUAL(least_value(values), std::size_t(0));
    std::swap(values[0], values[1]);
    CHECK_EQUAL(greatest_value(values), std::size_t(0));
    CHECK_EQUAL(least_value(values), std::size_t(1));
    CHECK_THROWS(DatasheetError, greatest_value({}), "no values");
}

TEST(slower_kit_cell_in_both_orders) {
    const std::map<std::string, double> raw = {{"xor_delay_ps", 100}, {"xnor_delay_ps", 120}};
    CHECK(near(slower_kit_delay(raw, {"xor_delay_ps", "xnor_delay_ps"}), 120));
    CHECK(near(slower_kit_delay(raw, {"xnor_delay_ps", "xor_delay_ps"}), 120));
    const std::map<std::string, double> swapped = {{"xor_delay_ps", 120}, {"xnor_delay_ps", 100}};
    CHECK(near(slower_kit_delay(swapped, {"xor_delay_ps", "xnor_delay_ps"}), 120));
    CHECK_THROWS(DatasheetError, slower_kit_delay(raw, {"and_delay_ps"}), "no kit figure and_delay_ps");
}

TEST(when_reads_as_levels) {
    CHECK_EQUAL(describe_when("!B"), "B low");
    CHECK_EQUAL(describe_when("A&!CI"), "A high, CI low");
    CHECK_EQUAL(describe_when("A|B"), "A|B");
}

// --------------------------------------------------------------------------
// Bench results
// --------------------------------------------------------------------------

TEST(spec_values_by_row_and_point) {
    const std::string text = "row,where,value,unit,netlist\nr,typ vdd=0.6,1.5,ps,layout\nr,typ vdd=1.2,2,ps,layout\n"
                             "r,typ vdd=1.2,3,ps,layout\n";
    const std::vector<SpecValue> values = parse_spec_values(text, "v.csv");
    CHECK(near(spec_value(values, "r", "typ vdd=0.6", "v.csv"), 1.5));
    CHECK_THROWS(DatasheetError, spec_value(values, "r", "typ vdd=1.2", "v.csv"), "two values");
    CHECK_THROWS(DatasheetError, spec_value(values, "r", "typ vdd=0.7", "v.csv"), "no value of row r at typ vdd=0.7");
    CHECK_THROWS(DatasheetError, spec_points(values, "s", "v.csv"), "no value of row s");
    CHECK_THROWS(DatasheetError, parse_spec_values("row,where,value,unit\nr,typ,1.5x,ps\n", "v.csv"),
                 "v.csv:2: value: '1.5x' is not a number");
    CHECK_THROWS(DatasheetError, parse_spec_values("row,where,unit\nr,typ,ps\n", "v.csv"), "no column value");
    CHECK_THROWS(DatasheetError, parse_spec_values("row,where,value,unit\nr,typ,1\n", "v.csv"), "3 fields for 4");
    CHECK_EQUAL(point_supply("typ_1p20V_25C vdd=1.0"), "1.0");
    CHECK_EQUAL(point_folder("typ_1p20V_25C vdd=1.0"), "typ_1p20V_25C_vdd_1.0");
    CHECK_THROWS(DatasheetError, point_supply("typ_1p20V_25C"), "names no supply");
}

TEST(bench_log_needs_each_figure_once) {
    const std::string log = "Doing analysis at TEMP = 25.0\npaper_delay_ps = 187.0\npaper_errors = 0\n";
    const auto figures = parse_bench_log(log, "run.log", {"paper_delay_ps", "paper_errors"});
    CHECK(near(figures.at("paper_delay_ps"), 187));
    CHECK_THROWS(DatasheetError, parse_bench_log(log, "run.log", {"paper_power_uw"}),
                 "no line 'paper_power_uw = number'");
    CHECK_THROWS(DatasheetError, parse_bench_log(log + "paper_errors = 1\n", "run.log", {"paper_errors"}),
                 "run.log:4: paper_errors printed a second time");
    CHECK_THROWS(DatasheetError, parse_bench_log("paper_errors = 1.2.3\n", "run.log", {"paper_errors"}),
                 "is not a number");
}

// --------------------------------------------------------------------------
// Notes
// --------------------------------------------------------------------------

TEST(notes_need_every_record_and_a_consistent_table) {
    const DatasheetNotes notes = parse_notes(NOTES, "n.notes");
    CHECK_EQUAL(notes.groups.size(), std::size_t(1));
    CHECK_EQUAL(notes.groups[0].devices.size(), std::size_t(2));
    CHECK_EQUAL(notes.article[0].delay_ps, "232.62");
    CHECK_EQUAL(notes.benches.sweep_function, "function_row");
    CHECK(notes.benches.sweep_log == std::vector<std::string>({"paper_delay_ps", "paper_errors"}));
    CHECK_EQUAL(notes.benches.kit_entries.size(), std::size_t(2));
    CHECK_EQUAL(notes.benches.kit_entries[1].name, "kit_two");
    CHECK(notes.benches.kit_entries[1].cells.empty());
    CHECK_EQUAL(notes.reference.short_name, "core");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "reason\tSized for the test.\n", ""), "n.notes"),
                 "no reason record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "0.6561", "0.7561"), "n.notes"),
                 "PDP 0.7561 fJ is not delay 232.62 ps times power 2.82 uW");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "\t2.82\t", "\t2.82x\t"), "n.notes"),
                 "'2.82x' is not a number");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "group\tMN1 MP1\tinverter", "group\tMN1 MP1"), "n.notes"),
                 "group takes 2 tab-separated fields, found 1");
    CHECK_THROWS(DatasheetError, parse_notes(NOTES + "remark\tx\n", "n.notes"), "unknown record remark");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "kit\tkit_bench\tkit_delay_row\tkit_energy_row\tcell\n", ""),
                                             "n.notes"),
                 "no kit record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "\tpdp_row\tfunction_row", "\tpdp_row"), "n.notes"),
                 "sweep takes 5");
    CHECK_THROWS(DatasheetError, read_notes(FIXTURE + "/none.notes"), "cannot open");
}

TEST(notes_read_table7_and_a_kit_circuit) {
    const DatasheetNotes notes = parse_notes(ADDER_NOTES, "n.notes");
    CHECK(notes.article.empty());
    CHECK_EQUAL(notes.article_sweep.size(), std::size_t(3));
    CHECK_EQUAL(notes.article_sweep[2].delay_ps, "11854");
    CHECK_EQUAL(notes.article_sweep_note, "Read by its labels.");
    CHECK(notes.benches.level_low.empty());
    CHECK_EQUAL(notes.benches.area_row, "add_area");
    CHECK_EQUAL(notes.benches.kit_entries.size(), std::size_t(1));
    CHECK_EQUAL(notes.benches.kit_entries[0].prefix, "adder");
    CHECK_EQUAL(notes.benches.kit_entries[0].cells.size(), std::size_t(4));
    CHECK_EQUAL(notes.reference.label, "Article adder");
    CHECK_EQUAL(notes.reference.note, "Built from kit devices.");

    // the article rounds 2.726 fJ at 0.6 V to 2.77 through its power of 0.23 uW
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\t0.23\t2.77", "\t0.23\t2.97"), "n.notes"),
                 "PDP 2.97 fJ is not delay 11854 ps times power 0.23 uW");

    // 11854 ps and 0.23 uW, each within half its last digit, give 2.6670 to 2.7858 fJ, and a PDP of two
    // decimals is within 0.005 fJ of its value: 2.67 and 2.79 are the last that pass
    for (const char* pdp : {"2.67", "2.79"})
        CHECK_EQUAL(parse_notes(replaced(ADDER_NOTES, "\t0.23\t2.77", std::string("\t0.23\t") + pdp), "n.notes")
                        .article_sweep[2].pdp_fj,
                    std::string(pdp));
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\t0.23\t2.77", "\t0.23\t2.66"), "n.notes"),
                 "PDP 2.66 fJ is not delay 11854 ps times power 0.23 uW");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\t0.23\t2.77", "\t0.23\t2.80"), "n.notes"),
                 "PDP 2.80 fJ is not delay 11854 ps times power 0.23 uW");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\t374.64\t", "\t374.6x\t"), "n.notes"),
                 "'374.6x' is not a number");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "table7\t1.8\t", "table7\t1.2\t"), "n.notes"),
                 "table7 gives 1.2 V twice");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\t1.09\t0.8\n", "\t1.09\n"), "n.notes"),
                 "table7 takes 4 tab-separated fields, found 3");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "table7_note\tRead by its labels.\n", ""), "n.notes"),
                 "no table7_note record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(NOTES, "table5\tEX-OR", "table7_note\tx\ntable5\tEX-OR"), "n.notes"),
                 "table7_note without table7");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(replaced(replaced(replaced(ADDER_NOTES,
                 "table7\t1.2\t734.69\t1.09\t0.8\n", ""), "table7\t1.8\t374.64\t2.73\t1.023\n", ""),
                 "table7\t0.6\t11854\t0.23\t2.77\n", ""), "table7_note\tRead by its labels.\n", ""), "n.notes"),
                 "no table5 or table7 record");
    CHECK_THROWS(DatasheetError,
                 parse_notes(replaced(ADDER_NOTES, "sg13g2_xor2_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1", "sg13g2_xor2_1"),
                             "n.notes"),
                 "names fewer than two kit cells");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\tkit adder\t", "\t"), "n.notes"),
                 "kit_circuit takes 3 tab-separated fields, found 2");
    CHECK_THROWS(DatasheetError,
                 parse_notes(replaced(ADDER_NOTES, "kit_circuit\tadder\tkit adder\tsg13g2_xor2_1 sg13g2_xor2_1 "
                                                   "sg13g2_and2_1 sg13g2_a21o_1\n", ""), "n.notes"),
                 "no kit_cell or kit_circuit record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "reference_note\tBuilt from kit devices.\n", ""), "n.notes"),
                 "no reference_note record");
    CHECK_THROWS(DatasheetError, parse_notes(replaced(ADDER_NOTES, "\tarticle adder\t", "\t"), "n.notes"),
                 "reference takes 3 tab-separated fields, found 2");
    CHECK_THROWS(DatasheetError, parse_notes(ADDER_NOTES + "area\tother_area\n", "n.notes"), "area given twice");
}

TEST(spec_limit_and_lef_size) {
    const std::string limits = "[[corner]]\nname = \"typ\"\n\n[[spec]]\nname  = \"a_area\"\nmax   = 29.0304\n"
                               "about = \"a area, 16 sites # of the kit\"  # pair\n\n[[spec]]\nname = \"b_area\"\n"
                               "min = 3\n";
    const SpecLimit limit = parse_spec_limit(limits, "l.toml", "a_area");
    CHECK(near(limit.max, 29.0304));
    CHECK_EQUAL(limit.about, "a area, 16 sites # of the kit");
    CHECK_THROWS(DatasheetError, parse_spec_limit(limits, "l.toml", "typ"), "no spec row typ");
    CHECK_THROWS(DatasheetError, parse_spec_limit(limits, "l.toml", "b_area"), "spec row b_area has no max");
    CHECK_THROWS(DatasheetError, parse_spec_limit(replaced(limits, "29.0304", "29.03x"), "l.toml", "a_area"),
                 "l.toml:6: max: '29.03x' is not a number");
    CHECK_THROWS(DatasheetError, parse_spec_limit(limits + "[[spec]]\nname = \"a_area\"\nmax = 1\n", "l.toml", "a_area"),
                 "spec row a_area given twice");

    const std::string lef = "MACRO one\n  SIZE 7.68 BY 3.78 ;\nEND one\nMACRO two\n  SIZE 20.64 BY 3.78 ;\nEND two\n";
    CHECK(near(parse_lef_size(lef, "c.lef", "two").first, 20.64));
    CHECK(near(parse_lef_size(lef, "c.lef", "one").first, 7.68));
    CHECK(near(parse_lef_size(lef, "c.lef", "one").second, 3.78));
    CHECK_THROWS(DatasheetError, parse_lef_size(lef, "c.lef", "three"), "no SIZE of macro three");
    CHECK_THROWS(DatasheetError, parse_lef_size(replaced(lef, "20.64 BY", "20.64 by"), "c.lef", "two"),
                 "c.lef:5: SIZE is not");
    CHECK_THROWS(DatasheetError, parse_lef_size(replaced(lef, "20.64 BY", "2O.64 BY"), "c.lef", "two"),
                 "'2O.64' is not a number");
}

// --------------------------------------------------------------------------
// Page
// --------------------------------------------------------------------------

TEST(page_of_the_committed_cell) {
    const DatasheetInputs inputs = read_datasheet_inputs("su_xnx2_1", DatasheetPaths{});
    CHECK(near(inputs.width, 7.2));
    CHECK(near(inputs.area_limit.max, 29.0304));

    const std::string text = page(inputs);
    CHECK(text.rfind("<!-- Generated by sumcell datasheet su_xnx2_1", 0) == 0);
    CHECK(text.find("Do not edit by hand.") < text.find('\n'));
    CHECK(text.find("# su_xnx2_1 Dual-output XOR/XNOR, Drive 1\n") != std::string::npos);
    CHECK(text.find("The schematic `cells/su_xnx2_1.cdl` holds 16 transistors.") != std::string::npos);
    CHECK(text.find("| A | B | X | XN |\n|---|---|---|---|\n| 0 | 0 | 0 | 1 |\n| 0 | 1 | 1 | 0 |") != std::string::npos);
    CHECK(text.find("| A | input |  | 3.645 | 3.514 |") < text.find("| X | output | `(A^B)` | load 1 to 300 |"));
    CHECK(text.find("The cell is 15 sites wide, 7.2 um by 3.78 um or 27.216 um2 (`lef/su_xnx2_1.lef`), within the "
                    "29.0304 um2 of spec row xnx_area (`signoff/sumcell.limits.toml`).") != std::string::npos);
    CHECK(text.find("<img src=\"su_xnx2_1.png\" width=\"160\" alt=\"Layout of su_xnx2_1\">") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0.3389 | A to XN fall, B high | 0.1176 | 24.77 | 331 |") != std::string::npos);
    CHECK(text.find("| slow_1p08V_125C | 0.5277 | A to XN fall, B high | 0.1936 | 19.26 | 1896 |") != std::string::npos);
    CHECK(text.find("<img src=\"su_xnx2_1_delay.svg\"") != std::string::npos);
    CHECK(page_words(text) <= PAGE_WORDS);
}

TEST(page_words_count_fields_with_a_letter_or_digit) {
    CHECK_EQUAL(page_words("| 0 | 1 |\n|---|---|\n"), std::size_t(2));
    CHECK_EQUAL(page_words("`(A^B)` (fF) - 50 %"), std::size_t(3));
    CHECK_EQUAL(page_words(""), std::size_t(0));
}

// The su_xnx2_1 page with a summary padded by one word at a time: the page of PAGE_WORDS words is
// written, and one word more is refused.
TEST(page_word_bound) {
    Scratch scratch("words");
    const std::string notes = scratch.own_notes();
    auto padded = [&](std::size_t count) {
        std::string pad;
        for (std::size_t i = 0; i < count; ++i) pad += " word";
        std::ofstream(scratch.paths.notes) << notes << "summary\t" << pad.substr(1) << "\n";
        return read_datasheet_inputs("su_xnx2_1", scratch.paths);
    };
    const std::size_t base = page_words(page(padded(1))) - 1;
    CHECK(base < PAGE_WORDS);
    CHECK_EQUAL(page_words(page(padded(PAGE_WORDS - base))), PAGE_WORDS);
    CHECK_THROWS(DatasheetError, page(padded(PAGE_WORDS - base + 1)),
                 "holds " + std::to_string(PAGE_WORDS + 1) + " words, more than the " + std::to_string(PAGE_WORDS));
}

TEST(page_missing_or_garbled_inputs_fail) {
    {
        Scratch scratch("no_library");
        scratch.paths.slow = (scratch.folder / "none.lib").string();
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_xnx2_1", scratch.paths), "none.lib: cannot open");
    }
    {
        Scratch scratch("garbled_library");
        const fs::path copy = scratch.folder / "slow.lib";
        fs::copy_file("lib/sumcell_slow_1p08V_125C.lib", copy);
        scratch.edit(copy, "area : 27.216;", "area : 27.2x6;");
        scratch.paths.slow = copy.string();
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_xnx2_1", scratch.paths), "'27.2x6' is not a number");
    }
    {
        Scratch scratch("no_notes");
        scratch.paths.notes = (scratch.folder / "none.notes").string();
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_xnx2_1", scratch.paths), "none.notes: cannot open");
    }
    CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_none_1", DatasheetPaths{}), "su_none_1.notes: cannot open");
}

TEST(page_of_a_three_input_cell) {
    const AdderScratch scratch("page");
    const DatasheetInputs inputs = read_datasheet_inputs("su_add", scratch.paths);
    CHECK(near(inputs.area_limit.max, 50.8032));
    CHECK(near(inputs.width, 20.64));

    const std::string text = page(inputs);
    CHECK(text.find("| A | B | CI | S | CO |") != std::string::npos);
    CHECK(text.find("| 0 | 1 | 1 | 0 | 1 |") != std::string::npos);
    CHECK(text.find("| 1 | 1 | 1 | 1 | 1 |\n\n## 2 Pins") != std::string::npos);
    CHECK(text.find("| CI | input |  | 1 | 1 |") < text.find("| S | output | `((A^B)^CI)` |"));
    CHECK(text.find("The cell is 43 sites wide, 20.64 um by 3.78 um or 78.0192 um2 (`" + scratch.paths.lef +
                    "/su_add.lef`), over the 50.8032 um2 of spec row add_area (`" + scratch.paths.limits + "`).") != std::string::npos);
    CHECK(text.find("width=\"429\"") != std::string::npos);
}

// the outline of 78.0192 um2 against a limit at the same value and one just under it
TEST(page_area_against_its_limit) {
    for (const auto& [limit, word] : {std::pair<std::string, std::string>{"78.0192", "within"}, {"78.0191", "over"}}) {
        AdderScratch scratch("limit_" + word);
        scratch.edit(scratch.folder / "limits.toml", "max    = 50.8032", "max    = " + limit);
        const std::string text = page(read_datasheet_inputs("su_add", scratch.paths));
        CHECK(text.find("um2 (`" + scratch.paths.lef + "/su_add.lef`), " + word + " the " + limit +
                        " um2 of spec row add_area (`" + scratch.paths.limits + "`).") != std::string::npos);
    }
}

TEST(page_of_a_three_input_cell_missing_inputs_fail) {
    {
        AdderScratch scratch("no_lef");
        fs::remove(scratch.folder / "lef" / "su_add.lef");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_add", scratch.paths), "su_add.lef: cannot open");
    }
    {
        AdderScratch scratch("no_limit");
        scratch.edit(scratch.folder / "limits.toml", "\"add_area\"", "\"fa_area\"");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_add", scratch.paths), "no spec row add_area");
    }
    {
        AdderScratch scratch("no_cell");
        scratch.paths.typical = scratch.paths.slow;
        scratch.edit(scratch.paths.slow, "cell (su_add)", "cell (su_other)");
        CHECK_THROWS(DatasheetError, read_datasheet_inputs("su_add", scratch.paths), "no cell su_add");
    }
    {
        AdderScratch scratch("other_outline");
        scratch.edit(scratch.folder / "lef" / "su_add.lef", "SIZE 20.64 BY", "SIZE 20.16 BY");
        CHECK_THROWS(DatasheetError, page(read_datasheet_inputs("su_add", scratch.paths)),
                     "outline of 76.2048 um2 against the Liberty area of 78.0192 um2");
    }
    {
        AdderScratch scratch("part_site");
        scratch.edit(scratch.folder / "lef" / "su_add.lef", "SIZE 20.64 BY", "SIZE 20.6 BY");
        CHECK_THROWS(DatasheetError, page(read_datasheet_inputs("su_add", scratch.paths)),
                     "width 20.6 um is no whole number of sites");
    }
}

// --------------------------------------------------------------------------
// Delay plot
// --------------------------------------------------------------------------

// Values as they stand in lib/sumcell_typ_1p20V_25C.lib, su_xnx2_1, in the row of input slew 0.0966 ns:
// cell_fall of XN from A when B gives 0.338878 ns at 0.0234 pF, and cell_rise of X from A when !B
// gives 1.28229 ns at 0.3 pF, each the greatest of the eight arcs and both edges at its load.
TEST(plot_points_are_the_liberty_values) {
    const LibertyLibrary typical = read_liberty("lib/sumcell_typ_1p20V_25C.lib");
    const LibertyCell& cell = typical.cell("su_xnx2_1");
    const std::vector<double> loads = common_loads(cell);
    CHECK(loads == std::vector<double>({0.001, 0.0122, 0.0234, 0.0648, 0.18, 0.3}));
    const std::vector<LoadPoint> curve = worst_delay_curve(cell, loads, SPECIFY_SLEW);
    CHECK_EQUAL(curve.size(), std::size_t(6));
    CHECK(near(curve[2].load, 0.0234));
    CHECK(near(curve[2].delay, 0.338878));
    CHECK(near(curve[5].delay, 1.28229));

    // The frame is 360 by 190 with the plot from x 56 to 344 and y 150 to 28, 0 to 300 fF and 0 to
    // 3 ns: 23.4 fF at x 56 + 23.4 / 300 * 288 = 78.46 and 0.338878 ns at y 150 - 0.338878 / 3 * 122
    // = 136.22; 300 fF at x 344 and 1.28229 ns at y 97.85.
    const std::string svg = plot(read_datasheet_inputs("su_xnx2_1", DatasheetPaths{}));
    CHECK(svg.find("<circle cx=\"78.46\" cy=\"136.22\" r=\"3.5\" fill=\"#1f5fa8\"/>") != std::string::npos);
    CHECK(svg.find("<circle cx=\"344\" cy=\"97.85\" r=\"3.5\" fill=\"#1f5fa8\"/>") != std::string::npos);
    CHECK(svg.find(">typ_1p20V_25C</text>") < svg.find(">slow_1p08V_125C</text>"));
    CHECK(svg.find(">3</text>") != std::string::npos);
    CHECK(svg.find(">4</text>") == std::string::npos);
}

TEST(common_loads_in_both_orders) {
    LibertyCell cell;
    cell.name = "pair";
    cell.arcs = {point_arc("X", 0.2, 0.1, 0.05, 0.3), point_arc("XN", 0.1, 0.3, 0.2, 0.04)};
    cell.arcs[0].cell_fall.index_2 = {SPECIFY_LOAD, 0.1};
    cell.arcs[1].cell_rise.index_2 = {0.2, SPECIFY_LOAD, 0.1};
    CHECK(common_loads(cell) == std::vector<double>({SPECIFY_LOAD}));
    std::swap(cell.arcs[0], cell.arcs[1]);
    CHECK(common_loads(cell) == std::vector<double>({SPECIFY_LOAD}));
    cell.arcs[0].cell_fall.index_2 = {0.2};
    CHECK_THROWS(LibertyError, common_loads(cell), "no load that every delay table holds");
    cell.arcs.clear();
    CHECK_THROWS(LibertyError, common_loads(cell), "no timing arcs");
}

TEST(axis_steps_and_frame) {
    CHECK(near(nice_step(0.75), 1));
    CHECK(near(nice_step(1), 1));
    CHECK(near(nice_step(1.0001), 2));
    CHECK(near(nice_step(2.0001), 2.5));
    CHECK(near(nice_step(2.5001), 5));
    CHECK(near(nice_step(5.0001), 10));
    CHECK(near(nice_step(60), 100));
    CHECK_THROWS(DatasheetError, nice_step(0), "no axis step");
    CHECK_THROWS(DatasheetError, nice_step(-1), "no axis step");

    const PlotFrame frame = plot_frame(300, 3.048);
    CHECK(near(frame.load_step, 100));
    CHECK(near(frame.load_max, 300));
    CHECK(near(frame.delay_step, 1));
    CHECK(near(frame.delay_max, 4));
    CHECK(near(plot_frame(300, 1.28).delay_max, 1.5));
    CHECK(near(frame.x(0), frame.left));
    CHECK(near(frame.y(0), frame.height - frame.bottom));
    CHECK(near(frame.y(4), frame.top));
}

// --------------------------------------------------------------------------
// Design notes
// --------------------------------------------------------------------------

TEST(design_figures_print_the_fixture_figures) {
    const Scratch scratch("figures");
    const DesignFigures figures = read_design_figures("su_xnx2_1", scratch.paths);
    CHECK_EQUAL(figures.sweep.size(), std::size_t(2));
    CHECK_EQUAL(figures.sweep.front().supply, "0.6");
    CHECK(near(figures.sweep.front().paper_errors, 4));

    const std::string text = notes_part(figures);
    CHECK(text.find("### 5.1 Sizes") < text.find("### 5.2 Delay and Transition"));
    CHECK(text.find("### 5.4 Supply Sweep") < text.find("### 5.5 Kit Comparison"));
    CHECK(text.find("| 0.6 | 4000 | 0.5 | 2 | 2 | 3000 | 0.25 | 0.75 | 4 |") != std::string::npos);
    CHECK(text.find("| 0.6 | 4000") < text.find("| 1.2 | 300 | 2 | 0.6 | 0 | 200 | 0.5 | 0.1 | 0 |"));
    CHECK(text.find("| 1.2 | 300 | 2 | 0.6 | 0 | 200 | 0.5 | 0.1 | 0 |") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 300 | 100 | 120 | 2.5 | 200 | 50 | 50 | 2 |") != std::string::npos);
    CHECK(text.find("level errors for sg13g2_xnor2_1 at typ_1p20V_25C") != std::string::npos);
    CHECK(text.find("highest low level of the core nodes is 1.5 % of VDD (at slow_1p08V_125C)") != std::string::npos);
    CHECK(text.find("lowest high level is 97 % of VDD (at typ_1p20V_25C)") != std::string::npos);
    CHECK(text.find("| EX-NOR | 1.8 | 199.86 | 2.82 | 0.5637 |") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 0.0966 | 0.0234 | A to XN fall, B high | 0.3389 |") != std::string::npos);
    CHECK(text.find("| MPA1, MNA1 | input inverter, A to an | 1120 | 900 |") != std::string::npos);
}

TEST(design_figures_missing_inputs_fail) {
    {
        Scratch scratch("no_log");
        fs::remove(scratch.spec("kit_compare/typ_1p20V_25C/run.log"));
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths), "run.log: cannot open");
    }
    {
        Scratch scratch("no_table");
        fs::remove(scratch.spec("values.csv"));
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths),
                     "values.csv: cannot open; run signoff run");
    }
    {
        Scratch scratch("no_library");
        scratch.paths.typical = (scratch.folder / "none.lib").string();
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths), "none.lib: cannot open");
    }
}

TEST(design_figures_missing_bench_figures_fail) {
    {
        Scratch scratch("no_paper_delay");
        scratch.edit(scratch.spec("xnx_sweep/typ_1p20V_25C_vdd_0.6/run.log"), "paper_delay_ps = 3000\n", "");
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths),
                     "no line 'paper_delay_ps = number'");
    }
    {
        Scratch scratch("no_row");
        scratch.edit(scratch.spec("values.csv"), "xnx_sweep_pdp,typ_1p20V_25C vdd=0.6,2,fJ,layout\n", "");
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths),
                     "no value of row xnx_sweep_pdp at typ_1p20V_25C vdd=0.6");
    }
    {
        Scratch scratch("no_energy");
        scratch.edit(scratch.spec("kit_compare/typ_1p20V_25C/run.log"), "xor_energy_fj = 50\n", "");
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths),
                     "no line 'xor_energy_fj = number'");
    }
    {
        Scratch scratch("garbled_value");
        scratch.edit(scratch.spec("values.csv"), "xnx_kit_energy,typ_1p20V_25C,2,", "xnx_kit_energy,typ_1p20V_25C,two,");
        CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths), "'two' is not a number");
    }
}

TEST(design_figures_refuse_a_log_of_another_run) {
    Scratch scratch("other_run");
    scratch.edit(scratch.spec("kit_compare/typ_1p20V_25C/run.log"), "xnor_delay_ps = 120", "xnor_delay_ps = 150");
    CHECK_THROWS(DatasheetError, read_design_figures("su_xnx2_1", scratch.paths), "ratios other than");
}

TEST(design_figures_need_a_group_for_every_device) {
    Scratch scratch("groups");
    const std::string notes = scratch.own_notes();

    std::ofstream(scratch.paths.notes) << replaced(notes, "MPX MNX MPXN MNXN", "MPX MNX MPXN");
    CHECK_THROWS(DatasheetError, notes_part(read_design_figures("su_xnx2_1", scratch.paths)), "MNXN is in no group");

    std::ofstream(scratch.paths.notes) << replaced(notes, "MPX MNX MPXN MNXN", "MPX MNX MPXN MNXN MT1");
    CHECK_THROWS(DatasheetError, notes_part(read_design_figures("su_xnx2_1", scratch.paths)), "MT1 is in two groups");
}

TEST(design_figures_of_a_three_input_cell) {
    const AdderScratch scratch("figures");
    const DesignFigures figures = read_design_figures("su_add", scratch.paths);
    CHECK(figures.levels_low.empty());

    const std::string text = notes_part(figures);
    CHECK(text.find("At DC") == std::string::npos);
    CHECK(text.find("| Input state | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |") != std::string::npos);
    CHECK(text.find("| A high, B high, CI high | 800 | 800 |") != std::string::npos);
    CHECK(text.find("| Mean | 450 | 450 |") != std::string::npos);
    CHECK(text.find("over 24 |") != std::string::npos);

    CHECK(text.find("drives su_add and the article's adder from sg13g2_buf_1 drivers") != std::string::npos);
    CHECK(text.find("| Article adder delay (ps) |") != std::string::npos);
    CHECK(text.find("| 0.6 | 4000 | 0.5 | 2 | 0 | 3000 | 0.25 | 0.75 | 2 |") != std::string::npos);
    CHECK(text.find("those of the article adder from the paper_* lines") != std::string::npos);
    CHECK(text.find("Table 5") == std::string::npos);
    CHECK(text.find("| 0.6 | 4000 | 11854 | 0.5 | 0.23 | 2 | 2.77 |") != std::string::npos);
    CHECK(text.find("| 0.6 | 4000 | 11854") < text.find("| 1.2 | 300 | 734.69 | 2 | 1.09 | 0.6 | 0.8 |"));
    CHECK(text.find("Table 7 (section 4) gives the figures of the article's adder over supply") != std::string::npos);
    CHECK(text.find("Its other rows lie outside the sweep") != std::string::npos);
    CHECK(text.find("| 1.8 | 374.64 | 2.73 | 1.023 |\n\nRead by its labels.") != std::string::npos);

    CHECK(text.find("on su_add and the kit adder, each") != std::string::npos);
    CHECK(text.find("The kit adder is built of two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1")
          != std::string::npos);
    CHECK(text.find("by that of the kit adder, and the energy ratio") != std::string::npos);
    CHECK(text.find("| Corner | su_add delay (ps) | kit adder delay (ps) | Delay ratio |") != std::string::npos);
    CHECK(text.find("| typ_1p20V_25C | 300 | 150 | 2 | 150 | 100 | 1.5 |") != std::string::npos);
    CHECK(text.find("level errors for the kit adder at slow_1p08V_125C") != std::string::npos);
}

TEST(design_figures_of_a_three_input_cell_missing_inputs_fail) {
    {
        AdderScratch scratch("no_adder_energy");
        scratch.edit(scratch.folder / "signoff" / "spec" / "kit_compare" / "slow_1p08V_125C" / "run.log",
                     "adder_energy_fj = 100\n", "");
        CHECK_THROWS(DatasheetError, read_design_figures("su_add", scratch.paths),
                     "no line 'adder_energy_fj = number'");
    }
    {
        AdderScratch scratch("no_paper_power");
        scratch.edit(scratch.folder / "signoff" / "spec" / "add_sweep" / "typ_1p20V_25C_vdd_1.2" / "run.log",
                     "paper_power_uw = 0.5\n", "paper_power_uw = \n");
        CHECK_THROWS(DatasheetError, read_design_figures("su_add", scratch.paths),
                     "no line 'paper_power_uw = number'");
    }
    {
        AdderScratch scratch("other_run");
        scratch.edit(scratch.folder / "signoff" / "spec" / "kit_compare" / "typ_1p20V_25C" / "run.log",
                     "adder_delay_ps = 150", "adder_delay_ps = 160");
        CHECK_THROWS(DatasheetError, read_design_figures("su_add", scratch.paths), "ratios other than");
    }
}

// --------------------------------------------------------------------------
// Generated part of the design notes
// --------------------------------------------------------------------------

TEST(design_notes_part_is_written_between_its_markers) {
    const Scratch scratch("markers");
    const DesignFigures figures = read_design_figures("su_xnx2_1", scratch.paths);
    const std::string begin = FIGURES_BEGIN, end = FIGURES_END;
    const std::string notes = "# Notes\n\n## 1 Design\n\nText.\n\n## 4 Figures\n\n" + begin + "\nstale figures\n" + end + "\n\nAfter.\n";

    const std::string text = replace_design_figures(notes, figures, "n.md");
    CHECK(text.rfind("# Notes\n\n## 1 Design\n\nText.\n\n## 4 Figures\n\n" + begin + "\n\nThis section", 0) == 0);
    CHECK(text.find("stale figures") == std::string::npos);
    CHECK(text.find("### 4.1 Sizes") != std::string::npos);
    CHECK(text.find("### 5.1") == std::string::npos);
    CHECK(text.size() > end.size() + 9 && text.compare(text.size() - end.size() - 9, std::string::npos, end + "\n\nAfter.\n") == 0);
    CHECK_EQUAL(replace_design_figures(text, figures, "n.md"), text);

    CHECK_THROWS(DatasheetError, replace_design_figures(replaced(notes, begin, "x"), figures, "n.md"), "n.md: no line");
    CHECK_THROWS(DatasheetError, replace_design_figures(replaced(notes, end, "x"), figures, "n.md"),
                 "after the first");
    CHECK_THROWS(DatasheetError, replace_design_figures(notes + begin + "\n", figures, "n.md"), "more than once");
    CHECK_THROWS(DatasheetError, replace_design_figures(notes + end + "\n", figures, "n.md"), "more than once");
    CHECK_THROWS(DatasheetError,
                 replace_design_figures("## 2 Layout\n\n" + end + "\n" + begin + "\n", figures, "n.md"),
                 "after the first");
    CHECK_THROWS(DatasheetError, replace_design_figures(replaced(replaced(notes, "## 4 Figures", "## Figures"), "## 1 Design", "## Design"),
                                        figures, "n.md"),
                 "no numbered section heading");
}
