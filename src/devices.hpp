// ==========================================================================
// devices.hpp  MOS rows, contacts, ties and frame of a row cell
// ==========================================================================
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geometry.hpp"
#include "rules.hpp"

namespace sumcell {

struct LayoutError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// kit layers used by the generator, looked up by their kit names
struct Layers {
    Layer activ, gatpoly, cont, metal1, metal1_pin, metal1_text, via1, metal2, metal2_pin, metal2_text, psd, nwell,
        boundary;
    explicit Layers(const RuleTable& rules);
};

// frame of sg13g2_stdcell, measured on the kit's cells, and the device bands that the rules leave inside it
struct Frame {
    Coord height;          // row height
    Coord site;            // site width
    Coord track;           // Metal2 track pitch of the routing grid, where pins are reached
    Coord rail_half;       // Metal1 rail half width
    Coord tie_half;        // tie Activ half height
    Coord psd_tie_half;    // pSD half height over the substrate tie
    Coord psd_overhang;    // pSD beyond the cell sides
    Coord nwell_bottom;
    Coord nwell_overhang;  // NWell beyond the cell sides and above the well tie
    Coord psd_bottom;      // pSD over the PMOS row
    Coord psd_top;
    Coord n_bottom;        // NMOS Activ bottom edge
    Coord p_top;           // PMOS Activ top edge
    explicit Frame(const RuleTable& rules);
};

enum class Side { p, n };

// throws LayoutError naming the device when it is wider than its row of the frame or narrower than a contact
void check_fit(const RuleTable& rules, const Mos& mos);

struct Column {
    bool gate = false;
    Coord x = 0;
    std::string p;  // gate column: PMOS device name; diffusion column: net of the PMOS diffusion
    std::string n;  // the same for the NMOS row; "" for nothing in that row
};

// One cell row: PMOS devices top-aligned under the VDD rail, NMOS devices bottom-aligned over the VSS rail,
// placed in the given columns. Every device of the schematic must be placed exactly once.
class Row {
public:
    // lowered gives a PMOS device a top edge under the row's own, for poly that crosses above it
    Row(const RuleTable& rules, const Subckt& schematic, std::vector<Column> columns,
        std::map<std::string, Coord> lowered = {});

    const RuleTable& rules() const { return rules_; }
    const Layers& layers() const { return layers_; }
    const Frame& frame() const { return frame_; }
    const Subckt& schematic() const { return schematic_; }
    const Column& column(std::size_t index) const { return columns_.at(index); }

    // Activ of a device and of the diffusion contact stack in a column
    Rect activ(const std::string& device) const;
    Rect stack(std::size_t column, Side side) const;  // Metal1 over the diffusion contacts
    Coord top_n() const;     // highest NMOS Activ edge over the given columns
    Coord bottom_p() const;  // lowest PMOS Activ edge

    // draws Activ, gate poly over each device with its end caps, diffusion contacts with their Metal1
    void draw_devices(Cell& cell) const;

private:
    // calls visit(column index, side, device name) for every placed device
    template <typename Visit>
    void each_device(Visit visit) const {
        for (std::size_t i = 0; i < columns_.size(); ++i) {
            if (!columns_[i].gate) continue;
            for (Side side : {Side::p, Side::n}) {
                const std::string& name = side == Side::p ? columns_[i].p : columns_[i].n;
                if (!name.empty()) visit(i, side, name);
            }
        }
    }
    void check_schematic() const;
    Coord device_width(const std::string& name) const;

    const RuleTable& rules_;
    Layers layers_;
    Frame frame_;
    const Subckt& schematic_;
    std::vector<Column> columns_;
    std::map<std::string, std::size_t> device_column_;
    std::map<std::string, Rect> activ_;
    std::map<std::string, Coord> lowered_;
};

// frame shapes: rails with their pins, tie strips and contacts, pSD, NWell and prBoundary
void draw_frame(Cell& cell, const RuleTable& rules, Coord width);

// a poly contact: poly pad, contact and Metal1 with the end caps along x; returns the Metal1
Rect poly_contact(Cell& cell, const RuleTable& rules, Point centre);

}  // namespace sumcell
