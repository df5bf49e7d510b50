// Re-run of the paper's Table 2
#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/setting.h"
#include "wire/wire.h"

namespace imtide::bench {

// One row of the paper's Table 2 in SI units
struct PaperRow {
    std::string layer;
    int segments = 0;             // partition number n
    double analytical_peak = 0;   // V
    double hspice_peak = 0;       // V
    double error = 0;             // as printed, a fraction
    double peak_time = 0;         // s
};

// Rows of the fixture that tools/extract_paper_table2 writes. Throws naming the
// file and line for a missing file, a garbled line or rows other than M4 to M10.
std::vector<PaperRow> read_paper_table(const std::string& path);

// Section 4 inputs and the two values that the paper leaves open
struct PaperInputs {
    double swing = 1.1;                 // V
    double edge = 10e-12;               // 0 to 100 % ramp
    double source_resistance = 192;     // R_th
    double holding_resistance = 192;    // R_d, not given in the paper
    double far_capacitance = 52e-15;    // C_f at each far end
    double current_density = 9.95e9;    // A/m^2
    double substrate_temperature = 105; // C
};


// Larger excursion of a ladder's far end from its quiet rail, read from the
// measures vpeak, tpeak, vlow and tlow. Times are those of the deck. Throws
// when a measure is missing or the excursion lies within one step of the stop time.
struct Excursion {
    double peak = 0;
    double time = 0;
    double opposite = 0;       // extremum of the other sign
    double opposite_time = 0;
};
Excursion far_end_excursion(const std::map<std::string, double>& measures, double stop_time, double max_step);

struct PaperTableOptions {
    std::string run = "paper-table2";
    std::string fixture = "tests/fixtures/paper_table2.csv";
    int jobs = 0;
};

// Analytical peaks (paper and delayed forms) and linear ngspice ladders of M4
// to M10 on the paper's stack, beside the fixture's columns. Writes
// build/reports/<run>/paper_table2.md and .csv and returns 1 when a run fails.
int paper_table_bench(const deck::Setting& setting, const PaperTableOptions& options);

}  // namespace imtide::bench
