// ==========================================================================
// test_sumcell.cpp  unit tests of geometry, GDS, rules and LEF
// ==========================================================================
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <limits>
#include <sstream>

#include "check.hpp"
#include "gds.hpp"
#include "geometry.hpp"
#include "lef.hpp"
#include "rules.hpp"

using namespace sumcell;

namespace {

// ==========================================================================
// Helpers
// ==========================================================================

const Layer ACTIVE{1, 0};
const Layer METAL1{8, 0};
const Layer METAL1_TEXT{8, 25};
const Layer METAL2{10, 0};

std::string hex(const std::vector<std::uint8_t>& bytes) {
    std::ostringstream text;
    for (std::size_t i = 0; i < bytes.size(); ++i) {
        text << (i ? " " : "") << std::uppercase << std::hex << std::setw(2) << std::setfill('0') << int(bytes[i]);
    }
    return text.str();
}

std::string point_list(const Polygon& polygon) {
    std::string text;
    for (const Point& point : polygon.points) {
        text += (text.empty() ? "" : " ") + std::to_string(point.x) + "," + std::to_string(point.y);
    }
    return text;
}

std::string dump(const Cell& cell) {
    std::ostringstream out;
    write_dump(out, cell);
    return out.str();
}

std::string gds(const Cell& cell, const std::string& library = "LIB") {
    std::ostringstream out;
    write_gds(out, library, cell);
    return out.str();
}

struct Record {
    int type;
    int datatype;
    std::vector<std::uint8_t> payload;
};

std::vector<Record> records(const std::string& stream) {
    std::vector<Record> list;
    std::size_t at = 0;
    while (at + 4 <= stream.size()) {
        const std::size_t length = (std::uint8_t(stream[at]) << 8) | std::uint8_t(stream[at + 1]);
        if (length < 4 || at + length > stream.size()) throw std::runtime_error("broken record");
        Record record{std::uint8_t(stream[at + 2]), std::uint8_t(stream[at + 3]), {}};
        record.payload.assign(stream.begin() + at + 4, stream.begin() + at + length);
        list.push_back(record);
        at += length;
    }
    if (at != stream.size()) throw std::runtime_error("stream ends inside a record");
    return list;
}

std::vector<std::int32_t> int32s(const std::vector<std::uint8_t>& payload) {
    std::vector<std::int32_t> values;
    for (std::size_t i = 0; i + 3 < payload.size(); i += 4) {
        const std::uint32_t word = (std::uint32_t(payload[i]) << 24) | (std::uint32_t(payload[i + 1]) << 16) |
                                   (std::uint32_t(payload[i + 2]) << 8) | std::uint32_t(payload[i + 3]);
        values.push_back(static_cast<std::int32_t>(word));
    }
    return values;
}

std::string join(const std::vector<std::int32_t>& values) {
    std::string text;
    for (std::int32_t value : values) text += (text.empty() ? "" : " ") + std::to_string(value);
    return text;
}

std::string ascii(const std::vector<std::uint8_t>& payload) {
    std::string text(payload.begin(), payload.end());
    while (!text.empty() && text.back() == '\0') text.pop_back();
    return text;
}

long double decode_real8(const std::vector<std::uint8_t>& bytes) {
    std::uint64_t mantissa = 0;
    for (int i = 1; i < 8; ++i) mantissa = (mantissa << 8) | bytes[i];
    const int exponent = (bytes[0] & 0x7F) - 64;
    const long double magnitude = std::ldexp(static_cast<long double>(mantissa), 4 * exponent - 56);
    return bytes[0] & 0x80 ? -magnitude : magnitude;
}

RuleTable table(const std::string& text, const std::string& source = "unit.tsv") {
    std::istringstream in(text);
    return RuleTable::read(in, source);
}

// L-shaped polygon with arms of unequal length, so that each orientation differs
Cell leaf_cell() {
    Cell leaf("leaf");
    leaf.add(METAL1, Polygon{{{0, 0}, {400, 0}, {400, 100}, {100, 100}, {100, 300}, {0, 300}}});
    leaf.add(METAL1_TEXT, Label{{50, 200}, "A"});
    return leaf;
}

}  // namespace

// ==========================================================================
// GDS records
// ==========================================================================

TEST(header_record_bytes) {
    CHECK_EQUAL(hex(gds_record(0x00, 0x02, {0x02, 0x58})), "00 06 00 02 02 58");
    CHECK_EQUAL(hex(gds_record(0x04, 0x00, {})), "00 04 04 00");
}

