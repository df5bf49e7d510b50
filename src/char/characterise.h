// Characterisation of the driver cells in ngspice
#pragma once

#include <string>
#include <vector>

#include "char/library.h"
#include "deck/setting.h"
#include "spice/spice.h"

namespace imtide::characterization {

// Table axes and the voltage grid of the DC sweeps
struct Grid {
    std::vector<double> slews;   // s, input transition between the slew thresholds
    std::vector<double> loads;   // F
    // DC sweeps of each block's input and output node, shares of VDD. Both
    // axes reach past the rails, because an internal node overshoots them.
    double input_low = -0.3, input_high = 1.3, input_step = 0.1;
    double output_low = -0.3, output_high = 1.3, output_step = 0.1;
    double capacitance_slew = 20e-12;   // input transition of the pin capacitance runs
};

// Reads the grid file; a missing key, an unsorted axis or a bad value stops it
Grid read_grid(const std::string& path);

// Points between grid points at which each table is simulated again: the
// centre of every grid cell
std::vector<std::pair<double, double>> check_points(const Grid& grid);

struct Outcome {
    CornerData data;
    int points = 0;
    int failed_at_first = 0;   // arc points that failed before any retry
    int retried = 0;   // failed points that a shorter step then ran
    std::vector<std::string> failures;
    spice::RunTotals totals;
};

// Characterises the named cells at one corner. A cell with a failed point or
// an arc whose table misses between grid points gets a miss; nothing is
// filled in for a failed point.
Outcome characterise(const deck::Setting& setting, const kit::Corner& corner, const std::vector<std::string>& cells,
                     const Grid& grid, const std::string& run, spice::RunnerOptions runner);

// Deck lines joined by newlines, with none after the last
std::string join(const std::vector<std::string>& lines);

// Signal pins of one direction (INPUT or OUTPUT) of a kit cell, sorted
std::vector<std::string> signal_pins(const kit::Cell& cell, const std::string& direction);

// Holding state and input level of one arc, for the DC and arc decks
deck::CellUse arc_use(const kit::Cell& cell, const std::string& netlist, const std::string& output, const ArcSense& arc);

// Frequency of the small signal that measures Miller and node capacitances
inline constexpr double kMillerFrequency = 1e9;

// One channel-connected block of an arc, as its DC deck forces it
struct StagePlan {
    Stage stage = Stage::single;
    std::string from, to;   // the block's input and output: a pin or an internal node
    bool inverting = false; // of the block
    State held;             // the arc's side pins

    // A last block is driven from the internal node, while the arc's pin sits
    // at the level that the first block needs for the node's low or high side
    std::string pin;
    bool pin_for_low_node = false;
};

// Blocks of one arc from its pin to the output. Where they cannot be forced
// the reason is given and one sweep through the whole cell stands in.
struct ArcPlan {
    std::vector<StagePlan> stages;
    std::string unforced;
};

// Finds the blocks of an arc from the cell's channel-connected blocks and the
// internal nodes that follow its pin in a switch-level evaluation. One block
// when no internal node on the output block's gates follows the pin, two
// when one does and the pin drives that node's block.
ArcPlan plan_stages(const kit::Kit& kit, const kit::Cell& cell, const std::vector<std::string>& inputs, const std::string& output,
                    const ArcSense& arc);

struct StageDeckSpec {
    kit::Cell cell;
    std::vector<std::string> inputs;
    std::string output;
    std::string netlist;           // converted netlist
    std::string exposed_netlist;   // copy with the internal node brought out, for a first or last block
    StagePlan plan;
    bool node_high = false;        // a last block: the side of the node whose pin level the deck holds
};

// DC sweep of a block's input by its output node, with Miller points. A
// last block takes two decks, one for each side of the node, with the pin at
// the level that holds the node there, so that the first block does not
// fight the forced node through the node's own wiring at the rails (and the
// pin holds the level its gate needs where it gates the last block too).
// Each deck holds the Miller point whose input matches its side.
// At each input level i the deck sweeps the output from the rail that the
// block drives there up to the top of the axis (point rowI_up) and down to
// its foot (point rowI_down); a last block's deck holds the rows of its side.
spice::Deck stage_deck(const deck::Setting& setting, const kit::Corner& corner, const StageDeckSpec& spec, const Grid& grid);

// Small-signal capacitance of the internal node between a first and a last
// block over the node's swing, at the rails of the grid's output axis and the
// levels between them
spice::Deck node_capacitance_deck(const deck::Setting& setting, const kit::Corner& corner, const StageDeckSpec& spec,
                                  const StagePlan& last, const Grid& grid);
std::vector<double> node_biases(const Grid& grid, double vdd);

// Index of a rail on the output axis
size_t output_rail(const std::vector<double>& outputs, double rail);

// Charge over swing from capacitances at rising biases, by the trapezoid rule
double swing_capacitance(const std::vector<double>& biases, const std::vector<double>& capacitances);

// Sets the node capacitances of a first block's table from the node's
// capacitance at each bias, less the first block's Miller capacitance for
// the node's own edge and the last block's for its output edge. Returns why
// a rising or falling value is not positive, or nothing.
std::string set_node_capacitance(DcTable& first, const DcTable& last, const std::vector<double>& biases,
                                 const std::vector<double>& values);

// Input pin capacitance of a cell use: the charge of one rising and one
// falling ramp at the switching input, measured as qrise and qfall
spice::Deck pin_cap_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, double input_slew);

// The decks, exposed for the tests' second runs
spice::Deck leakage_deck(const deck::Setting& setting, const kit::Corner& corner, const kit::Cell& cell,
                         const std::string& netlist, const State& state);

// Arc deck of one output edge over the given (slew, load) points, each run
// long enough for a driver of the given resistance to settle. A step scale
// below 1 shortens the largest time step, for a point run again.
spice::Deck arc_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, bool output_rise,
                     const std::vector<std::pair<double, double>>& points, double resistance, const std::string& tag_prefix,
                     double step_scale = 1);

// Runs of a point that failed, each with half the largest step of the one before
inline constexpr int kRetries = 3;

// Straight pieces of the arc decks' input ramp. ngspice lands on every corner
// of the line and takes a short step after it, so the cell's own switching
// charge is resolved while the largest step stays long after the edge.
inline constexpr int kRampPieces = 20;

// Capacitor of the arc decks' supply charge meter, F: its voltage is the
// supply's charge over this value
inline constexpr double kMeterCapacitance = 1e-12;

// Levels of the DC sweep, V
std::vector<double> input_levels(const Grid& grid, double vdd);
std::vector<double> output_levels(const Grid& grid, double vdd);

// Full input ramp, 0 to 100 %, of a transition measured between the slew thresholds
double full_ramp(const kit::LibertyHeader& header, double slew, bool rise);

}  // namespace imtide::characterization
