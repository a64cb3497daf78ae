// ==========================================================================
// main.cpp  sumcell command line
// ==========================================================================
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "cells.hpp"
#include "devices.hpp"
#include "gds.hpp"
#include "lef.hpp"
#include "rules.hpp"

namespace fs = std::filesystem;
using namespace sumcell;

namespace {

int usage() {
    std::cerr << "usage: sumcell build [--rules FILE] [--cells DIR] [--out DIR] [CELL ...]\n"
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

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();
    try {
        if (args[0] == "build") return build({args.begin() + 1, args.end()});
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
