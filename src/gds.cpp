// ==========================================================================
// gds.cpp  GDSII stream writer and canonical polygon dump
// ==========================================================================
#include "gds.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>
#include <tuple>

namespace sumcell {

namespace {

// ==========================================================================
// Record types
// ==========================================================================

enum Record : std::uint8_t {
    HEADER   = 0x00,
    BGNLIB   = 0x01,
    LIBNAME  = 0x02,
    UNITS    = 0x03,
    ENDLIB   = 0x04,
    BGNSTR   = 0x05,
    STRNAME  = 0x06,
    ENDSTR   = 0x07,
    BOUNDARY = 0x08,
    PATH     = 0x09,
    SREF     = 0x0A,
    AREF     = 0x0B,
    TEXT     = 0x0C,
    LAYER    = 0x0D,
    DATATYPE = 0x0E,
    WIDTH    = 0x0F,
    XY       = 0x10,
    ENDEL    = 0x11,
    SNAME    = 0x12,
    COLROW   = 0x13,
    TEXTTYPE = 0x16,
    STRING   = 0x19,
    STRANS   = 0x1A,
    ANGLE    = 0x1C,
    PATHTYPE = 0x21,
};

enum DataType : std::uint8_t {
    NO_DATA  = 0x00,
    BITS     = 0x01,
    INT16    = 0x02,
    INT32    = 0x03,
    REAL8    = 0x05,
    ASCII    = 0x06,
};

constexpr std::size_t RECORD_LIMIT = 65535;

// creation and modification time of every library and cell, so that the stream is reproducible
const std::vector<std::int64_t> TIMESTAMPS = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};


// ==========================================================================
// Payload encoding
// ==========================================================================

void put16(std::vector<std::uint8_t>& bytes, std::int64_t value) {
    if (value < std::numeric_limits<std::int16_t>::min() || value > std::numeric_limits<std::int16_t>::max()) {
        throw std::out_of_range("GDS 2-byte value " + std::to_string(value) + " out of range");
    }
    const auto word = static_cast<std::uint16_t>(static_cast<std::int16_t>(value));
    bytes.push_back(static_cast<std::uint8_t>(word >> 8));
    bytes.push_back(static_cast<std::uint8_t>(word & 0xFF));
}

void put32(std::vector<std::uint8_t>& bytes, std::int64_t value) {
    if (value < std::numeric_limits<std::int32_t>::min() || value > std::numeric_limits<std::int32_t>::max()) {
        throw std::out_of_range("GDS coordinate " + std::to_string(value) + " does not fit in 4 bytes");
    }
    const auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
    for (int shift = 24; shift >= 0; shift -= 8) bytes.push_back(static_cast<std::uint8_t>((word >> shift) & 0xFF));
}

std::vector<std::uint8_t> int16s(const std::vector<std::int64_t>& values) {
    std::vector<std::uint8_t> bytes;
    for (std::int64_t value : values) put16(bytes, value);
    return bytes;
}

std::vector<std::uint8_t> points(const std::vector<Point>& list) {
    std::vector<std::uint8_t> bytes;
    for (const Point& point : list) {
        put32(bytes, point.x);
        put32(bytes, point.y);
    }
    return bytes;
}

std::vector<std::uint8_t> ascii(const std::string& text) {
    if (text.empty()) throw std::invalid_argument("empty GDS string");
    std::vector<std::uint8_t> bytes(text.begin(), text.end());
    if (bytes.size() % 2) bytes.push_back(0);
    return bytes;
}

// ==========================================================================
// Stream writer
// ==========================================================================

class Writer {
public:
    explicit Writer(std::ostream& out) : out_(out) {}

    void record(std::uint8_t type, std::uint8_t datatype, const std::vector<std::uint8_t>& payload = {}) {
        const std::vector<std::uint8_t> bytes = gds_record(type, datatype, payload);
        out_.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
        if (!out_) throw std::runtime_error("cannot write GDS stream");
    }

    void layer(std::uint8_t kind, const Layer& layer) {
        if (layer.number < 0 || layer.datatype < 0) {
            throw std::out_of_range("GDS layer " + std::to_string(layer.number) + "/" + std::to_string(layer.datatype));
        }
        record(LAYER, INT16, int16s({layer.number}));
        record(kind, INT16, int16s({layer.datatype}));
    }

