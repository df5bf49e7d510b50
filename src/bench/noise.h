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

namespace imtide::bench {

// A coupled-ladder point bounded by count. It stops twice the driver's
// unloaded delay plus the aggressor's Elmore delay after the input ramp ends,
// plus the line edge, and steps at most a twentieth of the input slew. The
// bound takes nothing from the Pade fit, so a deck never changes with the
// model under test.
deck::NoiseCase bounded_case(const std::string& tag, const wire::SegmentList& line, const model::StartRuns& runs, double vdd,
                            double far_capacitance, double input_slew, double input_start, double edge);

// What the bench runs, from the sample file and the lengths file it names
struct NoiseSample {
    std::string source;
    std::vector<std::string> drivers;
    std::vector<std::pair<std::string, std::string>> pairs;   // aggressor driver, victim driver
    std::string receiver_kind;        // receiver cell kind, in the driver's flavour
    std::vector<std::string> layers;
    std::vector<double> training;     // m
    std::vector<double> unseen;       // m
    double input_slew = 0;            // s
    std::string stack;                // stack file
    model::NoiseModel model;
    std::string narrowing;            // how a caller cut the file's drivers and pairs, empty when it did not
};

// Reads a sample file. The bounds are the specification's, so a sample that
// sets any is refused.
NoiseSample read_noise_sample(const std::string& path, const std::string& root);

// Lengths that a sample judges its driver models on, shortest and longest:
// the unseen lengths alone, because the fit saw the training lengths
std::pair<double, double> judged_span(const NoiseSample& sample);

// Largest of a set of figures and where it was seen; ties keep the first
struct Worst {
    double value = 0;
    std::string where;
    bool seen = false;
    void take(double candidate, const std::string& place);
};

// One case of the bench as it is judged: an arc of a driver against its own
// pair, or a pair of two drivers, with the points that judge it
struct JudgedPoint {
    std::string where;
    bool has_value = false;   // ngspice ran and the model is stable
    model::PointError error;
};
struct JudgedCase {
    std::string aggressor, victim, edge;
    std::vector<JudgedPoint> points;
    bool pair() const { return aggressor != victim; }
    std::string name() const;   // CELL/EDGE, or AGGRESSOR+VICTIM/EDGE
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
    int arcs_judged = 0;     // own arcs with no row
    int stale = 0;
    int grown = 0;
    std::vector<CaseVerdict> cases;
};
NoiseVerdict judge_noise(const std::vector<JudgedCase>& cases, const std::map<std::string, NoiseExcuse>& excuses,
                         const std::string& corner);

// One row of the bench's CSV; a figure that the point lacks is left empty
struct NoiseRow {
    std::string driver, holder, edge, layer, set, status;
    double length = 0;   // m
    size_t segments = 0;
    std::optional<double> spice_peak, spice_time, model_peak, model_time, peak_error, time_ratio;   // SI
};
std::string noise_csv_header();
std::string noise_csv_row(const NoiseRow& row);

struct NoiseOptions {
    std::string corner;
    std::string run;        // report folder name under build/reports
    std::string pending;    // signoff/pending
    int jobs = 0;
    std::string header;     // sign-off's SPICE header of the corner, checked against the corner
};

// Checks that a sign-off header holds only the corner's model .include,
// .option seed, .temp and .param vdd, at the corner's temperature and supply;
// throws naming the file, the line and the difference
void check_header(const std::string& path, const kit::Corner& corner);

// What one bench run gave
struct NoiseRun {
    NoiseVerdict verdict;
    int points_run = 0;
    int points_failed = 0;
    int unstable = 0;
    std::string models;     // driver model file of the run
    std::string folder;     // report folder
};

// Runs the sample at one corner and writes its report and driver models into
// the run's folder, which is emptied first. Throws when the start runs fail.
NoiseRun run_noise(const deck::Setting& setting, const NoiseSample& sample, const NoiseOptions& options);

// Exit status of a bench run: 1 when any ngspice point failed, as the
// sign-off's command contract asks, else 0
int noise_exit_status(const NoiseRun& run);

// Runs the bench and prints its figures as name = value lines. Returns the
// exit status.
int noise_bench(const deck::Setting& setting, const NoiseSample& sample, const NoiseOptions& options);

// Driver model of one arc as the study reads it
struct ModelRequest {
    std::string driver, receiver, layer;
    deck::Edge edge = deck::Edge::rise;
    double length = 0;       // m
    double input_slew = 0;   // s
    model::NoiseModel model;
    std::string stack;
};
struct DriverModel {
    std::optional<model::DriverTerms> terms;
    std::string why_not;     // when there are no terms
};

// What made a driver model file: its run, sample, drivers, layers and lengths
struct ModelOrigin {
    std::string run, sample, stack, pade;
    bool time_scale = false;
    double input_slew_ps = 0;
    std::vector<std::string> drivers, layers;
    std::vector<double> training_um, unseen_um;
};
ModelOrigin read_model_origin(const std::string& path);

// Reads a driver model file. A file whose form, slew, stack or receiver
// differ from the request, or that does not parse, is refused with an error;
// an arc that the file lacks or a net outside its judged span gives no terms.
DriverModel read_driver_model(const std::string& path, const ModelRequest& request);

}  // namespace imtide::bench
