// ==========================================================================
// datasheet_helpers.hpp  text and page helpers of the datasheet tests
// ==========================================================================
#pragma once

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "datasheet.hpp"
#include "design_notes.hpp"

namespace datasheet_helpers {

inline bool near(double actual, double expected) {
    return std::abs(actual - expected) <= 1e-9 * std::max(1.0, std::abs(expected));
}

// the first occurrence of from replaced; a text without it throws
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

inline void write_text(const std::filesystem::path& path, const std::string& text) {
    std::filesystem::create_directories(path.parent_path());
    std::ofstream(path) << text;
}

inline std::string read_text(const std::filesystem::path& path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

inline std::string page(const sumcell::DatasheetInputs& inputs) {
    std::ostringstream out;
    sumcell::write_datasheet(out, inputs);
    return out.str();
}

inline std::string plot(const sumcell::DatasheetInputs& inputs) {
    std::ostringstream out;
    sumcell::write_delay_plot(out, inputs);
    return out.str();
}

inline std::string notes_part(const sumcell::DesignFigures& figures) {
    std::ostringstream out;
    sumcell::write_design_figures(out, figures, "5");
    return out.str();
}

}  // namespace datasheet_helpers
