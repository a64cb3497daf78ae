// ==========================================================================
// geometry.cpp  integer-nanometre shapes, cells and references
// ==========================================================================
#include "geometry.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>
#include <utility>

namespace sumcell {

namespace {

// Products of two coordinate differences need 66 bits for 32-bit coordinates
__extension__ typedef __int128 Wide;

Wide cross(const Point& origin, const Point& first, const Point& second) {
    return Wide(first.x - origin.x) * Wide(second.y - origin.y) - Wide(first.y - origin.y) * Wide(second.x - origin.x);
}

Wide twice_area(const std::vector<Point>& points) {
    Wide sum = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& here = points[i];
        const Point& next = points[(i + 1) % points.size()];
        sum += Wide(here.x) * Wide(next.y) - Wide(next.x) * Wide(here.y);
    }
    return sum;
}

std::vector<Point> drop_repeated(const std::vector<Point>& points) {
    std::vector<Point> kept;
    for (const Point& point : points) {
        if (kept.empty() || !(kept.back() == point)) kept.push_back(point);
    }
    while (kept.size() > 1 && kept.front() == kept.back()) kept.pop_back();
    return kept;
}

std::string format_points(const std::vector<Point>& points) {
    std::string text;
    for (const Point& point : points) {
        if (!text.empty()) text += ' ';
        text += std::to_string(point.x) + "," + std::to_string(point.y);
    }
    return text;
}

// ==========================================================================
// Rectangle union outline
// ==========================================================================

// Outline of the union of rectangles, counter-clockwise. A union with a hole, a
// second component or two parts meeting only at a corner has no single outline.
std::vector<Point> union_outline(const std::vector<Rect>& rects) {
    std::vector<Coord> xs;
    std::vector<Coord> ys;
    for (const Rect& rect : rects) {
        xs.insert(xs.end(), {rect.x0, rect.x1});
        ys.insert(ys.end(), {rect.y0, rect.y1});
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

    const std::size_t columns = xs.size() - 1;
    const std::size_t rows = ys.size() - 1;
    std::vector<char> filled(columns * rows, 0);
    for (const Rect& rect : rects) {
        const std::size_t i0 = std::lower_bound(xs.begin(), xs.end(), rect.x0) - xs.begin();
        const std::size_t i1 = std::lower_bound(xs.begin(), xs.end(), rect.x1) - xs.begin();
        const std::size_t j0 = std::lower_bound(ys.begin(), ys.end(), rect.y0) - ys.begin();
        const std::size_t j1 = std::lower_bound(ys.begin(), ys.end(), rect.y1) - ys.begin();
        for (std::size_t i = i0; i < i1; ++i) {
            for (std::size_t j = j0; j < j1; ++j) filled[i * rows + j] = 1;
        }
    }
    auto inside = [&](std::ptrdiff_t i, std::ptrdiff_t j) {
        if (i < 0 || j < 0 || i >= std::ptrdiff_t(columns) || j >= std::ptrdiff_t(rows)) return false;
        return filled[std::size_t(i) * rows + std::size_t(j)] != 0;
    };

    // boundary edges with the filled side on the left
    std::map<Point, Point> next;
    std::size_t edges = 0;
    auto add_edge = [&](Point from, Point to) {
        if (!next.emplace(from, to).second) {
            throw std::invalid_argument("shape touches itself at " + format_points({from}));
        }
        ++edges;
    };
    for (std::ptrdiff_t i = 0; i < std::ptrdiff_t(columns); ++i) {
        for (std::ptrdiff_t j = 0; j < std::ptrdiff_t(rows); ++j) {
            if (!inside(i, j)) continue;
            const Point lower_left{xs[i], ys[j]};
            const Point lower_right{xs[i + 1], ys[j]};
            const Point upper_right{xs[i + 1], ys[j + 1]};
            const Point upper_left{xs[i], ys[j + 1]};
            if (!inside(i, j - 1)) add_edge(lower_left, lower_right);
            if (!inside(i + 1, j)) add_edge(lower_right, upper_right);
            if (!inside(i, j + 1)) add_edge(upper_right, upper_left);
            if (!inside(i - 1, j)) add_edge(upper_left, lower_left);
        }
    }
    if (next.empty()) throw std::invalid_argument("shape of zero area");

    std::vector<Point> outline;
    Point at = next.begin()->first;
    do {
        outline.push_back(at);
        at = next.at(at);
    } while (!(at == outline.front()) && outline.size() <= edges);
    if (outline.size() != edges) throw std::invalid_argument("shape has a hole or several parts");
    return outline;
}

}  // namespace

// ==========================================================================
// Rectangles and polygons
// ==========================================================================

Rect::Rect(Coord left, Coord bottom, Coord right, Coord top)
    : x0(std::min(left, right)), y0(std::min(bottom, top)), x1(std::max(left, right)), y1(std::max(bottom, top)) {}

bool Rect::overlaps(const Rect& other) const {
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

bool Rect::contains(const Rect& other) const {
    return x0 <= other.x0 && other.x1 <= x1 && y0 <= other.y0 && other.y1 <= y1;
}

Rect between(const Rect& a, const Rect& b) {
    Coord x0 = std::min(a.x1, b.x1), x1 = std::max(a.x0, b.x0);
    Coord y0 = std::min(a.y1, b.y1), y1 = std::max(a.y0, b.y0);
    if (x0 > x1) {
        x0 = std::max(a.x0, b.x0);
        x1 = std::min(a.x1, b.x1);
    }
    if (y0 > y1) {
        y0 = std::max(a.y0, b.y0);
        y1 = std::min(a.y1, b.y1);
    }
    return Rect(x0, y0, x1, y1);
}

Rect bounding(const Rect& a, const Rect& b) {
    return Rect(std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1));
}

double distance(const Rect& a, const Rect& b) {
    double dx = static_cast<double>(std::max<Coord>(0, std::max(a.x0, b.x0) - std::min(a.x1, b.x1)));
    double dy = static_cast<double>(std::max<Coord>(0, std::max(a.y0, b.y0) - std::min(a.y1, b.y1)));
    return std::sqrt(dx * dx + dy * dy);
}

Polygon Polygon::from_rect(const Rect& rect) {
    return Polygon{{{rect.x0, rect.y0}, {rect.x1, rect.y0}, {rect.x1, rect.y1}, {rect.x0, rect.y1}}};
}

long double Polygon::area2() const {
    return static_cast<long double>(twice_area(points));
}

Rect Polygon::bbox() const {
    if (points.empty()) return Rect();
    Coord left = points.front().x, right = left;
    Coord bottom = points.front().y, top = bottom;
    for (const Point& point : points) {
        left = std::min(left, point.x);
        right = std::max(right, point.x);
        bottom = std::min(bottom, point.y);
        top = std::max(top, point.y);
    }
    return Rect(left, bottom, right, top);
}

Polygon canonical(const Polygon& polygon) {
    std::vector<Point> hull = drop_repeated(polygon.points);

    // Removing collinear points can leave new repeats and spikes, so repeat until stable
    while (hull.size() >= 3) {
        std::vector<Point> kept;
        for (std::size_t i = 0; i < hull.size(); ++i) {
            const Point& before = hull[(i + hull.size() - 1) % hull.size()];
            const Point& after = hull[(i + 1) % hull.size()];
            if (cross(before, hull[i], after) != 0) kept.push_back(hull[i]);
        }
        if (kept.size() == hull.size()) break;
        hull = drop_repeated(kept);
    }

    if (hull.size() < 3) throw std::invalid_argument("degenerate polygon " + format_points(polygon.points));
    const Wide area = twice_area(hull);
    if (area == 0) throw std::invalid_argument("polygon of zero area " + format_points(polygon.points));
    if (area < 0) std::reverse(hull.begin(), hull.end());
    std::rotate(hull.begin(), std::min_element(hull.begin(), hull.end()), hull.end());
    return Polygon{hull};
}

// ==========================================================================
// Paths
// ==========================================================================

// The outline is built twice: as the union of the segment rectangles, and as the
// mitred offset walk that KLayout and gdstk use for a GDS PATH. They differ only
// when the path overlaps or reverses on itself, which is refused.
Polygon Path::to_polygon() const {
    std::vector<Point> spine;
    for (const Point& point : points) {
        if (spine.empty() || !(spine.back() == point)) spine.push_back(point);
    }
    if (points.size() < 2 || spine.size() < 2) throw std::invalid_argument("path needs at least two distinct points");
    if (width <= 0 || width % 2 != 0) {
        throw std::invalid_argument("path width " + std::to_string(width) + " is not a positive even number");
    }
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        if (points[i].x != points[i + 1].x && points[i].y != points[i + 1].y) {
            throw std::invalid_argument("path segment " + format_points({points[i], points[i + 1]}) +
                                        " is not axis-parallel");
        }
    }

