// ==========================================================================
// route.hpp  negotiated-congestion router on a grid of resources
// ==========================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace sumcell {

// Layers that the router knows; spacing between them comes from the caller's table
enum RouteLayer { R_METAL1 = 0, R_METAL2, R_CONT, R_VIA1, R_POLY, R_LAYERS };

struct Shape {
    int layer = R_METAL1;
    Rect rect;
};

// A resource is a grid node, an edge between two nodes, or a part that a terminal adds (a contact).
// Nodes are the vertices of the search; an edge resource joins two of them.
struct Resource {
    std::vector<Shape> shapes;
    double cost = 1;
    bool node = false;
    int a = -1, b = -1;        // an edge's nodes
    int only = -1;             // usable by this net alone (-1: any net)
    bool fixed = false;        // always taken by its 'only' net: what comes near it is closed to the others
    bool barred = false;       // usable by no net
    std::string where;         // for messages
    Coord x = 0;               // position along the row, for the congested cut
    bool pad = false;          // a contact or Via1 whose Metal pads stand out of the wires
    int anchor[R_LAYERS] = {-1, -1, -1, -1, -1};  // the grid node it stands on, per metal layer
};

struct Candidate {
    int node = -1;
    std::vector<int> parts;  // resources the terminal adds when it joins here
};

struct Span {
    std::vector<int> parts;     // nodes and edges that the pin takes
    std::vector<int> keep_out;  // resources no net may take once the pin stands here
};

struct NetRequest {
    std::string name;
    std::vector<std::vector<Candidate>> terminals;  // each joined at one of its candidates
    std::vector<Span> pins;                         // empty, or the pin is one of these spans
    bool metal1_only = false;                       // the rails' nets reach their contacts in Metal1
};

struct RouteResult {
    bool routed = false;
    std::vector<std::vector<int>> used;  // per net, the resources it takes
    std::vector<std::string> failed;     // nets still in conflict, or with a terminal out of reach
    Coord cut = 0;                       // x of the most congested place
    std::map<Coord, int> congestion;     // x -> resources in conflict there, and terminals out of reach
    int iterations = 0;
};

struct RouteLimits {
    int iterations = 200;    // rounds of rip-up and re-route
    double history = 5.0;    // cost added to a resource for every round that ends with it shared
};

// spacing[a][b]: the least distance between shapes on layers a and b of different nets, 0 where the
// layers do not interact. cut_spacing[a]: the least distance between shapes of one cut layer, even of
// one net.
struct Spacing {
    Coord between[R_LAYERS][R_LAYERS] = {};
    Coord cut[R_LAYERS] = {};
};

class Router {
public:
    Router(std::vector<Resource> resources, const Spacing& spacing);
    RouteResult route(const std::vector<NetRequest>& nets, const RouteLimits& limits);
    const std::vector<Resource>& resources() const { return resources_; }
    // resources whose shapes come too close to those of r for two nets
    const std::vector<int>& conflicts(int r) const { return conflicts_[r]; }
    // shapes of one net that come near r and are joined by the edge between their nodes
    const std::vector<std::pair<int, int>>& closable(int r) const { return closable_[r]; }

private:
    std::vector<Resource> resources_;
    std::vector<std::vector<int>> conflicts_;      // different nets
    std::vector<std::vector<int>> cut_conflicts_;  // any nets, cut layers
    // Shapes of one net that come near without touching: a pair joined by the edge between their
    // nodes is closed by that edge, and any other pair is a notch that the net must not make.
    std::vector<std::vector<std::pair<int, int>>> closable_;  // (other, edge)
    std::vector<std::vector<int>> notch_;
    std::vector<std::vector<std::pair<int, int>>> adjacent_;  // node -> (edge, node)
};

// distance between the edges of two rectangles; 0 where they touch or overlap
Coord gap(const Rect& a, const Rect& b);

}  // namespace sumcell
