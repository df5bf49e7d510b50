// Liberty writer of the characterised driver cells
#include "format/liberty.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::format {

using characterization::Arc;
using characterization::CellData;
using characterization::CornerData;
using characterization::DcTable;
using characterization::EdgeTables;
using characterization::State;
using characterization::Table;
using characterization::when_text;

double unit_scale(const std::string& unit) {
    size_t digits = 0;
    while (digits < unit.size() && (std::isdigit(static_cast<unsigned char>(unit[digits])) || unit[digits] == '.')) ++digits;
    double count = 1;
    if (digits) {
        const std::string number = unit.substr(0, digits);
        char* end = nullptr;
        count = std::strtod(number.c_str(), &end);
        if (end != number.c_str() + number.size() || !(count > 0))
            throw Error(fmt::format("Liberty unit '{}' does not start with a plain number", unit));
    }
    std::string rest = unit.substr(digits);
    std::string lower = rest;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    const std::vector<std::pair<std::string, double>> bases = {{"ohm", 1}, {"s", 1}, {"f", 1}, {"a", 1}, {"w", 1}, {"v", 1}};
    for (const auto& [base, one] : bases) {
        if (lower.size() < base.size() || lower.compare(lower.size() - base.size(), base.size(), base) != 0) continue;
        const std::string prefix = rest.substr(0, rest.size() - base.size());
        const std::map<std::string, double> scales = {{"", 1},     {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
                                                      {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
        auto found = scales.find(prefix == "M" ? "m" : prefix);
        if (prefix == "M" || found == scales.end()) break;
        return count * found->second * one;
    }
    throw Error(fmt::format("Liberty unit '{}' is not one the writer knows", unit));
}

namespace {

struct Units {
    double time, capacitance, voltage, current, power, energy;
};

std::string list(const std::vector<double>& values, double scale) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + fmt::format("{:.6g}", value / scale);
    return "\"" + text + "\"";
}

std::string values_block(const std::vector<std::vector<double>>& rows, double scale, const std::string& indent) {
    std::string text = indent + "values ( \\\n";
    for (size_t i = 0; i < rows.size(); ++i)
        text += indent + "  " + list(rows[i], scale) + (i + 1 < rows.size() ? ", \\\n" : " \\\n");
    return text + indent + ");\n";
}

std::string table_group(const std::string& name, const std::string& template_name, const Table& table, double scale,
                        const Units& units, const std::string& indent) {
    std::string text = fmt::format("{}{} ({}) {{\n", indent, name, template_name);
    text += fmt::format("{}  index_1 ({});\n", indent, list(table.index_1, units.time));
    text += fmt::format("{}  index_2 ({});\n", indent, list(table.index_2, units.capacitance));
    text += values_block(table.values, scale, indent + "  ");
    return text + indent + "}\n";
}

std::string sdf_condition(const State& state) {
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : " && ") + fmt::format("{} == 1'b{}", pin, level ? 1 : 0);
    return text;
}

// One timing group and its internal power group for an input
struct ArcText {
    std::string timing, power;
};

ArcText arc_text(const std::string& input, const std::string& sense, const State* side, const EdgeTables& rise,
                 const EdgeTables& fall, const std::string& delay_template, const std::string& energy_template,
                 const Units& units) {
    const std::string in = "        ";
    ArcText text;
    text.timing = "      timing () {\n";
    text.timing += fmt::format("{}related_pin : \"{}\";\n{}timing_sense : {};\n{}timing_type : combinational;\n", in, input, in,
                               sense, in);
    if (side && !side->empty())
        text.timing += fmt::format("{}when : \"{}\";\n{}sdf_cond : \"{}\";\n", in, when_text(*side), in, sdf_condition(*side));
    text.timing += table_group("cell_rise", delay_template, rise.delay, units.time, units, in);
    text.timing += table_group("rise_transition", delay_template, rise.slew, units.time, units, in);
    text.timing += table_group("cell_fall", delay_template, fall.delay, units.time, units, in);
    text.timing += table_group("fall_transition", delay_template, fall.slew, units.time, units, in);
    text.timing += "      }\n";

    text.power = "      internal_power () {\n";
    text.power += fmt::format("{}related_pin : \"{}\";\n", in, input);
    if (side && !side->empty()) text.power += fmt::format("{}when : \"{}\";\n", in, when_text(*side));
    text.power += table_group("rise_power", energy_template, rise.energy, units.energy, units, in);
    text.power += table_group("fall_power", energy_template, fall.energy, units.energy, units, in);
    text.power += "      }\n";
    return text;
}

std::string dc_group(const DcTable& table, const std::string& dc_template, const Units& units) {
    const std::string in = "        ";
    std::string text = "      ccsn_last_stage () {\n";
    text += fmt::format("{}is_needed : true;\n{}is_inverting : {};\n{}stage_type : both;\n", in, in,
                        table.inverting ? "true" : "false", in);
    text += fmt::format("{}miller_cap_rise : {:.6g};\n{}miller_cap_fall : {:.6g};\n", in, table.miller_rise / units.capacitance,
                        in, table.miller_fall / units.capacitance);
    if (!table.side.empty()) text += fmt::format("{}when : \"{}\";\n", in, when_text(table.side));
    text += fmt::format("{}dc_current ({}) {{\n", in, dc_template);
    text += fmt::format("{}  index_1 ({});\n", in, list(table.input_voltage, units.voltage));
    text += fmt::format("{}  index_2 ({});\n", in, list(table.output_voltage, units.voltage));
    text += values_block(table.current, units.current, in + "  ");
    text += in + "}\n";
    return text + "      }\n";
}

}  // namespace

std::string write_liberty(const CornerData& data, const std::string& library_name) {
    const kit::LibertyHeader& h = data.header;
    Units units;
    units.time = unit_scale(h.time_unit);
    units.capacitance = unit_scale(h.capacitance_unit);
    units.voltage = unit_scale(h.voltage_unit);
    units.current = unit_scale(h.current_unit);
    units.power = unit_scale(h.leakage_power_unit);
    units.energy = units.voltage * units.voltage * units.capacitance;

    std::string text = fmt::format(
        "/* Driver cells of Imtide at corner {}, characterised in ngspice by imtide characterise, run {}.\n"
        "   The header's units, thresholds and conditions are those of {}.\n"
        "   Tables: input transition by total output load. Energies are internal, with leakage and the\n"
        "   load's C V^2 taken off. dc_current is the current into the output pin in mA, positive inward,\n"
        "   over the related input pin's voltage and the output voltage, with the side pins held. */\n",
        data.corner, data.run, h.source);
    text += fmt::format("library ({}) {{\n", library_name);
    text += "  delay_model : table_lookup;\n";
    text += fmt::format("  time_unit : \"{}\";\n  voltage_unit : \"{}\";\n  current_unit : \"{}\";\n", h.time_unit, h.voltage_unit,
                        h.current_unit);
    text += fmt::format("  pulling_resistance_unit : \"{}\";\n  leakage_power_unit : \"{}\";\n", h.resistance_unit,
                        h.leakage_power_unit);
    const size_t digits = h.capacitance_unit.find_first_not_of("0123456789.");
    const std::string load_count = digits == 0 ? "1" : h.capacitance_unit.substr(0, digits);
    text += fmt::format("  capacitive_load_unit ({}, {});\n", load_count, h.capacitance_unit.substr(digits));
    text += fmt::format("  voltage_map (VDD, {:g});\n  voltage_map (VSS, 0);\n", h.voltage);
    text += fmt::format("  nom_process : {:g};\n  nom_temperature : {:g};\n  nom_voltage : {:g};\n", h.process, h.temperature,
                        h.voltage);
    text += fmt::format("  input_threshold_pct_rise : {:g};\n  input_threshold_pct_fall : {:g};\n", h.input_threshold_rise,
                        h.input_threshold_fall);
    text += fmt::format("  output_threshold_pct_rise : {:g};\n  output_threshold_pct_fall : {:g};\n", h.output_threshold_rise,
                        h.output_threshold_fall);
    text += fmt::format("  slew_lower_threshold_pct_rise : {:g};\n  slew_lower_threshold_pct_fall : {:g};\n", h.slew_lower_rise,
                        h.slew_lower_fall);
    text += fmt::format("  slew_upper_threshold_pct_rise : {:g};\n  slew_upper_threshold_pct_fall : {:g};\n", h.slew_upper_rise,
                        h.slew_upper_fall);
    text += fmt::format("  slew_derate_from_library : {:g};\n", h.slew_derate);
    text += fmt::format("  operating_conditions ({}) {{\n    process : {:g};\n    temperature : {:g};\n    voltage : {:g};\n  }}\n",
                        h.operating_conditions, h.process, h.temperature, h.voltage);
    text += fmt::format("  default_operating_conditions : {};\n", h.operating_conditions);

    // Templates shared by every cell of the corner
    text += "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n";
    text += fmt::format("    index_1 ({});\n    index_2 ({});\n  }}\n", list(data.slews, units.time), list(data.loads, units.capacitance));
    text += "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
            "    variable_2 : total_output_net_capacitance;\n";
    text += fmt::format("    index_1 ({});\n    index_2 ({});\n  }}\n", list(data.slews, units.time), list(data.loads, units.capacitance));
    bool dc_written = false;
    for (const CellData& cell : data.cells)
        if (cell.misses.empty() && !cell.dc.empty() && !dc_written) {
            text += "  lu_table_template (dc_current_template) {\n    variable_1 : input_voltage;\n    variable_2 : output_voltage;\n";
            text += fmt::format("    index_1 ({});\n    index_2 ({});\n  }}\n", list(cell.dc.front().input_voltage, units.voltage),
                                list(cell.dc.front().output_voltage, units.voltage));
            dc_written = true;
        }

    for (const CellData& cell : data.cells) {
        if (!cell.misses.empty()) continue;
        double total = 0;
        for (const auto& state : cell.leakage) total += state.power;
        text += fmt::format("\n  cell ({}) {{\n", cell.name);
        text += fmt::format("    area : {:.6g};\n", cell.area);
        text += fmt::format("    cell_leakage_power : {:.6g};\n", total / cell.leakage.size() / units.power);
        text += "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n";
        text += "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n";
        for (const auto& state : cell.leakage)
            text += fmt::format("    leakage_power () {{\n      when : \"{}\";\n      value : {:.6g};\n      related_pg_pin : VDD;\n    }}\n",
                                when_text(state.state), state.power / units.power);
        for (const std::string& pin : cell.inputs) {
            const auto& capacitance = cell.capacitance.at(pin);
            text += fmt::format("    pin ({}) {{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n", pin);
            text += fmt::format("      capacitance : {:.6g};\n      rise_capacitance : {:.6g};\n      fall_capacitance : {:.6g};\n",
                                0.5 * (capacitance.rise + capacitance.fall) / units.capacitance,
                                capacitance.rise / units.capacitance, capacitance.fall / units.capacitance);
            text += "    }\n";
        }

        text += fmt::format("    pin ({}) {{\n      direction : output;\n      function : \"{}\";\n", cell.output, cell.function);
        text += "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
        std::string power;
        const std::vector<characterization::DefaultArc> defaults = characterization::default_arcs(cell);
        for (const characterization::DefaultArc& fallback : defaults) {
            // Arcs of each side state where other inputs matter, then the worst as default
            const bool conditional = cell.inputs.size() > 1;
            if (conditional)
                for (const Arc& arc : cell.arcs) {
                    if (arc.input != fallback.input) continue;
                    ArcText one = arc_text(arc.input, arc.inverting ? "negative_unate" : "positive_unate", &arc.side, arc.rise,
                                           arc.fall, "delay_template", "energy_template", units);
                    text += one.timing;
                    power += one.power;
                }
            const std::string sense = fallback.positive && fallback.negative ? "non_unate"
                                      : fallback.negative                    ? "negative_unate"
                                                                             : "positive_unate";
            ArcText written = arc_text(fallback.input, sense, nullptr, fallback.rise, fallback.fall, "delay_template",
                                       "energy_template", units);
            text += written.timing;
            if (!conditional) power += written.power;
        }
        text += power;
        for (const DcTable& table : cell.dc) text += dc_group(table, "dc_current_template", units);
        text += "    }\n  }\n";
    }
    return text + "}\n";
}

}  // namespace imtide::format
