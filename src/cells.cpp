// ==========================================================================
// cells.cpp  layout recipes of the library cells
// ==========================================================================
#include "cells.hpp"

#include <algorithm>
#include <map>

#include "devices.hpp"

namespace sumcell {

namespace {

Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

// --------------------------------------------------------------------------
// su_xnx2_1
// --------------------------------------------------------------------------

// One diffusion strip in each row. The output inverters sit at the ends, and each shares a column with
// half of the feedback pair, whose P and N gates are split. The input pair sits between the two pass
// columns. Three Metal1 levels run through the channel (x_core, xn_core and an), and the pins A and B
// sit on a fourth below them. The diffusions ab and an cross the channel in poly, and B joins its two
// gates in poly above the PMOS row, which is why the input pair's PMOS devices sit lower.
CellView build_xnx2(const RuleTable& rules, const Subckt& schematic) {
    Layers layers(rules);
    Frame frame(rules);

    Coord gate_half = rules.nm("Gat_a") / 2;
    Coord gate_gap  = rules.nm("Gat_d");
    Coord poly_gap  = rules.nm("Gat_b");
    Coord cont_half = rules.nm("Cnt_a") / 2;
    Coord pad_half  = cont_half + rules.nm("Cnt_d");
    Coord cap       = rules.nm("M1_c1");
    Coord metal_gap = rules.nm("M1_b");
    Coord track     = 2 * cont_half + metal_gap;
    Coord pad_metal = cont_half + cap;
    Coord pin_half  = rules.nm("V1_a") / 2 + rules.nm("V1_c");
    Coord stack_in  = rules.nm("Cnt_c") - cap;  // diffusion contact metal inside the Activ edge

    // column pitches; a gate too narrow for its own contacts stands further off its neighbours' contacts
    Coord contacted     = gate_half + rules.nm("Cnt_f") + cont_half;
    Coord off_narrow    = gate_half + gate_gap + cont_half + rules.nm("Cnt_c");
    auto beside = [&](const char* p, const char* n) {
        Coord least = std::min(schematic.device(p).width, schematic.device(n).width);
        return least < 2 * cont_half + 2 * rules.nm("Cnt_c") ? std::max(contacted, off_narrow) : contacted;
    };
    Coord pad_to_gate   = gate_half + poly_gap + pad_half;
    Coord pad_to_stub   = pad_metal + metal_gap + cont_half;
    Coord pad_to_pad    = 2 * pad_metal + metal_gap;
    Coord pad_to_strap  = pad_metal + metal_gap + pin_half;
    Coord poly_pads     = 2 * pad_half + poly_gap;
    Coord shift         = pad_half - gate_half;  // a pad moved off its gate as far as the pad still covers it

    for (const auto& mos : schematic.devices) check_fit(rules, mos);

    // channel levels, from the middle devices up
    auto n_top = [&](std::initializer_list<const char*> names) {
        Coord top = frame.n_bottom;
        for (const char* name : names) top = std::max(top, frame.n_bottom + schematic.device(name).width);
        return top;
    };
    Coord middle_n    = n_top({"MT4", "MNA2", "MNA1", "MT2"});
    Coord left_joint  = n_top({"MNXN", "MT8"}) + gate_gap;
    Coord right_joint = n_top({"MNX", "MT6"}) + gate_gap;
    Coord joint_top   = std::max(left_joint, right_joint) + 2 * gate_half;

    Coord level_pin = round_up(middle_n - stack_in + metal_gap + pin_half, frame.track);
    Coord level_xn  = std::max(level_pin + pin_half + metal_gap + cont_half, joint_top + poly_gap + pad_half);
    Coord level_x   = level_xn + track;
    Coord level_an  = level_x + track;

    // B joins its two gates above the PMOS row, over the input pair, whose PMOS devices sit lower for it
    Coord over = frame.height - frame.tie_half - gate_gap - 2 * gate_half;
    Coord lowered_top = over - poly_gap - rules.nm("Gat_c");
    std::map<std::string, Coord> lowered = {{"MPA2", lowered_top}, {"MPA1", lowered_top}};

    for (const auto& mos : schematic.devices) {
        if (!mos.pmos()) continue;
        Coord top = lowered.count(mos.name) ? lowered.at(mos.name) : frame.p_top;
        if (top - mos.width + stack_in - metal_gap < level_an + cont_half)
            throw LayoutError(mos.name + ": w=" + std::to_string(mos.width) + "n leaves no room for the channel (at most " +
                              std::to_string(top - (level_an + cont_half + metal_gap - stack_in)) + "n)");
    }

    // least x gap between poly pads on two levels, when they are closer than a poly space in y
    auto slant = [&](Coord rise) {
        Coord run = 0;
        rise = std::max(rise, Coord(0));
        while (rise < poly_gap && run * run + rise * rise < poly_gap * poly_gap) run += rules.nm("grid");
        return run;
    };
    Coord pad_slant  = slant((level_xn - pad_half) - (level_pin + pad_half));
    Coord pads_apart = shift + 2 * pad_half + slant(track - 2 * pad_half);  // shifted pad beside one a level off

    std::vector<Coord> x(18);
    enum { d0, g1, d1, g2, d2, g3, d3, g4, d4, g5, d5, g6, jump, d6, g7, d7, g8, d8 };
    x[d0]   = frame.site;
    x[g1]   = x[d0] + std::max(contacted, pad_to_strap - shift);
    x[d1]   = x[g1] + contacted;
    x[g2]   = std::max(x[d1] + beside("MT7", "MT8"), x[g1] + pads_apart);
    x[d2]   = x[g2] + beside("MT7", "MT8");
    x[g3]   = x[d2] + contacted;
    x[d3]   = x[g3] + pad_to_gate;
    x[g4]   = x[d3] + std::max({pad_to_gate, pad_to_pad, poly_pads});
    x[d4]   = x[g4] + contacted;
    x[g5]   = x[d4] + contacted;
    x[d5]   = x[g5] + std::max(pad_to_gate, pad_metal - shift + metal_gap + pad_metal);
    x[g6]   = x[d5] + std::max(pad_to_gate, pad_metal + metal_gap + pad_metal - shift);
    x[jump] = x[g6] + std::max(pad_to_gate, shift + 2 * pad_half + pad_slant);
    x[d6]   = x[jump] + pad_to_stub;
    x[g7]   = x[d6] + beside("MT5", "MT6");
    x[d7]   = x[g7] + beside("MT5", "MT6");
    x[g8]   = std::max(x[d7] + contacted, x[g7] + pads_apart);
    x[d8]   = x[g8] + std::max(contacted, pad_to_strap - shift);

    // the spare length goes in front of input A, so that both output pins sit on the 0.48 um grid
    Coord slack = round_up(x[d8], frame.site) - x[d8];
    for (int i = g5; i <= d8; ++i) x[i] += slack;

    Coord activ_end = rules.nm("Cnt_c") + cont_half;
    Coord width = round_up(x[d8] + activ_end + rules.nm("Act_b") / 2, frame.site);

    std::vector<Column> columns = {
        {false, x[d0], "XN", "XN"},           {true, x[g1], "MPXN", "MNXN"},
        {false, x[d1], "VDD", "VSS"},         {true, x[g2], "MT7", "MT8"},
        {false, x[d2], "x_core", "xn_core"},  {true, x[g3], "MT1", "MT4"},
        {false, x[d3], "ab", "ab"},           {true, x[g4], "MPA2", "MNA2"},
        {false, x[d4], "VDD", "VSS"},         {true, x[g5], "MPA1", "MNA1"},
        {false, x[d5], "an", "an"},           {true, x[g6], "MT3", "MT2"},
        {false, x[d6], "xn_core", "x_core"},  {true, x[g7], "MT5", "MT6"},
        {false, x[d7], "VDD", "VSS"},         {true, x[g8], "MPX", "MNX"},
        {false, x[d8], "X", "X"},
    };
    Row row(rules, schematic, columns, lowered);
    enum { c_d0, c_g1, c_d1, c_g2, c_d2, c_g3, c_d3, c_g4, c_d4, c_g5, c_d5, c_g6, c_d6, c_g7, c_d7, c_g8, c_d8 };

    auto cell = std::make_unique<Cell>("su_xnx2_1");
    Cell& c = *cell;
    draw_frame(c, rules, width);
    row.draw_devices(c);

    auto poly = [&](Coord x0, Coord y0, Coord x1, Coord y1) { c.add(layers.gatpoly, Rect(x0, y0, x1, y1)); };
    auto metal = [&](Coord x0, Coord y0, Coord x1, Coord y1) { c.add(layers.metal1, Rect(x0, y0, x1, y1)); };
    auto gate_line = [&](int column, Coord y0, Coord y1) {
        poly(x[column] - gate_half, y0, x[column] + gate_half, y1);
    };
    auto through = [&](int column, const char* p, const char* n) {
        gate_line(column, row.activ(n).y1, row.activ(p).y0);
    };
    auto stub_down = [&](int column, std::size_t index, Coord level) {
        Rect s = row.stack(index, Side::p);
        metal(x[column] - cont_half, level - cont_half, x[column] + cont_half, s.y1);
    };
    auto stub_up = [&](int column, std::size_t index, Coord level) {
        Rect s = row.stack(index, Side::n);
        metal(x[column] - cont_half, s.y0, x[column] + cont_half, level + cont_half);
    };
    auto jumper = [&](int column, Coord low, Coord high) {
        poly_contact(c, rules, {x[column], low});
        poly_contact(c, rules, {x[column], high});
        gate_line(column, low, high);
    };
    auto level = [&](Coord y, Coord x0, Coord x1) { metal(x0, y - cont_half, x1, y + cont_half); };

    // gates that run through the channel
    through(g1, "MPXN", "MNXN");
    through(g3, "MT1", "MT4");
    through(g4, "MPA2", "MNA2");
    through(g5, "MPA1", "MNA1");
    through(g6, "MT3", "MT2");
    through(g8, "MPX", "MNX");

    // outputs
    for (auto [column, index, name] : {std::tuple{d0, c_d0, "XN"}, std::tuple{d8, c_d8, "X"}}) {
        Rect low = row.stack(index, Side::n);
        Rect high = row.stack(index, Side::p);
        Rect strap(x[column] - pin_half, low.y0, x[column] + pin_half, high.y1);
        c.add(layers.metal1, strap);
        c.add(layers.metal1_pin, strap);
        c.add(layers.metal1_text, Label{{x[column], level_x}, name});
    }

    // x_core: left output gate, split MT8 joined to it below the channel, one level to MT5
    poly(x[g1] - gate_half, left_joint, x[g2] + gate_half, left_joint + 2 * gate_half);
    gate_line(g2, row.activ("MT8").y1, left_joint + 2 * gate_half);
    Rect left_pad = poly_contact(c, rules, {x[g1] + shift, level_x});
    stub_down(d2, c_d2, level_x);
    stub_up(d6, c_d6, level_x);
    Rect right_pad = poly_contact(c, rules, {x[g7], level_x});
    gate_line(g7, level_x, row.activ("MT5").y0);
    level(level_x, left_pad.x0, right_pad.x1);

    // xn_core: MT7 down to its level, jump up to the top level at the right, on to the right output gate
    gate_line(g2, level_xn, row.activ("MT7").y0);
    Rect xn_pad = poly_contact(c, rules, {x[g2], level_xn});
    stub_up(d2, c_d2, level_xn);
    jumper(jump, level_xn, level_an);
    level(level_xn, xn_pad.x0, x[jump] + pad_metal);
    stub_down(d6, c_d6, level_an);
    Rect out_pad = poly_contact(c, rules, {x[g8] - shift, level_an});
    level(level_an, x[jump] - pad_metal, out_pad.x1);
    poly(x[g7] - gate_half, right_joint, x[g8] + gate_half, right_joint + 2 * gate_half);
    gate_line(g7, row.activ("MT6").y1, right_joint + 2 * gate_half);

    // ab across the channel
    stub_down(d3, c_d3, level_an);
    stub_up(d3, c_d3, level_pin);
    jumper(d3, level_pin, level_an);

    // an: input pair output to the second inverter's gate
    Rect an_pad = poly_contact(c, rules, {x[g4], level_an});
    stub_down(d5, c_d5, level_an);
    stub_up(d5, c_d5, level_pin);
    jumper(d5, level_pin, level_an);
    level(level_an, an_pad.x0, x[d5] + pad_metal);

    // input pins on the lowest level
    Coord pin_length = round_up(static_cast<Coord>(rules.area_nm2("M1_d") / (2 * pin_half)) + 1, 10);
    Rect a_pad = poly_contact(c, rules, {x[g5] - shift, level_pin});
    Rect a_pin(x[d3] + pad_metal + metal_gap, level_pin - pin_half, a_pad.x1, level_pin + pin_half);
    Rect b_pad = poly_contact(c, rules, {x[g6] + shift, level_pin});
    Rect b_pin(b_pad.x0, level_pin - pin_half, x[d6] - cont_half - metal_gap, level_pin + pin_half);
    if (a_pin.width() < pin_length || b_pin.width() < pin_length)
        throw LayoutError("su_xnx2_1: no room for the input pins");
    for (const auto& [pin, name] : {std::pair{a_pin, "A"}, std::pair{b_pin, "B"}}) {
        c.add(layers.metal1, pin);
        c.add(layers.metal1_pin, pin);
        c.add(layers.metal1_text, Label{{(pin.x0 + pin.x1) / 2, level_pin}, name});
    }

    // B above the PMOS row
    gate_line(g3, row.activ("MT1").y1, over + 2 * gate_half);
    gate_line(g6, row.activ("MT3").y1, over + 2 * gate_half);
    poly(x[g3] - gate_half, over, x[g6] + gate_half, over + 2 * gate_half);

    CellView view;
    view.cell   = std::move(cell);
    view.width  = width;
    view.height = frame.height;
    view.pins   = {{"X", "OUTPUT", "SIGNAL"}, {"XN", "OUTPUT", "SIGNAL"}, {"A", "INPUT", "SIGNAL"},
                   {"B", "INPUT", "SIGNAL"},  {"VDD", "INOUT", "POWER"},   {"VSS", "INOUT", "GROUND"}};
    return view;
}

using Recipe = CellView (*)(const RuleTable&, const Subckt&);

const std::map<std::string, Recipe>& recipes() {
    static const std::map<std::string, Recipe> table = {{"su_xnx2_1", build_xnx2}};
    return table;
}

}  // namespace

std::vector<std::string> recipe_names() {
    std::vector<std::string> names;
    for (const auto& [name, recipe] : recipes()) names.push_back(name);
    return names;
}

CellView build_cell(const std::string& name, const RuleTable& rules, const Subckt& schematic) {
    auto found = recipes().find(name);
    if (found == recipes().end()) throw LayoutError(name + ": no layout recipe");
    if (schematic.name != name) throw LayoutError(name + ": the schematic defines " + schematic.name);
    return found->second(rules, schematic);
}

}  // namespace sumcell
