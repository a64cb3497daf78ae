// ==========================================================================
// design_notes.cpp  sizes and bench figures of a cell's design notes
// ==========================================================================
#include "design_notes.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "text.hpp"

namespace sumcell {

// --------------------------------------------------------------------------
// Reading
// --------------------------------------------------------------------------

std::string read_input(const std::string& path, const std::string& hint) {
    const std::optional<std::string> text = read_whole_file(path);
    if (!text) throw DatasheetError(path + ": cannot open" + (hint.empty() ? "" : "; " + hint));
    return *text;
}

double input_number(const std::string& text, const std::string& where) {
    const std::optional<double> number = parse_number(text);
    if (!number) throw DatasheetError(where + ": '" + trim(text) + "' is not a number");
    return *number;
}

// --------------------------------------------------------------------------
// Bench results
// --------------------------------------------------------------------------

namespace {

std::vector<std::string> csv_fields(const std::string& line) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        const char c = line[i];
        if (quoted) {
            if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
                fields.back() += '"';
                ++i;
            } else if (c == '"') {
                quoted = false;
            } else {
                fields.back() += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else if (c != '\r') {
            fields.back() += c;
        }
    }
    return fields;
}

}  // namespace

std::vector<SpecValue> parse_spec_values(const std::string& text, const std::string& source) {
    std::istringstream stream(text);
    std::string line;
    if (!std::getline(stream, line)) throw DatasheetError(source + ": empty");
    const std::vector<std::string> header = csv_fields(line);
    auto column = [&](const std::string& name) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw DatasheetError(source + ":1: no column " + name);
        return static_cast<std::size_t>(found - header.begin());
    };
    const std::size_t row = column("row"), where = column("where"), value = column("value"), unit = column("unit");

    std::vector<SpecValue> values;
    int number = 1;
    while (std::getline(stream, line)) {
        ++number;
        if (trim(line).empty()) continue;
        const std::vector<std::string> fields = csv_fields(line);
        const std::string at = source + ":" + std::to_string(number);
        if (fields.size() != header.size())
            throw DatasheetError(at + ": " + std::to_string(fields.size()) + " fields for " +
                                 std::to_string(header.size()) + " columns");
        values.push_back(SpecValue{fields[row], fields[where], input_number(fields[value], at + ": value"), fields[unit]});
    }
    return values;
}

double spec_value(const std::vector<SpecValue>& values, const std::string& row, const std::string& where,
                  const std::string& source) {
    const SpecValue* found = nullptr;
    for (const SpecValue& value : values) {
        if (value.row != row || value.where != where) continue;
        if (found) throw DatasheetError(source + ": row " + row + " has two values at " + where);
        found = &value;
    }
    if (!found) throw DatasheetError(source + ": no value of row " + row + " at " + where);
    return found->value;
}

std::vector<std::string> spec_points(const std::vector<SpecValue>& values, const std::string& row,
                                     const std::string& source) {
    std::vector<std::string> points;
    for (const SpecValue& value : values)
        if (value.row == row) points.push_back(value.where);
    if (points.empty()) throw DatasheetError(source + ": no value of row " + row);
    return points;
}

std::string point_supply(const std::string& where) {
    const std::string key = " vdd=";
    const auto at = where.find(key);
    if (at == std::string::npos || at + key.size() >= where.size())
        throw DatasheetError("point '" + where + "' names no supply");
    const std::string supply = where.substr(at + key.size());
    input_number(supply, "point '" + where + "'");
    return supply;
}

std::string point_folder(const std::string& where) {
    std::string folder = where;
    for (char& c : folder)
        if (c == ' ' || c == '=') c = '_';
    return folder;
}

std::map<std::string, double> parse_bench_log(const std::string& text, const std::string& source,
                                              const std::vector<std::string>& names) {
    const std::regex echoed(R"(^\s*(\w+)\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> figures;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::smatch match;
        if (!std::regex_match(line, match, echoed)) continue;
        const std::string name = match[1];
        if (std::find(names.begin(), names.end(), name) == names.end()) continue;
        const std::string at = source + ":" + std::to_string(number);
        if (figures.count(name)) throw DatasheetError(at + ": " + name + " printed a second time");
        figures[name] = input_number(match[2], at + ": " + name);
    }
    for (const std::string& name : names)
        if (!figures.count(name)) throw DatasheetError(source + ": no line '" + name + " = number'");
    return figures;
}

// --------------------------------------------------------------------------
// Selections
// --------------------------------------------------------------------------

std::size_t greatest_value(const std::vector<std::pair<std::string, double>>& values) {
    if (values.empty()) throw DatasheetError("no values to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i].second > values[best].second) best = i;
    return best;
}

std::size_t least_value(const std::vector<std::pair<std::string, double>>& values) {
    if (values.empty()) throw DatasheetError("no values to compare");
    std::size_t best = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i].second < values[best].second) best = i;
    return best;
}

double slower_kit_delay(const std::map<std::string, double>& raw, const std::vector<std::string>& names) {
    if (names.empty()) throw DatasheetError("no kit cells to compare");
    double slowest = 0;
    for (const std::string& name : names) {
        const auto found = raw.find(name);
        if (found == raw.end()) throw DatasheetError("no kit figure " + name);
        slowest = std::max(slowest, found->second);
    }
    return slowest;
}

// --------------------------------------------------------------------------
// Notes
// --------------------------------------------------------------------------

namespace {

// half the last written digit of a figure, 0.005 for "2.82" and 0.5 for "11854"
double half_digit(const std::string& figure) {
    const auto exponent = figure.find_first_of("eE");
    const std::string mantissa = figure.substr(0, exponent);
    const auto point = mantissa.find('.');
    const int decimals = point == std::string::npos ? 0 : static_cast<int>(mantissa.size() - point - 1);
    const int shift = exponent == std::string::npos ? 0 : std::atoi(figure.c_str() + exponent + 1);
    return 0.5 * std::pow(10.0, shift - decimals);
}

// The article rounds its figures, so the PDP need only lie within the product of the rounding intervals.
ArticleFigure article_figure(const std::vector<std::string>& fields, std::size_t first, const std::string& at) {
    ArticleFigure figure;
    if (first == 2) figure.output = fields[1];
    figure.supply_v = fields[first];
    figure.delay_ps = fields[first + 1];
    figure.power_uw = fields[first + 2];
    figure.pdp_fj = fields[first + 3];
    input_number(figure.supply_v, at + ": supply");
    const double delay = input_number(figure.delay_ps, at + ": delay");
    const double power = input_number(figure.power_uw, at + ": power");
    const double pdp = input_number(figure.pdp_fj, at + ": PDP");
    const double delay_step = half_digit(figure.delay_ps), power_step = half_digit(figure.power_uw);
    const double least = (delay - delay_step) * (power - power_step) * 1e-3;
    const double most = (delay + delay_step) * (power + power_step) * 1e-3;
    const double pdp_step = half_digit(figure.pdp_fj);
    if (delay <= 0 || power <= 0 || least > pdp + pdp_step || most < pdp - pdp_step)
        throw DatasheetError(at + ": PDP " + figure.pdp_fj + " fJ is not delay " + figure.delay_ps +
                             " ps times power " + figure.power_uw + " uW");
    return figure;
}

}  // namespace

