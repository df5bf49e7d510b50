// Driver terms of the analytical noise model
#include "model/driver.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include <Eigen/Dense>
#include <fmt/format.h>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

#include "char/characterise.h"
#include "common/error.h"
#include "model/ladder.h"

namespace imtide::model {

using deck::CellUse;
using deck::Edge;
using deck::Setting;
using deck::cell_nodeset;
using deck::corner_fields;
using deck::edge_name;
using deck::input_for_output;
using deck::instance_line;
using deck::number;
using deck::printed;

double NoiseBounds::time_allowance(double time) { return std::max(time_fraction * std::fabs(time), time_floor); }

bool PointError::peak_met() const { return std::fabs(peak) <= NoiseBounds::peak; }
bool PointError::time_met() const { return std::fabs(time_ratio) <= 1; }

PointError point_error(double model_peak, double model_time, double spice_peak, double spice_time) {
    return {model_peak - spice_peak, (model_time - spice_time) / NoiseBounds::time_allowance(spice_time)};
}

Prediction predict(const wire::SegmentList& line, const DriverTerms& terms, double far_capacitance, double vdd,
                   const NoiseModel& model) {
    Prediction prediction;
    Terminations ends{terms.source_resistance, terms.holding_resistance, far_capacitance};
    const int count = model.form == PadeForm::paper ? 4 : 5;
    Peak peak = glitch_peak(victim_far_moments(line, ends, count), vdd, terms.edge, model.form);
    if (!peak.stable()) {
        prediction.reason = peak.reason;
        return prediction;
    }
    prediction.stable = true;
    prediction.peak = std::fabs(peak.value);
    prediction.time = terms.start + (model.time_scale ? 1 + terms.time_scale : 1.0) * peak.time;
    return prediction;
}

namespace {

// Fit variables: ln R_th/kohm, ln t_r/ps, t0/ps, ln R_d/kohm and kappa
Eigen::VectorXd to_variables(const DriverTerms& terms, bool time_scale) {
    Eigen::VectorXd x(time_scale ? 5 : 4);
    x(0) = std::log(terms.source_resistance / 1e3);
    x(1) = std::log(std::max(terms.edge, 1e-15) / 1e-12);
    x(2) = terms.start / 1e-12;
    x(3) = std::log(terms.holding_resistance / 1e3);
    if (time_scale) x(4) = terms.time_scale;
    return x;
}

DriverTerms from_variables(const Eigen::VectorXd& x) {
    DriverTerms terms;
    terms.source_resistance = 1e3 * std::exp(x(0));
    terms.edge = 1e-12 * std::exp(x(1));
    terms.start = 1e-12 * x(2);
    terms.holding_resistance = 1e3 * std::exp(x(3));
    if (x.size() > 4) terms.time_scale = x(4);
    return terms;
}

// Residual of an unstable point; large enough that no step keeps it
constexpr double kUnstableResidual = 1e3;

struct Residuals {
    using Scalar = double;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;

    const std::vector<Observation>* observations;
    double far_capacitance, vdd;
    NoiseModel model;
    int variables;

    int inputs() const { return variables; }
    int values() const { return static_cast<int>(2 * observations->size()); }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& residual) const {
        DriverTerms terms = from_variables(x);
        for (size_t i = 0; i < observations->size(); ++i) {
            const Observation& seen = (*observations)[i];
            Prediction guess;
            if (std::isfinite(terms.source_resistance) && std::isfinite(terms.holding_resistance) && std::isfinite(terms.edge))
                guess = predict(seen.line, terms, far_capacitance, vdd, model);
            if (!guess.stable) {
                residual(2 * i) = residual(2 * i + 1) = kUnstableResidual;
                continue;
            }
            const PointError error = point_error(guess.peak, guess.time, seen.peak, seen.time);
            residual(2 * i) = error.peak / NoiseBounds::peak;
            residual(2 * i + 1) = error.time_ratio;
        }
        return 0;
    }
};

}  // namespace

