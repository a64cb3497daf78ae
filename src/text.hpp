// ==========================================================================
// text.hpp  text helpers of the readers and Markdown writers
// ==========================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace sumcell {

// --------------------------------------------------------------------------
// Reading
// --------------------------------------------------------------------------

std::string trim(const std::string& text);
std::string lower(std::string text);

// fields between separators; a trailing separator gives an empty last field
std::vector<std::string> split(const std::string& text, char separator);

// fields between runs of white space
std::vector<std::string> words(const std::string& text);

// a whole field, trimmed, that is one finite number
std::optional<double> parse_number(const std::string& text);

// the whole file, or nothing when it cannot be opened
std::optional<std::string> read_whole_file(const std::string& path);

// --------------------------------------------------------------------------
// Markdown
// --------------------------------------------------------------------------

// significant digits without an exponent, trailing zeros dropped
std::string figure(double value, int digits = 4);

// six significant digits, as the Liberty writer prints its values
std::string exact(double value);

// a whole number
std::string count(double value);

std::string code(const std::string& text);
std::string table_row(const std::vector<std::string>& cells);
std::string table_rule(std::size_t columns);

}  // namespace sumcell
