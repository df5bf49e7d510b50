// Kit file readers shared inside src/kit
#pragma once

#include <cmath>
#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace imtide::kit::detail {

// Whole-token number, so "0.7x" and "x.7" are both rejected
inline bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

struct LefToken {
    std::string text;
    int line = 0;
};

// LEF text as tokens with their line numbers. Comments and quoted strings
// (which can span lines and hold LEF58 rules) are dropped, and every ';' is
// a token of its own.
std::vector<LefToken> tokenize_lef(const std::string& path, const std::string& what);

struct Macro {
    std::string name;
    int line = 0;
    double width = 0;  // metres
    double height = 0;
    std::vector<Pin> pins;
};

// Every MACRO of a cell LEF, by name
std::map<std::string, Macro> read_cell_lef(const std::string& path);

struct SubcktEntry {
    std::streamoff offset = 0;  // start of the .subckt line
    int line = 0;
};

// Position of every .subckt line of a SPICE file, by subcircuit name
std::map<std::string, SubcktEntry> index_subckts(const std::string& path);

// Logical lines of one subcircuit, from .subckt to .ends, with '+' lines
// kept as they are
struct SubcktText {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> lines;
};

SubcktText read_subckt(const std::string& path, const std::string& name, const SubcktEntry& entry);

// Subcircuit called by an X line (given with its '+' lines joined), or ""
std::string called_subckt(const std::string& logical_line);

// One line as ngspice runs it with the BSIM-CMG OSDI model
// Words of a line, in lower case, and those of a card up to its first
// parameter or inline comment
std::vector<std::string> split(const std::string& line);
std::string lower(std::string text);
std::vector<std::string> connection_words(const std::string& line);

// Least resistance a converted netlist keeps, ohm
inline constexpr double kLeastResistance = 1e-3;

std::string convert_line(const std::string& line, bool in_device);

}  // namespace imtide::kit::detail
