// ==========================================================================
// engine.cpp  a standard cell drawn from its schematic
// ==========================================================================
#include "engine.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

namespace sumcell {

namespace {

Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

std::string um(Coord value) {
    std::ostringstream text;
    text << value / 1000.0;
    return text.str();
}

bool is_power(const std::string& net) { return net == "VDD" || net == "VSS"; }

// --------------------------------------------------------------------------
// Dimensions from the rule table and the frame
// --------------------------------------------------------------------------

struct Dims {
    Coord grid, gate_half, cont_half, pad_half, poly_pad_half, contact_side, dogbone_side, activ_reach, endcap;
    Coord side_step;  // what widens a gate's side from the contact rule to one Metal1 pitch
    Coord break_pitch, edge, m1_half, m1_cap, via_half, via_m1_side, via_m1_end, m2_half, m2_end, cont_poly_activ;
    Coord poly_activ, height, site, rail_half, n_bottom, p_top, n_top, p_bottom, n_primary, p_primary, channel;
    Coord router_via_end, router_pad_half, metal2_track;
    std::vector<Coord> tracks;
    Coord metal2_low, metal2_high, pin_low, pin_high;
    Spacing spacing;

    explicit Dims(const RuleTable& rules) {
        Frame frame(rules);
        grid            = rules.nm("grid");
        gate_half       = rules.nm("Gat_a") / 2;
        cont_half       = rules.nm("Cnt_a") / 2;
        pad_half        = cont_half + rules.nm("Cnt_c");
        poly_pad_half   = cont_half + rules.nm("Cnt_d");
        // Gate and diffusion columns stand as close as a diffusion contact allows. Where the router needs
        // room, a side widens by side_step to one Metal1 pitch, so that a strap in the diffusion column
        // passes the gate's poly contact.
        contact_side    = gate_half + rules.nm("Cnt_f") + cont_half;
        side_step       = std::max<Coord>(grid, rules.nm("M1_a") + rules.nm("M1_b") - contact_side);
        dogbone_side    = std::max(contact_side, gate_half + rules.nm("Gat_d") + pad_half);
        activ_reach     = std::max<Coord>(0, rules.nm("Act_c") - rules.nm("Cnt_f") - cont_half);
        endcap          = rules.nm("Gat_c");
        break_pitch     = 2 * pad_half + rules.nm("Act_b");
        edge            = pad_half + (rules.nm("Act_b") + 1) / 2;
        m1_half         = rules.nm("M1_a") / 2;
        m1_cap          = cont_half + rules.nm("M1_c1");
        via_half        = rules.nm("V1_a") / 2;
        via_m1_side     = via_half + rules.nm("V1_c");
        via_m1_end      = via_half + rules.nm("V1_c1");
        m2_half         = std::max(rules.nm("Mn_a") / 2, via_half + rules.nm("Mn_c"));
        cont_poly_activ = rules.nm("Cnt_e");
        poly_activ      = rules.nm("Gat_d");
        height          = frame.height;
        site            = frame.site;
        metal2_track    = frame.track;
        rail_half       = frame.rail_half;
        n_bottom        = frame.n_bottom;
        p_top           = frame.p_top;

        // a Metal2 stretch between two Via1 holds the least Metal2 area
        Coord least_via_step = rules.nm("V1_a") + rules.nm("V1_b");
        Coord m2_length      = round_up(static_cast<Coord>(std::ceil(rules.area_nm2("Mn_d") / (2 * m2_half))), grid);
        m2_end               = std::max(via_half + rules.nm("Mn_c1"), round_up((m2_length - least_via_step + 1) / 2, grid));

        // Tracks 'pitch' apart keep a contact's Metal1 cap clear of the pad of a Via1 on the next track.
        Coord pitch     = m1_cap + rules.nm("M1_b") + via_m1_side;
        Coord rail_room = std::max(rules.nm("M1_b"), rules.nm("M1_e"));
        Coord top       = height - rail_half - rail_room - m1_half;
        Coord bottom    = rail_half + rail_room + m1_half;
        for (Coord y = top; y >= bottom; y -= pitch) tracks.insert(tracks.begin(), y);

        // the poly contacts' track between the rows, and the row bands it leaves
        p_bottom = frame.nwell_bottom + rules.nm("NW_c");
        n_top    = frame.nwell_bottom - rules.nm("NW_d");
        channel  = 0;
        for (Coord y : tracks)
            if (y + cont_half + cont_poly_activ <= p_bottom) channel = y;
        if (!channel) throw LayoutError("the rule table leaves no poly contact track between the rows");
        n_top     = std::min(n_top, channel - cont_half - cont_poly_activ);
        n_primary = p_primary = 0;
        for (Coord y : tracks) {
            if (!n_primary && y - pad_half >= n_bottom) n_primary = y;
            if (y + pad_half <= p_top) p_primary = y;
        }
        if (!n_primary || n_primary + pad_half > n_top || p_primary - pad_half < p_bottom)
            throw LayoutError("the rule table leaves no contact track in a row");

        // the block's power grid drops Via1 pads on the rails; cell Metal2 keeps clear of them
        metal2_low  = rail_half + rules.nm("Mn_e");
        metal2_high = height - metal2_low;
        router_via_end  = via_half + rules.nm("V1_c1");
        router_pad_half = round_up(static_cast<Coord>(std::ceil(rules.area_nm2("Mn_d") / (2 * m2_half))), grid) / 2;
        // a pin keeps the router's pad, whichever way it runs, clear of the power grid's pads
        pin_low  = rail_half + rules.nm("Mn_b") + router_pad_half;
        pin_high = height - pin_low;

        spacing.between[R_METAL1][R_METAL1] = rules.nm("M1_b");
        spacing.between[R_METAL2][R_METAL2] = rules.nm("Mn_b");
        spacing.between[R_POLY][R_POLY]     = rules.nm("Gat_b");
        spacing.between[R_CONT][R_CONT]     = rules.nm("Cnt_b");
        spacing.between[R_VIA1][R_VIA1]     = rules.nm("V1_b");
        spacing.between[R_POLY][R_CONT]     = rules.nm("Cnt_f");
        spacing.between[R_CONT][R_POLY]     = rules.nm("Cnt_f");
        spacing.cut[R_CONT]                 = rules.nm("Cnt_b");
        spacing.cut[R_VIA1]                 = rules.nm("V1_b");
    }