DatasheetNotes parse_notes(const std::string& text, const std::string& source) {
    const std::map<std::string, std::size_t> kinds = {
        {"title", 1},          {"summary", 1},     {"group", 2},          {"reason", 1},
        {"article_load_ff", 1}, {"reference", 3}, {"reference_note", 1}, {"table5", 5},
        {"table5_note", 1},    {"table7", 4},     {"table7_note", 1},    {"levels", 2},
        {"sweep", 5},          {"sweep_log", 1},  {"kit", 4},            {"kit_cell", 2},
        {"kit_circuit", 3},    {"area", 1},       {"kit_log", 4},        {"read_bench", 3}};
    DatasheetNotes notes;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    auto join = [](std::string& target, const std::string& more) { target += (target.empty() ? "" : " ") + more; };
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (trim(line).empty() || trim(line)[0] == '#') continue;
        const std::string at = source + ":" + std::to_string(number);
        std::vector<std::string> fields = split(line, '\t');
        const auto kind = kinds.find(fields[0]);
        if (kind == kinds.end()) throw DatasheetError(at + ": unknown record " + fields[0]);
        if (fields.size() != kind->second + 1)
            throw DatasheetError(at + ": " + fields[0] + " takes " + std::to_string(kind->second) +
                                 " tab-separated fields, found " + std::to_string(fields.size() - 1));
        for (std::string& field : fields) {
            field = trim(field);
            if (field.empty()) throw DatasheetError(at + ": empty field in " + fields[0]);
        }
        const bool again = !seen.insert(fields[0]).second;
        const std::string& record = fields[0];
        CellBenches& rows = notes.benches;
        if (record == "title") {
            notes.title = fields[1];
        } else if (record == "summary") {
            join(notes.summary, fields[1]);
        } else if (record == "group") {
            notes.groups.push_back(DeviceGroup{words(fields[1]), fields[2]});
        } else if (record == "levels") {
            rows.level_low = fields[1];
            rows.level_high = fields[2];
        } else if (record == "sweep") {
            rows.sweep_bench = fields[1];
            rows.sweep_delay = fields[2];
            rows.sweep_power = fields[3];
            rows.sweep_pdp = fields[4];
            rows.sweep_function = fields[5];
        } else if (record == "sweep_log") {
            rows.sweep_log = words(fields[1]);
        } else if (record == "kit") {
            rows.kit_bench = fields[1];
            rows.kit_delay = fields[2];
            rows.kit_energy = fields[3];
            rows.own = fields[4];
        } else if (record == "kit_cell") {
            rows.kit_entries.push_back(KitEntry{fields[1], fields[2], {}});
        } else if (record == "kit_circuit") {
            const std::vector<std::string> cells = words(fields[3]);
            if (cells.size() < 2) throw DatasheetError(at + ": kit_circuit " + fields[2] + " names fewer than two kit cells");
            rows.kit_entries.push_back(KitEntry{fields[1], fields[2], cells});
        } else if (record == "kit_log") {
            if (again) throw DatasheetError(at + ": kit_log given twice");
            rows.kit_log = KitLog{fields[1], fields[2], fields[3], fields[4]};
        } else if (record == "read_bench") {
            if (again) throw DatasheetError(at + ": read_bench given twice");
            rows.read = ReadBench{fields[1], fields[2], fields[3]};
        } else if (record == "area") {
            if (again) throw DatasheetError(at + ": area given twice");
            rows.area_row = fields[1];
        } else if (record == "reason") {
            join(notes.reasoning, fields[1]);
        } else if (record == "article_load_ff") {
            input_number(fields[1], at + ": article_load_ff");
            notes.article_load_ff = fields[1];
        } else if (record == "reference") {
            if (again) throw DatasheetError(at + ": reference given twice");
            notes.reference.label = fields[1];
            notes.reference.short_name = fields[2];
            notes.reference.name = fields[3];
        } else if (record == "reference_note") {
            join(notes.reference.note, fields[1]);
        } else if (record == "table5") {
            notes.article.push_back(article_figure(fields, 2, at));
        } else if (record == "table7") {
            const ArticleFigure figure = article_figure(fields, 1, at);
            for (const ArticleFigure& other : notes.article_sweep)
                if (input_number(other.supply_v, at) == input_number(figure.supply_v, at))
                    throw DatasheetError(at + ": table7 gives " + figure.supply_v + " V twice");
            notes.article_sweep.push_back(figure);
        } else if (record == "table7_note") {
            join(notes.article_sweep_note, fields[1]);
        } else {
            join(notes.article_note, fields[1]);
        }
    }

    // a latch cell has neither the supply sweep nor the article's figures
    const std::set<std::string> latch_kinds = {"kit_log", "read_bench"};
    const std::set<std::string> common = {"title", "summary", "group", "reason", "area"};
    if (seen.count("kit_log") || seen.count("read_bench")) {
        for (const std::string& kind : seen)
            if (!common.count(kind) && !latch_kinds.count(kind))
                throw DatasheetError(source + ": " + kind + " record beside the records of a latch cell");
        for (const std::string kind : {"title", "summary", "group", "reason", "kit_log", "read_bench"})
            if (!seen.count(kind)) throw DatasheetError(source + ": no " + kind + " record");
        return notes;
    }

    // the levels, area and kit records and one of the article's tables may be left out
    const std::set<std::string> optional = {"levels", "area", "kit_cell", "kit_circuit", "kit_log", "read_bench",
                                            "table5", "table5_note", "table7", "table7_note"};
    for (const auto& [kind, count] : kinds)
        if (!optional.count(kind) && !seen.count(kind)) throw DatasheetError(source + ": no " + kind + " record");
    if (!seen.count("kit_cell") && !seen.count("kit_circuit"))
        throw DatasheetError(source + ": no kit_cell or kit_circuit record");
    if (!seen.count("table5") && !seen.count("table7")) throw DatasheetError(source + ": no table5 or table7 record");
    for (const std::string table : {"table5", "table7"}) {
        if (seen.count(table) && !seen.count(table + "_note")) throw DatasheetError(source + ": no " + table + "_note record");
        if (!seen.count(table) && seen.count(table + "_note")) throw DatasheetError(source + ": " + table + "_note without " + table);
    }
    return notes;
}

DatasheetNotes read_notes(const std::string& path) {
    return parse_notes(read_input(path, ""), path);
}


// --------------------------------------------------------------------------
// Inputs
// --------------------------------------------------------------------------

