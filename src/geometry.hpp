// ==========================================================================
// geometry.hpp  integer-nanometre shapes, cells and references
// ==========================================================================
#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace sumcell {

using Coord = std::int64_t;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
    bool operator<(const Point& other) const { return x < other.x || (x == other.x && y < other.y); }
};

struct Layer {
    int number   = 0;
    int datatype = 0;
    bool operator==(const Layer& other) const { return number == other.number && datatype == other.datatype; }
    bool operator<(const Layer& other) const {
        return number < other.number || (number == other.number && datatype < other.datatype);
    }
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Rect() = default;
    Rect(Coord left, Coord bottom, Coord right, Coord top);
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect grown(Coord dx, Coord dy) const { return Rect(x0 - dx, y0 - dy, x1 + dx, y1 + dy); }
    bool overlaps(const Rect& other) const;
    bool contains(const Rect& other) const;
};

Rect bounding(const Rect& a, const Rect& b);
double distance(const Rect& a, const Rect& b);  // Euclidean gap between edges, 0 where they touch or overlap
// the region between two rectangles that do not touch: the strip where their projections overlap, or the
// corner box between them
Rect between(const Rect& a, const Rect& b);

struct Polygon {
    std::vector<Point> points;
    static Polygon from_rect(const Rect& rect);
    long double area2() const;  // twice the signed area
    Rect bbox() const;
};

struct Path {
    std::vector<Point> points;
    Coord width = 0;
    bool extended = false;  // GDS pathtype 2 when true, else 0
    Polygon to_polygon() const;  // Manhattan paths only; throws otherwise
};

struct Label {
    Point position;
    std::string text;
};

// orientation: rotation in multiples of 90 degrees, counter-clockwise, applied after an optional
// mirror about the x axis, then the offset (GDS STRANS order)
struct Transform {
    bool mirror_x = false;
    int quarter_turns = 0;
    Point offset;
    Point apply(const Point& point) const;
    Transform then(const Transform& outer) const;  // this first, then outer
};

class Cell;

struct CellRef {
    const Cell* cell = nullptr;
    Transform transform;
};

struct CellArray {
    const Cell* cell = nullptr;
    Transform transform;
    int columns = 1;
    int rows = 1;
    Point column_step;  // displacement between columns, before the transform's offset
    Point row_step;
};

struct LayerShapes {
    std::vector<Polygon> polygons;
    std::vector<Path> paths;
    std::vector<Label> labels;
};

class Cell {
public:
    explicit Cell(std::string name) : name_(std::move(name)) {}
    const std::string& name() const { return name_; }

    void add(const Layer& layer, const Rect& rect);
    void add(const Layer& layer, const Polygon& polygon);
    void add(const Layer& layer, const Path& path);
    void add(const Layer& layer, const Label& label);
    void add(const CellRef& ref) { refs_.push_back(ref); }
    void add(const CellArray& array) { arrays_.push_back(array); }

    const std::map<Layer, LayerShapes>& shapes() const { return shapes_; }
    const std::vector<CellRef>& refs() const { return refs_; }
    const std::vector<CellArray>& arrays() const { return arrays_; }

    // every polygon and label of this cell and below, in this cell's coordinates
    std::map<Layer, LayerShapes> flattened() const;

private:
    std::string name_;
    std::map<Layer, LayerShapes> shapes_;
    std::vector<CellRef> refs_;
    std::vector<CellArray> arrays_;
};

// canonical polygon: no repeated or collinear points, counter-clockwise, starting at the least (x, y)
Polygon canonical(const Polygon& polygon);

}  // namespace sumcell
