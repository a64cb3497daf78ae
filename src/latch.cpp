// ==========================================================================
// latch.cpp  characterisation of latch cells with a three-state output
// ==========================================================================
#include "latch.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "text.hpp"

namespace fs = std::filesystem;

namespace sumcell {

namespace {

// stimulus times, bands and search limits
constexpr double FIRST_EDGE      = 0.3e-9;   // s
constexpr double SECOND_EDGE     = 0.8e-9;   // s
constexpr double EDGE_BASE       = 1.5e-9;   // s, the main edge's 50 % point with an instant ramp
constexpr double PULL_RELEASE    = 40e-12;   // s before the enable's ramp starts
constexpr double PULL_CONDUCTANCE = 1e-3;    // S
constexpr double SETTLED_BAND    = 0.02;     // of vdd
constexpr double GLITCH_BAND     = 0.10;     // of vdd
constexpr double PUSH_OUT        = 0.01;     // of the reference delay
constexpr double PUSH_OUT_FLOOR  = 1e-12;    // s
constexpr double DRIVER_OFF      = 0.10;     // of the driver's current
constexpr double RESOLUTION      = 1e-12;    // s
constexpr double CONSTRAINT_LOAD = 0.001;    // pF
constexpr double CONSTRAINT_SPAN = 0.6e-9;   // s, the search's ends beside the enable's edge, beyond the ramps
constexpr double LEAST_STEP      = 2e-12;    // s
constexpr int    STEPS_A_RUN     = 400;
constexpr int    RETRIES         = 3;

double ramp(double slew_ns) { return slew_ns * 1e-9 / 0.6; }

// the main edge starts after the edges that prepare the state, however slow it is
double main_edge(double slew_ns) { return EDGE_BASE + ramp(slew_ns) / 2; }

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw CharError(path.string() + ": cannot write");
}

// --------------------------------------------------------------------------
// Runs
// --------------------------------------------------------------------------

using Ramp = InputRamp;

// one transient: inputs from their start levels through their ramps, the output loaded, and pulled
// to a rail until pull_off or held at a rail throughout
struct Run {
    std::map<std::string, bool> start;
    std::map<std::string, std::vector<Ramp>> ramps;
    double load = CONSTRAINT_LOAD;  // pF
    int pull = -1;
    double pull_off = 0;
    int hold = -1;
    double length = 0;
};

class Bench {
public:
    explicit Bench(const LatchJob& job) : job_(job), group_(job.cell->function.latches.at(0)) {
        fs::create_directories(job_.folder);
        write_text(fs::path(job_.folder) / ".spiceinit", deck_spiceinit(job_.options->pdk_root));
    }

    double vdd() const { return job_.corner->vdd; }
    const LatchGroup& group() const { return group_; }
    int transients = 0;

    // column of each signal in the waveforms
    std::size_t voltage(const std::string& pin) const { return index(pin); }
    std::size_t current(const std::string& pin) const { return inputs().size() + index(pin); }
    std::size_t supply() const { return 2 * inputs().size() + 1; }
    std::size_t held() const { return 2 * inputs().size() + 2; }

    // the runs of one deck; every run holds the output (hold >= 0) or none does
    std::vector<Waveform> simulate(const std::vector<Run>& runs) {
        const bool holding = !runs.empty() && runs.front().hold >= 0;
        const std::string stage = "stage" + std::to_string(stage_++);
        const std::string output = lower(group_.output);
        std::ostringstream deck;
        deck << "* " << job_.name << " " << stage << "\n"
             << deck_models(*job_.corner, job_.cell->netlist, job_.options->pdk_root) << "xdut";
        for (const std::string& port : job_.cell->ports) deck << " " << lower(port);
        deck << " " << job_.cell->name << "\n"
             << "vvdd vdd 0 " << spice_number(vdd()) << "\n"
             << "vvss vss 0 0\n";
        for (const std::string& pin : inputs()) deck << "v" << lower(pin) << " " << lower(pin) << " 0 pwl(0 0 1000 0)\n";
        deck << "cload " << output << " 0 1f\n";
        if (holding) {
            deck << "vhold " << output << " 0 pwl(0 0 1000 0)\n";
        } else {
            deck << "vpull0 pull0 0 pwl(0 0 1000 0)\nvpull1 pull1 0 pwl(0 0 1000 0)\n"
                 << "bpull " << output << " 0 i=v(pull0)*v(" << output << ")+v(pull1)*(v(" << output << ")-"
                 << spice_number(vdd()) << ")\n";
        }
        deck << deck_options(vdd() * 1e-9) << ".control\nset wr_singlescale\n";
        const std::string columns = column_list(holding);
        deck << "save " << columns << "\n";
        for (std::size_t r = 0; r < runs.size(); ++r) {
            const Run& run = runs[r];
            if ((run.hold >= 0) != holding) throw CharError(job_.name + ": runs of one deck differ in holding");
            for (const std::string& pin : inputs())
                deck << "alter @v" << lower(pin) << "[pwl] = [ " << pwl(run, pin) << " ]\n";
            deck << "alter cload = " << spice_number(run.load * 1e-12) << "\n";
            if (holding) {
                deck << "alter @vhold[pwl] = [ " << pwl(run, group_.output) << " ]\n";
            } else {
                for (const int rail : {0, 1}) {
                    if (run.pull != rail) {
                        deck << "alter @vpull" << rail << "[pwl] = [ 0 0 1000 0 ]\n";
                        continue;
                    }
                    deck << "alter @vpull" << rail << "[pwl] = [ 0 " << spice_number(PULL_CONDUCTANCE) << " "
                         << spice_number(run.pull_off) << " " << spice_number(PULL_CONDUCTANCE) << " "
                         << spice_number(run.pull_off + 10e-12) << " 0 1000 0 ]\n";
                }
            }
            const double step = std::max(LEAST_STEP, run.length / STEPS_A_RUN);
            deck << "tran " << spice_number(step) << " " << spice_number(run.length) << " 0 " << spice_number(step)
                 << "\nwrdata " << stage << "." << r << ".txt " << columns << "\ndestroy all\n";
        }
        deck << "quit\n.endc\n.end\n";
        const std::string name = stage + ".sp";
        write_text(fs::path(job_.folder) / name, deck.str());
        const int status = job_.options->runner(job_.folder, name);
        if (status != 0)
            throw CharError(job_.name + ": ngspice failed on " + name + " (status " + std::to_string(status) +
                            "), see " + job_.folder + "/" + name + ".log");
        std::vector<Waveform> waves;
        const std::size_t count = 2 * inputs().size() + 2 + (holding ? 1 : 0);
        for (std::size_t r = 0; r < runs.size(); ++r) {
            waves.push_back(read_waveform(job_.folder + "/" + stage + "." + std::to_string(r) + ".txt", count));
            ++transients;
        }
        return waves;
    }

