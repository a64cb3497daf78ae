// ==========================================================================
// main.cpp  sumcell command line
// ==========================================================================
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "block.hpp"
#include "cdl.hpp"
#include "cells.hpp"
#include "char.hpp"
#include "datasheet.hpp"
#include "devices.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "rules.hpp"

namespace fs = std::filesystem;
using namespace sumcell;

namespace {

int usage() {
    std::cerr << "usage: sumcell build [--rules FILE] [--cells DIR] [--out DIR] [CELL ...]\n"
                 "       sumcell char [--limits FILE] [--functions FILE] [--cells DIR] [--extracted DIR]\n"
                 "                    [--lef DIR] [--out DIR] [--jobs N] [--corner NAME] CELL ...\n"
                 "       sumcell datasheet [--typical FILE] [--slow FILE] [--cells DIR] [--lef DIR] [--limits FILE]\n"
                 "                         [--notes FILE] [--out DIR] CELL\n"
                 "       sumcell notes [--typical FILE] [--slow FILE] [--cells DIR] [--signoff DIR] [--notes FILE]\n"
                 "                     [--design FILE] [--out FILE] CELL\n"
                 "       sumcell block [--out FILE]\n"
                 "       sumcell cells\n";
    return 2;
}

void write_file(const fs::path& path, const std::string& text, bool binary = false) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path, binary ? std::ios::binary : std::ios::out);
    out << text;
    if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

int build(const std::vector<std::string>& args) {
    std::string rules_path = "rules/sg13g2_rules.tsv";
    std::string cells_dir  = "cells";
    std::string out_dir    = "build";
    std::vector<std::string> names;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if ((args[i] == "--rules" || args[i] == "--cells" || args[i] == "--out") && i + 1 < args.size()) {
            std::string& target = args[i] == "--rules" ? rules_path : args[i] == "--cells" ? cells_dir : out_dir;
            target = args[++i];
        } else if (!args[i].empty() && args[i][0] == '-') {
            return usage();
        } else {
            names.push_back(args[i]);
        }
    }
    if (names.empty()) names = recipe_names();

    RuleTable rules = RuleTable::load(rules_path);
    for (const auto& name : names) {
        Subckt schematic = read_cdl(cells_dir + "/" + name + ".cdl");
        CellView view = build_cell(name, rules, schematic);

        std::ostringstream gds, dump, lef;
        write_gds(gds, name, *view.cell);
        write_dump(dump, *view.cell);
        write_lef(lef, *view.cell, view.width, view.height, view.pins, rules);
        write_file(fs::path(out_dir) / "gds" / (name + ".gds"), gds.str(), true);
        write_file(fs::path(out_dir) / "dump" / (name + ".txt"), dump.str());
        write_file(fs::path(out_dir) / "lef" / (name + ".lef"), lef.str());
        std::cout << name << ": " << view.width / 1000.0 << " um by " << view.height / 1000.0 << " um, "
                  << view.width / 480 << " sites\n";
    }
    return 0;
}

// --------------------------------------------------------------------------
// Characterisation
// --------------------------------------------------------------------------

std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw CharError(path + ": no extracted netlist; run signoff extract first");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string keyword, name;
        fields >> keyword >> name;
        for (char& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (keyword != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        std::string port;
        while (fields >> port) ports.push_back(port);
        return ports;
    }
    throw CharError(path + ": no .subckt " + cell);
}

double lef_area(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw CharError(path + ": no LEF");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string keyword, by, end;
        double width = 0, height = 0;
        fields >> keyword;
        if (keyword != "SIZE") continue;
        if (!(fields >> width >> by >> height >> end) || by != "BY" || end != ";" || width <= 0 || height <= 0)
            throw CharError(path + ": unparsed SIZE line: " + line);
        return width * height;
    }
    throw CharError(path + ": no SIZE of " + cell);
}

