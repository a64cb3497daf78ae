// ==========================================================================
// test_char.cpp  unit tests of functions, measurements and the characteriser
// ==========================================================================
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "char.hpp"
#include "check.hpp"
#include "liberty.hpp"
#include "logic.hpp"

namespace fs = std::filesystem;
using namespace sumcell;

namespace {

bool near(double actual, double expected, double tolerance) {
    return std::abs(actual - expected) <= tolerance;
}

CellFunction xor_cell() {
    return parse_function("cell\tpin\tfunction\nsu_test\tX\tA^B\nsu_test\tXN\t!(A^B)\n", "test.tsv", "su_test",
                          {"A", "B"}, {"X", "XN"});
}

// --------------------------------------------------------------------------
// Stand-in for ngspice
// --------------------------------------------------------------------------

// A cell of ideal ramps: each output follows the function with a delay and a transition that grow with
// load and, past a knee, stop growing with input slew. The supply gives a known charge at each edge and
// the input a known charge at each ramp, so that every table entry has a hand value.
struct IdealCell {
    CellFunction function = xor_cell();
    double vdd = 1.2;
    double delay_base = 100e-12;        // s
    double delay_per_pf = 5e-9;         // s per pF
    double delay_per_slew = 0.5;        // of the input slew, up to the knee
    double knee = 0.25e-9;              // s of input slew
    double transition_base = 40e-12;
    double transition_per_pf = 4e-9;
    double supply_charge = 10e-15;      // C, beyond the load's, at each edge
    double input_charge = 3e-15;        // C, at each input ramp
    double leakage_current = 100e-12;   // A
    double late = 0;                    // s, added to every delay
    std::string garble;                 // file name ending to write garbled
    std::string omit;                   // file name ending to leave unwritten
    int status = 0;
    int decks = 0;

    double delay(double slew, double load) const {
        return late + delay_base + delay_per_pf * load + delay_per_slew * std::min(slew, knee);
    }
    double transition(double load) const { return transition_base + transition_per_pf * load; }

    int operator()(const std::string& folder, const std::string& deck) {
        ++decks;
        std::ifstream in(folder + "/" + deck);
        std::stringstream text;
        text << in.rdbuf();
        if (status != 0) return status;
        if (deck == "leakage.sp") return leakage(folder, deck, text.str());
        return transients(folder, text.str());
    }

    int leakage(const std::string& folder, const std::string& deck, const std::string& text) {
        std::ofstream log(folder + "/" + deck + ".log");
        const std::regex echo(R"(echo "leakage (\d+))");
        for (std::sregex_iterator it(text.begin(), text.end(), echo), end; it != end; ++it) {
            if (omit == "leakage") continue;
            log << "leakage " << (*it)[1] << " " << -leakage_current << (garble == "leakage" ? " 1.0x" : " 0")
                << " 0\n";
        }
        return 0;
    }

    int transients(const std::string& folder, const std::string& text) {
        std::map<std::string, bool> level;
        std::string swept;
        std::vector<std::string> outputs;
        double load = 0;
        double start = 0, finish = 0, high_first = 0, length = 0;
        std::istringstream lines(text);
        std::string line;
        std::smatch match;
        while (std::getline(lines, line)) {
            if (std::regex_match(line, match, std::regex(R"(v(\w+) (\w+) 0 dc (\S+))")))
                level[match[2]] = std::stod(match[3]) > vdd / 2;
            if (std::regex_match(line, match, std::regex(R"(v(\w+) (\w+) 0 pwl\(.*)"))) swept = match[2];
            if (std::regex_match(line, match, std::regex(R"(alter cload_\w+ = (\S+))"))) load = std::stod(match[1]);
            if (std::regex_match(line, match,
                                 std::regex(R"(alter @v\w+\[pwl\] = \[ 0 (\S+) (\S+) \S+ (\S+) \S+ 1000 \S+ \])"))) {
                high_first = std::stod(match[1]);
                start = std::stod(match[2]);
                finish = std::stod(match[3]);
            }
            if (std::regex_match(line, match, std::regex(R"(tran \S+ (\S+) 0 \S+)"))) length = std::stod(match[1]);
            if (std::regex_match(line, match, std::regex(R"(wrdata (\S+) v\(\w+\)(( v\(\w+\))*) i\(.*)"))) {
                outputs.clear();
                std::string names = match[2];
                const std::regex name(R"(v\((\w+)\))");
                for (std::sregex_iterator it(names.begin(), names.end(), name), end; it != end; ++it)
                    outputs.push_back((*it)[1]);
                write(folder + "/" + std::string(match[1]), level, swept, outputs, load, high_first > vdd / 2,
                      start, finish, length);
            }
        }
        return 0;
    }

