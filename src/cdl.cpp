// ==========================================================================
// cdl.cpp  reader of hand-written CDL schematics
// ==========================================================================
#include "cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace sumcell {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

}  // namespace

bool Mos::pmos() const { return model == "sg13_lv_pmos"; }

const Mos& Subckt::device(const std::string& wanted) const {
    for (const auto& mos : devices)
        if (mos.name == wanted) return mos;
    throw CdlError(name + ": no device " + wanted + " in the schematic");
}

Coord parse_length_nm(const std::string& value) {
    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        throw CdlError("unparsed value '" + value + "'");
    }
    std::string suffix = lower(value.substr(used));
    double scale = 0;
    if (suffix == "u")
        scale = 1e3;
    else if (suffix == "n")
        scale = 1.0;
    else if (suffix == "p")
        scale = 1e-3;
    else if (suffix == "m")
        scale = 1e6;
    else
        throw CdlError("unparsed value '" + value + "'");
    double nm = number * scale;
    Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || rounded <= 0)
        throw CdlError("value '" + value + "' is not a whole positive number of nm");
    return rounded;
}

Subckt parse_cdl(const std::string& text, const std::string& source) {
    // logical lines with their first physical line number
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::string trimmed = raw.substr(std::min(raw.size(), raw.find_first_not_of(" \t")));
        if (trimmed.empty()) continue;
        if (trimmed[0] == '+') {
            if (lines.empty()) throw CdlError(source + ":" + std::to_string(number) + ": continuation without a line");
            lines.back().second += " " + trimmed.substr(1);
            continue;
        }
        lines.emplace_back(number, trimmed);
    }

    Subckt subckt;
    bool inside = false, ended = false;
    for (const auto& [line_number, line] : lines) {
        std::string where = source + ":" + std::to_string(line_number) + ": ";
        auto words = split(line);
        std::string head = lower(words[0]);
        if (head == "*.pininfo") {
            for (std::size_t i = 1; i < words.size(); ++i) {
                auto colon = words[i].find(':');
                if (colon == std::string::npos) throw CdlError(where + "unparsed PININFO entry " + words[i]);
                subckt.pin_kinds[words[i].substr(0, colon)] = words[i].substr(colon + 1);
            }
            continue;
        }
        if (head[0] == '*') continue;
        if (head == ".subckt") {
            if (inside || ended) throw CdlError(where + "only one .SUBCKT is allowed");
            if (words.size() < 2) throw CdlError(where + ".SUBCKT without a name");
            inside = true;
            subckt.name = words[1];
            subckt.ports.assign(words.begin() + 2, words.end());
            continue;
        }
        if (head == ".ends") {
            if (!inside) throw CdlError(where + ".ENDS without .SUBCKT");
            inside = false;
            ended = true;
            continue;
        }
        if (head == ".end") continue;
        if (!inside) throw CdlError(where + "statement outside .SUBCKT: " + words[0]);
        if (head[0] != 'm') throw CdlError(where + "unsupported device " + words[0]);
        if (words.size() < 6) throw CdlError(where + "MOS line needs drain, gate, source, bulk and model");

        Mos mos;
        mos.name   = words[0];
        mos.drain  = words[1];
        mos.gate   = words[2];
        mos.source = words[3];
        mos.bulk   = words[4];
        mos.model  = words[5];
        if (mos.model != "sg13_lv_nmos" && mos.model != "sg13_lv_pmos")
            throw CdlError(where + mos.name + ": model " + mos.model + " is not sg13_lv_nmos or sg13_lv_pmos");
        for (std::size_t i = 6; i < words.size(); ++i) {
            auto equal = words[i].find('=');
            if (equal == std::string::npos) throw CdlError(where + mos.name + ": unparsed parameter " + words[i]);
            std::string key = lower(words[i].substr(0, equal));
            std::string value = words[i].substr(equal + 1);
            try {
                if (key == "w")
                    mos.width = parse_length_nm(value);
                else if (key == "l")
                    mos.length = parse_length_nm(value);
                else if (key == "m" || key == "ng") {
                    std::size_t used = 0;
                    int count = 0;
                    try {
                        count = std::stoi(value, &used);
                    } catch (const std::exception&) {
                        used = 0;
                    }
                    if (used != value.size() || count < 1 || count > 64)
                        throw CdlError(key + "=" + value + " is not a whole number from 1 to 64");
                    (key == "m" ? mos.copies : mos.fingers) = count;
                } else
                    throw CdlError("unknown parameter " + key);
            } catch (const CdlError& error) {
                throw CdlError(where + mos.name + ": " + error.what());
            }
        }
        if (mos.width == 0 || mos.length == 0) throw CdlError(where + mos.name + ": w and l are required");
        for (const auto& other : subckt.devices)
            if (lower(other.name) == lower(mos.name)) throw CdlError(where + "device " + mos.name + " is defined twice");
        subckt.devices.push_back(mos);
    }
    if (!ended) throw CdlError(source + ": no complete .SUBCKT");
    return subckt;
}

Subckt read_cdl(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CdlError(path + ": cannot open");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_cdl(buffer.str(), path);
}

}  // namespace sumcell