TEST(real8_known_values) {
    CHECK_EQUAL(hex(gds_real8(1.0)), "41 10 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(0.5)), "40 80 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(-2.0)), "C1 20 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(90.0)), "42 5A 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(0.0)), "00 00 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(0.0625)), "40 10 00 00 00 00 00 00");
    CHECK_EQUAL(hex(gds_real8(0.1)), "40 19 99 99 99 99 99 9A");

    // the bytes that KLayout writes in the UNITS record
    CHECK_EQUAL(hex(gds_real8(1e-3)), "3E 41 89 37 4B C6 A7 F0");
    CHECK_EQUAL(hex(gds_real8(1e-9)), "39 44 B8 2F A0 9B 5A 54");
}

TEST(real8_round_trip) {
    for (double value : {1.0, -1.0, 0.1, 1e-3, 1e-9, 1e-6, 123456.789, 270.0, 1e30, -3.5e-40}) {
        CHECK_EQUAL(static_cast<double>(decode_real8(gds_real8(value))), value);
    }
    CHECK_THROWS(std::invalid_argument, gds_real8(std::numeric_limits<double>::infinity()), "finite");
    CHECK_THROWS(std::out_of_range, gds_real8(1e80), "range");
}

TEST(record_length_limit) {
    CHECK_EQUAL(gds_record(0x10, 0x03, std::vector<std::uint8_t>(65530)).size(), std::size_t(65534));
    CHECK_THROWS(std::length_error, gds_record(0x10, 0x03, std::vector<std::uint8_t>(65532)), "65536");
    CHECK_THROWS(std::length_error, gds_record(0x06, 0x06, std::vector<std::uint8_t>(3)), "7 bytes");
}

TEST(library_header_and_units) {
    Cell cell("top");
    cell.add(ACTIVE, Rect(0, 0, 100, 200));
    const std::vector<Record> list = records(gds(cell, "ABC"));
    CHECK(list.size() >= 5);
    CHECK_EQUAL(list[0].type, 0x00);
    CHECK_EQUAL(hex(list[0].payload), "02 58");
    CHECK_EQUAL(list[1].type, 0x01);
    CHECK_EQUAL(list[1].payload.size(), std::size_t(24));
    CHECK_EQUAL(list[2].type, 0x02);
    CHECK_EQUAL(list.back().type, 0x04);

    const std::string stream = gds(cell, "ABC");
    std::vector<std::uint8_t> bytes(stream.begin(), stream.end());
    const std::vector<std::uint8_t> library(bytes.begin() + 34, bytes.begin() + 42);
    CHECK_EQUAL(hex(library), "00 08 02 06 41 42 43 00");
    const std::vector<std::uint8_t> units(bytes.begin() + 42, bytes.begin() + 62);
    CHECK_EQUAL(hex(units), "00 14 03 05 3E 41 89 37 4B C6 A7 F0 39 44 B8 2F A0 9B 5A 54");
}

TEST(odd_and_even_strings) {
    Cell odd("odd");
    odd.add(METAL1_TEXT, Label{{5, 7}, "VDD"});
    const std::vector<Record> list = records(gds(odd, "EVEN"));
    bool found_name = false;
    bool found_text = false;
    for (const Record& record : list) {
        if (record.type == 0x06) {
            CHECK_EQUAL(hex(record.payload), "6F 64 64 00");
            found_name = true;
        }
        if (record.type == 0x19) {
            CHECK_EQUAL(hex(record.payload), "56 44 44 00");
            found_text = true;
        }
        if (record.type == 0x02) CHECK_EQUAL(hex(record.payload), "45 56 45 4E");
    }
    CHECK(found_name);
    CHECK(found_text);
}

TEST(boundary_record_closes_polygon) {
    Cell cell("box");
    cell.add(METAL1, Rect(100, 200, -50, 0));
    const std::vector<Record> list = records(gds(cell));
    std::vector<int> types;
    for (const Record& record : list) types.push_back(record.type);
    const std::vector<int> expected = {0x00, 0x01, 0x02, 0x03, 0x05, 0x06, 0x08, 0x0D, 0x0E, 0x10, 0x11, 0x07, 0x04};
    CHECK(types == expected);
    for (const Record& record : list) {
        if (record.type == 0x10) CHECK_EQUAL(join(int32s(record.payload)), "-50 0 100 0 100 200 -50 200 -50 0");
        if (record.type == 0x0D) CHECK_EQUAL(hex(record.payload), "00 08");
    }
}

