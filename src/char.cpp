// ==========================================================================
// char.cpp  characterisation of the cells with ngspice
// ==========================================================================
#include "char.hpp"

#include "latch.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;

namespace sumcell {

namespace {

// ramp start, settling band and bend test of the tables
constexpr double RAMP_START      = 20e-12;   // s
constexpr double SETTLED_BAND    = 0.02;     // of vdd, at the end of the window
constexpr double START_BAND      = 0.10;     // of vdd, at time zero
constexpr double BEND_RELATIVE   = 0.02;
constexpr double BEND_ABSOLUTE   = 1e-12;    // s
constexpr double FIRST_WINDOW    = 10e-9;    // s, beyond the ramp, for the calibration points
constexpr double LEAST_SETTLING  = 0.2e-9;   // s
constexpr double SETTLING_FACTOR = 3.0;
constexpr int    STEPS_A_WINDOW  = 200;

std::string number(double value) {
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// a whole field that is one finite number
bool read_number(const std::string& text, double& value) {
    std::size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == text.size() && std::isfinite(value);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

// --------------------------------------------------------------------------
// Corners and grid
// --------------------------------------------------------------------------

std::vector<Corner> parse_corners(const std::string& text, const std::string& source) {
    std::vector<Corner> corners;
    std::vector<std::set<std::string>> given;
    bool inside = false;
    std::istringstream lines(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(lines, line)) {
        ++number_of_line;
        const std::string where = source + ":" + std::to_string(number_of_line);
        const auto comment = line.find('#');
        const std::string content = trim(comment == std::string::npos ? line : line.substr(0, comment));
        if (content.empty()) continue;
        if (content[0] == '[') {
            inside = content == "[[corner]]";
            if (inside) {
                corners.emplace_back();
                given.emplace_back();
            }
            continue;
        }
        if (!inside) continue;
        const auto equals = content.find('=');
        if (equals == std::string::npos) throw CharError(where + ": unparsed line in a corner");
        const std::string key = trim(content.substr(0, equals));
        std::string value = trim(content.substr(equals + 1));
        Corner& corner = corners.back();
        if (key == "name" || key == "process") {
            if (value.size() < 2 || value.front() != '"' || value.back() != '"')
                throw CharError(where + ": " + key + " must be a quoted string");
            (key == "name" ? corner.name : corner.process) = value.substr(1, value.size() - 2);
        } else if (key == "vdd" || key == "temp") {
            double parsed = 0;
            if (!read_number(value, parsed)) throw CharError(where + ": " + key + " is no number: " + value);
            (key == "vdd" ? corner.vdd : corner.temp) = parsed;
        } else {
            throw CharError(where + ": corner key " + key + " is not supported by the characteriser");
        }
        if (!given.back().insert(key).second) throw CharError(where + ": " + key + " given twice");
    }
    for (std::size_t i = 0; i < corners.size(); ++i) {
        for (const char* key : {"name", "process", "vdd", "temp"}) {
            if (!given[i].count(key))
                throw CharError(source + ": corner " + std::to_string(i + 1) + " has no " + key);
        }
        const std::string& process = corners[i].process;
        if (process != "tt" && process != "ss" && process != "ff")
            throw CharError(source + ": corner " + corners[i].name + " has process " + process +
                            ", and the characteriser knows tt, ss and ff");
        if (corners[i].vdd <= 0) throw CharError(source + ": corner " + corners[i].name + " has no positive vdd");
    }
    if (corners.empty()) throw CharError(source + ": no [[corner]]");
    return corners;
}

std::vector<Corner> read_corners(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CharError(path + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_corners(text.str(), path);
}

// the kit's index ends, with the inner points where its delays bend most
Grid base_grid() {
    return Grid{{0.0186, 0.0966, 0.3294, 1.263, 2.5074}, {0.001, 0.0234, 0.0648, 0.18, 0.3}};
}

// --------------------------------------------------------------------------
// Waveforms and measurements
// --------------------------------------------------------------------------

Waveform parse_waveform(const std::string& text, const std::string& source, std::size_t columns) {
    Waveform wave;
    wave.columns.resize(columns);
    std::istringstream lines(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(lines, line)) {
        ++number_of_line;
        if (trim(line).empty()) continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            double value = 0;
            if (!read_number(field, value))
                throw CharError(source + ":" + std::to_string(number_of_line) + ": unparsed value " + field);
            row.push_back(value);
        }
        if (row.size() != columns + 1)
            throw CharError(source + ":" + std::to_string(number_of_line) + ": " + std::to_string(row.size()) +
                            " values, expected " + std::to_string(columns + 1));
        if (!wave.time.empty() && row[0] < wave.time.back())
            throw CharError(source + ":" + std::to_string(number_of_line) + ": time runs backwards");
        wave.time.push_back(row[0]);
        for (std::size_t c = 0; c < columns; ++c) wave.columns[c].push_back(row[c + 1]);
    }
    if (wave.time.size() < 2) throw CharError(source + ": fewer than two samples");
    return wave;
}

Waveform read_waveform(const std::string& path, std::size_t columns) {
    std::ifstream in(path);
    if (!in) throw CharError(path + ": no waveform");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_waveform(text.str(), path, columns);
}

double crossing(const std::vector<double>& time, const std::vector<double>& values, double level, bool rising,
                double from, double to) {
    if (time.size() != values.size() || time.size() < 2) throw CharError("crossing: no waveform");
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = values[i - 1];
        const double after = values[i];
        const bool passes = rising ? (before < level && after >= level) : (before > level && after <= level);
        if (!passes) continue;
        const double at = time[i - 1] + (time[i] - time[i - 1]) * (level - before) / (after - before);
        if (at < from) continue;
        if (at > to) break;
        return at;
    }
    std::ostringstream reason;
    reason << "no " << (rising ? "rising" : "falling") << " crossing of " << level << " between " << from << " and "
           << to << " s";
    throw CharError(reason.str());
}

double integral(const std::vector<double>& time, const std::vector<double>& values) {
    if (time.size() != values.size() || time.size() < 2) throw CharError("integral: no waveform");
    double sum = 0;
    for (std::size_t i = 1; i < time.size(); ++i) sum += 0.5 * (values[i] + values[i - 1]) * (time[i] - time[i - 1]);
    return sum;
}

std::size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw CharError("no side state to choose from");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < delays.size(); ++i)
        if (delays[i] > delays[worst]) worst = i;
    return worst;
}

double Table::at(double slew, double load) const {
    for (std::size_t i = 0; i < index_1.size(); ++i) {
        for (std::size_t j = 0; j < index_2.size(); ++j) {
            if (index_1[i] == slew && index_2[j] == load) return values.at(i).at(j);
        }
    }
    throw CharError("no table entry at slew " + number(slew) + " ns and load " + number(load) + " pF");
}

std::string spice_number(double value) {
    return number(value);
}

std::string deck_models(const Corner& corner, const std::string& netlist, const std::string& pdk_root) {
    const std::string root = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::ostringstream text;
    text << ".lib " << root << "cornerMOSlv.lib mos_" << corner.process << "\n"
         << ".lib " << root << "cornerMOShv.lib mos_" << corner.process << "\n"
         << ".lib " << root << "cornerRES.lib res_typ\n"
         << ".lib " << root << "cornerCAP.lib cap_typ\n"
         << ".lib " << root << "cornerHBT.lib hbt_typ\n"
         << ".lib " << root << "cornerDIO.lib dio_" << corner.process << "\n"
         << ".include " << root << "sg13g2_bondpad.lib\n"
         << ".option seed=1\n"
         << ".temp " << number(corner.temp) << "\n"
         << ".param vdd=" << number(corner.vdd) << "\n"
         << ".include \"" << netlist << "\"\n";
    return text.str();
}

std::string deck_spiceinit(const std::string& pdk_root) {
    const std::string osdi = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
           "osdi " + osdi + "mosvar.osdi\nosdi " + osdi + "psp103.osdi\nosdi " + osdi +
           "psp103_nqs.osdi\nosdi " + osdi + "r3_cmc.osdi\n";
}

std::string deck_options(double abstol) {
    return ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=" + number(abstol) + "\n";
}

int available_cores() {
    // Cpus_allowed_list follows taskset, where hardware_concurrency counts every core
    std::ifstream status("/proc/self/status");
    std::string line;
    while (std::getline(status, line)) {
        if (line.rfind("Cpus_allowed_list:", 0) != 0) continue;
        int count = 0;
        std::istringstream ranges(line.substr(line.find(':') + 1));
        std::string range;
        while (std::getline(ranges, range, ',')) {
            range = trim(range);
            const auto dash = range.find('-');
            try {
                if (dash == std::string::npos) {
                    std::stoi(range);
                    ++count;
                } else {
                    count += std::stoi(range.substr(dash + 1)) - std::stoi(range.substr(0, dash)) + 1;
                }
            } catch (const std::exception&) {
                count = 0;
                break;
            }
        }
        if (count > 0) return count;
    }
    const unsigned cores = std::thread::hardware_concurrency();
    return cores > 0 ? static_cast<int>(cores) : 1;
}

int run_ngspice(const std::string& folder, const std::string& deck) {
    const std::string command = "cd '" + folder + "' && OMP_NUM_THREADS=1 ngspice -b '" + deck + "' > '" + deck +
                                ".log' 2>&1";
    return std::system(command.c_str());
}

std::vector<Leakage> parse_leakage(const std::string& text, const std::string& source,
                                   const std::vector<Assignment>& states, const std::vector<std::string>& inputs,
                                   double vdd) {
    std::map<std::size_t, double> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("leakage ", 0) != 0) continue;
        std::istringstream fields(line.substr(8));
        std::size_t k = 0;
        if (!(fields >> k) || k >= states.size()) throw CharError(source + ": unparsed line: " + line);
        std::vector<double> currents;
        std::string value;
        while (fields >> value) {
            double current = 0;
            if (!read_number(value, current)) throw CharError(source + ": unparsed current in line: " + line);
            currents.push_back(current);
        }
        if (currents.size() != inputs.size() + 1)
            throw CharError(source + ": " + std::to_string(currents.size()) + " currents in line, expected " +
                            std::to_string(inputs.size() + 1) + ": " + line);
        if (found.count(k)) throw CharError(source + ": state " + std::to_string(k) + " twice");