    const std::vector<std::string>& inputs() const { return job_.cell->function.inputs; }

private:
    const LatchJob& job_;
    const LatchGroup& group_;
    int stage_ = 0;

    std::size_t index(const std::string& pin) const {
        if (pin == group_.output) return 0;
        const auto found = std::find(inputs().begin(), inputs().end(), pin);
        if (found == inputs().end()) throw CharError(job_.name + ": no pin " + pin);
        return 1 + static_cast<std::size_t>(found - inputs().begin());
    }

    std::string column_list(bool holding) const {
        std::string text = "v(" + lower(group_.output) + ")";
        for (const std::string& pin : inputs()) text += " v(" + lower(pin) + ")";
        for (const std::string& pin : inputs()) text += " i(v" + lower(pin) + ")";
        text += " i(vvdd)";
        if (holding) text += " i(vhold)";
        return text;
    }

    // the complement follows the enable's ramps, inverted
    std::string pwl(const Run& run, const std::string& pin) const {
        const bool complement = pin == group_.complement;
        const std::string& source = complement ? group_.enable : pin;
        const auto start = run.start.find(source);
        if (pin != group_.output && start == run.start.end())
            throw CharError(job_.name + ": run without a start level of " + source);
        const bool level = pin == group_.output ? run.hold == 1 : start->second != complement;
        std::vector<Ramp> edges;
        const auto ramps = run.ramps.find(source);
        if (ramps != run.ramps.end()) {
            for (Ramp edge : ramps->second) {
                edge.high = edge.high != complement;
                edges.push_back(edge);
            }
        }
        std::vector<std::pair<double, double>> points;
        try {
            points = ramp_points(level, edges, vdd());
        } catch (const CharError& error) {
            throw CharError(job_.name + ": " + source + ": " + error.what());
        }
        std::ostringstream text;
        for (const auto& [time, value] : points) text << (time > 0 ? " " : "") << spice_number(time) << " " << spice_number(value);
        text << " 1000 " << spice_number(points.back().second);
        return text.str();
    }
};

// --------------------------------------------------------------------------
// Measurements
// --------------------------------------------------------------------------

double level_at(const Waveform& wave, std::size_t column, double time) {
    const auto& t = wave.time;
    const auto& v = wave.columns[column];
    if (time <= t.front()) return v.front();
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (t[i] >= time) return v[i - 1] + (v[i] - v[i - 1]) * (time - t[i - 1]) / (t[i] - t[i - 1]);
    }
    return v.back();
}

double integral_from(const Waveform& wave, std::size_t column, double from) {
    double sum = 0;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        const double a = std::max(wave.time[i - 1], from);
        const double b = wave.time[i];
        if (b <= a) continue;
        const double share = (b - a) / (wave.time[i] - wave.time[i - 1]);
        const double end_value = wave.columns[column][i];
        const double start_value = end_value - share * (end_value - wave.columns[column][i - 1]);
        sum += 0.5 * (start_value + end_value) * (b - a);
    }
    return sum;
}

double integral_between(const Waveform& wave, std::size_t column, double from, double to) {
    return integral_from(wave, column, from) - integral_from(wave, column, to);
}

// delay from the input's 50 % crossing, the output's transition and the edge's internal energy
struct Edge {
    bool settled = false;
    double delay = 0;
    double transition = 0;
    double energy = 0;
};

Edge measure_edge(const Bench& bench, const Waveform& wave, const std::string& input, bool input_rising,
                  bool output_rising, double from, double load, const std::string& where) {
    const double vdd = bench.vdd();
    const std::size_t out = bench.voltage(bench.group().output);
    Edge edge;
    const double final_level = output_rising ? vdd : 0.0;
    if (std::abs(wave.columns[out].back() - final_level) > SETTLED_BAND * vdd) return edge;
    const double end = wave.time.back();
    try {
        const double input_half = crossing(wave.time, wave.columns[bench.voltage(input)], vdd / 2, input_rising, from, end);
        const double half = crossing(wave.time, wave.columns[out], vdd / 2, output_rising, from, end);
        const double low = crossing(wave.time, wave.columns[out], 0.2 * vdd, output_rising, from, end);
        const double high = crossing(wave.time, wave.columns[out], 0.8 * vdd, output_rising, from, end);
        edge.delay = half - input_half;
        edge.transition = output_rising ? high - low : low - high;
    } catch (const CharError& error) {
        throw CharError(where + ": " + error.what());
    }
    const std::size_t supply = bench.supply();
    const double leakage = -wave.columns[supply].back() * vdd;
    edge.energy = -integral_from(wave, supply, from) * vdd - leakage * (end - from) -
                  (output_rising ? load * 1e-12 * vdd * vdd : 0.0);
    edge.settled = true;
    return edge;
}