namespace {

bool agree(double first, double second) {
    return std::abs(first - second) <= 1e-3 * std::max(std::abs(first), std::abs(second));
}

// both corners must describe one cell
void check_corners(const CellViews& views) {
    const LibertyCell& typical = views.typical.cell(views.cell);
    const LibertyCell& slow = views.slow.cell(views.cell);
    const std::string& cell = views.cell;
    if (typical.area != slow.area) throw DatasheetError(cell + ": area differs between the Liberty files");
    if (typical.pins.size() != slow.pins.size()) throw DatasheetError(cell + ": pins differ between the Liberty files");
    if (typical.leakage.size() != slow.leakage.size())
        throw DatasheetError(cell + ": leakage states differ between the Liberty files");
    for (const LibertyPin& pin : typical.pins) {
        const LibertyPin& other = slow.pin(pin.name);
        if (other.direction != pin.direction || other.function != pin.function || other.three_state != pin.three_state ||
            other.complementary_pin != pin.complementary_pin || other.clock != pin.clock)
            throw DatasheetError(cell + ": pin " + pin.name + " differs between the Liberty files");
    }
    if (typical.latches.size() != slow.latches.size() ||
        (typical.latch() && (typical.latches[0].enable != slow.latches[0].enable ||
                             typical.latches[0].data_in != slow.latches[0].data_in)))
        throw DatasheetError(cell + ": the latch group differs between the Liberty files");
    if (views.typical.slews != views.slow.slews || views.typical.loads != views.slow.loads)
        throw DatasheetError(cell + ": the Liberty indices differ between the corners");
}

}  // namespace

std::string corner_of(const LibertyLibrary& library) {
    const std::string prefix = "sumcell_";
    return library.name.rfind(prefix, 0) == 0 ? library.name.substr(prefix.size()) : library.name;
}

std::string corner_conditions(const LibertyLibrary& library) {
    return exact(library.voltage) + " V, " + exact(library.temperature) + " C";
}

CellViews read_cell_views(const std::string& cell, const DatasheetPaths& paths) {
    CellViews views;
    views.cell = cell;
    views.paths = paths;
    if (views.paths.notes.empty()) views.paths.notes = "doc/datasheets/" + cell + ".notes";
    views.notes = read_notes(views.paths.notes);
    try {
        views.typical = read_liberty(paths.typical);
        views.slow = read_liberty(paths.slow);
        views.typical.cell(cell);
        views.slow.cell(cell);
        check_corners(views);
    } catch (const LibertyError& error) {
        throw DatasheetError(error.what());
    }
    const bool latch = views.typical.cell(cell).latch();
    if (latch && views.notes.benches.kit_log.bench.empty())
        throw DatasheetError(views.paths.notes + ": " + cell + " is a latch cell, and its notes give no kit_log record");
    if (!latch && !views.notes.benches.kit_log.bench.empty())
        throw DatasheetError(views.paths.notes + ": kit_log record for " + cell + ", which has no latch group");
    views.schematic = read_cdl(paths.cells + "/" + cell + ".cdl");
    return views;
}

namespace {

// the kit comparison and the read bench of a latch cell, from the logs at each corner of its Liberty
void read_latch_figures(DesignFigures& figures, const DatasheetPaths& paths) {
    const CellBenches& rows = figures.views.notes.benches;
    const KitLog& kit = rows.kit_log;
    const std::string spec = paths.signoff + "/spec";
    const std::string corners[] = {corner_of(figures.views.typical), corner_of(figures.views.slow)};

    // kit comparison, when the bench logs any figure of the cell
    std::vector<std::string> names;
    for (const std::string figure : {"errors", "delay_ps", "energy_fj", "leak_pw"}) {
        names.push_back(kit.own + "_" + figure);
        names.push_back(kit.kit + "_" + figure);
    }
    for (const std::string ratio : {"delay_ratio", "energy_ratio", "leak_ratio"}) names.push_back(kit.own + "_" + ratio);
    std::vector<std::string> with, without;
    for (const std::string& corner : corners) {
        const std::string log = spec + "/" + kit.bench + "/" + corner + "/run.log";
        const std::string text = read_input(log, "run signoff run signoff/sumcell.toml first");
        std::istringstream lines(text);
        std::string line;
        bool any = false;
        while (std::getline(lines, line)) {
            const std::string content = trim(line);
            any = any || (content.rfind(kit.own + "_", 0) == 0 && content.find('=') != std::string::npos);
        }
        (any ? with : without).push_back(corner);
        if (!any) continue;
        LatchKitPoint point{corner, parse_bench_log(text, log, names)};
        for (const auto& [figure, unit] : {std::pair<std::string, std::string>{"delay", "_ps"}, {"energy", "_fj"}, {"leak", "_pw"}}) {
            const std::string own = kit.own + "_" + figure + unit, other = kit.kit + "_" + figure + unit;
            if (!agree(point.raw.at(own) / point.raw.at(other), point.raw.at(kit.own + "_" + figure + "_ratio")))
                throw DatasheetError(log + ": " + kit.own + "_" + figure + "_ratio is not " + own + " over " + other);
        }
        figures.latch_kit.push_back(point);
    }
    if (!with.empty() && !without.empty())
        throw DatasheetError(spec + "/" + kit.bench + ": figures of " + kit.own + " at " + with.front() + " but not at " +
                             without.front());
    if (with.empty()) figures.missing.push_back(kit.bench + " (no " + kit.own + "_ figures)");

    // read bench, when signoff has run it
    const ReadBench& read = rows.read;
    if (!std::filesystem::is_directory(spec + "/" + read.bench)) {
        figures.missing.push_back(read.bench + " (no folder " + spec + "/" + read.bench + ")");
        return;
    }
    for (const std::string& corner : corners) {
        const std::string log = spec + "/" + read.bench + "/" + corner + "/run.log";
        const auto logged = parse_bench_log(read_input(log, "no bench log of " + corner), log, {read.flips, read.disturb});
        figures.read.push_back(ReadPoint{corner, logged.at(read.flips), logged.at(read.disturb)});
    }
}

}  // namespace

