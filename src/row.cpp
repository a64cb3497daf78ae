// ==========================================================================
// row.cpp  folded device rows and their channel routing
// ==========================================================================
#include "row.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <numeric>
#include <set>
#include <tuple>

namespace sumcell {

std::vector<Coord> finger_widths(Coord total, int fingers, Coord grid) {
    if (fingers < 1 || grid <= 0 || total % grid != 0) throw LayoutError("finger widths of an off-grid total");
    Coord units = total / grid;
    std::vector<Coord> widths;
    for (int i = 0; i < fingers; ++i) widths.push_back((units / fingers + (i < units % fingers ? 1 : 0)) * grid);
    return widths;
}

namespace {

enum { P = 0, N = 1 };

// a device takes at most this many fingers unless its schematic asks for more
constexpr int most_fingers = 16;

const char* row_name(int side) { return side == P ? "PMOS" : "NMOS"; }
std::string nm(Coord value) { return std::to_string(value) + "n"; }
Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

// --------------------------------------------------------------------------
// Dimensions from the rule table and the frame
// --------------------------------------------------------------------------

struct Dims {
    Coord grid, gate_half, cont, cont_half, cont_in, cont_space, cap_metal, metal_half, metal_gap, poly_gap,
        poly_activ, end_cap, pad_half, pad_metal, pin_half, cont_poly_activ, activ_min;
    Coord pad_reach;  // a gate pad's contact and poly clear Activ by this from the pad's centre
    Coord contacted, narrow, contact_room, activ_end, island, stack_in;
    Coord jumper_gate, jumper_line, jumper_diff, strap_pin_gate, strap_gate, pad_shift;
    Coord height, site, track, n_bottom, p_top, n_top_max, p_bottom_min;
    Coord p_bar_bottom, p_bar_top, p_clear, n_bar_bottom, n_bar_top, n_clear, bar_finger;
    Coord p_under_bar, n_over_bar;  // device edges that keep every contact clear of a margin bar
    Coord p_poly_bar, n_poly_bar;  // inner edges of the poly bars that join fingers
    Coord over;                    // poly joining gates above the PMOS row
    Coord p_lower, p_lower_many;   // top of a device under it, of one finger and of several
    Coord pin_length;
    Coord via_half, via_side, via_end, m2_half, m2_end, m2_gap;  // Via1 and its Metal1 and Metal2 enclosures
    Coord lift_half;                                             // Metal1 half height of a pad with a Via1
    Coord m2_trunk[2];  // Metal2 trunks over the PMOS and NMOS rows, just clear of the rails

    explicit Dims(const RuleTable& rules) {
        Frame frame(rules);
        grid            = rules.nm("grid");
        gate_half       = rules.nm("Gat_a") / 2;
        cont            = rules.nm("Cnt_a");
        cont_half       = cont / 2;
        cont_in         = rules.nm("Cnt_c");
        cont_space      = rules.nm("Cnt_b");
        cap_metal       = rules.nm("M1_c1");
        metal_half      = rules.nm("M1_a") / 2;
        metal_gap       = rules.nm("M1_b");
        poly_gap        = rules.nm("Gat_b");
        poly_activ      = rules.nm("Gat_d");
        end_cap         = rules.nm("Gat_c");
        pad_half        = cont_half + rules.nm("Cnt_d");
        pad_metal       = cont_half + cap_metal;
        pin_half        = rules.nm("V1_a") / 2 + rules.nm("V1_c");
        cont_poly_activ = rules.nm("Cnt_e");
        activ_min       = rules.nm("Act_a");

        contacted    = gate_half + rules.nm("Cnt_f") + cont_half;
        narrow       = gate_half + poly_activ + cont_half + cont_in;
        contact_room = cont + 2 * cont_in;
        activ_end    = cont_half + cont_in;
        island       = 2 * activ_end + rules.nm("Act_b");
        stack_in     = cont_in - cap_metal;

        jumper_gate    = 2 * pad_half + poly_gap;
        jumper_line    = pad_half + poly_gap + gate_half;
        pad_shift      = pad_half - gate_half;
        jumper_diff    = pad_metal + metal_gap + metal_half;
        strap_pin_gate = pad_metal + metal_gap + pin_half;
        strap_gate     = pad_metal + metal_gap + metal_half;
        pad_reach      = std::max(pad_half + poly_activ, cont_half + cont_poly_activ);

        height       = frame.height;
        site         = frame.site;
        track        = frame.track;
        n_bottom     = frame.n_bottom;
        p_top        = frame.p_top;
        n_top_max    = frame.nwell_bottom - rules.nm("NW_d");
        p_bottom_min = frame.nwell_bottom + rules.nm("NW_c");

        // Metal1 bars in the margins join one net of a folded pass device; the other net's stacks keep clear.
        // A bar runs along the rail for more than the length of rule M1_e, so it keeps that rule's space.
        Coord rail_gap = std::max(metal_gap, rules.nm("M1_e"));
        p_bar_top    = height - frame.rail_half - rail_gap;
        p_bar_bottom = p_bar_top - 2 * metal_half;
        p_clear      = p_bar_bottom - metal_gap;
        n_bar_bottom = frame.rail_half + rail_gap;
        n_bar_top    = n_bar_bottom + 2 * metal_half;
        n_clear      = n_bar_top + metal_gap;
        bar_finger   = std::max(p_top - (p_clear - cap_metal - cont - cont_in),
                                (n_clear + cap_metal + cont + cont_in) - n_bottom);
        p_under_bar  = p_clear + stack_in;
        n_over_bar   = n_clear - stack_in;

        p_poly_bar   = p_top + poly_activ;
        n_poly_bar   = n_bottom - poly_activ;
        over         = height - frame.tie_half - poly_activ - 2 * gate_half;
        p_lower      = over - poly_gap - end_cap;
        p_lower_many = over - poly_gap - 2 * gate_half - poly_activ;
        if (p_poly_bar + 2 * gate_half + poly_activ > height - frame.tie_half ||
            n_poly_bar - 2 * gate_half - poly_activ < frame.tie_half)
            throw LayoutError("the rule table leaves no room to join fingers beside the tie strips");

        pin_length = round_up(static_cast<Coord>(rules.area_nm2("M1_d") / (2 * pin_half)) + 1, 10);

        via_half    = rules.nm("V1_a") / 2;
        via_side    = rules.nm("V1_c");
        via_end     = rules.nm("V1_c1");
        m2_half     = std::max(rules.nm("Mn_a") / 2, via_half + rules.nm("Mn_c"));
        m2_end      = rules.nm("Mn_c1");
        m2_gap      = rules.nm("Mn_b");
        // a pad alone on its track grows in height to the least Metal1 area (rule M1_d)
        lift_half   = std::max(pin_half, round_up(static_cast<Coord>(rules.area_nm2("M1_d") / (4 * (via_half + via_end))) + 1,
                                                 grid));
        m2_trunk[P] = height - frame.rail_half - m2_half;
        m2_trunk[N] = frame.rail_half + m2_half;
    }
};

// --------------------------------------------------------------------------
// Devices, fingers and columns
// --------------------------------------------------------------------------

struct Device {
    const Mos* mos = nullptr;
    int side = P;
    bool supply_drain = false, supply_source = false;
    int least = 1;  // ng times m
    std::vector<Coord> widths;
    bool bar     = false;
    bool lowered = false;  // under a poly line that joins gates above the PMOS row
    Coord edge   = 0;      // Activ top of a PMOS device, bottom of an NMOS device
    bool inside  = false;  // has devices on both sides in its row
    std::string left;      // net of the device's first diffusion column
    std::vector<int> fingers;

    bool signal_both() const { return !supply_drain && !supply_source; }
    std::string other(const std::string& net) const { return net == mos->drain ? mos->source : mos->drain; }
};

struct Finger {
    int device = -1;
    int index  = 0;
    std::size_t column = 0;
    std::size_t left = 0, right = 0;  // diffusion columns beside it
    Coord y0 = 0, y1 = 0;
};

struct DiffSide {
    std::string net;
    int left = -1, right = -1;  // fingers beside it in this row
    bool strap    = false;      // supply, to the rail
    bool terminal = false;      // reaches into the channel
    bool bar      = false;      // joined by a margin bar
    bool clear    = false;      // kept clear of a margin bar
    bool bare     = false;      // diffusion that runs on to a contact elsewhere: no contact here
};

struct Column {
    enum Kind { diffusion, gate, jump } kind = diffusion;
    Coord x = 0;
    DiffSide diff[2];
    int finger[2]  = {-1, -1};
    bool split     = false;     // a diffusion column that starts new islands
    bool through   = false;     // gate column whose PMOS and NMOS gates are one poly line
    int pad[2]     = {-1, -1};  // gate column: poly group whose pad sits on the PMOS or NMOS gate here
    bool jumper    = false;
    bool strap     = false;     // a diffusion column joining the rows of one net in a straight strap
    bool joint     = false;     // diffusion column under a poly joint
    Coord shift    = 0;         // gate column: its pads sit this far off the gate, away from a strap
};

struct Terminal {
    enum Kind { p_diff, n_diff, pad, jumper } kind;
    std::size_t column;
    int side = P;  // pad: the gate it sits on
};

struct Part {
    std::string net;
    std::vector<Terminal> terminals;
    bool pin  = false;
    bool lift = false;  // a gate pad of a Metal2 net, with its Via1
    int track = -1;
    Coord x0 = 0, x1 = 0;
};

struct Joint {
    std::size_t left, right;  // gate columns
    std::string net;
    Coord bottom = 0, top = 0;
};

struct Jumper {
    std::size_t column;
    int upper = -1, lower = -1;  // parts
};

// A split of one net into two parts joined by a poly jumper, either in a diffusion column with no
// channel terminal or in a jump column inserted before a column. Columns count before any insertion.
struct NetSplit {
    std::string net;
    std::size_t after;   // the left part holds the net's terminals up to this one, sorted by column
    std::size_t column;  // the jumper's diffusion column, or
    bool insert = false; // a jump column inserted before this column
};

struct Shape {
    int side;
    Rect rect;
};

// diffusion of a device with fewer fingers than its slot, run on to the next device's contact
struct Bridge {
    int side;
    std::size_t from, to;  // diffusion columns
    Coord y0, y1;
};

struct Over {
    std::string net;
    std::size_t first = 0, last = 0;  // gate columns
};

struct Layout {
    std::vector<Device> devices;
    std::vector<Over> overs;
    std::vector<Bridge> bridges;
    std::vector<Finger> fingers;
    std::vector<Column> columns;
    std::vector<int> group;            // per device, poly group
    std::vector<std::string> group_net;
    std::vector<Joint> joints;
    std::vector<Part> parts;
    std::vector<Jumper> jumpers;
    std::vector<Coord> track_y;
    std::vector<bool> track_pin;
    std::vector<Coord> track_half; // Metal1 half height of the track's widest part
    Coord width = 0;
    int choice_bits = 0;  // pads that build_parts could put in either part of a divided net
    int site_bits   = 0;  // gate groups that could take their pad on either of two gates
    unsigned pins_right = 0;  // input pins that grow to the right, one bit each
    int pin_floor       = 0;  // least track of an input pin
    Coord n_limit       = 0;  // greatest NMOS Activ top
    std::map<std::size_t, Coord> push;  // more room before a column, for pads on neighbouring tracks
    int stuck = 0;        // parts left in a cycle of the track order
    std::string failure;
};

// channel height first, then width: a routed layout that leaves more room to the rows is better
bool better_route(const Layout& a, const Layout& b) {
    Coord top_a = a.track_y.empty() ? 0 : a.track_y.back(), top_b = b.track_y.empty() ? 0 : b.track_y.back();
    return std::tie(top_a, a.width) < std::tie(top_b, b.width);
}

// --------------------------------------------------------------------------
// Builder
// --------------------------------------------------------------------------

class Builder {
public:
    Builder(const RuleTable& rules, const Subckt& schematic, const RowSpec& spec)
        : rules_(rules), dims_(rules), layers_(rules), schematic_(schematic), spec_(spec) {
        check();
    }

    Layout best(RowReport* report);
    std::string blame(const std::string& reason) const;
    Coord n_limit_of(const Device& device, Coord n_limit) const;
    CellView draw(const Layout& layout) const;

private:
    void check() const;
    bool fold(Device& device, Coord limit, int exact = 0) const;
    void align(Layout& layout, Coord n_limit) const;
    bool attempt(Coord n_limit, Layout& out) const;
    bool route_rows(Layout& layout, Layout& out) const;
    bool arrange(Layout& layout, const std::vector<NetSplit>& splits) const;
    void build_columns(Layout& layout) const;
    void build_groups(Layout& layout, unsigned site_choice) const;
    void link(Layout& layout) const;
    bool build_parts(Layout& layout, const std::vector<NetSplit>& splits, unsigned pad_choice) const;
    void place(Layout& layout) const;
    bool assign_tracks(Layout& layout, std::vector<std::string>* cycle) const;
    void track_heights(Layout& layout) const;
    bool spread_pads(Layout& layout) const;
    std::map<int, Coord> p_room(const Layout& layout) const;
    std::vector<Shape> activ(const Layout& layout) const;
    std::pair<Coord, Coord> joined(const Layout& layout, std::size_t column, int side) const;
    Coord pad_floor(const Layout& layout, const std::vector<Shape>& shapes, Coord x, const std::string& net) const;