TEST(path_record) {
    Cell cell("wire");
    cell.add(METAL1, Path{{{0, 0}, {1000, 0}, {1000, 800}}, 160, true});
    bool found = false;
    for (const Record& record : records(gds(cell))) {
        if (record.type == 0x21) CHECK_EQUAL(hex(record.payload), "00 02");
        if (record.type == 0x0F) CHECK_EQUAL(hex(record.payload), "00 00 00 A0");
        if (record.type == 0x10) {
            CHECK_EQUAL(join(int32s(record.payload)), "0 0 1000 0 1000 800");
            found = true;
        }
    }
    CHECK(found);
}

TEST(coordinate_just_past_four_bytes_throws) {
    const Coord largest = std::numeric_limits<std::int32_t>::max();
    Cell inside("inside");
    inside.add(METAL1, Rect(largest - 10, 0, largest, 10));
    CHECK(!gds(inside).empty());

    Cell outside("outside");
    outside.add(METAL1, Rect(largest - 10, 0, largest + 1, 10));
    CHECK_THROWS(std::out_of_range, gds(outside), "2147483648");

    Cell below("below");
    below.add(METAL1, Rect(0, -largest - 2, 10, 0));
    CHECK_THROWS(std::out_of_range, gds(below), "-2147483649");
}

TEST(children_written_first_and_once) {
    Cell leaf = leaf_cell();
    Cell middle("middle");
    middle.add(CellRef{&leaf, {}});
    Cell top("top");
    top.add(CellRef{&leaf, {}});
    top.add(CellRef{&middle, {}});
    top.add(CellArray{&leaf, {}, 2, 2, {500, 0}, {0, 500}});

    std::vector<std::string> names;
    for (const Record& record : records(gds(top))) {
        if (record.type == 0x06) names.push_back(ascii(record.payload));
    }
    CHECK(names == (std::vector<std::string>{"leaf", "middle", "top"}));

    Cell other("leaf");
    Cell clash("clash");
    clash.add(CellRef{&leaf, {}});
    clash.add(CellRef{&other, {}});
    CHECK_THROWS(std::runtime_error, gds(clash), "two different cells are named leaf");
}

TEST(reference_strans_and_angle) {
    Cell leaf = leaf_cell();
    Cell top("top");
    top.add(CellRef{&leaf, Transform{true, 3, {10, -20}}});
    top.add(CellRef{&leaf, Transform{false, 2, {0, 0}}});
    top.add(CellRef{&leaf, Transform{true, 0, {0, 0}}});
    top.add(CellRef{&leaf, Transform{false, 0, {0, 0}}});

    std::vector<std::string> seen;
    bool inside = false;
    for (const Record& record : records(gds(top))) {
        if (record.type == 0x0A) {
            inside = true;
            seen.push_back("SREF");
        }
        if (!inside) continue;
        if (record.type == 0x1A) seen.push_back("STRANS " + hex(record.payload));
        if (record.type == 0x1C) seen.push_back("ANGLE " + hex(record.payload));
        if (record.type == 0x10) seen.push_back("XY " + join(int32s(record.payload)));
    }
    const std::vector<std::string> expected = {
        "SREF", "STRANS 80 00", "ANGLE 43 10 E0 00 00 00 00 00", "XY 10 -20",
        "SREF", "STRANS 00 00", "ANGLE 42 B4 00 00 00 00 00 00", "XY 0 0",
        "SREF", "STRANS 80 00", "XY 0 0",
        "SREF", "XY 0 0",
    };
    CHECK(seen == expected);
}

TEST(array_record_lattice_in_parent_coordinates) {
    Cell leaf = leaf_cell();
    Cell top("top");
    top.add(CellArray{&leaf, Transform{false, 1, {10000, 0}}, 2, 3, {500, 0}, {0, 1000}});
    bool found = false;
    bool inside = false;
    for (const Record& record : records(gds(top))) {
        if (record.type == 0x0B) inside = true;
        if (!inside) continue;
        if (record.type == 0x13) CHECK_EQUAL(hex(record.payload), "00 02 00 03");
        if (record.type == 0x10) {
            CHECK_EQUAL(join(int32s(record.payload)), "10000 0 11000 0 10000 3000");
            found = true;
        }
    }
    CHECK(found);
}

// ==========================================================================
// Geometry
// ==========================================================================