        // every source's power, the inputs' gate leakage included
        double power = -currents[0] * vdd;
        for (std::size_t i = 0; i < inputs.size(); ++i) {
            const auto level = states[k].find(inputs[i]);
            if (level == states[k].end()) throw CharError(source + ": state without input " + inputs[i]);
            power -= currents[i + 1] * (level->second ? vdd : 0.0);
        }
        found[k] = power;
    }
    std::vector<Leakage> result;
    for (std::size_t k = 0; k < states.size(); ++k) {
        if (!found.count(k)) throw CharError(source + ": no leakage of state " + state_when(states[k]));
        result.push_back(Leakage{states[k], found[k]});
    }
    return result;
}

namespace {

// --------------------------------------------------------------------------
// Jobs
// --------------------------------------------------------------------------

struct Job {
    const CellSource* cell = nullptr;
    const Corner* corner = nullptr;
    std::string input;          // empty for the leakage job
    Assignment side;
    std::vector<Arc> arcs;      // outputs that follow the input in this side state
    int latch_task = -1;        // index into latch_tasks(), for a latch cell's jobs
    std::string folder;
    std::string name;
};

struct Point {
    double slew = 0;  // ns
    double load = 0;  // pF
    bool operator<(const Point& other) const {
        return slew < other.slew || (slew == other.slew && load < other.load);
    }
};

struct OutputEdge {
    double delay = 0;       // s
    double transition = 0;  // s
};

struct EdgeResult {
    std::vector<OutputEdge> outputs;  // in the job's arc order
    double energy = 0;                // J, split over the switching outputs later
    double charge = 0;                // C, into the input pin
};

struct PointResult {
    EdgeResult rise;  // input rising
    EdgeResult fall;
};

struct JobResult {
    std::vector<ArcTables> arcs;
    std::vector<double> rise_charge;
    std::vector<double> fall_charge;
    std::vector<Leakage> leakage;
    std::optional<LatchPart> latch;
    int transients = 0;
};

std::string job_folder_name(const std::string& input, const Assignment& side) {
    std::string name = input;
    for (const auto& [pin, level] : side) name += "_" + pin + (level ? "1" : "0");
    return name;
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw CharError(path.string() + ": cannot write");
}

class JobRunner {
public:
    JobRunner(const Job& job, const CharOptions& options) : job_(job), options_(options) {}

