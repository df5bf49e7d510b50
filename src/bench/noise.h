// Noise bench
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bench/pending.h"
#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "model/driver.h"
#include "spice/spice.h"

namespace imtide::bench {

// A coupled-ladder point bounded by count. It stops twice the driver's
// unloaded delay plus the aggressor's Elmore delay after the input ramp ends,
// plus the line edge, and steps at most a twentieth of the input slew. The
// bound takes nothing from the model under test, so a deck never changes
// with it.
deck::NoiseCase bounded_case(const std::string& tag, const wire::SegmentList& line, const model::StartRuns& runs, double vdd,
                            double far_capacitance, double input_slew, double input_start, double edge);

// Lengths of one layer, and the cases that run on them
struct NoiseLine {
    std::string layer;
    std::vector<double> lengths;   // m
    bool drivers = true;           // same-cell cases
    bool pairs = true;             // cases of two different cells
};

// What the bench runs. Each driver is judged against itself, each pair with
// its aggressor first; the receiver kind sits at both far ends in the
// flavour of the case.
struct NoiseSample {
    std::string source;
    std::string stack;   // stack file
    std::vector<std::string> drivers;
    std::vector<std::pair<std::string, std::string>> pairs;
    std::string receiver_kind;
    double input_slew = 0;   // s
    std::vector<NoiseLine> lines;
};

// Reads a sample file. The bounds are the specification's and nothing is
// fitted, so bounds, training lengths and fit settings are refused.
NoiseSample read_noise_sample(const std::string& path, const std::string& root);

// Start of the input ramp in every coupled-ladder deck of the bench
inline constexpr double kLadderInputStart = 10e-12;

// One line of a case, bounded by count
struct LadderPoint {
    std::string layer;
    double length = 0;   // m
    wire::SegmentList line;
    double stop_time = 0, max_step = 0;
    std::string where() const;   // e.g. "M4 1000 um"
};

// Cells of one edge of a same-cell arc or of a pair of two cells
struct LadderCase {
    std::string aggressor, victim;
    deck::Edge edge = deck::Edge::rise;
    deck::CellUse use, victim_use, receiver;
    model::StartRuns runs;   // of the aggressor, set once the start decks have run
    bool pair() const { return aggressor != victim; }
    std::string name() const;   // CELL/EDGE or AGGRESSOR+VICTIM/EDGE
};

// Cases of a sample in the bench's order: each driver against itself, then
// each pair, the rising edge first. Every cell use, receivers included, is
// added to `uses`. Throws on a pair that mixes flavours.
std::vector<LadderCase> ladder_cases(const deck::Setting& setting, const NoiseSample& sample,
                                     std::map<std::string, deck::CellUse>& uses);

// Lines of one case in the sample's order, each bounded by bounded_case with
// the receiver's pin capacitance from the start runs
std::vector<LadderPoint> ladder_points(const NoiseSample& sample, const wire::Stack& stack, bool pair,
                                       const model::StartRuns& runs, double receiver_capacitance, double vdd,
                                       double temperature);

// Points with the same key share one transistor deck
std::string ladder_group(const LadderCase& item, const LadderPoint& point);

// Transistor deck of the points of one group, in the order given
spice::Deck ladder_deck(const deck::Setting& setting, const kit::Corner& corner, double input_slew, const LadderCase& item,
                        const std::vector<const LadderPoint*>& points);

// ngspice figures of one coupled-ladder point, times from the 50 % crossing
// of the aggressor's input. A missing measure, a peak or a peak window that
// reaches the last two steps before the stop time, and a window that does
// not hold the peak fail the point with the deck, the point and the cause.
struct LadderFigures {
    bool ok = false;
    std::string failure;
    double peak = 0;          // V, from the quiet rail
    double time = 0;          // s, midpoint of the 1 mV window
    double sample_time = 0;   // s, highest sample
};
LadderFigures ladder_figures(const spice::Result& result, const std::string& deck, double rail, double stop_time,
                             double max_step);

// Layer class of the stack, e.g. "M4 and M5"; a layer outside M2 to M9 is
// its own class
std::string layer_class(const std::string& layer);

// Tag of a layer class in a pending key, e.g. "M2-M3"
std::string layer_class_tag(const std::string& layer);

// Largest of a set of figures and where it was seen; ties keep the first
struct Worst {
    double value = 0;
    std::string where;
    bool seen = false;
    void take(double candidate, const std::string& place);
};

// One case of the bench as it is judged: an arc of a driver against itself,
// or a pair of two cells, with the points that judge it
struct JudgedPoint {
    std::string where;
    bool has_value = false;   // ngspice ran and the model gave a prediction
    model::PointError error;
    std::string layer;
};
struct JudgedCase {
    std::string aggressor, victim, edge;
    std::vector<JudgedPoint> points;
    std::string group;   // layer class tag of the points (e.g. M2-M3), empty for every layer
    bool pair() const { return aggressor != victim; }
    std::string name() const;   // CELL/EDGE, or AGGRESSOR+VICTIM/EDGE, and /GROUP
};

// Verdict on one check of one case. A listed check is left out of the
// bench's worst figure and held to the figure of its row instead.
struct CheckVerdict {
    bool met = false;        // every point has a value inside the bound
    Worst worst;             // mV for the peak, a share of the bound for the time
    std::string key;         // row that would excuse it
    std::optional<double> limit;   // the row's figure, when it is listed
    bool stale = false;      // listed and met
    bool grown = false;      // listed and worse than its row
};
struct CaseVerdict {
    std::string name;
    bool pair = false;
    bool complete = true;    // every point has a value
    CheckVerdict peak, time;
    bool met() const { return peak.met && time.met; }
};
struct NoiseVerdict {
    Worst peak_error;        // mV, over the checks that no row excuses
    Worst time_ratio;
    int arcs_judged = 0;     // same-cell arcs, each in one layer class, with no row
    int stale = 0;           // listed and met, and rows of a judged case that name no judged check
    int grown = 0;
    std::vector<CaseVerdict> cases;
    std::vector<std::string> unmatched;   // rows of a judged case and corner that no check looked up
};
NoiseVerdict judge_noise(const std::vector<JudgedCase>& cases, const std::map<std::string, NoiseExcuse>& excuses,
                         const std::string& corner);

// Measured figures of one kind (same cell or mixed) and layer class, over
// every point whatever the pending list holds
struct NoiseSummary {
    std::string kind, layer_class;
    int points = 0;
    int points_met = 0;    // with a value inside both bounds
    int cases = 0;         // arcs or pairs with a point in the class
    int cases_met = 0;     // of those, every point in the class met
    Worst peak_error;      // mV
    Worst time_ratio;
};
std::vector<NoiseSummary> summarise_noise(const std::vector<JudgedCase>& cases);

// One row of the bench's CSV; a figure that the point lacks is left empty
struct NoiseRow {
    std::string aggressor, victim, edge, layer, status;
    double length = 0;   // m
    size_t segments = 0;
    std::optional<double> spice_peak, spice_time, spice_sample_time;   // SI
    std::optional<double> model_peak, model_time, model_sample_time;
    std::optional<double> holding_resistance;
    std::optional<int> holding_steps;
    std::optional<double> peak_error, time_ratio;
};
std::string noise_csv_header();
std::string noise_csv_row(const NoiseRow& row);

struct NoiseOptions {
    std::string corner;
    std::string run;               // report folder name under build/reports
    std::string characterisation;  // run whose characterisation data drive the model
    std::string pending;           // signoff/pending
    int jobs = 0;
    std::string header;            // sign-off's SPICE header of the corner, checked against the corner
};

// Checks that a sign-off header holds only the corner's model .include,
// .option seed, .temp and .param vdd, at the corner's temperature and supply;
// throws naming the file, the line and the difference
void check_header(const std::string& path, const kit::Corner& corner);

// What one bench run gave
struct NoiseRun {
    NoiseVerdict verdict;
    std::vector<NoiseSummary> summary;
    int points_run = 0;
    int points_failed = 0;
    int unstable = 0;
    int model_failures = 0;
    double time_points = 0;   // sum over the ladder points of stop time over largest step
    std::vector<std::string> unstable_points, failed_models;   // each with its reason
    std::string drivers;      // driver figures of the run
    std::string folder;       // report folder
};

// Runs the sample at one corner and writes its report and driver figures
// into the run's folder, which is emptied first. Throws when the
// characterisation data lack a cell or belong to another corner.
NoiseRun run_noise(const deck::Setting& setting, const NoiseSample& sample, const NoiseOptions& options);

// Exit status of a bench run: 1 when any ngspice point failed, as the
// sign-off's command contract asks, else 0
int noise_exit_status(const NoiseRun& run);

// Runs the bench and prints its figures as name = value lines. Returns the
// exit status.
int noise_bench(const deck::Setting& setting, const NoiseSample& sample, const NoiseOptions& options);

}  // namespace imtide::bench
