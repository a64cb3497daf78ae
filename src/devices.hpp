// ==========================================================================
// devices.hpp  layers, frame and contacts of a row cell
// ==========================================================================
#pragma once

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

// CoreSite of sg13g2_stdcell
constexpr Coord SITE_WIDTH = 480;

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

// frame shapes: rails with their pins, tie strips and contacts, pSD, NWell and prBoundary
void draw_frame(Cell& cell, const RuleTable& rules, Coord width);

// a poly contact: poly pad, contact and Metal1 with the end caps along x; returns the Metal1
Rect poly_contact(Cell& cell, const RuleTable& rules, Point centre);

}  // namespace sumcell
