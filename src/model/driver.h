// Driver terms of the analytical noise model
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck/setting.h"
#include "model/pade.h"
#include "spice/spice.h"
#include "wire/wire.h"

namespace imtide::model {

// Thevenin terms of one cell at one corner, input slew and edge
struct DriverTerms {
    double source_resistance = 0;   // R_th, aggressor driver output resistance
    double edge = 0;                // t_r, 0 to 100 % ramp at the driver output
    double start = 0;               // t0, driver input threshold to ramp start
    double holding_resistance = 0;  // R_d, victim holding resistance at its quiet rail
    double time_scale = 0;          // kappa, scales the Pade peak time when the fit has five terms
};

// How the model turns moments into a peak
struct NoiseModel {
    PadeForm form = PadeForm::paper;
    bool time_scale = false;   // fit kappa as a fifth term
};

// The specification's bounds on the glitch against ngspice. They weigh the
// fit and judge the unseen lengths, and no input file can change them.
struct NoiseBounds {
    static constexpr double peak = 15e-3;          // V
    static constexpr double time_fraction = 0.05;
    static constexpr double time_floor = 2e-12;    // s
    static double time_allowance(double time);
};

// Error of one point against ngspice: peak in V and time as a share of its
// allowance, both model less ngspice. A figure exactly on its bound meets it.
struct PointError {
    double peak = 0;
    double time_ratio = 0;
    bool peak_met() const;
    bool time_met() const;
};
PointError point_error(double model_peak, double model_time, double spice_peak, double spice_time);

struct Prediction {
    bool stable = false;
    double peak = 0;   // magnitude of the far-end excursion, V
    double time = 0;   // from the driver input threshold, s
    std::string reason;
};

Prediction predict(const wire::SegmentList& line, const DriverTerms& terms, double far_capacitance, double vdd,
                   const NoiseModel& model);

// ngspice figures of one line, the fit's data
struct Observation {
    std::string tag;
    wire::SegmentList line;
    double peak = 0;
    double time = 0;
};

struct FitResult {
    DriverTerms terms;
    double cost = 0;        // sum of squared weighted residuals
    int iterations = 0;
    std::string status;
};

// Levenberg-Marquardt on the weighted peak and time residuals of the
// observations, at most max_iterations steps from each fixed start
FitResult fit_terms(const std::vector<Observation>& observations, const DriverTerms& start, double far_capacitance,
                    double vdd, const NoiseModel& model, int max_iterations = 50);

// Start values from the cell's own ngspice runs
struct StartRuns {
    double output_current = 0;    // at VDD/2, switched
    double holding_current = 0;   // at the quiet rail plus a small step
    double holding_step = 0;      // V
    double unloaded_delay = 0;    // input to output at the delay thresholds
    double unloaded_slew = 0;     // output, between the slew thresholds
    double slew_fraction = 0.8;   // share of the swing between the slew thresholds
};

DriverTerms start_terms(const StartRuns& runs, double vdd);

// Decks that give the start values of a cell at one corner. The DC deck
// holds the output high (index 0) or low (index 1) and forces its voltage; the
// arc deck switches the output with the given edge, unloaded (point
// "unloaded") unless a load is given (point "loaded").
spice::Deck driver_dc_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, bool output_high);
spice::Deck driver_arc_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, deck::Edge edge,
                            double input_slew, double load = 0);

// Start runs of one edge from the results of both DC decks and its arc deck
StartRuns start_runs(const std::vector<spice::Result>& high, const std::vector<spice::Result>& low,
                     const std::vector<spice::Result>& arc, deck::Edge edge, const kit::Corner& corner);
double pin_capacitance(const std::vector<spice::Result>& pin, const kit::Corner& corner);

// Start runs of several cells at one corner, both edges, and the capacitance
// of each cell's switching input
struct CellFigures {
    StartRuns rise, fall;
    double pin_capacitance = 0;
    const StartRuns& runs(deck::Edge edge) const { return edge == deck::Edge::rise ? rise : fall; }
};
struct Characterization {
    std::map<std::string, CellFigures> cells;
    int points = 0;
    std::vector<std::string> failures;
};
Characterization characterize(const deck::Setting& setting, const kit::Corner& corner, const std::vector<deck::CellUse>& uses,
                              double input_slew, spice::RunnerOptions runner);

// Edge that sets a net's segment count: the input slew or the driver's
// unloaded output slew, whichever is smaller
double line_edge(double input_slew, const StartRuns& runs);

// Elmore delay from the aggressor's Thevenin source to its far end, with the
// coupling capacitance taken to ground and C_f at the far end
double elmore_delay(const wire::SegmentList& line, double source_resistance, double far_capacitance);

}  // namespace imtide::model
