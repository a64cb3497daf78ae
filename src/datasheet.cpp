// ==========================================================================
// datasheet.cpp  one-page cell datasheet and its delay plot
// ==========================================================================
#include "datasheet.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <tuple>

#include "devices.hpp"
#include "logic.hpp"
#include "text.hpp"

namespace sumcell {

// --------------------------------------------------------------------------
// Limits and LEF
// --------------------------------------------------------------------------

SpecLimit parse_spec_limit(const std::string& text, const std::string& source, const std::string& row) {
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool inside = false;
    bool found = false;
    SpecLimit limit;
    std::string name;
    std::map<std::string, std::pair<std::string, int>> keys;

    // the [[spec]] table whose name is row, closed by the next table header or the end
    auto close = [&]() {
        if (!inside || name != row) return;
        if (found) throw DatasheetError(source + ": spec row " + row + " given twice");
        found = true;
        limit.row = row;
        if (!keys.count("max")) throw DatasheetError(source + ": spec row " + row + " has no max");
        const auto& [value, line_of_max] = keys.at("max");
        limit.max = input_number(value, source + ":" + std::to_string(line_of_max) + ": max");
        if (keys.count("about")) limit.about = keys.at("about").first;
    };
    while (std::getline(stream, line)) {
        ++number;
        std::string content = trim(line);
        if (content.empty() || content[0] == '#') continue;
        if (content[0] == '[') {
            close();
            inside = content == "[[spec]]";
            name.clear();
            keys.clear();
            continue;
        }
        if (!inside) continue;
        const auto equals = content.find('=');
        if (equals == std::string::npos) continue;
        const std::string key = trim(content.substr(0, equals));
        std::string value = trim(content.substr(equals + 1));
        if (!value.empty() && value[0] == '"') {
            const auto end = value.find('"', 1);
            if (end == std::string::npos) throw DatasheetError(source + ":" + std::to_string(number) + ": unterminated string");
            value = value.substr(1, end - 1);
        } else {
            value = trim(value.substr(0, value.find('#')));
        }
        if (key == "name") name = value;
        keys[key] = {value, number};
    }
    close();
    if (!found) throw DatasheetError(source + ": no spec row " + row);
    return limit;
}

std::pair<double, double> parse_lef_size(const std::string& text, const std::string& source, const std::string& cell) {
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(stream, line)) {
        ++number;
        const std::vector<std::string> tokens = words(line);
        if (tokens.size() >= 2 && tokens[0] == "MACRO") inside = tokens[1] == cell;
        if (tokens.size() >= 2 && tokens[0] == "END" && tokens[1] == cell) inside = false;
        if (!inside || tokens.empty() || tokens[0] != "SIZE") continue;
        const std::string at = source + ":" + std::to_string(number);
        if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";") throw DatasheetError(at + ": SIZE is not 'SIZE w BY h ;'");
        return {input_number(tokens[1], at + ": SIZE"), input_number(tokens[3], at + ": SIZE")};
    }
    throw DatasheetError(source + ": no SIZE of macro " + cell);
}


// --------------------------------------------------------------------------
// Inputs
// --------------------------------------------------------------------------

DatasheetInputs read_datasheet_inputs(const std::string& cell, const DatasheetPaths& paths) {
    DatasheetInputs inputs;
    inputs.views = read_cell_views(cell, paths);
    const std::string lef = paths.lef + "/" + cell + ".lef";
    std::tie(inputs.width, inputs.height) = parse_lef_size(read_input(lef, "run make update-views"), lef, cell);
    const std::string& row = inputs.views.notes.benches.area_row;
    if (!row.empty()) inputs.area_limit = parse_spec_limit(read_input(paths.limits, ""), paths.limits, row);
    return inputs;
}

// --------------------------------------------------------------------------
// Page
// --------------------------------------------------------------------------

std::size_t page_words(const std::string& text) {
    std::size_t total = 0;
    for (const std::string& word : words(text))
        total += std::any_of(word.begin(), word.end(), [](unsigned char c) { return std::isalnum(c) != 0; });
    return total;
}

std::string plot_file(const std::string& cell) { return cell + "_delay.svg"; }

std::string picture_file(const std::string& cell) { return cell + ".png"; }

int picture_width(double cell_width) {
    return static_cast<int>(std::lround((cell_width + 2 * PICTURE_MARGIN) * PICTURE_SCALE));
}