    void orientation(const Transform& transform) {
        const int turns = ((transform.quarter_turns % 4) + 4) % 4;
        if (!transform.mirror_x && turns == 0) return;
        record(STRANS, BITS, {static_cast<std::uint8_t>(transform.mirror_x ? 0x80 : 0x00), 0x00});
        if (turns != 0) record(ANGLE, REAL8, gds_real8(90.0 * turns));
    }

    void cell(const Cell& cell) {
        record(BGNSTR, INT16, int16s(TIMESTAMPS));
        record(STRNAME, ASCII, ascii(cell.name()));

        for (const auto& [layer, shapes] : cell.shapes()) {
            for (const Polygon& polygon : shapes.polygons) {
                if (polygon.points.size() < 3) {
                    throw std::invalid_argument("polygon of " + std::to_string(polygon.points.size()) +
                                                " points in cell " + cell.name());
                }
                std::vector<Point> closed = polygon.points;
                closed.push_back(closed.front());
                record(BOUNDARY, NO_DATA);
                this->layer(DATATYPE, layer);
                record(XY, INT32, points(closed));
                record(ENDEL, NO_DATA);
            }
            for (const Path& path : shapes.paths) {
                // refuse a path that KLayout and gdstk would outline differently from the dump
                path.to_polygon();
                record(PATH, NO_DATA);
                this->layer(DATATYPE, layer);
                record(PATHTYPE, INT16, int16s({path.extended ? 2 : 0}));
                std::vector<std::uint8_t> width;
                put32(width, path.width);
                record(WIDTH, INT32, width);
                record(XY, INT32, points(path.points));
                record(ENDEL, NO_DATA);
            }
            for (const Label& label : shapes.labels) {
                record(TEXT, NO_DATA);
                this->layer(TEXTTYPE, layer);
                record(XY, INT32, points({label.position}));
                record(STRING, ASCII, ascii(label.text));
                record(ENDEL, NO_DATA);
            }
        }

        for (const CellRef& ref : cell.refs()) {
            record(SREF, NO_DATA);
            record(SNAME, ASCII, ascii(ref.cell->name()));
            orientation(ref.transform);
            record(XY, INT32, points({ref.transform.offset}));
            record(ENDEL, NO_DATA);
        }

        // AREF lattice corners are in the parent's coordinates, as Cell::flattened places them
        for (const CellArray& array : cell.arrays()) {
            const Point origin = array.transform.offset;
            const Point column_corner{origin.x + array.column_step.x * array.columns,
                                      origin.y + array.column_step.y * array.columns};
            const Point row_corner{origin.x + array.row_step.x * array.rows, origin.y + array.row_step.y * array.rows};
            record(AREF, NO_DATA);
            record(SNAME, ASCII, ascii(array.cell->name()));
            orientation(array.transform);
            record(COLROW, INT16, int16s({array.columns, array.rows}));
            record(XY, INT32, points({origin, column_corner, row_corner}));
            record(ENDEL, NO_DATA);
        }

        record(ENDSTR, NO_DATA);
    }

private:
    std::ostream& out_;
};

// children before parents, each cell once
void collect(const Cell& cell, std::vector<const Cell*>& order, std::set<const Cell*>& open,
             std::map<std::string, const Cell*>& names) {
    const auto named = names.find(cell.name());
    if (named != names.end()) {
        if (named->second != &cell) throw std::runtime_error("two different cells are named " + cell.name());
        return;
    }
    if (!open.insert(&cell).second) throw std::runtime_error("cell " + cell.name() + " references itself");

    std::vector<const Cell*> children;
    for (const CellRef& ref : cell.refs()) children.push_back(ref.cell);
    for (const CellArray& array : cell.arrays()) {
        if (array.columns < 1 || array.rows < 1) {
            throw std::runtime_error("cell " + cell.name() + " holds an array of " + std::to_string(array.columns) +
                                     " by " + std::to_string(array.rows));
        }
        children.push_back(array.cell);
    }
    for (const Cell* child : children) {
        if (child == nullptr) throw std::runtime_error("cell " + cell.name() + " references no cell");
        collect(*child, order, open, names);
    }

    open.erase(&cell);
    names.emplace(cell.name(), &cell);
    order.push_back(&cell);
}

std::string point_text(const Point& point) {
    return std::to_string(point.x) + "," + std::to_string(point.y);
}

}  // namespace

