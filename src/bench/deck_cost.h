// Timing of representative decks
#pragma once

#include <string>
#include <vector>

#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "model/driver.h"
#include "spice/spice.h"
#include "wire/wire.h"

namespace imtide::bench {

// Cells of the timed decks
struct TimingCells {
    deck::CellUse inverter;   // INVx1: its own arc and the ladders' receiver
    deck::CellUse complex;    // AOI22x1: a 16-device arc
    deck::CellUse driver;     // BUFx4: the ladders' driver
};
TimingCells timing_cells(const deck::Setting& setting);

// What the timed decks hold
struct TimingSpec {
    double input_slew = 20e-12;     // 10 to 90 %
    double load = 5e-15;            // lumped load of the cell arcs
    std::string layer = "M7";
    double short_length = 100e-6;
    double long_length = 2000e-6;
    deck::Edge edge = deck::Edge::rise;   // of the arcs' outputs and the aggressor wire
};

// One deck with one point, and what the report says about it
struct TimedDeck {
    std::string kind;
    std::string subject;      // cell and arc, or net
    int segments = 0;         // 0 for a cell arc
    double stop_time = 0;
    double max_step = 0;
    deck::Edge edge = deck::Edge::rise;   // of the aggressor, for the peak of a ladder
    spice::Deck deck;
};

// The five representative decks: the INVx1 and AOI22x1 arcs, the coupled
// ladders at the short and the long length, and the linear ladder at the long
// length. Ladders take their terms from the driver's and receiver's figures
// and their stop times from bounded_case, as the noise bench does.
std::vector<TimedDeck> timing_decks(const deck::Setting& setting, const kit::Corner& corner, const wire::Stack& stack,
                                    const TimingCells& cells, const model::Characterization& figures,
                                    const TimingSpec& spec);

// Coupled ladder at one length with the given largest step; the noise bench's
// own rule is a twentieth of the input slew
TimedDeck coupled_timing_deck(const deck::Setting& setting, const kit::Corner& corner, const wire::Stack& stack,
                              const TimingCells& cells, const model::Characterization& figures, const TimingSpec& spec,
                              double length, double max_step, const std::string& label);

// Adds the measure that prints the transient's time point count
void count_time_points(spice::Deck& deck);

// Largest step of a point's "tran" line
double largest_step(const spice::Deck& deck, const spice::Point& point);

// Time point count of a finished point; missing, garbled or fewer than two is an error
long time_points(const spice::Result& result, const std::string& deck);

const model::CellFigures& figures_of(const model::Characterization& figures, const std::string& cell);

struct TimingOptions {
    std::string corner = "tt";
    std::string run = "timing";
    std::string stack = "tests/cases/stacks/asap7_kit.toml";
    std::string sample = "tests/cases/noise_sample.toml";   // noise sample whose ladders are estimated
};

// Runs every timed deck alone on one worker without the cache, writes
// build/reports/<run>/timing.md and prints the same text. Returns the exit status.
int timing_bench(const deck::Setting& setting, const TimingOptions& options);

}  // namespace imtide::bench