namespace {

// the worst delay, its transition, the mean internal energy over input edges and the mean leakage
struct Summary {
    std::string arc;
    double delay = 0, transition = 0, energy = 0, leakage = 0;
};

Summary summary_of(const LibertyCell& cell) {
    Summary summary;
    const ArcEdge worst = worst_delay(cell, SPECIFY_SLEW, SPECIFY_LOAD);
    summary.arc = describe_edge(cell.arcs[worst.arc], worst.rising);
    summary.delay = worst.delay;
    summary.transition = worst.transition;
    const std::vector<InputEvent> events = input_events(cell, SPECIFY_SLEW, SPECIFY_LOAD);
    for (const InputEvent& event : events) summary.energy += event.energy;
    summary.energy /= static_cast<double>(events.size());
    summary.leakage = cell.leakage_mean;
    return summary;
}

std::string capacitance(const LibertyPin& pin) {
    if (pin.direction == "input") return figure(pin.capacitance * 1e3);
    if (pin.direction == "inout") {
        const std::string least = pin.min_capacitance > 0 ? exact(pin.min_capacitance * 1e3) + " " : "";
        return figure(pin.capacitance * 1e3) + " off, load " + least + "to " + exact(pin.max_capacitance * 1e3);
    }
    return "load " + exact(pin.min_capacitance * 1e3) + " to " + exact(pin.max_capacitance * 1e3);
}

// truth table from the function of each output pin
void write_truth_table(std::ostream& out, const LibertyCell& cell) {
    std::vector<std::string> inputs, outputs;
    for (const LibertyPin& pin : cell.pins) (pin.direction == "input" ? inputs : outputs).push_back(pin.name);
    std::vector<std::string> header = inputs;
    header.insert(header.end(), outputs.begin(), outputs.end());
    out << "## 1 Function\n\n"
        << "The truth table below is evaluated from the function of each output pin.\n\n"
        << table_row(header) << table_rule(header.size());
    std::vector<std::pair<std::string, Expression>> functions;
    for (const std::string& output : outputs) functions.emplace_back(output, Expression::parse(cell.pin(output).function));
    for (const Assignment& state : input_states(inputs)) {
        std::vector<std::string> cells;
        for (const std::string& input : inputs) cells.push_back(state.at(input) ? "1" : "0");
        for (const auto& [output, expression] : functions) cells.push_back(expression.evaluate(state) ? "1" : "0");
        out << table_row(cells);
    }
}

// function table of a latch, from its latch group and the output's function and three-state condition
void write_function_table(std::ostream& out, const LibertyCell& cell, const LatchView& view) {
    const LibertyPin& output = cell.pin(view.output);
    const LibertyLatch& latch = cell.latches.front();
    const Expression function = Expression::parse(output.function);
    const Expression floating = Expression::parse(output.three_state);
    auto shown = [&](bool stored) {
        return function.evaluate({{latch.state, stored}, {latch.inverse, !stored}});
    };
    std::string held;
    if (shown(true) && !shown(false)) held = "stored bit";
    else if (!shown(true) && shown(false)) held = "inverse of the stored bit";
    else held = shown(true) ? "1" : "0";

    std::vector<std::string> header = {view.enable};
    if (!view.complement.empty()) header.push_back(view.complement);
    header.push_back(view.output_enable);
    header.push_back(view.data);
    header.push_back("Stored bit");
    header.push_back(view.output);
    out << "## 1 Function\n\n"
        << "The function table below follows from the latch group and the three-state condition of " << view.output
        << ". X marks an input that does not matter.\n\n"
        << table_row(header) << table_rule(header.size());
    auto row = [&](bool enable, bool reading, const std::string& data, const std::string& stored,
                   const std::string& driven) {
        std::vector<std::string> cells = {enable ? "1" : "0"};
        if (!view.complement.empty()) cells.push_back(enable ? "0" : "1");
        cells.push_back(reading ? "1" : "0");
        cells.push_back(data);
        cells.push_back(stored);
        cells.push_back(floating.evaluate({{view.output_enable, reading}}) ? "Z" : driven);
        out << table_row(cells);
    };
    for (const bool reading : {view.driven_high, !view.driven_high})
        for (const bool data : {false, true}) row(true, reading, data ? "1" : "0", data ? "1" : "0", shown(data) ? "1" : "0");
    for (const bool reading : {view.driven_high, !view.driven_high}) row(false, reading, "X", "hold", held);
}

// inputs first, each with its capacitance or load range at both corners
void write_pins(std::ostream& out, const CellViews& views, const std::string corners[2]) {
    const LibertyCell& typical = views.typical.cell(views.cell);
    const bool latch = typical.latch();
    std::string output_pin, enable, data, output_enable;
    if (latch) {
        const LatchView view = latch_view(typical);
        output_pin = view.output;
        enable = view.enable;
        data = view.data;
        output_enable = view.output_enable;
    }
    out << "\n## 2 Pins\n\n"
        << (latch ? "The following table lists the mean rise and fall capacitance of each pin, " + output_pin +
                        " with its driver off.\n\n"
                  : "The following table lists the mean rise and fall capacitance of each input and the load range of "
                    "each output.\n\n")
        << table_row({"Pin", "Direction", "Function", corners[0] + " (fF)", corners[1] + " (fF)"}) << table_rule(5);
    for (const std::string direction : {"input", "output", "inout"}) {
        for (const LibertyPin& pin : typical.pins) {
            if (pin.direction != direction) continue;
            std::string function = pin.function.empty() ? "" : code(pin.function);
            if (!pin.three_state.empty()) function += ", Z while " + code(pin.three_state);
            if (latch && pin.name == data) function = "latch data";
            if (latch && pin.name == enable) function = "latch enable";
            if (!pin.complementary_pin.empty()) function = "complement of " + pin.complementary_pin;
            if (latch && pin.name == output_enable) function = "enables " + output_pin;
            out << table_row({pin.name, pin.direction, function, capacitance(pin),
                              capacitance(views.slow.cell(views.cell).pin(pin.name))});
        }
    }
}

// width in sites, outline against the Liberty area and the limit, and the picture
void write_area(std::ostream& out, const DatasheetInputs& in) {
    const CellViews& views = in.views;
    const std::string& name = views.cell;
    const double site = SITE_WIDTH * 1e-3;
    const double sites = in.width / site;
    if (std::abs(sites - std::round(sites)) > 1e-6)
        throw DatasheetError(views.paths.lef + "/" + name + ".lef: width " + exact(in.width) +
                             " um is no whole number of sites");
    const double area = views.typical.cell(name).area;
    if (std::abs(in.width * in.height - area) > 1e-6)
        throw DatasheetError(views.paths.lef + "/" + name + ".lef: outline of " + exact(in.width * in.height) +
                             " um2 against the Liberty area of " + exact(area) + " um2");
    out << "\n## 3 Area\n\n"
        << "The cell is " << count(sites) << " sites wide, " << exact(in.width) << " um by " << exact(in.height)
        << " um or " << exact(in.width * in.height) << " um2 (" << code(views.paths.lef + "/" + name + ".lef") << ")";
    const SpecLimit& limit = in.area_limit;
    if (!limit.row.empty())
        out << ", " << (in.width * in.height > limit.max + 1e-9 ? "over" : "within") << " the " << exact(limit.max)
            << " um2 of spec row " << limit.row << " (" << code(views.paths.limits) << ")";
    out << ". The picture is drawn from " << code("build/gds/" + name + ".gds") << " by " << code("doc/draw_cell.py")
        << ".\n\n"
        << "<img src=\"" << picture_file(name) << "\" width=\"" << picture_width(in.width) << "\" alt=\"Layout of "
        << name << "\">\n\n";
}

// worst delay, energy and leakage at the specify point
void write_figures(std::ostream& out, const CellViews& views, const std::string corners[2]) {
    const LibertyLibrary* libraries[] = {&views.typical, &views.slow};
    out << "## 4 Delay, Energy and Leakage\n\n"
        << "The following table gives the figures at an input slew of " << exact(SPECIFY_SLEW)
        << " ns and a load of " << exact(SPECIFY_LOAD * 1e3) << " fF. Delay runs from "
        << exact(views.typical.delay_pct) << " % to " << exact(views.typical.delay_pct)
        << " % and transition from " << exact(views.typical.slew_low_pct) << " % to "
        << exact(views.typical.slew_high_pct)
        << " %. Energy is the mean internal energy of an input edge, and leakage the mean over input states.\n\n"
        << table_row({"Corner", "Worst delay (ns)", "Worst arc", "Its transition (ns)", "Energy (fJ)", "Leakage (pW)"})
        << table_rule(6);
    for (int c = 0; c < 2; ++c) {
        const Summary summary = summary_of(libraries[c]->cell(views.cell));
        out << table_row({corners[c], figure(summary.delay), summary.arc, figure(summary.transition),
                          figure(summary.energy * 1e3), figure(summary.leakage)});
    }
    out << "\nThe plot gives the worst delay of any arc against the load at the same input slew, at each load that "
           "every delay table holds.\n\n"
        << "<img src=\"" << plot_file(views.cell) << "\" alt=\"Worst delay of " << views.cell
        << " against load at both corners\">\n";
}

bool on_grid(const Table& table, double slew, double load) {
    const bool row = std::find(table.index_1.begin(), table.index_1.end(), slew) != table.index_1.end();
    return row && (table.index_2.empty() || std::find(table.index_2.begin(), table.index_2.end(), load) != table.index_2.end());
}

// delays, checks, energy and leakage of a latch at the specify point, each delay at its slower edge
void write_latch_figures(std::ostream& out, const CellViews& views, const std::string corners[2]) {
    const LibertyLibrary* libraries[] = {&views.typical, &views.slow};
    const LatchView view = latch_view(views.typical.cell(views.cell));
    const std::string to = " to " + view.output;
    const std::string driving = view.output_enable + (view.driven_high ? " rise" : " fall");
    const std::string floating = view.output_enable + (view.driven_high ? " fall" : " rise");
    const std::vector<std::string> header = {"Corner",
                                             view.data + to + " (ns)",
                                             view.enable + " rise" + to + " (ns)",
                                             driving + to + " driven (ns)",
                                             floating + to + " floating (ns)",
                                             "Setup (ns)",
                                             "Hold (ns)",
                                             view.enable + " high pulse (ns)",
                                             "Energy (fJ)",
                                             "Mean leakage (pW)"};
    std::vector<std::vector<std::string>> rows(2);
    bool interpolated = false;
    for (int c = 0; c < 2; ++c) {
        const LibertyCell& cell = libraries[c]->cell(views.cell);
        const LatchView corner = latch_view(cell);
        std::vector<std::string>& row = rows[c];
        row.push_back(corners[c]);
        for (const LibertyArc* arc : {corner.data_arc, corner.enable_arc, corner.drive_arc, corner.float_arc}) {
            row.push_back(figure(slower_edge(*arc, SPECIFY_SLEW, SPECIFY_LOAD).delay));
            for (const Table* table : {&arc->cell_rise, &arc->cell_fall, &arc->rise_power, &arc->fall_power})
                interpolated = interpolated || (!table->values.empty() && !on_grid(*table, SPECIFY_SLEW, SPECIFY_LOAD));
        }
        row.push_back(figure(worst_constraint(*corner.setup).value));
        row.push_back(figure(worst_constraint(*corner.hold).value));
        const Table& pulse = corner.pulse->rise;
        row.push_back(figure(lookup(pulse, pulse.index_1.front())));
        const std::vector<OutputEvent> events = latch_events(cell, SPECIFY_SLEW, SPECIFY_LOAD);
        double energy = 0;
        for (const OutputEvent& event : events) energy += event.energy;
        row.push_back(figure(energy / events.size() * 1e3));
        row.push_back(figure(cell.leakage_mean));
    }

    out << "## 4 Timing, Energy and Leakage\n\n"
        << "The following table gives the figures at an input slew of " << exact(SPECIFY_SLEW) << " ns and a load of "
        << exact(SPECIFY_LOAD * 1e3) << " fF" << (interpolated ? ", interpolated between table entries" : "")
        << ". Delays run from " << exact(views.typical.delay_pct) << " % to " << exact(views.typical.delay_pct)
        << " % at the slower output edge, the floating time at a tenth of the driver's current. Setup and hold of "
        << view.data << " against " << view.enable << " falling"
        << (view.complement.empty() ? "" : ", with " + view.complement + " switching with " + view.enable + ",")
        << " are the greater of " << view.data
        << " rising and falling at the least slews. Energy is the mean internal energy of an edge that moves "
        << view.output << ".\n\n"
        << table_row(header) << table_rule(header.size());
    for (const std::vector<std::string>& row : rows) out << table_row(row);
    out << "\nThe plot gives the " << view.data << to << " delay against load at the same input slew.\n\n"
        << "<img src=\"" << plot_file(views.cell) << "\" alt=\"" << view.data << to << " delay of " << views.cell
        << " against load at both corners\">\n";
}

}  // namespace

