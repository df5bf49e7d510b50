// Table-driven drivers of the analytical noise model
#include "model/table_driver.h"

#include <algorithm>
#include <cmath>
#include <optional>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.h"
#include "model/ladder.h"

namespace imtide::model {

using characterization::CellData;
using characterization::CornerData;
using characterization::DcTable;
using characterization::Stage;
using characterization::State;

namespace {

// Lower index of the grid interval that holds x
size_t interval(const std::vector<double>& axis, double x, const std::string& owner, const char* name) {
    if (axis.size() < 2) throw Error(fmt::format("{}: dc_current {} holds fewer than two points", owner, name));
    const double low = axis.front(), high = axis.back();
    const double slack = 1e-12 * (high - low);
    if (!(x >= low - slack && x <= high + slack))
        throw Error(fmt::format("{}: dc_current {} {:.6g} V lies outside the grid {:g} to {:g} V", owner, name, x, low, high));
    const size_t upper = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
    return std::clamp<size_t>(upper, 1, axis.size() - 1) - 1;
}

std::string block_owner(const std::string& cell, const DcTable& table) {
    return fmt::format("{} block {} to {}", cell, table.from, table.to);
}

const CellData& find_cell(const CornerData& data, const std::string& cell) {
    for (const CellData& item : data.cells)
        if (item.name == cell) return item;
    throw Error(fmt::format("{} is not in the characterisation data of run {} at {}", cell, data.run, data.corner));
}

std::string arc_text(const std::string& input, const State& side) {
    std::string text = input;
    for (const auto& [pin, level] : side) text += fmt::format(", {}={}", pin, level ? 1 : 0);
    return text;
}

// Blocks of one arc, first block first
std::vector<const DcTable*> arc_blocks(const CellData& cell, const std::string& input, const State& side) {
    std::vector<const DcTable*> blocks;
    for (const DcTable& table : cell.dc)
        if (table.input == input && table.side == side) blocks.push_back(&table);
    const std::string arc = arc_text(input, side);
    if (blocks.empty()) throw Error(fmt::format("{}: the characterisation data hold no dc_current of arc {}", cell.name, arc));
    if (blocks.size() == 1 && blocks.front()->stage == Stage::single) return blocks;
    if (blocks.size() == 2) {
        if (blocks[0]->stage == Stage::last) std::swap(blocks[0], blocks[1]);
        if (blocks[0]->stage == Stage::first && blocks[1]->stage == Stage::last && blocks[0]->to == blocks[1]->from) return blocks;
    }
    throw Error(fmt::format("{}: arc {} has {} dc_current blocks that do not chain from its input to its output", cell.name, arc,
                            blocks.size()));
}

// Exponential of a small matrix by scaling and squaring of its Taylor series
Eigen::Matrix3d exponential(const Eigen::Matrix3d& matrix) {
    const double norm = matrix.cwiseAbs().rowwise().sum().maxCoeff();
    int squarings = 0;
    if (norm > 0.5) squarings = static_cast<int>(std::ceil(std::log2(norm / 0.5)));
    const Eigen::Matrix3d scaled = matrix / std::pow(2.0, squarings);
    Eigen::Matrix3d result = Eigen::Matrix3d::Identity(), term = Eigen::Matrix3d::Identity();
    for (int k = 1; k <= 24; ++k) {
        term = term * scaled / k;
        result += term;
    }
    for (int k = 0; k < squarings; ++k) result = result * result;
    return result;
}

}  // namespace

TableCurrent table_current(const DcTable& table, double input, double output, const std::string& owner) {
    const size_t i = interval(table.input_voltage, input, owner, "input_voltage");
    const size_t j = interval(table.output_voltage, output, owner, "output_voltage");
    if (table.current.size() != table.input_voltage.size() || table.current[i].size() != table.output_voltage.size() ||
        table.current[i + 1].size() != table.output_voltage.size())
        throw Error(fmt::format("{}: dc_current rows do not match its axes", owner));

    const double x0 = table.input_voltage[i], x1 = table.input_voltage[i + 1];
    const double y0 = table.output_voltage[j], y1 = table.output_voltage[j + 1];
    const double u = (input - x0) / (x1 - x0), w = (output - y0) / (y1 - y0);
    const double q00 = table.current[i][j], q01 = table.current[i][j + 1];
    const double q10 = table.current[i + 1][j], q11 = table.current[i + 1][j + 1];

    TableCurrent result;
    result.value = (1 - u) * (1 - w) * q00 + u * (1 - w) * q10 + (1 - u) * w * q01 + u * w * q11;
    result.d_input = ((1 - w) * (q10 - q00) + w * (q11 - q01)) / (x1 - x0);
    result.d_output = ((1 - u) * (q01 - q00) + u * (q11 - q10)) / (y1 - y0);
    return result;
}

double table_rest(const DcTable& table, double input, const std::string& owner) {
    const std::vector<double>& outputs = table.output_voltage;
    double before = table_current(table, input, outputs.front(), owner).value;
    if (before == 0) return outputs.front();
    for (size_t j = 1; j < outputs.size(); ++j) {
        const double after = table_current(table, input, outputs[j], owner).value;
        if (after == 0) return outputs[j];
        if ((before < 0) != (after < 0)) return outputs[j - 1] + (outputs[j] - outputs[j - 1]) * before / (before - after);
        before = after;
    }
    throw Error(fmt::format("{}: dc_current has no rest level with its input at {:g} V", owner, input));
}

TableDriver table_driver(const CornerData& data, const std::string& cell, const std::string& input, const State& side,
                         bool output_rise, double input_slew, double vdd) {
    const CellData& found = find_cell(data, cell);
    const std::vector<const DcTable*> blocks = arc_blocks(found, input, side);

    TableDriver driver;
    driver.cell = cell;
    driver.arc = arc_text(input, side);
    driver.output_rise = output_rise;
    driver.two_stage = blocks.size() == 2;
    driver.last = *blocks.back();
    driver.miller_last = output_rise ? driver.last.miller_rise : driver.last.miller_fall;

    // Follow the edge back through the blocks to the pin
    bool edge_rise = driver.last.inverting ? !output_rise : output_rise;
    if (driver.two_stage) {
        driver.first = *blocks.front();
        driver.miller_first = edge_rise ? driver.first.miller_rise : driver.first.miller_fall;
        driver.node_capacitance = edge_rise ? driver.first.node_rise : driver.first.node_fall;
        if (!(driver.node_capacitance > 0))
            throw Error(fmt::format("{}: internal node {} of arc {} has no positive capacitance", cell, driver.first.to, driver.arc));
        edge_rise = driver.first.inverting ? !edge_rise : edge_rise;
    }
    driver.input_from = edge_rise ? 0.0 : vdd;
    driver.input_to = edge_rise ? vdd : 0.0;

    // Take the arc's own delay at the bench slew into the smallest grid load
    for (const characterization::Arc& arc : found.arcs) {
        if (arc.input != input || arc.side != side) continue;
        const characterization::Table& delay = arc.edge(output_rise).delay;
        if (delay.index_2.empty()) break;
        driver.smallest_load = delay.index_2.front();
        driver.own_delay = characterization::bilinear(delay, input_slew, driver.smallest_load,
                                                      fmt::format("{} arc {} delay", cell, driver.arc));
        return driver;
    }
    throw Error(fmt::format("{}: the characterisation data hold no delay table of arc {}", cell, driver.arc));
}

HoldingStage holding_stage(const CornerData& data, const std::string& cell, const std::string& input, const State& side,
                           bool output_high, double vdd) {
    const CellData& found = find_cell(data, cell);
    const std::vector<const DcTable*> blocks = arc_blocks(found, input, side);
    HoldingStage stage;
    stage.cell = cell;
    stage.table = *blocks.back();
    stage.rail = output_high ? vdd : 0.0;
    stage.opposite = output_high ? 0.0 : vdd;
    const bool input_high = stage.table.inverting ? !output_high : output_high;
    stage.input = input_high ? vdd : 0.0;
    return stage;
}

double holding_resistance(const HoldingStage& stage, double excursion) {
    const std::string owner = block_owner(stage.cell, stage.table);
    if (!(excursion != 0) || !std::isfinite(excursion))
        throw Error(fmt::format("{}: R_d needs a nonzero excursion, got {:g} V", owner, excursion));

    // Take the restoring sense from the full current with the output at the opposite rail
    const double full = table_current(stage.table, stage.input, stage.opposite, owner).value;
    if (full == 0) throw Error(fmt::format("{}: no current with its output at the opposite rail {:g} V", owner, stage.opposite));
    const double toward = stage.rail > stage.opposite ? 1.0 : -1.0;
    const double expected = (full > 0 ? 1.0 : -1.0) * toward * (excursion > 0 ? -1.0 : 1.0);
    const double current = table_current(stage.table, stage.input, stage.rail + excursion, owner).value;
    if (!(current * expected > 0))
        throw Error(fmt::format("{}: at {:g} V from its rail the block carries {:.4g} A, which does not pull the output back", owner,
                                excursion, current));
    return std::fabs(excursion) / std::fabs(current);
}

bool foster_match(const std::vector<double>& y, FosterLoad& load, std::string& reason) {
    if (y.size() < 6) throw Error(fmt::format("a two-branch Foster load needs 6 admittance moments, got {}", y.size()));
    if (!(y[1] > 0) || !std::isfinite(y[2])) {
        reason = fmt::format("driving-point capacitance {:.4g} F is not positive", y[1]);
        return false;
    }
    if (std::fabs(y[0]) > 1e-9 * y[1] * y[1] / std::max(std::fabs(y[2]), 1e-300))
        throw Error(fmt::format("driving-point admittance has a conductance {:.4g} S at DC, which no coupled ladder has", y[0]));

    // Find the two time constants from a_k = sum C tau^k, a_k = (-1)^k y_(k+1)
    const double a1 = -y[2], a2 = y[3], a3 = -y[4], a4 = y[5];
    const double determinant = a2 * a2 - a1 * a3;
    if (determinant == 0 || !std::isfinite(determinant)) {
        reason = "driving-point moments hold fewer than two branches";
        return false;
    }
    const double p = (a3 * a2 - a4 * a1) / determinant;
    const double q = (a2 * a4 - a3 * a3) / determinant;
    const double discriminant = p * p + 4 * q;
    if (!(discriminant > 0)) {
        reason = fmt::format("branch time constants are not real (p {:.4g} s, q {:.4g} s^2)", p, q);
        return false;
    }
    const double root = std::sqrt(discriminant);
    const double tau1 = 0.5 * (p - root), tau2 = 0.5 * (p + root);

    // Solve the branch capacitances and the direct one
    const double denominator = tau1 * tau2 * (tau2 - tau1);
    const double c1 = (a1 * tau2 * tau2 - a2 * tau2) / denominator;
    const double c2 = (a2 * tau1 - a1 * tau1 * tau1) / denominator;
    const double c0 = y[1] - c1 - c2;
    if (!(tau1 > 0) || !(tau2 > 0) || !(c0 > 0) || !(c1 > 0) || !(c2 > 0)) {
        reason = fmt::format("two-branch match is not positive (C0 {:.4g} F, C1 {:.4g} F, tau1 {:.4g} s, C2 {:.4g} F, tau2 {:.4g} s)",
                             c0, c1, tau1, c2, tau2);
        return false;
    }
    load.capacitance = c0;
    load.branches = {{tau1 / c1, c1}, {tau2 / c2, c2}};
    return true;
}

PeakWindow peak_window(const Samples& excursion, double window, double delay) {
    const std::vector<double>& v = excursion.voltage;
    if (v.empty() || !(excursion.step > 0)) throw Error(fmt::format("peak window of {} samples at a step of {:g} s", v.size(), excursion.step));
    PeakWindow result;
    size_t top = 0;
    for (size_t k = 1; k < v.size(); ++k)
        if (std::fabs(v[k]) > std::fabs(v[top])) top = k;
    result.value = v[top];
    result.sample_time = delay + excursion.time(top);

    // Interpolate the first rise into the window and the last fall out of it
    const double sign = v[top] < 0 ? -1.0 : 1.0;
    const double level = std::fabs(v[top]) - window;
    auto magnitude = [&](size_t k) { return sign * v[k]; };
    size_t first = 0;
    while (magnitude(first) < level) ++first;
    result.window_start = delay + excursion.time(first);
    if (first > 0) {
        const double before = magnitude(first - 1), after = magnitude(first);
        result.window_start -= excursion.step * (after - level) / (after - before);
    }
    size_t last = v.size() - 1;
    while (magnitude(last) < level) --last;
    result.window_end = delay + excursion.time(last);
    if (last + 1 < v.size()) {
        const double before = magnitude(last), after = magnitude(last + 1);
        result.window_end += excursion.step * (before - level) / (before - after);
        result.closed = true;
    }
    return result;
}

SlopeFilter::SlopeFilter(const Pade& pade, double step) : a0_(pade.a0) {
    if (!(pade.b1 > 0) || !(pade.b2 > 0) || !(step > 0))
        throw Error(fmt::format("slope filter needs b1 {:.4g} s and b2 {:.4g} s^2 and its step {:.4g} s positive", pade.b1, pade.b2,
                                step));

    // Scale the derivative by sqrt(b2) so that the step's matrix stays near unity
    const double scale = std::sqrt(pade.b2);
    Eigen::Matrix3d system = Eigen::Matrix3d::Zero();
    system(0, 1) = 1 / scale;
    system(1, 0) = -1 / scale;
    system(1, 1) = -pade.b1 / pade.b2;
    system(1, 2) = 1 / scale;
    const Eigen::Matrix3d step_matrix = exponential(system * step);
    for (int r = 0; r < 2; ++r) {
        for (int c = 0; c < 2; ++c) phi_[r][c] = step_matrix(r, c);
        gamma_[r] = step_matrix(r, 2);
    }
}

double SlopeFilter::advance(double slope) {
    const double x = phi_[0][0] * state_[0] + phi_[0][1] * state_[1] + gamma_[0] * slope;
    const double y = phi_[1][0] * state_[0] + phi_[1][1] * state_[1] + gamma_[1] * slope;
    state_[0] = x;
    state_[1] = y;
    return value();
}

double SlopeFilter::value() const { return a0_ * state_[0]; }

namespace {

// Unknowns of the driver and its load: the internal node, the near end and
// each branch's capacitor
struct Circuit {
    const TableDriver* driver = nullptr;
    const FosterLoad* load = nullptr;
    int node = -1, out = 0, first_branch = 1, size = 1;
    Eigen::MatrixXd mass;
    Eigen::VectorXd input_coupling;

