// ==========================================================================
// liberty.cpp  Liberty and Verilog views from characterisation results
// ==========================================================================
#include "liberty.hpp"

#include <algorithm>
#include <tuple>

#include "latch.hpp"
#include <cstdio>
#include <map>
#include <sstream>

namespace sumcell {

namespace {

std::string figure(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values) {
    std::string text;
    for (const double value : values) text += (text.empty() ? "" : ", ") + figure(value);
    return text;
}

void write_table(std::ostream& out, const std::string& group, const std::string& templ, const Table& table) {
    out << "        " << group << " (" << templ << ") {\n"
        << "          index_1 (\"" << list(table.index_1) << "\");\n"
        << "          index_2 (\"" << list(table.index_2) << "\");\n"
        << "          values ( \\\n";
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        out << "            \"" << list(table.values[i]) << "\"" << (i + 1 < table.values.size() ? ", \\" : " \\")
            << "\n";
    }
    out << "          );\n        }\n";
}

// a table of one index, as a pulse width's
void write_row(std::ostream& out, const std::string& group, const std::string& templ, const Table& table) {
    std::vector<double> column;
    for (const auto& row : table.values) column.push_back(row.at(0));
    out << "        " << group << " (" << templ << ") {\n"
        << "          index_1 (\"" << list(table.index_1) << "\");\n"
        << "          values (\"" << list(column) << "\");\n"
        << "        }\n";
}

void write_timing(std::ostream& out, const std::string& related, const std::string& sense, const std::string& type,
                  const ArcTables& arc) {
    out << "      timing () {\n"
        << "        related_pin : \"" << related << "\";\n"
        << "        timing_sense : " << sense << ";\n"
        << "        timing_type : " << type << ";\n";
    write_table(out, "cell_rise", "delay_template", arc.cell_rise);
    write_table(out, "rise_transition", "delay_template", arc.rise_transition);
    write_table(out, "cell_fall", "delay_template", arc.cell_fall);
    write_table(out, "fall_transition", "delay_template", arc.fall_transition);
    out << "      }\n";
}

void write_power(std::ostream& out, const std::string& related, const ArcTables& arc) {
    out << "      internal_power () {\n"
        << "        related_pin : \"" << related << "\";\n";
    write_table(out, "rise_power", "energy_template", arc.rise_power);
    write_table(out, "fall_power", "energy_template", arc.fall_power);
    out << "      }\n";
}

void write_input(std::ostream& out, const CellResult& cell, const std::string& pin) {
    const auto& [rise, fall] = cell.capacitance.at(pin);
    out << "      direction : \"input\";\n"
        << "      capacitance : " << figure(0.5 * (rise + fall)) << ";\n"
        << "      rise_capacitance : " << figure(rise) << ";\n"
        << "      fall_capacitance : " << figure(fall) << ";\n"
        << "      max_transition : " << figure(base_grid().slews.back()) << ";\n";
}

// the pins of a latch cell with a three-state output, and its latch group
void write_latch_pins(std::ostream& out, const CellResult& cell) {
    const LatchTables& latch = cell.latches.front();
    const LatchGroup& group = latch.group;
    const Grid grid = base_grid();
    for (const std::string& pin : cell.ports) {
        out << "    pin (" << pin << ") {\n";
        if (pin == group.output) {
            const auto& [rise, fall] = latch.output_capacitance;
            out << "      direction : \"inout\";\n"
                << "      function : \"IQ\";\n"
                << "      three_state : \"!" << group.output_enable << "\";\n"
                << "      capacitance : " << figure(0.5 * (rise + fall)) << ";\n"
                << "      rise_capacitance : " << figure(rise) << ";\n"
                << "      fall_capacitance : " << figure(fall) << ";\n"
                << "      min_capacitance : " << figure(grid.loads.front()) << ";\n"
                << "      max_capacitance : " << figure(grid.loads.back()) << ";\n"
                << "      max_transition : " << figure(grid.slews.back()) << ";\n";
            for (const ArcTables& arc : cell.arcs) write_timing(out, arc.arc.input, "positive_unate", "combinational", arc);
            write_timing(out, group.enable, "non_unate", "rising_edge", latch.enable_edge);
            write_timing(out, group.output_enable, "positive_unate", "three_state_enable", latch.output_enable);
            write_timing(out, group.output_enable, "negative_unate", "three_state_disable", latch.output_disable);
            for (const ArcTables& arc : cell.arcs) write_power(out, arc.arc.input, arc);
            write_power(out, group.enable, latch.enable_edge);
            write_power(out, group.output_enable, latch.output_enable);
            out << "    }\n";
            continue;
        }
        write_input(out, cell, pin);
        if (pin == group.data_in) {
            for (const auto& [type, rise, fall] : {std::make_tuple("setup_falling", &latch.setup_rise, &latch.setup_fall),
                                                   std::make_tuple("hold_falling", &latch.hold_rise, &latch.hold_fall)}) {
                out << "      timing () {\n"
                    << "        related_pin : \"" << group.enable << "\";\n"
                    << "        timing_type : " << type << ";\n";
                write_table(out, "rise_constraint", "constraint_template", *rise);
                write_table(out, "fall_constraint", "constraint_template", *fall);
                out << "      }\n";
            }
        } else if (pin == group.enable) {
            out << "      clock : true;\n"
                << "      timing () {\n"
                << "        related_pin : \"" << group.enable << "\";\n"
                << "        timing_type : min_pulse_width;\n";
            write_row(out, "rise_constraint", "width_template", latch.pulse_width);
            out << "      }\n";
        } else if (pin == group.complement) {
            out << "      complementary_pin : \"" << group.enable << "\";\n";
        }
        out << "    }\n";
    }
    out << "    latch (IQ, IQN) {\n"
        << "      enable : \"" << group.enable << "\";\n"
        << "      data_in : \"" << group.data_in << "\";\n"
        << "    }\n";
}

double mean_leakage(const CellResult& cell) {
    double sum = 0;
    for (const Leakage& state : cell.leakage) sum += state.power;
    return cell.leakage.empty() ? 0 : sum / cell.leakage.size();
}

}  // namespace