    const Coord half = width / 2;
    const Coord end_extension = extended ? half : 0;
    const std::size_t segments = spine.size() - 1;

    // unit directions and left normals
    std::vector<Point> direction(segments);
    for (std::size_t i = 0; i < segments; ++i) {
        const Coord dx = spine[i + 1].x - spine[i].x;
        const Coord dy = spine[i + 1].y - spine[i].y;
        direction[i] = Point{(dx > 0) - (dx < 0), (dy > 0) - (dy < 0)};
    }
    auto left_normal = [&](std::size_t i) { return Point{-direction[i].y, direction[i].x}; };

    // segment rectangles
    std::vector<Rect> rects;
    for (std::size_t i = 0; i < segments; ++i) {
        const Coord before = i == 0 ? end_extension : half;
        const Coord after = i + 1 == segments ? end_extension : half;
        const Point start{spine[i].x - direction[i].x * before, spine[i].y - direction[i].y * before};
        const Point end{spine[i + 1].x + direction[i].x * after, spine[i + 1].y + direction[i].y * after};
        Rect rect(start.x, start.y, end.x, end.y);
        rects.push_back(direction[i].x != 0 ? rect.grown(0, half) : rect.grown(half, 0));
    }
    const std::vector<Point> outline = union_outline(rects);