// charge that a pin's edge moves over [from, to], positive for either edge
double charge(const Bench& bench, const Waveform& wave, const std::string& pin, bool rising, double from, double to) {
    const double into = -integral_between(wave, bench.current(pin), from, to);
    return rising ? into : -into;
}

// the enable's edge moves its complement the other way
void add_charges(LatchPart& part, const Bench& bench, const Waveform& wave, const std::string& pin, bool rising,
                 double from, double to) {
    (rising ? part.rise_charge : part.fall_charge)[pin].push_back(charge(bench, wave, pin, rising, from, to));
    const LatchGroup& g = bench.group();
    if (pin == g.enable)
        (rising ? part.fall_charge : part.rise_charge)[g.complement].push_back(
            charge(bench, wave, g.complement, !rising, from, to));
}

Table empty_table(const std::vector<double>& index_1, const std::vector<double>& index_2) {
    Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    table.values.assign(index_1.size(), std::vector<double>(index_2.size(), 0));
    return table;
}

// --------------------------------------------------------------------------
// Delay tasks
// --------------------------------------------------------------------------

// one run of an arc at a grid point and its figures; the window doubles until the output settles
using ArcRun = std::function<Run(double slew, double load, bool output_rising, double window)>;
using ArcExtra = std::function<void(LatchPart& part, const Waveform& wave)>;

// the input rises at its main edge in every run, and the output rises or falls by the state before it
LatchPart delay_task(Bench& bench, const std::string& input, const ArcRun& make, const ArcExtra& extra,
                     const std::string& name) {
    const Grid grid = base_grid();
    LatchPart part;
    ArcTables& arc = part.arc;
    arc.arc.input = input;
    arc.arc.output = bench.group().output;
    arc.arc.positive = true;
    for (Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition, &arc.rise_power,
                         &arc.fall_power})
        *table = empty_table(grid.slews, grid.loads);

    struct Pending {
        std::size_t i, j;
        bool rising;
        double window;
    };
    std::vector<Pending> pending;
    for (std::size_t i = 0; i < grid.slews.size(); ++i)
        for (std::size_t j = 0; j < grid.loads.size(); ++j)
            for (const bool rising : {true, false})
                pending.push_back({i, j, rising, 1.0e-9 + 12e-9 * grid.loads[j] + 2 * ramp(grid.slews[i])});

    for (int attempt = 0; !pending.empty(); ++attempt) {
        if (attempt > RETRIES)
            throw CharError(name + ": the output has not settled at slew " + spice_number(grid.slews[pending[0].i]) +
                            " ns, load " + spice_number(grid.loads[pending[0].j]) + " pF");
        std::vector<Run> runs;
        for (const Pending& p : pending) runs.push_back(make(grid.slews[p.i], grid.loads[p.j], p.rising, p.window));
        const auto waves = bench.simulate(runs);
        std::vector<Pending> again;
        for (std::size_t r = 0; r < pending.size(); ++r) {
            const Pending& p = pending[r];
            const bool input_rising = true;
            const double slew = grid.slews[p.i];
            const double from = main_edge(slew) - ramp(slew) / 2 - 10e-12;
            const Edge edge = measure_edge(bench, waves[r], input, input_rising, p.rising, from, grid.loads[p.j],
                                           name);
            if (!edge.settled) {
                again.push_back({p.i, p.j, p.rising, 2 * p.window});
                continue;
            }
            (p.rising ? arc.cell_rise : arc.cell_fall).values[p.i][p.j] = edge.delay * 1e9;
            (p.rising ? arc.rise_transition : arc.fall_transition).values[p.i][p.j] = edge.transition * 1e9;
            (p.rising ? arc.rise_power : arc.fall_power).values[p.i][p.j] = edge.energy * 1e12;
            add_charges(part, bench, waves[r], input, true, from, waves[r].time.back());
            if (extra) extra(part, waves[r]);
        }
        pending = again;
    }
    return part;
}

// the enable's rising edge makes the output take the data, the stored bit being its opposite
LatchPart enable_edge(Bench& bench) {
    const LatchGroup& g = bench.group();
    const ArcRun make = [&](double slew, double load, bool rising, double window) {
        Run run;
        run.start = {{g.data_in, !rising}, {g.enable, true}, {g.output_enable, true}};
        run.ramps[g.enable] = {Ramp{FIRST_EDGE, false}, Ramp{main_edge(slew), true, slew}};
        run.ramps[g.data_in] = {Ramp{SECOND_EDGE, rising}};
        run.load = load;
        run.length = main_edge(slew) + window;
        return run;
    };
    // the enable's first, falling edge gives its falling capacitance
    const ArcExtra extra = [&](LatchPart& part, const Waveform& wave) {
        add_charges(part, bench, wave, g.enable, false, FIRST_EDGE - 0.1e-9, SECOND_EDGE - 0.1e-9);
    };
    return delay_task(bench, g.enable, make, extra, "enable edge");
}

// the output enable's rising edge drives the output from the opposite rail to the stored bit
LatchPart output_enable(Bench& bench) {
    const LatchGroup& g = bench.group();
    const ArcRun make = [&](double slew, double load, bool rising, double window) {
        Run run;
        run.start = {{g.data_in, rising}, {g.enable, true}, {g.output_enable, false}};
        run.ramps[g.enable] = {Ramp{FIRST_EDGE, false}};
        run.ramps[g.output_enable] = {Ramp{main_edge(slew), true, slew}};
        run.load = load;
        run.pull = rising ? 0 : 1;
        run.pull_off = main_edge(slew) - ramp(slew) / 2 - PULL_RELEASE;
        run.length = main_edge(slew) + window;
        return run;
    };
    return delay_task(bench, g.output_enable, make, nullptr, "output enable");
}

// --------------------------------------------------------------------------
// Disable and the output's capacitance
// --------------------------------------------------------------------------

