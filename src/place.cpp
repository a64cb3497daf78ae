// ==========================================================================
// place.cpp  fingers, gate columns and the search for their order
// ==========================================================================
#include "place.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <tuple>
#include <unordered_map>
#include <cstdint>

#include "devices.hpp"

namespace sumcell {

// --------------------------------------------------------------------------
// Folding
// --------------------------------------------------------------------------

namespace {

// a device takes at most this many fingers, which holds 4 um in the narrowest band many times over
constexpr int most_fingers = 16;

}  // namespace

std::vector<Coord> finger_widths(Coord total, int fingers, Coord grid) {
    if (fingers < 1 || grid <= 0 || total % grid != 0) throw LayoutError("finger widths of an off-grid total");
    Coord units = total / grid;
    std::vector<Coord> widths;
    for (int i = 0; i < fingers; ++i) widths.push_back((units / fingers + (i < units % fingers ? 1 : 0)) * grid);
    return widths;
}

std::vector<Finger> fold_devices(const Subckt& schematic, Coord p_band, Coord n_band, Coord least, Coord grid) {
    std::vector<Finger> fingers;
    for (const Mos& mos : schematic.devices) {
        Coord band  = mos.pmos() ? p_band : n_band;
        Coord total = mos.total();
        int count   = std::max<int>(mos.fingers * mos.copies, static_cast<int>((total + band - 1) / band));
        if (total % grid != 0)
            throw LayoutError(mos.name + ": width " + std::to_string(total) + " nm is off the " +
                              std::to_string(grid) + " nm grid");
        if (count > most_fingers)
            throw LayoutError(mos.name + ": width " + std::to_string(total) + " nm needs " + std::to_string(count) +
                              " fingers; the engine draws at most " + std::to_string(most_fingers) + " a device");
        std::vector<Coord> widths = finger_widths(total, count, grid);
        if (widths.back() < least)
            throw LayoutError(mos.name + ": " + std::to_string(count) + " fingers of " + std::to_string(widths.back()) +
                              " nm are narrower than rule Act_a (" + std::to_string(least) + " nm)");
        for (int i = 0; i < count; ++i) {
            Finger finger;
            finger.device = mos.name;
            finger.row    = mos.pmos() ? PMOS : NMOS;
            finger.index  = i;
            finger.gate   = mos.gate;
            finger.left   = mos.source;
            finger.right  = mos.drain;
            finger.width  = widths[i];
            fingers.push_back(finger);
        }
    }
    return fingers;
}

const std::string& left_net(const Finger& finger, bool flip) { return flip ? finger.right : finger.left; }
const std::string& right_net(const Finger& finger, bool flip) { return flip ? finger.left : finger.right; }

bool joins(const std::vector<Finger>& fingers, const Column& a, const Column& b, int row) {
    if (a.finger[row] < 0 || b.finger[row] < 0) return true;
    return right_net(fingers[a.finger[row]], a.flip[row]) == left_net(fingers[b.finger[row]], b.flip[row]);
}

// --------------------------------------------------------------------------
// Search
// --------------------------------------------------------------------------

namespace {

struct Searcher {
    const std::vector<Finger>& fingers;
    SearchLimits limits;
    SearchResult result;

    std::vector<int> net_of_left, net_of_right, net_of_gate;  // per finger
    std::vector<bool> power;                                   // per net
    int nets = 0;
    std::vector<std::string> gate_names;
    std::vector<std::vector<int>> gate_fingers[2];  // per gate net and row
    std::vector<int> total_incidence;

    std::vector<bool> used;
    std::vector<Column> sequence;
    std::vector<int> placed_incidence;
    std::vector<int> cuts;
    int breaks = 0;
    int density = 0;

