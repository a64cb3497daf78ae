// ==========================================================================
// test_engine.cpp  order search, grid router and grid engine
// ==========================================================================
#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "check.hpp"
#include "engine.hpp"
#include "gds.hpp"
#include "place.hpp"
#include "route.hpp"
#include "rules.hpp"

using namespace sumcell;

namespace {

const char* NAND3 = R"(* three-input NAND
.SUBCKT nand3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPA Y A VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MPB Y B VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MPC Y C VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MNA Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
)";

const char* INVERTER = R"(* inverter
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP Y A VDD VDD sg13_lv_pmos m=1 w=1120.00n l=130.00n ng=1
MN Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
)";

const RuleTable& table() {
    static const RuleTable rules = RuleTable::load("rules/sg13g2_rules.tsv");
    return rules;
}

std::string with_device(const std::string& name, const std::string& model, const std::string& size) {
    return ".SUBCKT one D G S VDD VSS\n*.PININFO G:I D:O S:O VDD:B VSS:B\n" + name + " D G S " +
           (model == "sg13_lv_pmos" ? "VDD" : "VSS") + " " + model + " " + size + "\n.ENDS\n";
}

std::vector<Finger> fold(const std::string& text, Coord band = 1000) {
    return fold_devices(parse_cdl(text, "test.cdl"), band, band, table().nm("Act_a"), table().nm("grid"));
}

std::vector<int> sequence_of(const Order& order) {
    std::vector<int> out;
    for (const Column& column : order.columns)
        for (int row : {PMOS, NMOS}) {
            out.push_back(column.finger[row]);
            out.push_back(column.flip[row]);
        }
    return out;
}

std::string gds_of(const CellView& view, const std::string& name) {
    std::ostringstream out;
    write_gds(out, name, *view.cell);
    return out.str();
}

}  // namespace

// --------------------------------------------------------------------------
// Folding
// --------------------------------------------------------------------------

TEST(fold_keeps_one_finger_up_to_the_band_and_two_just_past_it) {
    CHECK_EQUAL(fold(with_device("M1", "sg13_lv_pmos", "m=1 w=1000.00n l=130.00n ng=1")).size(), std::size_t(1));
    std::vector<Finger> past = fold(with_device("M1", "sg13_lv_pmos", "m=1 w=1005.00n l=130.00n ng=1"));
    CHECK_EQUAL(past.size(), std::size_t(2));
    CHECK_EQUAL(past[0].width + past[1].width, Coord(1005));
}

TEST(fold_takes_three_fingers_and_an_ng_that_does_not_divide_the_width) {
    std::vector<Finger> three = fold(with_device("M1", "sg13_lv_nmos", "m=1 w=2900.00n l=130.00n ng=1"));
    CHECK_EQUAL(three.size(), std::size_t(3));
    std::vector<Finger> uneven = fold(with_device("M1", "sg13_lv_nmos", "m=1 w=1000.00n l=130.00n ng=3"));
    CHECK_EQUAL(uneven.size(), std::size_t(3));
    CHECK_EQUAL(uneven[0].width, Coord(335));
    CHECK_EQUAL(uneven[2].width, Coord(330));
    std::vector<Finger> copies = fold(with_device("M1", "sg13_lv_nmos", "m=2 w=400.00n l=130.00n ng=1"));
    CHECK_EQUAL(copies.size(), std::size_t(2));
}

TEST(fold_draws_the_least_width_and_refuses_a_finger_under_it) {
    std::vector<Finger> least = fold(with_device("MT6", "sg13_lv_nmos", "m=1 w=150.00n l=130.00n ng=1"));
    CHECK_EQUAL(least.size(), std::size_t(1));
    CHECK_EQUAL(least[0].width, Coord(150));
    CHECK_THROWS(LayoutError, fold(with_device("MT6", "sg13_lv_nmos", "m=1 w=290.00n l=130.00n ng=2")), "MT6");
    CHECK_THROWS(LayoutError, fold(with_device("MT6", "sg13_lv_nmos", "m=1 w=290.00n l=130.00n ng=2")), "Act_a");
}

// --------------------------------------------------------------------------
// Order search
// --------------------------------------------------------------------------

