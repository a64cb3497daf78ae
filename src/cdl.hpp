// ==========================================================================
// cdl.hpp  reader of hand-written CDL schematics
// ==========================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace sumcell {

struct CdlError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Mos {
    std::string name;    // as written, e.g. MT1
    std::string drain, gate, source, bulk;
    std::string model;   // sg13_lv_nmos or sg13_lv_pmos
    Coord width  = 0;    // nm, the total over ng fingers, as the kit's CDL writes it
    Coord length = 0;    // nm
    int fingers  = 1;    // ng
    int copies   = 1;    // m
    bool pmos() const;
    Coord total() const { return width * copies; }
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::map<std::string, std::string> pin_kinds;  // from *.PININFO: I O B
    std::vector<Mos> devices;
    const Mos& device(const std::string& name) const;  // throws CdlError naming the device
};

// one .SUBCKT per file; continuation lines (+) joined; '*' comments except *.PININFO.
// Unknown device kinds, models other than sg13_lv_*, m or ng that are no positive whole number and
// unparsed values throw CdlError with file:line.
Subckt read_cdl(const std::string& path);
Subckt parse_cdl(const std::string& text, const std::string& source);

// SPICE value with suffix (130.00n, 1.12u) in nm, rounded to the nearest nm; throws on garbage
Coord parse_length_nm(const std::string& value);

}  // namespace sumcell