// The driver fights a source at the opposite rail until the output enable falls; the delay runs to the
// moment its current has fallen to DRIVER_OFF of the current before the edge.
LatchPart output_disable(Bench& bench) {
    const LatchGroup& g = bench.group();
    const Grid grid = base_grid();
    LatchPart part;
    ArcTables& arc = part.arc;
    arc.arc.input = g.output_enable;
    arc.arc.output = g.output;
    arc.arc.positive = false;
    for (Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition, &arc.rise_power,
                         &arc.fall_power})
        *table = empty_table(grid.slews, grid.loads);

    std::vector<Run> runs;
    for (const double slew : grid.slews) {
        for (const bool stored : {false, true}) {
            Run run;
            run.start = {{g.data_in, stored}, {g.enable, true}, {g.output_enable, true}};
            run.ramps[g.enable] = {Ramp{FIRST_EDGE, false}};
            run.ramps[g.output_enable] = {Ramp{main_edge(slew), false, slew}};
            run.hold = stored ? 0 : 1;
            run.length = main_edge(slew) + ramp(slew) + 1e-9;
            runs.push_back(run);
        }
    }
    const auto waves = bench.simulate(runs);
    for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        for (const bool stored : {false, true}) {
            const Waveform& wave = waves[2 * i + (stored ? 1 : 0)];
            const double from = main_edge(grid.slews[i]) - ramp(grid.slews[i]) / 2;
            const double before = level_at(wave, bench.held(), from - 10e-12);
            if (std::abs(before) < 1e-6)
                throw CharError("output disable: the driver gives " + spice_number(before) + " A before the edge");
            const double half = crossing(wave.time, wave.columns[bench.voltage(g.output_enable)], bench.vdd() / 2,
                                         false, from - 10e-12, wave.time.back());
            std::vector<double> magnitude(wave.time.size());
            for (std::size_t k = 0; k < magnitude.size(); ++k)
                magnitude[k] = std::abs(wave.columns[bench.held()][k]);
            // the driver starts to let go as soon as the ramp starts, so a slow ramp can give a
            // negative delay; the transition is the current's fall from 90 % to 10 %
            double released = 0;
            double off = 0;
            try {
                released = crossing(wave.time, magnitude, 0.9 * std::abs(before), false, from - 10e-12, wave.time.back());
                off = crossing(wave.time, magnitude, DRIVER_OFF * std::abs(before), false, from - 10e-12,
                               wave.time.back());
            } catch (const CharError& error) {
                throw CharError(std::string("output disable: ") + error.what());
            }
            // a stored 1 leaves the output from high (0 to Z is cell_rise, 1 to Z cell_fall)
            Table& table = stored ? arc.cell_fall : arc.cell_rise;
            Table& transition = stored ? arc.fall_transition : arc.rise_transition;
            for (double& value : table.values[i]) value = (off - half) * 1e9;
            for (double& value : transition.values[i]) value = (off - released) * 1e9;
            add_charges(part, bench, wave, g.output_enable, false, from - 10e-12, wave.time.back());
        }
    }

    // the output's capacitance with the driver off: the held output ramps up and down again
    std::vector<Run> swings;
    for (const bool stored : {false, true}) {
        Run run;
        run.start = {{g.data_in, stored}, {g.enable, true}, {g.output_enable, false}};
        run.ramps[g.enable] = {Ramp{FIRST_EDGE, false}};
        run.ramps[g.output] = {Ramp{EDGE_BASE, true}, Ramp{EDGE_BASE + 1e-9, false}};
        run.hold = 0;
        run.load = 1e-6;
        run.length = EDGE_BASE + 2e-9;
        swings.push_back(run);
    }
    const auto swung = bench.simulate(swings);
    for (const Waveform& wave : swung) {
        const double up = integral_between(wave, bench.held(), EDGE_BASE - 0.2e-9, EDGE_BASE + 0.5e-9);
        const double down = integral_between(wave, bench.held(), EDGE_BASE + 0.5e-9, wave.time.back());
        part.output_charge.push_back(-up);
        part.output_charge.push_back(down);
    }
    return part;
}

// --------------------------------------------------------------------------
// Constraints
// --------------------------------------------------------------------------

// one search a grid point and data edge, all searches of a task stepping together in one deck
struct Search {
    Bracket bracket;
    double reference = 0;  // s, the delay of a run far from the limit
};

struct Slews {
    double enable = 0;
    double data = 0;
};
using ConstraintRun = std::function<Run(const Slews& slews, bool data_rising, double offset)>;
using ConstraintCheck = std::function<bool(const Waveform& wave, const Slews& slews, bool data_rising, double offset,
                                           double reference)>;
using ConstraintReference = std::function<double(const Waveform& wave, const Slews& slews, bool data_rising)>;
using ConstraintEnd = std::function<double(const Slews& slews)>;