    // mitred offset walk
    std::vector<Point> left;
    std::vector<Point> right;
    for (std::size_t i = 0; i < spine.size(); ++i) {
        Point offset;
        Point shift;
        if (i == 0 || i == segments) {
            const std::size_t segment = i == 0 ? 0 : segments - 1;
            const Point normal = left_normal(segment);
            const Coord sign = i == 0 ? -1 : 1;
            offset = Point{normal.x * half, normal.y * half};
            shift = Point{sign * direction[segment].x * end_extension, sign * direction[segment].y * end_extension};
        } else {
            const Point incoming = left_normal(i - 1);
            const Point outgoing = left_normal(i);
            if (incoming.x == -outgoing.x && incoming.y == -outgoing.y) {
                throw std::invalid_argument("path reverses at " + format_points({spine[i]}));
            }
            offset = incoming == outgoing ? Point{incoming.x * half, incoming.y * half}
                                          : Point{(incoming.x + outgoing.x) * half, (incoming.y + outgoing.y) * half};
        }
        const Point base{spine[i].x + shift.x, spine[i].y + shift.y};
        left.push_back(Point{base.x + offset.x, base.y + offset.y});
        right.push_back(Point{base.x - offset.x, base.y - offset.y});
    }
    std::vector<Point> walk(right.begin(), right.end());
    walk.insert(walk.end(), left.rbegin(), left.rend());

    const Polygon result = canonical(Polygon{outline});
    if (!(canonical(Polygon{walk}).points == result.points)) {
        throw std::invalid_argument("path " + format_points(points) + " overlaps itself");
    }
    return result;
}

// ==========================================================================
// Transforms
// ==========================================================================

namespace {

int normal_turns(int quarter_turns) {
    return ((quarter_turns % 4) + 4) % 4;
}

Point rotated(const Point& point, int quarter_turns) {
    switch (normal_turns(quarter_turns)) {
        case 1: return Point{-point.y, point.x};
        case 2: return Point{-point.x, -point.y};
        case 3: return Point{point.y, -point.x};
        default: return point;
    }
}

}  // namespace