    JobResult run() {
        fs::create_directories(job_.folder);
        write_spiceinit();
        if (job_.latch_task >= 0) {
            LatchJob latch;
            latch.cell = job_.cell;
            latch.corner = job_.corner;
            latch.options = &options_;
            latch.task = latch_tasks().at(static_cast<std::size_t>(job_.latch_task));
            latch.folder = job_.folder;
            latch.name = job_.name;
            JobResult result;
            result.latch = run_latch_task(latch);
            result.transients = result.latch->transients;
            return result;
        }
        if (job_.input.empty()) return leakage();
        return arcs();
    }

private:
    const Job& job_;
    const CharOptions& options_;
    int transients_ = 0;
    int stage_ = 0;
    double settle_base_ = 0;      // s, delay plus transition at the least load
    double settle_per_load_ = 0;  // s per pF

    double vdd() const { return job_.corner->vdd; }

    std::string models() const { return deck_models(*job_.corner, job_.cell->netlist, options_.pdk_root); }

    void write_spiceinit() const {
        write_text(fs::path(job_.folder) / ".spiceinit", deck_spiceinit(options_.pdk_root));
    }

    // instance, supplies, inputs at their side state and one load an output
    std::string circuit(const std::string& swept) const {
        std::ostringstream text;
        text << "xdut";
        for (const std::string& port : job_.cell->ports) text << " " << lower(port);
        text << " " << job_.cell->name << "\n"
             << "vvdd vdd 0 " << number(vdd()) << "\n"
             << "vvss vss 0 0\n";
        for (const std::string& pin : job_.cell->function.inputs) {
            if (pin == swept) {
                text << "v" << lower(pin) << " " << lower(pin) << " 0 pwl(0 0 1000 0)\n";
            } else {
                const auto level = job_.side.find(pin);
                text << "v" << lower(pin) << " " << lower(pin) << " 0 dc "
                     << number(level != job_.side.end() && level->second ? vdd() : 0.0) << "\n";
            }
        }
        for (const auto& [output, expression] : job_.cell->function.outputs)
            text << "cload_" << lower(output) << " " << lower(output) << " 0 1f\n";
        return text.str();
    }