LatchPart constraint_task(Bench& bench, const std::vector<double>& enable_slews,
                          const std::vector<double>& data_slews, const ConstraintRun& make,
                          const ConstraintCheck& works, const ConstraintReference& reference,
                          const ConstraintEnd& failing, const ConstraintEnd& working, const std::string& name) {
    struct Point {
        std::size_t i, j;
        bool rising;
        Search search;
    };
    std::vector<Point> points;
    for (std::size_t i = 0; i < enable_slews.size(); ++i)
        for (std::size_t j = 0; j < data_slews.size(); ++j)
            for (const bool rising : {true, false}) {
                const Slews slews{enable_slews[i], data_slews[j]};
                points.push_back({i, j, rising, {Bracket{failing(slews), working(slews)}}});
            }
    auto slews_of = [&](std::size_t k) { return Slews{enable_slews[points[k].i], data_slews[points[k].j]}; };
    auto run_all = [&](const std::vector<double>& offsets) {
        std::vector<Run> runs;
        for (std::size_t k = 0; k < points.size(); ++k) runs.push_back(make(slews_of(k), points[k].rising, offsets[k]));
        return bench.simulate(runs);
    };

    // the reference delay far from the limit, then both ends
    auto where = [&](std::size_t k) {
        return ", slews " + spice_number(slews_of(k).enable) + " and " + spice_number(slews_of(k).data) + " ns, data " +
               (points[k].rising ? "rising" : "falling");
    };
    std::vector<double> offsets(points.size());
    for (std::size_t k = 0; k < points.size(); ++k) offsets[k] = points[k].search.bracket.working;
    auto waves = run_all(offsets);
    std::vector<bool> at_working(points.size());
    for (std::size_t k = 0; k < points.size(); ++k) {
        try {
            points[k].search.reference = reference(waves[k], slews_of(k), points[k].rising);
        } catch (const CharError& error) {
            throw CharError(std::string(error.what()) + where(k));
        }
        at_working[k] = works(waves[k], slews_of(k), points[k].rising, offsets[k], points[k].search.reference);
    }
    for (std::size_t k = 0; k < points.size(); ++k) offsets[k] = points[k].search.bracket.failing;
    waves = run_all(offsets);
    for (std::size_t k = 0; k < points.size(); ++k) {
        try {
            points[k].search.bracket.check_ends(
                at_working[k], works(waves[k], slews_of(k), points[k].rising, offsets[k], points[k].search.reference));
        } catch (const CharError& error) {
            throw CharError(name + ": " + error.what() + where(k));
        }
    }

    // each deck holds only the searches that are still open
    for (;;) {
        std::vector<std::size_t> open;
        for (std::size_t k = 0; k < points.size(); ++k)
            if (points[k].search.bracket.open(RESOLUTION)) open.push_back(k);
        if (open.empty()) break;
        std::vector<Run> runs;
        for (const std::size_t k : open) {
            offsets[k] = points[k].search.bracket.middle();
            runs.push_back(make(slews_of(k), points[k].rising, offsets[k]));
        }
        waves = bench.simulate(runs);
        for (std::size_t r = 0; r < open.size(); ++r) {
            const std::size_t k = open[r];
            Search& search = points[k].search;
            search.bracket.record(offsets[k], works(waves[r], slews_of(k), points[k].rising, offsets[k], search.reference));
        }
    }

    LatchPart part;
    part.rise = empty_table(enable_slews, data_slews);
    part.fall = empty_table(enable_slews, data_slews);
    for (const Point& point : points)
        (point.rising ? part.rise : part.fall).values[point.i][point.j] = point.search.bracket.working * 1e9;
    part.transients = bench.transients;
    return part;
}

// no sample after the output's settling time strays from the final rail by more than the glitch band
bool steady_after(const Bench& bench, const Waveform& wave, bool high, double from) {
    const std::size_t out = bench.voltage(bench.group().output);
    return stays_near(wave.time, wave.columns[out], high ? bench.vdd() : 0.0, GLITCH_BAND * bench.vdd(), from);
}

// the enable's falling edge in a constraint run: after the data's ramp however early it comes
double closing(const Slews& slews) {
    return EDGE_BASE + CONSTRAINT_SPAN + 1.5 * ramp(slews.data) + ramp(slews.enable);
}

// the data moves offset before the enable falls and back once both ramps are over; the new bit must be
// stored, with the output's delay from the data pushed out by no more than PUSH_OUT
LatchPart setup(Bench& bench) {
    const LatchGroup& g = bench.group();
    const auto slews = constraint_slews();
    const auto back = [](const Slews& s) { return closing(s) + CONSTRAINT_SPAN + ramp(s.data) + ramp(s.enable) / 2; };
    const ConstraintRun make = [&](const Slews& s, bool rising, double offset) {
        Run run;
        run.start = {{g.data_in, !rising}, {g.enable, true}, {g.output_enable, true}};
        run.ramps[g.data_in] = {Ramp{closing(s) - offset, rising, s.data}, Ramp{back(s), !rising}};
        run.ramps[g.enable] = {Ramp{closing(s), false, s.enable}};
        run.length = back(s) + CONSTRAINT_SPAN;
        return run;
    };
    const auto delay = [&](const Waveform& wave, const Slews& s, bool rising, double offset) {
        const double data = closing(s) - offset;
        try {
            return crossing(wave.time, wave.columns[bench.voltage(g.output)], bench.vdd() / 2, rising,
                            data - ramp(s.data) / 2, wave.time.back()) -
                   data;
        } catch (const CharError&) {
            return std::nan("");
        }
    };
    const ConstraintCheck works = [&](const Waveform& wave, const Slews& s, bool rising, double offset,
                                      double reference) {
        const double taken = delay(wave, s, rising, offset);
        if (!within_push_out(taken, reference)) return false;
        return steady_after(bench, wave, rising, closing(s) - offset + taken + std::abs(reference));
    };
    const ConstraintReference reference = [&](const Waveform& wave, const Slews& s, bool rising) {
        const double taken = delay(wave, s, rising, CONSTRAINT_SPAN + ramp(s.data) + ramp(s.enable) / 2);
        if (std::isnan(taken)) throw CharError("setup: the output does not follow the data far from the limit");
        return taken;
    };
    return constraint_task(
        bench, slews, slews, make, works, reference, [](const Slews&) { return -CONSTRAINT_SPAN / 2; },
        [](const Slews& s) { return CONSTRAINT_SPAN + ramp(s.data) + ramp(s.enable) / 2; }, "setup");
}