    std::pair<Coord, Coord> stack_range(const Layout& layout, std::size_t column, int side) const;

    // calls visit(column index, side, diffusion) for every diffusion that holds a contact stack
    template <typename Visit>
    void each_stack(const Layout& layout, Visit visit) const {
        for (std::size_t i = 0; i < layout.columns.size(); ++i) {
            if (layout.columns[i].kind != Column::diffusion) continue;
            for (int side : {P, N}) {
                const DiffSide& diff = layout.columns[i].diff[side];
                if (!diff.net.empty() && !diff.bare) visit(i, side, diff);
            }
        }
    }
    Rect stack(const Layout& layout, std::size_t column, int side) const;
    Coord stub_half(const std::string& net) const;
    bool is_output(const std::string& net) const;
    bool is_metal2(const std::string& net) const;
    struct Metal2 {
        std::map<std::string, std::vector<Rect>> shapes;
        std::vector<std::pair<Point, std::string>> vias;
        std::string conflict;  // the first rule that the wiring breaks, empty when it keeps them all
    };
    Metal2 metal2(const Layout& layout) const;
    void draw_metal2(Cell& cell, const Layout& layout) const;
    std::string supply(int side) const { return side == P ? "VDD" : "VSS"; }

    const RuleTable& rules_;
    Dims dims_;
    Layers layers_;
    const Subckt& schematic_;
    const RowSpec& spec_;
    mutable std::map<std::vector<Coord>, std::pair<bool, Layout>> tried_;  // by the NMOS fingers' widths
    mutable bool odd_ = true;  // devices between two others prefer an odd number of fingers
    mutable std::map<std::string, Coord> own_limit_;  // NMOS devices held below the common limit
};

// --------------------------------------------------------------------------
// Schematic checks
// --------------------------------------------------------------------------

void Builder::check() const {
    std::set<std::string> placed;
    for (const auto& slot : spec_.slots) {
        if (slot.p.empty() && slot.n.empty()) throw LayoutError(spec_.cell + ": the recipe has an empty slot");
        for (int side : {P, N}) {
            const std::string& name = side == P ? slot.p : slot.n;
            if (name.empty()) continue;
            const Mos& mos = schematic_.device(name);
            if (!placed.insert(name).second) throw LayoutError(name + ": placed twice by the recipe");
            if (mos.pmos() != (side == P))
                throw LayoutError(name + ": a " + mos.model + " cannot sit in the " + row_name(side) + " row");
            if (mos.length != rules_.nm("Gat_a"))
                throw LayoutError(name + ": l=" + nm(mos.length) + ", the recipe draws only " + nm(rules_.nm("Gat_a")) +
                                  " gates");
            if (mos.bulk != supply(side)) throw LayoutError(name + ": bulk " + mos.bulk + " is not the row's well or substrate");
            if (mos.width % dims_.grid != 0)
                throw LayoutError(name + ": w=" + nm(mos.width) + " is off the " + nm(dims_.grid) + " layout grid (rule grid)");
            if (mos.width / mos.fingers < dims_.activ_min)
                throw LayoutError(name + ": w=" + nm(mos.width) + " over ng=" + std::to_string(mos.fingers) +
                                  " is narrower than the least Activ width (rule Act_a, " + nm(dims_.activ_min) + ")");
            for (const std::string& net : {mos.drain, mos.source})
                if (net == supply(1 - side))
                    throw LayoutError(name + ": diffusion on " + net + " cannot sit in the " + row_name(side) + " row");
        }
    }
    for (const auto& mos : schematic_.devices)
        if (!placed.count(mos.name)) throw LayoutError(mos.name + ": in the schematic but not placed by the recipe");

    std::set<std::string> pins(spec_.inputs.begin(), spec_.inputs.end());
    pins.insert(spec_.outputs.begin(), spec_.outputs.end());
    pins.insert({"VDD", "VSS"});
    for (const auto& port : schematic_.ports)
        if (!pins.count(port)) throw LayoutError(spec_.cell + ": port " + port + " has no pin in the recipe");
    for (const auto& pin : pins)
        if (std::find(schematic_.ports.begin(), schematic_.ports.end(), pin) == schematic_.ports.end())
            throw LayoutError(spec_.cell + ": pin " + pin + " is not a port of the schematic");

    // every gate must reach something else, and every net more than one place
    std::map<std::string, int> uses;
    for (const auto& mos : schematic_.devices) {
        ++uses[mos.gate];
        ++uses[mos.drain];
        ++uses[mos.source];
    }
    if (spec_.metal2.size() > 2) throw LayoutError(spec_.cell + ": at most two Metal2 nets, one over each row");
    for (const auto& net : spec_.metal2) {
        if (pins.count(net)) throw LayoutError(spec_.cell + ": pin " + net + " cannot be a Metal2 net");
        if (!uses.count(net)) throw LayoutError(spec_.cell + ": Metal2 net " + net + " is not in the schematic");
    }
    for (const auto& mos : schematic_.devices) {
        if (uses[mos.gate] < 2 && !pins.count(mos.gate))
            throw LayoutError(mos.name + ": gate net " + mos.gate + " connects to nothing else");
        for (const std::string& net : {mos.drain, mos.source})
            if (uses[net] < 2 && !pins.count(net))
                throw LayoutError(mos.name + ": diffusion net " + net + " connects to nothing else");
    }
}

bool Builder::is_metal2(const std::string& net) const {
    return std::find(spec_.metal2.begin(), spec_.metal2.end(), net) != spec_.metal2.end();
}


bool Builder::is_output(const std::string& net) const {
    return std::find(spec_.outputs.begin(), spec_.outputs.end(), net) != spec_.outputs.end();
}

Coord Builder::stub_half(const std::string& net) const { return is_output(net) ? dims_.pin_half : dims_.metal_half; }

// --------------------------------------------------------------------------
// Folding
// --------------------------------------------------------------------------

// Fewest fingers whose widest fits between the row's edge and the limit (the least PMOS bottom or the
// greatest NMOS top). A device with neighbours on both sides takes an odd count where one fits, so that
// it still shares both diffusions. The fingers of a device with two signal nets join one of them with a
// margin bar, and fingers too narrow to keep the other net's contacts clear of the bar move away from it.
// Fingers narrower than a contact get contact pads of Activ.
bool Builder::fold(Device& device, Coord limit, int exact) const {
    Coord total = device.mos->total();
    for (int pass = device.inside && odd_ && !exact ? 0 : 1; pass < 2; ++pass)
    for (int count = exact ? exact : device.least; count <= (exact ? exact : std::max(device.least, most_fingers)); ++count) {
        if (pass == 0 && count > 1 && count % 2 == 0) continue;
        std::vector<Coord> widths = finger_widths(total, count, dims_.grid);
        if (widths.back() < dims_.activ_min) break;
        bool bar    = device.signal_both() && count >= 2;
        bool narrow = bar && widths.back() < dims_.bar_finger;
        Coord edge;
        if (device.side == P) {
            edge = !device.lowered ? dims_.p_top : count > 1 ? dims_.p_lower_many : dims_.p_lower;
            if (narrow) edge = std::min(edge, dims_.p_under_bar);
            if (edge - widths.front() < limit) continue;
        } else {
            edge = narrow ? dims_.n_over_bar : dims_.n_bottom;
            if (edge + widths.front() > limit) continue;
        }
        device.widths = widths;
        device.bar    = bar;
        device.edge   = edge;
        return true;
    }
    return false;
}

Coord Builder::n_limit_of(const Device& device, Coord n_limit) const {
    auto own = own_limit_.find(device.mos->name);
    return own == own_limit_.end() ? n_limit : std::min(n_limit, own->second);
}

// The two devices of a slot take the same number of fingers where the smaller one can without contact
// pads of Activ, so that their gates run through together and an inverter's output lines up in one column
void Builder::align(Layout& layout, Coord n_limit) const {
    std::map<std::string, int> index;
    for (std::size_t i = 0; i < layout.devices.size(); ++i) index[layout.devices[i].mos->name] = static_cast<int>(i);
    for (const auto& slot : spec_.slots) {
        if (slot.p.empty() || slot.n.empty()) continue;
        Device& p = layout.devices[index.at(slot.p)];
        Device& n = layout.devices[index.at(slot.n)];
        int count = static_cast<int>(std::max(p.widths.size(), n.widths.size()));
        Device& fewer = p.widths.size() < n.widths.size() ? p : n;
        if (static_cast<int>(fewer.widths.size()) == count || count < fewer.least) continue;
        Device trial = fewer;
        Coord limit  = fewer.side == N ? n_limit_of(fewer, n_limit) : dims_.p_bottom_min;
        if (fold(trial, limit, count) && trial.widths.back() >= dims_.contact_room) fewer = trial;
    }
}

// --------------------------------------------------------------------------
// Columns: fingers in order, shared diffusion, islands
// --------------------------------------------------------------------------

void Builder::build_columns(Layout& layout) const {
    auto& devices = layout.devices;
    auto& columns = layout.columns;
    auto& fingers = layout.fingers;
    columns.assign(1, Column{});
    fingers.clear();
    for (auto& device : devices) device.fingers.clear();

    std::map<std::string, int> index;
    for (std::size_t i = 0; i < devices.size(); ++i) index[devices[i].mos->name] = static_cast<int>(i);

    struct State {
        bool open = false;
        bool bar  = false;
        std::string end;
        std::vector<std::size_t> run;  // bare diffusion columns that carry the island on, last one shared
        std::size_t end_column = 0;    // the device's own last diffusion column
        Coord y0 = 0, y1 = 0;
    } state[2];
    layout.bridges.clear();

    // an island that ran on in bare diffusion and is not shared after all ends at its own column again
    auto drop_run = [&](int side) {
        for (std::size_t c : state[side].run) columns[c].diff[side] = DiffSide{};
        state[side].run.clear();
    };

    auto next_device = [&](std::size_t slot, int side) -> const Device* {
        for (std::size_t k = slot + 1; k < spec_.slots.size(); ++k) {
            const std::string& name = side == P ? spec_.slots[k].p : spec_.slots[k].n;
            if (!name.empty()) return &devices[index.at(name)];
        }
        return nullptr;
    };

    for (std::size_t k = 0; k < spec_.slots.size(); ++k) {
        int id[2] = {-1, -1};
        for (int side : {P, N}) {
            const std::string& name = side == P ? spec_.slots[k].p : spec_.slots[k].n;
            if (!name.empty()) id[side] = index.at(name);
        }

        bool share[2] = {false, false};
        bool split    = false;
        for (int side : {P, N}) {
            if (id[side] < 0) continue;
            const Device& device = devices[id[side]];
            share[side] = state[side].open && !(state[side].bar && device.bar) &&
                          (state[side].end == device.mos->drain || state[side].end == device.mos->source);
            if (state[side].open && !share[side]) split = true;
        }
        if (split) share[P] = share[N] = false;
        for (int side : {P, N}) {
            if (state[side].run.empty()) continue;
            if (!share[side]) {
                drop_run(side);
                continue;
            }
            // the bare run reaches the next device's contact; a signal needs no contact of its own before it
            columns[state[side].run.back()].diff[side].bare = false;
            if (state[side].end != supply(side)) columns[state[side].end_column].diff[side].bare = true;
            layout.bridges.push_back(Bridge{side, state[side].end_column, state[side].run.back(), state[side].y0,
                                            state[side].y1});
            state[side].run.clear();
        }
        if (split) {
            Column column;
            column.split = true;
            columns.push_back(column);
        }

        int count = 0;
        for (int side : {P, N}) {
            if (id[side] < 0) continue;
            Device& device = devices[id[side]];
            int fingers_here = static_cast<int>(device.widths.size());
            count = std::max(count, fingers_here);
            if (share[side]) {
                device.left = state[side].end;
                continue;
            }
            // a new island starts with the net that lets its far end share with the next device
            device.left = device.mos->drain;
            if (const Device* next = next_device(k, side)) {
                for (const std::string& left : {device.mos->drain, device.mos->source}) {
                    std::string end = fingers_here % 2 ? device.other(left) : left;
                    if (!(next->bar && device.bar) && (end == next->mos->drain || end == next->mos->source)) {
                        device.left = left;
                        break;
                    }
                }
            }
        }

        for (int side : {P, N})
            if (id[side] >= 0) columns.back().diff[side].net = devices[id[side]].left;

        for (int i = 0; i < count; ++i) {
            Column gate;
            gate.kind = Column::gate;
            Column diffusion;
            for (int side : {P, N}) {
                if (id[side] < 0) continue;
                Device& device = devices[id[side]];
                if (i >= static_cast<int>(device.widths.size())) continue;
                Finger finger;
                finger.device = id[side];
                finger.index  = i;
                finger.column = columns.size();
                Coord width   = device.widths[i];
                finger.y0     = side == P ? device.edge - width : device.edge;
                finger.y1     = side == P ? device.edge : device.edge + width;
                gate.finger[side] = static_cast<int>(fingers.size());
                device.fingers.push_back(static_cast<int>(fingers.size()));
                fingers.push_back(finger);
                diffusion.diff[side].net = i % 2 == 0 ? device.other(device.left) : device.left;
            }
            columns.push_back(gate);
            columns.push_back(diffusion);
        }

        for (int side : {P, N}) {
            state[side].open = false;
            state[side].run.clear();
            if (id[side] < 0) continue;
            const Device& device = devices[id[side]];
            int own = static_cast<int>(device.widths.size());
            state[side].bar  = device.bar;
            if (own == count) {
                state[side].open = true;
                state[side].end  = columns.back().diff[side].net;
                continue;
            }
            // fewer fingers than the slot: run the diffusion on, bare, to the slot's last column
            if (device.bar) continue;
            std::size_t end = columns.size() - 1 - 2 * static_cast<std::size_t>(count - own);
            state[side].open       = true;
            state[side].end        = columns[end].diff[side].net;
            state[side].end_column = end;
            const Finger& last     = fingers[device.fingers.back()];
            state[side].y0         = last.y0;
            state[side].y1         = last.y1;
            for (std::size_t c = end + 2; c < columns.size(); c += 2) {
                columns[c].diff[side].net  = state[side].end;
                columns[c].diff[side].bare = true;
                state[side].run.push_back(c);
            }
        }
    }
    for (int side : {P, N}) drop_run(side);

    // supplies and channel terminals of every diffusion column; a bar device's columns of its first net
    // reach the bar, and only the first of them reaches the channel
    link(layout);
    for (std::size_t c = 0; c < columns.size(); ++c) {
        if (columns[c].kind != Column::diffusion) continue;
        for (int side : {P, N}) {
            DiffSide& diff = columns[c].diff[side];
            if (diff.net.empty()) continue;
            diff.strap    = diff.net == supply(side) && !diff.bare;
            diff.terminal = !diff.strap && !diff.bare;
            diff.bar = diff.clear = false;
        }
    }
    for (const auto& device : devices) {
        if (!device.bar) continue;
        std::vector<std::size_t> beside;
        for (int f : device.fingers) beside.push_back(fingers[f].left);
        beside.push_back(fingers[device.fingers.back()].right);
        for (std::size_t k = 0; k < beside.size(); ++k) {
            DiffSide& diff = columns[beside[k]].diff[device.side];
            if (diff.net == device.left) {
                diff.bar      = true;
                diff.terminal = k == 0;
            } else {
                diff.clear = true;
            }
        }
    }

    // gates joined above the PMOS row
    layout.overs.clear();
    for (const auto& net : spec_.over) {
        Over over;
        over.net   = net;
        bool found = false;
        for (std::size_t c = 0; c < columns.size(); ++c) {
            int f = columns[c].kind == Column::gate ? columns[c].finger[P] : -1;
            if (f < 0 || devices[fingers[f].device].mos->gate != net) continue;
            if (!found) over.first = c;
            over.last = c;
            found     = true;
        }
        if (found) layout.overs.push_back(over);
    }
}

// fingers to their columns, and diffusion columns to the fingers beside them; jump columns sit inside
// a diffusion and are passed over
void Builder::link(Layout& layout) const {
    auto& columns = layout.columns;
    auto step = [&](std::size_t c, int dir) -> std::size_t {
        for (std::size_t k = c;;) {
            if (dir < 0 ? k == 0 : k + 1 >= columns.size()) return SIZE_MAX;
            k = dir < 0 ? k - 1 : k + 1;
            if (columns[k].kind != Column::jump) return k;
        }
    };
    for (std::size_t c = 0; c < columns.size(); ++c) {
        if (columns[c].kind == Column::gate) {
            for (int side : {P, N}) {
                int f = columns[c].finger[side];
                if (f < 0) continue;
                Finger& finger = layout.fingers[f];
                finger.column  = c;
                finger.left    = step(c, -1);
                finger.right   = step(c, +1);
            }
        } else if (columns[c].kind == Column::diffusion) {
            for (int side : {P, N}) {
                DiffSide& diff = columns[c].diff[side];
                std::size_t l = step(c, -1), r = step(c, +1);
                diff.left  = l != SIZE_MAX && columns[l].kind == Column::gate ? columns[l].finger[side] : -1;
                diff.right = r != SIZE_MAX && columns[r].kind == Column::gate ? columns[r].finger[side] : -1;
            }
        }
    }
}

// --------------------------------------------------------------------------
// Poly groups: gates that run through, joints beside the NMOS row, finger bars
// --------------------------------------------------------------------------

void Builder::build_groups(Layout& layout, unsigned site_choice) const {
    auto& devices = layout.devices;
    auto& columns = layout.columns;
    auto& fingers = layout.fingers;
    std::vector<int> parent(devices.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    auto join = [&](int a, int b) { parent[root(a)] = root(b); };

    auto gate_of = [&](int finger) { return devices[fingers[finger].device].mos->gate; };
    auto through = [&](const Column& column) {
        return column.finger[P] >= 0 && column.finger[N] >= 0 && gate_of(column.finger[P]) == gate_of(column.finger[N]);
    };

    for (auto& column : columns)
        if (column.kind == Column::gate && through(column))
            join(fingers[column.finger[P]].device, fingers[column.finger[N]].device);
    for (const auto& over : layout.overs) {
        int first = -1;
        for (std::size_t c = over.first; c <= over.last; ++c) {
            int f = columns[c].kind == Column::gate ? columns[c].finger[P] : -1;
            if (f < 0 || gate_of(f) != over.net) continue;
            if (first < 0) first = fingers[f].device;
            join(first, fingers[f].device);
        }
    }

    // Neighbouring NMOS gates of one net join in poly just above the row. Gate columns without an NMOS
    // finger between them are passed over, since their PMOS poly ends well above.
    layout.joints.clear();
    for (std::size_t c = 0; c < columns.size(); ++c) {
        int a = columns[c].kind == Column::gate ? columns[c].finger[N] : -1;
        if (a < 0) continue;
        std::size_t next = c + 1;
        bool blocked = false;
        while (next < columns.size() && !(columns[next].kind == Column::gate && columns[next].finger[N] >= 0)) {
            const Column& between = columns[next];
            if (between.kind != Column::gate && (between.kind == Column::jump || between.split)) blocked = true;
            ++next;
        }
        if (blocked || next >= columns.size()) continue;
        int b = columns[next].finger[N];
        if (fingers[a].device == fingers[b].device || gate_of(a) != gate_of(b)) continue;
        join(fingers[a].device, fingers[b].device);
        Joint joint;
        joint.left  = c;
        joint.right = next;
        joint.net   = gate_of(a);
        Coord top   = std::max(fingers[a].y1, fingers[b].y1);
        for (const auto& bridge : layout.bridges)
            if (bridge.side == N && bridge.to > c && bridge.from < next) top = std::max(top, bridge.y1);
        joint.bottom = top + dims_.poly_activ;
        joint.top    = joint.bottom + 2 * dims_.gate_half;
        layout.joints.push_back(joint);
        for (std::size_t d = c + 1; d < next; ++d) columns[d].joint = true;
    }

    layout.group.assign(devices.size(), -1);
    layout.group_net.clear();
    std::map<int, int> number;
    for (std::size_t i = 0; i < devices.size(); ++i) {
        int r = root(static_cast<int>(i));
        if (!number.count(r)) {
            number[r] = static_cast<int>(layout.group_net.size());
            layout.group_net.push_back(devices[i].mos->gate);
        }
        layout.group[i] = number[r];
    }

    // one pad a group: on a gate that runs through if it has one, else on its first half gate
    for (auto& column : columns) {
        column.pad[P] = column.pad[N] = -1;
        column.through = column.kind == Column::gate && through(column);
    }
    // a group with several gates that run through takes its pad on the first or the last, as chosen
    std::vector<bool> padded(layout.group_net.size(), false);
    std::vector<std::vector<std::size_t>> sites(layout.group_net.size());
    for (std::size_t c = 0; c < columns.size(); ++c)
        if (columns[c].through) sites[layout.group[fingers[columns[c].finger[P]].device]].push_back(c);
    int bit = 0;
    for (std::size_t g = 0; g < sites.size(); ++g) {
        if (sites[g].empty()) continue;
        std::size_t c = sites[g].front();
        if (sites[g].size() > 1 && ((site_choice >> bit++) & 1u)) c = sites[g].back();
        padded[g]          = true;
        columns[c].pad[P]  = columns[c].pad[N] = static_cast<int>(g);
    }
    layout.site_bits = bit;
    for (auto& column : columns) {
        if (column.kind != Column::gate || column.through) continue;
        for (int side : {P, N}) {
            int f = column.finger[side];
            if (f < 0 || fingers[f].index != 0) continue;
            int g = layout.group[fingers[f].device];
            if (padded[g]) continue;
            padded[g]        = true;
            column.pad[side] = g;
        }
    }
    for (std::size_t g = 0; g < padded.size(); ++g)
        if (!padded[g]) throw LayoutError(layout.group_net[g] + ": a gate group with no place for its contact");
}

// --------------------------------------------------------------------------
// Contact stacks
// --------------------------------------------------------------------------

// y range that holds the contacts of a diffusion column: the overlap of the two devices beside it when
// that holds a contact, else the taller device, else a contact pad of Activ at the row edge
std::pair<Coord, Coord> Builder::stack_range(const Layout& layout, std::size_t column, int side) const {
    const DiffSide& diff = layout.columns[column].diff[side];
    std::vector<std::pair<Coord, Coord>> beside;
    for (int f : {diff.left, diff.right})
        if (f >= 0) beside.emplace_back(layout.fingers[f].y0, layout.fingers[f].y1);
    if (beside.empty()) throw LayoutError("diffusion column without a device");
    std::pair<Coord, Coord> range = beside[0];
    if (beside.size() == 2) {
        Coord low = std::max(beside[0].first, beside[1].first), high = std::min(beside[0].second, beside[1].second);
        if (high - low >= dims_.contact_room)
            range = {low, high};
        else if (beside[1].second - beside[1].first > beside[0].second - beside[0].first)
            range = beside[1];
    }
    if (range.second - range.first < dims_.contact_room) {
        Coord edge = side == P ? std::numeric_limits<Coord>::min() : std::numeric_limits<Coord>::max();
        for (const auto& [low, high] : beside) edge = side == P ? std::max(edge, high) : std::min(edge, low);
        range = side == P ? std::pair{edge - dims_.contact_room, edge} : std::pair{edge, edge + dims_.contact_room};
    }
    if (diff.clear) {
        Coord high = dims_.p_clear - dims_.cap_metal + dims_.cont_in;
        Coord low  = dims_.n_clear + dims_.cap_metal - dims_.cont_in;
        if (side == P) range.second = std::min(range.second, high);
        else range.first = std::max(range.first, low);
        // too little left beside the bar: a contact pad of Activ just clear of it
        if (range.second - range.first < dims_.contact_room)
            range = side == P ? std::pair{high - dims_.contact_room, high} : std::pair{low, low + dims_.contact_room};
    }
    if (range.second - range.first < dims_.contact_room)
        throw LayoutError("diffusion column " + std::to_string(column) + " has no room for a contact");
    return range;
}

Rect Builder::stack(const Layout& layout, std::size_t column, int side) const {
    auto [low, high] = stack_range(layout, column, side);
    Coord x     = layout.columns[column].x;
    Coord room  = high - low - 2 * dims_.cont_in;
    Coord count = 1 + (room - dims_.cont) / (dims_.cont + dims_.cont_space);
    Coord span  = count * dims_.cont + (count - 1) * dims_.cont_space;
    Coord first = low + dims_.cont_in + (room - span) / 2;
    first       = first / dims_.grid * dims_.grid;
    return Rect(x - dims_.cont_half, first - dims_.cap_metal, x + dims_.cont_half, first + span + dims_.cap_metal);
}

// --------------------------------------------------------------------------
// Channel parts: the pieces of each net that one track carries
// --------------------------------------------------------------------------

bool Builder::build_parts(Layout& layout, const std::vector<NetSplit>& splits, unsigned pad_choice) const {
    auto& columns = layout.columns;
    layout.parts.clear();
    layout.jumpers.clear();
    for (auto& column : columns) column.jumper = column.strap = false;
    for (auto& column : columns)
        if (column.kind == Column::jump) column.jumper = true;

    std::map<std::string, std::vector<Terminal>> nets;
    std::vector<std::string> order;
    // a Metal2 net's diffusion is joined from above, and each of its pads is a part of its own
    std::vector<Part> lifted;
    auto add = [&](const std::string& net, Terminal terminal) {
        if (is_metal2(net)) {
            if (terminal.kind != Terminal::pad) return;
            Part part;
            part.net  = net;
            part.lift = true;
            part.terminals.push_back(terminal);
            lifted.push_back(part);
            return;
        }
        if (!nets.count(net)) order.push_back(net);
        nets[net].push_back(terminal);
    };
    for (std::size_t c = 0; c < columns.size(); ++c) {
        const Column& column = columns[c];
        if (column.kind == Column::diffusion) {
            for (int side : {P, N})
                if (column.diff[side].terminal)
                    add(column.diff[side].net, Terminal{side == P ? Terminal::p_diff : Terminal::n_diff, c, side});
        } else if (column.through) {
            if (column.pad[P] >= 0) add(layout.group_net[column.pad[P]], Terminal{Terminal::pad, c, P});
        } else {
            for (int side : {P, N})
                if (column.pad[side] >= 0) add(layout.group_net[column.pad[side]], Terminal{Terminal::pad, c, side});
        }
    }

    auto span = [&](const std::vector<Terminal>& terminals) {
        std::size_t low = SIZE_MAX, high = 0;
        for (const auto& t : terminals) {
            low  = std::min(low, t.column);
            high = std::max(high, t.column);
        }
        return std::pair{low, high};
    };

    unsigned choice_bit = 0;
    layout.choice_bits  = 0;
    for (const std::string& net : order) {
        std::vector<Terminal> terminals = nets[net];
        std::stable_sort(terminals.begin(), terminals.end(),
                         [](const Terminal& a, const Terminal& b) { return a.column < b.column; });

        // columns where the net stands in both rows
        std::vector<std::size_t> both;
        for (const auto& t : terminals)
            if (t.kind == Terminal::p_diff)
                for (const auto& u : terminals)
                    if (u.kind == Terminal::n_diff && u.column == t.column) both.push_back(t.column);

        // a net that both rows hold in one column needs a jumper there when another net passes over it
        bool crossed = false;
        for (std::size_t column : both)
            for (const auto& [other, others] : nets) {
                if (other == net) continue;
                auto [low, high] = span(others);
                if (low < column && column < high) crossed = true;
            }

        auto make = [&](const std::vector<Terminal>& list) {
            Part part;
            part.net       = net;
            part.terminals = list;
            return part;
        };

        if (!both.empty() && crossed) {
            std::vector<Terminal> upper, lower;
            for (const auto& t : terminals) {
                bool to_upper = t.kind == Terminal::p_diff;
                if (t.kind == Terminal::pad) to_upper = (pad_choice >> (choice_bit++ % 32)) & 1u;
                (to_upper ? upper : lower).push_back(t);
            }
            std::size_t at = both.front();
            upper.push_back(Terminal{Terminal::jumper, at, P});
            lower.push_back(Terminal{Terminal::jumper, at, N});
            columns[at].jumper = true;
            int first = static_cast<int>(layout.parts.size());
            layout.jumpers.push_back(Jumper{at, first, first + 1});
            layout.parts.push_back(make(upper));
            layout.parts.push_back(make(lower));
            layout.choice_bits = static_cast<int>(choice_bit);
            continue;
        }
        for (std::size_t column : both) columns[column].strap = true;

        // the splits that the cycle breaker chose for this net, left to right
        std::vector<const NetSplit*> mine;
        for (const auto& candidate : splits)
            if (candidate.net == net) mine.push_back(&candidate);
        std::sort(mine.begin(), mine.end(), [](const NetSplit* a, const NetSplit* b) { return a->after < b->after; });
        std::size_t from  = 0;
        int previous_part = -1;
        for (std::size_t k = 0; k <= mine.size(); ++k) {
            std::size_t to = k < mine.size() ? mine[k]->after + 1 : terminals.size();
            if (to <= from || to > terminals.size()) return false;
            std::vector<Terminal> piece(terminals.begin() + static_cast<long>(from), terminals.begin() + static_cast<long>(to));
            if (k > 0) piece.push_back(Terminal{Terminal::jumper, mine[k - 1]->column, N});
            if (k < mine.size()) {
                const Column& carrier = columns[mine[k]->column];
                if (carrier.kind == Column::gate || (carrier.kind == Column::diffusion && carrier.jumper)) return false;
                piece.push_back(Terminal{Terminal::jumper, mine[k]->column, P});
            }
            int index = static_cast<int>(layout.parts.size());
            layout.parts.push_back(make(piece));
            if (k > 0) layout.jumpers.push_back(Jumper{mine[k - 1]->column, previous_part, index});
            if (k < mine.size()) columns[mine[k]->column].jumper = true;
            previous_part = index;
            from          = to;
        }
    }

    layout.parts.insert(layout.parts.end(), lifted.begin(), lifted.end());

    // pins of the inputs
    for (const auto& input : spec_.inputs) {
        bool found = false;
        for (auto& part : layout.parts) {
            if (part.net != input || found) continue;
            bool has_pad = std::any_of(part.terminals.begin(), part.terminals.end(),
                                       [](const Terminal& t) { return t.kind == Terminal::pad; });
            if (has_pad) part.pin = found = true;
        }
        if (!found) throw LayoutError(spec_.cell + ": input " + input + " drives no gate");
    }
    return true;
}

// --------------------------------------------------------------------------
// Placement along x
// --------------------------------------------------------------------------

void Builder::place(Layout& layout) const {
    auto& columns = layout.columns;
    auto pad_of_other_net = [&](const Column& gate, const std::string& net) {
        for (int side : {P, N})
            if (gate.pad[side] >= 0 && layout.group_net[gate.pad[side]] != net) return true;
        return false;
    };

    // a pad with a Via1 landing reaches further along the track than a bare pad
    auto lift_extra = [&](const Column& gate) -> Coord {
        for (int side : {P, N})
            if (gate.pad[side] >= 0 && is_metal2(layout.group_net[gate.pad[side]]))
                return dims_.via_half + dims_.via_end - dims_.pad_metal;
        return 0;
    };

    auto between = [&](std::size_t a, std::size_t b) -> Coord {
        const Column& left  = columns[a];
        const Column& right = columns[b];
        if (left.kind == Column::diffusion && right.kind == Column::diffusion) return dims_.island;
        auto padded = [&](const Column& gate) { return gate.pad[P] >= 0 || gate.pad[N] >= 0; };
        // the gate's pads moved away from the other column by this much
        auto away = [&](const Column& gate, bool other_on_right) {
            return other_on_right ? std::max<Coord>(-gate.shift, 0) : std::max<Coord>(gate.shift, 0);
        };
        auto pad_room = [&](const Column& gate, bool other_on_right) {
            return padded(gate) ? std::max(dims_.jumper_line, dims_.jumper_gate - away(gate, other_on_right))
                                : dims_.jumper_line;
        };
        if (left.kind == Column::jump || right.kind == Column::jump) {
            const Column& other = left.kind == Column::jump ? right : left;
            if (other.kind != Column::gate) return dims_.jumper_diff;
            return pad_room(other, left.kind == Column::gate);
        }
        std::size_t d = left.kind == Column::diffusion ? a : b;
        const Column& diffusion = columns[d];
        const Column& gate      = left.kind == Column::gate ? left : right;
        Coord space = dims_.contacted;
        for (int side : {P, N}) {
            int f = gate.finger[side];
            if (f < 0 || diffusion.diff[side].net.empty() || diffusion.diff[side].bare) continue;
            auto [low, high] = stack_range(layout, d, side);
            const Finger& finger = layout.fingers[f];
            auto span = joined(layout, d, side);
            if (span.second > span.first) {
                low  = std::min(low, span.first);
                high = std::max(high, span.second);
            }
            if (low < finger.y0 || high > finger.y1) space = std::max(space, dims_.narrow);
        }
        bool diffusion_right = left.kind == Column::gate;
        if (diffusion.jumper) space = std::max(space, pad_room(gate, diffusion_right));
        if (diffusion.strap) {
            const std::string& net = diffusion.diff[P].net;
            if (pad_of_other_net(gate, net))
                space = std::max(space, (is_output(net) ? dims_.strap_pin_gate : dims_.strap_gate) + lift_extra(gate) -
                                            away(gate, diffusion_right));
        }
        return space;
    };

    // A pad beside a strap or a jumper moves off its gate, away from it, as far as the pad still covers the
    // gate, so that the column beside needs that much less room. The shift comes first, the spacing after.
    auto crowds = [&](std::size_t c) {
        const Column& column = columns[c];
        return column.kind == Column::jump || (column.kind == Column::diffusion && (column.strap || column.jumper));
    };
    for (std::size_t i = 0; i < columns.size(); ++i) {
        columns[i].shift = 0;
        if (columns[i].kind != Column::gate || (columns[i].pad[P] < 0 && columns[i].pad[N] < 0)) continue;
        bool left  = i > 0 && crowds(i - 1);
        bool right = i + 1 < columns.size() && crowds(i + 1);
        if (left != right) columns[i].shift = left ? dims_.pad_shift : -dims_.pad_shift;
    }

    columns[0].x = dims_.site;
    for (std::size_t i = 1; i < columns.size(); ++i) {
        auto extra   = layout.push.find(i);
        columns[i].x = columns[i - 1].x + between(i - 1, i) + (extra == layout.push.end() ? 0 : extra->second);
    }
    columns.back().x = round_up(columns.back().x, dims_.site);
    layout.width = round_up(columns.back().x + dims_.activ_end + rules_.nm("Act_b") / 2, dims_.site);

    // metal extents of the parts
    for (auto& part : layout.parts) {
        part.x0 = std::numeric_limits<Coord>::max();
        part.x1 = std::numeric_limits<Coord>::min();
        for (const auto& t : part.terminals) {
            Coord x    = columns[t.column].x + (t.kind == Terminal::pad ? columns[t.column].shift : 0);
            Coord half = t.kind == Terminal::pad || t.kind == Terminal::jumper ? dims_.pad_metal : stub_half(part.net);
            if (part.lift) half = std::max(half, dims_.via_half + dims_.via_end);
            part.x0    = std::min(part.x0, x - half);
            part.x1    = std::max(part.x1, x + half);
        }
    }

    // an input pin too short for the area rule grows toward the side that its place in pins_right names
    int pin = 0;
    for (auto& part : layout.parts) {
        if (!part.pin) continue;
        bool right = (layout.pins_right >> pin++) & 1u;
        Coord grow = round_up(std::max<Coord>(dims_.pin_length - (part.x1 - part.x0), 0), dims_.grid);
        (right ? part.x1 : part.x0) += right ? grow : -grow;
    }
}

// --------------------------------------------------------------------------
// Tracks: order from the terminals, then the left-edge packing
// --------------------------------------------------------------------------

bool Builder::assign_tracks(Layout& layout, std::vector<std::string>* cycle) const {
    auto& parts   = layout.parts;
    auto& columns = layout.columns;
    std::size_t count = parts.size();
    // above[i] holds (j, gap): part i sits at least gap tracks above part j
    std::vector<std::vector<std::pair<std::size_t, int>>> above(count);
    auto near = [&](const Part& part, Coord x, Coord half) {
        return part.x0 < x + half + dims_.metal_gap && part.x1 > x - half - dims_.metal_gap;
    };
    for (std::size_t i = 0; i < count; ++i)
        for (const auto& t : parts[i].terminals) {
            if (t.kind != Terminal::p_diff && t.kind != Terminal::n_diff) continue;
            Coord x    = columns[t.column].x;
            Coord half = stub_half(parts[i].net);
            for (std::size_t j = 0; j < count; ++j) {
                if (j == i || parts[j].net == parts[i].net || !near(parts[j], x, half)) continue;
                if (t.kind == Terminal::p_diff) above[i].push_back({j, 1});
                else above[j].push_back({i, 1});
            }
        }

    // a gate split between two nets: the PMOS half comes down to a pad two tracks over the NMOS half's
    auto pad_part = [&](std::size_t column, int side) -> int {
        for (std::size_t i = 0; i < count; ++i)
            for (const auto& t : parts[i].terminals)
                if (t.kind == Terminal::pad && t.column == column && t.side == side) return static_cast<int>(i);
        return -1;
    };
    for (std::size_t c = 0; c < columns.size(); ++c) {
        const Column& column = columns[c];
        if (column.kind != Column::gate || column.through || column.pad[P] < 0 || column.pad[N] < 0) continue;
        int upper = pad_part(c, P), lower = pad_part(c, N);
        if (upper >= 0 && lower >= 0) above[upper].push_back({static_cast<std::size_t>(lower), 2});
    }

    // layers of the order graph
    std::vector<int> least(count, 0), waiting(count, 0);
    std::vector<std::vector<std::pair<std::size_t, int>>> below(count);
    for (std::size_t i = 0; i < count; ++i)
        for (auto [j, gap] : above[i]) {
            below[j].push_back({i, gap});
            ++waiting[i];
        }
    std::vector<std::size_t> ready, done;
    for (std::size_t i = 0; i < count; ++i) {
        if (parts[i].pin) least[i] = layout.pin_floor;
        if (waiting[i] == 0) ready.push_back(i);
    }
    while (!ready.empty()) {
        std::size_t j = ready.back();
        ready.pop_back();
        done.push_back(j);
        for (auto [i, gap] : below[j]) {
            least[i] = std::max(least[i], least[j] + gap);
            if (parts[i].pin) least[i] = std::max(least[i], layout.pin_floor);
            if (--waiting[i] == 0) ready.push_back(i);
        }
    }
    if (done.size() != count) {
        layout.stuck = static_cast<int>(count - done.size());
        if (cycle)
            for (std::size_t i = 0; i < count; ++i)
                if (waiting[i] > 0) cycle->push_back(parts[i].net);
        return false;
    }
    layout.stuck = 0;

    // left-edge packing, bottom up
    std::vector<int> track(count, -1);
    std::size_t placed = 0;
    for (int t = 0; placed < count; ++t) {
        std::vector<std::size_t> candidates;
        for (std::size_t i = 0; i < count; ++i) {
            if (track[i] >= 0 || least[i] > t) continue;
            bool ok = true;
            for (auto [j, gap] : above[i]) ok = ok && track[j] >= 0 && track[j] + gap <= t;
            if (ok) candidates.push_back(i);
        }
        std::sort(candidates.begin(), candidates.end(),
                  [&](std::size_t a, std::size_t b) { return parts[a].x0 < parts[b].x0; });
        Coord right = std::numeric_limits<Coord>::min();
        for (std::size_t i : candidates) {
            if (right != std::numeric_limits<Coord>::min() && parts[i].x0 < right + dims_.metal_gap) continue;
            track[i] = t;
            right    = parts[i].x1;
            ++placed;
        }
        if (t > 64) return false;
    }
    for (std::size_t i = 0; i < count; ++i) parts[i].track = track[i];
    return true;
}

// --------------------------------------------------------------------------
// Track heights, from the NMOS row up
// --------------------------------------------------------------------------

// Activ as drawn: each finger, and contact pads of Activ where a device is too narrow for its contacts
std::vector<Shape> Builder::activ(const Layout& layout) const {
    const auto& columns = layout.columns;
    const auto& fingers = layout.fingers;
    std::vector<Shape> shapes;

    // toward a neighbour that shares the diffusion a finger runs to the neighbour's gate when the neighbour
    // covers its height, else it stops a poly-to-Activ space short of that gate
    for (const Finger& finger : fingers) {
        int side = layout.devices[finger.device].side;
        Coord edge[2];
        for (int dir : {0, 1}) {
            std::size_t d = dir == 0 ? finger.left : finger.right;
            const DiffSide& diff = columns[d].diff[side];
            int other = dir == 0 ? diff.left : diff.right;
            int sign  = dir == 0 ? -1 : 1;
            if (other < 0) {
                edge[dir] = columns[d].x + sign * dims_.activ_end;
                continue;
            }
            const Finger& next = fingers[other];
            bool covered = next.y0 <= finger.y0 && next.y1 >= finger.y1;
            Coord gate   = columns[next.column].x - sign * dims_.gate_half;
            edge[dir]    = covered ? gate : gate - sign * dims_.poly_activ;
        }
        shapes.push_back(Shape{side, Rect(edge[0], finger.y0, edge[1], finger.y1)});
    }
    each_stack(layout, [&](std::size_t i, int side, const DiffSide& diff) {
        auto [low, high] = stack_range(layout, i, side);
        bool inside = false;
        for (int f : {diff.left, diff.right})
            if (f >= 0 && fingers[f].y0 <= low && fingers[f].y1 >= high) inside = true;
        Coord x = columns[i].x;
        if (!inside) shapes.push_back(Shape{side, Rect(x - dims_.activ_end, low, x + dims_.activ_end, high)});
    });
    for (const auto& bridge : layout.bridges)
        shapes.push_back(Shape{bridge.side, Rect(columns[bridge.from].x, bridge.y0, columns[bridge.to].x, bridge.y1)});

    // two devices that share a diffusion but hardly overlap in height are joined by Activ in the column
    for (std::size_t i = 0; i < columns.size(); ++i)
        for (int side : {P, N}) {
            auto span = joined(layout, i, side);
            if (span.second > span.first)
                shapes.push_back(Shape{side, Rect(columns[i].x - dims_.activ_end, span.first, columns[i].x + dims_.activ_end,
                                                  span.second)});
        }
    return shapes;
}

// y range of the Activ that joins two fingers sharing a diffusion column whose heights overlap by less
// than the least Activ width; empty when they overlap enough
std::pair<Coord, Coord> Builder::joined(const Layout& layout, std::size_t column, int side) const {
    const Column& c = layout.columns[column];
    if (c.kind != Column::diffusion) return {0, 0};
    const DiffSide& diff = c.diff[side];
    if (diff.net.empty() || diff.left < 0 || diff.right < 0) return {0, 0};
    const Finger& a = layout.fingers[diff.left];
    const Finger& b = layout.fingers[diff.right];
    if (std::min(a.y1, b.y1) - std::max(a.y0, b.y0) >= dims_.activ_min) return {0, 0};
    return {std::min(a.y0, b.y0), std::max(a.y1, b.y1)};
}

// least height of a pad centred at x: its contact and poly clear the NMOS Activ, and other nets' joints
Coord Builder::pad_floor(const Layout& layout, const std::vector<Shape>& shapes, Coord x, const std::string& net) const {
    Coord reach = dims_.pad_reach;
    Coord least = std::numeric_limits<Coord>::min() / 2;
    for (const auto& shape : shapes)
        if (shape.side == N && shape.rect.x0 < x + reach && shape.rect.x1 > x - reach)
            least = std::max(least, shape.rect.y1 + reach);
    for (const auto& joint : layout.joints) {
        if (joint.net == net) continue;
        Coord x0 = layout.columns[joint.left].x - dims_.gate_half, x1 = layout.columns[joint.right].x + dims_.gate_half;
        if (x + dims_.pad_half + dims_.poly_gap > x0 && x - dims_.pad_half - dims_.poly_gap < x1)
            least = std::max(least, joint.top + dims_.poly_gap + dims_.pad_half);
    }
    return least;
}

void Builder::track_heights(Layout& layout) const {
    auto& parts   = layout.parts;
    auto& columns = layout.columns;
    int tracks = 0;
    for (const auto& part : parts) tracks = std::max(tracks, part.track + 1);
    layout.track_y.assign(tracks, 0);
    layout.track_pin.assign(tracks, false);
    layout.track_half.assign(tracks, dims_.metal_half);
    for (const auto& part : parts) {
        if (part.pin) layout.track_pin[part.track] = true;
        Coord& half = layout.track_half[part.track];
        if (part.pin) half = std::max(half, dims_.pin_half);
        if (part.lift) half = std::max(half, dims_.lift_half);
    }
    std::vector<Shape> shapes = activ(layout);

    auto near = [&](const Part& part, Coord x0, Coord x1) {
        return part.x0 < x1 + dims_.metal_gap && part.x1 > x0 - dims_.metal_gap;
    };

    // NMOS poly top in a gate column, for a PMOS pad of another group in that column
    auto poly_top = [&](std::size_t c) -> Coord {
        int f = columns[c].finger[N];
        if (f < 0) return std::numeric_limits<Coord>::min() / 2;
        Coord top = layout.fingers[f].y1 + dims_.end_cap;
        for (const auto& joint : layout.joints)
            if (joint.left == c || joint.right == c) top = std::max(top, joint.top);
        return top;
    };

    for (int t = 0; t < tracks; ++t) {
        Coord half = layout.track_half[t];
        Coord y    = dims_.n_bottom + dims_.contact_room + dims_.metal_gap + half;
        if (t > 0) {
            Coord below = layout.track_half[t - 1];
            y = std::max(y, layout.track_y[t - 1] + below + dims_.metal_gap + half);
        }
        for (const auto& part : parts) {
            if (part.track != t) continue;
            for (std::size_t c = 0; c < columns.size(); ++c) {
                const Column& column = columns[c];
                if (column.kind != Column::diffusion || column.diff[N].net.empty() || column.diff[N].bare ||
                    column.diff[N].net == part.net)
                    continue;
                if (!near(part, column.x - dims_.cont_half, column.x + dims_.cont_half)) continue;
                y = std::max(y, stack(layout, c, N).y1 + dims_.metal_gap + half);
            }
            for (const auto& terminal : part.terminals) {
                if (terminal.kind != Terminal::pad && terminal.kind != Terminal::jumper) continue;
                const Column& column = columns[terminal.column];
                Coord x = column.x + (terminal.kind == Terminal::pad ? column.shift : 0);
                y = std::max(y, pad_floor(layout, shapes, x, part.net));
                if (terminal.kind == Terminal::pad && !column.through && terminal.side == P && column.pad[N] < 0 &&
                    column.finger[N] >= 0)
                    y = std::max(y, poly_top(terminal.column) + dims_.poly_gap + dims_.pad_half);
            }
        }
        if (layout.track_pin[t]) y = round_up(y, dims_.track);
        layout.track_y[t] = y;
    }
}

// Pads of two nets on the same or neighbouring tracks keep a poly space in x as well: the right one's
// column moves over. Returns whether anything moved.
bool Builder::spread_pads(Layout& layout) const {
    struct Pad {
        std::size_t column;
        Coord x;
        int track;
        const std::string* net;
    };
    std::vector<Pad> pads;
    for (const auto& part : layout.parts)
        for (const auto& t : part.terminals)
            if (t.kind == Terminal::pad || t.kind == Terminal::jumper) {
                const Column& column = layout.columns[t.column];
                pads.push_back({t.column, column.x + (t.kind == Terminal::pad ? column.shift : 0), part.track, &part.net});
            }
    bool moved = false;
    for (const auto& a : pads)
        for (const auto& b : pads) {
            if (*a.net == *b.net || b.x <= a.x || std::abs(a.track - b.track) > 1) continue;
            Coord apart = b.x - a.x;
            if (apart >= dims_.jumper_gate) continue;
            Coord& extra = layout.push[b.column];
            extra += dims_.jumper_gate - apart;
            moved = true;
        }
    return moved;
}

// least PMOS bottom edge that each finger can take, from the tracks below it
std::map<int, Coord> Builder::p_room(const Layout& layout) const {
    const auto& columns = layout.columns;
    std::vector<Shape> shapes = activ(layout);
    Coord reach = dims_.pad_reach;
    std::map<int, Coord> bottom;
    for (std::size_t i = 0; i < layout.fingers.size(); ++i) {
        const Finger& finger = layout.fingers[i];
        if (layout.devices[finger.device].side != P) continue;
        const Rect& own = shapes[i].rect;
        // contact pads of Activ beside the finger reach lower than the finger itself
        Coord reach_down = finger.y0;
        for (std::size_t k = layout.fingers.size(); k < shapes.size(); ++k)
            if (shapes[k].side == P && shapes[k].rect.x0 < own.x1 && shapes[k].rect.x1 > own.x0)
                reach_down = std::min(reach_down, shapes[k].rect.y0);
        Coord least     = dims_.p_bottom_min;
        std::size_t g   = finger.column;
        int group       = layout.group[finger.device];
        for (const auto& part : layout.parts) {
            Coord y    = layout.track_y[part.track];
            Coord half = layout.track_half[part.track];
            for (std::size_t c : {finger.left, finger.right}) {
                const DiffSide& diff = columns[c].diff[P];
                if (diff.net.empty() || diff.bare || diff.net == part.net) continue;
                if (part.x0 < columns[c].x + dims_.cont_half + dims_.metal_gap &&
                    part.x1 > columns[c].x - dims_.cont_half - dims_.metal_gap)
                    least = std::max(least, y + half + dims_.metal_gap - dims_.stack_in);
            }
            for (const auto& terminal : part.terminals) {
                if (terminal.kind != Terminal::pad && terminal.kind != Terminal::jumper) continue;
                Coord x = columns[terminal.column].x + (terminal.kind == Terminal::pad ? columns[terminal.column].shift : 0);
                if (own.x0 < x + reach && own.x1 > x - reach) least = std::max(least, y + reach);
                if (terminal.kind == Terminal::pad && terminal.column == g) {
                    int pad_group = columns[g].pad[terminal.side];
                    if (pad_group != group) least = std::max(least, y + dims_.pad_half + dims_.poly_gap + dims_.end_cap);
                }
            }
        }
        bottom[static_cast<int>(i)] = least + (finger.y0 - reach_down);
    }
    return bottom;
}

// --------------------------------------------------------------------------
// One arrangement: columns, parts, places and tracks, with splits for cycles
// --------------------------------------------------------------------------

bool Builder::arrange(Layout& layout, const std::vector<NetSplit>& splits) const {
    build_columns(layout);

    // jump columns, from the right so that the indices of the others hold
    std::vector<NetSplit> resolved = splits;
    std::vector<std::size_t> inserts;
    for (const auto& split : splits)
        if (split.insert) inserts.push_back(split.column);
    std::sort(inserts.rbegin(), inserts.rend());
    for (const auto& split : splits)
        if (split.column >= layout.columns.size()) return false;
    for (std::size_t at : inserts) {
        Column jump;
        jump.kind = Column::jump;
        layout.columns.insert(layout.columns.begin() + static_cast<long>(at), jump);
    }
    for (auto& split : resolved) {
        std::size_t shift = 0;
        for (std::size_t at : inserts)
            if (split.insert ? at < split.column : at <= split.column) ++shift;
        split.column += shift;
    }
    if (!inserts.empty()) link(layout);
    auto moved = [&](std::size_t column) {
        std::size_t shift = 0;
        for (std::size_t at : inserts)
            if (at <= column) ++shift;
        return column + shift;
    };
    for (auto& over : layout.overs) {
        over.first = moved(over.first);
        over.last  = moved(over.last);
    }
    for (auto& bridge : layout.bridges) {
        bridge.from = moved(bridge.from);
        bridge.to   = moved(bridge.to);
    }

    // pads of a net that a jumper divides can go to either piece, and a group of several gates can take
    // its pad on either end: keep the choice with the fewest tracks, then the narrowest
    Layout chosen;
    bool found = false;
    int stuck  = std::numeric_limits<int>::max();
    for (unsigned site = 0, sites = 1; site < sites; ++site) {
        Layout grouped = layout;
        build_groups(grouped, site);
        sites = 1u << std::min(grouped.site_bits, 3);
        unsigned pin_ways = 1u << spec_.inputs.size();
        for (unsigned choice = 0, choices = 1; choice < choices * pin_ways * 3; ++choice) {
            Layout trial = grouped;
            if (!build_parts(trial, resolved, choice / (pin_ways * 3))) return false;
            choices          = 1u << std::min(trial.choice_bits, 4);
            trial.pins_right = choice % pin_ways;
            trial.pin_floor  = static_cast<int>(choice / pin_ways % 3);
            bool routed = false;
            for (int spread = 0; spread < 6; ++spread) {
                place(trial);
                routed = assign_tracks(trial, nullptr);
                if (!routed) break;
                track_heights(trial);
                if (!spread_pads(trial)) break;
                routed = false;
            }
            if (routed && !spec_.metal2.empty() && !metal2(trial).conflict.empty()) {
                routed      = false;
                trial.stuck = std::numeric_limits<int>::max() - 1;
            }
            if (!routed) {
                if (trial.stuck < stuck) {
                    stuck = trial.stuck;
                    if (!found) chosen = trial;
                }
                continue;
            }
            if (!found || better_route(trial, chosen)) {
                chosen = trial;
                found  = true;
            }
        }
    }
    if (!found) {
        layout         = chosen;
        layout.stuck   = stuck;
        layout.failure = "the nets cross in the channel";
        return false;
    }
    layout = chosen;
    return true;
}

// --------------------------------------------------------------------------
// One NMOS limit: fold, route, fold the PMOS devices into what the tracks leave
// --------------------------------------------------------------------------

bool Builder::attempt(Coord n_limit, Layout& out) const {
    Layout layout;
    for (const auto& slot : spec_.slots)
        for (int side : {P, N}) {
            const std::string& name = side == P ? slot.p : slot.n;
            if (name.empty()) continue;
            Device device;
            device.mos           = &schematic_.device(name);
            device.side          = side;
            device.supply_drain  = device.mos->drain == supply(side);
            device.supply_source = device.mos->source == supply(side);
            device.least         = device.mos->fingers * device.mos->copies;
            layout.devices.push_back(device);
        }

    for (int side : {P, N}) {
        std::vector<Device*> row;
        for (auto& device : layout.devices)
            if (device.side == side) row.push_back(&device);
        for (std::size_t i = 0; i < row.size(); ++i) row[i]->inside = i > 0 && i + 1 < row.size();
    }

    // PMOS devices between the gates that a poly line joins above the row sit lower
    for (const auto& net : spec_.over) {
        std::size_t first = SIZE_MAX, last = 0;
        for (std::size_t k = 0; k < spec_.slots.size(); ++k)
            if (!spec_.slots[k].p.empty() && schematic_.device(spec_.slots[k].p).gate == net) {
                first = std::min(first, k);
                last  = k;
            }
        if (first == SIZE_MAX) throw LayoutError(spec_.cell + ": no PMOS gate on " + net + " to join above the row");
        for (std::size_t k = first + 1; k < last; ++k)
            for (auto& device : layout.devices)
                if (device.side == P && device.mos->name == spec_.slots[k].p && device.mos->gate != net)
                    device.lowered = true;
    }

    for (auto& device : layout.devices) {
        Coord limit = device.side == N ? n_limit_of(device, n_limit) : dims_.p_bottom_min;
        if (!fold(device, limit)) {
            out.failure = device.mos->name + ": w=" + nm(device.mos->total()) + " does not fold into the " +
                          row_name(device.side) + " row below " + nm(limit);
            return false;
        }
    }

    layout.n_limit = n_limit;
    align(layout, n_limit);

    // limits that fold the NMOS row alike give the same arrangement
    std::vector<Coord> key = {odd_ ? 1 : 0};
    for (const auto& device : layout.devices)
        if (device.side == N) {
            key.insert(key.end(), device.widths.begin(), device.widths.end());
            key.push_back(-device.edge);
        }
    auto known = tried_.find(key);
    if (known != tried_.end()) {
        out = known->second.second;
        return known->second.first;
    }
    bool ok = false;
    try {
        ok = route_rows(layout, out);
    } catch (const LayoutError& error) {
        out.failure = error.what();
    }
    tried_[key] = {ok, out};
    return ok;
}

bool Builder::route_rows(Layout& layout, Layout& out) const {
    std::vector<NetSplit> splits;
    bool settled = false;
    for (int round = 0; round < 24; ++round) {
        Layout trial = layout;
        bool routed = arrange(trial, splits);
        if (!routed) {
            // break a cycle of the track order with one more jumper on a free diffusion column
            if (settled) return true;
            if (splits.size() >= 12) {
                out.failure = "no channel route: " + trial.failure;
                return false;
            }
            // the failed arrangement is left in trial: its track order names the nets of the cycle
            std::set<std::string> stuck_nets;
            std::vector<std::string> cycle;
            if (!trial.parts.empty() && !assign_tracks(trial, &cycle)) stuck_nets.insert(cycle.begin(), cycle.end());
            Layout probe = layout;
            build_columns(probe);
            build_groups(probe, 0);
            // the channel terminals as build_parts counts them: Metal2 terminals out of the channel left out
            std::map<std::string, std::vector<std::size_t>> at;
            auto mark = [&](const std::string& net, std::size_t c) {
                if (!is_metal2(net)) at[net].push_back(c);
            };
            for (std::size_t c = 0; c < probe.columns.size(); ++c) {
                const Column& column = probe.columns[c];
                if (column.kind == Column::diffusion) {
                    for (int side : {P, N})
                        if (column.diff[side].terminal) mark(column.diff[side].net, c);
                } else if (column.through) {
                    if (column.pad[P] >= 0) mark(probe.group_net[column.pad[P]], c);
                } else {
                    for (int side : {P, N})
                        if (column.pad[side] >= 0) mark(probe.group_net[column.pad[side]], c);
                }
            }
            std::vector<NetSplit> options;
            for (auto& [net, where] : at) {
                std::sort(where.begin(), where.end());
                if (!stuck_nets.empty() && !stuck_nets.count(net)) continue;
                for (std::size_t k = 0; k + 1 < where.size(); ++k) {
                    if (where[k] == where[k + 1]) continue;
                    if (std::any_of(splits.begin(), splits.end(),
                                    [&](const NetSplit& s) { return s.net == net && s.after == k; }))
                        continue;
                    for (std::size_t c = where[k] + 1; c < where[k + 1]; ++c) {
                        const Column& column = probe.columns[c];
                        bool free = column.kind == Column::diffusion && !column.joint && !column.diff[P].terminal &&
                                    !column.diff[N].terminal;
                        if (free) options.push_back(NetSplit{net, k, c, false});
                    }
                    // or a jump column inside a diffusion between the terminals
                    for (std::size_t c = where[k] + 1; c <= where[k + 1]; ++c) {
                        const Column& before = probe.columns[c - 1];
                        const Column& after  = probe.columns[c];
                        if (before.kind != after.kind && !before.joint && !after.joint) options.push_back(NetSplit{net, k, c, true});
                    }
                }
            }
            // PMOS room that a routed candidate leaves short, summed over the fingers
            auto shortfall = [&](const Layout& routed) {
                Coord sum = 0;
                for (const auto& [f, least] : p_room(routed)) sum += std::max<Coord>(least - routed.fingers[f].y0, 0);
                return sum;
            };
            Layout chosen;
            NetSplit pick{};
            bool any = false;
            Coord chosen_short = 0;
            for (const auto& option : options) {
                std::vector<NetSplit> more = splits;
                more.push_back(option);
                Layout candidate = layout;
                bool ok   = arrange(candidate, more);
                int stuck = ok ? 0 : candidate.stuck;
                int best  = any ? (chosen.failure.empty() ? 0 : chosen.stuck) : std::numeric_limits<int>::max();
                Coord short_of = ok ? shortfall(candidate) : 0;
                bool better = !any || stuck < best ||
                              (stuck == 0 && best == 0 &&
                               (short_of < chosen_short || (short_of == chosen_short && better_route(candidate, chosen))));
                if (better) {
                    chosen = candidate;
                    if (!ok && chosen.failure.empty()) chosen.failure = "cycle";
                    chosen_short = short_of;
                    pick         = option;
                    any          = true;
                }
            }
            if (!any) {
                out.failure = "no channel route: no free diffusion column can carry a jumper";
                return false;
            }
            splits.push_back(pick);
            continue;
        }

        // PMOS fingers into the room that the tracks leave
        std::map<int, Coord> bottom = p_room(trial);
        bool refold = false;
        for (std::size_t d = 0; d < trial.devices.size(); ++d) {
            Device& device = layout.devices[d];
            if (device.side != P) continue;
            Coord limit = dims_.p_bottom_min;
            bool short_of = false;
            for (int f : trial.devices[d].fingers) {
                limit = std::max(limit, bottom[f]);
                if (trial.fingers[f].y0 < bottom[f]) short_of = true;
            }
            if (!short_of) continue;
            std::vector<Coord> before = device.widths;
            Coord edge_before = device.edge;
            if (!fold(device, limit) || (device.widths == before && device.edge == edge_before)) {
                if (settled) return true;
                out         = trial;
                out.failure = device.mos->name + ": w=" + nm(device.mos->total()) + " leaves no room for the channel " +
                              "(PMOS fingers must stay above " + nm(limit) + ")";
                return false;
            }
            refold = true;
        }
        if (!refold) {
            // settled: keep it, then see whether a device folded in an earlier round now fits in fewer fingers
            if (!settled || trial.width < out.width) out = trial;
            settled = true;
            bool fewer = false;
            for (std::size_t d = 0; d < trial.devices.size(); ++d) {
                Device& device = layout.devices[d];
                if (device.side != P || device.widths.size() < 2) continue;
                Coord limit = dims_.p_bottom_min;
                for (int f : trial.devices[d].fingers) limit = std::max(limit, bottom[f]);
                Device fresh = device;
                if (fold(fresh, limit) && fresh.widths.size() < device.widths.size()) {
                    device = fresh;
                    fewer  = true;
                }
            }
            if (!fewer) return true;
        }
        // the fingers changed, so the columns did too: the cycles are broken afresh
        align(layout, layout.n_limit);
        splits.clear();
    }
    if (settled) return true;
    out.failure = "the fold of the PMOS row did not settle";
    return false;
}

// The refusal names the device that was most likely changed: the first one, widest against its row
// first, that lets the row fit once it is narrowed by a third. The message keeps the last reason seen.
std::string Builder::blame(const std::string& reason) const {
    std::vector<const Mos*> order;
    for (const auto& mos : schematic_.devices) order.push_back(&mos);
    auto ratio = [&](const Mos* mos) {
        Coord band = mos->pmos() ? dims_.p_top - dims_.p_bottom_min : dims_.n_top_max - dims_.n_bottom;
        return static_cast<double>(mos->total()) / static_cast<double>(band);
    };
    std::stable_sort(order.begin(), order.end(), [&](const Mos* a, const Mos* b) { return ratio(a) > ratio(b); });
    const Mos* culprit = order.front();
    for (const Mos* mos : order) {
        Subckt narrower = schematic_;
        for (auto& device : narrower.devices)
            if (device.name == mos->name)
                device.width = std::max(dims_.activ_min * device.fingers,
                                        device.width * 2 / 3 / (dims_.grid * device.fingers) * dims_.grid * device.fingers);
        Builder trial(rules_, narrower, spec_);
        bool fits = false;
        for (Coord limit : {dims_.n_top_max, (dims_.n_top_max + dims_.n_bottom) / 2 + dims_.contact_room / 2}) {
            Layout layout;
            trial.odd_ = true;
            if (trial.attempt(limit, layout)) fits = true;
        }
        if (fits) {
            culprit = mos;
            break;
        }
    }
    std::string why = reason.empty() ? "no arrangement routed" : reason;
    if (why.rfind(culprit->name + ":", 0) == 0) return why;
    return culprit->name + ": w=" + nm(culprit->total()) + " leaves no arrangement of the row that fits (" + why + ")";
}

Layout Builder::best(RowReport* report) {
    Layout chosen;
    bool any = false;
    std::string failure;
    Coord chosen_limit = 0;
    bool routed_any    = false;  // some limit got past folding
    for (int odd = 1; odd >= 0; --odd)
        for (Coord limit = dims_.n_top_max; limit >= dims_.n_bottom + dims_.contact_room; limit -= 20) {
            odd_ = odd;
            Layout layout;
            if (!attempt(limit, layout)) {
                // a limit where every device folded but the channel failed lets the NMOS devices fold one by one below
                if (layout.failure.find("does not fold") == std::string::npos) routed_any = true;
                if (failure.empty()) failure = layout.failure;
                continue;
            }
            int folds = 0;
            for (const auto& device : layout.devices) folds += static_cast<int>(device.widths.size());
            int chosen_folds = 0;
            for (const auto& device : chosen.devices) chosen_folds += static_cast<int>(device.widths.size());
            if (!any || layout.width < chosen.width || (layout.width == chosen.width && folds < chosen_folds)) {
                chosen       = layout;
                chosen_limit = limit;
                any          = true;
            }
        }
    // No common NMOS limit fits: fold NMOS devices one at a time, each step the one that leaves the lowest
    // channel, until the row fits or nothing more folds
    for (int step = 0; step < 6 && !any && routed_any; ++step) {
        odd_ = true;
        std::string pick;
        Coord pick_limit = 0, pick_top = std::numeric_limits<Coord>::max();
        Layout pick_layout;
        bool pick_fits = false;
        for (const auto& mos : schematic_.devices) {
            if (mos.pmos()) continue;
            Device probe;
            probe.mos   = &mos;
            probe.side  = N;
            probe.least = mos.fingers * mos.copies;
            probe.supply_drain  = mos.drain == supply(N);
            probe.supply_source = mos.source == supply(N);
            if (!fold(probe, n_limit_of(probe, dims_.n_top_max))) continue;
            Coord limit = probe.edge + probe.widths.front() - dims_.grid;
            if (!fold(probe, limit)) continue;
            auto saved = own_limit_;
            own_limit_[mos.name] = limit;
            Layout layout;
            bool fits = attempt(dims_.n_top_max, layout);
            Coord top = layout.track_y.empty() ? std::numeric_limits<Coord>::max() - 1 : layout.track_y.back();
            own_limit_ = saved;
            if ((fits && (!pick_fits || layout.width < pick_layout.width)) || (!pick_fits && !fits && top < pick_top)) {
                pick = mos.name;
                pick_limit  = limit;
                pick_top    = top;
                pick_layout = layout;
                pick_fits   = fits;
            }
        }
        if (pick.empty()) break;
        own_limit_[pick] = pick_limit;
        if (pick_fits) {
            chosen       = pick_layout;
            chosen_limit = dims_.n_top_max;
            any          = true;
        }
    }
    if (!any) throw LayoutError(blame(failure));
    if (report) {
        std::map<int, Coord> bottom = p_room(chosen);
        for (const auto& device : chosen.devices) {
            report->fingers[device.mos->name] = static_cast<int>(device.widths.size());
            if (device.side != P) continue;
            Coord least = dims_.p_bottom_min;
            for (int f : device.fingers) least = std::max(least, bottom[f]);
            Coord top = !device.lowered ? dims_.p_top : dims_.p_lower;
            report->room[device.mos->name] = top - least;
        }
        report->tracks  = static_cast<int>(chosen.track_y.size());
        report->jumpers = static_cast<int>(chosen.jumpers.size());
        report->n_limit = chosen_limit;
        report->width   = chosen.width;
    }
    return chosen;
}

// --------------------------------------------------------------------------
// Drawing
// --------------------------------------------------------------------------

// --------------------------------------------------------------------------
// Metal2 nets
// --------------------------------------------------------------------------

// Every diffusion and pad of a Metal2 net takes a Via1 on a Metal1 landing, at the end of its contact
// stack nearer the net's trunk, and a Metal2 line runs from the via to the trunk. Lines of one net that
// stand closer than the Metal2 space are filled between, so that no notch is left.
Builder::Metal2 Builder::metal2(const Layout& layout) const {
    const auto& columns = layout.columns;
    Coord land_y = dims_.via_half + dims_.via_side;
    Coord reach  = dims_.via_half + dims_.m2_end;
    Metal2 out;

    for (std::size_t k = 0; k < spec_.metal2.size(); ++k) {
        const std::string& net = spec_.metal2[k];
        int row     = k == 0 ? P : N;
        Coord trunk = dims_.m2_trunk[row];
        std::vector<Point> places;
        each_stack(layout, [&](std::size_t i, int side, const DiffSide& diff) {
            if (diff.net != net) return;
            Rect m = stack(layout, i, side);
            places.push_back({columns[i].x, row == P ? m.y1 - land_y : m.y0 + land_y});
        });
        for (const auto& part : layout.parts) {
            if (!part.lift || part.net != net) continue;
            const Terminal& t = part.terminals.front();
            places.push_back({columns[t.column].x + columns[t.column].shift, layout.track_y[part.track]});
        }
        if (places.size() < 2) {
            out.conflict = net + ": a Metal2 net needs two places to join";
            return out;
        }

        std::sort(places.begin(), places.end(), [](const Point& a, const Point& b) { return a.x < b.x; });
        std::vector<Rect> lines;
        for (const Point& at : places) {
            out.vias.push_back({at, net});
            lines.push_back(Rect(at.x - dims_.m2_half, std::min(at.y - reach, trunk - dims_.m2_half), at.x + dims_.m2_half,
                                 std::max(at.y + reach, trunk + dims_.m2_half)));
        }
        auto& own = out.shapes[net];
        own.insert(own.end(), lines.begin(), lines.end());
        own.push_back(Rect(places.front().x - dims_.m2_half, trunk - dims_.m2_half, places.back().x + dims_.m2_half,
                           trunk + dims_.m2_half));
        for (std::size_t i = 0; i + 1 < lines.size(); ++i) {
            const Rect& a = lines[i];
            const Rect& b = lines[i + 1];
            if (b.x0 - a.x1 <= 0 || b.x0 - a.x1 >= dims_.m2_gap) continue;
            own.push_back(Rect(a.x1, std::max(a.y0, b.y0), b.x0, std::min(a.y1, b.y1)));
        }
    }

    // Metal2 of two nets and vias of two places keep their spaces (rules Mn_b and V1_b)
    for (auto a = out.shapes.begin(); a != out.shapes.end(); ++a)
        for (auto b = std::next(a); b != out.shapes.end(); ++b)
            for (const Rect& ra : a->second)
                for (const Rect& rb : b->second)
                    if (distance(ra, rb) < dims_.m2_gap && out.conflict.empty())
                        out.conflict = a->first + ", " + b->first + ": Metal2 nearer than rule Mn_b at x " +
                                       nm(std::min(ra.x0, rb.x0));
    Coord via_gap = rules_.nm("V1_b");
    for (std::size_t i = 0; i < out.vias.size(); ++i)
        for (std::size_t j = i + 1; j < out.vias.size(); ++j) {
            const Point& a = out.vias[i].first;
            const Point& b = out.vias[j].first;
            if (a == b) continue;
            Rect ra(a.x - dims_.via_half, a.y - dims_.via_half, a.x + dims_.via_half, a.y + dims_.via_half);
            Rect rb(b.x - dims_.via_half, b.y - dims_.via_half, b.x + dims_.via_half, b.y + dims_.via_half);
            if (distance(ra, rb) < via_gap && out.conflict.empty())
                out.conflict = out.vias[i].second + ": Via1 nearer than rule V1_b at x " + nm(a.x);
        }
    return out;
}

// Every diffusion and pad of a Metal2 net takes a Via1 on a Metal1 landing, at the end of its contact
// stack nearer the net's trunk, and a Metal2 line runs from the via to the trunk. Lines of one net that
// stand closer than the Metal2 space are filled between, so that no notch is left.
void Builder::draw_metal2(Cell& c, const Layout& layout) const {
    Metal2 wiring = metal2(layout);
    if (!wiring.conflict.empty()) throw LayoutError(wiring.conflict);
    Coord land_x = dims_.via_half + dims_.via_end, land_y = dims_.via_half + dims_.via_side;
    for (const auto& [at, net] : wiring.vias) {
        c.add(layers_.metal1, Rect(at.x - land_x, at.y - land_y, at.x + land_x, at.y + land_y));
        c.add(layers_.via1, Rect(at.x - dims_.via_half, at.y - dims_.via_half, at.x + dims_.via_half, at.y + dims_.via_half));
    }
    for (const auto& [net, rects] : wiring.shapes)
        for (const Rect& rect : rects) c.add(layers_.metal2, rect);
}

CellView Builder::draw(const Layout& layout) const {
    auto cell = std::make_unique<Cell>(spec_.cell);
    Cell& c   = *cell;
    const auto& columns = layout.columns;
    const auto& fingers = layout.fingers;
    draw_frame(c, rules_, layout.width);

    auto poly  = [&](Coord x0, Coord y0, Coord x1, Coord y1) { c.add(layers_.gatpoly, Rect(x0, y0, x1, y1)); };
    auto metal = [&](const Rect& rect) { c.add(layers_.metal1, rect); };
    auto gate_line = [&](Coord x, Coord y0, Coord y1) {
        poly(x - dims_.gate_half, std::min(y0, y1), x + dims_.gate_half, std::max(y0, y1));
    };

    // Activ of every finger and contact pads of Activ, then the gates with their end caps, run to the bar
    // that joins the fingers of a folded device
    for (const auto& shape : activ(layout)) c.add(layers_.activ, shape.rect);
    for (std::size_t i = 0; i < fingers.size(); ++i) {
        const Finger& finger = fingers[i];
        const Device& device = layout.devices[finger.device];
        Coord x = columns[finger.column].x;
        // gate with its end caps, and to the bar that joins the fingers
        bool many  = device.widths.size() > 1;
        Coord low  = finger.y0 - dims_.end_cap;
        Coord high = finger.y1 + dims_.end_cap;
        if (many && device.side == P) high = device.edge + dims_.poly_activ + 2 * dims_.gate_half;
        if (many && device.side == N) low = device.edge - dims_.poly_activ - 2 * dims_.gate_half;
        gate_line(x, low, high);
    }
    // fingers that a poly line above the PMOS row joins need no bar of their own, which would leave a notch
    auto over_joined = [&](const Device& device) {
        if (device.side != P) return false;
        for (const auto& over : layout.overs)
            if (over.net == device.mos->gate && fingers[device.fingers.front()].column >= over.first &&
                fingers[device.fingers.back()].column <= over.last)
                return true;
        return false;
    };
    for (const auto& device : layout.devices) {
        if (device.widths.size() < 2 || over_joined(device)) continue;
        Coord x0 = columns[fingers[device.fingers.front()].column].x - dims_.gate_half;
        Coord x1 = columns[fingers[device.fingers.back()].column].x + dims_.gate_half;
        if (device.side == P) poly(x0, device.edge + dims_.poly_activ, x1, device.edge + dims_.poly_activ + 2 * dims_.gate_half);
        else poly(x0, device.edge - dims_.poly_activ - 2 * dims_.gate_half, x1, device.edge - dims_.poly_activ);
    }

    // contact stacks, contact pads of Activ, rail straps and margin bars
    std::map<std::pair<int, int>, std::pair<Coord, Coord>> bars;  // (device, side) to the bar's x range
    each_stack(layout, [&](std::size_t i, int side, const DiffSide& diff) {
        Rect m = stack(layout, i, side);
        for (Coord y = m.y0 + dims_.cap_metal; y + dims_.cont <= m.y1 - dims_.cap_metal; y += dims_.cont + dims_.cont_space)
            c.add(layers_.cont, Rect(m.x0, y, m.x1, y + dims_.cont));
        metal(m);
        if (diff.strap) metal(side == P ? Rect(m.x0, m.y0, m.x1, dims_.height) : Rect(m.x0, 0, m.x1, m.y1));
        if (diff.bar) {
            metal(side == P ? Rect(m.x0, m.y0, m.x1, dims_.p_bar_top) : Rect(m.x0, dims_.n_bar_bottom, m.x1, m.y1));
            int owner = -1;
            for (int f : {diff.left, diff.right})
                if (f >= 0 && layout.devices[fingers[f].device].bar) owner = fingers[f].device;
            auto& range  = bars.try_emplace(std::pair{owner, side}, std::pair{m.x0, m.x1}).first->second;
            range.first  = std::min(range.first, m.x0);
            range.second = std::max(range.second, m.x1);
        }
    });
    for (const auto& [key, range] : bars) {
        if (key.second == P) metal(Rect(range.first, dims_.p_bar_bottom, range.second, dims_.p_bar_top));
        else metal(Rect(range.first, dims_.n_bar_bottom, range.second, dims_.n_bar_top));
    }

    // gates in the channel: through, down or up to their pad, joints
    auto pad_y = [&](std::size_t column, int side) -> Coord {
        for (const auto& part : layout.parts)
            for (const auto& t : part.terminals)
                if (t.kind == Terminal::pad && t.column == column && t.side == side) return layout.track_y[part.track];
        throw LayoutError("no track for the pad in column " + std::to_string(column));
    };
    for (std::size_t i = 0; i < columns.size(); ++i) {
        const Column& column = columns[i];
        if (column.kind != Column::gate) continue;
        int fp = column.finger[P], fn = column.finger[N];
        if (column.through) {
            gate_line(column.x, fingers[fn].y1, fingers[fp].y0);
            if (column.pad[P] >= 0) poly_contact(c, rules_, {column.x + column.shift, pad_y(i, P)});
            continue;
        }
        if (column.pad[P] >= 0) {
            Coord y = pad_y(i, P);
            gate_line(column.x, y, fingers[fp].y0);
            poly_contact(c, rules_, {column.x + column.shift, y});
        }
        if (column.pad[N] >= 0) {
            Coord y = pad_y(i, N);
            gate_line(column.x, fingers[fn].y1, y);
            poly_contact(c, rules_, {column.x + column.shift, y});
        }
    }
    for (const auto& over : layout.overs) {
        poly(columns[over.first].x - dims_.gate_half, dims_.over, columns[over.last].x + dims_.gate_half,
             dims_.over + 2 * dims_.gate_half);
        for (std::size_t g = over.first; g <= over.last; ++g) {
            int f = columns[g].kind == Column::gate ? columns[g].finger[P] : -1;
            if (f >= 0 && layout.devices[fingers[f].device].mos->gate == over.net)
                gate_line(columns[g].x, fingers[f].y1, dims_.over + 2 * dims_.gate_half);
        }
    }
    for (const auto& joint : layout.joints) {
        poly(columns[joint.left].x - dims_.gate_half, joint.bottom, columns[joint.right].x + dims_.gate_half, joint.top);
        for (std::size_t g : {joint.left, joint.right}) gate_line(columns[g].x, fingers[columns[g].finger[N]].y1, joint.top);
    }

    // tracks, stubs and jumpers
    for (const auto& part : layout.parts) {
        Coord y    = layout.track_y[part.track];
        Coord half = layout.track_half[part.track];
        Rect track(part.x0, y - dims_.metal_half, part.x1, y + dims_.metal_half);
        if (part.pin) track = Rect(part.x0, y - dims_.pin_half, part.x1, y + dims_.pin_half);
        if (part.lift) track = Rect(part.x0, y - dims_.lift_half, part.x1, y + dims_.lift_half);
        metal(track);
        for (const auto& t : part.terminals) {
            Coord x = columns[t.column].x;
            Coord w = stub_half(part.net);
            if (t.kind == Terminal::p_diff) {
                Rect s = stack(layout, t.column, P);
                Rect stub(x - w, y - half, x + w, s.y1);
                metal(stub);
                if (is_output(part.net)) c.add(layers_.metal1_pin, stub);
            } else if (t.kind == Terminal::n_diff) {
                Rect s = stack(layout, t.column, N);
                Rect stub(x - w, s.y0, x + w, y + half);
                metal(stub);
                if (is_output(part.net)) c.add(layers_.metal1_pin, stub);
            }
        }
        if (part.pin) {
            c.add(layers_.metal1_pin, track);
            c.add(layers_.metal1_text, Label{{(track.x0 + track.x1) / 2, y}, part.net});
        }
    }
    for (const auto& jumper : layout.jumpers) {
        Coord x  = columns[jumper.column].x;
        Coord ya = layout.track_y[layout.parts[jumper.upper].track];
        Coord yb = layout.track_y[layout.parts[jumper.lower].track];
        poly_contact(c, rules_, {x, ya});
        poly_contact(c, rules_, {x, yb});
        gate_line(x, ya, yb);
    }

    draw_metal2(c, layout);

    // output labels on the middle of their first stub
    for (const auto& output : spec_.outputs) {
        bool labelled = false;
        for (const auto& part : layout.parts) {
            if (part.net != output || labelled) continue;
            for (const auto& t : part.terminals)
                if (!labelled && (t.kind == Terminal::p_diff || t.kind == Terminal::n_diff)) {
                    Coord y = layout.track_y[part.track];
                    c.add(layers_.metal1_text, Label{{columns[t.column].x, y}, output});
                    labelled = true;
                }
        }
        if (!labelled) throw LayoutError(spec_.cell + ": output " + output + " reaches no diffusion");
    }

    CellView view;
    view.cell   = std::move(cell);
    view.width  = layout.width;
    view.height = dims_.height;
    for (const auto& port : schematic_.ports) {
        if (port == "VDD") view.pins.push_back({port, "INOUT", "POWER"});
        else if (port == "VSS") view.pins.push_back({port, "INOUT", "GROUND"});
        else if (is_output(port)) view.pins.push_back({port, "OUTPUT", "SIGNAL"});
        else view.pins.push_back({port, "INPUT", "SIGNAL"});
    }
    return view;
}

}  // namespace

// --------------------------------------------------------------------------
// Rows side by side
// --------------------------------------------------------------------------

CellView join_rows(const RuleTable& rules, const std::string& name, const std::vector<JoinedRow>& rows,
                   const std::vector<std::string>& joins, const std::vector<PinInfo>& ports) {
    Dims dims(rules);
    Layers layers(rules);
    auto cell = std::make_unique<Cell>(name);
    Coord land_long = dims.via_half + dims.via_end, land_short = dims.via_half + dims.via_side;
    Coord reach     = dims.via_half + dims.m2_end;

    auto is_port = [&](const std::string& net) {
        return std::any_of(ports.begin(), ports.end(), [&](const PinInfo& pin) { return pin.name == net; });
    };
    auto contains = [](const Polygon& polygon, Point at) {
        Rect box = polygon.bbox();
        return at.x >= box.x0 && at.x <= box.x1 && at.y >= box.y0 && at.y <= box.y1;
    };

    // labels of every row, and Metal2 by the trunk it hangs from
    std::map<std::string, std::vector<Point>> labels;
    std::map<std::string, std::vector<Rect>> wiring;
    std::set<std::string> labelled;
    Coord offset = 0;
    for (const auto& row : rows) {
        Cell frame("frame");
        draw_frame(frame, rules, row.view.width);
        std::set<std::pair<Layer, std::vector<std::pair<Coord, Coord>>>> skip;
        auto key = [](const Polygon& polygon) {
            std::vector<std::pair<Coord, Coord>> points;
            for (const Point& point : canonical(polygon).points) points.emplace_back(point.x, point.y);
            return points;
        };
        for (const auto& [layer, shapes] : frame.shapes())
            for (const Polygon& polygon : shapes.polygons) skip.insert({layer, key(polygon)});

        std::vector<Point> dropped;
        for (const auto& [layer, shapes] : row.view.cell->shapes())
            for (const Label& label : shapes.labels) {
                Point at{label.position.x + offset, label.position.y};
                if (label.text != "VDD" && label.text != "VSS") labels[label.text].push_back(at);
                bool keep = is_port(label.text) && label.text != "VDD" && label.text != "VSS" &&
                            labelled.insert(label.text).second;
                if (keep) cell->add(layer, Label{at, label.text});
                else if (label.text != "VDD" && label.text != "VSS") dropped.push_back(label.position);
            }
        for (const auto& [layer, shapes] : row.view.cell->shapes())
            for (const Polygon& polygon : shapes.polygons) {
                if (skip.count({layer, key(polygon)})) continue;
                if (layer == layers.metal1_pin &&
                    std::any_of(dropped.begin(), dropped.end(), [&](Point at) { return contains(polygon, at); }))
                    continue;
                Polygon moved = polygon;
                for (Point& point : moved.points) point.x += offset;
                cell->add(layer, moved);
                if (!(layer == layers.metal2)) continue;
                Rect box = moved.bbox();
                for (std::size_t k = 0; k < row.metal2.size(); ++k) {
                    Coord trunk = dims.m2_trunk[k == 0 ? 0 : 1];
                    if (box.y0 <= trunk + dims.m2_half && box.y1 >= trunk - dims.m2_half) wiring[row.metal2[k]].push_back(box);
                }
            }
        offset += row.view.width;
    }
    draw_frame(*cell, rules, offset);


    // the joins, trunks first, so that a join from label to label can keep clear of them
    std::vector<std::pair<Point, std::string>> vias;
    std::map<std::string, std::vector<Rect>> added;
    for (const auto& net : joins) {
        int trunk_row = -1;
        std::size_t level = 0;
        for (std::size_t r = 0; r < rows.size(); ++r)
            for (std::size_t k = 0; k < rows[r].metal2.size(); ++k)
                if (rows[r].metal2[k] == net) {
                    trunk_row = static_cast<int>(r);
                    level     = k;
                }
        const auto& found = labels[net];
        if (trunk_row >= 0) {
            Coord trunk = dims.m2_trunk[level == 0 ? 0 : 1];
            Coord low = std::numeric_limits<Coord>::max(), high = std::numeric_limits<Coord>::min();
            for (const Rect& box : wiring[net])
                if (box.y0 == trunk - dims.m2_half && box.y1 == trunk + dims.m2_half) {
                    low  = std::min(low, box.x0);
                    high = std::max(high, box.x1);
                }
            if (found.empty() || low > high) throw LayoutError(name + ": " + net + " has no trunk or no label to join");
            for (const Point& at : found) {
                vias.push_back({at, net});
                cell->add(layers.metal1, Rect(at.x - land_short, at.y - land_long, at.x + land_short, at.y + land_long));
                added[net].push_back(Rect(at.x - dims.m2_half, std::min(at.y - reach, trunk - dims.m2_half),
                                          at.x + dims.m2_half, std::max(at.y + reach, trunk + dims.m2_half)));
                added[net].push_back(Rect(std::min(at.x - dims.m2_half, low), trunk - dims.m2_half,
                                          std::max(at.x + dims.m2_half, high), trunk + dims.m2_half));
            }
            continue;
        }
        if (found.size() != 2) throw LayoutError(name + ": " + net + " is labelled " + std::to_string(found.size()) +
                                                 " times, a join needs two labels");
        for (const Point& at : found) {
            vias.push_back({at, net});
            cell->add(layers.metal1, Rect(at.x - land_long, at.y - land_short, at.x + land_long, at.y + land_short));
        }
        // up or down from each label to a common height on the routing grid, and across: the lowest height
        // that keeps clear of the other nets' Metal2
        Point a = found[0], b = found[1];
        std::vector<Rect> path;
        bool clear = false;
        for (Coord y = dims.track; y < dims.height && !clear; y += dims.track) {
            path = {Rect(a.x - dims.m2_half, std::min(a.y - reach, y - dims.m2_half), a.x + dims.m2_half,
                         std::max(a.y + reach, y + dims.m2_half)),
                    Rect(std::min(a.x, b.x) - dims.m2_half, y - dims.m2_half, std::max(a.x, b.x) + dims.m2_half, y + dims.m2_half),
                    Rect(b.x - dims.m2_half, std::min(b.y - reach, y - dims.m2_half), b.x + dims.m2_half,
                         std::max(b.y + reach, y + dims.m2_half))};
            clear = true;
            for (const Rect& mine : path)
                for (const auto* group : {&wiring, &added})
                    for (const auto& [other, theirs] : *group)
                        for (const Rect& rect : theirs)
                            if (other != net && distance(mine, rect) < dims.m2_gap) clear = false;
        }
        added[net].insert(added[net].end(), path.begin(), path.end());
    }
    for (const auto& [net, rects] : added)
        for (const Rect& rect : rects) cell->add(layers.metal2, rect);
    for (const auto& [at, net] : vias)
        cell->add(layers.via1, Rect(at.x - dims.via_half, at.y - dims.via_half, at.x + dims.via_half, at.y + dims.via_half));

    // the joins keep the Metal2 space to the other nets' wiring, and the Via1 space
    for (const auto& [net, rects] : added)
        for (const Rect& mine : rects)
            for (const auto* group : {&wiring, &added})
                for (const auto& [other, theirs] : *group)
                    for (const Rect& rect : theirs)
                        if (other != net && distance(mine, rect) < dims.m2_gap)
                            throw LayoutError(name + ": " + net + " and " + other + ": Metal2 nearer than rule Mn_b at x " +
                                              nm(mine.x0) + " to " + nm(mine.x1) + ", y " + nm(mine.y0) + " to " + nm(mine.y1));
    Coord via_gap = rules.nm("V1_b");
    for (std::size_t i = 0; i < vias.size(); ++i)
        for (std::size_t j = i + 1; j < vias.size(); ++j) {
            Point a = vias[i].first, b = vias[j].first;
            Rect ra(a.x - dims.via_half, a.y - dims.via_half, a.x + dims.via_half, a.y + dims.via_half);
            Rect rb(b.x - dims.via_half, b.y - dims.via_half, b.x + dims.via_half, b.y + dims.via_half);
            if (distance(ra, rb) < via_gap) throw LayoutError(name + ": " + vias[i].second + ": Via1 nearer than rule V1_b");
        }

    CellView view;
    view.cell   = std::move(cell);
    view.width  = offset;
    view.height = dims.height;
    view.pins   = ports;
    return view;
}

CellView build_row(const RuleTable& rules, const Subckt& schematic, const RowSpec& spec, RowReport* report) {
    Builder builder(rules, schematic, spec);
    Layout layout = builder.best(report);
    return builder.draw(layout);
}

}  // namespace sumcell
