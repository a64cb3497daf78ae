// ==========================================================================
// devices.cpp  MOS rows, contacts, ties and frame of a row cell
// ==========================================================================
#include "devices.hpp"

#include <algorithm>
#include <cstdlib>

namespace sumcell {

Layers::Layers(const RuleTable& rules)
    : activ(rules.layer("Activ.drawing")),
      gatpoly(rules.layer("GatPoly.drawing")),
      cont(rules.layer("Cont.drawing")),
      metal1(rules.layer("Metal1.drawing")),
      metal1_pin(rules.layer("Metal1.pin")),
      metal1_text(rules.layer("Metal1.text")),
      via1(rules.layer("Via1.drawing")),
      metal2(rules.layer("Metal2.drawing")),
      metal2_pin(rules.layer("Metal2.pin")),
      metal2_text(rules.layer("Metal2.text")),
      psd(rules.layer("pSD.drawing")),
      nwell(rules.layer("NWell.drawing")),
      boundary(rules.layer("prBoundary.boundary")) {}

// --------------------------------------------------------------------------
// Frame
// --------------------------------------------------------------------------

// Row height, site, rail width, the NWell bottom, the pSD bottom over the PMOS row and the pSD overhang at
// the cell sides are the kit cells' frame, measured on sg13g2_stdcell, so that the wells and implants merge
// with kit neighbours. The track pitch is the kit's technology LEF.
Frame::Frame(const RuleTable& rules) {
    height         = 3780;
    site           = 480;
    track          = 420;
    rail_half      = 220;
    nwell_bottom   = 1750;
    psd_bottom     = 1760;
    psd_overhang   = 70;
    tie_half       = rules.nm("Cnt_a") / 2 + rules.nm("Cnt_c");
    psd_tie_half   = tie_half + rules.nm("pSD_c1");
    nwell_overhang = rules.nm("NW_e");
    psd_top        = height - tie_half - rules.nm("pSD_d1");
    n_bottom       = psd_tie_half + rules.nm("pSD_j");
    p_top          = psd_top - rules.nm("pSD_i");
}

void draw_frame(Cell& cell, const RuleTable& rules, Coord width) {
    Layers layers(rules);
    Frame frame(rules);
    Coord height = frame.height;
    if (width % frame.site != 0) throw LayoutError(cell.name() + ": width " + std::to_string(width) +
                                                   " nm is not a whole number of sites");

    // rails
    Rect vss(0, -frame.rail_half, width, frame.rail_half);
    Rect vdd(0, height - frame.rail_half, width, height + frame.rail_half);
    cell.add(layers.metal1, vss);
    cell.add(layers.metal1, vdd);
    cell.add(layers.metal1_pin, vss);
    cell.add(layers.metal1_pin, vdd);
    cell.add(layers.metal1_text, Label{{width / 2, 0}, "VSS"});
    cell.add(layers.metal1_text, Label{{width / 2, height}, "VDD"});

    // tie strips with contacts on the site centres, so that neighbours' contacts coincide
    Coord cont_half = rules.nm("Cnt_a") / 2;
    for (Coord y : {Coord(0), height}) {
        cell.add(layers.activ, Rect(0, y - frame.tie_half, width, y + frame.tie_half));
        for (Coord x = frame.site / 2; x < width; x += frame.site)
            cell.add(layers.cont, Rect(x - cont_half, y - cont_half, x + cont_half, y + cont_half));
    }

    // implants, well and outline
    cell.add(layers.psd, Rect(-frame.psd_overhang, -frame.psd_tie_half, width + frame.psd_overhang, frame.psd_tie_half));
    cell.add(layers.psd, Rect(-frame.psd_overhang, frame.psd_bottom, width + frame.psd_overhang, frame.psd_top));
    cell.add(layers.nwell, Rect(-frame.nwell_overhang, frame.nwell_bottom, width + frame.nwell_overhang,
                                height + frame.tie_half + frame.nwell_overhang));
    cell.add(layers.boundary, Rect(0, 0, width, height));
}

Rect poly_contact(Cell& cell, const RuleTable& rules, Point centre) {
    Layers layers(rules);
    Coord cont_half = rules.nm("Cnt_a") / 2;
    Coord pad_half  = cont_half + rules.nm("Cnt_d");
    Coord cap       = cont_half + rules.nm("M1_c1");
    cell.add(layers.gatpoly, Rect(centre.x - pad_half, centre.y - pad_half, centre.x + pad_half, centre.y + pad_half));
    cell.add(layers.cont, Rect(centre.x - cont_half, centre.y - cont_half, centre.x + cont_half, centre.y + cont_half));
    Rect metal(centre.x - cap, centre.y - cont_half, centre.x + cap, centre.y + cont_half);
    cell.add(layers.metal1, metal);
    return metal;
}

// --------------------------------------------------------------------------
// Row
// --------------------------------------------------------------------------

void check_fit(const RuleTable& rules, const Mos& mos) {
    Frame frame(rules);
    Coord room = mos.pmos() ? frame.p_top - frame.nwell_bottom - rules.nm("NW_c")
                            : frame.nwell_bottom - rules.nm("NW_d") - frame.n_bottom;
    if (mos.width > room)
        throw LayoutError(mos.name + ": w=" + std::to_string(mos.width) + "n does not fit in the row (at most " +
                          std::to_string(room) + "n)");
    if (mos.width < rules.nm("Act_a"))
        throw LayoutError(mos.name + ": w=" + std::to_string(mos.width) + "n is narrower than the least Activ width");
}

Row::Row(const RuleTable& rules, const Subckt& schematic, std::vector<Column> columns,
         std::map<std::string, Coord> lowered)
    : rules_(rules),
      layers_(rules),
      frame_(rules),
      schematic_(schematic),
      columns_(std::move(columns)),
      lowered_(std::move(lowered)) {
    check_schematic();

    Coord gate_half = rules_.nm("Gat_a") / 2;
    Coord gate_gap  = rules_.nm("Gat_d");
    Coord end       = rules_.nm("Cnt_a") / 2 + rules_.nm("Cnt_c");

    // vertical extent of every device first
    for (const auto& column : columns_) {
        if (!column.gate) continue;
        if (!column.p.empty()) {
            auto low = lowered_.find(column.p);
            Coord top = low == lowered_.end() ? frame_.p_top : low->second;
            if (top > frame_.p_top) throw LayoutError(column.p + ": lowered above the row's PMOS edge");
            activ_[column.p] = Rect(0, top - device_width(column.p), 0, top);
        }
        if (!column.n.empty())
            activ_[column.n] = Rect(0, frame_.n_bottom, 0, frame_.n_bottom + device_width(column.n));
    }
    for (const auto& [name, top] : lowered_)
        if (!activ_.count(name) || !schematic_.device(name).pmos())
            throw LayoutError(name + ": only a placed PMOS device can be lowered");

    // toward a neighbour that shares the diffusion, a device stops short of the neighbour's gate unless the
    // neighbour's Activ covers its whole height
    each_device([&](std::size_t i, Side side, const std::string& name) {
        Rect& rect = activ_[name];
        auto extent = [&](std::size_t diffusion, std::size_t neighbour, bool has_neighbour, int sign) {
            if (!has_neighbour) return columns_[diffusion].x + sign * end;
            const Column& other = columns_[neighbour];
            const std::string& other_name = side == Side::p ? other.p : other.n;
            if (other_name.empty()) return columns_[diffusion].x + sign * end;
            Rect other_rect = activ_[other_name];
            Coord edge = other.x - sign * gate_half;
            bool covered = other_rect.y0 <= rect.y0 && other_rect.y1 >= rect.y1;
            return covered ? edge : edge - sign * gate_gap;
        };
        rect.x0 = extent(i - 1, i - 2, i >= 2 && columns_[i - 2].gate, -1);
        rect.x1 = extent(i + 1, i + 2, i + 2 < columns_.size() && columns_[i + 2].gate, +1);
        device_column_[name] = i;
    });
}

Coord Row::device_width(const std::string& name) const { return schematic_.device(name).width; }

void Row::check_schematic() const {
    Coord length = rules_.nm("Gat_a");
    std::set<std::string> placed;
    each_device([&](std::size_t i, Side side, const std::string& name) {
        const Mos& mos = schematic_.device(name);
        if (!placed.insert(name).second) throw LayoutError(name + ": placed twice by the recipe");
        if (mos.pmos() != (side == Side::p))
            throw LayoutError(name + ": a " + mos.model + " cannot sit in the " +
                              (side == Side::p ? "PMOS" : "NMOS") + " row");
        if (mos.length != length)
            throw LayoutError(name + ": l=" + std::to_string(mos.length) + "n, the recipe draws only " +
                              std::to_string(length) + "n gates");
        if (mos.bulk != (side == Side::p ? "VDD" : "VSS"))
            throw LayoutError(name + ": bulk " + mos.bulk + " is not the row's well or substrate");
        if (i == 0 || i + 1 >= columns_.size() || columns_[i - 1].gate || columns_[i + 1].gate)
            throw LayoutError(name + ": the recipe gives it no diffusion on both sides");
        const std::string& left  = side == Side::p ? columns_[i - 1].p : columns_[i - 1].n;
        const std::string& right = side == Side::p ? columns_[i + 1].p : columns_[i + 1].n;
        bool matches = (left == mos.drain && right == mos.source) || (left == mos.source && right == mos.drain);
        if (!matches)
            throw LayoutError(name + ": the recipe places it between " + left + " and " + right +
                              ", the schematic joins " + mos.drain + " and " + mos.source);

        check_fit(rules_, mos);
    });
    for (const auto& mos : schematic_.devices)
        if (!placed.count(mos.name)) throw LayoutError(mos.name + ": in the schematic but not placed by the recipe");
}

Rect Row::activ(const std::string& device) const {
    auto found = activ_.find(device);
    if (found == activ_.end()) throw LayoutError(device + ": not placed in this row");
    return found->second;
}

Coord Row::top_n() const {
    Coord top = frame_.n_bottom;
    for (const auto& [name, rect] : activ_)
        if (!schematic_.device(name).pmos()) top = std::max(top, rect.y1);
    return top;
}

Coord Row::bottom_p() const {
    Coord bottom = frame_.p_top;
    for (const auto& [name, rect] : activ_)
        if (schematic_.device(name).pmos()) bottom = std::min(bottom, rect.y0);
    return bottom;
}

Rect Row::stack(std::size_t index, Side side) const {
    const Column& column = columns_.at(index);
    if (column.gate) throw LayoutError("column " + std::to_string(index) + " is a gate column");
    if ((side == Side::p ? column.p : column.n).empty())
        throw LayoutError("column " + std::to_string(index) + " has no diffusion in that row");

    // The contacts fit the narrower of the two devices beside the column. A device too narrow for a
    // contact leaves them to its neighbour, and its gate must then stand further off.
    Coord contacted = rules_.nm("Cnt_a") + 2 * rules_.nm("Cnt_c");
    std::vector<std::pair<Rect, Coord>> sides;
    for (std::size_t neighbour : {index - 1, index + 1}) {
        if (neighbour >= columns_.size() || !columns_[neighbour].gate) continue;
        const std::string& name = side == Side::p ? columns_[neighbour].p : columns_[neighbour].n;
        if (!name.empty()) sides.emplace_back(activ(name), columns_[neighbour].x);
    }
    if (sides.empty()) throw LayoutError("column " + std::to_string(index) + " joins no device");
    Coord low = sides[0].first.y0, high = sides[0].first.y1;
    if (sides.size() == 2) {
        Coord both_low = std::max(low, sides[1].first.y0), both_high = std::min(high, sides[1].first.y1);
        if (both_high - both_low >= contacted) {
            low = both_low;
            high = both_high;
        } else if (sides[1].first.height() > sides[0].first.height()) {
            low = sides[1].first.y0;
            high = sides[1].first.y1;
        }
    }
    if (high - low < contacted) throw LayoutError("column " + std::to_string(index) + " has no room for a contact");
    Coord off = rules_.nm("Gat_a") / 2 + rules_.nm("Gat_d") + rules_.nm("Cnt_a") / 2 + rules_.nm("Cnt_c");
    for (const auto& [rect, x] : sides)
        if ((rect.y0 > low || rect.y1 < high) && std::abs(x - column.x) < off)
            throw LayoutError("column " + std::to_string(index) + ": its contacts lie beyond a narrower device, whose gate " +
                              "must stand " + std::to_string(off) + "n off");

    Coord cont   = rules_.nm("Cnt_a");
    Coord space  = rules_.nm("Cnt_b");
    Coord inside = rules_.nm("Cnt_c");
    Coord cap    = rules_.nm("M1_c1");
    Coord room   = high - low - 2 * inside;
    Coord count  = 1 + (room - cont) / (cont + space);
    Coord span   = count * cont + (count - 1) * space;
    Coord first  = low + inside + (room - span) / 2;
    return Rect(column.x - cont / 2, first - cap, column.x + cont / 2, first + span + cap);
}

void Row::draw_devices(Cell& cell) const {
    Coord gate_half = rules_.nm("Gat_a") / 2;
    Coord cap_poly  = rules_.nm("Gat_c");
    Coord cont      = rules_.nm("Cnt_a");
    Coord space     = rules_.nm("Cnt_b");
    Coord cap_metal = rules_.nm("M1_c1");

    for (const auto& [name, rect] : activ_) {
        cell.add(layers_.activ, rect);
        Coord x = columns_.at(device_column_.at(name)).x;
        cell.add(layers_.gatpoly, Rect(x - gate_half, rect.y0 - cap_poly, x + gate_half, rect.y1 + cap_poly));
    }

    for (std::size_t i = 0; i < columns_.size(); ++i) {
        const Column& column = columns_[i];
        if (column.gate) continue;
        for (Side side : {Side::p, Side::n}) {
            const std::string& net = side == Side::p ? column.p : column.n;
            if (net.empty()) continue;
            Rect metal = stack(i, side);
            for (Coord y = metal.y0 + cap_metal; y + cont <= metal.y1 - cap_metal; y += cont + space)
                cell.add(layers_.cont, Rect(metal.x0, y, metal.x1, y + cont));
            cell.add(layers_.metal1, metal);

            // supply straps to the rails
            if (side == Side::p && net == "VDD")
                cell.add(layers_.metal1, Rect(metal.x0, metal.y0, metal.x1, frame_.height));
            if (side == Side::n && net == "VSS") cell.add(layers_.metal1, Rect(metal.x0, 0, metal.x1, metal.y1));
        }
    }
}

}  // namespace sumcell