// ==========================================================================
// Public functions
// ==========================================================================

std::vector<std::uint8_t> gds_real8(double value) {
    if (!std::isfinite(value)) throw std::invalid_argument("GDS real of a value that is not finite");
    std::vector<std::uint8_t> bytes(8, 0);
    if (value == 0) return bytes;

    const bool negative = value < 0;
    long double magnitude = std::fabs(static_cast<long double>(value));
    int exponent = 64;
    while (magnitude >= 1) {
        magnitude /= 16;
        ++exponent;
    }
    while (magnitude < 1.0L / 16) {
        magnitude *= 16;
        --exponent;
    }

    // The 53 significant bits of a double fit the 56-bit mantissa, so no rounding is needed
    const auto mantissa = static_cast<std::uint64_t>(std::ldexp(magnitude, 56));
    if (exponent < 0 || exponent > 127) throw std::out_of_range("value out of the GDS real range");

    bytes[0] = static_cast<std::uint8_t>((negative ? 0x80 : 0x00) | exponent);
    for (int i = 1; i < 8; ++i) bytes[i] = static_cast<std::uint8_t>((mantissa >> (8 * (7 - i))) & 0xFF);
    return bytes;
}

std::vector<std::uint8_t> gds_record(std::uint8_t record, std::uint8_t datatype,
                                     const std::vector<std::uint8_t>& payload) {
    const std::size_t length = payload.size() + 4;
    if (length > RECORD_LIMIT || length % 2) {
        throw std::length_error("GDS record of " + std::to_string(length) + " bytes");
    }
    std::vector<std::uint8_t> bytes = {static_cast<std::uint8_t>(length >> 8), static_cast<std::uint8_t>(length & 0xFF),
                                       record, datatype};
    bytes.insert(bytes.end(), payload.begin(), payload.end());
    return bytes;
}

void write_gds(std::ostream& out, const std::string& library, const Cell& top) {
    std::vector<const Cell*> order;
    std::set<const Cell*> open;
    std::map<std::string, const Cell*> names;
    collect(top, order, open, names);

    Writer writer(out);
    writer.record(HEADER, INT16, int16s({600}));
    writer.record(BGNLIB, INT16, int16s(TIMESTAMPS));
    writer.record(LIBNAME, ASCII, ascii(library));
    std::vector<std::uint8_t> units = gds_real8(1e-3);
    std::vector<std::uint8_t> metres = gds_real8(1e-9);
    units.insert(units.end(), metres.begin(), metres.end());
    writer.record(UNITS, REAL8, units);
    for (const Cell* cell : order) writer.cell(*cell);
    writer.record(ENDLIB, NO_DATA);
}

void write_dump(std::ostream& out, const Cell& top) {
    using Line = std::tuple<int, int, std::string>;
    std::vector<Line> lines;
    for (const auto& [layer, shapes] : top.flattened()) {
        const std::string tag = std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
        for (const Polygon& polygon : shapes.polygons) {
            std::string line = "polygon " + tag;
            for (const Point& point : canonical(polygon).points) line += " " + point_text(point);
            lines.emplace_back(layer.number, layer.datatype, line);
        }
        for (const Label& label : shapes.labels) {
            const bool blank = std::any_of(label.text.begin(), label.text.end(),
                                           [](unsigned char character) { return std::isspace(character) != 0; });
            if (label.text.empty() || blank) {
                throw std::invalid_argument("label '" + label.text + "' on " + tag + " is empty or holds white space");
            }
            lines.emplace_back(layer.number, layer.datatype,
                               "text " + tag + " " + point_text(label.position) + " " + label.text);
        }
    }
    std::sort(lines.begin(), lines.end());

    out << "# sumcell polygon dump\n";
    out << "cell " << top.name() << "\n";
    for (const Line& line : lines) out << std::get<2>(line) << "\n";
    if (!out) throw std::runtime_error("cannot write polygon dump");
}

}  // namespace sumcell
