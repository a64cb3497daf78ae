// ==========================================================================
// char.hpp  characterisation of the cells with ngspice
// ==========================================================================
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "logic.hpp"

namespace sumcell {

struct CharError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --------------------------------------------------------------------------
// Corners and grid
// --------------------------------------------------------------------------

struct Corner {
    std::string name;
    std::string process;  // tt ss ff sf fs
    double vdd  = 0;      // V
    double temp = 0;      // C
};

// the [[corner]] tables of a limits file; a corner without name, process, vdd or temp throws
std::vector<Corner> read_corners(const std::string& path);
std::vector<Corner> parse_corners(const std::string& text, const std::string& source);

// input slews in ns (20 % to 80 %) and loads in pF, the kit's range in five points each
struct Grid {
    std::vector<double> slews;
    std::vector<double> loads;
};
Grid base_grid();

// the base point whose delays go into Verilog specify
constexpr double SPECIFY_SLEW = 0.0966;
constexpr double SPECIFY_LOAD = 0.0234;

// --------------------------------------------------------------------------
// Waveforms and measurements
// --------------------------------------------------------------------------

// ngspice wrdata with a single time scale: time then one column a vector, every row complete
struct Waveform {
    std::vector<double> time;
    std::vector<std::vector<double>> columns;
};
Waveform parse_waveform(const std::string& text, const std::string& source, std::size_t columns);
Waveform read_waveform(const std::string& path, std::size_t columns);

// first time in [from, to] at which values pass level in the given sense, interpolated linearly
// between samples; throws CharError when no crossing lies in the window
double crossing(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                double from, double to);

// trapezoidal integral of values over the whole waveform
double integral(const std::vector<double>& time, const std::vector<double>& values);

// the side state whose delay is greatest; the first of equal ones; throws for an empty list
std::size_t slowest(const std::vector<double>& delays);

// --------------------------------------------------------------------------
// Results
// --------------------------------------------------------------------------

struct Table {
    std::vector<double> index_1;               // input slew, ns
    std::vector<double> index_2;               // output load, pF
    std::vector<std::vector<double>> values;   // [slew][load]
    double at(double slew, double load) const; // exact grid point; throws when it is none
};

// one output's tables under one arc: delays and transitions in ns, internal energies in pJ
struct ArcTables {
    Arc arc;
    Table cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power;
};

struct Leakage {
    Assignment state;
    double power = 0;  // W
};

// A latch's views. Constraint tables hold the enable's slew in index_1 and the data's in index_2 (ns),
// the pulse-width table one column. The three-state arcs start at the opposite rail (enable) or end when
// the driver's current has fallen to a tenth (disable, the same along the load axis).
struct LatchTables {
    LatchGroup group;
    ArcTables enable_edge;
    ArcTables output_enable;
    ArcTables output_disable;
    Table setup_rise, setup_fall, hold_rise, hold_fall;
    Table pulse_width;
    std::pair<double, double> output_capacitance;  // pF, driver off, output rising and falling
};

struct CellResult {
    std::string cell;
    Corner corner;
    double area = 0;                                         // um2
    std::vector<std::string> ports;                          // signal pins in schematic order
    CellFunction function;
    std::vector<ArcTables> arcs;
    std::map<std::string, std::pair<double, double>> capacitance;  // pin: rise, fall in pF
    std::vector<Leakage> leakage;
    std::vector<LatchTables> latches;                        // none, or one
    int transients = 0;
};

// Leakage from lines "leakage K I_VDD I_INPUT..." of a log, one for each state K of input_states: the
// power of every source, inputs included. A missing state, a state twice or a garbled line throws.
std::vector<Leakage> parse_leakage(const std::string& text, const std::string& source,
                                   const std::vector<Assignment>& states, const std::vector<std::string>& inputs,
                                   double vdd);

// --------------------------------------------------------------------------
// Decks
// --------------------------------------------------------------------------

std::string spice_number(double value);
std::string deck_models(const Corner& corner, const std::string& netlist, const std::string& pdk_root);
std::string deck_spiceinit(const std::string& pdk_root);
std::string deck_options(double abstol);

// --------------------------------------------------------------------------
// Runs
// --------------------------------------------------------------------------

// runs ngspice on deck inside folder and returns its exit status
using Runner = std::function<int(const std::string& folder, const std::string& deck)>;
int run_ngspice(const std::string& folder, const std::string& deck);

struct CellSource {
    std::string name;
    std::string netlist;                    // extracted subcircuit, absolute path
    std::vector<std::string> ports;         // the subcircuit's port order
    std::vector<std::string> signal_ports;  // schematic order without supplies
    CellFunction function;
    double area = 0;
};

struct CharOptions {
    std::string pdk_root = "/opt/pdk";
    std::string run_folder = "build/char";  // one folder a job below it
    int workers = 1;
    int retries = 3;                        // window doublings of a point that has not settled
    int added_points = 2;                   // at most, in each of slew and load
    Runner runner = run_ngspice;
};

// every corner of every cell; throws CharError naming the job at the first failure, after the pool stops
std::vector<CellResult> characterise(const std::vector<CellSource>& cells, const std::vector<Corner>& corners,
                                     const CharOptions& options);

// cores that this process may run on
int available_cores();

}  // namespace sumcell
