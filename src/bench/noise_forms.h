// Noise model forms side by side
#pragma once

#include <array>
#include <string>
#include <vector>

#include "bench/noise.h"
#include "deck/setting.h"
#include "model/behavioural_deck.h"
#include "model/driver.h"
#include "spice/spice.h"

namespace imtide::bench {

// The three models set beside the same transistor-level ngspice points
enum class Form {
    table,         // table-driven drivers and the two-branch load, as the bench judges it
    behavioural,   // the same drivers into the full ladder in ngspice, R_d and input shift of the table form
    fitted,        // Thevenin terms fitted on training lengths, as in the first release
};
inline constexpr std::array<Form, 3> kForms{Form::table, Form::behavioural, Form::fitted};
std::string form_name(Form form);

// Terms of the first release's fit: the paper's Pade form with a fitted peak-time scale
inline const model::NoiseModel kFittedModel{model::PadeForm::paper, true};

// Training lines of the first release's fit, every same-cell arc on each
inline const std::vector<std::string> kTrainingLayers{"M4", "M7"};
inline const std::vector<double> kTrainingLengths{100e-6, 400e-6, 1600e-6};   // m

// One model's figures at one point, or why it has none
struct FormFigure {
    bool ok = false;
    std::string failure;
    double peak = 0;   // V
    double time = 0;   // s, window midpoint from the input's 50 % crossing
};

// Figures of a behavioural run of the table form, checked as ladder_figures
// checks a transistor run: a missing measure, a peak or a window end within
// the last two steps before the stop time, and a window that does not hold
// the peak fail the point
FormFigure behavioural_figure(const spice::Result& result, const model::BehaviouralSpec& spec);

// Terms of a pair: the fitted terms of its aggressor's arc and the fitted
// holding resistance of its victim's own arc of the same edge
model::DriverTerms pair_terms(const model::DriverTerms& aggressor, const model::DriverTerms& victim);

// One point with the ngspice figures and each model's figures
struct FormPoint {
    std::string aggressor, victim, edge, layer;
    double length = 0;   // m
    size_t segments = 0;
    LadderFigures spice;
    std::array<FormFigure, 3> figures;   // in the order of kForms
    std::string where() const;           // e.g. "INVx1_ASAP7_75t_R+BUFx4_ASAP7_75t_R/rise M2 1000 um"
};

// A model's judged point: a value only where ngspice and the model both gave one
JudgedPoint judge_form(const FormPoint& point, Form form);

// Measured figures of one model per kind and layer class
struct FormSummary {
    Form form = Form::table;
    NoiseSummary noise;
    int points_peak_met = 0;   // with a value inside the peak bound
    int points_time_met = 0;   // with a value inside the time bound
};
std::vector<FormSummary> summarise_forms(const std::vector<FormPoint>& points);

// Rows of the run's CSV, one a point, figures in mV and ps; a figure that
// the point lacks is left empty and its status says why
std::string forms_csv_header();
std::string forms_csv_row(const FormPoint& point);

// Work of one form in a run
struct FormCost {
    std::string form;               // "transistor" for the reference runs
    int points = 0;                 // ngspice points, or model points for the table form
    int decks_simulated = 0, decks_cached = 0;
    double time_points = 0;         // sum of stop time over largest step
    double ngspice_seconds = 0;     // ngspice CPU time
    double wall_seconds = 0;
    int jobs = 0;                   // ngspice workers, or model threads for the table form
    std::string cache;              // "on" or "off" for the ngspice decks, empty for the table form
};
std::string forms_cost_header();
std::string forms_cost_row(const FormCost& cost);

struct FormsOptions {
    std::string corner;
    std::string run;
    std::string characterisation;
    int jobs = 0;
    bool use_cache = true;   // off to simulate the behavioural and training decks again, for timing them
};

struct FormsRun {
    std::vector<FormPoint> points;
    std::vector<FormSummary> summary;
    std::vector<FormCost> costs;
    std::array<std::vector<std::string>, 3> failures;   // per form, each point with its reason
    std::vector<std::string> spice_failures;            // transistor points, training points included
    std::string folder;
};

// Runs the bench's points at one corner with the three models and writes
// forms_<corner>.csv, forms_cost_<corner>.csv and forms_<corner>.md into the
// run's folder, which is emptied first
FormsRun run_forms(const deck::Setting& setting, const NoiseSample& sample, const FormsOptions& options);

// Runs the forms and prints their figures as name = value lines. Returns 1
// when a transistor point failed, else 0.
int forms_bench(const deck::Setting& setting, const NoiseSample& sample, const FormsOptions& options);

}  // namespace imtide::bench