    void run_deck(const std::string& deck, const std::string& text) {
        write_text(fs::path(job_.folder) / deck, text);
        const int status = options_.runner(job_.folder, deck);
        if (status != 0)
            throw CharError(job_.name + ": ngspice failed on " + deck + " (status " + std::to_string(status) +
                            "), see " + job_.folder + "/" + deck + ".log");
    }

    // ----------------------------------------------------------------------
    // Leakage
    // ----------------------------------------------------------------------

    JobResult leakage() {
        const auto states = input_states(job_.cell->function.inputs);
        std::ostringstream deck;
        deck << "* leakage of " << job_.cell->name << " at " << job_.corner->name << "\n"
             << models() << circuit("") << deck_options(1e-15) << ".control\n";
        for (std::size_t k = 0; k < states.size(); ++k) {
            for (const auto& [pin, level] : states[k])
                deck << "alter v" << lower(pin) << " dc = " << number(level ? vdd() : 0.0) << "\n";
            deck << "op\necho \"leakage " << k << " $&vvdd#branch";
            for (const std::string& pin : job_.cell->function.inputs) deck << " $&v" << lower(pin) << "#branch";
            deck << "\"\ndestroy all\n";
        }
        deck << "quit\n.endc\n.end\n";
        run_deck("leakage.sp", deck.str());

        const fs::path log = fs::path(job_.folder) / "leakage.sp.log";
        std::ifstream in(log);
        if (!in) throw CharError(job_.name + ": no log of leakage.sp");
        std::ostringstream text;
        text << in.rdbuf();
        JobResult result;
        result.leakage = parse_leakage(text.str(), log.string(), states, job_.cell->function.inputs, vdd());
        return result;
    }

    // ----------------------------------------------------------------------
    // Transients
    // ----------------------------------------------------------------------

    static double ramp(double slew_ns) { return slew_ns * 1e-9 / 0.6; }

    double window(const Point& point) const {
        const double settling = settle_base_ + settle_per_load_ * point.load;
        return RAMP_START + ramp(point.slew) + std::max(LEAST_SETTLING, SETTLING_FACTOR * settling);
    }

    std::string columns() const {
        std::string text = "v(" + lower(job_.input) + ")";
        for (const Arc& arc : job_.arcs) text += " v(" + lower(arc.output) + ")";
        text += " i(v" + lower(job_.input) + ") i(vvdd)";
        return text;
    }

