// ==========================================================================
// datasheet.hpp  cell datasheet from Liberty, schematic and bench results
// ==========================================================================
#pragma once

#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cdl.hpp"
#include "char.hpp"

namespace sumcell {

struct DatasheetError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --------------------------------------------------------------------------
// Liberty as sumcell char writes it
// --------------------------------------------------------------------------

struct LibertyPin {
    std::string name;
    std::string direction;             // input or output
    std::string function;              // outputs only
    double capacitance = 0;            // pF, inputs only
    double min_capacitance = 0;        // pF, outputs only
    double max_capacitance = 0;
};

// one timing group of an output pin with the internal_power group of the same related pin and when
struct LibertyArc {
    std::string pin;
    std::string related_pin;
    std::string when;
    bool positive = true;
    Table cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    Table rise_power, fall_power;                                  // pJ
};

struct LibertyCell {
    std::string name;
    double area = 0;                                        // um2
    double leakage_mean = 0;                                // pW, cell_leakage_power
    std::vector<std::pair<std::string, double>> leakage;    // when, pW
    std::vector<LibertyPin> pins;
    std::vector<LibertyArc> arcs;
};

struct LibertyLibrary {
    std::string name;
    double voltage = 0;               // V
    double temperature = 0;           // C
    double delay_pct = 0;             // input and output threshold of every delay
    double slew_low_pct = 0;          // transition thresholds
    double slew_high_pct = 0;
    std::vector<double> slews;        // ns, index_1 of delay_template
    std::vector<double> loads;        // pF, index_2 of delay_template
    std::vector<LibertyCell> cells;
    const LibertyCell& cell(const std::string& name) const;  // throws naming the library
};

// Units other than 1ns, 1pf, 1pW and 1V, a garbled value, a table whose size differs from its indices
// and a timing group without its internal_power group throw DatasheetError with file:line.
LibertyLibrary read_liberty(const std::string& path);
LibertyLibrary parse_liberty(const std::string& text, const std::string& source);

// --------------------------------------------------------------------------
// Selections
// --------------------------------------------------------------------------

struct ArcEdge {
    std::size_t arc = 0;
    bool rising = true;     // output edge
    double delay = 0;       // ns
    double transition = 0;  // ns
};

// the greatest delay over every arc and output edge at one grid point, the first of equal ones
ArcEdge worst_delay(const LibertyCell& cell, double slew, double load);

// the greatest output transition over every arc and output edge at one grid point
ArcEdge greatest_transition(const LibertyCell& cell, double slew, double load);

// internal energy of one input edge under one side state, summed over the outputs that switch
struct InputEvent {
    std::string input;
    std::string when;
    bool rising = true;     // input edge
    double energy = 0;      // pJ
};
std::vector<InputEvent> input_events(const LibertyCell& cell, double slew, double load);

// the event of greatest energy, the first of equal ones. An empty list throws.
std::size_t greatest_energy(const std::vector<InputEvent>& events);

// the greatest and the least of named values, the first of equal ones. An empty list throws.
std::size_t greatest_value(const std::vector<std::pair<std::string, double>>& values);
std::size_t least_value(const std::vector<std::pair<std::string, double>>& values);

// the greatest of the named figures. A name without a figure throws.
double slower_kit_delay(const std::map<std::string, double>& raw, const std::vector<std::string>& names);

// "B low", "A high, CI low" from a Liberty when
std::string describe_when(const std::string& when);

// --------------------------------------------------------------------------
// Bench results of a signoff run
// --------------------------------------------------------------------------

// a row of spec/values.csv
struct SpecValue {
    std::string row;
    std::string where;   // corner, or corner and " vdd=" supply
    double value = 0;
    std::string unit;
};

std::vector<SpecValue> parse_spec_values(const std::string& text, const std::string& source);

// the value of row at where. A missing or doubled one throws.
double spec_value(const std::vector<SpecValue>& values, const std::string& row, const std::string& where,
                  const std::string& source);

// the points of a row, in file order. A row without values throws.
std::vector<std::string> spec_points(const std::vector<SpecValue>& values, const std::string& row,
                                     const std::string& source);

// supply of a point "typ_1p20V_25C vdd=0.6" as written. A point without one throws.
std::string point_supply(const std::string& where);

// folder of a point below spec/BENCH as signoff names it (typ_1p20V_25C_vdd_0.6)
std::string point_folder(const std::string& where);

// "name = value" lines that a bench's .control block echoes. Each name must appear exactly once.
std::map<std::string, double> parse_bench_log(const std::string& text, const std::string& source,
                                              const std::vector<std::string>& names);

// --------------------------------------------------------------------------
// Hand-written notes
// --------------------------------------------------------------------------

struct DeviceGroup {
    std::vector<std::string> devices;
    std::string role;
};

// one row of the article's Table 5 or Table 7, figures kept as written
struct ArticleFigure {
    std::string output;     // Table 5 only
    std::string supply_v;
    std::string delay_ps;
    std::string power_uw;
    std::string pdp_fj;
};

// the article's circuit as the sweep bench builds it from kit devices
struct ArticleCircuit {
    std::string label;       // heads its columns of the sweep table
    std::string short_name;  // "core"
    std::string name;        // "the article's eight-transistor core"
    std::string note;        // its sizes and drivers
};

// one kit cell, or a circuit of several kit cells measured as one
struct KitEntry {
    std::string prefix;              // of its figures in the kit log
    std::string name;                // the kit cell, or the name of the circuit
    std::vector<std::string> cells;  // the cells of a circuit, empty for a single kit cell
};

// spec rows and log figures of the cell's benches
struct CellBenches {
    std::string level_low, level_high;                           // empty without a levels record
    std::string sweep_bench, sweep_delay, sweep_power, sweep_pdp, sweep_function;
    std::vector<std::string> sweep_log;
    std::string kit_bench, kit_delay, kit_energy;
    std::string own;                                             // prefix of the cell's figures in the kit log
    std::vector<KitEntry> kit_entries;                           // in the order of the notes
    std::string area_row;                                        // spec row of the area limit, or empty
};

struct DatasheetNotes {
    std::string title;
    CellBenches benches;
    std::string design;
    std::vector<DeviceGroup> groups;
    std::string reasoning;
    std::string article_load_ff;
    ArticleCircuit reference;
    std::vector<ArticleFigure> article;        // Table 5, the gate at one supply
    std::string article_note;
    std::vector<ArticleFigure> article_sweep;  // Table 7, the circuit over supply
    std::string article_sweep_note;
};

// Tab-separated records with '#' comments. Text records of one kind are joined, and kit_cell and
// kit_circuit records are listed in order. The levels and area records may be left out, and at least
// one of Table 5 and Table 7 must be given, each with its note. A missing kind, an unknown kind, a
// wrong field count, a figure that is no number, a supply given twice in Table 7 or an article row
// whose PDP is not its delay times its power within the rounding of the written figures throws.
DatasheetNotes read_notes(const std::string& path);
DatasheetNotes parse_notes(const std::string& text, const std::string& source);

// the limit (max) and about text of a [[spec]] row of a limits file. A missing row or max throws.
struct SpecLimit {
    std::string row;
    double max = 0;
    std::string about;
};
SpecLimit parse_spec_limit(const std::string& text, const std::string& source, const std::string& row);

// width and height in um of a LEF macro's SIZE. A missing macro or SIZE throws.
std::pair<double, double> parse_lef_size(const std::string& text, const std::string& source, const std::string& cell);

// --------------------------------------------------------------------------
// Datasheet
// --------------------------------------------------------------------------

struct DatasheetPaths {
    std::string typical = "lib/sumcell_typ_1p20V_25C.lib";
    std::string slow    = "lib/sumcell_slow_1p08V_125C.lib";
    std::string cells   = "cells";
    std::string signoff = "build/signoff/sumcell";
    std::string lef     = "lef";
    std::string limits  = "signoff/sumcell.limits.toml";
    std::string notes;  // doc/datasheets/CELL.notes unless given
};

struct SweepPoint {
    std::string where;
    std::string supply;
    double delay_ps = 0, power_uw = 0, pdp_fj = 0, errors = 0;
    double paper_delay_ps = 0, paper_power_uw = 0, paper_pdp_fj = 0, paper_errors = 0;
};

struct KitPoint {
    std::string where;
    double delay_ratio = 0, energy_ratio = 0;
    std::map<std::string, double> raw;  // the kit_compare log figures
};

struct DatasheetInputs {
    std::string cell;
    DatasheetPaths paths;
    LibertyLibrary typical, slow;
    Subckt schematic;
    std::vector<std::pair<std::string, double>> levels_low, levels_high;  // where, % of VDD
    std::vector<SweepPoint> sweep;
    std::vector<KitPoint> kit;
    SpecLimit area_limit;           // read when the notes name an area row
    double width = 0, height = 0;   // um, LEF SIZE, read with the area limit
    DatasheetNotes notes;
};

// every input of the datasheet. A missing file, row, point or figure throws.
DatasheetInputs read_datasheet_inputs(const std::string& cell, const DatasheetPaths& paths);

void write_datasheet(std::ostream& out, const DatasheetInputs& inputs);

}  // namespace sumcell
