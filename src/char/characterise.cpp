// Characterisation of the driver cells in ngspice
#include "char/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace fs = std::filesystem;

namespace imtide::characterization {

namespace {

using deck::number;

std::vector<double> read_axis(const toml::table& table, const std::string& key, double scale, const std::string& path) {
    const toml::array* array = table[key].as_array();
    if (!array || array->empty()) throw Error(fmt::format("{}: '{}' must be a list of numbers", path, key));
    std::vector<double> axis;
    for (const toml::node& node : *array) {
        std::optional<double> value = node.value<double>();
        if (!value || !std::isfinite(*value) || *value <= 0)
            throw Error(fmt::format("{}: '{}' holds a value that is not a positive number", path, key));
        axis.push_back(*value * scale);
    }
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1])) throw Error(fmt::format("{}: '{}' must rise from value to value", path, key));
    if (axis.size() < 2) throw Error(fmt::format("{}: '{}' needs two values or more", path, key));
    return axis;
}

double read_number(const toml::table& table, const std::string& key, const std::string& path) {
    std::optional<double> value = table[key].value<double>();
    if (!value || !std::isfinite(*value)) throw Error(fmt::format("{}: '{}' must be a number", path, key));
    return *value;
}

}  // namespace

std::string join(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    if (!text.empty()) text.pop_back();
    return text;
}

std::vector<std::string> signal_pins(const kit::Cell& cell, const std::string& direction) {
    std::vector<std::string> pins;
    for (const kit::Pin& pin : cell.pins)
        if (pin.direction == direction && pin.use == "SIGNAL") pins.push_back(pin.name);
    std::sort(pins.begin(), pins.end());
    return pins;
}

namespace {

std::vector<double> levels(double low, double high, double step, double vdd) {
    std::vector<double> found;
    const int steps = static_cast<int>(std::lround((high - low) / step));
    for (int k = 0; k <= steps; ++k) found.push_back(std::round(vdd * (low + k * step) * 1e9) / 1e9);
    return found;
}

// Checks one swept axis: past both rails, with both rails on it
void check_axis(const std::string& path, const std::string& name, double low, double high, double step) {
    if (!(low <= -0.3) || !(high >= 1.3) || !(step > 0) || (high - low) / step > 60 + 1e-6)
        throw Error(fmt::format("{0}: dc.{1}_low ({2:g}), dc.{1}_high ({3:g}) and dc.{1}_step ({4:g}) must sweep from -0.3 or "
                                "below to 1.3 or above in at most 60 steps",
                                path, name, low, high, step));
    for (double rail : {0.0, 1.0}) {
        const double steps = (rail - low) / step;
        if (std::fabs(steps - std::round(steps)) > 1e-6)
            throw Error(fmt::format("{}: dc.{}_low ({:g}) and dc.{}_step ({:g}) leave the rail {:g} off the axis", path, name, low,
                                    name, step, rail));
    }
    const double steps = (high - low) / step;
    if (std::fabs(steps - std::round(steps)) > 1e-6)
        throw Error(fmt::format("{}: dc.{}_step ({:g}) does not divide the span from {:g} to {:g}", path, name, step, low, high));
}

}  // namespace

std::vector<double> output_levels(const Grid& grid, double vdd) {
    return levels(grid.output_low, grid.output_high, grid.output_step, vdd);
}

std::vector<double> input_levels(const Grid& grid, double vdd) {
    return levels(grid.input_low, grid.input_high, grid.input_step, vdd);
}

Grid read_grid(const std::string& path) {
    toml::table file;
    try {
        file = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: {}", path, error.description()));
    }
    for (const auto& [key, value] : file) {
        const std::string name(key.str());
        if (name != "slews_ps" && name != "loads_ff" && name != "dc" && name != "capacitance_slew_ps")
            throw Error(fmt::format("{}: unknown key '{}'", path, name));
    }
    if (const toml::table* dc = file["dc"].as_table())
        for (const auto& [key, value] : *dc) {
            const std::string name(key.str());
            if (name != "input_low" && name != "input_high" && name != "input_step" && name != "output_low" &&
                name != "output_high" && name != "output_step")
                throw Error(fmt::format("{}: unknown key 'dc.{}'", path, name));
        }
    Grid grid;
    grid.slews = read_axis(file, "slews_ps", 1e-12, path);
    grid.loads = read_axis(file, "loads_ff", 1e-15, path);
    grid.capacitance_slew = read_number(file, "capacitance_slew_ps", path) * 1e-12;
    const toml::table* dc = file["dc"].as_table();
    if (!dc) throw Error(fmt::format("{}: [dc] is missing", path));
    grid.input_low = read_number(*dc, "input_low", path);
    grid.input_high = read_number(*dc, "input_high", path);
    grid.input_step = read_number(*dc, "input_step", path);
    grid.output_low = read_number(*dc, "output_low", path);
    grid.output_high = read_number(*dc, "output_high", path);
    grid.output_step = read_number(*dc, "output_step", path);
    check_axis(path, "input", grid.input_low, grid.input_high, grid.input_step);
    check_axis(path, "output", grid.output_low, grid.output_high, grid.output_step);
    if (!(grid.capacitance_slew > 0)) throw Error(fmt::format("{}: capacitance_slew_ps must be positive", path));
    return grid;
}