FitResult fit_terms(const std::vector<Observation>& observations, const DriverTerms& start, double far_capacitance,
                    double vdd, const NoiseModel& model, int max_iterations) {
    const int variables = model.time_scale ? 5 : 4;
    if (static_cast<int>(2 * observations.size()) < variables)
        throw Error(fmt::format("fit has {} figures for {} terms", 2 * observations.size(), variables));
    if (!(start.source_resistance > 0) || !(start.holding_resistance > 0))
        throw Error(fmt::format("fit start R_th {:g} ohm, R_d {:g} ohm must be positive", start.source_resistance,
                                start.holding_resistance));

    Residuals residuals{&observations, far_capacitance, vdd, model, variables};
    Eigen::NumericalDiff<Residuals> numeric(residuals);

    // Start from the cell's own figures and from a fixed spread around them,
    // because the cost has shallow valleys in R_th against t_r
    std::vector<DriverTerms> starts{start};
    for (double r : {0.5, 2.0})
        for (double t : {0.5, 3.0}) {
            DriverTerms other = start;
            other.source_resistance *= r;
            other.edge = std::max(start.edge, 1e-12) * t;
            starts.push_back(other);
        }

    FitResult best;
    best.cost = std::numeric_limits<double>::infinity();
    for (const DriverTerms& first : starts) {
        Eigen::VectorXd x = to_variables(first, model.time_scale);
        Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(numeric);
        solver.parameters.maxfev = 1000000;   // the step count below is the cap
        Eigen::LevenbergMarquardtSpace::Status status = solver.minimizeInit(x);
        int iterations = 0;
        while ((status == Eigen::LevenbergMarquardtSpace::NotStarted || status == Eigen::LevenbergMarquardtSpace::Running) &&
               iterations < max_iterations) {
            status = solver.minimizeOneStep(x);
            ++iterations;
        }

        Eigen::VectorXd residual(residuals.values());
        residuals(x, residual);
        const double cost = residual.squaredNorm();
        if (std::isfinite(cost) && cost < best.cost) {
            best.cost = cost;
            best.terms = from_variables(x);
            best.iterations = iterations;
            best.status = status == Eigen::LevenbergMarquardtSpace::Running ? "iteration cap" : fmt::format("stopped with status {}", int(status));
        }
    }
    if (!std::isfinite(best.cost)) throw Error("driver fit found no finite cost from any start");
    return best;
}

DriverTerms start_terms(const StartRuns& runs, double vdd) {
    DriverTerms terms;
    if (!(std::fabs(runs.output_current) > 0) || !(std::fabs(runs.holding_current) > 0) || !(runs.unloaded_slew > 0))
        throw Error(fmt::format("start runs give output current {:g} A, holding current {:g} A, slew {:g} s; each must be non-zero",
                                runs.output_current, runs.holding_current, runs.unloaded_slew));
    terms.source_resistance = 0.5 * vdd / std::fabs(runs.output_current);
    terms.holding_resistance = runs.holding_step / std::fabs(runs.holding_current);
    terms.edge = runs.unloaded_slew / runs.slew_fraction;
    terms.start = runs.unloaded_delay - 0.5 * terms.edge;
    return terms;
}

namespace {

std::string level(bool high, double vdd) { return number(high ? vdd : 0.0); }

std::string join(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    if (!text.empty()) text.pop_back();
    return text;
}

double measure(const std::vector<spice::Result>& results, const std::string& tag, const std::string& name) {
    for (const spice::Result& result : results) {
        if (result.tag != tag) continue;
        if (!result.ok) throw Error(fmt::format("start run failed: {}", result.failure));
        auto found = result.measures.find(name);
        if (found == result.measures.end()) throw Error(fmt::format("start run {} has no measure {}", tag, name));
        return found->second;
    }
    throw Error(fmt::format("start runs have no point {}", tag));
}

}  // namespace