DesignFigures read_design_figures(const std::string& cell, const DatasheetPaths& paths) {
    DesignFigures figures;
    figures.views = read_cell_views(cell, paths);
    const CellBenches& rows = figures.views.notes.benches;
    if (!rows.kit_log.bench.empty()) {
        read_latch_figures(figures, paths);
        return figures;
    }

    // spec rows of the last signoff run
    const std::string spec = paths.signoff + "/spec";
    const std::string table = spec + "/values.csv";
    const std::vector<SpecValue> values =
        parse_spec_values(read_input(table, "run signoff run signoff/sumcell.toml first"), table);
    if (!rows.level_low.empty()) {
        for (const std::string& where : spec_points(values, rows.level_low, table))
            figures.levels_low.emplace_back(where, spec_value(values, rows.level_low, where, table));
        for (const std::string& where : spec_points(values, rows.level_high, table))
            figures.levels_high.emplace_back(where, spec_value(values, rows.level_high, where, table));
    }

    for (const std::string& where : spec_points(values, rows.sweep_delay, table)) {
        SweepPoint point;
        point.where = where;
        point.supply = point_supply(where);
        point.delay_ps = spec_value(values, rows.sweep_delay, where, table);
        point.power_uw = spec_value(values, rows.sweep_power, where, table);
        point.pdp_fj = spec_value(values, rows.sweep_pdp, where, table);
        point.errors = spec_value(values, rows.sweep_function, where, table);
        const std::string log = spec + "/" + rows.sweep_bench + "/" + point_folder(where) + "/run.log";
        const auto logged = parse_bench_log(read_input(log, "no bench log of " + where), log, rows.sweep_log);
        point.paper_delay_ps = logged.at("paper_delay_ps");
        point.paper_power_uw = logged.at("paper_power_uw");
        point.paper_pdp_fj = logged.at("paper_pdp_fj");
        point.paper_errors = logged.at("paper_errors");
        figures.sweep.push_back(point);
    }
    std::stable_sort(figures.sweep.begin(), figures.sweep.end(), [](const SweepPoint& a, const SweepPoint& b) {
        return std::stod(a.supply) < std::stod(b.supply);
    });

    std::vector<std::string> names;
    std::vector<std::string> kit_delays;
    for (const std::string& prefix : {std::string("errors"), std::string("delay_ps"), std::string("energy_fj")}) {
        names.push_back(rows.own + "_" + prefix);
        for (const KitEntry& kit : rows.kit_entries) names.push_back(kit.prefix + "_" + prefix);
    }
    for (const KitEntry& kit : rows.kit_entries) kit_delays.push_back(kit.prefix + "_delay_ps");
    for (const std::string& where : spec_points(values, rows.kit_delay, table)) {
        KitPoint point;
        point.where = where;
        point.delay_ratio = spec_value(values, rows.kit_delay, where, table);
        point.energy_ratio = spec_value(values, rows.kit_energy, where, table);
        const std::string log = spec + "/" + rows.kit_bench + "/" + point_folder(where) + "/run.log";
        point.raw = parse_bench_log(read_input(log, "no bench log of " + where), log, names);

        // ratios of the table and figures of the log must be of one run
        double kit_energy = 0;
        for (const KitEntry& kit : rows.kit_entries) kit_energy += point.raw.at(kit.prefix + "_energy_fj");
        const double delay_ratio = point.raw.at(rows.own + "_delay_ps") / slower_kit_delay(point.raw, kit_delays);
        const double energy_ratio = point.raw.at(rows.own + "_energy_fj") / kit_energy;
        if (!agree(delay_ratio, point.delay_ratio) || !agree(energy_ratio, point.energy_ratio))
            throw DatasheetError(log + ": its figures give ratios other than those of " + table + " at " + where);
        figures.kit.push_back(point);
    }
    return figures;
}

// --------------------------------------------------------------------------
// Generated part
// --------------------------------------------------------------------------

const char* const FIGURES_BEGIN = "<!-- Written by sumcell notes (make datasheet) up to the closing line. Do not edit by hand. -->";
const char* const FIGURES_END   = "<!-- End of the part written by sumcell notes. -->";