    Searcher(const std::vector<Finger>& all, const SearchLimits& given) : fingers(all), limits(given) {
        std::map<std::string, int> ids;
        auto id = [&](const std::string& net) {
            auto found = ids.find(net);
            if (found != ids.end()) return found->second;
            ids[net] = nets;
            return nets++;
        };
        std::map<std::string, int> gate_ids;
        for (const Finger& finger : fingers) {
            net_of_left.push_back(id(finger.left));
            net_of_right.push_back(id(finger.right));
            net_of_gate.push_back(id(finger.gate));
            if (!gate_ids.count(finger.gate)) {
                gate_ids[finger.gate] = static_cast<int>(gate_names.size());
                gate_names.push_back(finger.gate);
            }
        }
        power.assign(nets, false);
        for (const auto& [name, number] : ids)
            if (name == "VDD" || name == "VSS") power[number] = true;
        for (int row : {PMOS, NMOS}) gate_fingers[row].assign(gate_names.size(), {});
        for (std::size_t f = 0; f < fingers.size(); ++f)
            gate_fingers[fingers[f].row][gate_ids[fingers[f].gate]].push_back(static_cast<int>(f));
        total_incidence.assign(nets, 0);
        for (std::size_t f = 0; f < fingers.size(); ++f)
            for (int net : {net_of_left[f], net_of_right[f], net_of_gate[f]}) ++total_incidence[net];
        used.assign(fingers.size(), false);
        placed_incidence.assign(nets, 0);
    }

    int left_of(int f, bool flip) const { return flip ? net_of_right[f] : net_of_left[f]; }
    int right_of(int f, bool flip) const { return flip ? net_of_left[f] : net_of_right[f]; }

    // fewest breaks that the remaining fingers of one row still need after the current end
    int row_bound(int row, int free_columns) const {
        std::vector<int> parent(nets), degree(nets, 0), odd(nets, 0);
        std::iota(parent.begin(), parent.end(), 0);
        auto find = [&](int v) {
            while (parent[v] != v) v = parent[v] = parent[parent[v]];
            return v;
        };
        bool any = false;
        for (std::size_t f = 0; f < fingers.size(); ++f) {
            if (used[f] || fingers[f].row != row) continue;
            any = true;
            ++degree[net_of_left[f]];
            ++degree[net_of_right[f]];
            parent[find(net_of_left[f])] = find(net_of_right[f]);
        }
        if (!any) return 0;
        std::vector<bool> seen(nets, false);
        for (int v = 0; v < nets; ++v)
            if (degree[v] % 2) ++odd[find(v)];
        int trails = 0;
        for (int v = 0; v < nets; ++v) {
            if (!degree[v] || seen[find(v)]) continue;
            seen[find(v)] = true;
            trails += std::max(1, odd[find(v)] / 2);
        }
        int need = trails - 1;
        if (!sequence.empty() && sequence.back().finger[row] >= 0) {
            const Column& last = sequence.back();
            if (!degree[right_of(last.finger[row], last.flip[row])]) need = trails;
        }
        return std::max(0, need - free_columns);
    }

    int bound() const {
        int free_columns[2] = {0, 0};  // columns that hold only the other row
        for (std::size_t g = 0; g < gate_names.size(); ++g) {
            int remaining[2] = {0, 0};
            for (int row : {PMOS, NMOS})
                for (int f : gate_fingers[row][g]) remaining[row] += !used[f];
            free_columns[PMOS] += std::max(0, remaining[NMOS] - remaining[PMOS]);
            free_columns[NMOS] += std::max(0, remaining[PMOS] - remaining[NMOS]);
        }
        return std::max(row_bound(PMOS, free_columns[PMOS]), row_bound(NMOS, free_columns[NMOS]));
    }

    bool needs_gap(const Column& column) const {
        if (sequence.empty()) return false;
        const Column& last = sequence.back();
        for (int row : {PMOS, NMOS}) {
            if (last.finger[row] < 0 || column.finger[row] < 0) continue;
            if (right_of(last.finger[row], last.flip[row]) != left_of(column.finger[row], column.flip[row])) return true;
        }
        return false;
    }

    Coord poly_of(const Column& column) const {
        Coord length = 0;
        for (int row : {PMOS, NMOS})
            if (column.finger[row] >= 0) length += fingers[column.finger[row]].width;
        return length;
    }

    using Key = std::tuple<int, int, Coord>;
    Key key_of(const Order& order) const { return {order.breaks, order.density, order.poly}; }