    static double ramp_value(double t, double t0, double t1, double from, double to) {
        if (t <= t0) return from;
        if (t >= t1) return to;
        return from + (to - from) * (t - t0) / (t1 - t0);
    }

    void write(const std::string& path, std::map<std::string, bool> level, const std::string& swept,
               const std::vector<std::string>& outputs, double load, bool falling, double t0, double t1,
               double length) {
        if (ends_with(path, omit)) return;
        std::ofstream out(path);
        out.precision(12);
        const double slew = 0.6 * (t1 - t0);
        const double input_half = 0.5 * (t0 + t1);
        const double delay_s = delay(slew, load * 1e12);
        const double transition_s = transition(load * 1e12);
        const double ramp = transition_s / 0.6;
        const double pulse = 50e-12;

        std::vector<bool> before, after;
        for (const std::string& name : outputs) {
            const auto& expression = std::find_if(function.outputs.begin(), function.outputs.end(),
                                                  [&](const auto& entry) { return lower(entry.first) == name; })
                                         ->second;
            Assignment state;
            for (const std::string& input : function.inputs) state[input] = level[lower(input)];
            for (const std::string& input : function.inputs) {
                if (lower(input) == swept) state[input] = falling;
            }
            before.push_back(expression.evaluate(state));
            for (const std::string& input : function.inputs) {
                if (lower(input) == swept) state[input] = !falling;
            }
            after.push_back(expression.evaluate(state));
        }
        int rising_outputs = 0;
        for (std::size_t k = 0; k < outputs.size(); ++k) rising_outputs += !before[k] && after[k];
        const double supply = supply_charge + rising_outputs * load * vdd;

        // a uniform grid with every corner of the ramps and pulses on it, so that the trapezoid sums are exact
        const int samples = 200;
        const double centre = input_half + delay_s;
        std::vector<double> times = {t0, t1, t0 + pulse / 2, t0 + pulse, centre - ramp / 2, centre + ramp / 2};
        for (int i = 0; i <= samples; ++i) times.push_back(length * i / samples);
        std::sort(times.begin(), times.end());
        times.erase(std::unique(times.begin(), times.end()), times.end());
        while (times.back() > length) times.pop_back();

        for (std::size_t i = 0; i < times.size(); ++i) {
            const double t = times[i];
            out << t << " " << ramp_value(t, t0, t1, falling ? vdd : 0, falling ? 0 : vdd);
            for (std::size_t k = 0; k < outputs.size(); ++k) {
                out << " " << ramp_value(t, centre - ramp / 2, centre + ramp / 2, before[k] ? vdd : 0,
                                         after[k] ? vdd : 0);
            }
            // charges as triangles after the input ramp starts
            const double shape = t <= t0 || t >= t0 + pulse ? 0 : 1 - std::abs(t - t0 - pulse / 2) / (pulse / 2);
            const double in_pulse = shape * 2 * input_charge / pulse;
            const double supply_pulse = shape * 2 * supply / pulse;
            out << " " << (falling ? in_pulse : -in_pulse) << " " << -(leakage_current + supply_pulse);
            if (ends_with(path, garble) && i == times.size() / 2) out << " oops";
            out << "\n";
        }
    }

    static bool ends_with(const std::string& text, const std::string& ending) {
        return !ending.empty() && text.size() >= ending.size() &&
               text.compare(text.size() - ending.size(), ending.size(), ending) == 0;
    }

