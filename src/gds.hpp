// ==========================================================================
// gds.hpp  GDSII stream writer and canonical polygon dump
// ==========================================================================
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace sumcell {

// GDSII excess-64 base-16 eight-byte real
std::vector<std::uint8_t> gds_real8(double value);

// one GDS record: 2-byte length, record type, data type, then the payload
std::vector<std::uint8_t> gds_record(std::uint8_t record, std::uint8_t datatype,
                                     const std::vector<std::uint8_t>& payload);

// the library holds top and every cell it references, children first; database unit 1 nm, user unit 1 um.
// Timestamps are fixed so that the stream is reproducible.
void write_gds(std::ostream& out, const std::string& library, const Cell& top);

// flattened polygons and labels of top, one line each, sorted:
//   cell NAME
//   polygon L/D x,y x,y ...     (canonical polygon)
//   text L/D x,y STRING
void write_dump(std::ostream& out, const Cell& top);

}  // namespace sumcell