TEST(search_finds_a_nand3_order_without_a_break) {
    SearchResult result = search_orders(fold(NAND3, 1240), SearchLimits{});
    CHECK(result.complete);
    CHECK(!result.orders.empty());
    CHECK_EQUAL(result.orders.front().breaks, 0);
    CHECK_EQUAL(result.orders.front().columns.size(), std::size_t(3));
    for (std::size_t k = 1; k < result.orders.front().columns.size(); ++k)
        for (int row : {PMOS, NMOS})
            CHECK(joins(fold(NAND3, 1240), result.orders.front().columns[k - 1], result.orders.front().columns[k], row));
}

// the inverters are interchangeable, so several orders rank equal; the same one must come first every run
TEST(search_picks_equal_orders_the_same_way_every_run) {
    std::string two = ".SUBCKT two Y Z A B VDD VSS\n*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B\n"
                      "MP1 Y A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1\n"
                      "MN1 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1\n"
                      "MP2 Z B VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1\n"
                      "MN2 Z B VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1\n.ENDS\n";
    SearchResult first  = search_orders(fold(two), SearchLimits{});
    SearchResult second = search_orders(fold(two), SearchLimits{});
    CHECK(first.complete);
    CHECK_EQUAL(first.orders.front().breaks, 0);
    CHECK(first.orders.size() == second.orders.size());
    for (std::size_t k = 0; k < std::min(first.orders.size(), second.orders.size()); ++k)
        CHECK(sequence_of(first.orders[k]) == sequence_of(second.orders[k]));
}

TEST(search_stops_at_its_count) {
    SearchLimits limits;
    limits.visits = 1;
    CHECK_THROWS(LayoutError, search_orders(fold(NAND3, 1240), limits), "count");
}

// --------------------------------------------------------------------------
// Router
// --------------------------------------------------------------------------

namespace {

// Metal1 nodes 0, 1, 2 in a row at x 0, 1000, 2000 joined by edges 3 and 4; Metal2 nodes 5 and 6 over 0 and
// 2, joined by edge 7; Via1 8 and 9 at 0 and 2
std::vector<Resource> strip(bool middle_barred) {
    std::vector<Resource> res(10);
    auto node = [&](int id, int layer, Coord x) {
        res[id].node = true;
        res[id].x    = x;
        res[id].shapes.push_back({layer, Rect(x - 100, -100, x + 100, 100)});
    };
    auto edge = [&](int id, int a, int b, int layer, double cost) {
        res[id].a    = a;
        res[id].b    = b;
        res[id].cost = cost;
        res[id].x    = (res[a].x + res[b].x) / 2;
        if (layer >= 0) res[id].shapes.push_back({layer, Rect(res[a].x, -100, res[b].x, 100)});
    };
    node(0, R_METAL1, 0);
    node(1, R_METAL1, 1000);
    node(2, R_METAL1, 2000);
    node(5, R_METAL2, 0);
    node(6, R_METAL2, 2000);
    edge(3, 0, 1, R_METAL1, 1);
    edge(4, 1, 2, R_METAL1, 1);
    edge(7, 5, 6, R_METAL2, 4);
    edge(8, 0, 5, -1, 4);
    edge(9, 2, 6, -1, 4);
    res[1].barred = middle_barred;
    return res;
}

Spacing spacing() {
    Spacing s;
    s.between[R_METAL1][R_METAL1] = 180;
    s.between[R_METAL2][R_METAL2] = 210;
    return s;
}

// a Metal1 node 200 nm square at (x, y) that stands on itself, and an edge between two nodes
void metal1_node(std::vector<Resource>& res, int id, Coord x, Coord y) {
    res[id].node = true;
    res[id].x    = x;
    res[id].shapes.push_back({R_METAL1, Rect(x - 100, y - 100, x + 100, y + 100)});
    res[id].anchor[R_METAL1] = id;
}

void metal1_edge(std::vector<Resource>& res, int id, int a, int b, Rect rect, double cost = 1) {
    res[id].a    = a;
    res[id].b    = b;
    res[id].cost = cost;
    res[id].shapes.push_back({R_METAL1, rect});
}

bool uses(const RouteResult& result, int net, int r) {
    return std::find(result.used[net].begin(), result.used[net].end(), r) != result.used[net].end();
}

}  // namespace