    // a finger narrower than a contact's pad is centred on its row's first track, on the drawing grid
    std::pair<Coord, Coord> finger_range(int row, Coord width) const {
        Coord half = width / 2 / grid * grid;
        if (row == NMOS) {
            if (width < 2 * pad_half) return {n_primary - half, n_primary - half + width};
            Coord bottom = std::max(n_bottom, n_primary + pad_half - width);
            return {bottom, bottom + width};
        }
        if (width < 2 * pad_half) return {p_primary - half, p_primary - half + width};
        Coord top = std::min(p_top, p_primary - pad_half + width);
        return {top - width, top};
    }
};

// --------------------------------------------------------------------------
// Columns in x
// --------------------------------------------------------------------------

struct Geometry {
    std::vector<Coord> gate_x, left_x, right_x;  // per column
    std::vector<std::pair<Coord, Coord>> range[2];  // per column and row, the finger's Activ in y
    std::vector<Coord> xs;                      // routing tracks in x
    Coord width = 0;
};

Geometry place_columns(const Dims& dims, const std::vector<Finger>& fingers, const Order& order,
                       const std::map<int, Coord>& added) {
    Geometry geo;
    std::size_t n = order.columns.size();
    std::vector<Coord> slots;  // x of every slot, before centring
    std::vector<bool> gap_mid;
    auto more_at = [&](int index) {
        auto found = added.find(index);
        return found == added.end() ? Coord(0) : found->second;
    };
    Coord x = dims.edge + more_at(-1);
    int boundary = 0;
    auto advance = [&](Coord step) {
        auto more = added.find(boundary);
        x += step + (more == added.end() ? 0 : more->second);
        ++boundary;
    };
    for (std::size_t k = 0; k < n; ++k) {
        const Column& column = order.columns[k];
        bool narrow = false;
        for (int row : {PMOS, NMOS}) {
            int f = column.finger[row];
            if (f >= 0) {
                geo.range[row].push_back(dims.finger_range(row, fingers[f].width));
                narrow = narrow || fingers[f].width < 2 * dims.pad_half;
            } else {
                geo.range[row].push_back({0, 0});
            }
        }
        Coord side = narrow ? dims.dogbone_side : dims.contact_side;
        if (k == 0) {
            geo.left_x.push_back(x);
        } else if (column.gap) {
            advance(dims.break_pitch);
            geo.left_x.push_back(x);
        } else {
            geo.left_x.push_back(geo.right_x.back());
        }
        advance(side);
        geo.gate_x.push_back(x);
        advance(side);
        geo.right_x.push_back(x);
    }
    Coord right_edge = x + dims.edge + more_at(boundary);
    geo.width = round_up(right_edge, dims.site);
    Coord shift = (geo.width - right_edge) / 2 / dims.grid * dims.grid;
    for (auto* list : {&geo.gate_x, &geo.left_x, &geo.right_x})
        for (Coord& value : *list) value += shift;

    std::vector<Coord> all;
    for (auto* list : {&geo.gate_x, &geo.left_x, &geo.right_x}) all.insert(all.end(), list->begin(), list->end());
    std::sort(all.begin(), all.end());
    all.erase(std::unique(all.begin(), all.end()), all.end());
    for (std::size_t i = 0; i < all.size(); ++i) {
        geo.xs.push_back(all[i]);
        if (i + 1 == all.size()) break;
        Coord step = all[i + 1] - all[i];
        int extra = static_cast<int>(step / dims.contact_side) - 1;  // tracks as close as a gate and its contact
        for (int e = 1; e <= extra; ++e)
            geo.xs.push_back(all[i] + (step * e / (extra + 1)) / dims.grid * dims.grid);
    }
    std::sort(geo.xs.begin(), geo.xs.end());
    return geo;
}

// --------------------------------------------------------------------------
// Grid of resources
// --------------------------------------------------------------------------

struct Grid {
    std::vector<Resource> resources;
    std::map<std::pair<int, int>, int> m1, m2;  // (x index, y index) -> node
    std::map<std::tuple<int, int, int>, int> m1_edge;  // (x, y, direction) -> edge towards +x or +y
    std::map<std::pair<int, int>, int> via;
    int rail[2] = {-1, -1};  // VDD, VSS rail nodes
    std::vector<int> strap[2];  // per x, strap edge to the rail
};

Rect box(Coord x, Coord y, Coord half_x, Coord half_y) { return Rect(x - half_x, y - half_y, x + half_x, y + half_y); }

int add_resource(Grid& grid, Resource resource) {
    grid.resources.push_back(std::move(resource));
    return static_cast<int>(grid.resources.size()) - 1;
}

Grid build_grid(const Dims& dims, const Geometry& geo, const std::map<std::string, int>& net_index) {
    Grid grid;
    const auto& xs = geo.xs;
    const auto& ys = dims.tracks;
    auto name = [&](const char* kind, Coord x, Coord y) { return std::string(kind) + " at (" + um(x) + ", " + um(y) + ")"; };

    for (std::size_t i = 0; i < xs.size(); ++i)
        for (std::size_t j = 0; j < ys.size(); ++j) {
            Resource node;
            node.node  = true;
            node.x     = xs[i];
            node.where = name("Metal1", xs[i], ys[j]);
            node.shapes.push_back({R_METAL1, box(xs[i], ys[j], dims.m1_half, dims.m1_half)});
            node.anchor[R_METAL1] = static_cast<int>(grid.resources.size());
            grid.m1[{int(i), int(j)}] = add_resource(grid, node);
            if (ys[j] - dims.m2_half >= dims.metal2_low && ys[j] + dims.m2_half <= dims.metal2_high) {
                Resource upper;
                upper.node  = true;
                upper.cost  = 4;
                upper.x     = xs[i];
                upper.where = name("Metal2", xs[i], ys[j]);
                upper.shapes.push_back({R_METAL2, box(xs[i], ys[j], dims.m2_half, dims.m2_half)});
                upper.anchor[R_METAL2] = static_cast<int>(grid.resources.size());
                grid.m2[{int(i), int(j)}] = add_resource(grid, upper);
            }
        }
    for (std::size_t i = 0; i < xs.size(); ++i)
        for (std::size_t j = 0; j < ys.size(); ++j) {
            int here = grid.m1.at({int(i), int(j)});
            if (i + 1 < xs.size()) {
                Resource edge;
                edge.a = here;
                edge.b = grid.m1.at({int(i + 1), int(j)});
                edge.x = (xs[i] + xs[i + 1]) / 2;
                edge.cost = static_cast<double>(xs[i + 1] - xs[i]) / 400.0;
                edge.shapes.push_back({R_METAL1, Rect(xs[i], ys[j] - dims.m1_half, xs[i + 1], ys[j] + dims.m1_half)});
                grid.m1_edge[{int(i), int(j), 0}] = add_resource(grid, edge);
            }
            if (j + 1 < ys.size()) {
                Resource edge;
                edge.a = here;
                edge.b = grid.m1.at({int(i), int(j + 1)});
                edge.x = xs[i];
                edge.cost = static_cast<double>(ys[j + 1] - ys[j]) / 400.0;
                edge.shapes.push_back({R_METAL1, Rect(xs[i] - dims.m1_half, ys[j], xs[i] + dims.m1_half, ys[j + 1])});
                grid.m1_edge[{int(i), int(j), 1}] = add_resource(grid, edge);
            }
            auto upper = grid.m2.find({int(i), int(j)});
            if (upper == grid.m2.end()) continue;
            auto right = grid.m2.find({int(i + 1), int(j)});
            if (right != grid.m2.end()) {
                Resource edge;
                edge.a = upper->second;
                edge.b = right->second;
                edge.x = (xs[i] + xs[i + 1]) / 2;
                edge.cost = 4.0 * static_cast<double>(xs[i + 1] - xs[i]) / 400.0;
                edge.shapes.push_back({R_METAL2, Rect(xs[i], ys[j] - dims.m2_half, xs[i + 1], ys[j] + dims.m2_half)});
                add_resource(grid, edge);
            }
            auto above = grid.m2.find({int(i), int(j + 1)});
            if (above != grid.m2.end()) {
                Resource edge;
                edge.a = upper->second;
                edge.b = above->second;
                edge.x = xs[i];
                edge.cost = 4.0 * static_cast<double>(ys[j + 1] - ys[j]) / 400.0;
                edge.shapes.push_back({R_METAL2, Rect(xs[i] - dims.m2_half, ys[j], xs[i] + dims.m2_half, ys[j + 1])});
                add_resource(grid, edge);
            }
            Resource cut;
            cut.a = here;
            cut.b = upper->second;
            cut.x = xs[i];
            cut.cost = 8;
            cut.where = name("Via1", xs[i], ys[j]);
            cut.shapes.push_back({R_VIA1, box(xs[i], ys[j], dims.via_half, dims.via_half)});
            cut.shapes.push_back({R_METAL1, box(xs[i], ys[j], dims.via_m1_side, dims.via_m1_end)});
            cut.shapes.push_back({R_METAL2, box(xs[i], ys[j], dims.m2_end, dims.m2_half)});
            cut.pad = true;
            cut.anchor[R_METAL1] = here;
            cut.anchor[R_METAL2] = upper->second;
            grid.via[{int(i), int(j)}] = add_resource(grid, cut);
        }

    // rails, reached by straps from the outer tracks
    for (int side : {0, 1}) {
        const char* net = side == 0 ? "VDD" : "VSS";
        auto found = net_index.find(net);
        Coord rail_y = side == 0 ? dims.height : 0;
        Resource rail;
        rail.node  = true;
        rail.only  = found == net_index.end() ? -1 : found->second;
        rail.barred = found == net_index.end();
        rail.where = std::string(net) + " rail";
        rail.fixed = !rail.barred;
        rail.shapes.push_back({R_METAL1, Rect(0, rail_y - dims.rail_half, geo.width, rail_y + dims.rail_half)});
        grid.rail[side] = add_resource(grid, rail);
        std::size_t j = side == 0 ? ys.size() - 1 : 0;
        for (std::size_t i = 0; i < xs.size(); ++i) {
            Resource strap;
            strap.a = grid.m1.at({int(i), int(j)});
            strap.b = grid.rail[side];
            strap.only = rail.only;
            strap.barred = rail.barred;
            strap.x = xs[i];
            Coord y0 = std::min(rail_y, ys[j]), y1 = std::max(rail_y, ys[j]);
            strap.shapes.push_back({R_METAL1, Rect(xs[i] - dims.m1_half, y0, xs[i] + dims.m1_half, y1)});
            grid.strap[side].push_back(add_resource(grid, strap));
        }
    }
    return grid;
}

// --------------------------------------------------------------------------
// Terminals
// --------------------------------------------------------------------------

struct Terminal {
    std::string net;
    bool gate = false;
    int column = -1;       // gate terminal
    int row = PMOS;        // diffusion terminal
    Coord x = 0;
    std::vector<Coord> ys;  // candidate tracks
};

struct Plan {
    std::vector<Terminal> terminals;
    std::vector<Rect> activ;        // finger rects
    std::vector<Rect> candidate_pads;
};

int index_of(const std::vector<Coord>& list, Coord value) {
    auto at = std::lower_bound(list.begin(), list.end(), value);
    if (at == list.end() || *at != value) throw LayoutError("internal: a position off the routing grid");
    return static_cast<int>(at - list.begin());
}

// Diffusion terminals at every slot that holds a net with another terminal, and a gate terminal on
// every column. A contact goes where its Activ lies inside every finger beside it; a finger narrower than
// a contact takes a dogbone pad on its row's first track.
Plan plan_terminals(const Dims& dims, const std::vector<Finger>& fingers, const Order& order, const Geometry& geo,
                    const Subckt& schematic, std::string& failure) {
    Plan plan;
    std::size_t n = order.columns.size();
    for (std::size_t k = 0; k < n; ++k)
        for (int row : {PMOS, NMOS})
            if (order.columns[k].finger[row] >= 0)
                plan.activ.push_back(Rect(geo.left_x[k] - dims.activ_reach, geo.range[row][k].first,
                                          geo.right_x[k] + dims.activ_reach, geo.range[row][k].second));

    // diffusion slots: x, row -> net and the fingers beside it
    struct Diffusion {
        std::string net;
        std::vector<std::pair<Coord, Coord>> ranges;
        bool narrow = false;
    };
    std::map<std::pair<Coord, int>, Diffusion> slots;
    std::map<std::string, int> appearances;
    for (std::size_t k = 0; k < n; ++k) {
        const Column& column = order.columns[k];
        for (int row : {PMOS, NMOS}) {
            int f = column.finger[row];
            if (f < 0) continue;
            const Finger& finger = fingers[f];
            for (int side : {0, 1}) {
                Coord x = side == 0 ? geo.left_x[k] : geo.right_x[k];
                Diffusion& slot = slots[{x, row}];
                slot.net = side == 0 ? left_net(finger, column.flip[row]) : right_net(finger, column.flip[row]);
                slot.ranges.push_back(geo.range[row][k]);
                slot.narrow = slot.narrow || finger.width < 2 * dims.pad_half;
            }
        }
    }
    for (const auto& [key, slot] : slots) ++appearances[slot.net];
    for (std::size_t k = 0; k < n; ++k) ++appearances[fingers[order.columns[k].finger[order.columns[k].finger[PMOS] >= 0 ? PMOS : NMOS]].gate];
    std::set<std::string> ports(schematic.ports.begin(), schematic.ports.end());

    for (const auto& [key, slot] : slots) {
        if (appearances[slot.net] < 2 && !ports.count(slot.net)) continue;  // a node inside a stack
        Terminal terminal;
        terminal.net = slot.net;
        terminal.row = key.second;
        terminal.x   = key.first;
        for (Coord y : dims.tracks) {
            bool inside = true;
            for (const auto& range : slot.ranges) {
                bool narrow = range.second - range.first < 2 * dims.pad_half;
                if (narrow ? y != (key.second == NMOS ? dims.n_primary : dims.p_primary)
                           : (y - dims.pad_half < range.first || y + dims.pad_half > range.second))
                    inside = false;
            }
            if (inside) terminal.ys.push_back(y);
        }
        if (terminal.ys.empty()) {
            failure = "no contact fits the " + std::string(key.second == PMOS ? "PMOS" : "NMOS") + " diffusion of " +
                      slot.net + " at x = " + um(key.first) + " um";
            return plan;
        }
        for (Coord y : terminal.ys)
            plan.candidate_pads.push_back(box(terminal.x, y, dims.pad_half, dims.pad_half));
        plan.terminals.push_back(terminal);
    }

    // gate contacts keep Cnt_e and Gat_d from every Activ, and the poly reaching them keeps Gat_d
    std::vector<Rect> activ = plan.activ;
    activ.insert(activ.end(), plan.candidate_pads.begin(), plan.candidate_pads.end());
    for (std::size_t k = 0; k < n; ++k) {
        const Column& column = order.columns[k];
        Terminal terminal;
        terminal.gate   = true;
        terminal.column = static_cast<int>(k);
        terminal.x      = geo.gate_x[k];
        terminal.net    = fingers[column.finger[column.finger[PMOS] >= 0 ? PMOS : NMOS]].gate;
        std::vector<std::pair<Coord, Coord>> own;
        for (int row : {PMOS, NMOS})
            if (column.finger[row] >= 0) own.push_back(geo.range[row][k]);
        Coord low = own.front().first, high = own.front().second;
        for (const auto& range : own) {
            low  = std::min(low, range.first);
            high = std::max(high, range.second);
        }
        for (Coord y : dims.tracks) {
            Rect cut  = box(terminal.x, y, dims.cont_half, dims.cont_half);
            Rect pad  = box(terminal.x, y, dims.poly_pad_half, dims.poly_pad_half);
            bool fits = true;
            for (const Rect& rect : activ)
                if (gap(cut, rect) < dims.cont_poly_activ || gap(pad, rect) < dims.poly_activ) fits = false;
            // the poly line outside the column's own gates
            Coord line_low  = std::min(low - dims.endcap, y - dims.poly_pad_half);
            Coord line_high = std::max(high + dims.endcap, y + dims.poly_pad_half);
            std::vector<std::pair<Coord, Coord>> free_parts = {{line_low, line_high}};
            for (const auto& range : own) {
                std::vector<std::pair<Coord, Coord>> next;
                for (auto part : free_parts) {
                    if (part.first < range.first) next.push_back({part.first, std::min(part.second, range.first)});
                    if (part.second > range.second) next.push_back({std::max(part.first, range.second), part.second});
                }
                free_parts = next;
            }
            for (auto part : free_parts) {
                if (part.second <= part.first) continue;
                Rect line(terminal.x - dims.gate_half, part.first, terminal.x + dims.gate_half, part.second);
                for (const Rect& rect : activ) {
                    // the column's own source and drain, whose edges continue the gate's
                    bool gate_of_column = rect.x0 >= geo.left_x[k] - dims.pad_half &&
                                          rect.x1 <= geo.right_x[k] + dims.pad_half &&
                                          std::any_of(own.begin(), own.end(), [&](const auto& range) {
                                              return rect.y0 >= range.first && rect.y1 <= range.second;
                                          });
                    if (!gate_of_column && gap(line, rect) < dims.poly_activ) fits = false;
                }
            }
            if (fits) terminal.ys.push_back(y);
        }
        if (terminal.ys.empty()) {
            failure = "no poly contact fits the gate of " + terminal.net + " at x = " + um(terminal.x) + " um";
            return plan;
        }
        plan.terminals.push_back(terminal);
    }
    return plan;
}

// --------------------------------------------------------------------------
// Pins
// --------------------------------------------------------------------------

bool reaches_two(const Dims& dims, Coord x0, Coord x1, Coord width) {
    Coord track = dims.metal2_track, site = dims.site;
    Coord lowest = x0 + dims.router_via_end, highest = x1 - dims.router_via_end;
    if (highest < lowest) return false;
    for (int flip : {0, 1})
        for (Coord offset = 0; offset < track; offset += std::gcd(track, site)) {
            // placed coordinates of the landing range
            Coord a = flip ? offset + width - highest : offset + lowest;
            Coord b = flip ? offset + width - lowest : offset + highest;
            Coord first = (a + track - 1) / track;
            Coord last  = b / track;
            if (last - first + 1 < 2) return false;
        }
    return true;
}

// --------------------------------------------------------------------------
// Drawing
// --------------------------------------------------------------------------

// union area of rectangles, by compressed coordinates
long double union_area(const std::vector<Rect>& rects) {
    std::vector<Coord> xs, ys;
    for (const Rect& r : rects) {
        xs.push_back(r.x0);
        xs.push_back(r.x1);
        ys.push_back(r.y0);
        ys.push_back(r.y1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    long double area = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j)
            for (const Rect& r : rects)
                if (r.x0 <= xs[i] && r.x1 >= xs[i + 1] && r.y0 <= ys[j] && r.y1 >= ys[j + 1]) {
                    area += static_cast<long double>(xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
                    break;
                }
    return area;
}

// true where the rectangles cover the region whole
bool covered(const Rect& region, const std::vector<Rect>& rects) {
    if (region.empty()) return true;
    std::vector<Rect> parts;
    for (const Rect& r : rects) {
        Coord x0 = std::max(r.x0, region.x0), y0 = std::max(r.y0, region.y0);
        Coord x1 = std::min(r.x1, region.x1), y1 = std::min(r.y1, region.y1);
        if (x0 < x1 && y0 < y1) parts.push_back(Rect(x0, y0, x1, y1));
    }
    if (parts.empty()) return false;
    return union_area(parts) >= static_cast<long double>(region.width()) * region.height();
}

bool touching(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

// groups of touching rectangles
std::vector<std::vector<Rect>> islands(const std::vector<Rect>& rects) {
    std::vector<int> group(rects.size(), -1);
    int groups = 0;
    for (std::size_t i = 0; i < rects.size(); ++i) {
        if (group[i] >= 0) continue;
        std::vector<std::size_t> stack = {i};
        group[i] = groups;
        while (!stack.empty()) {
            std::size_t at = stack.back();
            stack.pop_back();
            for (std::size_t j = 0; j < rects.size(); ++j)
                if (group[j] < 0 && touching(rects[at], rects[j])) {
                    group[j] = groups;
                    stack.push_back(j);
                }
        }
        ++groups;
    }
    std::vector<std::vector<Rect>> out(groups);
    for (std::size_t i = 0; i < rects.size(); ++i) out[group[i]].push_back(rects[i]);
    return out;
}

struct Attempt {
    bool routed = false;
    std::string failure;
    std::map<Coord, int> congestion;
    CellView view;
    int metal2_nets = 0;
    std::vector<std::string> metal2;
    int contacts = 0;
};

Attempt attempt(const RuleTable& rules, const Dims& dims, const Subckt& schematic, const Recipe& recipe,
                const std::vector<Finger>& fingers, const Order& order, const std::map<int, Coord>& added) {
    Attempt out;
    Geometry geo = place_columns(dims, fingers, order, added);
    Plan plan    = plan_terminals(dims, fingers, order, geo, schematic, out.failure);
    if (!out.failure.empty()) return out;

    // nets in a fixed order: the rails' nets first, then by name
    std::set<std::string> names;
    for (const Terminal& terminal : plan.terminals) names.insert(terminal.net);
    std::vector<std::string> order_of_nets;
    for (const char* power : {"VSS", "VDD"})
        if (names.count(power)) order_of_nets.push_back(power);
    for (const auto& name : names)
        if (!is_power(name)) order_of_nets.push_back(name);
    std::map<std::string, int> net_index;
    for (std::size_t i = 0; i < order_of_nets.size(); ++i) net_index[order_of_nets[i]] = static_cast<int>(i);

    Grid grid = build_grid(dims, geo, net_index);
    const auto& xs = geo.xs;
    const auto& ys = dims.tracks;

    // contact parts of the terminals
    std::vector<NetRequest> requests(order_of_nets.size());
    for (std::size_t i = 0; i < order_of_nets.size(); ++i) {
        requests[i].name        = order_of_nets[i];
        requests[i].metal1_only = is_power(order_of_nets[i]);
    }
    std::map<int, std::pair<int, Coord>> contact_of;  // contact part -> terminal, y
    for (std::size_t t = 0; t < plan.terminals.size(); ++t) {
        const Terminal& terminal = plan.terminals[t];
        std::vector<Candidate> candidates;
        int xi = index_of(xs, terminal.x);
        int net = net_index.at(terminal.net);
        // a supply diffusion takes its contact nearest the rail and a straight strap to it, kept for its net
        std::vector<Coord> choices = terminal.ys;
        bool strap = is_power(terminal.net) && !terminal.gate;
        if (strap) choices.assign(1, terminal.row == NMOS ? terminal.ys.front() : terminal.ys.back());
        for (Coord y : choices) {
            int yi = index_of(ys, y);
            Resource part;
            part.x = terminal.x;
            part.cost = 0.5;
            part.where = (terminal.gate ? "poly contact of " : "contact of ") + terminal.net;
            part.shapes.push_back({R_CONT, box(terminal.x, y, dims.cont_half, dims.cont_half)});
            part.shapes.push_back({R_METAL1, box(terminal.x, y, dims.cont_half, dims.m1_cap)});
            if (terminal.gate)
                part.shapes.push_back({R_POLY, box(terminal.x, y, dims.poly_pad_half, dims.poly_pad_half)});
            part.pad = true;
            part.anchor[R_METAL1] = grid.m1.at({xi, yi});
            int id = add_resource(grid, part);
            contact_of[id] = {static_cast<int>(t), y};
            if (!strap) {
                candidates.push_back({grid.m1.at({xi, yi}), {id}});
                continue;
            }
            // joined at the rail, with the strap as its parts
            int side  = terminal.net == "VDD" ? 0 : 1;
            int outer = side == 0 ? static_cast<int>(ys.size()) - 1 : 0;
            Candidate candidate{grid.rail[side], {id, grid.strap[side][xi]}};
            for (int j = std::min(yi, outer); j <= std::max(yi, outer); ++j) {
                candidate.parts.push_back(grid.m1.at({xi, j}));
                if (j < std::max(yi, outer)) candidate.parts.push_back(grid.m1_edge.at({xi, j, 1}));
            }
            for (int r : candidate.parts) {
                grid.resources[r].only  = net;
                grid.resources[r].fixed = true;
            }
            candidates.push_back(candidate);
        }
        requests[net].terminals.push_back(candidates);
    }
    for (const char* power : {"VDD", "VSS"}) {
        auto found = net_index.find(power);
        if (found == net_index.end()) continue;
        int side = std::string(power) == "VDD" ? 0 : 1;
        requests[found->second].terminals.push_back({{grid.rail[side], {}}});
    }

    // pins: Metal1 spans on a track, long enough for two landings of the block router
    std::vector<PinInfo> pin_infos;
    for (const std::string& port : schematic.ports) {
        auto kind = schematic.pin_kinds.find(port);
        std::string k = kind == schematic.pin_kinds.end() ? "" : kind->second;
        if (is_power(port)) {
            pin_infos.push_back({port, "INOUT", port == "VDD" ? "POWER" : "GROUND"});
            continue;
        }
        pin_infos.push_back({port, k == "I" ? "INPUT" : k == "O" ? "OUTPUT" : "INOUT", "SIGNAL"});
        auto found = net_index.find(port);
        if (found == net_index.end()) {
            out.failure = "port " + port + " has no device terminal";
            return out;
        }
        NetRequest& request = requests[found->second];
        for (std::size_t j = 0; j < ys.size(); ++j) {
            if (ys[j] < dims.pin_low || ys[j] > dims.pin_high) continue;
            for (std::size_t a = 0; a < xs.size(); ++a)
                for (std::size_t b = a + 1; b < xs.size(); ++b) {
                    Coord x0 = xs[a] - dims.m1_half, x1 = xs[b] + dims.m1_half;
                    if (!reaches_two(dims, x0, x1, geo.width)) continue;
                    Span span;
                    for (std::size_t i = a; i <= b; ++i) {
                        span.parts.push_back(grid.m1.at({int(i), int(j)}));
                        if (i < b) span.parts.push_back(grid.m1_edge.at({int(i), int(j), 0}));
                    }
                    // the block router's Via1 pad, drawn along the pin at the least Metal2 area
                    Rect pad(x0 + dims.router_via_end - dims.router_pad_half, ys[j] - dims.m2_half,
                             x1 - dims.router_via_end + dims.router_pad_half, ys[j] + dims.m2_half);
                    for (std::size_t r = 0; r < grid.resources.size(); ++r)
                        for (const Shape& shape : grid.resources[r].shapes)
                            if (shape.layer == R_METAL2 && gap(shape.rect, pad) < dims.spacing.between[R_METAL2][R_METAL2]) {
                                span.keep_out.push_back(static_cast<int>(r));
                                break;
                            }
                    request.pins.push_back(span);
                    break;
                }
        }
        if (request.pins.empty()) {
            out.failure = "no track holds a pin of " + port;
            return out;
        }
    }
    if (!recipe.pins.empty()) {
        std::vector<PinInfo> sorted;
        for (const auto& name : recipe.pins)
            for (const auto& info : pin_infos)
                if (info.name == name) sorted.push_back(info);
        for (const auto& info : pin_infos)
            if (std::find(recipe.pins.begin(), recipe.pins.end(), info.name) == recipe.pins.end()) sorted.push_back(info);
        pin_infos = sorted;
    }

    Router router(grid.resources, dims.spacing);
    RouteResult routed = router.route(requests, RouteLimits{});
    if (!routed.routed) {
        out.congestion = routed.congestion;
        std::ostringstream text;
        text << "nets";
        for (const auto& net : routed.failed) text << " " << net;
        text << " did not route; they met at x = " << um(routed.cut) << " um";
        out.failure = text.str();
        return out;
    }

    // shapes of every net
    std::map<int, std::vector<Rect>> by_layer[R_LAYERS];  // layer -> net -> rects
    std::set<std::pair<int, Coord>> gate_contact;  // column, y
    std::vector<Rect> pads;
    for (std::size_t net = 0; net < routed.used.size(); ++net) {
        for (int r : routed.used[net]) {
            const Resource& res = grid.resources[r];
            if (r == grid.rail[0] || r == grid.rail[1]) continue;
            for (const Shape& shape : res.shapes) by_layer[shape.layer][int(net)].push_back(shape.rect);
            auto contact = contact_of.find(r);
            if (contact != contact_of.end()) {
                const Terminal& terminal = plan.terminals[contact->second.first];
                ++out.contacts;
                if (terminal.gate)
                    gate_contact.insert({terminal.column, contact->second.second});
                else
                    pads.push_back(box(terminal.x, contact->second.second, dims.pad_half, dims.pad_half));
            }
        }
        bool upper = !by_layer[R_METAL2][int(net)].empty();
        if (upper) {
            ++out.metal2_nets;
            out.metal2.push_back(order_of_nets[net]);
        }
    }
    // two pads of one net side by side: the band between them is filled to the narrower pad
    for (std::size_t net = 0; net < routed.used.size(); ++net) {
        std::set<int> mine(routed.used[net].begin(), routed.used[net].end());
        for (int r : routed.used[net]) {
            if (!grid.resources[r].pad) continue;
            for (auto [other, edge] : router.closable(r)) {
                if (other < r || !mine.count(other) || !grid.resources[other].pad) continue;
                for (const Shape& one : grid.resources[r].shapes)
                    for (const Shape& two : grid.resources[other].shapes) {
                        if (one.layer != two.layer || (one.layer != R_METAL1 && one.layer != R_METAL2)) continue;
                        const Rect& a = one.rect;
                        const Rect& b = two.rect;
                        Coord ax = (a.x0 + a.x1) / 2, bx = (b.x0 + b.x1) / 2, ay = (a.y0 + a.y1) / 2, by = (b.y0 + b.y1) / 2;
                        Rect fill = ay == by ? Rect(std::min(ax, bx), std::max(a.y0, b.y0), std::max(ax, bx), std::min(a.y1, b.y1))
                                             : Rect(std::max(a.x0, b.x0), std::min(ay, by), std::min(a.x1, b.x1), std::max(ay, by));
                        by_layer[one.layer][int(net)].push_back(fill);
                    }
            }
        }
    }
    struct LayerRule {
        int layer;
        Coord space;
        long double area;
    };
    for (LayerRule rule : {LayerRule{R_METAL1, rules.nm("M1_b"), rules.area_nm2("M1_d")},
                           LayerRule{R_METAL2, rules.nm("Mn_b"), rules.area_nm2("Mn_d")}}) {
        auto& nets = by_layer[rule.layer];
        for (auto& [net, rects] : nets) {
            // no gap under the rule between shapes of one net, notches inside one piece included
            for (std::size_t a = 0; a < rects.size(); ++a)
                for (std::size_t b = a + 1; b < rects.size(); ++b) {
                    Coord space_between = gap(rects[a], rects[b]);
                    if (space_between == 0 || space_between >= rule.space) continue;
                    if (covered(between(rects[a], rects[b]), rects)) continue;
                    out.failure = "a notch of net " + order_of_nets[net] + " at x = " + um(rects[a].x0) + " um";
                    return out;
                }
            // a supply's pieces count with its rail, which the frame draws
            std::vector<Rect> pieces = rects;
            if (rule.layer == R_METAL1 && is_power(order_of_nets[net])) {
                Coord rail_y = order_of_nets[net] == "VDD" ? dims.height : 0;
                pieces.push_back(Rect(0, rail_y - dims.rail_half, geo.width, rail_y + dims.rail_half));
            }
            for (const auto& group : islands(pieces))
                if (union_area(group) < rule.area) {
                    out.failure = "a piece of " + std::string(rule.layer == R_METAL1 ? "Metal1" : "Metal2") + " of " +
                                  order_of_nets[net] + " at x = " + um(group.front().x0) + " um is under the least area";
                    return out;
                }
        }
    }

    // the cell
    Layers layers(rules);
    auto cell = std::make_unique<Cell>(schematic.name);
    draw_frame(*cell, rules, geo.width);
    for (const Rect& rect : plan.activ) cell->add(layers.activ, rect);
    for (const Rect& rect : pads) cell->add(layers.activ, rect);
    for (std::size_t k = 0; k < order.columns.size(); ++k) {
        const Column& column = order.columns[k];
        Coord low = 1 << 30, high = -(1 << 30);
        for (int row : {PMOS, NMOS})
            if (column.finger[row] >= 0) {
                low  = std::min(low, geo.range[row][k].first - dims.endcap);
                high = std::max(high, geo.range[row][k].second + dims.endcap);
            }
        for (const auto& [c, y] : gate_contact)
            if (c == static_cast<int>(k)) {
                low  = std::min(low, y - dims.poly_pad_half);
                high = std::max(high, y + dims.poly_pad_half);
            }
        cell->add(layers.gatpoly, Rect(geo.gate_x[k] - dims.gate_half, low, geo.gate_x[k] + dims.gate_half, high));
    }
    const Layer* target[R_LAYERS] = {&layers.metal1, &layers.metal2, &layers.cont, &layers.via1, &layers.gatpoly};
    for (int layer = 0; layer < R_LAYERS; ++layer)
        for (const auto& [net, rects] : by_layer[layer])
            for (const Rect& rect : rects) cell->add(*target[layer], rect);

    // pins
    for (std::size_t net = 0; net < routed.used.size(); ++net) {
        const std::string& name = order_of_nets[net];
        if (is_power(name) || std::find(schematic.ports.begin(), schematic.ports.end(), name) == schematic.ports.end())
            continue;
        // the pin span is the longest run of this net's Metal1 nodes on one track that holds two landings
        Rect best;
        bool found = false;
        for (std::size_t j = 0; j < ys.size() && !found; ++j) {
            if (ys[j] < dims.pin_low || ys[j] > dims.pin_high) continue;
            std::size_t a = 0;
            while (a < xs.size()) {
                auto on = [&](std::size_t i) {
                    int node = grid.m1.at({int(i), int(j)});
                    return std::find(routed.used[net].begin(), routed.used[net].end(), node) != routed.used[net].end();
                };
                if (!on(a)) {
                    ++a;
                    continue;
                }
                std::size_t b = a;
                while (b + 1 < xs.size() && on(b + 1) &&
                       std::find(routed.used[net].begin(), routed.used[net].end(), grid.m1_edge.at({int(b), int(j), 0})) !=
                           routed.used[net].end())
                    ++b;
                Rect span(xs[a] - dims.m1_half, ys[j] - dims.m1_half, xs[b] + dims.m1_half, ys[j] + dims.m1_half);
                if (reaches_two(dims, span.x0, span.x1, geo.width) && (!found || span.width() > best.width())) {
                    best  = span;
                    found = true;
                }
                a = b + 1;
            }
        }
        if (!found) {
            out.failure = "internal: the pin of " + name + " was not drawn";
            return out;
        }
        cell->add(layers.metal1_pin, best);
        cell->add(layers.metal1_text, Label{{(best.x0 + best.x1) / 2 / dims.grid * dims.grid, (best.y0 + best.y1) / 2}, name});
    }

    out.routed      = true;
    out.view.cell   = std::move(cell);
    out.view.width  = geo.width;
    out.view.height = dims.height;
    out.view.pins   = pin_infos;
    return out;
}

// Boundaries that widen after a failed route: conflicts are summed at the boundary nearest each, a
// boundary counts as less congested for every step it has taken already, and every boundary within half
// of the most congested widens by one step. Without conflicts, the middle widens.
std::vector<int> widen_at(const Dims& dims, const std::vector<Finger>& fingers, const Order& order,
                          const std::map<int, Coord>& added, const std::map<Coord, int>& congestion) {
    Geometry geo = place_columns(dims, fingers, order, added);
    std::vector<Coord> slots;
    for (std::size_t k = 0; k < order.columns.size(); ++k) {
        if (k == 0 || order.columns[k].gap) slots.push_back(geo.left_x[k]);
        slots.push_back(geo.gate_x[k]);
        slots.push_back(geo.right_x[k]);
    }
    auto nearest = [&](Coord x) {
        int best = 0;
        Coord distance = 1 << 30;
        for (std::size_t i = 0; i + 1 < slots.size(); ++i) {
            Coord mid = (slots[i] + slots[i + 1]) / 2;
            if (std::llabs(mid - x) < distance) {
                distance = std::llabs(mid - x);
                best = static_cast<int>(i);
            }
        }
        return best;
    };
    if (congestion.empty()) return {nearest(geo.width / 2)};
    std::map<int, double> value;
    for (const auto& [x, count] : congestion) value[nearest(x)] += count;
    double most = 0;
    for (auto& [boundary, total] : value) {
        auto taken = added.find(boundary);
        total /= 1.0 + (taken == added.end() ? 0 : static_cast<double>(taken->second / dims.side_step));
        most = std::max(most, total);
    }
    std::vector<int> chosen;
    for (const auto& [boundary, total] : value)
        if (total >= most / 2) chosen.push_back(boundary);
    return chosen;
}

}  // namespace

// --------------------------------------------------------------------------
// Public
// --------------------------------------------------------------------------

std::vector<Coord> track_heights(const RuleTable& rules) { return Dims(rules).tracks; }

std::pair<Coord, Coord> metal2_band(const RuleTable& rules) {
    Dims dims(rules);
    return {dims.metal2_low, dims.metal2_high};
}

bool pin_reaches_two_tracks(const RuleTable& rules, Coord x0, Coord x1, Coord width) {
    Dims dims(rules);
    return reaches_two(dims, x0, x1, width);
}

CellView build_cell_from(const RuleTable& rules, const Subckt& schematic, const Recipe& recipe, BuildReport* report) {
    Dims dims(rules);
    Coord gate_length = rules.nm("Gat_a");
    for (const Mos& mos : schematic.devices) {
        if (mos.length != gate_length)
            throw LayoutError(mos.name + ": gate length " + std::to_string(mos.length) + " nm; the engine draws " +
                              std::to_string(gate_length) + " nm (rule Gat_a)");
        if (mos.bulk != (mos.pmos() ? "VDD" : "VSS"))
            throw LayoutError(mos.name + ": bulk " + mos.bulk + "; a " + (mos.pmos() ? "PMOS" : "NMOS") +
                              " body stays on " + (mos.pmos() ? "VDD" : "VSS"));
    }
    // a gate net is driven from a diffusion or a port; gates alone would float
    std::set<std::string> driven(schematic.ports.begin(), schematic.ports.end());
    for (const Mos& mos : schematic.devices) driven.insert({mos.source, mos.drain});
    for (const Mos& mos : schematic.devices)
        if (!driven.count(mos.gate)) throw LayoutError(mos.name + ": gate net " + mos.gate + " connects to nothing else");
    std::vector<Finger> fingers = fold_devices(schematic, dims.p_top - dims.p_bottom, dims.n_top - dims.n_bottom,
                                               rules.nm("Act_a"), dims.grid);
    SearchLimits limits;
    limits.visits = recipe.visits;
    limits.keep   = recipe.orders;
    SearchResult search = search_orders(fingers, limits);

    // The best-ranked order is routed first; where it fails it widens where its nets met, until it passes
    // its tightest width by more than most_sites sites, and then the next order takes over.
    std::size_t count = search.orders.size();
    std::vector<std::map<int, Coord>> added(count);
    std::vector<Coord> tightest(count), width(count);
    for (std::size_t o = 0; o < count; ++o)
        tightest[o] = width[o] = place_columns(dims, fingers, search.orders[o], added[o]).width;
    std::string last_failure;
    int tried = 0;
    while (tried < recipe.attempts) {
        std::size_t o = count;
        for (std::size_t k = 0; k < count && o == count; ++k)
            if (width[k] <= tightest[k] + recipe.most_sites * dims.site) o = k;
        if (o == count) break;
        const Order& order = search.orders[o];
        ++tried;
        Attempt result = attempt(rules, dims, schematic, recipe, fingers, order, added[o]);
        if (result.routed) {
            if (report) {
                report->fingers         = fingers;
                report->order           = order;
                report->search_complete = search.complete;
                report->visited         = search.visited;
                report->orders_tried    = tried;
                report->rank            = static_cast<int>(o);
                report->added_sites     = static_cast<int>((width[o] - tightest[o]) / dims.site);
                report->contacts        = result.contacts;
                report->metal2_nets     = result.metal2_nets;
                report->metal2          = result.metal2;
            }
            return std::move(result.view);
        }
        last_failure = result.failure;
        for (int boundary : widen_at(dims, fingers, order, added[o], result.congestion)) added[o][boundary] += dims.side_step;
        width[o] = place_columns(dims, fingers, order, added[o]).width;
    }
    std::ostringstream text;
    text << schematic.name << ": " << last_failure << "; " << tried << " routes tried, up to " << recipe.most_sites
         << " sites past the tightest width";
    throw LayoutError(text.str());
}

}  // namespace sumcell
