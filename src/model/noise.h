// Noise bench
#pragma once

#include <set>
#include <string>
#include <vector>

#include "model/decks.h"
#include "model/driver.h"

namespace imtide::model {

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
    NoiseModel model;
    NoiseBounds bounds;
};

NoiseSample read_noise_sample(const std::string& path, const std::string& root);

// Largest of a set of figures and where it was seen; ties keep the first
struct Worst {
    double value = 0;
    std::string where;
    bool seen = false;
    void take(double candidate, const std::string& place);
};

// What a pending row says about a case: a listed case that meets its bounds
// is stale, and a case that misses with no row is unlisted
struct Listing {
    bool stale = false;
    bool unlisted = false;
};
Listing check_listing(bool passes, bool listed);

// Keys of signoff/pending rows that start with prefix; a missing file is an error
std::set<std::string> pending_keys(const std::string& path, const std::string& prefix);

struct NoiseOptions {
    std::string corner;
    std::string run;        // report folder name under build/reports
    std::string pending;    // signoff/pending
    int jobs = 0;
    std::string header;     // sign-off's SPICE header of the corner, checked against the kit's corner
};

// Checks that a sign-off header loads the corner's model file at its
// temperature and supply; throws naming the difference
void check_header(const std::string& path, const kit::Corner& corner);

// Runs the bench at one corner, writes its report and driver models, and
// prints its figures as name = value lines. Returns the exit status.
int noise_bench(const Setting& setting, const NoiseSample& sample, const NoiseOptions& options);

}  // namespace imtide::model
