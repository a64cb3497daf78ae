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
    std::string direction;             // input, output or inout
    std::string function;              // outputs and inout pins
    std::string three_state;           // inout pins, the condition that floats the pin
    std::string complementary_pin;     // inputs that carry the inverse of another input
    bool clock = false;
    double capacitance = 0;            // pF, inputs, and inout pins with the driver off
    double min_capacitance = 0;        // pF, outputs and inout pins; 0 where an inout pin gives none
    double max_capacitance = 0;
};

// one timing group of an output or inout pin with the internal_power group of the same related pin and
// when; a three_state_disable group carries no energy, which the enable group of its pin holds
struct LibertyArc {
    std::string pin;
    std::string related_pin;
    std::string when;
    std::string type = "combinational";   // combinational, rising_edge, three_state_enable or _disable
    std::string sense = "positive_unate";
    bool positive = true;
    Table cell_rise, cell_fall, rise_transition, fall_transition;  // ns
    Table rise_power, fall_power;                                  // pJ
};

// a setup_falling, hold_falling or min_pulse_width check of an input pin; the rise and fall tables of
// a setup or hold check hold the related pin's slew in index_1 and the pin's own slew in index_2, and a
// pulse width has a rise table of one index (values[slew][0]) and no fall table
struct LibertyConstraint {
    std::string pin;
    std::string related_pin;
    std::string type;
    Table rise, fall;  // ns
};

// latch (IQ, IQN) group
struct LibertyLatch {
    std::string state, inverse;
    std::string enable;
    std::string data_in;
};

struct LibertyCell {
    std::string name;
    double area = 0;                                        // um2
    double leakage_mean = 0;                                // pW, cell_leakage_power
    std::vector<std::pair<std::string, double>> leakage;    // when, pW
    std::vector<LibertyPin> pins;
    std::vector<LibertyArc> arcs;
    std::vector<LibertyConstraint> constraints;
    std::vector<LibertyLatch> latches;                      // none, or one
    const LibertyPin& pin(const std::string& name) const;  // throws naming the cell
    bool latch() const { return !latches.empty(); }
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
// or whose index does not rise, a timing type or sense that is not read, a timing group without its
// internal_power group, and a three-state condition, complementary pin or latch group that names no
// input pin throw LibertyError with file:line.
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

// the greatest delay over every combinational arc and output edge at one grid point, the first of equal
// ones
ArcEdge worst_delay(const LibertyCell& cell, double slew, double load);

// the greatest output transition over every combinational arc and output edge at one grid point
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

// the loads, in rising order, that the cell_rise and cell_fall tables of every combinational arc hold. A
// cell without such arcs or without a load common to all their tables throws.
std::vector<double> common_loads(const LibertyCell& cell);

// the worst delay of worst_delay at each load, for one input slew of the grid
struct LoadPoint {
    double load = 0;   // pF
    double delay = 0;  // ns
};
std::vector<LoadPoint> worst_delay_curve(const LibertyCell& cell, const std::vector<double>& loads, double slew);

// --------------------------------------------------------------------------
// Latch cells
// --------------------------------------------------------------------------

// The value at a point inside the indices, linear between neighbouring entries in each index and
// exact at an entry. A point outside an index throws. The second form reads a table of one index.
double lookup(const Table& table, double slew, double load);
double lookup(const Table& table, double slew);

// the slower output edge of one arc at one point, the rising one of equal delays
struct OutputEdge {
    bool rising = true;
    double delay = 0;       // ns
    double transition = 0;  // ns
};
OutputEdge slower_edge(const LibertyArc& arc, double slew, double load);

// the greater of a setup or hold check's rise and fall tables at their least slews, the rising one of
// equal values
struct ConstraintEdge {
    bool rising = true;  // edge of the checked pin
    double value = 0;    // ns
};
ConstraintEdge worst_constraint(const LibertyConstraint& constraint);

// the loads, in rising order, that both delay tables of an arc hold; none throws
std::vector<double> arc_loads(const LibertyArc& arc);

// the pins, arcs and checks of a latch with a three-state output. A cell that lacks the latch group,
// the inout pin that the latch drives, a three-state condition of one input or any of the arcs and
// checks below throws, as does a group given twice.
struct LatchView {
    std::string output, data, enable, complement, output_enable;
    bool driven_high = true;                  // the output is driven while the output enable is high
    const LibertyArc* data_arc = nullptr;     // combinational, data to output while the enable is high
    const LibertyArc* enable_arc = nullptr;   // rising_edge of the enable
    const LibertyArc* drive_arc = nullptr;    // three_state_enable
    const LibertyArc* float_arc = nullptr;    // three_state_disable
    const LibertyConstraint* setup = nullptr; // setup_falling of the data to the enable
    const LibertyConstraint* hold = nullptr;  // hold_falling
    const LibertyConstraint* pulse = nullptr; // min_pulse_width of the enable
};
LatchView latch_view(const LibertyCell& cell);

// internal energy of an input edge that moves the output: the data while the enable is high, the
// enable rising and the output enable rising, each with the output rising and falling
struct OutputEvent {
    std::string input;
    bool input_rising = true;
    bool output_rising = true;
    double energy = 0;  // pJ
};
std::vector<OutputEvent> latch_events(const LibertyCell& cell, double slew, double load);

}  // namespace sumcell
