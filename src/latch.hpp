// ==========================================================================
// latch.hpp  characterisation of latch cells with a three-state output
// ==========================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "char.hpp"

namespace sumcell {

// --------------------------------------------------------------------------
// Tasks
// --------------------------------------------------------------------------

enum class LatchTask { leakage, enable_edge, output_enable, output_disable, setup, hold, pulse_width };

std::vector<LatchTask> latch_tasks();
std::string latch_task_name(LatchTask task);

// constraint slews in ns, for both the enable and the data
std::vector<double> constraint_slews();

// the part of a latch's views that one task finds; charges in C, for the pins' capacitance
struct LatchPart {
    ArcTables arc;
    Table rise, fall;
    std::map<std::string, std::vector<double>> rise_charge, fall_charge;
    std::vector<double> output_charge;  // output pin with the driver off, rising and falling swings
    std::vector<Leakage> leakage;
    int transients = 0;
};

struct LatchJob {
    const CellSource* cell = nullptr;
    const Corner* corner = nullptr;
    const CharOptions* options = nullptr;
    LatchTask task = LatchTask::leakage;
    std::string folder;
    std::string name;
};

LatchPart run_latch_task(const LatchJob& job);

// the cell's latch views from the parts of every task, in the order of latch_tasks()
LatchTables merge_latch_parts(const LatchGroup& group, const std::vector<LatchPart>& parts);

// --------------------------------------------------------------------------
// Searches and states
// --------------------------------------------------------------------------

// One bisection of a constraint: the cell fails at failing and works at working, in either order.
// A bracket whose ends do not behave so throws; each tried value replaces the end that it matches.
struct Bracket {
    double failing = 0;
    double working = 0;

    void check_ends(bool works_at_working, bool works_at_failing) const;
    bool open(double resolution) const;  // wider than resolution, which must be positive
    double middle() const;
    void record(double at, bool works);
};

// an input's edge, at 50 % of the supply
struct InputRamp {
    double time = 0;  // s
    bool high = false;
    double slew = 0.0966;  // ns, 20 % to 80 %
};

// PWL points of an input from its start level through straight ramps; a pulse narrower than its
// ramps peaks where the two lines cross. A ramp that starts at or before zero, comes before the last
// one or repeats the level throws.
std::vector<std::pair<double, double>> ramp_points(bool start_high, const std::vector<InputRamp>& ramps,
                                                   double vdd);

// no sample from the given time on lies further than band from rail; throws with no such sample
bool stays_near(const std::vector<double>& time, const std::vector<double>& values, double rail, double band,
                double from);

// a delay within 1 % (at least 1 ps) of the reference; NaN, no crossing, is not
bool within_push_out(double taken, double reference);

// the leakage states of a latch: every input with the complement opposite the enable, and the stored
// bit, which equals the data while the enable is high
struct LatchState {
    Assignment inputs;  // without the complement
    bool stored = false;
};
std::vector<LatchState> latch_states(const LatchGroup& group);

// Liberty "when" of a state: the output stands for the stored bit while it is driven; states that
// differ only in a hidden stored bit share one when, and their mean
std::vector<Leakage> latch_leakage(const LatchGroup& group, const std::vector<LatchState>& states,
                                   const std::vector<double>& powers);

}  // namespace sumcell