TEST(router_prefers_metal1_and_takes_a_metal2_hop_where_metal1_is_closed) {
    NetRequest net{"n", {{{0, {}}}, {{2, {}}}}, {}};
    RouteResult open = Router(strip(false), spacing()).route({net}, RouteLimits{});
    CHECK(open.routed);
    CHECK(uses(open, 0, 1));
    CHECK(!uses(open, 0, 7));
    RouteResult hop = Router(strip(true), spacing()).route({net}, RouteLimits{});
    CHECK(hop.routed);
    CHECK(uses(hop, 0, 7));
    CHECK(!uses(hop, 0, 1));
}

TEST(router_refuses_an_unreachable_net_by_name) {
    std::vector<Resource> res = strip(true);
    res[7].barred = true;
    NetRequest net{"lost", {{{0, {}}}, {{2, {}}}}, {}};
    RouteResult result = Router(res, spacing()).route({net}, RouteLimits{});
    CHECK(!result.routed);
    CHECK(result.failed == std::vector<std::string>({"lost"}));
    // the stranded terminal counts as congestion at its x, where the engine widens the cell
    CHECK(result.congestion.count(2000) == 1);
}

// two nets want the middle node; one of them must take the Metal2 hop
TEST(router_negotiates_two_nets_apart) {
    std::vector<Resource> res = strip(false);
    NetRequest one{"one", {{{0, {}}}, {{2, {}}}}, {}};
    NetRequest two{"two", {{{1, {}}}}, {}};
    RouteResult result = Router(res, spacing()).route({one, two}, RouteLimits{});
    CHECK(result.routed);
    CHECK(uses(result, 1, 1));
    CHECK(!uses(result, 0, 1));
    CHECK(uses(result, 0, 7));
}

// Net one runs along Metal1 through node 1; net two has one terminal whose contact may stand on node 1 or on
// node 10 above it. Two gives up node 1, the only track that one has left, and takes node 10.
TEST(router_moves_a_contact_off_the_track_another_net_needs) {
    std::vector<Resource> res = strip(false);
    res[7].barred = true;  // no Metal2 hop for net one
    Resource above;
    above.node = true;
    above.x    = 1000;
    above.shapes.push_back({R_METAL1, Rect(900, 900, 1100, 1100)});
    res.push_back(above);  // 10
    Resource low_contact, high_contact;
    low_contact.shapes.push_back({R_CONT, Rect(920, -80, 1080, 80)});
    low_contact.shapes.push_back({R_METAL1, Rect(920, -130, 1080, 130)});
    high_contact.shapes.push_back({R_CONT, Rect(920, 920, 1080, 1080)});
    high_contact.shapes.push_back({R_METAL1, Rect(920, 870, 1080, 1130)});
    res.push_back(low_contact);   // 11
    res.push_back(high_contact);  // 12
    NetRequest one{"one", {{{0, {}}}, {{2, {}}}}, {}};
    NetRequest two{"two", {{{1, {11}}, {10, {12}}}}, {}};
    RouteResult result = Router(res, spacing()).route({one, two}, RouteLimits{});
    CHECK(result.routed);
    CHECK(uses(result, 0, 1));
    CHECK(uses(result, 1, 12));
    CHECK(!uses(result, 1, 11));
}