// the data moves offset after the enable falls; the stored bit and the output must not move
LatchPart hold(Bench& bench) {
    const LatchGroup& g = bench.group();
    const auto slews = constraint_slews();
    const ConstraintRun make = [&](const Slews& s, bool rising, double offset) {
        Run run;
        run.start = {{g.data_in, !rising}, {g.enable, true}, {g.output_enable, true}};
        run.ramps[g.enable] = {Ramp{closing(s), false, s.enable}};
        run.ramps[g.data_in] = {Ramp{closing(s) + offset, rising, s.data}};
        run.length = closing(s) + 2 * CONSTRAINT_SPAN + ramp(s.data) + ramp(s.enable);
        return run;
    };
    const ConstraintCheck works = [&](const Waveform& wave, const Slews&, bool rising, double, double) {
        return steady_after(bench, wave, !rising, 0);
    };
    const ConstraintReference reference = [](const Waveform&, const Slews&, bool) { return 0.0; };
    return constraint_task(
        bench, slews, slews, make, works, reference,
        [](const Slews& s) { return -CONSTRAINT_SPAN - ramp(s.data) / 2 - ramp(s.enable) / 2; },
        [](const Slews& s) { return CONSTRAINT_SPAN + ramp(s.enable) / 2; }, "hold");
}

// a high pulse of the enable with the data opposite the stored bit; the new bit must be stored
LatchPart pulse_width(Bench& bench) {
    const LatchGroup& g = bench.group();
    const auto slews = constraint_slews();
    const auto rise = [](const Slews& s) { return main_edge(s.enable); };
    const ConstraintRun make = [&](const Slews& s, bool rising, double width) {
        Run run;
        run.start = {{g.data_in, !rising}, {g.enable, true}, {g.output_enable, true}};
        run.ramps[g.enable] = {Ramp{FIRST_EDGE, false}, Ramp{rise(s), true, s.enable},
                               Ramp{rise(s) + width, false, s.enable}};
        run.ramps[g.data_in] = {Ramp{SECOND_EDGE, rising}};
        run.length = rise(s) + 2 * CONSTRAINT_SPAN + ramp(s.enable);
        return run;
    };
    const auto delay = [&](const Waveform& wave, const Slews& s, bool rising) {
        try {
            return crossing(wave.time, wave.columns[bench.voltage(g.output)], bench.vdd() / 2, rising,
                            rise(s) - ramp(s.enable) / 2, wave.time.back()) -
                   rise(s);
        } catch (const CharError&) {
            return std::nan("");
        }
    };
    const ConstraintCheck works = [&](const Waveform& wave, const Slews& s, bool rising, double, double reference) {
        const double taken = delay(wave, s, rising);
        if (!within_push_out(taken, reference)) return false;
        return steady_after(bench, wave, rising, rise(s) + taken + std::abs(reference));
    };
    const ConstraintReference reference = [&](const Waveform& wave, const Slews& s, bool rising) {
        const double taken = delay(wave, s, rising);
        if (std::isnan(taken)) throw CharError("pulse width: a long pulse does not write the cell");
        return taken;
    };
    // one data slew: the data settles long before the pulse
    LatchPart part = constraint_task(
        bench, slews, {slews.front()}, make, works, reference, [](const Slews&) { return 1e-12; },
        [](const Slews& s) { return CONSTRAINT_SPAN + ramp(s.enable); }, "pulse width");
    Table widest = empty_table(slews, {});
    for (std::size_t i = 0; i < slews.size(); ++i)
        widest.values[i].assign(1, std::max(part.rise.values[i][0], part.fall.values[i][0]));
    part.rise = widest;
    part.fall = Table{};
    return part;
}

// --------------------------------------------------------------------------
// Leakage
// --------------------------------------------------------------------------

// nets of the extracted subcircuit that are no port, for the operating point's starting guess
std::vector<std::string> inner_nets(const CellSource& cell) {
    std::ifstream in(cell.netlist);
    if (!in) throw CharError(cell.netlist + ": cannot read");
    std::set<std::string> nets;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string first;
        if (!(fields >> first)) continue;
        const std::string keyword = lower(first);
        if (keyword == ".subckt") {
            std::string name;
            fields >> name;
            inside = name == cell.name;
            continue;
        }
        if (keyword == ".ends") inside = false;
        if (!inside) continue;
        const int terminals = keyword[0] == 'x' ? 4 : keyword[0] == 'c' || keyword[0] == 'r' ? 2 : 0;
        std::string net;
        for (int k = 0; k < terminals && fields >> net; ++k) nets.insert(net);
    }
    for (const std::string& port : cell.ports) nets.erase(port);
    return {nets.begin(), nets.end()};
}