    // one deck for the points, a rising and a falling input each
    std::map<Point, std::pair<std::optional<EdgeResult>, std::optional<EdgeResult>>> simulate(
        const std::vector<std::pair<Point, double>>& points) {
        const std::string stage = "stage" + std::to_string(stage_++);
        std::ostringstream deck;
        deck << "* " << job_.name << " " << stage << " at " << job_.corner->process << ", " << number(vdd())
             << " V, " << number(job_.corner->temp) << " C\n"
             << models() << circuit(job_.input) << deck_options(vdd() * 1e-9) << ".control\nset wr_singlescale\n"
             << "save " << columns() << "\n";
        int file = 0;
        for (const auto& [point, length] : points) {
            for (const bool rising : {true, false}) {
                const double low = rising ? 0.0 : vdd();
                const double high = rising ? vdd() : 0.0;
                for (const auto& [output, expression] : job_.cell->function.outputs)
                    deck << "alter cload_" << lower(output) << " = " << number(point.load * 1e-12) << "\n";
                deck << "alter @v" << lower(job_.input) << "[pwl] = [ 0 " << number(low) << " "
                     << number(RAMP_START) << " " << number(low) << " " << number(RAMP_START + ramp(point.slew))
                     << " " << number(high) << " 1000 " << number(high) << " ]\n";
                const double step = length / STEPS_A_WINDOW;
                deck << "tran " << number(step) << " " << number(length) << " 0 " << number(step) << "\n"
                     << "wrdata " << stage << "." << file++ << ".txt " << columns() << "\n"
                     << "destroy all\n";
            }
        }
        deck << "quit\n.endc\n.end\n";
        run_deck(stage + ".sp", deck.str());

        std::map<Point, std::pair<std::optional<EdgeResult>, std::optional<EdgeResult>>> results;
        file = 0;
        for (const auto& [point, length] : points) {
            auto& entry = results[point];
            for (const bool rising : {true, false}) {
                const std::string path = job_.folder + "/" + stage + "." + std::to_string(file++) + ".txt";
                const Waveform wave = read_waveform(path, job_.arcs.size() + 3);
                ++transients_;
                (rising ? entry.first : entry.second) = measure(wave, point, rising, path);
            }
        }
        return results;
    }

    // the edge's figures, or nothing when an output has not settled by the window's end
    std::optional<EdgeResult> measure(const Waveform& wave, const Point& point, bool rising,
                                      const std::string& path) const {
        const double supply = vdd();
        const double end = wave.time.back();
        const auto& input = wave.columns[0];
        const auto& input_current = wave.columns[job_.arcs.size() + 1];
        const auto& supply_current = wave.columns[job_.arcs.size() + 2];

        EdgeResult result;
        int switching_high = 0;
        for (std::size_t k = 0; k < job_.arcs.size(); ++k) {
            const auto& output = wave.columns[k + 1];
            const bool high = rising == job_.arcs[k].positive;
            const double start_level = high ? 0.0 : supply;
            const double final_level = high ? supply : 0.0;
            if (std::abs(output.front() - start_level) > START_BAND * supply)
                throw CharError(path + ": " + job_.arcs[k].output + " starts at " + number(output.front()) +
                                " V, not at the " + (high ? "low" : "high") + " rail that the function gives");
            if (std::abs(output.back() - final_level) > SETTLED_BAND * supply) return std::nullopt;
            try {
                const double input_half = crossing(wave.time, input, supply / 2, rising, 0, end);
                const double half = crossing(wave.time, output, supply / 2, high, 0, end);
                const double low_point = crossing(wave.time, output, 0.2 * supply, high, 0, end);
                const double high_point = crossing(wave.time, output, 0.8 * supply, high, 0, end);
                result.outputs.push_back(OutputEdge{half - input_half, high ? high_point - low_point
                                                                            : low_point - high_point});
            } catch (const CharError& error) {
                throw CharError(path + ": " + job_.arcs[k].output + ": " + error.what());
            }
            switching_high += high;
        }
        std::vector<double> power(supply_current.size());
        for (std::size_t i = 0; i < power.size(); ++i) power[i] = -supply_current[i] * supply;
        const double leakage = 0.5 * (power.front() + power.back());
        result.energy = integral(wave.time, power) - leakage * end -
                        switching_high * point.load * 1e-12 * supply * supply;
        const double charge = integral(wave.time, input_current);
        result.charge = rising ? -charge : charge;
        return result;
    }

