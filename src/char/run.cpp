// Characterisation run of one corner
#include <algorithm>
#include <cmath>
#include <iostream>
#include <optional>

#include <fmt/format.h>

#include "char/characterise.h"
#include "common/error.h"

namespace imtide::characterization {

namespace {

double measure(const spice::Result& result, const std::string& name) {
    auto found = result.measures.find(name);
    if (found == result.measures.end()) throw Error(fmt::format("point {} has no measure {}", result.tag, name));
    return found->second;
}

std::string kind_of(const std::string& name) { return name.substr(0, name.find('_')); }

// Decks of one block: one, or two for a last block, one for each side of its node
struct StageRun {
    size_t arc = 0;
    StagePlan plan;
    std::vector<size_t> decks;
    std::optional<size_t> node_deck;   // a first block's internal node
};

// Everything a cell needs across both phases
struct Work {
    kit::Cell cell;
    std::string netlist;
    CellData data;
    std::vector<ArcSense> senses;
    std::vector<State> states;
    std::vector<deck::CellUse> arc_uses;
    std::vector<StageRun> stages;
    size_t stage_first = 0, leakage_first = 0, pin_first = 0, arc_first = 0;
    bool failed = false;
};

Table empty_table(const Grid& grid) {
    Table table;
    table.index_1 = grid.slews;
    table.index_2 = grid.loads;
    table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0.0));
    return table;
}

size_t nearest(const std::vector<double>& axis, double value) {
    size_t found = 0;
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) < std::fabs(axis[found] - value)) found = k;
    return found;
}

// Resistance that sets an arc's stop time: half the swing over the current
// that the output block gives with its input at a rail and its output at the
// middle of the swing
double drive_resistance(const DcTable& table, bool output_rise, double vdd) {
    const bool input_high = table.inverting ? !output_rise : output_rise;
    const size_t input = nearest(table.input_voltage, input_high ? vdd : 0.0);
    const size_t middle = nearest(table.output_voltage, 0.5 * vdd);
    if (std::fabs(table.input_voltage[input] - (input_high ? vdd : 0.0)) > 1e-9)
        throw Error(fmt::format("the input axis of {} from {} holds no rail", table.from, table.input));
    const double current = std::fabs(table.current[input][middle]);
    if (!(current > 0)) throw Error(fmt::format("output current of {} is zero at the middle of the swing", table.input));
    return 0.5 * vdd / current;
}

const spice::Result* point_of(const std::vector<spice::Result>& results, const std::string& tag) {
    for (const spice::Result& result : results)
        if (result.tag == tag) return &result;
    return nullptr;
}

// Fills the rows of a block's current table that one deck swept, each from
// the rail out to both ends of the output axis
void take_rows(std::vector<std::vector<double>>& current, std::vector<bool>& filled, const std::vector<spice::Result>& results,
               const std::vector<double>& inputs, const std::vector<double>& outputs, bool inverting, double vdd,
               const std::string& what) {
    for (size_t i = 0; i < inputs.size(); ++i) {
        const bool input_high = inputs[i] >= 0.5 * vdd;
        const size_t rail = output_rail(outputs, input_high != inverting ? vdd : 0.0);
        for (bool up : {true, false}) {
            const std::string tag = fmt::format("row{}_{}", i, up ? "up" : "down");
            const spice::Result* result = point_of(results, tag);
            if (!result) continue;
            const size_t count = up ? outputs.size() - rail : rail + 1;
            const double points = measure(*result, "points");
            if (std::lround(points) != static_cast<long>(count))
                throw Error(fmt::format("sweep {} of {} gave {} points for {}", tag, what, points, count));
            for (size_t k = 0; k < count; ++k) current[i][up ? rail + k : rail - k] = measure(*result, fmt::format("i{}", k));
            filled[i] = true;
        }
    }
}

// Block that drives the output on an arc
const DcTable& output_block(const CellData& cell, const ArcSense& arc) {
    for (const DcTable& table : cell.dc)
        if (table.input == arc.input && table.side == arc.side && table.stage != Stage::first) return table;
    throw Error(fmt::format("{} from {}: no DC table of the block that drives {}", cell.name, arc.input, cell.output));
}

}  // namespace