LatchPart leakage(const LatchJob& job) {
    const LatchGroup& g = job.cell->function.latches.at(0);
    const auto states = latch_states(g);
    const auto nets = inner_nets(*job.cell);
    const std::string header = deck_models(*job.corner, job.cell->netlist, job.options->pdk_root);
    const double vdd = job.corner->vdd;
    fs::create_directories(job.folder);
    write_text(fs::path(job.folder) / ".spiceinit", deck_spiceinit(job.options->pdk_root));

    // one instance a state, each on its own supply
    auto instances = [&](bool transient) {
        std::ostringstream text;
        for (std::size_t k = 0; k < states.size(); ++k) {
            const std::string s = std::to_string(k);
            text << "x" << s;
            for (const std::string& port : job.cell->ports)
                text << " " << (port == "VSS" ? std::string("0") : lower(port) + "_" + s);
            text << " " << job.cell->name << "\nvvdd_" << s << " vdd_" << s << " 0 " << spice_number(vdd) << "\n";
            for (const std::string& pin : job.cell->function.inputs) {
                const bool complement = pin == g.complement;
                bool level = complement ? !states[k].inputs.at(g.enable) : states[k].inputs.at(pin);
                text << "v" << lower(pin) << "_" << s << " " << lower(pin) << "_" << s << " 0 ";
                if (transient && (pin == g.enable || pin == g.complement || pin == g.data_in)) {
                    // written first with the enable high and the data at the stored bit; the data
                    // moves to its state after the enable has fallen
                    const bool first = pin == g.data_in ? states[k].stored : pin != g.complement;
                    const double a = first ? vdd : 0.0;
                    const double b = level ? vdd : 0.0;
                    const std::string at = pin == g.data_in ? "1.5n" : "1n";
                    const std::string after = pin == g.data_in ? "1.55n" : "1.05n";
                    text << "pwl(0 " << spice_number(a) << " " << at << " " << spice_number(a) << " " << after << " "
                         << spice_number(b) << " 1000 " << spice_number(b) << ")\n";
                } else {
                    text << "dc " << spice_number(level ? vdd : 0.0) << "\n";
                }
            }
        }
        return text.str();
    };

    // the states written by a transient, the operating point started from its last values
    std::ostringstream write;
    write << "* " << job.name << " write\n" << header << instances(true) << deck_options(1e-15)
          << ".control\ntran 5p 3n\n";
    for (std::size_t k = 0; k < states.size(); ++k)
        for (std::size_t n = 0; n < nets.size(); ++n)
            write << "meas tran node_" << k << "_" << n << " find v(x" << k << "." << nets[n] << ") at=3n\n";
    write << "quit\n.endc\n.end\n";
    write_text(fs::path(job.folder) / "write.sp", write.str());
    if (job.options->runner(job.folder, "write.sp") != 0)
        throw CharError(job.name + ": ngspice failed on write.sp, see " + job.folder + "/write.sp.log");

    // lines "node_K_N = VALUE" of the measures
    std::map<std::pair<std::size_t, std::string>, double> guesses;
    {
        std::ifstream log(job.folder + "/write.sp.log");
        if (!log) throw CharError(job.name + ": no log of write.sp");
        std::string line;
        while (std::getline(log, line)) {
            if (line.rfind("node_", 0) != 0) continue;
            std::istringstream fields(line.substr(5));
            std::string key, equals, value;
            if (!(fields >> key >> equals >> value) || equals != "=")
                throw CharError(job.name + ": unparsed line: " + line);
            const auto underscore = key.find('_');
            std::size_t k = 0, n = 0;
            double parsed = 0;
            try {
                k = std::stoul(key.substr(0, underscore));
                n = std::stoul(key.substr(underscore + 1));
                parsed = std::stod(value);
            } catch (const std::exception&) {
                throw CharError(job.name + ": unparsed node voltage: " + line);
            }
            if (underscore == std::string::npos || n >= nets.size() || k >= states.size())
                throw CharError(job.name + ": unparsed line: " + line);
            guesses[{k, nets[n]}] = parsed;
        }
    }
    std::ostringstream op;
    op << "* " << job.name << " leakage\n" << header << instances(false);
    for (std::size_t k = 0; k < states.size(); ++k) {
        for (const std::string& net : nets) {
            const auto found = guesses.find({k, net});
            if (found == guesses.end()) throw CharError(job.name + ": no written voltage of " + net);
            op << ".nodeset v(x" << k << "." << net << ")=" << spice_number(found->second) << "\n";
        }
    }
    op << deck_options(1e-15) << ".control\nop\n";
    for (std::size_t k = 0; k < states.size(); ++k) {
        op << "echo \"leakage " << k << " $&vvdd_" << k << "#branch";
        for (const std::string& pin : job.cell->function.inputs) op << " $&v" << lower(pin) << "_" << k << "#branch";
        op << "\"\n";
    }
    op << "quit\n.endc\n.end\n";
    write_text(fs::path(job.folder) / "leakage.sp", op.str());
    if (job.options->runner(job.folder, "leakage.sp") != 0)
        throw CharError(job.name + ": ngspice failed on leakage.sp, see " + job.folder + "/leakage.sp.log");

    std::ifstream log(job.folder + "/leakage.sp.log");
    if (!log) throw CharError(job.name + ": no log of leakage.sp");
    std::ostringstream text;
    text << log.rdbuf();
    std::vector<double> powers(states.size(), 0);
    std::vector<bool> seen(states.size(), false);
    std::istringstream lines(text.str());
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("leakage ", 0) != 0) continue;
        std::istringstream fields(line.substr(8));
        std::size_t k = 0;
        if (!(fields >> k) || k >= states.size() || seen[k]) throw CharError(job.name + ": unparsed line: " + line);
        std::vector<double> currents;
        std::string value;
        while (fields >> value) {
            try {
                currents.push_back(std::stod(value));
            } catch (const std::exception&) {
                throw CharError(job.name + ": unparsed current in line: " + line);
            }
        }
        const auto& inputs = job.cell->function.inputs;
        if (currents.size() != inputs.size() + 1) throw CharError(job.name + ": unparsed line: " + line);
        double power = -currents[0] * vdd;
        for (std::size_t i = 0; i < inputs.size(); ++i) {
            const bool level = inputs[i] == g.complement ? !states[k].inputs.at(g.enable) : states[k].inputs.at(inputs[i]);
            power -= currents[i + 1] * (level ? vdd : 0.0);
        }
        powers[k] = power;
        seen[k] = true;
    }
    for (std::size_t k = 0; k < states.size(); ++k)
        if (!seen[k]) throw CharError(job.name + ": no leakage of state " + std::to_string(k));
    LatchPart part;
    part.leakage = latch_leakage(g, states, powers);
    return part;
}

}  // namespace

// --------------------------------------------------------------------------
// Tasks
// --------------------------------------------------------------------------

std::vector<LatchTask> latch_tasks() {
    return {LatchTask::leakage, LatchTask::enable_edge, LatchTask::output_enable, LatchTask::output_disable,
            LatchTask::setup,   LatchTask::hold,        LatchTask::pulse_width};
}

std::string latch_task_name(LatchTask task) {
    switch (task) {
        case LatchTask::leakage: return "leakage";
        case LatchTask::enable_edge: return "enable_edge";
        case LatchTask::output_enable: return "output_enable";
        case LatchTask::output_disable: return "output_disable";
        case LatchTask::setup: return "setup";
        case LatchTask::hold: return "hold";
        case LatchTask::pulse_width: return "pulse_width";
    }
    return "unknown";
}

