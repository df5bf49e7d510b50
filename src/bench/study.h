// Single-net noise study
#pragma once

#include <string>
#include <vector>

#include "bench/noise.h"
#include "deck/setting.h"

namespace imtide::bench {

struct StudyOptions {
    std::string corner = "tt";
    std::string layer = "M7";
    double length = 1000e-6;                  // m
    std::string driver = "BUFx4_ASAP7_75t_R";  // aggressor and victim driver
    std::string receiver = "INVx1_ASAP7_75t_R";
    std::string stack = "tests/cases/stacks/asap7_kit.toml";
    std::string sample = "tests/cases/noise_sample.toml";   // input slew and model form
    std::string run = "study";
    std::string models;   // run whose driver models the study reads; empty for its own, study-models-<corner>
    int jobs = 0;
};

// Drivers that the study's own model file already serves: none when the file
// is missing or was made from another sample, stack, form or slew, so that
// the study builds it again. A file that does not parse is an error.
std::vector<std::string> own_model_drivers(const std::string& path, const NoiseSample& sample, const std::string& root);

// Reports every input with its source, the wire's per-unit-length values and
// segments, and the analytical and ngspice glitch on both edges
int noise_study(const deck::Setting& setting, const StudyOptions& options);

}  // namespace imtide::bench