namespace {

std::string widths(const std::vector<const Mos*>& devices) {
    if (devices.empty()) return "none";
    bool equal = std::all_of(devices.begin(), devices.end(), [&](const Mos* mos) { return mos->total() == devices[0]->total(); });
    if (equal) return std::to_string(devices[0]->total());
    std::string text;
    for (const Mos* mos : devices) text += (text.empty() ? "" : ", ") + mos->name + " " + std::to_string(mos->total());
    return text;
}

// "two sg13g2_xor2_1, one sg13g2_and2_1 and one sg13g2_a21o_1", in the order of first mention
std::string cell_counts(const std::vector<std::string>& cells) {
    static const char* const numbers[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"};
    std::vector<std::pair<std::string, int>> counted;
    for (const std::string& cell : cells) {
        const auto found = std::find_if(counted.begin(), counted.end(), [&](const auto& entry) { return entry.first == cell; });
        if (found == counted.end()) {
            counted.emplace_back(cell, 1);
        } else {
            ++found->second;
        }
    }
    std::string text;
    for (std::size_t i = 0; i < counted.size(); ++i) {
        const int n = counted[i].second;
        text += (i == 0 ? "" : i + 1 == counted.size() ? " and " : ", ") +
                (n < 10 ? std::string(numbers[n]) : std::to_string(n)) + " " + counted[i].first;
    }
    return text;
}

class FiguresWriter {
public:
    FiguresWriter(std::ostream& out, const DesignFigures& figures, const std::string& section)
        : out_(out), in_(figures), views_(figures.views), section_(section) {
        libraries_[0] = &views_.typical;
        libraries_[1] = &views_.slow;
        corners_[0] = corner_of(views_.typical);
        corners_[1] = corner_of(views_.slow);
    }

    void write() {
        const std::string& cell = views_.cell;
        if (cell_at(0).latch()) {
            write_latch();
            return;
        }
        out_ << "This section is written by " << code("sumcell notes " + cell) << " from the schematic "
             << code(views_.paths.cells + "/" + cell + ".cdl") << ", the Liberty files " << code(views_.paths.typical)
             << " (" << corner_conditions(views_.typical) << ") and " << code(views_.paths.slow) << " ("
             << corner_conditions(views_.slow) << ") that " << code("make char")
             << " writes from ngspice on the extracted cell, and the bench results of the last " << run_ << " in "
             << code(views_.paths.signoff + "/spec") << ". Its text on the sizes and the article's figures is kept in "
             << code(views_.paths.notes) << ".\n\n";
        sizes();
        delays();
        energy();
        sweep();
        kit();
    }

private:
    std::ostream& out_;
    const DesignFigures& in_;
    const CellViews& views_;
    std::string section_;
    const LibertyLibrary* libraries_[2] = {};
    std::string corners_[2];
    const std::string run_ = code("signoff run signoff/sumcell.toml");
    int subsection_ = 0;

    void heading(const std::string& title) {
        out_ << "### " << section_ << "." << ++subsection_ << " " << title << "\n\n";
    }

    const LibertyCell& cell_at(int corner) const { return libraries_[corner]->cell(views_.cell); }

    void write_latch() {
        const std::string& cell = views_.cell;
        out_ << "This section is written by " << code("sumcell notes " + cell) << " from the schematic "
             << code(views_.paths.cells + "/" + cell + ".cdl") << ", the Liberty files " << code(views_.paths.typical)
             << " (" << corner_conditions(views_.typical) << ") and " << code(views_.paths.slow) << " ("
             << corner_conditions(views_.slow) << ") that " << code("make char")
             << " writes from ngspice on the extracted cell, and the bench logs of the last " << run_ << " in "
             << code(views_.paths.signoff + "/spec") << ". Its text on the sizes is kept in " << code(views_.paths.notes)
             << ".\n\n";
        sizes();
        latch_delays();
        latch_checks();
        latch_energy();
        latch_kit();
        latch_read();
    }

    void sizes() {
        std::set<std::string> lengths;
        std::set<std::string> placed;
        for (const Mos& mos : views_.schematic.devices) lengths.insert(std::to_string(mos.length));
        heading("Sizes");
        out_ << "The device widths of the schematic are listed in the following table"
             << (lengths.size() == 1 ? ". Every gate is " + *lengths.begin() + " nm long.\n\n" : ", with their lengths.\n\n");
        std::vector<std::string> header = {"Devices", "Role", "PMOS width (nm)", "NMOS width (nm)"};
        if (lengths.size() > 1) header.push_back("Length (nm)");
        out_ << table_row(header) << table_rule(header.size());
        for (const DeviceGroup& group : views_.notes.groups) {
            std::vector<const Mos*> p, n;
            std::set<std::string> group_lengths;
            std::string names;
            for (const std::string& name : group.devices) {
                const Mos& mos = views_.schematic.device(name);
                if (!placed.insert(name).second)
                    throw DatasheetError(views_.paths.notes + ": " + name + " is in two groups");
                (mos.pmos() ? p : n).push_back(&mos);
                group_lengths.insert(std::to_string(mos.length));
                names += (names.empty() ? "" : ", ") + name;
            }
            std::vector<std::string> cells = {names, group.role, widths(p), widths(n)};
            if (lengths.size() > 1) {
                std::string text;
                for (const std::string& length : group_lengths) text += (text.empty() ? "" : ", ") + length;
                cells.push_back(text);
            }
            out_ << table_row(cells);
        }
        for (const Mos& mos : views_.schematic.devices)
            if (!placed.count(mos.name)) throw DatasheetError(views_.paths.notes + ": device " + mos.name + " is in no group");
        out_ << "\n" << views_.notes.reasoning << "\n\n";

        const CellBenches& rows = views_.notes.benches;
        if (rows.level_low.empty()) return;
        const auto& low = in_.levels_low[greatest_value(in_.levels_low)];
        const auto& high = in_.levels_high[least_value(in_.levels_high)];
        out_ << "At DC the highest low level of the core nodes is " << exact(low.second) << " % of VDD (at "
             << low.first << ") and their lowest high level is " << exact(high.second) << " % of VDD (at "
             << high.first << "), the worst over the corners of the bench (" << run_ << ", spec rows "
             << rows.level_low << " and " << rows.level_high << ").\n\n";
    }

    void delays() {
        const LibertyLibrary& typical = views_.typical;
        const std::vector<std::pair<double, double>> points = {{typical.slews.front(), typical.loads.front()},
                                                               {SPECIFY_SLEW, SPECIFY_LOAD},
                                                               {typical.slews.back(), typical.loads.back()}};
        heading("Delay and Transition");
        out_ << "The worst arc at three points of the Liberty tables is listed in the following table. Delays run from "
             << exact(typical.delay_pct) << " % of the input to " << exact(typical.delay_pct)
             << " % of the output and transitions from " << exact(typical.slew_low_pct) << " % to "
             << exact(typical.slew_high_pct) << " %. The Verilog specify delays are read at " << exact(SPECIFY_SLEW)
             << " ns and " << exact(SPECIFY_LOAD)
             << " pF, and the other two points are the ends of the Liberty index. The last column is the greatest "
                "transition of any arc.\n\n"
             << table_row({"Corner", "Input slew (ns)", "Load (pF)", "Worst arc", "Delay (ns)", "Its transition (ns)",
                           "Greatest transition (ns)"})
             << table_rule(7);
        for (int c = 0; c < 2; ++c) {
            const LibertyCell& cell = cell_at(c);
            for (const auto& [slew, load] : points) {
                const ArcEdge worst = worst_delay(cell, slew, load);
                const ArcEdge widest = greatest_transition(cell, slew, load);
                out_ << table_row({corners_[c], exact(slew), exact(load), describe_edge(cell.arcs[worst.arc], worst.rising),
                                   figure(worst.delay), figure(worst.transition), figure(widest.transition)});
            }
        }
        out_ << "\n";
    }

    void energy() {
        heading("Internal Energy and Leakage");
        out_ << "The internal energy of one input edge, summed over the outputs that switch with it, is listed in the "
                "following table at "
             << exact(SPECIFY_SLEW) << " ns and " << exact(SPECIFY_LOAD)
             << " pF. As in every Liberty internal_power table, the energy that charges the load is not included.\n\n"
             << table_row({"Corner", "Greatest (fJ)", "Input edge", "Mean over input edges (fJ)"}) << table_rule(4);
        for (int c = 0; c < 2; ++c) {
            const std::vector<InputEvent> events = input_events(cell_at(c), SPECIFY_SLEW, SPECIFY_LOAD);
            const InputEvent& most = events[greatest_energy(events)];
            double sum = 0;
            for (const InputEvent& event : events) sum += event.energy;
            std::string edge = most.input + (most.rising ? " rise" : " fall");
            if (!most.when.empty()) edge += ", " + describe_when(most.when);
            out_ << table_row({corners_[c], figure(most.energy * 1e3), edge,
                               figure(sum / events.size() * 1e3) + " over " + std::to_string(events.size())});
        }
        out_ << "\n";
        leakage();
    }

    // leakage by state and corner, states across up to four and down beyond
    void leakage() {
        const LibertyCell& typical = cell_at(0);
        const std::string library_paths[] = {views_.paths.typical, views_.paths.slow};
        std::vector<std::vector<std::string>> leakage(2);
        for (int c = 0; c < 2; ++c) {
            const LibertyCell& cell = cell_at(c);
            for (const auto& [when, power] : typical.leakage) {
                const auto state = std::find_if(cell.leakage.begin(), cell.leakage.end(),
                                                [&](const auto& entry) { return entry.first == when; });
                if (state == cell.leakage.end()) throw DatasheetError(library_paths[c] + ": no leakage when " + when);
                leakage[c].push_back(figure(state->second));
            }
            leakage[c].push_back(figure(cell.leakage_mean));
        }
        // a latch's states name its output while it is driven
        const std::string state_label = typical.latch() ? "State" : "Input state";
        out_ << "The leakage power by " << lower(state_label) << " is listed in the following table. The mean is the "
                "Liberty cell_leakage_power.\n\n";
        if (typical.leakage.size() <= 4) {
            std::vector<std::string> header = {"Corner"};
            for (const auto& [when, power] : typical.leakage) header.push_back(describe_when(when) + " (pW)");
            header.push_back("Mean (pW)");
            out_ << table_row(header) << table_rule(header.size());
            for (int c = 0; c < 2; ++c) {
                std::vector<std::string> cells = {corners_[c]};
                cells.insert(cells.end(), leakage[c].begin(), leakage[c].end());
                out_ << table_row(cells);
            }
        } else {
            out_ << table_row({state_label, corners_[0] + " (pW)", corners_[1] + " (pW)"}) << table_rule(3);
            for (std::size_t k = 0; k <= typical.leakage.size(); ++k) {
                const std::string state = k < typical.leakage.size() ? describe_when(typical.leakage[k].first) : "Mean";
                out_ << table_row({state, leakage[0][k], leakage[1][k]});
            }
        }
        out_ << "\n";
    }

    // --------------------------------------------------------------------------
    // Latch cells
    // --------------------------------------------------------------------------

    void latch_delays() {
        const LatchView view = latch_view(cell_at(0));

        // the least and greatest slew and load that every table of both corners holds
        double slew_low = 0, slew_high = 1e300, load_low = 0, load_high = 1e300;
        for (int c = 0; c < 2; ++c) {
            const LatchView corner = latch_view(cell_at(c));
            for (const LibertyArc* arc : {corner.data_arc, corner.enable_arc, corner.drive_arc, corner.float_arc}) {
                for (const Table* table : {&arc->cell_rise, &arc->cell_fall, &arc->rise_transition, &arc->fall_transition}) {
                    slew_low = std::max(slew_low, table->index_1.front());
                    slew_high = std::min(slew_high, table->index_1.back());
                    load_low = std::max(load_low, table->index_2.front());
                    load_high = std::min(load_high, table->index_2.back());
                }
            }
        }
        const std::vector<std::pair<double, double>> points = {
            {slew_low, load_low}, {SPECIFY_SLEW, SPECIFY_LOAD}, {slew_high, load_high}};

        const LibertyLibrary& typical = views_.typical;
        const std::string to = " to " + view.output;
        heading("Delay and Transition");
        out_ << "The delay of each arc at its slower output edge is listed in the following table at three points: the "
                "least input slew and load that every table holds, the point of the Verilog specify delays and the "
                "greatest slew and load. Delays run from "
             << exact(typical.delay_pct) << " % of the input to " << exact(typical.delay_pct)
             << " % of the output and transitions from " << exact(typical.slew_low_pct) << " % to "
             << exact(typical.slew_high_pct) << " %. " << view.data << to << " runs while " << view.enable << " and "
             << view.output_enable << " are high, and " << view.enable << to << " is the rising edge of " << view.enable
             << " that writes the opposite bit. " << view.output_enable << " to " << view.output
             << " driven starts from the floating pin, and " << view.output_enable << " to " << view.output
             << " floating ends where the driver's current has fallen to a tenth. A point between the entries of a "
                "table is read by linear interpolation in slew and load. The last column is the greatest transition of "
                "the three arcs that drive "
             << view.output << ".\n\n"
             << table_row({"Corner", "Input slew (ns)", "Load (pF)", view.data + to + " (ns)", view.enable + to + " (ns)",
                           view.output_enable + to + " driven (ns)", view.output_enable + to + " floating (ns)",
                           "Greatest transition (ns)"})
             << table_rule(8);
        for (int c = 0; c < 2; ++c) {
            const LatchView corner = latch_view(cell_at(c));
            for (const auto& [slew, load] : points) {
                std::vector<std::string> cells = {corners_[c], exact(slew), exact(load)};
                double widest = 0;
                for (const LibertyArc* arc : {corner.data_arc, corner.enable_arc, corner.drive_arc, corner.float_arc}) {
                    const OutputEdge edge = slower_edge(*arc, slew, load);
                    cells.push_back(figure(edge.delay) + (edge.rising ? " rise" : " fall"));
                    if (arc == corner.float_arc) continue;
                    for (const Table* table : {&arc->rise_transition, &arc->fall_transition})
                        widest = std::max(widest, lookup(*table, slew, load));
                }
                cells.push_back(figure(widest));
                out_ << table_row(cells);
            }
        }
        out_ << "\n";
    }

    void latch_checks() {
        const LatchView view = latch_view(cell_at(0));
        heading("Setup, Hold and Pulse Width");
        out_ << "The setup and hold times of " << view.data << " against the falling edge of " << view.enable
             << ", for each edge of " << view.data << ", and the least high pulse of " << view.enable
             << " are listed in the following table. Each is given at the least slews of its table, where the Verilog "
                "model takes it, and as the greatest value of the table with the slews at which it lies.\n\n"
             << table_row({"Corner", "Check", "At the least slews (ns)", "Greatest (ns)",
                           view.enable + " slew, " + view.data + " slew (ns)"})
             << table_rule(5);
        for (int c = 0; c < 2; ++c) {
            const LatchView corner = latch_view(cell_at(c));
            for (const auto& [check, name] : {std::pair<const LibertyConstraint*, std::string>{corner.setup, "Setup"},
                                              {corner.hold, "Hold"}}) {
                for (const bool rising : {true, false}) {
                    const Table& table = rising ? check->rise : check->fall;
                    std::size_t row = 0, column = 0;
                    for (std::size_t i = 0; i < table.values.size(); ++i)
                        for (std::size_t j = 0; j < table.values[i].size(); ++j)
                            if (table.values[i][j] > table.values[row][column]) row = i, column = j;
                    out_ << table_row({corners_[c], name + ", " + view.data + (rising ? " rise" : " fall"),
                                       figure(lookup(table, table.index_1.front(), table.index_2.front())),
                                       figure(table.values[row][column]),
                                       exact(table.index_1[row]) + ", " + exact(table.index_2[column])});
                }
            }
            const Table& pulse = corner.pulse->rise;
            std::size_t row = 0;
            for (std::size_t i = 0; i < pulse.values.size(); ++i)
                if (pulse.values[i][0] > pulse.values[row][0]) row = i;
            out_ << table_row({corners_[c], view.enable + " high pulse", figure(lookup(pulse, pulse.index_1.front())),
                               figure(pulse.values[row][0]), exact(pulse.index_1[row])});
        }
        out_ << "\n";
    }

    void latch_energy() {
        const LatchView view = latch_view(cell_at(0));
        heading("Internal Energy and Leakage");
        out_ << "The internal energy of each input edge that moves " << view.output
             << " is listed in the following table at " << exact(SPECIFY_SLEW) << " ns and " << exact(SPECIFY_LOAD)
             << " pF. " << view.data << " moves " << view.output << " while " << view.enable << " and "
             << view.output_enable << " are high, " << view.enable << " rising writes the opposite bit, and "
             << view.output_enable << " drives " << view.output
             << " from the floating pin. As in every Liberty internal_power table, the energy that charges the load "
                "is not included.\n\n";
        std::vector<std::string> header = {"Corner"};
        for (const OutputEvent& event : latch_events(cell_at(0), SPECIFY_SLEW, SPECIFY_LOAD)) {
            std::string name = event.input + (event.input_rising ? " rise" : " fall");
            if (event.input != view.data) name += ", " + view.output + (event.output_rising ? " rise" : " fall");
            header.push_back(name + " (fJ)");
        }
        header.push_back("Mean (fJ)");
        out_ << table_row(header) << table_rule(header.size());
        for (int c = 0; c < 2; ++c) {
            const std::vector<OutputEvent> events = latch_events(cell_at(c), SPECIFY_SLEW, SPECIFY_LOAD);
            std::vector<std::string> cells = {corners_[c]};
            double sum = 0;
            for (const OutputEvent& event : events) {
                cells.push_back(figure(event.energy * 1e3));
                sum += event.energy;
            }
            cells.push_back(figure(sum / events.size() * 1e3));
            out_ << table_row(cells);
        }
        out_ << "\n";
        leakage();
    }

    void latch_kit() {
        const KitLog& kit = views_.notes.benches.kit_log;
        const std::string log = code(views_.paths.signoff + "/spec/" + kit.bench + "/CORNER/run.log");
        heading("Kit Comparison");
        if (in_.latch_kit.empty()) {
            out_ << "The logs " << log << " of the last " << run_ << " hold no " << kit.own << "_ figure, so the "
                 << kit.bench << " comparison of " << views_.cell << " with " << kit.kit_cell << " is not given.\n\n";
            return;
        }
        out_ << "The " << kit.bench << " bench compares " << views_.cell << " with " << kit.kit_cell
             << " at each corner. Each ratio divides the figure of " << views_.cell << " by that of " << kit.kit_cell
             << ". The figures are listed in the following table.\n\n";
        struct Quantity {
            std::string label, ratio_label, figure, ratio;
        };
        const Quantity quantities[] = {{"delay (ps)", "Delay ratio", "delay_ps", "delay_ratio"},
                                       {"energy (fJ)", "Energy ratio", "energy_fj", "energy_ratio"},
                                       {"leakage (pW)", "Leakage ratio", "leak_pw", "leak_ratio"}};
        std::vector<std::string> header = {"Corner"};
        for (const Quantity& quantity : quantities) {
            header.push_back(views_.cell + " " + quantity.label);
            header.push_back(kit.kit_cell + " " + quantity.label);
            header.push_back(quantity.ratio_label);
        }
        out_ << table_row(header) << table_rule(header.size());
        std::vector<std::string> missed;
        for (const LatchKitPoint& point : in_.latch_kit) {
            std::vector<std::string> cells = {point.corner};
            for (const Quantity& quantity : quantities) {
                cells.push_back(figure(point.raw.at(kit.own + "_" + quantity.figure)));
                cells.push_back(figure(point.raw.at(kit.kit + "_" + quantity.figure)));
                cells.push_back(figure(point.raw.at(kit.own + "_" + quantity.ratio), 3));
            }
            out_ << table_row(cells);
            if (point.raw.at(kit.own + "_errors") != 0) missed.push_back(views_.cell + " at " + point.corner);
            if (point.raw.at(kit.kit + "_errors") != 0) missed.push_back(kit.kit_cell + " at " + point.corner);
        }
        out_ << "\n";
        if (missed.empty()) {
            out_ << "Both cells reached their output levels in every run of the bench.";
        } else {
            out_ << "The bench counted level errors for ";
            for (std::size_t i = 0; i < missed.size(); ++i) out_ << (i == 0 ? "" : ", ") << missed[i];
            out_ << ".";
        }
        out_ << " The figures come from the " << kit.own << "_ and " << kit.kit << "_ lines of " << log
             << " of the last " << run_ << ".\n\n";
    }

    void latch_read() {
        const ReadBench& read = views_.notes.benches.read;
        const std::string folder = code(views_.paths.signoff + "/spec/" + read.bench);
        heading("Read Disturb");
        if (in_.read.empty()) {
            out_ << "The last " << run_ << " left no folder " << folder << ", so the figures of the " << read.bench
                 << " bench are not given.\n";
            return;
        }
        out_ << "The " << read.bench << " bench reads the stored bit of " << views_.cell << " at each corner. Its "
             << read.flips << " figure counts the reads after which the stored bit had changed, and " << read.disturb
             << " is the greatest excursion of the storage node during a read. The figures are listed in the "
                "following table.\n\n"
             << table_row({"Corner", "Flips", "Disturb (% of VDD)"}) << table_rule(3);
        for (const ReadPoint& point : in_.read)
            out_ << table_row({point.corner, count(point.flips), figure(point.disturb_pct)});
        out_ << "\nThe figures come from " << code(views_.paths.signoff + "/spec/" + read.bench + "/CORNER/run.log")
             << " of the last " << run_ << ".\n";
    }

    void sweep() {
        const CellBenches& rows = views_.notes.benches;
        if (in_.sweep.empty()) throw DatasheetError(views_.cell + ": no supply sweep");
        const ArticleCircuit& paper = views_.notes.reference;
        const std::string sweep_corner = in_.sweep.front().where.substr(0, in_.sweep.front().where.find(' '));
        heading("Supply Sweep");
        out_ << "At " << sweep_corner << " the " << rows.sweep_bench << " bench drives " << views_.cell << " and "
            << paper.name << " from sg13g2_buf_1 drivers, loads each output with the article's "
            << views_.notes.article_load_ff << " fF (section 4) and makes every input transition of the truth table. "
            << paper.note
            << " Delay is the worst over every input transition, power the average of each circuit's own supply over "
               "the sequence, PDP their product and errors the outputs that end a step away from their rail. The "
               "figures are listed in the following table.\n\n"
            << table_row({"Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)", "Errors", paper.label + " delay (ps)",
                    paper.label + " power (uW)", paper.label + " PDP (fJ)", paper.label + " errors"})
            << table_rule(9);
        for (const SweepPoint& point : in_.sweep) {
            out_ << table_row({point.supply, figure(point.delay_ps), figure(point.power_uw), figure(point.pdp_fj),
                        count(point.errors), figure(point.paper_delay_ps), figure(point.paper_power_uw),
                        figure(point.paper_pdp_fj), count(point.paper_errors)});
        }
        out_ << "\nThe figures of " << views_.cell << " come from " << run_ << ", spec rows " << rows.sweep_delay << ", "
            << rows.sweep_power << ", " << rows.sweep_pdp << " and " << rows.sweep_function << " at points "
            << in_.sweep.front().where << " to " << in_.sweep.back().where << ", and those of the " << paper.short_name
            << " from the paper_* lines of " << code(views_.paths.signoff + "/spec/" + rows.sweep_bench + "/POINT/run.log")
            << " of the same run.\n\n";

        // the article's gate at one supply
        if (!views_.notes.article.empty()) {
            out_ << "The following figures are taken from the article's Table 5 (section 4), for its 180 nm process and "
                   "its "
                << views_.notes.article_load_ff << " fF load.\n\n"
                << table_row({"Output", "Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)"}) << table_rule(5);
            for (const ArticleFigure& article_row : views_.notes.article)
                out_ << table_row({article_row.output, article_row.supply_v, article_row.delay_ps, article_row.power_uw,
                            article_row.pdp_fj});
            out_ << "\n" << views_.notes.article_note << "\n\n";
        }

        // the article's circuit over supply, its rows at the supplies of the sweep beside the cell
        if (!views_.notes.article_sweep.empty()) {
            std::vector<std::pair<const ArticleFigure*, const SweepPoint*>> beside;
            std::vector<const ArticleFigure*> others;
            for (const ArticleFigure& article_row : views_.notes.article_sweep) {
                const double supply = std::stod(article_row.supply_v);
                const auto point = std::find_if(in_.sweep.begin(), in_.sweep.end(),
                                                [&](const SweepPoint& entry) { return std::stod(entry.supply) == supply; });
                if (point == in_.sweep.end()) {
                    others.push_back(&article_row);
                } else {
                    beside.emplace_back(&article_row, &*point);
                }
            }
            std::stable_sort(beside.begin(), beside.end(), [](const auto& a, const auto& b) {
                return std::stod(a.first->supply_v) < std::stod(b.first->supply_v);
            });
            std::stable_sort(others.begin(), others.end(), [](const ArticleFigure* a, const ArticleFigure* b) {
                return std::stod(a->supply_v) < std::stod(b->supply_v);
            });
            out_ << "The article's Table 7 (section 4) gives the figures of " << paper.name
                << " over supply, for its 180 nm process and its " << views_.notes.article_load_ff << " fF load.";
            if (!beside.empty()) {
                out_ << " Its rows at the supplies of the sweep are set beside the figures of " << views_.cell
                    << " in the following table.\n\n"
                    << table_row({"Supply (V)", views_.cell + " delay (ps)", "Table 7 delay (ps)", views_.cell + " power (uW)",
                            "Table 7 power (uW)", views_.cell + " PDP (fJ)", "Table 7 PDP (fJ)"})
                    << table_rule(7);
                for (const auto& [article_row, point] : beside)
                    out_ << table_row({point->supply, figure(point->delay_ps), article_row->delay_ps, figure(point->power_uw),
                                article_row->power_uw, figure(point->pdp_fj), article_row->pdp_fj});
                out_ << "\n" << (others.empty() ? "" : "Its other rows lie outside the sweep and are listed in the "
                                                      "following table.");
            } else {
                out_ << " Its rows lie outside the sweep and are listed in the following table.";
            }
            if (!others.empty()) {
                out_ << "\n\n" << table_row({"Supply (V)", "Delay (ps)", "Power (uW)", "PDP (fJ)"}) << table_rule(4);
                for (const ArticleFigure* article_row : others)
                    out_ << table_row({article_row->supply_v, article_row->delay_ps, article_row->power_uw, article_row->pdp_fj});
                out_ << "\n";
            } else {
                out_ << " ";
            }
            out_ << views_.notes.article_sweep_note << "\n\n";
        }
    }

    void kit() {
        const CellBenches& rows = views_.notes.benches;
        const std::vector<KitEntry>& kits = rows.kit_entries;
        const bool circuits = std::any_of(kits.begin(), kits.end(), [](const KitEntry& kit) { return !kit.cells.empty(); });
        const std::string kind = circuits ? "kit circuit" : "kit cell";
        auto spoken = [](const KitEntry& kit) { return kit.cells.empty() ? kit.name : "the " + kit.name; };
        std::string kit_names;
        for (std::size_t i = 0; i < kits.size(); ++i)
            kit_names += (i == 0 ? "" : i + 1 == kits.size() ? " and " : ", ") + spoken(kits[i]);
        heading("Kit Comparison");
        out_ << "The " << rows.kit_bench << " bench runs the same sequence on " << views_.cell
            << (kits.size() == 1 ? " and " : ", ") << kit_names
            << ", each from its own drivers as in the sweep and with the same load on every output.";
        for (const KitEntry& kit : kits) {
            if (kit.cells.empty()) continue;
            out_ << " The " << kit.name << " is built of " << cell_counts(kit.cells) << " on a supply of its own.";
        }
        if (kits.size() == 1) {
            out_ << " The delay ratio divides the worst delay of " << views_.cell << " by that of " << spoken(kits[0])
                << ", and the energy ratio divides its energy over the sequence by that of " << spoken(kits[0]) << ".";
        } else {
            out_ << " The delay ratio divides the worst delay of " << views_.cell << " by that of the "
                << (kits.size() == 2 ? "slower " : "slowest ") << kind << ", and the energy ratio divides its energy "
                << "over the sequence by the sum of the " << kind << "s' energies.";
        }
        out_ << " The figures are listed in the following table.\n\n";
        std::vector<std::string> kit_header = {"Corner", views_.cell + " delay (ps)"};
        for (const KitEntry& kit : kits) kit_header.push_back(kit.name + " delay (ps)");
        kit_header.push_back("Delay ratio");
        kit_header.push_back(views_.cell + " energy (fJ)");
        for (const KitEntry& kit : kits) kit_header.push_back(kit.name + " energy (fJ)");
        kit_header.push_back("Energy ratio");
        out_ << table_row(kit_header) << table_rule(kit_header.size());
        std::vector<std::string> missed;
        for (const KitPoint& point : in_.kit) {
            std::vector<std::string> cells = {point.where, figure(point.raw.at(rows.own + "_delay_ps"))};
            for (const KitEntry& kit : kits) cells.push_back(figure(point.raw.at(kit.prefix + "_delay_ps")));
            cells.push_back(figure(point.delay_ratio, 3));
            cells.push_back(figure(point.raw.at(rows.own + "_energy_fj")));
            for (const KitEntry& kit : kits) cells.push_back(figure(point.raw.at(kit.prefix + "_energy_fj")));
            cells.push_back(figure(point.energy_ratio, 3));
            out_ << table_row(cells);
            if (point.raw.at(rows.own + "_errors") != 0) missed.push_back(views_.cell + " at " + point.where);
            for (const KitEntry& kit : kits)
                if (point.raw.at(kit.prefix + "_errors") != 0) missed.push_back(spoken(kit) + " at " + point.where);
        }
        out_ << "\n";
        if (missed.empty()) {
            out_ << "Every " << (circuits ? "circuit" : "cell") << " reached its output levels in every run of the bench.";
        } else {
            out_ << "The bench counted level errors for ";
            for (std::size_t i = 0; i < missed.size(); ++i) out_ << (i == 0 ? "" : ", ") << missed[i];
            out_ << ".";
        }
        out_ << " The ratios come from " << run_ << ", spec rows " << rows.kit_delay << " and " << rows.kit_energy
            << " at each corner, and the delays and energies from "
            << code(views_.paths.signoff + "/spec/" + rows.kit_bench + "/CORNER/run.log") << " of the same run.\n";
    }
};

}  // namespace

void write_design_figures(std::ostream& out, const DesignFigures& figures, const std::string& section) {
    FiguresWriter(out, figures, section).write();
}

std::string replace_design_figures(const std::string& notes, const DesignFigures& figures, const std::string& source) {
    const std::string begin = FIGURES_BEGIN, end = FIGURES_END;
    const auto first = notes.find(begin + "\n");
    const auto last = notes.find(end + "\n");
    if (first == std::string::npos) throw DatasheetError(source + ": no line " + begin);
    if (last == std::string::npos || last < first) throw DatasheetError(source + ": no line " + end + " after the first");
    if (notes.find(begin, first + 1) != std::string::npos || notes.find(end, last + 1) != std::string::npos)
        throw DatasheetError(source + ": the marker lines stand more than once");

    // the number of the last section heading above the part
    const std::regex heading(R"(^## ([0-9]+) \S.*$)");
    std::string section;
    std::istringstream above(notes.substr(0, first));
    std::string line;
    while (std::getline(above, line)) {
        std::smatch match;
        if (std::regex_match(line, match, heading)) section = match[1];
    }
    if (section.empty()) throw DatasheetError(source + ": no numbered section heading above " + begin);

    std::ostringstream text;
    text << notes.substr(0, first) << begin << "\n\n";
    write_design_figures(text, figures, section);
    text << "\n" << end << "\n" << notes.substr(last + end.size() + 1);
    return text.str();
}

}  // namespace sumcell