// --------------------------------------------------------------------------
// Liberty
// --------------------------------------------------------------------------

void write_liberty(std::ostream& out, const std::string& library, const Corner& corner,
                   const std::vector<CellResult>& cells) {
    const Grid grid = base_grid();
    out << "/* " << library << ".lib  written by sumcell char from ngspice on the extracted cells */\n\n"
        << "library (" << library << ") {\n"
        << "  delay_model : table_lookup;\n"
        << "  capacitive_load_unit (1,pf);\n"
        << "  current_unit : \"1uA\";\n"
        << "  leakage_power_unit : \"1pW\";\n"
        << "  pulling_resistance_unit : \"1kohm\";\n"
        << "  time_unit : \"1ns\";\n"
        << "  voltage_unit : \"1V\";\n"
        << "  default_cell_leakage_power : 0;\n"
        << "  default_fanout_load : 1;\n"
        << "  default_inout_pin_cap : 0.006;\n"
        << "  default_input_pin_cap : 0.006;\n"
        << "  default_leakage_power_density : 0;\n"
        << "  default_max_capacitance : " << figure(grid.loads.back()) << ";\n"
        << "  default_max_fanout : 8;\n"
        << "  default_max_transition : " << figure(grid.slews.back()) << ";\n"
        << "  default_output_pin_cap : 0;\n"
        << "  input_threshold_pct_fall : 50;\n"
        << "  input_threshold_pct_rise : 50;\n"
        << "  nom_process : 1;\n"
        << "  nom_temperature : " << figure(corner.temp) << ";\n"
        << "  nom_voltage : " << figure(corner.vdd) << ";\n"
        << "  output_threshold_pct_fall : 50;\n"
        << "  output_threshold_pct_rise : 50;\n"
        << "  slew_derate_from_library : 1;\n"
        << "  slew_lower_threshold_pct_fall : 20;\n"
        << "  slew_lower_threshold_pct_rise : 20;\n"
        << "  slew_upper_threshold_pct_fall : 80;\n"
        << "  slew_upper_threshold_pct_rise : 80;\n"
        << "  operating_conditions (" << library << ") {\n"
        << "    process : 1;\n"
        << "    temperature : " << figure(corner.temp) << ";\n"
        << "    voltage : " << figure(corner.vdd) << ";\n"
        << "  }\n"
        << "  default_operating_conditions : " << library << ";\n"
        << "  lu_table_template (delay_template) {\n"
        << "    variable_1 : input_net_transition;\n"
        << "    variable_2 : total_output_net_capacitance;\n"
        << "    index_1 (\"" << list(grid.slews) << "\");\n"
        << "    index_2 (\"" << list(grid.loads) << "\");\n"
        << "  }\n"
        << "  power_lut_template (energy_template) {\n"
        << "    variable_1 : input_transition_time;\n"
        << "    variable_2 : total_output_net_capacitance;\n"
        << "    index_1 (\"" << list(grid.slews) << "\");\n"
        << "    index_2 (\"" << list(grid.loads) << "\");\n"
        << "  }\n";
    const bool latches = std::any_of(cells.begin(), cells.end(), [](const CellResult& c) { return !c.latches.empty(); });
    if (latches) {
        const auto slews = constraint_slews();
        out << "  lu_table_template (constraint_template) {\n"
            << "    variable_1 : related_pin_transition;\n"
            << "    variable_2 : constrained_pin_transition;\n"
            << "    index_1 (\"" << list(slews) << "\");\n"
            << "    index_2 (\"" << list(slews) << "\");\n"
            << "  }\n"
            << "  lu_table_template (width_template) {\n"
            << "    variable_1 : related_pin_transition;\n"
            << "    index_1 (\"" << list(slews) << "\");\n"
            << "  }\n";
    }

    for (const CellResult& cell : cells) {
        if (cell.corner.name != corner.name)
            throw CharError(library + ": " + cell.cell + " was characterised at " + cell.corner.name);
        out << "  cell (" << cell.cell << ") {\n"
            << "    area : " << figure(cell.area) << ";\n"
            << "    cell_leakage_power : " << figure(mean_leakage(cell) * 1e12) << ";\n";
        for (const Leakage& state : cell.leakage) {
            out << "    leakage_power () {\n"
                << "      value : " << figure(state.power * 1e12) << ";\n"
                << "      when : \"" << state_when(state.state) << "\";\n"
                << "    }\n";
        }
        if (!cell.latches.empty()) {
            write_latch_pins(out, cell);
            out << "  }\n";
            continue;
        }
        for (const std::string& pin : cell.ports) {
            const auto output = std::find_if(cell.function.outputs.begin(), cell.function.outputs.end(),
                                             [&](const auto& entry) { return entry.first == pin; });
            out << "    pin (" << pin << ") {\n";
            if (output == cell.function.outputs.end()) {
                const auto& [rise, fall] = cell.capacitance.at(pin);
                out << "      direction : \"input\";\n"
                    << "      capacitance : " << figure(0.5 * (rise + fall)) << ";\n"
                    << "      rise_capacitance : " << figure(rise) << ";\n"
                    << "      fall_capacitance : " << figure(fall) << ";\n"
                    << "      max_transition : " << figure(grid.slews.back()) << ";\n"
                    << "    }\n";
                continue;
            }
            out << "      direction : \"output\";\n"
                << "      function : \"" << output->second.liberty() << "\";\n"
                << "      min_capacitance : " << figure(grid.loads.front()) << ";\n"
                << "      max_capacitance : " << figure(grid.loads.back()) << ";\n";
            for (const ArcTables& arc : cell.arcs) {
                if (arc.arc.output != pin) continue;
                out << "      timing () {\n"
                    << "        related_pin : \"" << arc.arc.input << "\";\n";
                if (!arc.arc.side.empty()) out << "        sdf_cond : \"" << arc.arc.condition() << "\";\n";
                out << "        timing_sense : " << (arc.arc.positive ? "positive_unate" : "negative_unate") << ";\n"
                    << "        timing_type : combinational;\n";
                if (!arc.arc.side.empty()) out << "        when : \"" << arc.arc.when() << "\";\n";
                write_table(out, "cell_rise", "delay_template", arc.cell_rise);
                write_table(out, "rise_transition", "delay_template", arc.rise_transition);
                write_table(out, "cell_fall", "delay_template", arc.cell_fall);
                write_table(out, "fall_transition", "delay_template", arc.fall_transition);
                out << "      }\n";
            }
            for (const ArcTables& arc : cell.arcs) {
                if (arc.arc.output != pin) continue;
                out << "      internal_power () {\n"
                    << "        related_pin : \"" << arc.arc.input << "\";\n";
                if (!arc.arc.side.empty()) out << "        when : \"" << arc.arc.when() << "\";\n";
                write_table(out, "rise_power", "energy_template", arc.rise_power);
                write_table(out, "fall_power", "energy_template", arc.fall_power);
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
}

// --------------------------------------------------------------------------
// Verilog
// --------------------------------------------------------------------------

namespace {

std::string delay(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value);
    return text;
}

std::string joined(const std::vector<std::string>& names) {
    std::string text;
    for (const std::string& name : names) text += (text.empty() ? "" : ", ") + name;
    return text;
}

// banner, timescale and module line of a cell's model
void write_module(std::ostream& out, const CellResult& typical, const std::string& description) {
    out << "// " << std::string(74, '=') << "\n"
        << "// " << typical.cell << ".v  " << description << "\n"
        << "// " << std::string(74, '=') << "\n\n"
        << "`timescale 1ns / 1ps\n"
        << "`celldefine\n\n"
        << "module " << typical.cell << " (" << joined(typical.ports) << ");\n\n";
}

// a latch with a three-state output; constraints at the least slews of their tables
void write_latch_verilog(std::ostream& out, const CellResult& typical, const std::string& description) {
    const LatchTables& latch = typical.latches.front();
    const LatchGroup& g = latch.group;
    std::vector<std::string> inputs;
    for (const std::string& pin : typical.ports)
        if (pin != g.output) inputs.push_back(pin);
    const double slew = constraint_slews().front();
    auto at = [&](const Table& table) { return table.values.at(0).at(0); };
    const ArcTables& data = typical.arcs.at(0);
    write_module(out, typical, description);
    out << "\tinout " << g.output << ";\n"
        << "\tinput " << joined(inputs) << ";\n\n"
        << "\t// Function\n\n"
        << "\treg IQ;\n\n"
        << "\talways @(*) if (" << g.enable << ") IQ = " << g.data_in << ";\n\n"
        << "\tassign " << g.output << " = " << g.output_enable << " ? IQ : 1'bz;\n\n"
        << "\t// Timing from " << typical.corner.name << " at " << figure(SPECIFY_SLEW) << " ns input slew and "
        << figure(SPECIFY_LOAD) << " pF load, constraints at " << figure(slew) << " ns slews\n\n"
        << "\tspecify\n"
        << "\t\t(" << g.data_in << " => " << g.output << ") = (" << delay(data.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD))
        << ", " << delay(data.cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD)) << ");\n"
        << "\t\t(posedge " << g.enable << " => (" << g.output << " +: " << g.data_in << ")) = ("
        << delay(latch.enable_edge.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD)) << ", "
        << delay(latch.enable_edge.cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD)) << ");\n";
    const double up = latch.output_enable.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD);
    const double down = latch.output_enable.cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD);
    const double from_low = latch.output_disable.cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD);
    const double from_high = latch.output_disable.cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD);
    out << "\t\t(" << g.output_enable << " => " << g.output << ") = (" << delay(up) << ", " << delay(down) << ", "
        << delay(from_low) << ", " << delay(up) << ", " << delay(from_high) << ", " << delay(down) << ");\n"
        << "\t\t$setuphold(negedge " << g.enable << ", " << g.data_in << ", "
        << delay(std::max(at(latch.setup_rise), at(latch.setup_fall))) << ", "
        << delay(std::max(at(latch.hold_rise), at(latch.hold_fall))) << ");\n"
        << "\t\t$width(posedge " << g.enable << ", " << delay(latch.pulse_width.values.at(0).at(0)) << ");\n"
        << "\tendspecify\n\n"
        << "endmodule\n"
        << "`endcelldefine\n";
    (void)slew;
}

}  // namespace