    // every point until settled, doubling the window of those that are not
    std::map<Point, PointResult> settle(const std::vector<Point>& points, bool calibrating) {
        std::vector<std::pair<Point, double>> pending;
        for (const Point& point : points)
            pending.emplace_back(point, calibrating ? RAMP_START + ramp(point.slew) + FIRST_WINDOW : window(point));
        std::map<Point, PointResult> done;
        for (int attempt = 0; !pending.empty(); ++attempt) {
            if (attempt > options_.retries + (calibrating ? 2 : 0)) {
                const Point& point = pending.front().first;
                throw CharError(job_.name + ": an output has not settled at slew " + number(point.slew) +
                                " ns, load " + number(point.load) + " pF within " +
                                number(pending.front().second * 1e9) + " ns");
            }
            const auto results = simulate(pending);
            std::vector<std::pair<Point, double>> again;
            for (const auto& [point, length] : pending) {
                const auto& [rise, fall] = results.at(point);
                if (rise && fall) {
                    done[point] = PointResult{*rise, *fall};
                } else {
                    again.emplace_back(point, 2 * length);
                }
            }
            pending = again;
        }
        return done;
    }

    void calibrate(const Grid& grid) {
        const Point least{grid.slews.back(), grid.loads.front()};
        const Point most{grid.slews.back(), grid.loads.back()};
        const auto results = settle({least, most}, true);
        auto span = [&](const Point& point) {
            double longest = 0;
            for (const EdgeResult* edge : {&results.at(point).rise, &results.at(point).fall}) {
                for (const OutputEdge& output : edge->outputs)
                    longest = std::max(longest, std::max(output.delay, 0.0) + output.transition);
            }
            return longest;
        };
        settle_base_ = span(least);
        settle_per_load_ = std::max(0.0, (span(most) - span(least)) / (most.load - least.load));
    }

    // ----------------------------------------------------------------------
    // Grid and bends
    // ----------------------------------------------------------------------

    // the figures compared at a bend: delay and transition of every output at both edges
    static std::vector<double> figures(const PointResult& result) {
        std::vector<double> values;
        for (const EdgeResult* edge : {&result.rise, &result.fall}) {
            for (const OutputEdge& output : edge->outputs) {
                values.push_back(output.delay);
                values.push_back(output.transition);
            }
        }
        return values;
    }

    static double bend_error(const PointResult& left, const PointResult& right, const PointResult& middle,
                             double share) {
        const auto a = figures(left);
        const auto b = figures(right);
        const auto m = figures(middle);
        double worst = 0;
        for (std::size_t i = 0; i < m.size(); ++i) {
            const double line = a[i] + share * (b[i] - a[i]);
            const double allowed = std::max(BEND_RELATIVE * std::abs(m[i]), BEND_ABSOLUTE);
            worst = std::max(worst, std::abs(line - m[i]) / allowed);
        }
        return worst;
    }