void write_datasheet(std::ostream& page, const DatasheetInputs& in) {
    const CellViews& views = in.views;
    const std::string& name = views.cell;
    const std::string corners[] = {corner_of(views.typical), corner_of(views.slow)};
    const LibertyCell& typical = views.typical.cell(name);
    std::ostringstream out;

    // heading and sources
    out << "<!-- Generated by sumcell datasheet " << name
        << " (make datasheet) from the files named below. Do not edit by hand. -->\n\n"
        << "# " << name << " " << views.notes.title << "\n\n"
        << views.notes.summary << " The schematic " << code(views.paths.cells + "/" + name + ".cdl") << " holds "
        << views.schematic.devices.size() << " transistors.\n\n"
        << "The tables and the plot are read from " << code(views.paths.typical) << " ("
        << corner_conditions(views.typical) << ") and " << code(views.paths.slow) << " ("
        << corner_conditions(views.slow) << "), which " << code("make char")
        << " writes from ngspice on the extracted cell. The design, the sizes and the bench figures are given in "
        << code("doc/" + name + ".md") << ".\n\n";

    try {
        if (typical.latch()) {
            write_function_table(out, typical, latch_view(typical));
        } else {
            write_truth_table(out, typical);
        }
        write_pins(out, views, corners);
        write_area(out, in);
        if (typical.latch()) {
            write_latch_figures(out, views, corners);
        } else {
            write_figures(out, views, corners);
        }
    } catch (const LibertyError& error) {
        throw DatasheetError(error.what());
    }

    const std::string text = out.str();
    if (page_words(text) > PAGE_WORDS)
        throw DatasheetError(name + ": the page holds " + std::to_string(page_words(text)) + " words, more than the " +
                             std::to_string(PAGE_WORDS) + " of one page");
    page << text;
}

