// Cell settings and run folders
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace imtide::deck {

// Where decks and converted netlists live
struct Setting {
    kit::Kit kit;
    std::string root;       // project root
    std::string build;      // build folder
    std::string templates;  // templates folder
};

// A kit cell in a deck: one switching input and the levels of the others
struct CellUse {
    kit::Cell cell;
    std::string netlist;    // converted netlist
    std::string input;      // switching (or driven) input pin
    std::map<std::string, bool> side;  // levels of the other inputs
    std::string output;
    bool inverting = false; // output falls when the input rises
};

// Resolves a cell, converts its netlist for the corner's runs, picks its
// switching input (the first input pin, or the one given) and side levels that
// make the output follow it, and finds its sense by logic evaluation
CellUse use_cell(const Setting& setting, const std::string& name, const std::string& input = "");

// Input level that puts the output at the given level
bool input_for_output(const CellUse& use, bool output);

// Instance line with VSS on 0 and VDD on vdd
std::string instance_line(const CellUse& use, const std::string& instance, const std::map<std::string, std::string>& nodes);

// .nodeset lines for the cell's own nodes, and the logic level of its output
std::vector<std::string> cell_nodeset(const Setting& setting, const CellUse& use, const std::string& instance,
                                      bool input_level, double vdd);

enum class Edge { rise, fall };   // of the aggressor's wire; the victim sits at the rail it leaves
std::string edge_name(Edge edge);
Edge edge_from_name(const std::string& name);

// .spiceinit lines of every ASAP7 run: the BSIM-CMG library, and no
// transient fallback for an operating point that Newton and stepping miss
std::vector<std::string> runner_init(const Setting& setting);

// Shorthand for the fields that every cell deck shares
std::map<std::string, std::string> corner_fields(const kit::Corner& corner, const std::vector<std::string>& netlists);

// Report folder build/reports/RUN, left as it is. RUN must be one plain name.
std::string report_folder(const Setting& setting, const std::string& run);

// The same folder, emptied, so that a failed run leaves no report of an
// earlier one
std::string fresh_report_folder(const Setting& setting, const std::string& run);

std::string number(double value);   // %.9g

// A time as the deck prints it, so that the runner's stop check compares like with like
double printed(double value);

// Temperature of a cold wire: the stated one, else the corner's from its Liberty header
struct WireTemperature {
    double value = 0;
    std::string source;
};
WireTemperature wire_temperature(const kit::Corner& corner, const std::optional<double>& stated);

}  // namespace imtide::deck
