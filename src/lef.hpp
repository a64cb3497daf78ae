// ==========================================================================
// lef.hpp  LEF abstract of a generated row cell
// ==========================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "rules.hpp"

namespace sumcell {

struct PinInfo {
    std::string name;
    std::string direction;  // INPUT OUTPUT INOUT
    std::string use;        // SIGNAL POWER GROUND
};

// Pins are found in the layout: each Metal1.text label names a pin, and the pin is every Metal1 shape
// connected to the shape under the label (touching or overlapping). Metal1 that is in no pin, and all
// Metal2, become OBS. Rails (POWER and GROUND pins) get SHAPE ABUTMENT. A label without a pin entry, a
// pin entry without a label, or a label on no metal throws std::runtime_error.
void write_lef(std::ostream& out, const Cell& cell, Coord width, Coord height,
               const std::vector<PinInfo>& pins, const RuleTable& rules);

}  // namespace sumcell
