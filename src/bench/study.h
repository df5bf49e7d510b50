// Single-net noise study
#pragma once

#include <string>

#include "char/library.h"
#include "deck/setting.h"

namespace imtide::bench {

struct StudyOptions {
    std::string corner = "tt";
    std::string layer = "M7";
    double length = 1000e-6;   // m
    std::string aggressor = "BUFx4_ASAP7_75t_R";
    std::string victim;        // empty: the aggressor
    std::string receiver = "INVx1_ASAP7_75t_R";
    std::string characterisation;   // run whose characterisation data drive the model
    std::string stack = "tests/cases/stacks/asap7_kit.toml";
    std::string sample = "tests/cases/noise_sample.toml";   // input slew
    std::string run = "study";
    int jobs = 0;
};

// Characterisation data of the study's run at its corner. Throws, naming the
// file, when it is missing, holds another corner or lacks a cell that the
// study names.
characterization::CornerData study_data(const deck::Setting& setting, const StudyOptions& options);

// Reports every input with its source, the wire's per-unit-length values and
// segments, and the table-driven model's and ngspice's glitch on both edges.
// Returns 1 when an edge has no model figure or no ngspice figure.
int noise_study(const deck::Setting& setting, const StudyOptions& options);

}  // namespace imtide::bench