TEST(rect_normalises_corners) {
    const Rect rect(10, 20, 0, 5);
    CHECK_EQUAL(rect.x0, 0);
    CHECK_EQUAL(rect.y0, 5);
    CHECK_EQUAL(rect.x1, 10);
    CHECK_EQUAL(rect.y1, 20);
    CHECK_EQUAL(point_list(Polygon::from_rect(rect)), "0,5 10,5 10,20 0,20");
    CHECK(Polygon::from_rect(rect).area2() == 300);
    CHECK(Rect(0, 0, 10, 10).overlaps(Rect(9, 9, 20, 20)));
    CHECK(!Rect(0, 0, 10, 10).overlaps(Rect(10, 0, 20, 10)));
    CHECK(Rect(0, 0, 10, 10).contains(Rect(0, 0, 10, 10)));
    CHECK(!Rect(0, 0, 10, 10).contains(Rect(0, 0, 11, 10)));
}

// the gap between two rectangles: the strip where they face each other, in either order, or the corner box
TEST(between_two_rects_is_the_facing_strip_or_the_corner_box) {
    const Rect left(0, 0, 100, 200), right(150, 50, 300, 400);
    const Rect strip = between(left, right);
    CHECK(strip.x0 == 100 && strip.x1 == 150 && strip.y0 == 50 && strip.y1 == 200);
    const Rect back = between(right, left);
    CHECK(back.x0 == 100 && back.x1 == 150 && back.y0 == 50 && back.y1 == 200);
    const Rect corner = between(Rect(0, 0, 100, 100), Rect(130, 140, 200, 200));
    CHECK(corner.x0 == 100 && corner.x1 == 130 && corner.y0 == 100 && corner.y1 == 140);
}

TEST(canonical_polygon) {
    const Polygon clockwise{{{0, 0}, {0, 100}, {0, 100}, {100, 100}, {100, 50}, {100, 0}}};
    CHECK_EQUAL(point_list(canonical(clockwise)), "0,0 100,0 100,100 0,100");

    const Polygon rotated{{{300, 100}, {300, 0}, {0, 0}, {0, 300}, {100, 300}, {100, 100}}};
    CHECK_EQUAL(point_list(canonical(rotated)), "0,0 300,0 300,100 100,100 100,300 0,300");

    const Polygon closed{{{100, 0}, {100, 0}, {100, 50}, {100, 100}, {0, 100}, {0, 0}, {50, 0}, {0, 0}}};
    CHECK_EQUAL(point_list(canonical(closed)), "0,0 100,0 100,100 0,100");

    const Polygon spike{{{0, 0}, {100, 0}, {200, 0}, {100, 0}, {100, 100}, {0, 100}}};
    CHECK_EQUAL(point_list(canonical(spike)), "0,0 100,0 100,100 0,100");

    CHECK_THROWS(std::invalid_argument, canonical(Polygon{{{0, 0}, {100, 0}, {200, 0}}}), "degenerate");
    CHECK_THROWS(std::invalid_argument, canonical(Polygon{{{0, 0}, {100, 0}}}), "degenerate");
}

TEST(path_straight_flush_and_extended) {
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}}, 160, false}.to_polygon()), "0,-80 1000,-80 1000,80 0,80");
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}}, 160, true}.to_polygon()), "-80,-80 1080,-80 1080,80 -80,80");
    CHECK_EQUAL(point_list(Path{{{0, 500}, {0, -500}}, 200, false}.to_polygon()),
                "-100,-500 100,-500 100,500 -100,500");
    CHECK_EQUAL(point_list(Path{{{0, 0}, {400, 0}, {400, 0}, {1000, 0}}, 160, false}.to_polygon()),
                "0,-80 1000,-80 1000,80 0,80");
}

TEST(path_l_shape) {
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}, {1000, 800}}, 160, false}.to_polygon()),
                "0,-80 1080,-80 1080,800 920,800 920,80 0,80");
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}, {1000, 800}}, 160, true}.to_polygon()),
                "-80,-80 1080,-80 1080,880 920,880 920,80 -80,80");
    CHECK_EQUAL(point_list(Path{{{1000, 800}, {1000, 0}, {0, 0}}, 160, false}.to_polygon()),
                "0,-80 1080,-80 1080,800 920,800 920,80 0,80");
}

TEST(path_u_shape) {
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}, {1000, 600}, {0, 600}}, 200, false}.to_polygon()),
                "0,-100 1100,-100 1100,700 0,700 0,500 900,500 900,100 0,100");
    CHECK_EQUAL(point_list(Path{{{0, 0}, {1000, 0}, {1000, 600}, {0, 600}}, 200, true}.to_polygon()),
                "-100,-100 1100,-100 1100,700 -100,700 -100,500 900,500 900,100 -100,100");
}

