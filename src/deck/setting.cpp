// Cell settings and run folders
#include "deck/setting.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::deck {

std::string report_folder(const Setting& setting, const std::string& run) {
    const bool plain = !run.empty() && run != "." && run != ".." &&
                       std::all_of(run.begin(), run.end(), [](char c) {
                           return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' || c == '.';
                       });
    if (!plain) throw Error(fmt::format("run name '{}' must be one name of letters, digits, '_', '-' and '.'", run));
    return (std::filesystem::path(setting.build) / "reports" / run).string();
}

std::string fresh_report_folder(const Setting& setting, const std::string& run) {
    const std::filesystem::path folder = report_folder(setting, run);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

std::string number(double value) { return fmt::format("{:.9g}", value); }

double printed(double value) { return std::stod(number(value)); }

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

Edge edge_from_name(const std::string& name) {
    if (name == "rise") return Edge::rise;
    if (name == "fall") return Edge::fall;
    throw Error(fmt::format("unknown edge '{}' (rise or fall)", name));
}

namespace {

std::vector<std::string> input_pins(const kit::Cell& cell) {
    std::vector<std::string> pins;
    for (const kit::Pin& pin : cell.pins)
        if (pin.direction == "INPUT" && pin.use == "SIGNAL") pins.push_back(pin.name);
    return pins;
}

bool output_level(const Setting& setting, const CellUse& use, bool input) {
    std::map<std::string, bool> levels = use.side;
    levels[use.input] = input;
    std::map<std::string, bool> states = setting.kit.node_states(use.cell, levels);
    auto found = states.find(use.output);
    if (found == states.end())
        throw Error(fmt::format("logic evaluation of {} gives no level for its output {}", use.cell.name, use.output));
    return found->second;
}

}  // namespace

CellUse use_cell(const Setting& setting, const std::string& name, const std::string& input) {
    CellUse use;
    use.cell = setting.kit.cell(name);
    use.netlist = setting.kit.convert_netlist(use.cell, setting.build + "/netlists/" + use.cell.flavour);

    std::vector<std::string> outputs;
    for (const kit::Pin& pin : use.cell.pins)
        if (pin.direction == "OUTPUT" && pin.use == "SIGNAL") outputs.push_back(pin.name);
    if (outputs.size() != 1) throw Error(fmt::format("{} has {} output pins; the study takes cells with one", name, outputs.size()));
    use.output = outputs.front();

    std::vector<std::string> inputs = input_pins(use.cell);
    if (inputs.empty()) throw Error(fmt::format("{} has no input pin", name));
    use.input = input.empty() ? inputs.front() : input;
    if (std::find(inputs.begin(), inputs.end(), use.input) == inputs.end())
        throw Error(fmt::format("{} has no input pin {}", name, use.input));

    // Try side states in binary order until the output follows the switching input
    std::vector<std::string> others;
    for (const std::string& pin : inputs)
        if (pin != use.input) others.push_back(pin);
    for (unsigned code = 0; code < (1u << others.size()); ++code) {
        use.side.clear();
        for (size_t bit = 0; bit < others.size(); ++bit) use.side[others[bit]] = (code >> bit) & 1u;
        bool low = output_level(setting, use, false), high = output_level(setting, use, true);
        if (low != high) {
            use.inverting = high == false;
            return use;
        }
    }
    throw Error(fmt::format("no side state of {} lets its output follow input {}", name, use.input));
}

bool input_for_output(const CellUse& use, bool output) { return use.inverting ? !output : output; }

std::string instance_line(const CellUse& use, const std::string& instance, const std::map<std::string, std::string>& nodes) {
    std::string line = instance;
    for (const std::string& port : use.cell.ports) {
        std::string node;
        if (port == "VSS") node = "0";
        else if (port == "VDD") node = "vdd";
        else if (auto found = nodes.find(port); found != nodes.end()) node = found->second;
        else if (auto side = use.side.find(port); side != use.side.end()) node = side->second ? "vdd" : "0";
        else throw Error(fmt::format("instance {} of {} leaves port {} unconnected", instance, use.cell.name, port));
        line += " " + node;
    }
    return line + " " + use.cell.name;
}

std::vector<std::string> cell_nodeset(const Setting& setting, const CellUse& use, const std::string& instance,
                                      bool input_level, double vdd) {
    std::map<std::string, bool> levels = use.side;
    levels[use.input] = input_level;
    return setting.kit.nodeset_lines(use.cell, instance, levels, vdd);
}

std::vector<std::string> runner_init(const Setting& setting) {
    const std::string pdk = kit::environment("PDK_ROOT");
    // The transient fallback of op has no bound by count, so a point that
    // Newton and stepping miss fails at once.
    return {fmt::format("osdi {}/asap7/models/osdi/bsimcmg.osdi", pdk), "optran 1 1 1 0 0 0"};
}

std::map<std::string, std::string> corner_fields(const kit::Corner& corner, const std::vector<std::string>& netlists) {
    std::set<std::string> unique(netlists.begin(), netlists.end());
    std::string includes;
    for (const std::string& path : unique) includes += ".include \"" + path + "\"\n";
    if (!includes.empty()) includes.pop_back();
    return {{"model_file", corner.model_file},
            {"netlists", includes},
            {"temperature", number(corner.header.temperature)},
            {"vdd", number(corner.header.voltage)}};
}

WireTemperature wire_temperature(const kit::Corner& corner, const std::optional<double>& stated) {
    if (stated) return {*stated, "stated"};
    return {corner.header.temperature, fmt::format("corner {} ({})", corner.name, corner.header.source)};
}

}  // namespace imtide::deck