void write_verilog(std::ostream& out, const CellResult& typical, const std::string& description) {
    if (!typical.latches.empty()) {
        write_latch_verilog(out, typical, description);
        return;
    }
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    for (const std::string& pin : typical.ports) {
        const bool output = std::any_of(typical.function.outputs.begin(), typical.function.outputs.end(),
                                        [&](const auto& entry) { return entry.first == pin; });
        (output ? outputs : inputs).push_back(pin);
    }
    write_module(out, typical, description);
    out << "\toutput " << joined(outputs) << ";\n"
        << "\tinput " << joined(inputs) << ";\n\n"
        << "\t// Function\n\n";
    for (const auto& [pin, expression] : typical.function.outputs)
        out << "\tassign " << pin << " = " << expression.verilog() << ";\n";
    out << "\n\t// Timing from " << typical.corner.name << " at " << figure(SPECIFY_SLEW) << " ns input slew and "
        << figure(SPECIFY_LOAD) << " pF load\n\n"
        << "\tspecify\n";

    std::map<std::pair<std::string, std::string>, std::vector<const ArcTables*>> paths;
    std::vector<std::pair<std::string, std::string>> order;
    for (const ArcTables& arc : typical.arcs) {
        const auto key = std::make_pair(arc.arc.input, arc.arc.output);
        if (!paths.count(key)) order.push_back(key);
        paths[key].push_back(&arc);
    }
    for (const auto& key : order) {
        const auto& arcs = paths[key];
        std::vector<double> rises;
        std::vector<double> falls;
        for (const ArcTables* arc : arcs) {
            const double rise = arc->cell_rise.at(SPECIFY_SLEW, SPECIFY_LOAD);
            const double fall = arc->cell_fall.at(SPECIFY_SLEW, SPECIFY_LOAD);
            rises.push_back(rise);
            falls.push_back(fall);
            const std::string path = "(" + key.first + " => " + key.second + ") = (" + delay(rise) + ", " +
                                     delay(fall) + ");\n";
            if (arc->arc.side.empty()) {
                out << "\t\t" << path;
            } else {
                out << "\t\tif (" << arc->arc.condition() << ") " << path;
            }
        }
        if (arcs.size() > 1 || !arcs.front()->arc.side.empty()) {
            out << "\t\tifnone (" << key.first << " => " << key.second << ") = (" << delay(rises[slowest(rises)])
                << ", " << delay(falls[slowest(falls)]) << ");\n";
        }
    }
    out << "\tendspecify\n\n"
        << "endmodule\n"
        << "`endcelldefine\n";
}

}  // namespace sumcell