TEST(path_refusals) {
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}, {700, 700}}, 160, false}.to_polygon()), "axis-parallel");
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}, {1000, 0}}, 161, false}.to_polygon()), "even");
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}, {1000, 0}}, 0, false}.to_polygon()), "even");
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}}, 160, false}.to_polygon()), "two");
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}, {0, 0}}, 160, false}.to_polygon()), "two");
    CHECK_THROWS(std::invalid_argument, (Path{{{0, 0}, {1000, 0}, {500, 0}}, 160, false}.to_polygon()), "reverses");
    CHECK_THROWS(std::invalid_argument,
                 (Path{{{0, 0}, {1000, 0}, {1000, 100}, {0, 100}}, 200, false}.to_polygon()), "overlaps");
    CHECK_THROWS(std::invalid_argument,
                 (Path{{{0, 0}, {1000, 0}, {1000, 1000}, {0, 1000}, {0, 0}}, 200, false}.to_polygon()), "hole");
}

TEST(transform_composition) {
    const std::vector<Point> probes = {{0, 0}, {3, 7}, {-11, 5}, {100, -40}};
    for (int first = 0; first < 8; ++first) {
        for (int second = 0; second < 8; ++second) {
            const Transform inner{first >= 4, first % 4, {13, -29}};
            const Transform outer{second >= 4, second % 4, {-7, 101}};
            const Transform combined = inner.then(outer);
            for (const Point& probe : probes) {
                const Point expected = outer.apply(inner.apply(probe));
                const Point actual = combined.apply(probe);
                if (!(actual == expected)) {
                    check::fail(__LINE__, "composition " + std::to_string(first) + " then " + std::to_string(second));
                }
            }
        }
    }
    CHECK(Transform{false, -1, {}}.apply(Point{1, 0}) == (Point{0, -1}));
    CHECK(Transform{false, 5, {}}.apply(Point{1, 0}) == (Point{0, 1}));
}

// Expected lines follow from the leaf polygon 0,0 400,0 400,100
// 100,100 100,300 0,300 and its label at 50,200, placed at 1000,2000
TEST(eight_orientations_in_dump) {
    struct Case {
        bool mirror;
        int turns;
        const char* polygon;
        const char* text;
    };
    const std::vector<Case> cases = {
        {false, 0, "1000,2000 1400,2000 1400,2100 1100,2100 1100,2300 1000,2300", "1050,2200"},
        {false, 1, "700,2000 1000,2000 1000,2400 900,2400 900,2100 700,2100", "800,2050"},
        {false, 2, "600,1900 900,1900 900,1700 1000,1700 1000,2000 600,2000", "950,1800"},
        {false, 3, "1000,1600 1100,1600 1100,1900 1300,1900 1300,2000 1000,2000", "1200,1950"},
        {true, 0, "1000,1700 1100,1700 1100,1900 1400,1900 1400,2000 1000,2000", "1050,1800"},
        {true, 1, "1000,2000 1300,2000 1300,2100 1100,2100 1100,2400 1000,2400", "1200,2050"},
        {true, 2, "600,2000 1000,2000 1000,2300 900,2300 900,2100 600,2100", "950,2200"},
        {true, 3, "700,1900 900,1900 900,1600 1000,1600 1000,2000 700,2000", "800,1950"},
    };
    const Cell leaf = leaf_cell();
    for (const Case& item : cases) {
        Cell top("top");
        top.add(CellRef{&leaf, Transform{item.mirror, item.turns, {1000, 2000}}});
        const std::string expected = std::string("# sumcell polygon dump\ncell top\n") + "polygon 8/0 " + item.polygon +
                                     "\n" + "text 8/25 " + item.text + " A\n";
        CHECK_EQUAL(dump(top), expected);
    }
}

// as the read-back sample: leaf at R270 inside a cell mirrored about x
TEST(nested_references_in_dump) {
    Cell leaf("leaf");
    leaf.add(METAL1, Polygon{{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 300}, {0, 300}}});
    leaf.add(METAL1_TEXT, Label{{50, 60}, "A"});
    Cell middle("middle");
    middle.add(CellRef{&leaf, Transform{false, 3, {1000, 0}}});
    Cell top("top");
    top.add(CellRef{&middle, Transform{true, 0, {20000, 0}}});
    CHECK_EQUAL(dump(top), "# sumcell polygon dump\ncell top\n"
                           "polygon 8/0 21000,0 21300,0 21300,100 21100,100 21100,300 21000,300\n"
                           "text 8/25 21060,50 A\n");
}