    static std::string lower(std::string text) {
        for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        return text;
    }
};

struct Bench {
    fs::path folder;
    CellSource cell;
    Corner corner{"typ_test", "tt", 1.2, 25};
    CharOptions options;

    explicit Bench(const std::string& name) {
        folder = fs::temp_directory_path() / ("sumcell_char_" + name);
        fs::remove_all(folder);
        fs::create_directories(folder);
        cell.name = "su_test";
        cell.netlist = (folder / "su_test.spice").string();
        cell.ports = {"X", "XN", "A", "B", "VDD", "VSS"};
        cell.signal_ports = {"X", "XN", "A", "B"};
        cell.function = xor_cell();
        cell.area = 29.0304;
        options.run_folder = (folder / "char").string();
        options.workers = 2;
        options.retries = 1;
    }

    std::vector<CellResult> run(IdealCell& ideal) {
        options.runner = [&ideal](const std::string& run_folder, const std::string& deck) {
            return ideal(run_folder, deck);
        };
        return characterise({cell}, {corner}, options);
    }
};

const ArcTables& arc_of(const CellResult& result, const std::string& label) {
    for (const ArcTables& arc : result.arcs)
        if (arc.arc.label() == label) return arc;
    throw std::runtime_error("no arc " + label);
}

}  // namespace

// --------------------------------------------------------------------------
// Functions
// --------------------------------------------------------------------------

TEST(function_binds_not_xor_and_or_in_liberty_order) {
    const Expression f = Expression::parse("A | B & !C ^ D");
    CHECK_EQUAL(f.liberty(), std::string("(A|(B&(!C^D)))"));
    CHECK_EQUAL(f.verilog(), std::string("(A|(B&(~C^D)))"));
    CHECK(f.evaluate({{"A", false}, {"B", true}, {"C", true}, {"D", true}}));
    CHECK(!f.evaluate({{"A", false}, {"B", true}, {"C", false}, {"D", true}}));
    CHECK_EQUAL(Expression::parse("A'").liberty(), std::string("!A"));
    CHECK(Expression::parse("A*B+C").names() == std::vector<std::string>({"A", "B", "C"}));
}

TEST(function_refuses_garbled_text) {
    CHECK_THROWS(LogicError, Expression::parse("A B"), "unexpected 'B'");
    CHECK_THROWS(LogicError, Expression::parse("(A^B"), "')' missing");
    CHECK_THROWS(LogicError, Expression::parse("A^"), "operand missing");
    CHECK_THROWS(LogicError, Expression::parse("A % B"), "unexpected '%'");
    CHECK_THROWS(LogicError, Expression::parse("A^C").evaluate({{"A", true}}), "C");
}

TEST(function_table_needs_each_output_once) {
    const std::vector<std::string> in = {"A", "B"};
    const std::vector<std::string> out = {"X", "XN"};
    CHECK_THROWS(LogicError, parse_function("su_test\tX\tA^B\n", "t.tsv", "su_test", in, out), "no function of su_test XN");
    CHECK_THROWS(LogicError, parse_function("su_test\tX\tA^B\nsu_test\tX\tA\nsu_test\tXN\tA\n", "t.tsv", "su_test", in, out),
                 "t.tsv:2: second function");
    CHECK_THROWS(LogicError, parse_function("su_test\tY\tA\n", "t.tsv", "su_test", in, out), "Y is no output");
    CHECK_THROWS(LogicError, parse_function("su_test X A^B\n", "t.tsv", "su_test", in, out), "tabs");
    CHECK_THROWS(LogicError, parse_function("su_test\tX\tA^Q\nsu_test\tXN\tA\n", "t.tsv", "su_test", in, out),
                 "names Q, which is no input");
    CHECK_THROWS(LogicError, parse_function("su_test\tX\tA^^B\nsu_test\tXN\tA\n", "t.tsv", "su_test", in, out),
                 "t.tsv:1");
}