    std::vector<int> signature(const std::vector<Column>& columns) const {
        std::vector<int> sig;
        for (const Column& column : columns)
            for (int row : {PMOS, NMOS}) {
                int f = column.finger[row];
                sig.push_back(f < 0 ? -1 : net_of_gate[f] * 4 + row);
            }
        return sig;
    }

    void record() {
        Order order;
        order.columns = sequence;
        order.breaks  = breaks;
        order.density = density;
        order.cuts    = cuts;
        for (const Column& column : sequence) order.poly += poly_of(column);
        if (order.density > limits.most_density) return;
        // a mirror image or a swap of equal fingers ranks as the order already kept
        std::vector<Column> mirrored(sequence.rbegin(), sequence.rend());
        std::vector<int> sig = signature(sequence), mirror_sig = signature(mirrored);
        for (const Order& kept : result.orders) {
            std::vector<int> kept_sig = signature(kept.columns);
            if ((kept_sig == sig || kept_sig == mirror_sig) && key_of(kept) <= key_of(order)) return;
        }
        auto at = std::upper_bound(result.orders.begin(), result.orders.end(), order,
                                   [&](const Order& a, const Order& b) { return key_of(a) < key_of(b); });
        result.orders.insert(at, order);
        if (static_cast<int>(result.orders.size()) > limits.keep) result.orders.pop_back();
    }

    bool pruned(int least_breaks) const {
        if (density > limits.most_density) return true;
        if (static_cast<int>(result.orders.size()) < limits.keep) return false;
        const Order& worst = result.orders.back();
        return std::make_tuple(least_breaks, density) > std::make_tuple(worst.breaks, worst.density);
    }

    // candidate next columns, each with its gap
    std::vector<Column> choices() const {
        std::vector<Column> out;
        auto first_free = [&](const std::vector<int>& list, std::vector<int>& picks) {
            std::set<std::pair<std::string, Coord>> seen;  // equal fingers of one device are one choice
            for (int f : list) {
                if (used[f]) continue;
                if (seen.insert({fingers[f].device, fingers[f].width}).second) picks.push_back(f);
            }
        };
        auto flips = [&](int f, int row) {
            std::vector<bool> options;
            if (net_of_left[f] == net_of_right[f]) return std::vector<bool>{false};
            if (!sequence.empty() && sequence.back().finger[row] >= 0) {
                const Column& last = sequence.back();
                int end = right_of(last.finger[row], last.flip[row]);
                if (net_of_left[f] == end) return std::vector<bool>{false};
                if (net_of_right[f] == end) return std::vector<bool>{true};
            }
            return std::vector<bool>{false, true};
        };
        for (std::size_t g = 0; g < gate_names.size(); ++g) {
            std::vector<int> picks[2];
            for (int row : {PMOS, NMOS}) first_free(gate_fingers[row][g], picks[row]);
            int remaining[2] = {0, 0};
            for (int row : {PMOS, NMOS})
                for (int f : gate_fingers[row][g]) remaining[row] += !used[f];
            std::vector<std::pair<int, int>> pairs;
            for (int p : picks[PMOS])
                for (int n : picks[NMOS]) pairs.push_back({p, n});
            if (remaining[PMOS] > remaining[NMOS])
                for (int p : picks[PMOS]) pairs.push_back({p, -1});
            if (remaining[NMOS] > remaining[PMOS])
                for (int n : picks[NMOS]) pairs.push_back({-1, n});
            for (auto [p, n] : pairs) {
                std::vector<bool> p_flips = p >= 0 ? flips(p, PMOS) : std::vector<bool>{false};
                std::vector<bool> n_flips = n >= 0 ? flips(n, NMOS) : std::vector<bool>{false};
                for (bool pf : p_flips)
                    for (bool nf : n_flips) {
                        Column column;
                        column.finger[PMOS] = p;
                        column.finger[NMOS] = n;
                        column.flip[PMOS]   = pf;
                        column.flip[NMOS]   = nf;
                        column.gap          = needs_gap(column);
                        out.push_back(column);
                    }
            }
        }
        // joined columns first, then the ones that close most nets
        std::stable_sort(out.begin(), out.end(), [](const Column& a, const Column& b) { return a.gap < b.gap; });
        return out;
    }