// A vertical edge 250 nm from a node of the same net: the horizontal edge between them covers the gap, so
// the pair is closable by it. Two vertical edges 250 nm apart have no edge that covers their gap: a notch.
TEST(router_closes_a_gap_by_the_edge_that_covers_it_and_refuses_a_notch) {
    std::vector<Resource> res(8);
    metal1_node(res, 0, 0, 0);       // P
    metal1_node(res, 1, 0, 1000);    // Q
    metal1_node(res, 2, 250, 0);     // R
    metal1_node(res, 3, 250, 1000);  // S
    metal1_edge(res, 4, 0, 1, Rect(-100, 0, 100, 1000));  // P-Q
    metal1_edge(res, 5, 2, 3, Rect(150, 0, 350, 1000));   // R-S
    metal1_edge(res, 6, 0, 2, Rect(0, -100, 250, 100));   // P-R
    metal1_edge(res, 7, 1, 3, Rect(0, 900, 250, 1100));   // Q-S
    Router router(res, spacing());
    auto closable_by = [&](int r, int other) {
        for (auto [s, e] : router.closable(r))
            if (s == other) return e;
        return -2;
    };
    CHECK_EQUAL(closable_by(4, 2), 6);   // P-Q and R, by P-R
    CHECK_EQUAL(closable_by(5, 0), 6);   // R-S and P, by P-R
    CHECK_EQUAL(closable_by(4, 5), -2);  // the two verticals: a notch
    NetRequest net{"n", {{{0, {}}}, {{3, {}}}}, {}};
    RouteResult result = router.route({net}, RouteLimits{});
    CHECK(result.routed);
    CHECK(!(uses(result, 0, 4) && uses(result, 0, 5)));
}

// Net n joins A and B and then T, whose only contact comes within 180 nm of M, the cheap way from A to B.
// Taking M first would shut T out; the router keeps off M until T is joined and goes round by N.
TEST(router_keeps_a_net_from_shutting_out_its_own_contact) {
    std::vector<Resource> res(11);
    metal1_node(res, 0, 0, 0);        // A
    metal1_node(res, 1, 1000, 0);     // M
    metal1_node(res, 2, 2000, 0);     // B
    metal1_node(res, 3, 1000, 3000);  // N
    metal1_node(res, 8, 1200, 1000);  // T
    metal1_edge(res, 4, 0, 1, Rect(0, -100, 1000, 100));
    metal1_edge(res, 5, 1, 2, Rect(1000, -100, 2000, 100));
    metal1_edge(res, 6, 0, 3, Rect(0, 2900, 1000, 3100), 10);
    metal1_edge(res, 7, 3, 2, Rect(1000, 2900, 2000, 3100), 10);
    metal1_edge(res, 9, 8, 2, Rect(1200, 900, 2000, 1100));
    res[10].shapes.push_back({R_METAL1, Rect(1120, 170, 1280, 1080)});  // T's contact, 70 nm above M
    res[10].pad = true;
    res[10].anchor[R_METAL1] = 8;
    NetRequest net{"n", {{{0, {}}}, {{2, {}}}, {{8, {10}}}}, {}};
    RouteResult result = Router(res, spacing()).route({net}, RouteLimits{});
    CHECK(result.routed);
    CHECK(uses(result, 0, 3));
    CHECK(!uses(result, 0, 1));
    CHECK(uses(result, 0, 10));
}

TEST(gap_is_euclidean_across_a_corner) {
    CHECK_EQUAL(gap(Rect(0, 0, 100, 100), Rect(300, 0, 400, 100)), Coord(200));
    CHECK_EQUAL(gap(Rect(0, 0, 100, 100), Rect(130, 140, 200, 200)), Coord(50));
    CHECK_EQUAL(gap(Rect(0, 0, 100, 100), Rect(100, 50, 200, 200)), Coord(0));
}

// --------------------------------------------------------------------------
// Engine
// --------------------------------------------------------------------------

// A 10-site cell placed 300 nm past a Metal2 track: a pin from 0 lands on the tracks at 840 and 1260 nm
// (placed) only once it reaches 1260 + 145 - 300 = 1105 nm, 145 nm being the Via1 cut and its end cap.
TEST(pin_needs_two_landings_in_every_placement) {
    CHECK(pin_reaches_two_tracks(table(), 0, 1105, 4800));
    CHECK(!pin_reaches_two_tracks(table(), 0, 1100, 4800));
    CHECK(!pin_reaches_two_tracks(table(), 0, 200, 4800));
}

TEST(tracks_and_metal2_band_come_from_the_rule_table) {
    std::vector<Coord> tracks = track_heights(table());
    CHECK_EQUAL(tracks.size(), std::size_t(7));
    CHECK_EQUAL(tracks.back(), Coord(3780 - 220 - 220 - 80));
    CHECK_EQUAL(tracks[1] - tracks[0], Coord(80 + 50 + 180 + 95 + 10));
    CHECK_EQUAL(metal2_band(table()).first, Coord(220 + 240));
    CHECK_EQUAL(metal2_band(table()).second, Coord(3780 - 460));
}