std::vector<std::pair<double, double>> check_points(const Grid& grid) {
    std::vector<std::pair<double, double>> points;
    for (size_t i = 0; i + 1 < grid.slews.size(); ++i)
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
            points.emplace_back(0.5 * (grid.slews[i] + grid.slews[i + 1]), 0.5 * (grid.loads[j] + grid.loads[j + 1]));
    return points;
}

double full_ramp(const kit::LibertyHeader& header, double slew, bool rise) {
    const double lower = rise ? header.slew_lower_rise : header.slew_lower_fall;
    const double upper = rise ? header.slew_upper_rise : header.slew_upper_fall;
    if (!(upper > lower)) throw Error(fmt::format("{}: slew thresholds {} and {} % do not rise", header.source, lower, upper));
    return slew * header.slew_derate / ((upper - lower) / 100);
}

deck::CellUse arc_use(const kit::Cell& cell, const std::string& netlist, const std::string& output, const ArcSense& arc) {
    deck::CellUse use;
    use.cell = cell;
    use.netlist = netlist;
    use.input = arc.input;
    use.side = arc.side;
    use.output = output;
    use.inverting = arc.inverting;
    return use;
}

spice::Deck leakage_deck(const deck::Setting& setting, const kit::Corner& corner, const kit::Cell& cell,
                         const std::string& netlist, const State& state) {
    const double vdd = corner.header.voltage;
    deck::CellUse use;
    use.cell = cell;
    use.netlist = netlist;
    const std::vector<std::string> outputs = signal_pins(cell, "OUTPUT");
    std::map<std::string, std::string> output_nodes;
    for (const std::string& pin : outputs) output_nodes[pin] = "out_" + pin;
    std::map<std::string, std::string> nodes = output_nodes;
    std::vector<std::string> sources;
    for (const auto& [pin, level] : state) {
        nodes[pin] = "in_" + pin;
        sources.push_back(fmt::format("vin_{0} in_{0} 0 {1}", pin, number(level ? vdd : 0.0)));
    }

    std::map<std::string, std::string> fields = deck::corner_fields(corner, {netlist});
    fields["title"] = fmt::format("{} {} {}", cell.name, corner.name, when_text(state));
    fields["inputs"] = join(sources);
    fields["cell"] = deck::instance_line(use, "xcell", nodes);
    fields["nodeset"] = join(setting.kit.nodeset_lines(cell, "xcell", state, vdd, output_nodes));

    spice::Deck deck;
    deck.name = fmt::format("leakage_{}_{}", cell.name, corner.name);
    for (const auto& [pin, level] : state) deck.name += fmt::format("_{}{}", pin, level ? 1 : 0);
    deck.netlist = spice::render(setting.templates + "/cell_leakage.sp", fields);
    spice::Point point;
    point.tag = "leakage";
    point.analysis = "op";
    point.measures = {"let isupply = -vdd#branch", "print isupply"};
    point.expected = {"isupply"};
    deck.points.push_back(point);
    return deck;
}