spice::Deck driver_dc_deck(const Setting& setting, const kit::Corner& corner, const CellUse& use, bool output_high) {
    const double vdd = corner.header.voltage;
    const double step = 0.01 * vdd;
    const bool input = input_for_output(use, output_high);

    std::map<std::string, std::string> fields = corner_fields(corner, {use.netlist});
    fields["title"] = fmt::format("{} {} output {}", use.cell.name, corner.name, output_high ? "high" : "low");
    fields["params"] = fmt::format("vin={} vforce={}", level(input, vdd), number(0.5 * vdd));
    fields["cell"] = instance_line(use, "xcell", {{use.input, "in"}, {use.output, "out"}});
    fields["nodeset"] = join(cell_nodeset(setting, use, "xcell", input, vdd));

    spice::Deck deck;
    deck.name = fmt::format("driver_dc_{}_{}_{}", use.cell.name, corner.name, output_high ? "high" : "low");
    deck.netlist = spice::render(setting.templates + "/cell_dc.sp", fields);

    // Drive point at VDD/2, then the quiet rail and a small step toward the middle
    const double rail = output_high ? vdd : 0.0;
    const double inward = output_high ? -step : step;
    for (auto [tag, force] : {std::pair{std::string("drive"), 0.5 * vdd}, std::pair{std::string("hold0"), rail},
                              std::pair{std::string("hold1"), rail + inward}}) {
        spice::Point point;
        point.tag = tag;
        point.params = {{"vin", input ? vdd : 0.0}, {"vforce", force}};
        point.analysis = "op";
        point.measures = {"let iforce = vforce#branch", "print iforce"};
        point.expected = {"iforce"};
        deck.points.push_back(point);
    }
    return deck;
}

spice::Deck driver_arc_deck(const Setting& setting, const kit::Corner& corner, const CellUse& use, Edge edge,
                            double input_slew, double load) {
    if (!std::isfinite(load) || load < 0)
        throw Error(fmt::format("arc deck of {} at {}: load {:g} F must be zero or positive", use.cell.name, corner.name, load));
    const bool loaded = load > 0;
    const double vdd = corner.header.voltage;
    const bool output_after = edge == Edge::rise;
    const bool input_after = input_for_output(use, output_after);
    const double ramp = input_slew / 0.8, input_start = 10e-12;
    const double stop = input_start + ramp + std::max(200e-12, 20 * input_slew);
    const double max_step = input_slew / 20;
    const kit::LibertyHeader& h = corner.header;

    std::map<std::string, std::string> fields = corner_fields(corner, {use.netlist});
    const std::string load_name = loaded ? fmt::format("load {:g} fF", load * 1e15) : "unloaded";
    fields["title"] = fmt::format("{} {} {} {}", use.cell.name, corner.name, load_name, edge_name(edge));
    fields["params"] = fmt::format("from={} to={} load={}", level(!input_after, vdd), level(input_after, vdd), number(load));
    fields["input_start"] = number(input_start);
    fields["input_end"] = number(input_start + ramp);
    fields["cell"] = instance_line(use, "xcell", {{use.input, "in"}, {use.output, "out"}});
    fields["nodeset"] = join(cell_nodeset(setting, use, "xcell", !input_after, vdd));

    spice::Deck deck;
    deck.name = fmt::format("driver_arc_{}_{}_{}", use.cell.name, corner.name, edge_name(edge));
    if (loaded) deck.name += fmt::format("_load{:g}f", load * 1e15);
    deck.netlist = spice::render(setting.templates + "/cell_arc.sp", fields);

    const double in_threshold = vdd * (input_after ? h.input_threshold_rise : h.input_threshold_fall) / 100;
    const double out_threshold = vdd * (output_after ? h.output_threshold_rise : h.output_threshold_fall) / 100;
    const double lower = vdd * (output_after ? h.slew_lower_rise : h.slew_lower_fall) / 100;
    const double upper = vdd * (output_after ? h.slew_upper_rise : h.slew_upper_fall) / 100;
    spice::Point point;
    point.tag = loaded ? "loaded" : "unloaded";
    point.analysis = fmt::format("tran {} {} 0 {}", number(max_step), number(stop), number(max_step));
    point.stop_time = printed(stop);
    point.measures = {fmt::format("meas tran tin when v(in)={} cross=1", number(in_threshold)),
                      fmt::format("meas tran tout when v(out)={} cross=1", number(out_threshold)),
                      fmt::format("meas tran tlower when v(out)={} cross=1", number(lower)),
                      fmt::format("meas tran tupper when v(out)={} cross=1", number(upper))};
    point.expected = {"tin", "tout", "tlower", "tupper"};
    deck.points.push_back(point);
    return deck;
}

