// Behavioural deck of a table-driven driver
#include "model/behavioural_deck.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <tuple>

#include <fmt/format.h>

#include "common/error.h"
#include "deck/ladder_deck.h"

namespace imtide::model {

using characterization::DcTable;
using deck::number;

namespace {

constexpr double kFractions[] = {0.1, 0.5, 0.9};
const char* const kCrossingNames[] = {"tnear10", "tnear50", "tnear90"};

std::string block_name(const std::string& cell, const DcTable& table) {
    return fmt::format("{} block {} to {}", cell, table.from, table.to);
}

void check_axis(const std::vector<double>& axis, const std::string& owner, const char* name) {
    if (axis.size() < 2) throw Error(fmt::format("{}: dc_current {} holds fewer than two points", owner, name));
    for (size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw Error(fmt::format("{}: dc_current {} does not rise at point {} ({:g} V)", owner, name, k, axis[k]));
}

// pwl() arguments of one output-axis hat. Each hat carries zero points out to
// its neighbours' neighbours, because ngspice's pwl extends its end segments
// linearly: a bare three-point hat would go negative across the rest of the
// grid. The end hats keep a sloped end, so the sum stays linear past the grid.
std::string hat(const std::vector<double>& axis, size_t j) {
    const size_t first = j >= 2 ? j - 2 : 0, last = std::min(axis.size() - 1, j + 2);
    std::string points;
    for (size_t k = first; k <= last; ++k) points += fmt::format(", {}, {}", number(axis[k]), k == j ? "1" : "0");
    return points;
}

// Control lines that fail the point when a node leaves an axis of its block
std::vector<std::string> grid_checks(const std::string& cell, const DcTable& table, const std::string& input,
                                     const std::string& output) {
    std::vector<std::string> lines;
    const std::string owner = block_name(cell, table);
    for (const auto& [node, axis, name] : {std::tuple{input, &table.input_voltage, "input_voltage"},
                                           std::tuple{output, &table.output_voltage, "output_voltage"}}) {
        const double low = axis->front(), high = axis->back();
        lines.push_back(fmt::format("if vecmax(v({0})) > {1} | vecmin(v({0})) < {2}", node, number(high), number(low)));
        lines.push_back(fmt::format("echo \"Error: v({}) leaves the {} grid {} to {} V of {}\"", node, name, number(low),
                                    number(high), owner));
        lines.push_back("end");
    }
    return lines;
}

double edge_level(const BehaviouralSpec& spec, double fraction) {
    return spec.driver.output_rise ? fraction * spec.vdd : (1 - fraction) * spec.vdd;
}

double measure(const spice::Result& result, const std::string& name) {
    auto found = result.measures.find(name);
    if (found == result.measures.end())
        throw Error(fmt::format("behavioural point {} has no measure {}", result.tag, name));
    return found->second;
}

// First time the samples cross a level, interpolated
std::optional<double> first_crossing(const Samples& samples, double level) {
    const std::vector<double>& v = samples.voltage;
    for (size_t k = 1; k < v.size(); ++k)
        if ((v[k - 1] - level) * (v[k] - level) <= 0 && v[k] != v[k - 1])
            return samples.time(k - 1) + samples.step * (level - v[k - 1]) / (v[k] - v[k - 1]);
    return std::nullopt;
}

// Voltage of the samples at a time inside them, interpolated
std::optional<double> sample_at(const Samples& samples, double time) {
    const std::vector<double>& v = samples.voltage;
    const double position = time / samples.step;
    if (!(position >= 0) || position > static_cast<double>(v.size() - 1)) return std::nullopt;
    const size_t k = std::min(static_cast<size_t>(position), v.size() - 2);
    const double share = position - static_cast<double>(k);
    return v[k] + share * (v[k + 1] - v[k]);
}

}  // namespace

// The table's current is positive out of the output node, which is the
// sense of a B source from ground to it
std::string block_source(const std::string& name, const std::string& cell, const DcTable& table, const std::string& input,
                         const std::string& output) {
    const std::string owner = block_name(cell, table);
    check_axis(table.input_voltage, owner, "input_voltage");
    check_axis(table.output_voltage, owner, "output_voltage");
    if (table.current.size() != table.input_voltage.size())
        throw Error(fmt::format("{}: dc_current has {} rows for {} input voltages", owner, table.current.size(), table.input_voltage.size()));
    for (const std::vector<double>& row : table.current)
        if (row.size() != table.output_voltage.size())
            throw Error(fmt::format("{}: dc_current row of {} values for {} output voltages", owner, row.size(),
                                    table.output_voltage.size()));

    std::string text = fmt::format("{} 0 {} i=", name, output);
    for (size_t j = 0; j < table.output_voltage.size(); ++j) {
        std::string column;
        for (size_t k = 0; k < table.input_voltage.size(); ++k) {
            if (!std::isfinite(table.current[k][j]))
                throw Error(fmt::format("{}: dc_current at {:g} V in, {:g} V out is not finite", owner, table.input_voltage[k],
                                        table.output_voltage[j]));
            column += fmt::format(", {}, {}", number(table.input_voltage[k]), number(table.current[k][j]));
        }
        text += fmt::format("\n+ {}pwl(v({}){}) * pwl(v({}){})", j == 0 ? "" : "+ ", output, hat(table.output_voltage, j), input,
                            column);
    }
    return text;
}

spice::Deck behavioural_deck(const deck::Setting& setting, const BehaviouralSpec& spec) {
    const TableDriver& driver = spec.driver;
    const int n = static_cast<int>(spec.line.segments.size());
    const double full = spec.input_slew / 0.8;
    const double ramp_start = spec.start + spec.shift - full / 2;
    if (!(spec.input_slew > 0) || !(spec.vdd > 0))
        throw Error(fmt::format("behavioural deck {}: input slew {:g} s and VDD {:g} V must be positive", spec.title, spec.input_slew,
                                spec.vdd));
    if (!(ramp_start > 0))
        throw Error(fmt::format("behavioural deck {}: the input ramp starts at {:g} s, so its start offset must grow", spec.title,
                                ramp_start));
    if (!(spec.max_step > 0) || !(spec.stop_time > ramp_start + full))
        throw Error(fmt::format("behavioural deck {}: max step {:g} s must be positive and stop time {:g} s past the ramp", spec.title,
                                spec.max_step, spec.stop_time));
    if (!(spec.holding_resistance > 0) || !(spec.far_capacitance >= 0))
        throw Error(fmt::format("behavioural deck {}: R_d {:g} ohm must be positive and C_f {:g} F not negative", spec.title,
                                spec.holding_resistance, spec.far_capacitance));
    if (driver.two_stage && !(driver.node_capacitance > 0))
        throw Error(fmt::format("behavioural deck {}: internal node of {} has no positive capacitance", spec.title, driver.cell));

    // Write the blocks with their Miller capacitances and the internal node
    const std::string gate = driver.two_stage ? "agg_mid" : "agg_in";
    std::vector<std::string> blocks;
    std::vector<std::string> checks;
    std::vector<std::pair<std::string, double>> params = deck::ladder_text(spec.line).params;
    if (driver.two_stage) {
        blocks.push_back(block_source("bfirst", driver.cell, driver.first, "agg_in", "agg_mid"));
        blocks.push_back("cmfirst agg_in agg_mid {cmfirst}\ncnode agg_mid 0 {cnode}");
        params.emplace_back("cmfirst", driver.miller_first);
        params.emplace_back("cnode", driver.node_capacitance);
        checks = grid_checks(driver.cell, driver.first, "agg_in", "agg_mid");
    }
    blocks.push_back(block_source("blast", driver.cell, driver.last, gate, "a0"));
    blocks.push_back(fmt::format("cmlast {} a0 {{cmlast}}", gate));
    params.emplace_back("cmlast", driver.miller_last);
    for (const std::string& line : grid_checks(driver.cell, driver.last, gate, "a0")) checks.push_back(line);
    params.emplace_back("rd", spec.holding_resistance);
    params.emplace_back("cf", spec.far_capacitance);

    // Start every node at the operating point of the input's first rail
    const double rail = driver.output_rise ? 0.0 : spec.vdd;
    double gate_rest = driver.input_from;
    std::string nodeset = ".nodeset";
    if (driver.two_stage) {
        gate_rest = table_rest(driver.first, driver.input_from, block_name(driver.cell, driver.first));
        nodeset += fmt::format(" v(agg_mid)={}", number(gate_rest));
    }
    const double near_rest = table_rest(driver.last, gate_rest, block_name(driver.cell, driver.last));
    for (int k = 0; k <= n; ++k) {
        nodeset += fmt::format("\n+ v(a{0})={1} v(v{0})={2}", k, number(near_rest), number(rail));
        if (k > 0) nodeset += fmt::format(" v(am{0})={1} v(vm{0})={2}", k, number(near_rest), number(rail));
    }

    std::string params_line;
    for (const auto& [name, value] : params) params_line += (params_line.empty() ? "" : " ") + name + "=" + number(value);
    std::string driver_text;
    for (const std::string& block : blocks) driver_text += (driver_text.empty() ? "" : "\n") + block;
    const deck::LadderText ladder = deck::ladder_text(spec.line);

    std::map<std::string, std::string> fields;
    fields["title"] = spec.title;
    fields["cell"] = fmt::format("{} arc {} output {}", driver.cell, driver.arc, driver.output_rise ? "rise" : "fall");
    fields["params"] = params_line;
    fields["input_from"] = number(driver.input_from);
    fields["input_to"] = number(driver.input_to);
    fields["input_start"] = number(ramp_start);
    fields["input_end"] = number(ramp_start + full);
    fields["driver"] = driver_text;
    fields["rail"] = number(rail);
    fields["ladder"] = ladder.elements.substr(0, ladder.elements.size() - 1);
    fields["segments"] = std::to_string(n);
    fields["nodeset"] = nodeset;

    spice::Deck deck;
    deck.name = spec.title;
    deck.netlist = spice::render(setting.templates + "/table_ladder.sp", fields);

    // Measure the near-end crossings, the far-end glitch and its window, and the probes
    const std::string far = fmt::format("v(v{})", n);
    const bool maximum = driver.output_rise;
    spice::Point point;
    point.tag = "table";
    point.analysis = fmt::format("tran {} {} 0 {}", number(spec.max_step), number(spec.stop_time), number(spec.max_step));
    point.stop_time = deck::printed(spec.stop_time);
    point.measures = checks;
    for (size_t k = 0; k < 3; ++k) {
        point.measures.push_back(fmt::format("meas tran {} when v(a0)={} cross=1", kCrossingNames[k], number(edge_level(spec, kFractions[k]))));
        point.expected.push_back(kCrossingNames[k]);
    }
    point.measures.push_back(fmt::format("meas tran vpeak {} {}", maximum ? "max" : "min", far));
    point.measures.push_back(fmt::format("meas tran tpeak {} {}", maximum ? "max_at" : "min_at", far));
    for (const std::string& line : deck::window_measures(far, maximum)) point.measures.push_back(line);
    for (const char* name : {"vpeak", "tpeak", "twin_start", "twin_end"}) point.expected.push_back(name);
    for (size_t k = 0; k < spec.probe_times.size(); ++k) {
        const double at = spec.start + spec.probe_times[k];
        if (!(at > 0) || !(at < spec.stop_time))
            throw Error(fmt::format("behavioural deck {}: probe time {:g} s lies outside the run", spec.title, spec.probe_times[k]));
        point.measures.push_back(fmt::format("meas tran vprobe{} find v(a0) at={}", k, number(at)));
        point.expected.push_back(fmt::format("vprobe{}", k));
    }
    deck.points.push_back(point);
    return deck;
}

BehaviouralRun read_behavioural(const spice::Result& result, const BehaviouralSpec& spec) {
    if (!result.ok) throw Error(result.failure);
    BehaviouralRun run;
    run.near_10 = measure(result, "tnear10") - spec.start;
    run.near_50 = measure(result, "tnear50") - spec.start;
    run.near_90 = measure(result, "tnear90") - spec.start;
    const double rail = spec.driver.output_rise ? 0.0 : spec.vdd;
    run.far.value = measure(result, "vpeak") - rail;
    run.far.sample_time = measure(result, "tpeak") - spec.start;
    run.far.window_start = measure(result, "twin_start") - spec.start;
    run.far.window_end = measure(result, "twin_end") - spec.start;
    run.far.closed = true;
    for (size_t k = 0; k < spec.probe_times.size(); ++k) run.probes.push_back(measure(result, fmt::format("vprobe{}", k)));
    return run;
}

std::vector<std::string> near_end_misses(const BehaviouralRun& run, const BehaviouralSpec& spec, const Samples& near) {
    if (near.voltage.size() < 2 || !(near.step > 0))
        throw Error(fmt::format("near end of {}: {} samples at a step of {:g} s", spec.title, near.voltage.size(), near.step));
    if (run.probes.size() != spec.probe_times.size())
        throw Error(fmt::format("near end of {}: {} probe voltages for {} probe times", spec.title, run.probes.size(),
                                spec.probe_times.size()));

    std::vector<std::string> misses;
    const double crossings[] = {run.near_10, run.near_50, run.near_90};
    for (size_t k = 0; k < 3; ++k) {
        const double level = edge_level(spec, kFractions[k]);
        const std::optional<double> model = first_crossing(near, level);
        const int percent = static_cast<int>(std::lround(100 * kFractions[k]));
        if (!model) {
            misses.push_back(fmt::format("near end never crosses {} % ({:.4f} V) in the model", percent, level));
            continue;
        }
        const double allowance =
            std::max(NearEndBounds::time_fraction * std::fabs(crossings[k] - spec.shift), NearEndBounds::time_floor);
        if (std::fabs(*model - crossings[k]) > allowance)
            misses.push_back(fmt::format("{} % crossing at {:.4f} ps in the model, {:.4f} ps in ngspice, allowed {:.4f} ps", percent,
                                         *model * 1e12, crossings[k] * 1e12, allowance * 1e12));
    }
    for (size_t k = 0; k < spec.probe_times.size(); ++k) {
        const std::optional<double> model = sample_at(near, spec.probe_times[k]);
        if (!model) {
            misses.push_back(fmt::format("probe at {:.4f} ps lies past the model's samples", spec.probe_times[k] * 1e12));
            continue;
        }
        if (std::fabs(*model - run.probes[k]) > NearEndBounds::voltage)
            misses.push_back(fmt::format("near end at {:.4f} ps is {:.4f} V in the model, {:.4f} V in ngspice", spec.probe_times[k] * 1e12,
                                         *model, run.probes[k]));
    }
    return misses;
}

}  // namespace imtide::model