    // midpoints of the intervals whose straight line misses the simulated point, worst first
    std::vector<double> bends(const std::vector<double>& index, bool slews, const std::vector<double>& ends,
                              std::map<Point, PointResult>& known) {
        std::vector<Point> probes;
        for (std::size_t i = 0; i + 1 < index.size(); ++i) {
            const double middle = 0.5 * (index[i] + index[i + 1]);
            for (const double other : ends) probes.push_back(slews ? Point{middle, other} : Point{other, middle});
        }
        const auto results = settle(probes, false);
        known.insert(results.begin(), results.end());

        std::vector<std::pair<double, double>> errors;
        for (std::size_t i = 0; i + 1 < index.size(); ++i) {
            const double middle = 0.5 * (index[i] + index[i + 1]);
            double worst = 0;
            for (const double other : ends) {
                const Point left = slews ? Point{index[i], other} : Point{other, index[i]};
                const Point right = slews ? Point{index[i + 1], other} : Point{other, index[i + 1]};
                const Point centre = slews ? Point{middle, other} : Point{other, middle};
                worst = std::max(worst, bend_error(known.at(left), known.at(right), known.at(centre), 0.5));
            }
            if (worst > 1) errors.emplace_back(worst, middle);
        }
        std::sort(errors.begin(), errors.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
        std::vector<double> added;
        for (std::size_t i = 0; i < errors.size() && static_cast<int>(i) < options_.added_points; ++i)
            added.push_back(errors[i].second);
        return added;
    }

    JobResult arcs() {
        Grid grid = base_grid();
        calibrate(grid);

        std::vector<Point> base;
        for (const double slew : grid.slews)
            for (const double load : grid.loads) base.push_back(Point{slew, load});
        std::map<Point, PointResult> known = settle(base, false);

        JobResult result;
        for (const Point& point : base) {
            result.rise_charge.push_back(known.at(point).rise.charge);
            result.fall_charge.push_back(known.at(point).fall.charge);
        }

        const auto added_slews = bends(grid.slews, true, {grid.loads.front(), grid.loads.back()}, known);
        const auto added_loads = bends(grid.loads, false, {grid.slews.front(), grid.slews.back()}, known);
        grid.slews.insert(grid.slews.end(), added_slews.begin(), added_slews.end());
        grid.loads.insert(grid.loads.end(), added_loads.begin(), added_loads.end());
        std::sort(grid.slews.begin(), grid.slews.end());
        std::sort(grid.loads.begin(), grid.loads.end());

        std::vector<Point> missing;
        for (const double slew : grid.slews)
            for (const double load : grid.loads)
                if (!known.count(Point{slew, load})) missing.push_back(Point{slew, load});
        if (!missing.empty()) {
            const auto extra = settle(missing, false);
            known.insert(extra.begin(), extra.end());
        }

        for (std::size_t k = 0; k < job_.arcs.size(); ++k) result.arcs.push_back(tables(grid, known, k));
        result.transients = transients_;
        return result;
    }

    // the tables of output k, energies split evenly over the outputs that switch together
    ArcTables tables(const Grid& grid, const std::map<Point, PointResult>& known, std::size_t k) const {
        const Arc& arc = job_.arcs[k];
        ArcTables out;
        out.arc = arc;
        for (Table* table : {&out.cell_rise, &out.cell_fall, &out.rise_transition, &out.fall_transition,
                             &out.rise_power, &out.fall_power}) {
            table->index_1 = grid.slews;
            table->index_2 = grid.loads;
            table->values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
        }
        const double share = 1.0 / job_.arcs.size();
        for (std::size_t i = 0; i < grid.slews.size(); ++i) {
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                const PointResult& point = known.at(Point{grid.slews[i], grid.loads[j]});
                const EdgeResult& up = arc.positive ? point.rise : point.fall;      // output rising
                const EdgeResult& down = arc.positive ? point.fall : point.rise;    // output falling
                out.cell_rise.values[i][j] = up.outputs[k].delay * 1e9;
                out.rise_transition.values[i][j] = up.outputs[k].transition * 1e9;
                out.rise_power.values[i][j] = up.energy * share * 1e12;
                out.cell_fall.values[i][j] = down.outputs[k].delay * 1e9;
                out.fall_transition.values[i][j] = down.outputs[k].transition * 1e9;
                out.fall_power.values[i][j] = down.energy * share * 1e12;
            }
        }
        return out;
    }
};

// --------------------------------------------------------------------------
// Pool
// --------------------------------------------------------------------------

std::vector<Job> plan_jobs(const std::vector<CellSource>& cells, const std::vector<Corner>& corners,
                           const std::string& run_folder) {
    std::vector<Job> jobs;
    for (const Corner& corner : corners) {
        for (const CellSource& cell : cells) {
            const std::string base = run_folder + "/" + corner.name + "/" + cell.name + "/";
            if (!cell.function.latches.empty()) {
                // the data arc through the open latch and read stage, then the latch's own tasks
                const LatchGroup& group = cell.function.latches.front();
                Job data;
                data.cell = &cell;
                data.corner = &corner;
                data.input = group.data_in;
                data.side = {{group.enable, true}, {group.complement, false}, {group.output_enable, true}};
                data.arcs = {Arc{group.data_in, group.output, {}, true}};
                data.folder = base + group.data_in;
                data.name = cell.name + "/" + corner.name + "/" + group.data_in;
                jobs.push_back(data);
                const auto tasks = latch_tasks();
                for (std::size_t k = 0; k < tasks.size(); ++k) {
                    Job task;
                    task.cell = &cell;
                    task.corner = &corner;
                    task.latch_task = static_cast<int>(k);
                    task.folder = base + latch_task_name(tasks[k]);
                    task.name = cell.name + "/" + corner.name + "/" + latch_task_name(tasks[k]);
                    jobs.push_back(task);
                }
                continue;
            }
            Job leakage;
            leakage.cell = &cell;
            leakage.corner = &corner;
            leakage.folder = base + "leakage";
            leakage.name = cell.name + "/" + corner.name + "/leakage";
            jobs.push_back(leakage);

            std::map<std::pair<std::string, Assignment>, std::vector<Arc>> groups;
            std::vector<std::pair<std::string, Assignment>> order;
            for (const Arc& arc : sensitised_arcs(cell.function)) {
                const auto key = std::make_pair(arc.input, arc.side);
                if (!groups.count(key)) order.push_back(key);
                groups[key].push_back(arc);
            }
            for (const auto& key : order) {
                Job job;
                job.cell = &cell;
                job.corner = &corner;
                job.input = key.first;
                job.side = key.second;
                job.arcs = groups[key];
                const std::string name = job_folder_name(key.first, key.second);
                job.folder = base + name;
                job.name = cell.name + "/" + corner.name + "/" + name;
                jobs.push_back(job);
            }
        }
    }
    return jobs;
}

double mean(const std::vector<double>& values) {
    double sum = 0;
    for (const double value : values) sum += value;
    return values.empty() ? 0 : sum / values.size();
}

}  // namespace