    void place(const Column& column, int sign) {
        for (int row : {PMOS, NMOS}) {
            int f = column.finger[row];
            if (f < 0) continue;
            used[f] = sign > 0;
            for (int net : {net_of_left[f], net_of_right[f], net_of_gate[f]}) placed_incidence[net] += sign;
        }
    }

    // a column at the end of the sequence, with its cut
    void push(const Column& column) {
        place(column, +1);
        sequence.push_back(column);
        breaks += column.gap;
        int open = done() ? 0 : open_nets();
        cuts.push_back(open);
        density = std::max(density, open);
    }

    int open_nets() const {
        int open = 0;
        for (int net = 0; net < nets; ++net)
            if (!power[net] && placed_incidence[net] > 0 && placed_incidence[net] < total_incidence[net]) ++open;
        return open;
    }

    // --------------------------------------------------------------------------
    // Memoised walk: the best (breaks, density) of the rest from a placed set and the rows' ends
    // --------------------------------------------------------------------------

    struct State {
        std::uint64_t low = 0, high = 0;
        int end[2] = {-1, -1};
        bool operator==(const State& other) const {
            return low == other.low && high == other.high && end[0] == other.end[0] && end[1] == other.end[1];
        }
    };
    struct StateHash {
        std::size_t operator()(const State& s) const {
            std::size_t h = s.low * 0x9e3779b97f4a7c15ULL ^ (s.high + 0x632be59bd9b4e019ULL + (s.low << 6));
            return h ^ (static_cast<std::size_t>(s.end[0] + 1) * 1315423911u) ^ (static_cast<std::size_t>(s.end[1] + 2) << 20);
        }
    };
    using Value = std::pair<int, int>;  // breaks, density of the cuts still to come
    static constexpr int infinite = 1 << 29;
    std::unordered_map<State, Value, StateHash> memo;
    bool stopped = false;

    State state() const {
        State s;
        for (std::size_t f = 0; f < fingers.size(); ++f)
            if (used[f]) (f < 64 ? s.low : s.high) |= std::uint64_t(1) << (f % 64);
        if (!sequence.empty())
            for (int row : {PMOS, NMOS}) {
                const Column& last = sequence.back();
                s.end[row] = last.finger[row] < 0 ? -1 : right_of(last.finger[row], last.flip[row]);
            }
        return s;
    }

    bool done() const { return std::all_of(used.begin(), used.end(), [](bool u) { return u; }); }

    // Least breaks of the rest, found by deepening budgets. A memo entry is exact, or a lower bound when
    // the rest needs more than the budget it was asked with.
    struct Entry {
        int breaks = 0;
        bool exact = false;
    };
    std::unordered_map<State, Entry, StateHash> bounds;

    int least(int budget) {
        if (done()) return 0;
        State key = state();
        auto found = bounds.find(key);
        if (found != bounds.end() && (found->second.exact || found->second.breaks > budget)) return found->second.breaks;
        int floor = bound();
        if (floor > budget) {
            bounds[key] = {floor, false};
            return floor;
        }
        if (result.visited >= limits.visits) {
            stopped = true;
            return infinite;
        }
        ++result.visited;
        int best = infinite;
        for (const Column& column : choices()) {
            if (column.gap > budget) continue;
            place(column, +1);
            sequence.push_back(column);
            int rest = least(budget - column.gap);
            sequence.pop_back();
            place(column, -1);
            if (stopped) return infinite;
            if (rest < infinite) best = std::min(best, rest + column.gap);
            if (best <= budget && best == floor) break;
        }
        if (best == infinite) best = budget + 1;
        bounds[key] = {best, best <= budget};
        return best;
    }

