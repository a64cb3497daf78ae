// ==========================================================================
// design_notes.hpp  sizes and bench figures of a cell's design notes
// ==========================================================================
#pragma once

#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cdl.hpp"
#include "liberty_reader.hpp"

namespace sumcell {

struct DatasheetError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the whole file; one that cannot be opened throws with the hint
std::string read_input(const std::string& path, const std::string& hint);

// a whole field that is one number; anything else throws naming where
double input_number(const std::string& text, const std::string& where);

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

// the greatest and the least of named values, the first of equal ones. An empty list throws.
std::size_t greatest_value(const std::vector<std::pair<std::string, double>>& values);
std::size_t least_value(const std::vector<std::pair<std::string, double>>& values);

// the greatest of the named figures. A name without a figure throws.
double slower_kit_delay(const std::map<std::string, double>& raw, const std::vector<std::string>& names);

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

// A kit comparison read from the bench log alone, at each corner of the Liberty files. The log gives
// own_ and kit_ figures errors, delay_ps, energy_fj and leak_pw, and own_ figures delay_ratio,
// energy_ratio and leak_ratio.
struct KitLog {
    std::string bench;
    std::string own;       // prefix of the cell's figures
    std::string kit;       // prefix of the kit cell's figures
    std::string kit_cell;
};

// a bench that reads the stored bit at each corner and logs the flips and the disturb of the storage node
struct ReadBench {
    std::string bench;
    std::string flips;    // figure name, a count
    std::string disturb;  // figure name, % of VDD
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
    KitLog kit_log;                                              // latch cells, in place of the rows above
    ReadBench read;                                              // latch cells
};

struct DatasheetNotes {
    std::string title;
    std::string summary;                       // the datasheet's opening paragraph
    CellBenches benches;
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
// one of Table 5 and Table 7 must be given, each with its note. The notes of a latch cell give
// kit_log and read_bench records instead of the bench and article records. A missing kind, an unknown
// kind, a kind of the other set, a wrong field count, a figure that is no number, a supply given
// twice in Table 7 or an article row whose PDP is not its delay times its power within the rounding
// of the written figures throws.
DatasheetNotes read_notes(const std::string& path);
DatasheetNotes parse_notes(const std::string& text, const std::string& source);

// --------------------------------------------------------------------------
// Inputs
// --------------------------------------------------------------------------

struct DatasheetPaths {
    std::string typical = "lib/sumcell_typ_1p20V_25C.lib";
    std::string slow    = "lib/sumcell_slow_1p08V_125C.lib";
    std::string cells   = "cells";
    std::string signoff = "build/signoff/sumcell";
    std::string lef     = "lef";
    std::string limits  = "signoff/sumcell.limits.toml";
    std::string notes;  // doc/datasheets/CELL.notes unless given
    std::string design; // design notes, doc/CELL.md unless given
};

// both corners of one cell, checked to describe the same cell
struct CellViews {
    std::string cell;
    DatasheetPaths paths;
    LibertyLibrary typical, slow;
    Subckt schematic;
    DatasheetNotes notes;
};

// the Liberty files, the schematic and the notes. A missing file or cell, corners that differ in area,
// pins, latch groups, leakage states or table indices, or notes of the other kind of cell throw.
CellViews read_cell_views(const std::string& cell, const DatasheetPaths& paths);

// the library name without its prefix, typ_1p20V_25C
std::string corner_of(const LibertyLibrary& library);

// "1.2 V, 25 C"
std::string corner_conditions(const LibertyLibrary& library);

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

struct LatchKitPoint {
    std::string corner;
    std::map<std::string, double> raw;  // the log figures of the cell and its kit cell
};

struct ReadPoint {
    std::string corner;
    double flips = 0, disturb_pct = 0;
};

struct DesignFigures {
    CellViews views;
    std::vector<std::pair<std::string, double>> levels_low, levels_high;  // where, % of VDD
    std::vector<SweepPoint> sweep;
    std::vector<KitPoint> kit;
    std::vector<LatchKitPoint> latch_kit;  // latch cells; empty where the log holds none of its figures
    std::vector<ReadPoint> read;           // latch cells; empty where the read bench has not run
    std::vector<std::string> missing;      // benches of a latch cell that gave no figures, for the log
};

// every input of the generated part. A missing file, row, point or figure throws. For a latch cell a
// kit log without any figure of the cell at every corner, or a read bench without a folder, is
// listed in missing and named as such in the part; figures at some corners only, a missing figure
// or a ratio that its figures do not give throw.
DesignFigures read_design_figures(const std::string& cell, const DatasheetPaths& paths);

// --------------------------------------------------------------------------
// Generated part of the design notes
// --------------------------------------------------------------------------

// The part stands between these two lines of the design notes, under a numbered section heading
// ("## 5 Figures") whose number its subsections take.
extern const char* const FIGURES_BEGIN;
extern const char* const FIGURES_END;

void write_design_figures(std::ostream& out, const DesignFigures& figures, const std::string& section);

// the design notes with the part between the markers written anew. Missing or repeated markers, or
// no numbered section heading above the first, throw.
std::string replace_design_figures(const std::string& notes, const DesignFigures& figures, const std::string& source);

}  // namespace sumcell