spice::Deck arc_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, bool output_rise,
                     const std::vector<std::pair<double, double>>& points, double resistance, const std::string& tag_prefix,
                     double step_scale) {
    if (!(resistance > 0) || !std::isfinite(resistance))
        throw Error(fmt::format("arc deck of {} from {}: driver resistance {:g} ohm must be positive", use.cell.name, use.input,
                                resistance));
    const kit::LibertyHeader& h = corner.header;
    const double vdd = h.voltage;
    const bool input_after = deck::input_for_output(use, output_rise);
    const double input_start = 10e-12;
    const std::string side = when_text(use.side);

    std::map<std::string, std::string> fields = deck::corner_fields(corner, {use.netlist});
    fields["title"] = fmt::format("{} {} from {}{} output {}", use.cell.name, corner.name, use.input,
                                  side.empty() ? "" : " with " + side, output_rise ? "rise" : "fall");
    fields["input_start"] = number(input_start);
    // Write the input ramp as straight pieces of one line
    const double from = input_after ? 0.0 : vdd, to = input_after ? vdd : 0.0;
    std::string corners = fmt::format("0 {0} {{tstart}} {0}", number(from));
    for (int k = 1; k <= kRampPieces; ++k)
        corners += fmt::format(" {{tstart+{}*ramp}} {}", number(static_cast<double>(k) / kRampPieces),
                               number(from + (to - from) * k / kRampPieces));
    fields["ramp_corners"] = corners;

    // Put every side pin on a source of its own, so that the charge the
    // output couples into a side gate is not counted as supply energy
    std::map<std::string, std::string> nodes = {{use.input, "in"}, {use.output, "out"}};
    std::vector<std::string> sources;
    for (const auto& [pin, level] : use.side) {
        nodes[pin] = "side_" + pin;
        sources.push_back(fmt::format("vside_{0} side_{0} 0 {1}", pin, number(level ? vdd : 0.0)));
    }
    fields["sides"] = join(sources);
    fields["cell"] = deck::instance_line(use, "xcell", nodes);
    fields["nodeset"] = join(deck::cell_nodeset(setting, use, "xcell", !input_after, vdd));
    fields["meter_capacitance"] = number(kMeterCapacitance);

    spice::Deck deck;
    deck.name = fmt::format("arc_{}_{}_{}", use.cell.name, corner.name, use.input);
    for (const auto& [pin, level] : use.side) deck.name += fmt::format("_{}{}", pin, level ? 1 : 0);
    deck.name += fmt::format("_{}_{}", output_rise ? "rise" : "fall", tag_prefix);
    if (!(step_scale > 0) || step_scale > 1) throw Error(fmt::format("arc deck {}: step scale {:g} must lie in (0, 1]", deck.name, step_scale));
    deck.netlist = spice::render(setting.templates + "/arc_grid.sp", fields);

    const double in_threshold = vdd * (input_after ? h.input_threshold_rise : h.input_threshold_fall) / 100;
    const double out_threshold = vdd * (output_rise ? h.output_threshold_rise : h.output_threshold_fall) / 100;
    const double lower = vdd * (output_rise ? h.slew_lower_rise : h.slew_lower_fall) / 100;
    const double upper = vdd * (output_rise ? h.slew_upper_rise : h.slew_upper_fall) / 100;
    for (size_t k = 0; k < points.size(); ++k) {
        const auto [slew, load] = points[k];
        const double ramp = full_ramp(h, slew, input_after);

        // Stop six output time constants after the ramp, which a driver of
        // this resistance needs to come within a small share of its rail.
        // The largest step is a tenth of that time constant, since a slow
        // ramp into a small load switches the output in a few ps (BUFx4 at
        // 160 ps and 0.72 fF gave a slew 32 % long with 10 ps steps, and
        // INVx1 at 40 ps and 1 fF 1.5 % long with a fifth). Steps
        // above 10 ps or a third of the ramp gave "Timestep too small"
        // inside XOR2x1, so they are held to 10 ps and a fifth of the ramp.
        const double settle = resistance * (load + 2e-15);
        const double stop = deck::printed(input_start + ramp + 50e-12 + 6 * settle);
        const double max_step = step_scale * std::min({settle / 10, ramp / 5, 10e-12});

        spice::Point point;
        point.tag = fmt::format("{}{}", tag_prefix, k);
        point.params = {{"ramp", ramp}, {"load", load}};
        // A print step as long as the largest step gave "Timestep too small"
        // at the ramp's corners on XOR2x1, so it is held to 1 ps at most
        point.analysis = fmt::format("tran {} {} 0 {}", number(std::min(max_step, step_scale * 1e-12)), number(stop), number(max_step));
        point.stop_time = stop;
        point.measures = {fmt::format("meas tran tin when v(in)={} cross=1", number(in_threshold)),
                          fmt::format("meas tran tout when v(out)={} cross=last", number(out_threshold)),
                          fmt::format("meas tran tlower when v(out)={} cross=last", number(lower)),
                          fmt::format("meas tran tupper when v(out)={} cross=last", number(upper)),
                          fmt::format("let qsupply = (v(qmeter)[length(time) - 1] - v(qmeter)[0]) * {}", number(kMeterCapacitance)),
                          "print qsupply", "let vbegin = v(out)[0]", "print vbegin", "let vend = v(out)[length(time) - 1]",
                          "print vend"};
        point.expected = {"tin", "tout", "tlower", "tupper", "qsupply", "vbegin", "vend"};
        deck.points.push_back(point);
    }
    return deck;
}

}  // namespace imtide::characterization
