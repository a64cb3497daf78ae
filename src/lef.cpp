// ==========================================================================
// lef.cpp  LEF abstract of a generated row cell
// ==========================================================================
#include "lef.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>
#include <tuple>

namespace sumcell {

namespace {

// nm to um with trailing zeros trimmed, as the kit writes 3.78, 0.33 and 4
std::string micrometres(Coord value) {
    const Coord magnitude = value < 0 ? -value : value;
    std::string text = (value < 0 ? "-" : "") + std::to_string(magnitude / 1000);
    const Coord fraction = magnitude % 1000;
    if (fraction == 0) return text;
    std::string digits = std::to_string(1000 + fraction).substr(1);
    while (digits.back() == '0') digits.pop_back();
    return text + "." + digits;
}

std::string rect_line(const Rect& rect) {
    return "RECT " + micrometres(rect.x0) + " " + micrometres(rect.y0) + " " + micrometres(rect.x1) + " " +
           micrometres(rect.y1) + " ;";
}

bool before(const Rect& a, const Rect& b) {
    return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
}

bool same(const Rect& a, const Rect& b) {
    return std::tie(a.x0, a.y0, a.x1, a.y1) == std::tie(b.x0, b.y0, b.x1, b.y1);
}

std::vector<Rect> sorted(std::vector<Rect> rects) {
    std::sort(rects.begin(), rects.end(), before);
    rects.erase(std::unique(rects.begin(), rects.end(), same), rects.end());

    // a rect inside another one of the same pin adds nothing
    std::vector<Rect> kept;
    for (std::size_t i = 0; i < rects.size(); ++i) {
        bool inside = false;
        for (std::size_t j = 0; j < rects.size() && !inside; ++j)
            inside = j != i && rects[j].contains(rects[i]);
        if (!inside) kept.push_back(rects[i]);
    }
    rects = kept;
    return rects;
}

// Shapes connect when they overlap or share an edge of some length. Shapes
// meeting only at a corner stay apart, as they would fail the spacing rule.
bool connected(const Rect& a, const Rect& b) {
    const Coord x_overlap = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    const Coord y_overlap = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return x_overlap >= 0 && y_overlap >= 0 && (x_overlap > 0 || y_overlap > 0);
}

bool under(const Rect& rect, const Point& point) {
    return rect.x0 <= point.x && point.x <= rect.x1 && rect.y0 <= point.y && point.y <= rect.y1;
}

std::vector<Rect> rectangles(const std::map<Layer, LayerShapes>& flat, const Layer& layer, const std::string& name,
                             const std::string& cell) {
    std::vector<Rect> rects;
    const auto found = flat.find(layer);
    if (found == flat.end()) return rects;
    for (const Polygon& polygon : found->second.polygons) {
        const Polygon shape = canonical(polygon);
        const Rect box = shape.bbox();
        if (!(shape.points == Polygon::from_rect(box).points)) {
            throw std::runtime_error("cell " + cell + " holds a " + name + " polygon that is not a rectangle at " +
                                     micrometres(box.x0) + " " + micrometres(box.y0));
        }
        rects.push_back(box);
    }
    return rects;
}

}  // namespace

void write_lef(std::ostream& out, const Cell& cell, Coord width, Coord height, const std::vector<PinInfo>& pins,
               const RuleTable& rules) {
    const std::string& name = cell.name();
    const auto flat = cell.flattened();
    const std::vector<Rect> metal1 = rectangles(flat, rules.layer("Metal1.drawing"), "Metal1", name);
    const std::vector<Rect> metal2 = rectangles(flat, rules.layer("Metal2.drawing"), "Metal2", name);

    // pin entries
    std::map<std::string, const PinInfo*> entries;
    for (const PinInfo& pin : pins) {
        if (pin.direction != "INPUT" && pin.direction != "OUTPUT" && pin.direction != "INOUT") {
            throw std::runtime_error("cell " + name + " pin " + pin.name + " has direction '" + pin.direction + "'");
        }
        if (pin.use != "SIGNAL" && pin.use != "POWER" && pin.use != "GROUND") {
            throw std::runtime_error("cell " + name + " pin " + pin.name + " has use '" + pin.use + "'");
        }
        if (!entries.emplace(pin.name, &pin).second) {
            throw std::runtime_error("cell " + name + " lists pin " + pin.name + " twice");
        }
    }

    // Metal1 shapes reached from each label
    std::vector<std::string> owner(metal1.size());
    std::map<std::string, std::vector<Rect>> pin_rects;
    const auto labels = flat.find(rules.layer("Metal1.text"));
    if (labels != flat.end()) {
        for (const Label& label : labels->second.labels) {
            if (entries.count(label.text) == 0) {
                throw std::runtime_error("cell " + name + " has label " + label.text + " without a pin entry");
            }
            std::vector<std::size_t> pending;
            for (std::size_t i = 0; i < metal1.size(); ++i) {
                if (under(metal1[i], label.position)) pending.push_back(i);
            }
            if (pending.empty()) {
                throw std::runtime_error("cell " + name + " has label " + label.text + " on no Metal1 at " +
                                         micrometres(label.position.x) + " " + micrometres(label.position.y));
            }
            while (!pending.empty()) {
                const std::size_t index = pending.back();
                pending.pop_back();
                if (owner[index] == label.text) continue;
                if (!owner[index].empty()) {
                    throw std::runtime_error("cell " + name + " pins " + owner[index] + " and " + label.text +
                                             " share Metal1");
                }
                owner[index] = label.text;
                pin_rects[label.text].push_back(metal1[index]);
                for (std::size_t i = 0; i < metal1.size(); ++i) {
                    if (owner[i] != label.text && connected(metal1[index], metal1[i])) pending.push_back(i);
                }
            }
        }
    }
    for (const PinInfo& pin : pins) {
        if (pin_rects.count(pin.name) == 0) {
            throw std::runtime_error("cell " + name + " has no label for pin " + pin.name);
        }
    }

    std::vector<Rect> obstructions;
    for (std::size_t i = 0; i < metal1.size(); ++i) {
        if (owner[i].empty()) obstructions.push_back(metal1[i]);
    }

    // header and macro
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
    out << "\n";
    out << "MACRO " << name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << name << " 0 0 ;\n";
    out << "  SIZE " << micrometres(width) << " BY " << micrometres(height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE CoreSite ;\n";

    for (const PinInfo& pin : pins) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << pin.direction << " ;\n";
        out << "    USE " << pin.use << " ;\n";
        if (pin.use == "POWER" || pin.use == "GROUND") out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        out << "      LAYER Metal1 ;\n";
        for (const Rect& rect : sorted(pin_rects[pin.name])) out << "        " << rect_line(rect) << "\n";
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }

    if (!obstructions.empty() || !metal2.empty()) {
        out << "  OBS\n";
        if (!obstructions.empty()) {
            out << "    LAYER Metal1 ;\n";
            for (const Rect& rect : sorted(obstructions)) out << "      " << rect_line(rect) << "\n";
        }
        if (!metal2.empty()) {
            out << "    LAYER Metal2 ;\n";
            for (const Rect& rect : sorted(metal2)) out << "      " << rect_line(rect) << "\n";
        }
        out << "  END\n";
    }
    out << "END " << name << "\n";
    out << "\n";
    out << "END LIBRARY\n";
    if (!out) throw std::runtime_error("cannot write LEF of cell " + name);
}

}  // namespace sumcell
