// ==========================================================================
// datasheet.hpp  one-page cell datasheet and its delay plot
// ==========================================================================
#pragma once

#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "design_notes.hpp"

namespace sumcell {

// --------------------------------------------------------------------------
// Limits and LEF
// --------------------------------------------------------------------------

// the limit (max) and about text of a [[spec]] row of a limits file. A missing row or max throws.
struct SpecLimit {
    std::string row;
    double max = 0;
    std::string about;
};
SpecLimit parse_spec_limit(const std::string& text, const std::string& source, const std::string& row);

// width and height in um of a LEF macro's SIZE. A missing macro or SIZE throws.
std::pair<double, double> parse_lef_size(const std::string& text, const std::string& source, const std::string& cell);

// --------------------------------------------------------------------------
// Page
// --------------------------------------------------------------------------

struct DatasheetInputs {
    CellViews views;
    SpecLimit area_limit;           // read when the notes name an area row
    double width = 0, height = 0;   // um, LEF SIZE
};

// every input of the page. A missing file, cell or row throws.
DatasheetInputs read_datasheet_inputs(const std::string& cell, const DatasheetPaths& paths);

// The page must print on one A4 sheet. Its words are the white-space separated fields that hold a
// letter or a digit, and a page of more than PAGE_WORDS is refused.
constexpr std::size_t PAGE_WORDS = 450;
std::size_t page_words(const std::string& text);

// files beside the page
std::string plot_file(const std::string& cell);     // su_xnx2_1_delay.svg
std::string picture_file(const std::string& cell);  // su_xnx2_1.png

// shown width of the picture in pixels, the cell's outline with a margin at PICTURE_SCALE
constexpr double PICTURE_SCALE  = 20;   // px per um
constexpr double PICTURE_MARGIN = 0.4;  // um beyond prBoundary, as doc/draw_cell.py draws it
int picture_width(double cell_width);

void write_datasheet(std::ostream& out, const DatasheetInputs& inputs);

// --------------------------------------------------------------------------
// Delay plot
// --------------------------------------------------------------------------

// the plot's frame in SVG units, with both axes starting at zero
struct PlotFrame {
    double width = 360, height = 190;
    double left = 56, right = 16, top = 28, bottom = 40;
    double load_max = 0, load_step = 0;    // fF
    double delay_max = 0, delay_step = 0;  // ns
    double x(double load_ff) const;
    double y(double delay_ns) const;
};

// the least of 1, 2, 2.5 and 5 times a power of ten that is at least value; value must be positive
double nice_step(double value);

// axes that hold the greatest load and delay in about four steps
PlotFrame plot_frame(double load_max_ff, double delay_max_ns);

// worst delay against load at the page's input slew, one line for each corner
void write_delay_plot(std::ostream& out, const DatasheetInputs& inputs);

}  // namespace sumcell