StartRuns start_runs(const std::vector<spice::Result>& high, const std::vector<spice::Result>& low,
                     const std::vector<spice::Result>& arc, Edge edge, const kit::Corner& corner) {
    // The wire's driver ends high on a rising edge; the victim sits at the other rail
    const std::vector<spice::Result>& driving = edge == Edge::rise ? high : low;
    const std::vector<spice::Result>& holding = edge == Edge::rise ? low : high;
    const kit::LibertyHeader& h = corner.header;

    StartRuns runs;
    runs.output_current = measure(driving, "drive", "iforce");
    runs.holding_current = measure(holding, "hold1", "iforce") - measure(holding, "hold0", "iforce");
    runs.holding_step = 0.01 * h.voltage;
    runs.unloaded_delay = measure(arc, "unloaded", "tout") - measure(arc, "unloaded", "tin");
    runs.unloaded_slew = std::fabs(measure(arc, "unloaded", "tupper") - measure(arc, "unloaded", "tlower"));
    const double lower = edge == Edge::rise ? h.slew_lower_rise : h.slew_lower_fall;
    const double upper = edge == Edge::rise ? h.slew_upper_rise : h.slew_upper_fall;
    runs.slew_fraction = (upper - lower) / 100;
    return runs;
}

double pin_capacitance(const std::vector<spice::Result>& pin, const kit::Corner& corner) {
    const double vdd = corner.header.voltage;
    const double rise = std::fabs(measure(pin, "pin", "qrise")) / vdd;
    const double fall = std::fabs(measure(pin, "pin", "qfall")) / vdd;
    return 0.5 * (rise + fall);
}

Characterization characterize(const Setting& setting, const kit::Corner& corner, const std::vector<CellUse>& uses,
                              double input_slew, spice::RunnerOptions runner) {
    // Four decks for each cell and one for its pin
    std::vector<spice::Deck> decks;
    for (const CellUse& use : uses) {
        decks.push_back(driver_dc_deck(setting, corner, use, true));
        decks.push_back(driver_dc_deck(setting, corner, use, false));
        decks.push_back(driver_arc_deck(setting, corner, use, Edge::rise, input_slew));
        decks.push_back(driver_arc_deck(setting, corner, use, Edge::fall, input_slew));
        decks.push_back(characterization::pin_cap_deck(setting, corner, use, input_slew));
    }
    runner.label += " start runs";
    std::vector<std::vector<spice::Result>> results = spice::run(decks, runner);

    Characterization found;
    for (const std::vector<spice::Result>& deck : results)
        for (const spice::Result& result : deck) {
            ++found.points;
            if (!result.ok) found.failures.push_back(result.failure);
        }
    if (!found.failures.empty()) return found;

    for (size_t i = 0; i < uses.size(); ++i) {
        const auto& high = results[5 * i], & low = results[5 * i + 1];
        CellFigures figures;
        figures.rise = start_runs(high, low, results[5 * i + 2], Edge::rise, corner);
        figures.fall = start_runs(high, low, results[5 * i + 3], Edge::fall, corner);
        figures.pin_capacitance = pin_capacitance(results[5 * i + 4], corner);
        found.cells[uses[i].cell.name] = figures;
    }
    return found;
}

double line_edge(double input_slew, const StartRuns& runs) { return std::min(input_slew, runs.unloaded_slew); }

double elmore_delay(const wire::SegmentList& line, double source_resistance, double far_capacitance) {
    double downstream = far_capacitance, delay = 0;
    for (auto segment = line.segments.rbegin(); segment != line.segments.rend(); ++segment) {
        downstream += segment->ground_capacitance + segment->coupling_capacitance;
        delay += segment->resistance * downstream;
    }
    return delay + source_resistance * downstream;
}

}  // namespace imtide::model
