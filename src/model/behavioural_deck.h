// Behavioural deck of a table-driven driver
#pragma once

#include <string>
#include <vector>

#include "deck/setting.h"
#include "model/table_driver.h"
#include "spice/spice.h"
#include "wire/wire.h"

namespace imtide::model {

// One point of a table-driven aggressor driving the full coupled ladder in
// ngspice. Times given here and read back are the model's own, whose zero
// lies at `start` in the deck; max_step and stop_time are deck times.
struct BehaviouralSpec {
    std::string title;
    TableDriver driver;
    wire::SegmentList line;
    double holding_resistance = 0;   // R_d, victim near end to its quiet rail
    double far_capacitance = 0;      // C_f, at both far ends
    double vdd = 0;
    double input_slew = 0;           // s, 10 to 90 %
    double shift = 0;                // s, input 50 % time
    double start = 0;                // s
    std::vector<double> probe_times; // s, where the near-end voltage is found
    double max_step = 0, stop_time = 0;
};

// B source of one block from ground into its output node: the sum over
// output points j of hat_j(v_out) times column j of its table as a pwl of
// v_in, which is the bilinear interpolation inside the grid and its linear
// extension past it. Throws when the table's axes or rows are misshapen.
std::string block_source(const std::string& name, const std::string& cell, const characterization::DcTable& table,
                         const std::string& input, const std::string& output);

// Each block is a B source whose current is the bilinear interpolation of
// its dc_current table, with its Miller capacitance from input to output. A
// block whose input or output node leaves its table's grid fails the point.
spice::Deck behavioural_deck(const deck::Setting& setting, const BehaviouralSpec& spec);

// Figures of one point in the model's time
struct BehaviouralRun {
    double near_10 = 0, near_50 = 0, near_90 = 0;   // s, near end 10, 50 and 90 % along its edge
    PeakWindow far;                // victim far-end excursion from its rail
    std::vector<double> probes;    // V, near end at each probe time
};

// Throws with the point's failure when it failed or lacks a measure
BehaviouralRun read_behavioural(const spice::Result& result, const BehaviouralSpec& spec);

// Bounds of the model's near end against the behavioural run
struct NearEndBounds {
    static constexpr double time_fraction = 0.02;   // of the crossing's time from the input's 50 % point
    static constexpr double time_floor = 1e-12;     // s
    static constexpr double voltage = 10e-3;        // V
};

// Crossings and probe voltages of the model's near-end samples that miss the
// run by more than NearEndBounds, each named with both values. A level that
// the samples never reach and a probe past their end are misses as well.
// Throws on empty samples or a run whose probes do not match the spec.
std::vector<std::string> near_end_misses(const BehaviouralRun& run, const BehaviouralSpec& spec, const Samples& near);

}  // namespace imtide::model
