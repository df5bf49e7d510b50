// Table-driven drivers of the analytical noise model
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "char/library.h"
#include "model/pade.h"
#include "wire/wire.h"

namespace imtide::model {

// Current of a dc_current table at one input and output voltage, and its
// slopes in both, by bilinear interpolation inside the grid. A point outside
// it stops with the owner (cell and block), the axis and the value named.
struct TableCurrent {
    double value = 0;      // A, positive out of the block's output node
    double d_input = 0;    // A/V
    double d_output = 0;   // A/V
};
TableCurrent table_current(const characterization::DcTable& table, double input, double output, const std::string& owner);

// Output voltage at which a block carries no current with its input held,
// found on the output axis; throws when the table holds no such level
double table_rest(const characterization::DcTable& table, double input, const std::string& owner);

// Aggressor driver of one arc and one output edge: its last block, and the
// first block with the internal node's capacitance for a two-stage arc.
// Each Miller capacitance is the one of its block's own output edge.
struct TableDriver {
    std::string cell, arc;   // arc as "A" or "A, B=0"
    bool output_rise = true;
    bool two_stage = false;
    characterization::DcTable first, last;   // first is unused on a single stage
    double miller_first = 0, miller_last = 0;  // F
    double node_capacitance = 0;               // F, internal node less both Miller capacitances
    double input_from = 0, input_to = 0;       // V, input rails of the edge
    double own_delay = 0;                      // s, the arc's delay table at the bench slew and the smallest grid load
    double smallest_load = 0;                  // F
};

// Driver of the arc whose input pin and side state are given, for the output
// edge asked. Throws when the characterisation data lack the arc or a block.
TableDriver table_driver(const characterization::CornerData& data, const std::string& cell, const std::string& input,
                         const characterization::State& side, bool output_rise, double input_slew, double vdd);

// Output block of a victim in its holding state: the block that drives the
// output, with its input at the level that holds the output on the rail
struct HoldingStage {
    std::string cell;
    characterization::DcTable table;
    double input = 0;   // V
    double rail = 0;    // V, held output level
    double opposite = 0;   // V, the other rail
};
HoldingStage holding_stage(const characterization::CornerData& data, const std::string& cell, const std::string& input,
                           const characterization::State& side, bool output_high, double vdd);

// R_d at an output excursion from the held rail: the excursion over the
// current that the block sinks against it, both as magnitudes, so that R_d is
// positive whichever sign the table uses. The restoring sense is the sense of
// the block's current with its output at the opposite rail, so a current that
// pushes the output away from its rail throws, as does a zero excursion.
double holding_resistance(const HoldingStage& stage, double excursion);

// Two-branch driving-point load in Foster form:
// Y(s) = s C0 + sum over branches of s C / (1 + s R C)
struct FosterLoad {
    struct Branch {
        double resistance = 0, capacitance = 0;
    };
    double capacitance = 0;   // C0
    std::vector<Branch> branches;
};

// Foster load matching Y(s) = y[1] s + y[2] s^2 + ... + y[5] s^5 (y[0] must be
// zero, and a DC term throws). Returns false with the reason when any element
// is not positive.
bool foster_match(const std::vector<double>& y, FosterLoad& load, std::string& reason);

// Uniform samples of a waveform, from time zero
struct Samples {
    double step = 0;               // s
    std::vector<double> voltage;   // V
    double time(size_t k) const { return step * static_cast<double>(k); }
};

// Extremum of a sampled excursion and the midpoint of the two times at which
// it lies within `window` of its extremum, both interpolated between samples.
// Sample k lies at delay + k step.
struct PeakWindow {
    double value = 0;          // signed extremum of the excursion, V
    double sample_time = 0;    // time of the extreme sample, s
    double window_start = 0, window_end = 0;   // s
    bool closed = false;       // the excursion left the window after the extremum
    double time() const { return 0.5 * (window_start + window_end); }
};
PeakWindow peak_window(const Samples& excursion, double window, double delay = 0);

// Linear two-pole filter of a delayed Pade fit on a uniform grid: the output
// a0 x of b2 x'' + b1 x' + x = s, with s the slope of the piecewise-linear
// input, advanced exactly over each step
class SlopeFilter {
public:
    SlopeFilter(const Pade& pade, double step);
    double advance(double slope);   // returns the output at the end of the step
    double value() const;

private:
    double a0_ = 0;
    double phi_[2][2] = {}, gamma_[2] = {};
    double state_[2] = {};
};

// What a table-driven point needs besides the line
struct TableCase {
    const TableDriver* aggressor = nullptr;
    const HoldingStage* victim = nullptr;
    double far_capacitance = 0;   // C_f, receiver pin at both far ends
    double input_slew = 0;        // s, 10 to 90 %
    double vdd = 0;
    std::optional<double> input_shift;   // s, input_shift of the aggressor when the caller has it
};

// Counts that bound a point's work
struct TableLimits {
    static constexpr int steps_per_transition = 1000;   // integration step is the expected transition over this
    static constexpr int max_steps = 400000;
    static constexpr int max_newton = 40;
    static constexpr int max_holding = 20;              // secant steps of R_d
    static constexpr double holding_tolerance = 1e-9;   // relative move of R_d
    static constexpr double peak_window = 1e-3;         // V
};

struct TablePrediction {
    bool ok = false;           // every stage converged and both fits are stable
    bool unstable = false;     // a delayed fit has a pole with a real part of zero or more
    std::string reason;        // why the point failed
    double peak = 0;           // magnitude of the victim far-end excursion, V
    double time = 0;           // window midpoint from the input's 50 % crossing, s
    double sample_time = 0;    // time of the highest sample, s
    double near_peak = 0;      // victim near-end excursion at the last R_d, V
    double holding_resistance = 0;
    int holding_steps = 0;
    double input_shift = 0;    // s, input 50 % time of the table-driven cell
    double step = 0;           // s
    int steps = 0;             // of the last integration
    FosterLoad load;
};

// Input 50 % time at which the table-driven cell meets its own delay into the
// smallest grid load, with its input 50 % time at zero as the reference
double input_shift(const TableDriver& driver, double input_slew, double vdd);

// Near-end waveform of the aggressor driven by its tables into a load, its
// input ramp's 50 % point at `shift`, by the trapezoidal rule at a fixed
// step from time zero to `stop`. It fails past TableLimits::max_steps, on a
// Newton iteration that does not converge and on a table point off the grid.
struct Drive {
    bool ok = false;
    std::string reason;
    Samples near;
};
Drive drive_load(const TableDriver& driver, const FosterLoad& load, double input_slew, double shift, double step, double stop);

// Glitch of one line with the table-driven aggressor and the victim held by
// its own table, iterated on R_d
TablePrediction predict_table(const wire::SegmentList& line, const TableCase& item);

}  // namespace imtide::model
