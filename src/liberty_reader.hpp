// ==========================================================================
// liberty_reader.hpp  model of a Liberty library as sumcell char writes it
// ==========================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "char.hpp"

namespace sumcell {

struct LibertyError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// --------------------------------------------------------------------------
// Model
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
    const LibertyPin& pin(const std::string& name) const;  // throws naming the cell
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
// and a timing group without its internal_power group throw LibertyError with file:line.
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

// "B low", "A high, CI low" from a Liberty when
std::string describe_when(const std::string& when);

// "A to XN fall, B high" for the output edge of an arc
std::string describe_edge(const LibertyArc& arc, bool rising);

// the loads, in rising order, that the cell_rise and cell_fall tables of every arc hold. A cell without
// arcs or without a load common to all its tables throws.
std::vector<double> common_loads(const LibertyCell& cell);

// the worst delay of worst_delay at each load, for one input slew of the grid
struct LoadPoint {
    double load = 0;   // pF
    double delay = 0;  // ns
};
std::vector<LoadPoint> worst_delay_curve(const LibertyCell& cell, const std::vector<double>& loads, double slew);

}  // namespace sumcell