Point Transform::apply(const Point& point) const {
    const Point mirrored{point.x, mirror_x ? -point.y : point.y};
    const Point turned = rotated(mirrored, quarter_turns);
    return Point{turned.x + offset.x, turned.y + offset.y};
}

// A mirror about x turns a later rotation the other way (M R(a) = R(-a) M)
Transform Transform::then(const Transform& outer) const {
    Transform combined;
    combined.mirror_x = mirror_x != outer.mirror_x;
    combined.quarter_turns = normal_turns(outer.mirror_x ? outer.quarter_turns - quarter_turns
                                                         : outer.quarter_turns + quarter_turns);
    combined.offset = outer.apply(offset);
    return combined;
}

// ==========================================================================
// Cells
// ==========================================================================

void Cell::add(const Layer& layer, const Rect& rect) {
    shapes_[layer].polygons.push_back(Polygon::from_rect(rect));
}

void Cell::add(const Layer& layer, const Polygon& polygon) {
    shapes_[layer].polygons.push_back(polygon);
}

void Cell::add(const Layer& layer, const Path& path) {
    shapes_[layer].paths.push_back(path);
}

void Cell::add(const Layer& layer, const Label& label) {
    shapes_[layer].labels.push_back(label);
}

namespace {

using Flat = std::map<Layer, LayerShapes>;

void place(Flat& target, const Flat& source, const Transform& transform) {
    for (const auto& [layer, shapes] : source) {
        LayerShapes& placed = target[layer];
        for (const Polygon& polygon : shapes.polygons) {
            Polygon moved;
            moved.points.reserve(polygon.points.size());
            for (const Point& point : polygon.points) moved.points.push_back(transform.apply(point));
            placed.polygons.push_back(std::move(moved));
        }
        for (const Label& label : shapes.labels) {
            placed.labels.push_back(Label{transform.apply(label.position), label.text});
        }
    }
}

const Flat& flatten(const Cell& cell, std::map<const Cell*, Flat>& done, std::set<const Cell*>& open) {
    const auto found = done.find(&cell);
    if (found != done.end()) return found->second;
    if (!open.insert(&cell).second) throw std::runtime_error("cell " + cell.name() + " references itself");

    Flat flat;
    for (const auto& [layer, shapes] : cell.shapes()) {
        LayerShapes& own = flat[layer];
        own.polygons = shapes.polygons;
        for (const Path& path : shapes.paths) own.polygons.push_back(path.to_polygon());
        own.labels = shapes.labels;
    }
    for (const CellRef& ref : cell.refs()) {
        if (ref.cell == nullptr) throw std::runtime_error("cell " + cell.name() + " holds a reference to no cell");
        place(flat, flatten(*ref.cell, done, open), ref.transform);
    }

    // Array steps are in this cell's coordinates and are not turned by the
    // array's orientation, as the lattice points of a GDS AREF
    for (const CellArray& array : cell.arrays()) {
        if (array.cell == nullptr) throw std::runtime_error("cell " + cell.name() + " holds an array of no cell");
        if (array.columns < 1 || array.rows < 1) {
            throw std::runtime_error("cell " + cell.name() + " holds an array of " + std::to_string(array.columns) +
                                     " by " + std::to_string(array.rows));
        }
        const Flat& child = flatten(*array.cell, done, open);
        for (int column = 0; column < array.columns; ++column) {
            for (int row = 0; row < array.rows; ++row) {
                Transform element = array.transform;
                element.offset.x += array.column_step.x * column + array.row_step.x * row;
                element.offset.y += array.column_step.y * column + array.row_step.y * row;
                place(flat, child, element);
            }
        }
    }

    open.erase(&cell);
    return done.emplace(&cell, std::move(flat)).first->second;
}

}  // namespace

std::map<Layer, LayerShapes> Cell::flattened() const {
    std::map<const Cell*, Flat> done;
    std::set<const Cell*> open;
    return flatten(*this, done, open);
}

}  // namespace sumcell