TEST(engine_draws_an_inverter_the_same_way_twice_and_keeps_metal2_off_the_rails) {
    Subckt schematic = parse_cdl(INVERTER, "test.cdl");
    CellView first  = build_cell_from(table(), schematic, Recipe{});
    CellView second = build_cell_from(table(), schematic, Recipe{});
    CHECK(gds_of(first, "inv") == gds_of(second, "inv"));
    CHECK_EQUAL(first.width % 480, Coord(0));
    auto band = metal2_band(table());
    for (const auto& [layer, shapes] : first.cell->flattened()) {
        if (!(layer == table().layer("Metal2.drawing"))) continue;
        for (const Polygon& polygon : shapes.polygons) {
            CHECK(polygon.bbox().y0 >= band.first);
            CHECK(polygon.bbox().y1 <= band.second);
        }
    }
}

TEST(engine_draws_a_nand3) {
    BuildReport report;
    CellView view = build_cell_from(table(), parse_cdl(NAND3, "test.cdl"), Recipe{}, &report);
    CHECK_EQUAL(view.pins.size(), std::size_t(6));
    CHECK(report.search_complete);
    CHECK(view.width <= 10 * 480);
}

TEST(engine_refuses_a_long_gate_and_a_wrong_bulk_naming_the_device) {
    std::string longer = std::string(INVERTER);
    longer.replace(longer.find("l=130.00n"), 9, "l=260.00n");
    CHECK_THROWS(LayoutError, build_cell_from(table(), parse_cdl(longer, "test.cdl"), Recipe{}), "MP: gate length");
    std::string bulk = std::string(INVERTER);
    bulk.replace(bulk.find("VDD sg13_lv_pmos"), 3, "VSS");
    CHECK_THROWS(LayoutError, build_cell_from(table(), parse_cdl(bulk, "test.cdl"), Recipe{}), "MP: bulk VSS");
}

// A NOR-AND gate and an inverter, found among random small gates: with no site to add, the best-ranked
// order does not route at its width and the next one does. With one order only, the cell is refused.
TEST(engine_routes_the_second_order_where_the_first_fails) {
    const char* gates = R"(* an OR-AND-invert and an inverter
.SUBCKT retry Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MPA0 s0 A VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MPB0 n0 C s0 VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNA0 n0 A VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNB0 n0 C VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPI1 Y B VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNI1 Y B VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
)";
    Subckt schematic = parse_cdl(gates, "retry.cdl");
    Recipe recipe;
    recipe.most_sites = 0;
    BuildReport report;
    CellView view = build_cell_from(table(), schematic, recipe, &report);
    CHECK_EQUAL(report.rank, 1);
    CHECK(report.orders_tried >= 2);
    CHECK(view.width > 0);
    recipe.orders = 1;
    CHECK_THROWS(LayoutError, build_cell_from(table(), schematic, recipe), "did not route");
}

// Fingers of 295 and 245 nm, odd multiples of the 5 nm grid and narrower than a contact's pad, are centred on
// their track: every shape still lands on the drawing grid (a resize draw found Activ off it).
TEST(engine_keeps_narrow_fingers_of_odd_widths_on_the_grid) {
    std::string text = std::string(INVERTER);
    text.replace(text.find("w=1120.00n"), 10, "w=295.00n");
    text.replace(text.find("w=740.00n"), 9, "w=245.00n");
    CellView view = build_cell_from(table(), parse_cdl(text, "test.cdl"), Recipe{});
    Coord grid = table().nm("grid");
    int shapes = 0;
    for (const auto& [layer, found] : view.cell->flattened())
        for (const Polygon& polygon : found.polygons) {
            Rect box = polygon.bbox();
            for (Coord value : {box.x0, box.y0, box.x1, box.y1}) CHECK_EQUAL(value % grid, Coord(0));
            ++shapes;
        }
    CHECK(shapes > 10);
}
