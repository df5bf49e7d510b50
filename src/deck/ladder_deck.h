// Coupled and linear ladder decks
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "deck/setting.h"
#include "spice/spice.h"
#include "wire/wire.h"

namespace imtide::deck {

// Ladder elements shared by the coupled and the linear deck. Segments that
// share a resistance share a parameter; L, M, Cg and Cc are one parameter each.
struct LadderText {
    std::string elements;
    std::string topology;   // segment count and resistance groups
    std::vector<std::pair<std::string, double>> params;
};
LadderText ladder_text(const wire::SegmentList& line);

// One point of a coupled-ladder deck
struct NoiseCase {
    std::string tag;
    wire::SegmentList line;
    double stop_time = 0;
    double max_step = 0;
};

struct NoiseDeckSpec {
    std::string title;
    kit::Corner corner;
    CellUse driver;       // aggressor driver, and victim driver unless victim is given
    std::optional<CellUse> victim;
    CellUse receiver;     // at both far ends
    Edge edge = Edge::rise;
    double input_slew = 0;    // stimulus 10 to 90 % slew
    double input_start = 0;   // ramp start
    std::vector<NoiseCase> cases;  // all with one topology
};

// Depth of the peak window below the extremum, V
inline constexpr double kPeakWindow = 1e-3;

// Control lines that measure twin_start and twin_end, the first and the last
// time at which the node lies exactly kPeakWindow inside its maximum (or
// minimum), interpolated between time points. A node still inside the window
// at the stop time fails the point.
std::vector<std::string> window_measures(const std::string& node, bool maximum);

// Coupled ladder with cells. Each point measures tin (driver input at its
// delay threshold), vpeak and tpeak (extremum of the victim far end and the
// time of its highest sample) and the peak window of the victim far end.
spice::Deck noise_deck(const Setting& setting, const NoiseDeckSpec& spec);

// Linear ladder of the analytical model itself, one point
struct LinearSpec {
    std::string title;
    wire::SegmentList line;
    double source_resistance = 0, holding_resistance = 0, far_capacitance = 0;
    double swing = 0, edge = 0, ramp_start = 0;
    double stop_time = 0, max_step = 0;
};
spice::Deck linear_deck(const Setting& setting, const LinearSpec& spec);

}  // namespace imtide::deck
