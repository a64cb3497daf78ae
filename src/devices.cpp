// ==========================================================================
// devices.cpp  layers, frame and contacts of a row cell
// ==========================================================================
#include "devices.hpp"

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
    site           = SITE_WIDTH;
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

}  // namespace sumcell
