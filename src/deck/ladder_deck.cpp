// Coupled and linear ladder decks
#include "deck/ladder_deck.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::deck {
LadderText ladder_text(const wire::SegmentList& line) {
    const int n = static_cast<int>(line.segments.size());
    if (n < 1) throw Error(fmt::format("ladder on {} has no segments", line.layer));
    const wire::Segment& first = line.segments.front();

    // Group segments by resistance; the other values must be the same on every segment
    LadderText text;
    std::vector<double> groups;
    std::vector<int> group_of;
    for (const wire::Segment& segment : line.segments) {
        if (segment.inductance != first.inductance || segment.mutual != first.mutual ||
            segment.ground_capacitance != first.ground_capacitance || segment.coupling_capacitance != first.coupling_capacitance)
            throw Error(fmt::format("ladder on {}: L, M, Cg and Cc must be equal on every segment", line.layer));
        auto found = std::find(groups.begin(), groups.end(), segment.resistance);
        if (found == groups.end()) {
            groups.push_back(segment.resistance);
            group_of.push_back(static_cast<int>(groups.size()) - 1);
        } else {
            group_of.push_back(static_cast<int>(found - groups.begin()));
        }
    }
    if (!(first.inductance > first.mutual))
        throw Error(fmt::format("ladder on {}: segment L {:g} H is not above M {:g} H", line.layer, first.inductance, first.mutual));

    text.topology = fmt::format("n{}", n);
    for (int group : group_of) text.topology += fmt::format("_{}", group);
    for (size_t group = 0; group < groups.size(); ++group) text.params.emplace_back(fmt::format("rseg{}", group), groups[group]);
    text.params.emplace_back("lseg", first.inductance);
    text.params.emplace_back("kseg", first.mutual / first.inductance);
    text.params.emplace_back("cgseg", first.ground_capacitance);
    text.params.emplace_back("ccseg", first.coupling_capacitance);

    // Write each segment of both lines
    std::string& out = text.elements;
    for (int k = 1; k <= n; ++k) {
        const std::string r = fmt::format("{{rseg{}}}", group_of[k - 1]);
        out += fmt::format("ra{0} a{1} am{0} {2}\nla{0} am{0} a{0} {{lseg}}\n", k, k - 1, r);
        out += fmt::format("rv{0} v{1} vm{0} {2}\nlv{0} vm{0} v{0} {{lseg}}\n", k, k - 1, r);
        out += fmt::format("kl{0} la{0} lv{0} {{kseg}}\n", k);
        out += fmt::format("cga{0} a{0} 0 {{cgseg}}\ncgv{0} v{0} 0 {{cgseg}}\ncc{0} a{0} v{0} {{ccseg}}\n", k);
    }
    return text;
}

namespace {

std::string params_line(const std::vector<std::pair<std::string, double>>& params) {
    std::string line;
    for (const auto& [name, value] : params) line += (line.empty() ? "" : " ") + name + "=" + number(value);
    return line;
}

std::string join_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    if (!text.empty()) text.pop_back();
    return text;
}

}  // namespace

std::vector<std::string> window_measures(const std::string& node, bool maximum) {
    // Take the level from the whole-precision extremum and cross zero of the
    // excess over it, because a level written into the meas line through
    // $& keeps six digits only
    const std::string excess = maximum ? fmt::format("{} - far_level", node) : fmt::format("far_level - {}", node);
    return {fmt::format("let far_level = {}({}) {} {}", maximum ? "vecmax" : "vecmin", node, maximum ? "-" : "+",
                        number(kPeakWindow)),
            fmt::format("let far_excess = {}", excess),
            "meas tran twin_start when far_excess=0 rise=1",
            "meas tran twin_end when far_excess=0 fall=last",
            "let far_open = far_excess[length(far_excess)-1]",
            "if far_open >= 0",
            fmt::format("echo \"Error: {} lies inside its peak window at the stop time\"", node),
            "end"};
}

