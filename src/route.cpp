// ==========================================================================
// route.cpp  negotiated-congestion router on a grid of resources
// ==========================================================================
#include "route.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <queue>
#include <set>

namespace sumcell {

Coord gap(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    if (dx > 0 && dy > 0) {
        long double d = std::sqrt(static_cast<long double>(dx) * dx + static_cast<long double>(dy) * dy);
        return static_cast<Coord>(std::floor(d));
    }
    return std::max(dx, dy);
}

namespace {

bool too_close(const Rect& a, const Rect& b, Coord space) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    if (dx > 0 && dy > 0) return dx * dx + dy * dy < space * space;
    return std::max(dx, dy) < space;
}

bool touching(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

bool overlaps_strictly(const Rect& a, const Rect& b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

constexpr double unusable = std::numeric_limits<double>::infinity();

}  // namespace

// --------------------------------------------------------------------------
// Conflicts
// --------------------------------------------------------------------------

Router::Router(std::vector<Resource> resources, const Spacing& spacing)
    : resources_(std::move(resources)),
      conflicts_(resources_.size()),
      cut_conflicts_(resources_.size()),
      closable_(resources_.size()),
      notch_(resources_.size()),
      adjacent_(resources_.size()) {
    Coord reach = 0;
    for (int a = 0; a < R_LAYERS; ++a) {
        reach = std::max(reach, spacing.cut[a]);
        for (int b = 0; b < R_LAYERS; ++b) reach = std::max(reach, spacing.between[a][b]);
    }
    std::vector<Rect> box(resources_.size());
    std::vector<int> order;
    for (std::size_t r = 0; r < resources_.size(); ++r) {
        if (resources_[r].shapes.empty()) continue;
        Rect bound = resources_[r].shapes.front().rect;
        for (const Shape& shape : resources_[r].shapes) bound = bounding(bound, shape.rect);
        box[r] = bound;
        order.push_back(static_cast<int>(r));
    }
    struct Near {
        int r, s, layer;
        Rect one, two;
    };
    std::vector<Near> near_pairs;
    std::sort(order.begin(), order.end(), [&](int a, int b) { return box[a].x0 < box[b].x0 || (box[a].x0 == box[b].x0 && a < b); });
    for (std::size_t i = 0; i < order.size(); ++i) {
        int r = order[i];
        for (std::size_t j = i + 1; j < order.size(); ++j) {
            int s = order[j];
            if (box[s].x0 >= box[r].x1 + reach) break;
            bool conflict = false, cut = false, joined = false;
            int near_layer = -1;
            Rect near_one, near_two;
            for (const Shape& one : resources_[r].shapes)
                for (const Shape& two : resources_[s].shapes) {
                    Coord space = spacing.between[one.layer][two.layer];
                    if (space > 0 && too_close(one.rect, two.rect, space)) {
                        conflict = true;
                        if (one.layer == two.layer && !touching(one.rect, two.rect)) {
                            near_layer = one.layer;
                            near_one   = one.rect;
                            near_two   = two.rect;
                        }
                    }
                    if (one.layer == two.layer && touching(one.rect, two.rect)) joined = true;
                    if (one.layer == two.layer && spacing.cut[one.layer] > 0 &&
                        too_close(one.rect, two.rect, spacing.cut[one.layer]))
                        cut = true;
                    // no Via1 stands on a contact
                    if (((one.layer == R_VIA1 && two.layer == R_CONT) || (one.layer == R_CONT && two.layer == R_VIA1)) &&
                        overlaps_strictly(one.rect, two.rect))
                        cut = true;
                }
            if (conflict) {
                conflicts_[r].push_back(s);
                conflicts_[s].push_back(r);
                if (!joined && near_layer >= 0) near_pairs.push_back({r, s, near_layer, near_one, near_two});
            }
            if (cut) {
                cut_conflicts_[r].push_back(s);
                cut_conflicts_[s].push_back(r);
            }
        }
    }
    for (std::size_t r = 0; r < resources_.size(); ++r) {
        const Resource& res = resources_[r];
        if (res.node || res.a < 0) continue;
        adjacent_[res.a].push_back({static_cast<int>(r), res.b});
        adjacent_[res.b].push_back({static_cast<int>(r), res.a});
    }
    for (auto& list : conflicts_) std::sort(list.begin(), list.end());
    for (const Near& pair : near_pairs) {
        int a = resources_[pair.r].anchor[pair.layer], b = resources_[pair.s].anchor[pair.layer];
        // a pad and the node it stands on
        if (a >= 0 && a == b) {
            closable_[pair.r].push_back({pair.s, -1});
            closable_[pair.s].push_back({pair.r, -1});
            continue;
        }
        // two pads whose nodes an edge joins: the edge, with the fill that the caller draws
        int edge = -1;
        if (a >= 0 && b >= 0)
            for (auto [e, other] : adjacent_[a])
                if (other == b) edge = e;
        // an edge near both whose shape covers the gap between them closes it
        Rect region = between(pair.one, pair.two);
        const auto& left = conflicts_[pair.r];
        const auto& right = conflicts_[pair.s];
        for (std::size_t i = 0, j = 0; i < left.size() && j < right.size() && edge < 0;) {
            if (left[i] < right[j]) { ++i; continue; }
            if (right[j] < left[i]) { ++j; continue; }
            const Resource& candidate = resources_[left[i]];
            if (!candidate.node && candidate.a >= 0 && !candidate.pad)
                for (const Shape& shape : candidate.shapes)
                    if (shape.layer == pair.layer && shape.rect.contains(region) && touching(shape.rect, pair.one) &&
                        touching(shape.rect, pair.two))
                        edge = left[i];
            ++i;
            ++j;
        }
        if (edge >= 0) {
            closable_[pair.r].push_back({pair.s, edge});
            closable_[pair.s].push_back({pair.r, edge});
        } else {
            notch_[pair.r].push_back(pair.s);
            notch_[pair.s].push_back(pair.r);
        }
    }
}

// --------------------------------------------------------------------------
// Negotiation
// --------------------------------------------------------------------------

RouteResult Router::route(const std::vector<NetRequest>& nets, const RouteLimits& limits) {
    const std::size_t count = resources_.size();
    const int net_count = static_cast<int>(nets.size());
    std::vector<std::vector<int>> touch(count, std::vector<int>(net_count, 0));
    std::vector<std::vector<int>> keep(count, std::vector<int>(net_count, 0));
    std::vector<double> history(count, 0.0);
    RouteResult result;
    result.used.assign(net_count, {});
    double present_factor = 0.5;
    std::vector<int> closed_to_all_but(count, -1);  // near a fixed resource: usable by its net alone
    std::vector<bool> closed(count, false);
    for (std::size_t r = 0; r < count; ++r) {
        if (!resources_[r].fixed) continue;
        for (int other : conflicts_[r]) {
            if (closed[other] && closed_to_all_but[other] != resources_[r].only) closed_to_all_but[other] = -2;
            else closed_to_all_but[other] = resources_[r].only;
            closed[other] = true;
        }
    }
    std::vector<bool> upper(count, false);
    for (std::size_t r = 0; r < count; ++r)
        for (const Shape& shape : resources_[r].shapes)
            if (shape.layer == R_METAL2) upper[r] = true;

    auto take = [&](int net, int r, int sign) {
        touch[r][net] += sign;
        for (int other : conflicts_[r]) touch[other][net] += sign;
    };
    auto others = [&](int net, int r) {
        int total = 0;
        for (int m = 0; m < net_count; ++m)
            if (m != net) total += touch[r][m] + keep[r][m];
        return total;
    };

    for (int iteration = 0; iteration < limits.iterations; ++iteration) {
        result.iterations = iteration + 1;
        std::set<std::string> unreachable;
        std::map<Coord, int> stranded;  // x of terminals out of reach
        for (int net = 0; net < net_count; ++net) {
            const NetRequest& request = nets[net];
            // rip up
            for (int r : result.used[net]) take(net, r, -1);
            result.used[net].clear();

            std::vector<bool> in_tree(count, false);
            std::vector<int> own_cut(count, 0), own_near(count, 0);
            std::vector<bool> landing(count, false);
            // Shapes that would leave a notch beside a terminal's contact not yet joined: closed where the
            // terminal has one candidate, dearer where it has more, so the net does not shut itself out.
            std::vector<int> guard(count, 0), wary(count, 0);
            auto watch = [&](std::size_t t, int sign) {
                for (const Candidate& candidate : request.terminals[t])
                    for (int part : candidate.parts)
                        for (int other : notch_[part]) (request.terminals[t].size() == 1 ? guard : wary)[other] += sign;
            };
            auto add = [&](int r) {
                if (in_tree[r]) return;
                in_tree[r] = true;
                result.used[net].push_back(r);
                take(net, r, +1);
                for (int other : cut_conflicts_[r]) ++own_cut[other];
                for (int other : notch_[r]) ++own_near[other];
            };
            // a shape of the net that comes near another of its shapes without touching it leaves a notch
            auto cost = [&](int r) {
                const Resource& res = resources_[r];
                if (in_tree[r]) return 0.0;
                if (res.barred || (res.only >= 0 && res.only != net) || keep[r][net] || own_cut[r] || own_near[r])
                    return unusable;
                if (request.metal1_only && upper[r]) return unusable;
                if (closed[r] && closed_to_all_but[r] != net) return unusable;
                if (landing[r] || guard[r]) return unusable;
                return (res.cost + history[r] + 4.0 * wary[r]) * (1.0 + present_factor * others(net, r));
            };
            auto parts_cost = [&](const std::vector<int>& parts) {
                double total = 0;
                for (int r : parts) total += cost(r);
                return total;
            };

            std::vector<bool> joined(request.terminals.size(), false);
            for (std::size_t t = 0; t < request.terminals.size(); ++t) watch(t, +1);
            if (!request.terminals.empty()) {
                std::size_t first = 0;
                for (std::size_t t = 1; t < request.terminals.size(); ++t)
                    if (request.terminals[t].size() < request.terminals[first].size()) first = t;
                double best = unusable;
                const Candidate* chosen = nullptr;
                for (const Candidate& candidate : request.terminals[first]) {
                    double c = cost(candidate.node) + parts_cost(candidate.parts);
                    if (c < best) {
                        best = c;
                        chosen = &candidate;
                    }
                }
                if (!chosen) {
                    unreachable.insert(request.name);
                    continue;
                }
                watch(first, -1);
                add(chosen->node);
                for (int r : chosen->parts) add(r);
                joined[first] = true;
            }

            // shortest paths from the tree
            std::vector<double> distance(count, unusable);
            std::vector<int> via_edge(count, -1), previous(count, -1);
            auto spread = [&]() {
                std::fill(distance.begin(), distance.end(), unusable);
                std::fill(via_edge.begin(), via_edge.end(), -1);
                std::fill(previous.begin(), previous.end(), -1);
                using Item = std::pair<double, int>;
                std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
                for (std::size_t r = 0; r < count; ++r)
                    if (in_tree[r] && resources_[r].node) {
                        distance[r] = 0;
                        queue.push({0.0, static_cast<int>(r)});
                    }
                while (!queue.empty()) {
                    auto [d, node] = queue.top();
                    queue.pop();
                    if (d > distance[node]) continue;
                    for (auto [edge, next] : adjacent_[node]) {
                        double step = cost(edge);
                        if (step == unusable) continue;
                        double enter = cost(next);
                        if (enter == unusable) continue;
                        double total = d + step + enter;
                        if (total < distance[next]) {
                            distance[next] = total;
                            via_edge[next] = edge;
                            previous[next] = node;
                            queue.push({total, next});
                        }
                    }
                }
            };
            auto join_path = [&](int node) {
                for (; node >= 0 && !in_tree[node]; node = previous[node]) {
                    add(node);
                    if (via_edge[node] >= 0) add(via_edge[node]);
                }
            };

            // join the rest one by one, nearest first; no Via1 lands where a terminal may take its contact
            for (std::size_t t = 0; t < request.terminals.size(); ++t)
                for (const Candidate& candidate : request.terminals[t])
                    for (auto [edge, next] : adjacent_[candidate.node])
                        if (resources_[edge].pad) landing[edge] = true;
            while (std::find(joined.begin(), joined.end(), false) != joined.end()) {
                spread();
                double best = unusable;
                std::size_t best_terminal = 0;
                const Candidate* chosen = nullptr;
                for (std::size_t t = 0; t < request.terminals.size(); ++t) {
                    if (joined[t]) continue;
                    for (const Candidate& candidate : request.terminals[t]) {
                        if (distance[candidate.node] == unusable) continue;
                        // no Via1 arriving on a contact
                        int arrival = via_edge[candidate.node];
                        bool stacked = false;
                        for (int part : candidate.parts)
                            if (arrival >= 0 && std::find(cut_conflicts_[part].begin(), cut_conflicts_[part].end(), arrival) !=
                                                    cut_conflicts_[part].end())
                                stacked = true;
                        if (stacked) continue;
                        double c = distance[candidate.node] + parts_cost(candidate.parts);
                        if (c < best) {
                            best = c;
                            best_terminal = t;
                            chosen = &candidate;
                        }
                    }
                }
                if (!chosen) {
                    unreachable.insert(request.name);
                    for (std::size_t t = 0; t < request.terminals.size(); ++t)
                        if (!joined[t])
                            for (const Candidate& candidate : request.terminals[t]) ++stranded[resources_[candidate.node].x];
                    break;
                }
                watch(best_terminal, -1);
                join_path(chosen->node);
                for (int r : chosen->parts) add(r);
                joined[best_terminal] = true;
            }

            // the pin: the cheapest span to join, where a keep-out over the net's own Metal2 costs most
            if (!request.pins.empty() && !unreachable.count(request.name)) {
                spread();
                double best = unusable;
                int chosen = -1, entry = -1;
                for (std::size_t p = 0; p < request.pins.size(); ++p) {
                    const Span& span = request.pins[p];
                    double parts = 0, reach = unusable;
                    int door = -1;
                    for (int r : span.parts) {
                        parts += cost(r);
                        if (resources_[r].node && distance[r] < reach) {
                            reach = distance[r];
                            door  = r;
                        }
                    }
                    for (int r : span.keep_out) parts += 0.5 * others(net, r) + (in_tree[r] ? 1000.0 : 0.0);
                    if (parts + reach < best) {
                        best   = parts + reach;
                        chosen = static_cast<int>(p);
                        entry  = door;
                    }
                }
                if (chosen < 0) {
                    unreachable.insert(request.name);
                } else {
                    // the previous span's keep-out held the net's own Metal2 away while it routed
                    for (std::size_t r = 0; r < count; ++r) keep[r][net] = 0;
                    join_path(entry);
                    for (int r : request.pins[chosen].parts) add(r);
                    for (int r : request.pins[chosen].keep_out) keep[r][net] = 1;
                }
            }

            // edges that close the gaps between the net's own shapes
            for (std::size_t k = 0; k < result.used[net].size(); ++k) {
                int r = result.used[net][k];
                for (auto [other, edge] : closable_[r])
                    if (in_tree[other] && edge >= 0 && !in_tree[edge]) add(edge);
            }
        }

        // conflicts left
        std::set<std::string> failed = unreachable;
        std::map<Coord, int> congestion = stranded;
        for (int net = 0; net < net_count; ++net)
            for (int r : result.used[net])
                if (others(net, r) > 0 || keep[r][net]) {
                    failed.insert(nets[net].name);
                    history[r] += limits.history;
                    ++congestion[resources_[r].x];
                }
        result.failed.assign(failed.begin(), failed.end());
        result.congestion = congestion;
        if (!congestion.empty()) {
            auto most = std::max_element(congestion.begin(), congestion.end(),
                                         [](const auto& a, const auto& b) { return a.second < b.second; });
            result.cut = most->first;
        }
        if (failed.empty()) {
            result.routed = true;
            return result;
        }
        present_factor = std::min(present_factor * 1.5, 1000.0);
    }
    return result;
}

}  // namespace sumcell