// --------------------------------------------------------------------------
// Delay plot
// --------------------------------------------------------------------------

double PlotFrame::x(double load_ff) const { return left + load_ff / load_max * (width - left - right); }

double PlotFrame::y(double delay_ns) const { return height - bottom - delay_ns / delay_max * (height - top - bottom); }

double nice_step(double value) {
    if (!(value > 0) || !std::isfinite(value)) throw DatasheetError("no axis step for " + exact(value));
    double decade = std::pow(10.0, std::floor(std::log10(value)));
    for (;;) {
        for (const double factor : {1.0, 2.0, 2.5, 5.0})
            if (factor * decade >= value * (1 - 1e-9)) return factor * decade;
        decade *= 10;
    }
}

PlotFrame plot_frame(double load_max_ff, double delay_max_ns) {
    PlotFrame frame;
    frame.load_step = nice_step(load_max_ff / 4);
    frame.load_max = std::ceil(load_max_ff / frame.load_step - 1e-9) * frame.load_step;
    frame.delay_step = nice_step(delay_max_ns / 4);
    frame.delay_max = std::ceil(delay_max_ns / frame.delay_step - 1e-9) * frame.delay_step;
    return frame;
}

namespace {

std::string svg_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", value);
    std::string result = text;
    result.erase(result.find_last_not_of('0') + 1);
    if (result.back() == '.') result.pop_back();
    return result == "-0" ? "0" : result;
}