spice::Deck noise_deck(const Setting& setting, const NoiseDeckSpec& spec) {
    if (spec.cases.empty()) throw Error(fmt::format("noise deck {} has no points", spec.title));
    const double vdd = spec.corner.header.voltage;
    const bool wire_high_after = spec.edge == Edge::rise;
    const bool victim_level = !wire_high_after;   // the rail the aggressor leaves
    const int n = static_cast<int>(spec.cases.front().line.segments.size());

    LadderText ladder = ladder_text(spec.cases.front().line);
    for (const NoiseCase& point : spec.cases)
        if (ladder_text(point.line).topology != ladder.topology)
            throw Error(fmt::format("noise deck {}: point {} has another topology", spec.title, point.tag));

    // Input ramp of the aggressor driver, 10 to 90 % slew stretched to a full ramp
    const bool input_after = input_for_output(spec.driver, wire_high_after);
    const double ramp = spec.input_slew / 0.8;
    const CellUse& holder = spec.victim ? *spec.victim : spec.driver;
    const bool victim_input = input_for_output(holder, victim_level);

    // Instances and their operating point
    std::vector<std::string> nodeset;
    auto level = [&](bool high) { return number(high ? vdd : 0.0); };
    std::string aggressor = instance_line(spec.driver, "xagg", {{spec.driver.input, "agg_in"}, {spec.driver.output, "a0"}});
    std::string victim = fmt::format("vvic_in vic_in 0 {}\n", level(victim_input)) +
                         instance_line(holder, "xvic", {{holder.input, "vic_in"}, {holder.output, "v0"}});
    for (const std::string& line : cell_nodeset(setting, spec.driver, "xagg", !input_after, vdd)) nodeset.push_back(line);
    for (const std::string& line : cell_nodeset(setting, holder, "xvic", victim_input, vdd)) nodeset.push_back(line);

    const bool receiver_in_aggressor = !wire_high_after, receiver_in_victim = victim_level;
    std::string receivers =
        instance_line(spec.receiver, "xrecv_agg", {{spec.receiver.input, fmt::format("a{}", n)}, {spec.receiver.output, "agg_out"}}) + "\n" +
        instance_line(spec.receiver, "xrecv_vic", {{spec.receiver.input, fmt::format("v{}", n)}, {spec.receiver.output, "vic_out"}});
    for (const std::string& line : cell_nodeset(setting, spec.receiver, "xrecv_agg", receiver_in_aggressor, vdd)) nodeset.push_back(line);
    for (const std::string& line : cell_nodeset(setting, spec.receiver, "xrecv_vic", receiver_in_victim, vdd)) nodeset.push_back(line);

    // Wire nodes start at their lines' levels
    std::string wire_nodes = ".nodeset";
    for (int k = 0; k <= n; ++k) {
        wire_nodes += fmt::format(" v(a{0})={1} v(v{0})={2}", k, level(!wire_high_after), level(victim_level));
        if (k > 0) wire_nodes += fmt::format(" v(am{0})={1} v(vm{0})={2}", k, level(!wire_high_after), level(victim_level));
    }
    nodeset.push_back(wire_nodes);

    std::map<std::string, std::string> fields =
        corner_fields(spec.corner, {spec.driver.netlist, holder.netlist, spec.receiver.netlist});
    fields["title"] = spec.title;
    fields["segments"] = std::to_string(n);
    fields["params"] = params_line(ladder.params);
    fields["input_from"] = level(!input_after);
    fields["input_to"] = level(input_after);
    fields["input_start"] = number(spec.input_start);
    fields["input_end"] = number(spec.input_start + ramp);
    fields["aggressor"] = aggressor;
    fields["victim"] = victim;
    fields["ladder"] = ladder.elements.substr(0, ladder.elements.size() - 1);
    fields["receivers"] = receivers;
    fields["nodeset"] = join_lines(nodeset);

    spice::Deck deck;
    deck.name = spec.title;
    deck.netlist = spice::render(setting.templates + "/coupled_ladder.sp", fields);

    // One point per line: its values, a bounded transient and the measures
    const double threshold = vdd * spec.corner.header.input_threshold_rise / 100.0;
    const std::string far = fmt::format("v(v{})", n);
    for (const NoiseCase& point : spec.cases) {
        spice::Point p;
        p.tag = point.tag;
        p.params = ladder_text(point.line).params;
        // Print at a tenth of the largest step, which sets ngspice's first step,
        // because XOR2x1 on INVx2 at ff on 1000 um of M2 stopped with "Timestep
        // too small" at 2e-14 s from the first step that the largest step gave
        p.analysis = fmt::format("tran {} {} 0 {}", number(point.max_step / 10), number(point.stop_time), number(point.max_step));
        p.stop_time = printed(point.stop_time);
        p.measures = {fmt::format("meas tran tin when v(agg_in)={} cross=1", number(threshold)),
                      fmt::format("meas tran vpeak {} {}", victim_level ? "min" : "max", far),
                      fmt::format("meas tran tpeak {} {}", victim_level ? "min_at" : "max_at", far)};
        for (const std::string& line : window_measures(far, !victim_level)) p.measures.push_back(line);
        p.expected = {"tin", "vpeak", "tpeak", "twin_start", "twin_end"};
        deck.points.push_back(p);
    }
    return deck;
}

spice::Deck linear_deck(const Setting& setting, const LinearSpec& spec) {
    LadderText ladder = ladder_text(spec.line);
    std::vector<std::pair<std::string, double>> params = ladder.params;
    params.emplace_back("rth", spec.source_resistance);
    params.emplace_back("rd", spec.holding_resistance);
    params.emplace_back("cf", spec.far_capacitance);

    std::map<std::string, std::string> fields;
    fields["title"] = spec.title;
    fields["params"] = params_line(params);
    fields["ramp_start"] = number(spec.ramp_start);
    fields["ramp_end"] = number(spec.ramp_start + spec.edge);
    fields["swing"] = number(spec.swing);
    fields["ladder"] = ladder.elements.substr(0, ladder.elements.size() - 1);
    fields["segments"] = std::to_string(spec.line.segments.size());

    spice::Deck deck;
    deck.name = spec.title;
    deck.netlist = spice::render(setting.templates + "/linear_ladder.sp", fields);

    const std::string far = fmt::format("v(v{})", spec.line.segments.size());
    spice::Point p;
    p.tag = "linear";
    p.analysis = fmt::format("tran {} {} 0 {}", number(spec.max_step), number(spec.stop_time), number(spec.max_step));
    p.stop_time = printed(spec.stop_time);
    p.measures = {fmt::format("meas tran vpeak {} {}", spec.swing > 0 ? "max" : "min", far),
                  fmt::format("meas tran tpeak {} {}", spec.swing > 0 ? "max_at" : "min_at", far)};
    p.expected = {"vpeak", "tpeak"};
    deck.points.push_back(p);
    return deck;
}

}  // namespace imtide::deck