TEST(array_2x3_in_dump) {
    Cell leaf("leaf");
    leaf.add(ACTIVE, Rect(0, 0, 100, 200));
    Cell top("top");
    top.add(CellArray{&leaf, Transform{false, 1, {10000, 0}}, 2, 3, {500, 0}, {0, 1000}});
    CHECK_EQUAL(dump(top), "# sumcell polygon dump\ncell top\n"
                           "polygon 1/0 10300,0 10500,0 10500,100 10300,100\n"
                           "polygon 1/0 10300,1000 10500,1000 10500,1100 10300,1100\n"
                           "polygon 1/0 10300,2000 10500,2000 10500,2100 10300,2100\n"
                           "polygon 1/0 9800,0 10000,0 10000,100 9800,100\n"
                           "polygon 1/0 9800,1000 10000,1000 10000,1100 9800,1100\n"
                           "polygon 1/0 9800,2000 10000,2000 10000,2100 9800,2100\n");
}

TEST(dump_sorts_by_layer_then_line) {
    Cell cell("mixed");
    cell.add(METAL2, Rect(0, 0, 10, 10));
    cell.add(METAL1_TEXT, Label{{5, 5}, "B"});
    cell.add(METAL1, Rect(0, 0, 20, 20));
    cell.add(METAL1, Path{{{0, 0}, {100, 0}}, 20, false});
    cell.add(METAL1, Rect(0, 0, 20, 20));
    cell.add(ACTIVE, Rect(-5, -5, 5, 5));
    cell.add(Layer{1, 20}, Label{{0, 0}, "T"});
    CHECK_EQUAL(dump(cell), "# sumcell polygon dump\ncell mixed\n"
                            "polygon 1/0 -5,-5 5,-5 5,5 -5,5\n"
                            "text 1/20 0,0 T\n"
                            "polygon 8/0 0,-10 100,-10 100,10 0,10\n"
                            "polygon 8/0 0,0 20,0 20,20 0,20\n"
                            "polygon 8/0 0,0 20,0 20,20 0,20\n"
                            "text 8/25 5,5 B\n"
                            "polygon 10/0 0,0 10,0 10,10 0,10\n");

    Cell spaced("spaced");
    spaced.add(METAL1_TEXT, Label{{0, 0}, "A B"});
    CHECK_THROWS(std::invalid_argument, dump(spaced), "white space");
}

// ==========================================================================
// Rule table
// ==========================================================================

namespace {

const std::string GOOD_TABLE =
    "# kind\tname\tvalue\tunit\n"
    "rule\tM1_a\t0.16\tum\n"
    "rule\tM1_d\t0.09\tum2\n"
    "\n"
    "rule\tGat_a\t0.13\tum\n"
    "rule\tHalf\t0.163\tum\n"
    "rule\tOffGrid\t0.1625\tum\n"
    "layer\tMetal1.drawing\t8\t0\n"
    "layer\tMetal1.text\t8\t25\n"
    "layer\tMetal2.drawing\t10\t0\n"
    "layer\tLast.drawing\t32767\t0\n";

}  // namespace

TEST(rule_table_parses) {
    const RuleTable rules = table(GOOD_TABLE);
    CHECK_EQUAL(rules.nm("M1_a"), 160);
    CHECK_EQUAL(rules.nm("Gat_a"), 130);
    CHECK_EQUAL(rules.nm("Half"), 163);
    CHECK(rules.area_nm2("M1_d") == 90000);
    CHECK(rules.has_rule("M1_a"));
    CHECK(!rules.has_rule("M1_b"));
    CHECK(rules.layer("Metal1.text") == (Layer{8, 25}));
    CHECK(rules.layer("Last.drawing") == (Layer{32767, 0}));
    CHECK_EQUAL(rules.where("Gat_a"), "unit.tsv:5");
    CHECK_EQUAL(rules.where("Metal2.drawing"), "unit.tsv:10");
}

TEST(rule_missing_names_rule) {
    const RuleTable rules = table(GOOD_TABLE);
    CHECK_THROWS(RuleError, rules.nm("M1_b"), "unit.tsv: no line for rule M1_b");
    CHECK_THROWS(RuleError, rules.area_nm2("Act_d"), "no line for rule Act_d");
    CHECK_THROWS(RuleError, rules.layer("Metal3.drawing"), "no line for layer Metal3.drawing");
}

TEST(rule_duplicated_names_both_lines) {
    const std::string text = GOOD_TABLE + "rule\tGat_a\t0.14\tum\n";
    CHECK_THROWS(RuleError, table(text), "unit.tsv:12: rule Gat_a duplicated, first read at unit.tsv:5");
    CHECK_THROWS(RuleError, table(GOOD_TABLE + "layer\tMetal1.text\t8\t2\n"), "unit.tsv:12: layer Metal1.text");
}