std::vector<CellResult> characterise(const std::vector<CellSource>& cells, const std::vector<Corner>& corners,
                                     const CharOptions& options) {
    const std::vector<Job> jobs = plan_jobs(cells, corners, fs::absolute(options.run_folder).string());
    std::vector<std::optional<JobResult>> results(jobs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};
    std::mutex guard;
    std::string failure;

    auto worker = [&]() {
        while (!stop) {
            const std::size_t index = next++;
            if (index >= jobs.size()) return;
            try {
                fs::remove_all(jobs[index].folder);
                results[index] = JobRunner(jobs[index], options).run();
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(guard);
                if (failure.empty()) failure = error.what();
                stop = true;
            }
        }
    };
    std::vector<std::thread> pool;
    const int size = std::max(1, std::min<int>(options.workers, static_cast<int>(jobs.size())));
    for (int i = 0; i < size; ++i) pool.emplace_back(worker);
    for (std::thread& thread : pool) thread.join();
    if (!failure.empty()) throw CharError(failure);

    std::vector<CellResult> cell_results;
    for (const Corner& corner : corners) {
        for (const CellSource& cell : cells) {
            CellResult out;
            out.cell = cell.name;
            out.corner = corner;
            out.area = cell.area;
            out.ports = cell.signal_ports;
            out.function = cell.function;
            std::map<std::string, std::vector<double>> rise, fall;
            std::vector<LatchPart> parts;
            std::vector<double> output_charge;
            for (std::size_t i = 0; i < jobs.size(); ++i) {
                if (jobs[i].cell != &cell || jobs[i].corner != &corner) continue;
                if (!results[i]) throw CharError(jobs[i].name + ": no result");
                const JobResult& result = *results[i];
                out.transients += result.transients;
                out.arcs.insert(out.arcs.end(), result.arcs.begin(), result.arcs.end());
                if (result.latch) {
                    const LatchPart& part = *result.latch;
                    parts.push_back(part);
                    if (jobs[i].latch_task == 0) out.leakage = part.leakage;
                    for (const auto& [pin, charges] : part.rise_charge)
                        rise[pin].insert(rise[pin].end(), charges.begin(), charges.end());
                    for (const auto& [pin, charges] : part.fall_charge)
                        fall[pin].insert(fall[pin].end(), charges.begin(), charges.end());
                    output_charge.insert(output_charge.end(), part.output_charge.begin(), part.output_charge.end());
                } else if (jobs[i].input.empty()) {
                    out.leakage = result.leakage;
                } else {
                    auto& up = rise[jobs[i].input];
                    auto& down = fall[jobs[i].input];
                    up.insert(up.end(), result.rise_charge.begin(), result.rise_charge.end());
                    down.insert(down.end(), result.fall_charge.begin(), result.fall_charge.end());
                }
            }
            if (!cell.function.latches.empty()) {
                LatchTables tables = merge_latch_parts(cell.function.latches.front(), parts);
                if (output_charge.size() < 2) throw CharError(cell.name + ": no charge of the output's swing");
                std::vector<double> up, down;
                for (std::size_t k = 0; k < output_charge.size(); ++k) (k % 2 ? down : up).push_back(output_charge[k]);
                tables.output_capacitance = {mean(up) / corner.vdd * 1e12, mean(down) / corner.vdd * 1e12};
                out.latches.push_back(tables);
            }
            for (const std::string& pin : cell.function.inputs) {
                if (!rise.count(pin) || !fall.count(pin)) throw CharError(cell.name + ": input " + pin + " has no arc");
                out.capacitance[pin] = {mean(rise[pin]) / corner.vdd * 1e12, mean(fall[pin]) / corner.vdd * 1e12};
            }
            cell_results.push_back(out);
        }
    }
    return cell_results;
}

}  // namespace sumcell