    Value solve() {
        if (done()) return {0, 0};
        State key = state();
        auto found = memo.find(key);
        if (found != memo.end()) return found->second;
        int target = infinite;
        for (int budget = bound(); budget < static_cast<int>(fingers.size()) + 1 && !stopped; ++budget) {
            int breaks_needed = least(budget);
            if (breaks_needed <= budget) {
                target = breaks_needed;
                break;
            }
        }
        if (stopped || target >= infinite) return {infinite, infinite};
        // density of the rest, over the columns that keep the least breaks
        Value best{infinite, infinite};
        for (const Column& column : choices()) {
            if (column.gap > target) continue;
            place(column, +1);
            sequence.push_back(column);
            int open = done() ? 0 : open_nets();
            if (open <= limits.most_density && least(target - column.gap) <= target - column.gap) {
                Value rest = solve();
                Value value{rest.first + column.gap, std::max(open, rest.second)};
                if (rest.first < infinite && value < best) best = value;
            }
            sequence.pop_back();
            place(column, -1);
            if (stopped) return {infinite, infinite};
        }
        memo[key] = best;
        return best;
    }

    // the best completion of the present sequence, appended column by column
    bool complete_best() {
        while (!done()) {
            Value target = solve();
            if (target.first >= infinite) return false;
            bool moved = false;
            for (const Column& column : choices()) {
                place(column, +1);
                sequence.push_back(column);
                int open = done() ? 0 : open_nets();
                Value rest = open <= limits.most_density ? solve() : Value{infinite, infinite};
                if (rest.first < infinite && Value{rest.first + column.gap, std::max(open, rest.second)} == target) {
                    breaks += column.gap;
                    cuts.push_back(open);
                    density = std::max(density, open);
                    moved = true;
                    break;
                }
                sequence.pop_back();
                place(column, -1);
            }
            if (!moved) return false;
        }
        return true;
    }

    void reset() {
        used.assign(fingers.size(), false);
        placed_incidence.assign(nets, 0);
        sequence.clear();
        cuts.clear();
        breaks = density = 0;
    }

    // Branch and bound over the same choices, for a cell whose exact walk does not finish inside its
    // count: keeps the best orders found in what is left of the count.
    void walk() {
        if (result.visited >= limits.visits) return;
        ++result.visited;
        if (done()) {
            record();
            return;
        }
        for (const Column& column : choices()) {
            if (result.visited >= limits.visits) return;
            int saved_breaks = breaks, saved_density = density;
            push(column);
            if (!pruned(breaks + bound())) walk();
            cuts.pop_back();
            sequence.pop_back();
            place(column, -1);
            breaks  = saved_breaks;
            density = saved_density;
        }
    }

    // --------------------------------------------------------------------------
    // Local search on an order the exact walk did not reach: reversed runs, moved columns and turned
    // fingers, kept where they lower (breaks, density, summed net span)
    // --------------------------------------------------------------------------

    struct Score {
        int breaks = 0, density = 0, span = 0;
        bool operator<(const Score& other) const {
            return std::tie(breaks, density, span) < std::tie(other.breaks, other.density, other.span);
        }
    };

    Score score(std::vector<Column>& columns, std::vector<int>* cut_list = nullptr) const {
        Score out;
        std::vector<int> placed(nets, 0), first(nets, -1), last(nets, -1);
        int position = 0;
        for (std::size_t k = 0; k < columns.size(); ++k) {
            Column& column = columns[k];
            column.gap = false;
            if (k > 0)
                for (int row : {PMOS, NMOS}) {
                    const Column& before = columns[k - 1];
                    if (before.finger[row] >= 0 && column.finger[row] >= 0 &&
                        right_of(before.finger[row], before.flip[row]) != left_of(column.finger[row], column.flip[row]))
                        column.gap = true;
                }
            out.breaks += column.gap;
            position += 1 + column.gap;
            for (int row : {PMOS, NMOS}) {
                int f = column.finger[row];
                if (f < 0) continue;
                for (int net : {net_of_left[f], net_of_right[f], net_of_gate[f]}) {
                    ++placed[net];
                    if (first[net] < 0) first[net] = position;
                    last[net] = position;
                }
            }
            int open = 0;
            for (int net = 0; net < nets; ++net)
                if (!power[net] && placed[net] > 0 && placed[net] < total_incidence[net]) ++open;
            if (k + 1 < columns.size()) {
                out.density = std::max(out.density, open);
                if (cut_list) cut_list->push_back(open);
            }
        }
        for (int net = 0; net < nets; ++net)
            if (!power[net] && first[net] >= 0) out.span += last[net] - first[net];
        return out;
    }