TEST(rule_unparsed_line_names_line) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"rule\tM1_b\t0.18\n", "expected 4"},
        {"rule\tM1_b\t0.18\tum\textra\n", "expected 4"},
        {"rule M1_b 0.18 um\n", "expected 4"},
        {"value\tM1_b\t0.18\tum\n", "unknown kind"},
        {"rule\tM1_b\tabc\tum\n", "not a decimal"},
        {"rule\tM1_b\t0.18x\tum\n", "not a decimal"},
        {"rule\tM1_b\t-0.18\tum\n", "not a decimal"},
        {"rule\tM1_b\t\tum\n", "not a decimal"},
        {"rule\tM1_b\t0.18\tnm\n", "unknown unit"},
        {"rule\tM1_b\t0.18\tum \n", "unknown unit"},
        {"rule\t\t0.18\tum\n", "bad name"},
        {"layer\tMetal3.drawing\t30\tx\n", "not a GDS layer"},
        {"layer\tMetal3.drawing\t32768\t0\n", "not a GDS layer"},
    };
    for (const auto& [line, reason] : cases) {
        std::string message = "no error";
        try {
            table(GOOD_TABLE + line);
        } catch (const RuleError& error) {
            message = error.what();
        }
        if (message.rfind("unit.tsv:12: ", 0) != 0 || message.find(reason) == std::string::npos) {
            check::fail(__LINE__, "line '" + line.substr(0, line.size() - 1) + "' gives: " + message);
        }
    }
}

TEST(rule_area_asked_as_length) {
    const RuleTable rules = table(GOOD_TABLE);
    CHECK_THROWS(RuleError, rules.nm("M1_d"), "unit.tsv:3: rule M1_d is an area");
    CHECK_THROWS(RuleError, rules.area_nm2("M1_a"), "unit.tsv:2: rule M1_a is a length");
}

TEST(rule_off_grid_names_line) {
    const RuleTable rules = table(GOOD_TABLE);
    CHECK_THROWS(RuleError, rules.nm("OffGrid"),
                 "unit.tsv:7: rule OffGrid value 0.1625 um is not a whole number of nm");
    CHECK_EQUAL(rules.nm("Half"), 163);
}

TEST(rule_table_load) {
    const std::filesystem::path path = std::filesystem::temp_directory_path() / "sumcell_unit_rules.tsv";
    {
        std::ofstream out(path);
        out << GOOD_TABLE;
    }
    const RuleTable rules = RuleTable::load(path.string());
    CHECK_EQUAL(rules.nm("M1_a"), 160);
    CHECK_EQUAL(rules.where("M1_a"), path.string() + ":2");
    std::filesystem::remove(path);
    CHECK_THROWS(RuleError, RuleTable::load(path.string()), "cannot open rule table");
}

// ==========================================================================
// LEF
// ==========================================================================

namespace {

Cell lef_cell() {
    Cell cell("su_test_1");
    cell.add(METAL1, Rect(0, -220, 960, 220));
    cell.add(METAL1, Rect(330, -220, 590, 1210));
    cell.add(METAL1, Rect(0, 3560, 960, 4000));
    cell.add(METAL1, Rect(300, 1500, 500, 1900));
    cell.add(METAL1, Rect(500, 1800, 705, 2000));
    cell.add(METAL1, Rect(800, 2400, 900, 3000));
    cell.add(METAL1, Rect(600, 3000, 800, 3100));
    cell.add(METAL2, Rect(100, 800, 900, 1000));
    cell.add(METAL1_TEXT, Label{{480, 0}, "VSS"});
    cell.add(METAL1_TEXT, Label{{480, 3780}, "VDD"});
    cell.add(METAL1_TEXT, Label{{400, 1600}, "A"});
    return cell;
}

const std::vector<PinInfo> LEF_PINS = {
    {"A", "INPUT", "SIGNAL"},
    {"VDD", "INOUT", "POWER"},
    {"VSS", "INOUT", "GROUND"},
};

std::string lef(const Cell& cell, const std::vector<PinInfo>& pins = LEF_PINS) {
    std::ostringstream out;
    write_lef(out, cell, 960, 3780, pins, table(GOOD_TABLE));
    return out.str();
}

}  // namespace