std::string attribute(const std::string& name, double value) { return " " + name + "=\"" + svg_number(value) + "\""; }

}  // namespace

void write_delay_plot(std::ostream& out, const DatasheetInputs& in) {
    const CellViews& views = in.views;
    const LibertyLibrary* libraries[] = {&views.typical, &views.slow};
    const char* const colours[] = {"#1f5fa8", "#b2401f"};
    const char* const dashes[] = {"", " stroke-dasharray=\"6 4\""};

    // a latch's data arc at its slower edge, or the worst arc of a combinational cell
    std::vector<LoadPoint> curves[2];
    std::string title = "Worst delay (ns)";
    double delay_max = 0;
    for (int c = 0; c < 2; ++c) {
        const LibertyCell& cell = libraries[c]->cell(views.cell);
        if (cell.latch()) {
            const LatchView view = latch_view(cell);
            title = view.data + " to " + view.output + " delay (ns)";
            for (const double load : arc_loads(*view.data_arc))
                curves[c].push_back(LoadPoint{load, slower_edge(*view.data_arc, SPECIFY_SLEW, load).delay});
        } else {
            curves[c] = worst_delay_curve(cell, common_loads(cell), SPECIFY_SLEW);
        }
        for (const LoadPoint& point : curves[c]) delay_max = std::max(delay_max, point.delay);
    }
    double load_max = 0;
    for (const auto& curve : curves) load_max = std::max(load_max, curve.back().load * 1e3);
    const PlotFrame frame = plot_frame(load_max, delay_max);
    const double right = frame.width - frame.right, base = frame.height - frame.bottom;

    out << "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n"
        << "<!-- Generated by sumcell datasheet " << views.cell << " (make datasheet) from " << views.paths.typical
        << " and " << views.paths.slow << ". Do not edit by hand. -->\n"
        << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << svg_number(frame.width) << "\" height=\""
        << svg_number(frame.height) << "\" viewBox=\"0 0 " << svg_number(frame.width) << " " << svg_number(frame.height)
        << "\" font-family=\"sans-serif\" font-size=\"11\">\n"
        << "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n";

    // grid and tick labels
    for (int k = 0; k * frame.load_step <= frame.load_max + 1e-9; ++k) {
        const double load = k * frame.load_step, x = frame.x(load);
        out << "<line" << attribute("x1", x) << attribute("y1", frame.top) << attribute("x2", x) << attribute("y2", base)
            << " stroke=\"#dddddd\"/>\n"
            << "<text" << attribute("x", x) << attribute("y", base + 16) << " text-anchor=\"middle\">"
            << figure(load) << "</text>\n";
    }
    for (int k = 0; k * frame.delay_step <= frame.delay_max + 1e-9; ++k) {
        const double delay = k * frame.delay_step, y = frame.y(delay);
        out << "<line" << attribute("x1", frame.left) << attribute("y1", y) << attribute("x2", right)
            << attribute("y2", y) << " stroke=\"#dddddd\"/>\n"
            << "<text" << attribute("x", frame.left - 6) << attribute("y", y + 4) << " text-anchor=\"end\">"
            << figure(delay) << "</text>\n";
    }

    // axes and their titles
    out << "<polyline points=\"" << svg_number(frame.left) << "," << svg_number(frame.top) << " "
        << svg_number(frame.left) << "," << svg_number(base) << " " << svg_number(right) << "," << svg_number(base)
        << "\" fill=\"none\" stroke=\"black\"/>\n"
        << "<text" << attribute("x", (frame.left + right) / 2) << attribute("y", frame.height - 8)
        << " text-anchor=\"middle\">Load (fF)</text>\n"
        << "<text" << attribute("x", 16) << attribute("y", (frame.top + base) / 2) << " text-anchor=\"middle\" "
        << "transform=\"rotate(-90 16 " << svg_number((frame.top + base) / 2) << ")\">" << title << "</text>\n";

    // one line a corner, with its points and a legend entry above the plot
    double legend_x = frame.left;
    for (int c = 0; c < 2; ++c) {
        out << "<polyline points=\"";
        for (std::size_t i = 0; i < curves[c].size(); ++i)
            out << (i ? " " : "") << svg_number(frame.x(curves[c][i].load * 1e3)) << ","
                << svg_number(frame.y(curves[c][i].delay));
        out << "\" fill=\"none\" stroke=\"" << colours[c] << "\" stroke-width=\"2\"" << dashes[c] << "/>\n";
        for (const LoadPoint& point : curves[c])
            out << "<circle" << attribute("cx", frame.x(point.load * 1e3)) << attribute("cy", frame.y(point.delay))
                << " r=\"3.5\" fill=\"" << colours[c] << "\"/>\n";
        const std::string label = corner_of(*libraries[c]);
        out << "<line" << attribute("x1", legend_x) << attribute("y1", 12) << attribute("x2", legend_x + 28)
            << attribute("y2", 12) << " stroke=\"" << colours[c] << "\" stroke-width=\"2\"" << dashes[c] << "/>\n"
            << "<text" << attribute("x", legend_x + 34) << attribute("y", 16) << ">" << label << "</text>\n";
        legend_x += 34 + 7 * label.size() + 20;
    }
    out << "</svg>\n";
}

}  // namespace sumcell