std::vector<double> constraint_slews() { return {0.0186, 0.3294, 2.5074}; }

LatchPart run_latch_task(const LatchJob& job) {
    if (job.cell->function.latches.empty()) throw CharError(job.name + ": the cell has no latch");
    if (job.task == LatchTask::leakage) return leakage(job);
    Bench bench(job);
    LatchPart part;
    switch (job.task) {
        case LatchTask::enable_edge: part = enable_edge(bench); break;
        case LatchTask::output_enable: part = output_enable(bench); break;
        case LatchTask::output_disable: part = output_disable(bench); break;
        case LatchTask::setup: part = setup(bench); break;
        case LatchTask::hold: part = hold(bench); break;
        case LatchTask::pulse_width: part = pulse_width(bench); break;
        case LatchTask::leakage: break;
    }
    part.transients = bench.transients;
    return part;
}

LatchTables merge_latch_parts(const LatchGroup& group, const std::vector<LatchPart>& parts) {
    const auto tasks = latch_tasks();
    if (parts.size() != tasks.size()) throw CharError("latch: " + std::to_string(parts.size()) + " parts, expected " +
                                                      std::to_string(tasks.size()));
    LatchTables tables;
    tables.group = group;
    tables.enable_edge = parts[1].arc;
    tables.output_enable = parts[2].arc;
    tables.output_disable = parts[3].arc;
    tables.setup_rise = parts[4].rise;
    tables.setup_fall = parts[4].fall;
    tables.hold_rise = parts[5].rise;
    tables.hold_fall = parts[5].fall;
    tables.pulse_width = parts[6].rise;
    return tables;
}

// --------------------------------------------------------------------------
// Searches and states
// --------------------------------------------------------------------------

void Bracket::check_ends(bool works_at_working, bool works_at_failing) const {
    if (!works_at_working) throw CharError("the cell fails at the working end " + spice_number(working * 1e9) + " ns");
    if (works_at_failing) throw CharError("the cell works at the failing end " + spice_number(failing * 1e9) + " ns");
}

bool Bracket::open(double resolution) const {
    if (!(resolution > 0)) throw CharError("search: resolution must be positive");
    return std::abs(working - failing) > resolution;
}

double Bracket::middle() const { return 0.5 * (working + failing); }

void Bracket::record(double at, bool works) { (works ? working : failing) = at; }

std::vector<std::pair<double, double>> ramp_points(bool start_high, const std::vector<InputRamp>& ramps, double vdd) {
    bool level = start_high;
    std::vector<std::pair<double, double>> points{{0.0, level ? vdd : 0.0}};
    double centre = 0;
    for (const InputRamp& edge : ramps) {
        const double begin = edge.time - ramp(edge.slew) / 2;
        const double end = edge.time + ramp(edge.slew) / 2;
        if (begin <= 0 || edge.high == level || edge.time <= centre)
            throw CharError("ramps start too early, out of order or repeat a level");
        const double from = level ? vdd : 0.0;
        const double to = edge.high ? vdd : 0.0;
        if (points.size() >= 3 && begin < points.back().first) {
            // a pulse narrower than its ramps: the two ramps meet where their lines cross
            const auto [x1, y1] = points[points.size() - 2];
            const auto [x2, y2] = points.back();
            const double a = (y2 - y1) / (x2 - x1);
            const double b = (to - from) / (end - begin);
            const double x = (from - b * begin - y1 + a * x1) / (a - b);
            points.back() = {x, y1 + a * (x - x1)};
        } else {
            points.emplace_back(begin, from);
        }
        points.emplace_back(end, to);
        level = edge.high;
        centre = edge.time;
    }
    return points;
}

bool stays_near(const std::vector<double>& time, const std::vector<double>& values, double rail, double band,
                double from) {
    if (time.size() != values.size() || time.empty()) throw CharError("stays_near: no waveform");
    bool seen = false;
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] < from) continue;
        seen = true;
        if (std::abs(values[k] - rail) > band) return false;
    }
    if (!seen) throw CharError("stays_near: no sample after " + spice_number(from) + " s");
    return true;
}

bool within_push_out(double taken, double reference) {
    if (std::isnan(taken)) return false;
    return taken <= reference + std::abs(reference) * PUSH_OUT + PUSH_OUT_FLOOR;
}

std::vector<LatchState> latch_states(const LatchGroup& group) {
    std::vector<LatchState> states;
    for (const bool enable : {false, true}) {
        for (const bool data : {false, true}) {
            for (const bool output_enable : {false, true}) {
                for (const bool stored : {false, true}) {
                    if (enable && stored != data) continue;
                    LatchState state;
                    state.inputs = {{group.enable, enable}, {group.data_in, data}, {group.output_enable, output_enable}};
                    state.stored = stored;
                    states.push_back(state);
                }
            }
        }
    }
    return states;
}

std::vector<Leakage> latch_leakage(const LatchGroup& group, const std::vector<LatchState>& states,
                                   const std::vector<double>& powers) {
    if (states.size() != powers.size()) throw CharError("latch leakage: states and powers differ in number");
    std::vector<Leakage> result;
    std::vector<int> counts;
    for (std::size_t k = 0; k < states.size(); ++k) {
        Assignment when = states[k].inputs;
        const bool shown = states[k].inputs.at(group.output_enable) && !states[k].inputs.at(group.enable);
        if (shown) when[group.output] = states[k].stored;
        const auto found = std::find_if(result.begin(), result.end(), [&](const Leakage& l) { return l.state == when; });
        if (found == result.end()) {
            result.push_back(Leakage{when, powers[k]});
            counts.push_back(1);
        } else {
            const std::size_t index = static_cast<std::size_t>(found - result.begin());
            found->power = (found->power * counts[index] + powers[k]) / (counts[index] + 1);
            ++counts[index];
        }
    }
    return result;
}

}  // namespace sumcell