TEST(sensitised_arcs_of_xor_and_of_and) {
    const auto arcs = sensitised_arcs(xor_cell());
    CHECK_EQUAL(arcs.size(), std::size_t(8));
    CHECK_EQUAL(arcs[0].label(), std::string("A-X@!B"));
    CHECK(arcs[0].positive);
    CHECK_EQUAL(arcs[1].label(), std::string("A-X@B"));
    CHECK(!arcs[1].positive);
    CHECK_EQUAL(arcs[1].condition(), std::string("(B == 1'b1)"));
    CHECK_EQUAL(arcs[2].label(), std::string("A-XN@!B"));
    CHECK(!arcs[2].positive);

    const CellFunction gate = parse_function("su_and\tY\tA&B&C\n", "t.tsv", "su_and", {"A", "B", "C"}, {"Y"});
    const auto and_arcs = sensitised_arcs(gate);
    CHECK_EQUAL(and_arcs.size(), std::size_t(3));
    CHECK_EQUAL(and_arcs[0].when(), std::string("B&C"));
    CHECK_EQUAL(and_arcs[0].condition(), std::string("(B == 1'b1) && (C == 1'b1)"));
}

// --------------------------------------------------------------------------
// Measurements
// --------------------------------------------------------------------------

TEST(crossing_interpolates_between_samples) {
    const std::vector<double> t = {0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> v = {0, 0.2, 1.0, 1.2};
    CHECK(near(crossing(t, v, 0.6, true, 0, 3e-9), 1.5e-9, 1e-18));
    CHECK(near(crossing(t, {1.2, 1.0, 0.2, 0}, 0.6, false, 0, 3e-9), 1.5e-9, 1e-18));
    CHECK_THROWS(CharError, crossing(t, v, 0.6, false, 0, 3e-9), "no falling crossing");
}

// the window's end just after and just before the crossing at 1.5 ns
TEST(crossing_just_inside_and_just_past_the_window) {
    const std::vector<double> t = {0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> v = {0, 0.2, 1.0, 1.2};
    CHECK(near(crossing(t, v, 0.6, true, 0, 1.5001e-9), 1.5e-9, 1e-18));
    CHECK_THROWS(CharError, crossing(t, v, 0.6, true, 0, 1.4999e-9), "no rising crossing");
    CHECK(near(crossing(t, v, 0.6, true, 1.4999e-9, 3e-9), 1.5e-9, 1e-18));
    CHECK_THROWS(CharError, crossing(t, v, 0.6, true, 1.5001e-9, 3e-9), "no rising crossing");
}

TEST(slowest_side_state_in_both_orders) {
    CHECK_EQUAL(slowest({0.30, 0.45}), std::size_t(1));
    CHECK_EQUAL(slowest({0.45, 0.30}), std::size_t(0));
    CHECK_EQUAL(slowest({0.30, 0.30}), std::size_t(0));
    CHECK_EQUAL(slowest({-0.02, -0.01, -0.03}), std::size_t(1));
    CHECK_THROWS(CharError, slowest({}), "no side state");
}

TEST(waveform_refuses_garbled_output) {
    const Waveform wave = parse_waveform(" 0 1 2\n 1e-9 1.5 2.5\n", "w.txt", 2);
    CHECK_EQUAL(wave.columns[1][1], 2.5);
    CHECK_THROWS(CharError, parse_waveform("0 1 2\n1e-9 1.5x 2\n", "w.txt", 2), "w.txt:2: unparsed value 1.5x");
    CHECK_THROWS(CharError, parse_waveform("0 1 2\n1e-9 1.5\n", "w.txt", 2), "w.txt:2: 2 values, expected 3");
    CHECK_THROWS(CharError, parse_waveform("0 1 2\n", "w.txt", 2), "fewer than two");
    CHECK_THROWS(CharError, parse_waveform("1e-9 1 2\n0 1 2\n", "w.txt", 2), "backwards");
    CHECK_THROWS(CharError, parse_waveform("0 1 2\n1e-9 nan 2\n", "w.txt", 2), "unparsed value nan");
    CHECK_THROWS(CharError, read_waveform("/nonexistent/w.txt", 2), "no waveform");
}

TEST(leakage_counts_every_source_and_refuses_gaps) {
    const auto states = input_states({"A", "B"});
    const std::string log = "leakage 0 -1e-10 0 0\nleakage 1 -1e-10 0 -2e-11\nleakage 2 -1e-10 -3e-11 0\n"
                            "leakage 3 -1e-10 -3e-11 -2e-11\n";
    const auto result = parse_leakage(log, "l.log", states, {"A", "B"}, 1.2);
    CHECK(near(result[0].power, 1.2e-10, 1e-22));
    CHECK(near(result[1].power, 1.44e-10, 1e-22));
    CHECK(near(result[3].power, 1.8e-10, 1e-22));
    CHECK_THROWS(CharError, parse_leakage("leakage 0 -1e-10 0 0\n", "l.log", states, {"A", "B"}, 1.2),
                 "no leakage of state !A&B");
    CHECK_THROWS(CharError, parse_leakage("leakage 0 -1e-1O 0 0\n", "l.log", states, {"A", "B"}, 1.2), "unparsed current");
    CHECK_THROWS(CharError, parse_leakage("leakage 0 -1e-10 0\n", "l.log", states, {"A", "B"}, 1.2), "expected 3");
    CHECK_THROWS(CharError, parse_leakage(log + "leakage 3 0 0 0\n", "l.log", states, {"A", "B"}, 1.2), "twice");
}

TEST(corners_need_every_key) {
    const std::string good = "[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n[[spec]]\nname = \"x\"\n";
    const auto corners = parse_corners(good, "l.toml");
    CHECK_EQUAL(corners.size(), std::size_t(1));
    CHECK_EQUAL(corners[0].vdd, 1.2);
    CHECK_THROWS(CharError, parse_corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2\n", "l.toml"),
                 "has no temp");
    CHECK_THROWS(CharError, parse_corners("[[corner]]\nname = \"typ\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 25\n", "l.toml"),
                 "l.toml:4: vdd is no number");
    CHECK_THROWS(CharError, parse_corners(good + "[[corner]]\nname = \"x\"\nres = \"wcs\"\n", "l.toml"),
                 "res is not supported");
    CHECK_THROWS(CharError, parse_corners("[[corner]]\nname = \"typ\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 25\n", "l.toml"),
                 "process nokit");
    CHECK_THROWS(CharError, parse_corners("[library]\n", "l.toml"), "no [[corner]]");
}

// --------------------------------------------------------------------------
// Characteriser with the stand-in
// --------------------------------------------------------------------------

TEST(characteriser_tables_hold_the_hand_values) {
    Bench bench("hand");
    IdealCell ideal;
    const auto results = bench.run(ideal);
    CHECK_EQUAL(results.size(), std::size_t(1));
    const CellResult& cell = results[0];
    CHECK_EQUAL(cell.arcs.size(), std::size_t(8));

    // X follows A at B low, so its rise is the input's rise; XN falls then
    const ArcTables& follows = arc_of(cell, "A-X@!B");
    const ArcTables& inverts = arc_of(cell, "A-XN@!B");
    const double slew = 0.0966, load = 0.0648;
    const double delay_ns = ideal.delay(slew * 1e-9, load) * 1e9;
    CHECK(near(follows.cell_rise.at(slew, load), delay_ns, 1e-3));
    CHECK(near(follows.cell_fall.at(slew, load), delay_ns, 1e-3));
    CHECK(near(follows.rise_transition.at(slew, load), ideal.transition(load) * 1e9, 1e-3));
    CHECK(near(inverts.cell_fall.at(slew, load), delay_ns, 1e-3));

    // energy: supply charge less the rising output's load, split over two outputs, in pJ
    const double energy_pj = 0.5 * ideal.supply_charge * 1.2 * 1e12;
    CHECK(near(follows.rise_power.at(slew, load), energy_pj, 1e-4 * energy_pj));
    CHECK(near(inverts.fall_power.at(slew, load), energy_pj, 1e-4 * energy_pj));

    // capacitance is charge over swing, leakage the supply's current times vdd
    const double capacitance_pf = ideal.input_charge / 1.2 * 1e12;
    CHECK(near(cell.capacitance.at("A").first, capacitance_pf, 1e-4 * capacitance_pf));
    CHECK(near(cell.capacitance.at("B").second, capacitance_pf, 1e-4 * capacitance_pf));
    CHECK_EQUAL(cell.leakage.size(), std::size_t(4));
    CHECK(near(cell.leakage[2].power, ideal.leakage_current * 1.2, 1e-20));
    CHECK(cell.transients > 0);
}

// the ideal delay bends at 0.25 ns of slew, between base points 0.0966 and 0.3294
TEST(characteriser_adds_a_point_where_the_delay_bends) {
    Bench bench("bend");
    IdealCell ideal;
    auto results = bench.run(ideal);
    const auto& slews = arc_of(results[0], "B-X@!A").cell_rise.index_1;
    CHECK(std::any_of(slews.begin(), slews.end(), [](double slew) { return near(slew, 0.213, 1e-12); }));
    CHECK_EQUAL(slews.size(), std::size_t(6));

    Bench straight_bench("straight");
    IdealCell straight;
    straight.knee = 10e-9;
    results = straight_bench.run(straight);
    CHECK_EQUAL(arc_of(results[0], "B-X@!A").cell_rise.index_1.size(), std::size_t(5));
}

TEST(characteriser_writes_specify_from_the_slowest_side_state) {
    Bench bench("specify");
    IdealCell ideal;
    const auto results = bench.run(ideal);
    std::ostringstream text;
    write_verilog(text, results[0], "test model");
    const std::string verilog = text.str();
    CHECK(verilog.find("assign XN = ~(A^B);") != std::string::npos);
    CHECK(verilog.find("if ((B == 1'b0)) (A => X) = (") != std::string::npos);
    CHECK(verilog.find("ifnone (A => X) = (") != std::string::npos);

    std::ostringstream library;
    write_liberty(library, "sumcell_typ_test", bench.corner, results);
    CHECK(library.str().find("when : \"!B\";") != std::string::npos);
    CHECK(library.str().find("timing_sense : negative_unate;") != std::string::npos);
    Corner other = bench.corner;
    other.name = "slow_test";
    std::ostringstream wrong;
    CHECK_THROWS(CharError, write_liberty(wrong, "sumcell_slow_test", other, results), "characterised at typ_test");
}

TEST(characteriser_fails_on_a_failed_run) {
    Bench bench("status");
    IdealCell ideal;
    ideal.status = 1;
    CHECK_THROWS(CharError, bench.run(ideal), "ngspice failed");
}

TEST(characteriser_fails_on_garbled_output) {
    Bench bench("garbled");
    IdealCell ideal;
    ideal.garble = "stage1.3.txt";
    CHECK_THROWS(CharError, bench.run(ideal), "unparsed value oops");

    Bench leakage_bench("garbled_leakage");
    IdealCell leaky;
    leaky.garble = "leakage";
    CHECK_THROWS(CharError, leakage_bench.run(leaky), "unparsed current");
}

TEST(characteriser_fails_on_a_missing_measurement) {
    Bench bench("missing");
    IdealCell ideal;
    ideal.omit = "stage1.7.txt";
    CHECK_THROWS(CharError, bench.run(ideal), "no waveform");

    Bench leakage_bench("missing_leakage");
    IdealCell leaky;
    leaky.omit = "leakage";
    CHECK_THROWS(CharError, leakage_bench.run(leaky), "no leakage of state");
}

// an output that moves after every window the retries allow is no table entry
TEST(characteriser_fails_when_an_output_never_settles) {
    Bench bench("late");
    IdealCell ideal;
    ideal.late = 1.0;
    CHECK_THROWS(CharError, bench.run(ideal), "has not settled");
}