    Circuit(const TableDriver& table, const FosterLoad& foster) : driver(&table), load(&foster) {
        const int branches = static_cast<int>(foster.branches.size());
        if (table.two_stage) {
            node = 0;
            out = 1;
        }
        first_branch = out + 1;
        size = first_branch + branches;
        mass = Eigen::MatrixXd::Zero(size, size);
        input_coupling = Eigen::VectorXd::Zero(size);
        mass(out, out) = foster.capacitance + table.miller_last;
        if (table.two_stage) {
            mass(node, node) = table.node_capacitance + table.miller_first + table.miller_last;
            mass(node, out) = mass(out, node) = -table.miller_last;
            input_coupling(node) = table.miller_first;
        } else {
            input_coupling(out) = table.miller_last;
        }
        for (int b = 0; b < branches; ++b) mass(first_branch + b, first_branch + b) = foster.branches[b].capacitance;
    }

    // Currents into each unknown's node and their Jacobian
    void currents(const Eigen::VectorXd& x, double input, Eigen::VectorXd& f, Eigen::MatrixXd& jacobian) const {
        f.setZero(size);
        jacobian.setZero(size, size);
        const std::string& cell = driver->cell;
        const double gate = driver->two_stage ? x(node) : input;
        if (driver->two_stage) {
            const TableCurrent first = table_current(driver->first, input, x(node), block_owner(cell, driver->first));
            f(node) = first.value;
            jacobian(node, node) = first.d_output;
        }
        const TableCurrent last = table_current(driver->last, gate, x(out), block_owner(cell, driver->last));
        f(out) = last.value;
        jacobian(out, out) = last.d_output;
        if (driver->two_stage) jacobian(out, node) = last.d_input;
        for (size_t b = 0; b < load->branches.size(); ++b) {
            const int k = first_branch + static_cast<int>(b);
            const double g = 1 / load->branches[b].resistance;
            const double current = g * (x(out) - x(k));
            f(out) -= current;
            f(k) += current;
            jacobian(out, out) -= g;
            jacobian(out, k) += g;
            jacobian(k, out) += g;
            jacobian(k, k) -= g;
        }
    }
};

double ramp(const TableDriver& driver, double input_slew, double shift, double t) {
    const double full = input_slew / 0.8;
    const double share = std::clamp((t - (shift - full / 2)) / full, 0.0, 1.0);
    return driver.input_from + (driver.input_to - driver.input_from) * share;
}

// First time the samples cross a level, interpolated
std::optional<double> crossing(const Samples& samples, double level) {
    const std::vector<double>& v = samples.voltage;
    for (size_t k = 1; k < v.size(); ++k)
        if ((v[k - 1] - level) * (v[k] - level) <= 0 && v[k] != v[k - 1])
            return samples.time(k - 1) + samples.step * (level - v[k - 1]) / (v[k] - v[k - 1]);
    return std::nullopt;
}

}  // namespace

Drive drive_load(const TableDriver& driver, const FosterLoad& load, double input_slew, double shift, double step, double stop) {
    Drive drive;
    if (!(step > 0) || !(stop > 0)) throw Error(fmt::format("drive of {} needs a positive step and stop", driver.cell));
    const double count = std::ceil(stop / step);
    if (count > TableLimits::max_steps) {
        drive.reason = fmt::format("{} steps of {:.4g} s exceed the cap of {}", count, step, TableLimits::max_steps);
        return drive;
    }
    const int steps = static_cast<int>(count);

    try {
        Circuit circuit(driver, load);
        const int n = circuit.size;

        // Start from the operating point of the input's first rail
        Eigen::VectorXd x(n);
        double gate = driver.input_from;
        if (driver.two_stage) {
            x(circuit.node) = table_rest(driver.first, driver.input_from, block_owner(driver.cell, driver.first));
            gate = x(circuit.node);
        }
        x(circuit.out) = table_rest(driver.last, gate, block_owner(driver.cell, driver.last));
        for (int k = circuit.first_branch; k < n; ++k) x(k) = x(circuit.out);

        drive.near.step = step;
        drive.near.voltage.reserve(static_cast<size_t>(steps) + 1);
        drive.near.voltage.push_back(x(circuit.out));

        // Step by the trapezoidal rule with Newton at each point
        Eigen::VectorXd f_old(n), f(n), residual(n), next(n);
        Eigen::MatrixXd jacobian(n, n), unused(n, n);
        double input_old = ramp(driver, input_slew, shift, 0);
        circuit.currents(x, input_old, f_old, unused);
        for (int k = 1; k <= steps; ++k) {
            const double input = ramp(driver, input_slew, shift, step * k);
            next = x;
            bool converged = false;
            for (int iteration = 0; iteration < TableLimits::max_newton; ++iteration) {
                circuit.currents(next, input, f, jacobian);
                residual = circuit.mass * (next - x) - circuit.input_coupling * (input - input_old) - 0.5 * step * (f + f_old);
                const Eigen::MatrixXd system = circuit.mass - 0.5 * step * jacobian;
                Eigen::VectorXd change = system.partialPivLu().solve(-residual);
                if (iteration >= 8) change *= 0.5;
                next += change;
                if (change.cwiseAbs().maxCoeff() < 1e-9) {
                    converged = true;
                    break;
                }
            }
            if (!converged) {
                drive.reason = fmt::format("Newton did not converge in {} iterations at {:.4g} s", TableLimits::max_newton, step * k);
                return drive;
            }
            x = next;
            circuit.currents(x, input, f_old, unused);
            input_old = input;
            drive.near.voltage.push_back(x(circuit.out));
        }
    } catch (const Error& error) {
        drive.reason = error.what();
        return drive;
    }
    drive.ok = true;
    return drive;
}

double input_shift(const TableDriver& driver, double input_slew, double vdd) {
    FosterLoad load;
    load.capacitance = driver.smallest_load;
    const double full = input_slew / 0.8;
    const double reference = full;
    const double span = full + driver.own_delay;
    const double step = span / TableLimits::steps_per_transition;
    const double stop = reference + full + 20 * span;
    const Drive drive = drive_load(driver, load, input_slew, reference, step, stop);
    if (!drive.ok) throw Error(fmt::format("{} arc {} into {:.4g} F: {}", driver.cell, driver.arc, load.capacitance, drive.reason));
    const std::optional<double> half = crossing(drive.near, 0.5 * vdd);
    if (!half)
        throw Error(fmt::format("{} arc {} into {:.4g} F never crosses {:g} V", driver.cell, driver.arc, load.capacitance, 0.5 * vdd));
    return driver.own_delay - (*half - reference);
}

namespace {

// Victim near end of the linear ladder with the aggressor's near end forced
// by the samples, by the trapezoidal rule on the samples' own step
std::vector<double> near_response(const wire::SegmentList& line, double holding, double far_capacitance, const Samples& near) {
    Terminations ends;
    ends.forced = true;
    ends.holding_resistance = holding;
    ends.far_capacitance = far_capacitance;
    const Mna mna = build_mna(line, ends);
    const double h = near.step;
    const Eigen::SparseMatrix<double> left = mna.C / h + mna.G * 0.5;
    const Eigen::SparseMatrix<double> right = mna.C / h - mna.G * 0.5;
    Eigen::SparseLU<Eigen::SparseMatrix<double>> lu;
    lu.analyzePattern(left);
    lu.factorize(left);
    if (lu.info() != Eigen::Success) throw Error(fmt::format("ladder on {} has a singular step matrix", line.layer));

    std::vector<double> response(near.voltage.size(), 0.0);
    Eigen::VectorXd x = Eigen::VectorXd::Zero(mna.size());
    const double rest = near.voltage.front();
    for (size_t k = 1; k < near.voltage.size(); ++k) {
        const double drive = 0.5 * (near.voltage[k - 1] + near.voltage[k]) - rest;
        x = lu.solve(right * x + mna.b * drive);
        response[k] = x(mna.victim_node(0));
    }
    return response;
}

// One pass of the model at a given R_d: load, fits, near-end waveform and
// the glitch at the victim's near end, or at its far end when asked
struct Pass {
    bool ok = false, unstable = false;
    std::string reason;
    FosterLoad load;
    PeakWindow peak;
    double step = 0;
    int steps = 0;
};

Pass model_pass(const wire::SegmentList& line, const TableCase& item, double holding, double shift, double on_resistance,
                bool far) {
    Pass pass;
    const TableDriver& driver = *item.aggressor;
    const double sign = driver.output_rise ? 1.0 : -1.0;
    const ForcedMoments moments = forced_moments(line, holding, item.far_capacitance, 6);
    if (!foster_match(moments.admittance, pass.load, pass.reason)) return pass;
    // Fit the far end by the delayed form. The near end takes no fit, because
    // the low-order fits of its transfer have poles in the right half plane
    // on lines past about 1000 um; the ladder itself is stepped instead.
    DelayedFit fit;
    if (far) {
        fit = delayed_fit(moments.victim_far, 1.0);
        if (!fit.stable()) {
            pass.unstable = true;
            pass.reason = "far-end fit: " + fit.reason;
            return pass;
        }
    }

    // Step a thousandth of the expected near-end transition
    const double full = item.input_slew / 0.8;
    const double transition = full + on_resistance * moments.admittance[1];
    pass.step = transition / TableLimits::steps_per_transition;
    double stop = shift + full + 4 * (transition + (far ? fit.delay + fit.pade.b1 : 0));

    // Lengthen the run until the window has closed behind the extremum
    for (;;) {
        const Drive drive = drive_load(driver, pass.load, item.input_slew, shift, pass.step, stop);
        if (!drive.ok) {
            pass.reason = drive.reason;
            return pass;
        }
        const std::vector<double>& near = drive.near.voltage;
        Samples glitch;
        glitch.step = pass.step;
        if (far) {
            glitch.voltage.reserve(near.size());
            glitch.voltage.push_back(0);
            SlopeFilter filter(fit.pade, pass.step);
            for (size_t k = 1; k < near.size(); ++k) glitch.voltage.push_back(sign * filter.advance((near[k] - near[k - 1]) / pass.step));
            pass.peak = peak_window(glitch, TableLimits::peak_window, fit.delay);
        } else {
            glitch.voltage = near_response(line, holding, item.far_capacitance, drive.near);
            for (double& value : glitch.voltage) value *= sign;
            pass.peak = peak_window(glitch, TableLimits::peak_window, 0);
        }
        pass.steps = static_cast<int>(near.size()) - 1;
        const double swing = std::fabs(driver.input_to - driver.input_from);
        const double covered = std::fabs(near.back() - near.front());
        if (pass.peak.closed && covered >= 0.9 * swing) break;
        stop *= 2;
    }
    pass.ok = true;
    return pass;
}

}  // namespace

TablePrediction predict_table(const wire::SegmentList& line, const TableCase& item) {
    TablePrediction result;
    if (!item.aggressor || !item.victim) throw Error("table-driven point needs an aggressor and a victim");
    const TableDriver& driver = *item.aggressor;
    const HoldingStage& victim = *item.victim;
    const double vdd = item.vdd;
    const double sign = driver.output_rise ? 1.0 : -1.0;

    try {
        // Put the input's 50 % point at the reference, the model's own at its shift from it
        result.input_shift = item.input_shift ? *item.input_shift : input_shift(driver, item.input_slew, vdd);
        const double full = item.input_slew / 0.8;
        const double reference = full + std::max(0.0, -result.input_shift);
        const double shift = reference + result.input_shift;

        // Take the on resistance of the last block at half swing
        const bool gate_high = driver.last.inverting ? !driver.output_rise : driver.output_rise;
        const double on_current =
            std::fabs(table_current(driver.last, gate_high ? vdd : 0.0, 0.5 * vdd, block_owner(driver.cell, driver.last)).value);
        if (!(on_current > 0)) throw Error(fmt::format("{} arc {}: no current at half swing", driver.cell, driver.arc));
        const double on_resistance = 0.5 * vdd / on_current;

        // Iterate R_d with the near-end glitch by secant steps
        auto next_holding = [&](double holding, Pass& pass) {
            pass = model_pass(line, item, holding, shift, on_resistance, false);
            if (!pass.ok) return 0.0;
            return holding_resistance(victim, sign * pass.peak.value);
        };
        Pass pass;
        double previous = holding_resistance(victim, sign * 1e-3);
        double next = next_holding(previous, pass);
        int steps = 1;
        if (pass.ok) {
            double previous_gap = previous - next;
            double current = next;
            for (;;) {
                if (std::fabs(current - previous) < TableLimits::holding_tolerance * std::fabs(current)) break;
                if (steps >= TableLimits::max_holding) {
                    pass.ok = false;
                    pass.reason = fmt::format("R_d moved by {:.3g} of itself after {} secant steps", std::fabs(current - previous) / current,
                                              steps);
                    break;
                }
                const double image = next_holding(current, pass);
                ++steps;
                if (!pass.ok) break;
                const double gap = current - image;
                double candidate = gap == previous_gap ? image : current - gap * (current - previous) / (gap - previous_gap);
                if (!(candidate > 0)) candidate = image;
                previous = current;
                previous_gap = gap;
                current = candidate;
            }
            result.holding_resistance = current;
        }
        result.holding_steps = steps;
        if (!pass.ok) {
            result.unstable = pass.unstable;
            result.reason = "R_d: " + pass.reason;
            return result;
        }

        // Take the near end at the settled R_d, then the far end
        Pass near = model_pass(line, item, result.holding_resistance, shift, on_resistance, false);
        Pass far = near.ok ? model_pass(line, item, result.holding_resistance, shift, on_resistance, true) : near;
        if (!far.ok) {
            result.unstable = far.unstable;
            result.reason = far.reason;
            return result;
        }
        result.near_peak = near.peak.value;
        result.peak = std::fabs(far.peak.value);
        result.time = far.peak.time() - reference;
        result.sample_time = far.peak.sample_time - reference;
        result.step = far.step;
        result.steps = far.steps;
        result.load = far.load;
        result.ok = true;
    } catch (const Error& error) {
        result.reason = error.what();
    }
    return result;
}

}  // namespace imtide::model