    std::vector<Column> improve(std::vector<Column> columns, long& budget) const {
        Score best = score(columns);
        bool better = true;
        while (better && budget > 0) {
            better = false;
            std::size_t n = columns.size();
            auto attempt = [&](std::vector<Column> trial) {
                --budget;
                Score s = score(trial);
                if (s < best) {
                    best    = s;
                    columns = trial;
                    better  = true;
                }
            };
            for (std::size_t i = 0; i < n && budget > 0; ++i)
                for (std::size_t j = i + 1; j < n && budget > 0; ++j) {
                    std::vector<Column> trial = columns;
                    std::reverse(trial.begin() + i, trial.begin() + j + 1);
                    for (std::size_t k = i; k <= j; ++k)
                        for (int row : {PMOS, NMOS}) trial[k].flip[row] = !trial[k].flip[row];
                    attempt(trial);
                }
            for (std::size_t i = 0; i < n && budget > 0; ++i)
                for (std::size_t j = 0; j < n && budget > 0; ++j) {
                    if (i == j) continue;
                    std::vector<Column> trial = columns;
                    Column moved = trial[i];
                    trial.erase(trial.begin() + i);
                    trial.insert(trial.begin() + j, moved);
                    attempt(trial);
                }
            for (std::size_t i = 0; i < n && budget > 0; ++i)
                for (int row : {PMOS, NMOS}) {
                    if (columns[i].finger[row] < 0) continue;
                    std::vector<Column> trial = columns;
                    trial[i].flip[row] = !trial[i].flip[row];
                    attempt(trial);
                }
        }
        return columns;
    }

    void record_sequence(std::vector<Column> columns) {
        Score s = score(columns);
        reset();
        sequence = columns;
        breaks   = s.breaks;
        density  = s.density;
        cuts.clear();
        score(sequence, &cuts);
        cuts.push_back(0);  // the search's cut lists hold one entry a column
        record();
    }

    // the best order, then the best order through each other choice along it
    void run() {
        long count = limits.visits;
        limits.visits = count / 2;
        if (!complete_best() || stopped) {
            reset();
            limits.visits = count;
            walk();
            long budget = count;
            std::vector<Order> found = result.orders;
            for (const Order& order : found) record_sequence(improve(order.columns, budget));
            return;
        }
        limits.visits = count;
        record();
        std::vector<Column> best = sequence;
        for (std::size_t depth = 0; depth < best.size() && !stopped; ++depth) {
            reset();
            for (std::size_t k = 0; k < depth; ++k) push(best[k]);
            std::vector<Column> options = choices();
            for (const Column& column : options) {
                if (column.finger[0] == best[depth].finger[0] && column.finger[1] == best[depth].finger[1] &&
                    column.flip[0] == best[depth].flip[0] && column.flip[1] == best[depth].flip[1])
                    continue;
                std::vector<Column> saved_sequence = sequence;
                std::vector<int> saved_cuts = cuts;
                std::vector<bool> saved_used = used;
                std::vector<int> saved_incidence = placed_incidence;
                int saved_breaks = breaks, saved_density = density;
                push(column);
                if (cuts.back() <= limits.most_density && complete_best() && !stopped) record();
                sequence = saved_sequence;
                cuts = saved_cuts;
                used = saved_used;
                placed_incidence = saved_incidence;
                breaks = saved_breaks;
                density = saved_density;
            }
        }
    }
};

}  // namespace

SearchResult search_orders(const std::vector<Finger>& fingers, const SearchLimits& limits) {
    if (fingers.size() > 128) throw LayoutError("more than 128 fingers in one cell");
    Searcher searcher(fingers, limits);
    if (!fingers.empty()) searcher.run();
    searcher.result.complete = !searcher.stopped;
    if (searcher.result.orders.empty()) throw LayoutError("no order of the gate columns was found inside the search count");
    for (Order& order : searcher.result.orders)
        if (!order.cuts.empty()) order.cuts.pop_back();  // no cut after the last column
    return searcher.result;
}

}  // namespace sumcell