TEST(lef_small_cell) {
    const std::string expected =
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "MACRO su_test_1\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        "  FOREIGN su_test_1 0 0 ;\n"
        "  SIZE 0.96 BY 3.78 ;\n"
        "  SYMMETRY X Y ;\n"
        "  SITE CoreSite ;\n"
        "  PIN A\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.3 1.5 0.5 1.9 ;\n"
        "        RECT 0.5 1.8 0.705 2 ;\n"
        "    END\n"
        "  END A\n"
        "  PIN VDD\n"
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0 3.56 0.96 4 ;\n"
        "    END\n"
        "  END VDD\n"
        "  PIN VSS\n"
        "    DIRECTION INOUT ;\n"
        "    USE GROUND ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0 -0.22 0.96 0.22 ;\n"
        "        RECT 0.33 -0.22 0.59 1.21 ;\n"
        "    END\n"
        "  END VSS\n"
        "  OBS\n"
        "    LAYER Metal1 ;\n"
        "      RECT 0.6 3 0.8 3.1 ;\n"
        "      RECT 0.8 2.4 0.9 3 ;\n"
        "    LAYER Metal2 ;\n"
        "      RECT 0.1 0.8 0.9 1 ;\n"
        "  END\n"
        "END su_test_1\n"
        "\n"
        "END LIBRARY\n";
    CHECK_EQUAL(lef(lef_cell()), expected);
}

TEST(lef_pin_in_subcell_and_no_obstruction) {
    Cell rails("rails");
    rails.add(METAL1, Rect(0, -220, 960, 220));
    rails.add(METAL1, Rect(0, 3560, 960, 4000));
    Cell cell("su_plain_1");
    cell.add(CellRef{&rails, Transform{true, 0, {0, 3780}}});
    cell.add(METAL1_TEXT, Label{{480, 0}, "VSS"});
    cell.add(METAL1_TEXT, Label{{480, 3780}, "VDD"});
    const std::string text = lef(cell, {{"VDD", "INOUT", "POWER"}, {"VSS", "INOUT", "GROUND"}});
    CHECK(text.find("OBS") == std::string::npos);
    CHECK(text.find("  PIN VDD\n") < text.find("  PIN VSS\n"));
    CHECK(text.find("RECT 0 3.56 0.96 4 ;") != std::string::npos);
}

TEST(lef_refusals) {
    Cell floating = lef_cell();
    floating.add(METAL1_TEXT, Label{{100, 2600}, "Y"});
    CHECK_THROWS(std::runtime_error, lef(floating, {{"A", "INPUT", "SIGNAL"}, {"VDD", "INOUT", "POWER"},
                                                    {"VSS", "INOUT", "GROUND"}, {"Y", "OUTPUT", "SIGNAL"}}),
                 "label Y on no Metal1");

    CHECK_THROWS(std::runtime_error, lef(lef_cell(), {{"VDD", "INOUT", "POWER"}, {"VSS", "INOUT", "GROUND"}}),
                 "label A without a pin entry");
    CHECK_THROWS(std::runtime_error, lef(lef_cell(), {{"A", "INPUT", "SIGNAL"}, {"VDD", "INOUT", "POWER"},
                                                      {"VSS", "INOUT", "GROUND"}, {"B", "INPUT", "SIGNAL"}}),
                 "no label for pin B");
    CHECK_THROWS(std::runtime_error, lef(lef_cell(), {{"A", "IN", "SIGNAL"}, {"VDD", "INOUT", "POWER"},
                                                      {"VSS", "INOUT", "GROUND"}}),
                 "direction 'IN'");

    Cell shorted = lef_cell();
    shorted.add(METAL1, Rect(400, 1900, 500, 3560));
    CHECK_THROWS(std::runtime_error, lef(shorted), "share Metal1");

    Cell bent = lef_cell();
    bent.add(METAL1, Polygon{{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 300}, {0, 300}}});
    CHECK_THROWS(std::runtime_error, lef(bent), "not a rectangle");

    Cell bent_metal2 = lef_cell();
    bent_metal2.add(METAL2, Path{{{0, 0}, {1000, 0}, {1000, 800}}, 160, false});
    CHECK_THROWS(std::runtime_error, lef(bent_metal2), "Metal2 polygon that is not a rectangle");
}

TEST(lef_corner_touch_stays_apart) {
    Cell cell = lef_cell();
    cell.add(METAL1, Rect(705, 2000, 760, 2300));
    const std::string text = lef(cell);
    CHECK(text.find("      RECT 0.705 2 0.76 2.3 ;\n") != std::string::npos);
}

int main() {
    return check::run_all();
}