CellSource char_source(const std::string& name, const std::string& cells_dir, const std::string& functions,
                       const std::string& extracted, const std::string& lef_dir) {
    const Subckt schematic = read_cdl(cells_dir + "/" + name + ".cdl");
    CellSource cell;
    cell.name = name;
    std::vector<std::string> outputs;
    for (const std::string& port : schematic.ports) {
        if (port == "VDD" || port == "VSS") continue;
        const auto kind = schematic.pin_kinds.find(port);
        if (kind == schematic.pin_kinds.end()) throw CharError(name + ": no *.PININFO kind of " + port);
        if (kind->second == "I") {
            cell.function.inputs.push_back(port);
        } else if (kind->second == "O" || kind->second == "B") {
            outputs.push_back(port);
        } else {
            throw CharError(name + ": pin " + port + " of kind " + kind->second + " is not characterised");
        }
        cell.signal_ports.push_back(port);
    }
    cell.function = read_function(functions, name, cell.function.inputs, outputs);
    for (const std::string& port : outputs) {
        const bool three_state = !cell.function.latches.empty() && cell.function.latches.front().output == port;
        if ((schematic.pin_kinds.at(port) == "B") != three_state)
            throw CharError(name + ": pin " + port + " must be of kind B exactly when it is three-state");
    }
    cell.netlist = fs::absolute(extracted + "/" + name + ".spice").string();
    cell.ports = subckt_ports(cell.netlist, name);
    std::vector<std::string> wanted = schematic.ports;
    std::vector<std::string> found = cell.ports;
    std::sort(wanted.begin(), wanted.end());
    std::sort(found.begin(), found.end());
    if (wanted != found) throw CharError(cell.netlist + ": the ports of " + name + " differ from the schematic's");
    cell.area = lef_area(lef_dir + "/" + name + ".lef", name);
    return cell;
}

int characterise_cells(const std::vector<std::string>& args) {
    std::string limits    = "signoff/sumcell.limits.toml";
    std::string functions = "cells/functions.tsv";
    std::string cells_dir = "cells";
    std::string extracted = "build/extracted";
    std::string lef_dir   = "lef";
    std::string out_dir   = "build";
    std::vector<std::string> only;
    std::vector<std::string> names;
    CharOptions options;
    options.workers = available_cores();
    if (const char* root = std::getenv("PDK_ROOT")) options.pdk_root = root;

    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& flag = args[i];
        const bool valued = flag == "--limits" || flag == "--functions" || flag == "--cells" ||
                            flag == "--extracted" || flag == "--lef" || flag == "--out" || flag == "--jobs" ||
                            flag == "--corner";
        if (valued && i + 1 < args.size()) {
            const std::string& value = args[++i];
            if (flag == "--limits") limits = value;
            if (flag == "--functions") functions = value;
            if (flag == "--cells") cells_dir = value;
            if (flag == "--extracted") extracted = value;
            if (flag == "--lef") lef_dir = value;
            if (flag == "--out") out_dir = value;
            if (flag == "--corner") only.push_back(value);
            if (flag == "--jobs") {
                std::size_t used = 0;
                try {
                    options.workers = std::stoi(value, &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used == 0 || used != value.size() || options.workers < 1) return usage();
            }
        } else if (!flag.empty() && flag[0] == '-') {
            return usage();
        } else {
            names.push_back(flag);
        }
    }
    if (names.empty()) return usage();

    std::vector<Corner> corners;
    const std::vector<Corner> known = read_corners(limits);
    for (const std::string& name : only) {
        const bool found = std::any_of(known.begin(), known.end(), [&](const Corner& c) { return c.name == name; });
        if (!found) throw CharError(limits + ": no corner " + name);
    }
    for (const Corner& corner : known) {
        if (only.empty() || std::find(only.begin(), only.end(), corner.name) != only.end()) corners.push_back(corner);
    }

    std::vector<CellSource> cells;
    for (const std::string& name : names) cells.push_back(char_source(name, cells_dir, functions, extracted, lef_dir));

    // stale views go first, so that a failed run leaves none behind
    for (const Corner& corner : corners) fs::remove(fs::path(out_dir) / "lib" / ("sumcell_" + corner.name + ".lib"));
    for (const std::string& name : names) fs::remove(fs::path(out_dir) / "verilog" / (name + ".v"));

    options.run_folder = (fs::path(out_dir) / "char").string();
    const auto start = std::chrono::steady_clock::now();
    const std::vector<CellResult> results = characterise(cells, corners, options);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    int transients = 0;
    for (const Corner& corner : corners) {
        std::vector<CellResult> of_corner;
        for (const CellResult& result : results) {
            if (result.corner.name != corner.name) continue;
            of_corner.push_back(result);
            transients += result.transients;
        }
        const std::string library = "sumcell_" + corner.name;
        std::ostringstream text;
        write_liberty(text, library, corner, of_corner);
        write_file(fs::path(out_dir) / "lib" / (library + ".lib"), text.str());
        if (corner.process != "tt") continue;
        for (const CellResult& result : of_corner) {
            std::ostringstream verilog;
            write_verilog(verilog, result, "model of " + result.cell + ", written by sumcell char");
            write_file(fs::path(out_dir) / "verilog" / (result.cell + ".v"), verilog.str());
        }
    }
    std::cout << "sumcell char: " << names.size() << " cells, " << corners.size() << " corners, " << transients
              << " transients, " << options.workers << " workers, " << static_cast<int>(seconds + 0.5) << " s\n";
    return 0;
}

