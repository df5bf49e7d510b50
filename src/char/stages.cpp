// Channel-connected blocks of an arc and their DC decks
#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "char/characterise.h"
#include "common/error.h"

namespace imtide::characterization {

namespace {

using deck::number;

bool is_input(const std::vector<std::string>& inputs, const std::string& net) {
    return std::find(inputs.begin(), inputs.end(), net) != inputs.end();
}

bool has(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

// Logic level of a net: an input pin's own level, else the kit's evaluation
bool level_of(const std::string& cell, const std::string& net, const State& pins, const std::map<std::string, bool>& states) {
    if (auto pin = pins.find(net); pin != pins.end()) return pin->second;
    auto found = states.find(net);
    if (found == states.end()) throw Error(fmt::format("logic evaluation of {} gives no level for node {}", cell, net));
    return found->second;
}

// Instance of the cell, or of its copy with the node brought out, on the deck's nodes
std::string instance(const kit::Cell& cell, const std::string& exposed, const std::map<std::string, std::string>& nodes) {
    auto node_of = [&](const std::string& port) {
        if (port == "VSS") return std::string("0");
        if (port == "VDD") return std::string("vdd");
        auto found = nodes.find(port);
        if (found == nodes.end()) throw Error(fmt::format("block deck of {} leaves port {} unconnected", cell.name, port));
        return found->second;
    };
    std::string line = "xcell";
    for (const std::string& port : cell.ports) line += " " + node_of(port);
    if (exposed.empty()) return line + " " + cell.name;
    return line + " " + node_of(exposed) + " " + cell.name + "__" + exposed;
}

// .nodeset lines of the cell's own nodes, less those of every block that
// holds a forced or free net, because a forced node can sit against its
// block's logic (an inverting block's output held low with its input low)
// and a MAJx2 first block missed its operating point with those lines in
std::vector<std::string> nodeset(const deck::Setting& setting, const kit::Cell& cell, const State& levels, double vdd,
                                 const std::vector<std::string>& forced) {
    const std::map<std::string, std::vector<std::string>> nets = setting.kit.nets(cell);
    std::vector<std::string> touched = forced;
    for (const kit::Block& block : setting.kit.blocks(cell))
        if (std::any_of(forced.begin(), forced.end(), [&](const std::string& net) { return has(block.nets, net); }))
            touched.insert(touched.end(), block.nets.begin(), block.nets.end());
    std::vector<std::string> skipped;
    for (const std::string& net : touched) {
        auto found = nets.find(net);
        if (found == nets.end()) throw Error(fmt::format("{} has no net {}", cell.name, net));
        for (const std::string& node : found->second) skipped.push_back(fmt::format("v(xcell.{})=", node));
    }
    std::vector<std::string> lines;
    for (const std::string& line : setting.kit.nodeset_lines(cell, "xcell", levels, vdd))
        if (std::none_of(skipped.begin(), skipped.end(), [&](const std::string& node) { return line.find(node) != std::string::npos; }))
            lines.push_back(line);
    return lines;
}

// Nodes and sources of a block deck: the block's input on `in`, its output
// on `out`, every other input pin on a source of its own and an output pin
// that the block does not drive left free
struct Wiring {
    std::map<std::string, std::string> nodes;
    std::vector<std::string> holds;
};

Wiring wiring(const kit::Cell& cell, const std::vector<std::string>& inputs, const std::string& output, const std::string& from,
              const std::string& to, const State& held, double vdd) {
    Wiring wired;
    wired.nodes[from] = "in";
    wired.nodes[to] = "out";
    for (const std::string& pin : inputs) {
        if (pin == from) continue;
        auto level = held.find(pin);
        if (level == held.end()) throw Error(fmt::format("block deck of {}: input {} has no level", cell.name, pin));
        wired.nodes[pin] = "hold_" + pin;
        wired.holds.push_back(fmt::format("vhold_{0} hold_{0} 0 {1}", pin, number(level->second ? vdd : 0.0)));
    }
    if (to != output) wired.nodes[output] = "free_" + output;
    return wired;
}

std::string exposed_node(const StagePlan& plan) {
    if (plan.stage == Stage::first) return plan.to;
    if (plan.stage == Stage::last) return plan.from;
    return "";
}

}  // namespace

size_t output_rail(const std::vector<double>& outputs, double rail) {
    for (size_t k = 0; k < outputs.size(); ++k)
        if (std::fabs(outputs[k] - rail) < 1e-9) return k;
    throw Error(fmt::format("the output axis of the DC sweeps holds no level at {:g} V", rail));
}

ArcPlan plan_stages(const kit::Kit& kit, const kit::Cell& cell, const std::vector<std::string>& inputs, const std::string& output,
                    const ArcSense& arc) {
    const std::vector<kit::Block> blocks = kit.blocks(cell);
    auto owner = [&](const std::string& net) -> const kit::Block* {
        for (const kit::Block& block : blocks)
            if (has(block.nets, net)) return &block;
        return nullptr;
    };
    const kit::Block* last = owner(output);
    if (!last) throw Error(fmt::format("{}: no channel-connected block drives output {}", cell.name, output));

    // Evaluate the cell with the pin low and high
    State low = arc.side, high = arc.side;
    low[arc.input] = false;
    high[arc.input] = true;
    const std::map<std::string, bool> low_states = kit.node_states(cell, low), high_states = kit.node_states(cell, high);

    // Find the internal nets on the output block's gates that follow the pin
    std::vector<std::string> switching;
    for (const std::string& gate : last->gates)
        if (!is_input(inputs, gate) && level_of(cell.name, gate, low, low_states) != level_of(cell.name, gate, high, high_states))
            switching.push_back(gate);

    // Fall back on one sweep through the cell where the blocks cannot be forced
    ArcPlan plan;
    const std::string arc_name = fmt::format("{} from {}{}", cell.name, arc.input, arc.side.empty() ? "" : " when " + when_text(arc.side));
    auto unforced = [&](const std::string& reason) {
        StagePlan through;
        through.stage = Stage::through;
        through.from = arc.input;
        through.to = output;
        through.inverting = arc.inverting;
        through.held = arc.side;
        plan.stages = {through};
        plan.unforced = arc_name + ": " + reason;
        return plan;
    };
    if (switching.empty()) {
        if (!has(last->gates, arc.input))
            return unforced(fmt::format("the pin drives no gate of the block that drives {}, and no internal node follows it", output));
        StagePlan single;
        single.stage = Stage::single;
        single.from = arc.input;
        single.to = output;
        single.inverting = arc.inverting;
        single.held = arc.side;
        plan.stages.push_back(single);
        return plan;
    }
    if (switching.size() > 1)
        return unforced(fmt::format("{} internal nodes follow the pin into the block that drives {}", switching.size(), output));

    // Two blocks: the pin drives the internal node, which drives the output
    const std::string node = switching.front();
    const kit::Block* first_block = owner(node);
    if (!first_block || !has(first_block->gates, arc.input))
        return unforced(fmt::format("internal node {} follows the pin through more than one block", node));
    const bool node_inverting = level_of(cell.name, node, high, high_states) == false;
    StagePlan first;
    first.stage = Stage::first;
    first.from = arc.input;
    first.to = node;
    first.inverting = node_inverting;
    first.held = arc.side;
    StagePlan second;
    second.stage = Stage::last;
    second.from = node;
    second.to = output;
    second.inverting = arc.inverting != node_inverting;
    second.held = arc.side;
    second.pin = arc.input;
    second.pin_for_low_node = node_inverting;
    plan.stages = {first, second};
    return plan;
}

spice::Deck stage_deck(const deck::Setting& setting, const kit::Corner& corner, const StageDeckSpec& spec, const Grid& grid) {
    const double vdd = corner.header.voltage;
    const StagePlan& plan = spec.plan;
    const std::vector<double> outputs = output_levels(grid, vdd), inputs = input_levels(grid, vdd);
    const std::string exposed = exposed_node(plan);
    if (!exposed.empty() && spec.exposed_netlist.empty())
        throw Error(fmt::format("block deck of {} from {} to {} needs the netlist with {} brought out", spec.cell.name, plan.from,
                                plan.to, exposed));

    // Hold the arc's pin as well on a last block, at the level the spec gives
    State held = plan.held;
    bool pin_level = false;
    if (plan.stage == Stage::last) {
        pin_level = spec.node_high ? !plan.pin_for_low_node : plan.pin_for_low_node;
        held[plan.pin] = pin_level;
    }
    const Wiring wired = wiring(spec.cell, spec.inputs, spec.output, plan.from, plan.to, held, vdd);
    const std::string side = when_text(plan.held);

    std::vector<std::string> netlists = {spec.netlist};
    if (!exposed.empty()) netlists.push_back(spec.exposed_netlist);
    std::map<std::string, std::string> fields = deck::corner_fields(corner, netlists);
    fields["title"] = fmt::format("{} {} {} block from {} to {}{}{}", spec.cell.name, corner.name, stage_name(plan.stage), plan.from,
                                  plan.to, side.empty() ? "" : " with " + side,
                                  plan.stage == Stage::last ? fmt::format(" and {} at {}", plan.pin, pin_level ? 1 : 0) : "");
    fields["holds"] = join(wired.holds);
    fields["cell"] = instance(spec.cell, exposed, wired.nodes);

    spice::Deck deck;
    deck.name = fmt::format("block_{}_{}_{}_{}_{}", spec.cell.name, corner.name, stage_name(plan.stage), plan.from, plan.to);
    for (const auto& [pin, level] : held) deck.name += fmt::format("_{}{}", pin, level ? 1 : 0);
    deck.netlist = spice::render(setting.templates + "/cell_sweep.sp", fields);

    // Sweep the output at each input level, out from the rail that the block
    // drives there, up to the top of the axis and down to its foot. Each
    // sweep starts from an operating point of its own. One sweep over both
    // nodes missed its operating point where the block fought the source
    // (an inverting block held at -0.3 VDD with its input there too, on
    // XOR2x1 and MAJx2), and its continuation from one input level to the
    // next settled on a second solution at the ends of the output axis
    // (MAJx2_ASAP7_75t_L at ss, 25 % off an operating point of its own).
    const double output_step = vdd * grid.output_step;
    for (size_t i = 0; i < inputs.size(); ++i) {
        const bool input_high = inputs[i] >= 0.5 * vdd;
        if (plan.stage == Stage::last && input_high != spec.node_high) continue;
        const double rail = input_high != plan.inverting ? vdd : 0.0;
        for (bool up : {true, false}) {
            const size_t count = up ? outputs.size() - output_rail(outputs, rail) : output_rail(outputs, rail) + 1;
            spice::Point sweep;
            sweep.tag = fmt::format("row{}_{}", i, up ? "up" : "down");
            sweep.params = {{"vin_dc", inputs[i]}};
            sweep.analysis = fmt::format("dc vforce {} {} {}", number(rail), number(up ? outputs.back() : outputs.front()),
                                         number(up ? output_step : -output_step));
            for (size_t k = 0; k < count; ++k) {
                sweep.measures.push_back(fmt::format("let i{0} = vforce#branch[{0}]", k));
                sweep.measures.push_back(fmt::format("print i{}", k));
                sweep.expected.push_back(fmt::format("i{}", k));
            }
            sweep.measures.push_back("let points = length(vforce#branch)");
            sweep.measures.push_back("print points");
            sweep.expected.push_back("points");
            deck.points.push_back(sweep);
        }
    }

    // Input to output capacitance with the output held low, then high. A
    // last block whose pin follows the node holds the point whose input
    // matches the pin's level.
    for (bool output_high : {false, true}) {
        const bool input_high = plan.inverting ? !output_high : output_high;
        if (plan.stage == Stage::last && input_high != spec.node_high) continue;
        spice::Point point;
        point.tag = output_high ? "miller_high" : "miller_low";
        point.params = {{"vin_dc", input_high ? vdd : 0.0}, {"vout_dc", output_high ? vdd : 0.0}};
        point.analysis = fmt::format("ac lin 1 {0} {0}", number(kMillerFrequency));
        point.measures = {fmt::format("let cm = abs(imag(vforce#branch)) / (2 * pi * {})", number(kMillerFrequency)), "print cm"};
        point.expected = {"cm"};
        deck.points.push_back(point);
    }
    return deck;
}

spice::Deck node_capacitance_deck(const deck::Setting& setting, const kit::Corner& corner, const StageDeckSpec& spec,
                                  const StagePlan& last, const Grid& grid) {
    const double vdd = corner.header.voltage;
    const StagePlan& first = spec.plan;
    if (first.stage != Stage::first || last.stage != Stage::last || last.from != first.to)
        throw Error(fmt::format("node capacitance of {}: the blocks do not meet at an internal node", spec.cell.name));
    if (spec.exposed_netlist.empty())
        throw Error(fmt::format("node capacitance of {} needs the netlist with {} brought out", spec.cell.name, first.to));

    // The pin drives `in`, the node is forced on `node`, the output on `out`
    Wiring wired = wiring(spec.cell, spec.inputs, spec.output, first.from, spec.output, first.held, vdd);
    wired.nodes[first.to] = "node";
    State levels = first.held;
    levels[first.from] = last.pin_for_low_node;

    std::map<std::string, std::string> fields = deck::corner_fields(corner, {spec.netlist, spec.exposed_netlist});
    const std::string side = when_text(first.held);
    fields["title"] = fmt::format("{} {} node {} between {} and {}{}", spec.cell.name, corner.name, first.to, first.from, spec.output,
                                  side.empty() ? "" : " with " + side);
    fields["holds"] = join(wired.holds);
    fields["cell"] = instance(spec.cell, first.to, wired.nodes);
    fields["nodeset"] = join(nodeset(setting, spec.cell, levels, vdd, {first.from, first.to, spec.output}));

    spice::Deck deck;
    deck.name = fmt::format("node_{}_{}_{}_{}", spec.cell.name, corner.name, first.to, first.from);
    for (const auto& [pin, level] : first.held) deck.name += fmt::format("_{}{}", pin, level ? 1 : 0);
    deck.netlist = spice::render(setting.templates + "/node_cap.sp", fields);

    // Bias the node over its swing with the pin and the output at the levels
    // that the logic gives on the node's side of half the supply
    const std::vector<double> biases = node_biases(grid, vdd);
    for (size_t k = 0; k < biases.size(); ++k) {
        const bool node_high = biases[k] >= 0.5 * vdd;
        const bool pin = node_high ? !last.pin_for_low_node : last.pin_for_low_node;
        const bool out = last.inverting ? !node_high : node_high;
        spice::Point point;
        point.tag = fmt::format("bias{}", k);
        point.params = {{"vnode_dc", biases[k]}, {"vpin_dc", pin ? vdd : 0.0}, {"vout_dc", out ? vdd : 0.0}};
        point.analysis = fmt::format("ac lin 1 {0} {0}", number(kMillerFrequency));
        point.measures = {fmt::format("let cn = abs(imag(vnode#branch)) / (2 * pi * {})", number(kMillerFrequency)), "print cn"};
        point.expected = {"cn"};
        deck.points.push_back(point);
    }
    return deck;
}

std::vector<double> node_biases(const Grid& grid, double vdd) {
    std::vector<double> biases;
    for (double level : output_levels(grid, vdd))
        if (level >= -1e-12 && level <= vdd + 1e-12) biases.push_back(level);
    if (biases.size() < 2 || std::fabs(biases.front()) > 1e-9 || std::fabs(biases.back() - vdd) > 1e-9)
        throw Error(fmt::format("the output axis of the grid does not hold both rails of {:g} V", vdd));
    return biases;
}

double swing_capacitance(const std::vector<double>& biases, const std::vector<double>& capacitances) {
    if (biases.size() != capacitances.size() || biases.size() < 2)
        throw Error(fmt::format("node capacitance: {} biases for {} values", biases.size(), capacitances.size()));
    double charge = 0;
    for (size_t k = 1; k < biases.size(); ++k) {
        const double width = biases[k] - biases[k - 1];
        if (!(width > 0)) throw Error("node capacitance: the biases must rise");
        if (!std::isfinite(capacitances[k]) || !std::isfinite(capacitances[k - 1]))
            throw Error("node capacitance: a value is not a number");
        charge += 0.5 * width * (capacitances[k] + capacitances[k - 1]);
    }
    return charge / (biases.back() - biases.front());
}

std::string set_node_capacitance(DcTable& first, const DcTable& last, const std::vector<double>& biases,
                                 const std::vector<double>& values) {
    // A rising node is a rising output of the first block and a rising input of the last
    first.node_swing_capacitance = swing_capacitance(biases, values);
    const double last_for_rise = last.inverting ? last.miller_fall : last.miller_rise;
    const double last_for_fall = last.inverting ? last.miller_rise : last.miller_fall;
    first.node_rise = first.node_swing_capacitance - first.miller_rise - last_for_rise;
    first.node_fall = first.node_swing_capacitance - first.miller_fall - last_for_fall;
    if (first.node_rise > 0 && first.node_fall > 0) return "";
    return fmt::format("node {} takes {:.4g} fF over its swing, which leaves {:.4g} fF rising and {:.4g} fF falling after the "
                       "Miller capacitances",
                       first.to, first.node_swing_capacitance * 1e15, first.node_rise * 1e15, first.node_fall * 1e15);
}

}  // namespace imtide::characterization