Outcome characterise(const deck::Setting& setting, const kit::Corner& corner, const std::vector<std::string>& cells,
                     const Grid& grid, const std::string& run, spice::RunnerOptions runner) {
    const double vdd = corner.header.voltage;
    Outcome outcome;
    outcome.data.run = run;
    outcome.data.corner = corner.name;
    outcome.data.header = corner.header;
    outcome.data.slews = grid.slews;
    outcome.data.loads = grid.loads;

    // Resolve each cell, its function, arcs and input states
    std::vector<Work> works;
    for (const std::string& name : cells) {
        Work work;
        work.cell = setting.kit.cell(name);
        work.netlist = setting.kit.convert_netlist(work.cell, setting.build + "/netlists/" + work.cell.flavour);
        const std::vector<std::string> outputs = signal_pins(work.cell, "OUTPUT");
        if (outputs.size() != 1) throw Error(fmt::format("{} has {} outputs; the characteriser takes cells with one", name, outputs.size()));
        CellData& data = work.data;
        data.name = name;
        data.kind = kind_of(name);
        data.flavour = work.cell.flavour;
        data.output = outputs.front();
        data.inputs = signal_pins(work.cell, "INPUT");
        data.area = work.cell.width * work.cell.height * 1e12;
        const std::map<State, bool> truth = truth_table(setting.kit, work.cell, data.inputs, data.output);
        data.function = function_text(data.inputs, truth);
        work.senses = sensitised_arcs(data.inputs, truth);
        for (const auto& [state, level] : truth) work.states.push_back(state);
        for (const ArcSense& sense : work.senses) work.arc_uses.push_back(arc_use(work.cell, work.netlist, data.output, sense));
        std::cerr << fmt::format("characterise: {} {} = {}, {} arcs, {} input states\n", name, data.output, data.function,
                                 work.senses.size(), work.states.size());
        works.push_back(work);
    }

    // Phase one: DC sweeps of every block, leakage and pin capacitance
    std::vector<spice::Deck> decks;
    for (Work& work : works) {
        work.stage_first = decks.size();
        for (size_t a = 0; a < work.senses.size(); ++a) {
            const ArcPlan plan = plan_stages(setting.kit, work.cell, work.data.inputs, work.data.output, work.senses[a]);
            if (!plan.unforced.empty()) {
                work.data.unforced.push_back(plan.unforced);
                std::cerr << fmt::format("characterise: {}\n", plan.unforced);
            }
            // Bring the internal node of a two-block arc out once for both blocks
            const std::string exposed = plan.stages.size() == 2 ? setting.kit.expose_node(work.cell, plan.stages[0].to,
                                                                                           setting.build + "/netlists/" + work.cell.flavour)
                                                                 : "";
            for (size_t k = 0; k < plan.stages.size(); ++k) {
                const StagePlan& stage = plan.stages[k];
                StageDeckSpec spec;
                spec.cell = work.cell;
                spec.inputs = work.data.inputs;
                spec.output = work.data.output;
                spec.netlist = work.netlist;
                spec.plan = stage;
                spec.exposed_netlist = exposed;
                StageRun run_of;
                run_of.arc = a;
                run_of.plan = stage;
                if (stage.stage == Stage::last) {
                    for (bool node_high : {false, true}) {
                        spec.node_high = node_high;
                        run_of.decks.push_back(decks.size());
                        decks.push_back(stage_deck(setting, corner, spec, grid));
                    }
                } else {
                    run_of.decks.push_back(decks.size());
                    decks.push_back(stage_deck(setting, corner, spec, grid));
                }
                if (stage.stage == Stage::first) {
                    run_of.node_deck = decks.size();
                    decks.push_back(node_capacitance_deck(setting, corner, spec, plan.stages.at(k + 1), grid));
                }
                work.stages.push_back(run_of);
            }
        }
        work.leakage_first = decks.size();
        for (const State& state : work.states) decks.push_back(leakage_deck(setting, corner, work.cell, work.netlist, state));
        work.pin_first = decks.size();
        for (const std::string& pin : work.data.inputs) {
            auto first = std::find_if(work.arc_uses.begin(), work.arc_uses.end(), [&](const deck::CellUse& use) { return use.input == pin; });
            if (first == work.arc_uses.end()) throw Error(fmt::format("{}: input {} switches no arc", work.data.name, pin));
            decks.push_back(pin_cap_deck(setting, corner, *first, grid.capacitance_slew));
        }
    }
    spice::RunTotals totals;
    spice::RunnerOptions first_options = runner;
    first_options.label = runner.label + " dc";
    first_options.totals = &totals;
    std::vector<std::vector<spice::Result>> first = spice::run(decks, first_options);
    outcome.totals = totals;

    auto take_failures = [&](Work& work, size_t begin, size_t end, const std::vector<std::vector<spice::Result>>& results) {
        for (size_t d = begin; d < end; ++d)
            for (const spice::Result& result : results[d]) {
                ++outcome.points;
                if (result.ok) continue;
                work.failed = true;
                outcome.failures.push_back(result.failure);
                work.data.misses.push_back(fmt::format("failed point: {}", result.failure));
            }
    };

    const std::vector<double> input_voltages = input_levels(grid, vdd), output_voltages = output_levels(grid, vdd);

    for (Work& work : works) {
        take_failures(work, work.stage_first, work.pin_first + work.data.inputs.size(), first);
        if (work.failed) continue;
        CellData& data = work.data;
        for (const StageRun& run_of : work.stages) {
            const ArcSense& sense = work.senses[run_of.arc];
            const StagePlan& plan = run_of.plan;
            DcTable table;
            table.input = sense.input;
            table.side = sense.side;
            table.stage = plan.stage;
            table.from = plan.from;
            table.to = plan.to;
            table.inverting = plan.inverting;
            table.input_voltage = input_voltages;
            table.output_voltage = output_voltages;
            const std::string what = fmt::format("{} {} block from {} to {}", data.name, stage_name(plan.stage), plan.from, plan.to);

            // Take the rows of each side of the node from the deck that held the pin there
            table.current.assign(input_voltages.size(), std::vector<double>(output_voltages.size()));
            std::vector<bool> filled(input_voltages.size(), false);
            int millers = 0;
            for (size_t deck : run_of.decks) {
                const std::vector<spice::Result>& results = first[deck];
                take_rows(table.current, filled, results, input_voltages, output_voltages, plan.inverting, vdd, what);
                if (const spice::Result* point = point_of(results, "miller_low")) table.miller_rise = measure(*point, "cm"), ++millers;
                if (const spice::Result* point = point_of(results, "miller_high")) table.miller_fall = measure(*point, "cm"), ++millers;
            }
            if (std::count(filled.begin(), filled.end(), false) || millers != 2)
                throw Error(fmt::format("the decks of {} leave {} input levels without a sweep and hold {} Miller points for 2", what,
                                        std::count(filled.begin(), filled.end(), false), millers));
            data.dc.push_back(table);
        }

        // Internal node capacitance, less the Miller capacitances of both blocks
        for (size_t r = 0; r < work.stages.size(); ++r) {
            if (!work.stages[r].node_deck) continue;
            DcTable& first_table = data.dc.at(r);
            const DcTable& last_table = data.dc.at(r + 1);
            const std::vector<double> biases = node_biases(grid, vdd);
            std::vector<double> values;
            for (const spice::Result& result : first[*work.stages[r].node_deck]) values.push_back(measure(result, "cn"));
            const std::string failure = set_node_capacitance(first_table, last_table, biases, values);
            if (!failure.empty()) {
                outcome.failures.push_back(data.name + ": " + failure);
                data.misses.push_back("node capacitance: " + failure);
            }
        }
        for (size_t s = 0; s < work.states.size(); ++s)
            data.leakage.push_back({work.states[s], vdd * measure(first[work.leakage_first + s][0], "isupply")});
        for (size_t p = 0; p < data.inputs.size(); ++p) {
            const spice::Result& result = first[work.pin_first + p][0];
            data.capacitance[data.inputs[p]] = {std::fabs(measure(result, "qrise")) / vdd, std::fabs(measure(result, "qfall")) / vdd};
        }
    }

    // Phase two: every arc and edge over the grid and the check points
    std::vector<std::pair<double, double>> grid_points;
    for (double slew : grid.slews)
        for (double load : grid.loads) grid_points.emplace_back(slew, load);
    const std::vector<std::pair<double, double>> checks = check_points(grid);
    std::vector<std::pair<double, double>> all_points = grid_points;
    all_points.insert(all_points.end(), checks.begin(), checks.end());
    struct ArcRun {
        const deck::CellUse* use;
        bool rise;
        double resistance;
    };
    std::vector<ArcRun> arc_runs;
    decks.clear();
    for (Work& work : works) {
        work.arc_first = decks.size();
        if (work.failed) continue;
        for (size_t a = 0; a < work.arc_uses.size(); ++a)
            for (bool rise : {true, false}) {
                const double resistance = drive_resistance(output_block(work.data, work.senses[a]), rise, vdd);
                arc_runs.push_back({&work.arc_uses[a], rise, resistance});
                decks.push_back(arc_deck(setting, corner, work.arc_uses[a], rise, all_points, resistance, "p"));
            }
    }
    spice::RunnerOptions second_options = runner;
    second_options.label = runner.label + " arcs";
    second_options.totals = &totals;
    std::vector<std::vector<spice::Result>> second = spice::run(decks, second_options);
    auto add_totals = [&] {
        outcome.totals.ngspice_cpu_seconds += totals.ngspice_cpu_seconds;
        outcome.totals.decks_simulated += totals.decks_simulated;
        outcome.totals.decks_cached += totals.decks_cached;
        outcome.totals.points += totals.points;
    };
    add_totals();

    // Run failed points again with shorter steps, since ngspice's step
    // control can stall on one point and run its neighbours
    for (int attempt = 1; attempt <= kRetries; ++attempt) {
        std::vector<spice::Deck> retries;
        std::vector<std::pair<size_t, std::vector<size_t>>> owners;
        for (size_t d = 0; d < second.size(); ++d) {
            std::vector<size_t> failed;
            for (size_t k = 0; k < second[d].size(); ++k)
                if (!second[d][k].ok) failed.push_back(k);
            if (failed.empty()) continue;
            if (attempt == 1) outcome.failed_at_first += static_cast<int>(failed.size());
            std::vector<std::pair<double, double>> points;
            for (size_t k : failed) points.push_back(all_points[k]);
            const ArcRun& arc = arc_runs[d];
            retries.push_back(arc_deck(setting, corner, *arc.use, arc.rise, points, arc.resistance, fmt::format("r{}_", attempt),
                                       std::pow(0.5, attempt)));
            owners.emplace_back(d, failed);
        }
        if (retries.empty()) break;
        std::cerr << fmt::format("characterise: {} decks with failed points, run again with a step scale of {:g}\n", retries.size(),
                                 std::pow(0.5, attempt));
        spice::RunnerOptions retry_options = second_options;
        retry_options.label = fmt::format("{} retry {}", runner.label, attempt);
        const std::vector<std::vector<spice::Result>> again = spice::run(retries, retry_options);
        add_totals();
        for (size_t r = 0; r < owners.size(); ++r)
            for (size_t i = 0; i < owners[r].second.size(); ++i) {
                spice::Result result = again[r][i];
                const size_t k = owners[r].second[i];
                if (result.ok) {
                    ++outcome.retried;
                    result.tag = second[owners[r].first][k].tag;
                    second[owners[r].first][k] = result;
                } else {
                    second[owners[r].first][k].failure += "; again: " + result.failure;
                }
            }
    }

    for (Work& work : works) {
        if (work.failed) {
            outcome.data.cells.push_back(work.data);
            continue;
        }
        take_failures(work, work.arc_first, work.arc_first + 2 * work.arc_uses.size(), second);
        if (work.failed) {
            outcome.data.cells.push_back(work.data);
            continue;
        }
        CellData& data = work.data;
        std::map<State, double> leakage;
        for (const Leakage& state : data.leakage) leakage[state.state] = state.power;

        for (size_t a = 0; a < work.arc_uses.size(); ++a) {
            Arc arc;
            arc.input = work.senses[a].input;
            arc.side = work.senses[a].side;
            arc.inverting = work.senses[a].inverting;
            for (bool rise : {true, false}) {
                const std::vector<spice::Result>& results = second[work.arc_first + 2 * a + (rise ? 0 : 1)];
                EdgeTables& edge = rise ? arc.rise : arc.fall;
                edge.delay = edge.slew = edge.energy = empty_table(grid);

                // Leakage before and after the edge, taken off the supply's energy
                const bool input_after = deck::input_for_output(work.arc_uses[a], rise);
                State before = arc.side, after = arc.side;
                before[arc.input] = !input_after;
                after[arc.input] = input_after;
                const double leak = 0.5 * (leakage.at(before) + leakage.at(after));
                const double target = rise ? vdd : 0.0;

                // Figures of one point; an output that has not settled at the
                // stop time leaves the cell out with the point named
                auto figures = [&](const spice::Result& result, double load, double stop, double& delay, double& slew,
                                   double& energy) {
                    delay = measure(result, "tout") - measure(result, "tin");
                    slew = std::fabs(measure(result, "tupper") - measure(result, "tlower")) / corner.header.slew_derate;
                    // Take the load's charge from its own swing, since an output 0.05 mV
                    // short of its rail at 92.16 fF moves a BUFx4 entry by 0.4 %
                    const double end = measure(result, "vend");
                    const double load_charge = load * (end - measure(result, "vbegin"));
                    energy = -vdd * measure(result, "qsupply") - leak * stop - (rise ? vdd * load_charge : 0.0);
                    if (std::fabs(end - target) > 0.02 * vdd) {
                        const std::string failure = fmt::format("{} from {} {}: output at {:.4f} V at the stop time of point {}, "
                                                                "not within 2 % of {:.3f} V",
                                                                data.name, arc.input, rise ? "rise" : "fall", end, result.tag, target);
                        outcome.failures.push_back(failure);
                        data.misses.push_back("unsettled point: " + failure);
                    }
                };
                const std::vector<spice::Point>& deck_points = decks[work.arc_first + 2 * a + (rise ? 0 : 1)].points;
                for (size_t k = 0; k < grid_points.size(); ++k) {
                    const size_t i = k / grid.loads.size(), j = k % grid.loads.size();
                    figures(results[k], grid_points[k].second, deck_points[k].stop_time, edge.delay.values[i][j],
                            edge.slew.values[i][j], edge.energy.values[i][j]);
                }
                const std::string owner = fmt::format("{} from {} {}", data.name, arc.input, rise ? "rise" : "fall");
                for (size_t c = 0; c < checks.size(); ++c) {
                    const size_t k = grid_points.size() + c;
                    double delay, slew, energy;
                    figures(results[k], checks[c].second, deck_points[k].stop_time, delay, slew, energy);
                    edge.delay_checks.push_back({checks[c].first, checks[c].second, delay,
                                                 bilinear(edge.delay, checks[c].first, checks[c].second, owner + " delay")});
                    edge.slew_checks.push_back({checks[c].first, checks[c].second, slew,
                                                bilinear(edge.slew, checks[c].first, checks[c].second, owner + " slew")});
                }

            }
            data.arcs.push_back(arc);
        }

        // Name the tables that miss between grid points
        for (const std::string& miss : misses_between_grid_points(data)) data.misses.push_back(miss);
        outcome.data.cells.push_back(data);
    }
    return outcome;
}

}  // namespace imtide::characterization