// --------------------------------------------------------------------------
// Datasheet
// --------------------------------------------------------------------------

// the flags of the datasheet and notes commands; false for a flag that is not theirs
bool datasheet_flag(const std::string& flag, const std::string& value, DatasheetPaths& paths, std::string& out) {
    if (flag == "--typical") paths.typical = value;
    else if (flag == "--slow") paths.slow = value;
    else if (flag == "--cells") paths.cells = value;
    else if (flag == "--lef") paths.lef = value;
    else if (flag == "--limits") paths.limits = value;
    else if (flag == "--signoff") paths.signoff = value;
    else if (flag == "--notes") paths.notes = value;
    else if (flag == "--design") paths.design = value;
    else if (flag == "--out") out = value;
    else return false;
    return true;
}

bool datasheet_args(const std::vector<std::string>& args, DatasheetPaths& paths, std::string& out, std::string& cell) {
    std::vector<std::string> names;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& flag = args[i];
        if (i + 1 < args.size() && datasheet_flag(flag, args[i + 1], paths, out)) {
            ++i;
        } else if (!flag.empty() && flag[0] == '-') {
            return false;
        } else {
            names.push_back(flag);
        }
    }
    if (names.size() != 1) return false;
    cell = names[0];
    return true;
}

// the page and its plot, each written whole or not at all
int datasheet(const std::vector<std::string>& args) {
    DatasheetPaths paths;
    std::string out_dir = "doc/datasheets", cell;
    if (!datasheet_args(args, paths, out_dir, cell)) return usage();

    const DatasheetInputs inputs = read_datasheet_inputs(cell, paths);
    std::ostringstream page, plot;
    write_datasheet(page, inputs);
    write_delay_plot(plot, inputs);
    const fs::path page_path = fs::path(out_dir) / (cell + ".md");
    const fs::path plot_path = fs::path(out_dir) / plot_file(cell);
    write_file(page_path, page.str());
    write_file(plot_path, plot.str());
    std::cout << "sumcell datasheet: " << page_path.string() << ", " << plot_path.string() << " ("
              << page_words(page.str()) << " words)\n";
    return 0;
}

// the design notes with their generated part written anew
int notes(const std::vector<std::string>& args) {
    DatasheetPaths paths;
    std::string out_path, cell;
    if (!datasheet_args(args, paths, out_path, cell)) return usage();
    if (paths.design.empty()) paths.design = "doc/" + cell + ".md";
    if (out_path.empty()) out_path = paths.design;

    const DesignFigures figures = read_design_figures(cell, paths);
    const std::string text = replace_design_figures(read_input(paths.design, ""), figures, paths.design);
    write_file(out_path, text);
    std::cout << "sumcell notes: " << out_path << "\n";
    for (const std::string& bench : figures.missing)
        std::cout << "sumcell notes: " << cell << ": no figures of " << bench << ", named as missing in the notes\n";
    return 0;
}

// --------------------------------------------------------------------------
// Routed block
// --------------------------------------------------------------------------

int block(const std::vector<std::string>& args) {
    std::string out_path = "build/netlist/su_block.v";
    if (args.size() == 2 && args[0] == "--out") {
        out_path = args[1];
    } else if (!args.empty()) {
        return usage();
    }

    const Block plan = plan_block(4);
    std::ostringstream text;
    write_block_verilog(text, plan);
    write_file(out_path, text.str());
    std::size_t library = 0;
    for (const BlockInstance& instance : plan.instances) library += instance.cell.rfind("su_", 0) == 0;
    std::cout << "sumcell block: " << out_path << ", " << plan.chain.size() << " scan flip-flops, "
              << plan.instances.size() - plan.chain.size() - library << " other kit cells, " << library
              << " library cells\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();
    try {
        if (args[0] == "build") return build({args.begin() + 1, args.end()});
        if (args[0] == "char") return characterise_cells({args.begin() + 1, args.end()});
        if (args[0] == "datasheet") return datasheet({args.begin() + 1, args.end()});
        if (args[0] == "notes") return notes({args.begin() + 1, args.end()});
        if (args[0] == "block") return block({args.begin() + 1, args.end()});
        if (args[0] == "cells") {
            for (const auto& name : recipe_names()) std::cout << name << "\n";
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "sumcell: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
