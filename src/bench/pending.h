// Pending list
#pragma once

#include <map>
#include <string>
#include <vector>

namespace imtide::bench {

// One row of signoff/pending: NAME:CHECK[:ITEM] and its reason
struct PendingRow {
    std::string key;
    std::string name;    // part before the first colon
    std::string check;   // part between the first and second colon
    std::string item;    // rest, empty when the key has two parts
    std::string reason;
    std::string file;
    int line = 0;
};

// Reads every row. A missing file, a key with no reason or without a check,
// a key listed twice and a draw key without its seed are errors naming the
// file and line.
std::vector<PendingRow> read_pending(const std::string& path);

// Checks of the analytical glitch that a project row can excuse
enum class NoiseCheck { peak, time };
const char* noise_check_name(NoiseCheck check);   // "noise_peak" or "noise_time"

// A row that excuses one check of one driver arc or pair, with the largest
// error that it allows: mV for the peak, a share of the time bound for the time
struct NoiseExcuse {
    std::string key;
    double limit = 0;
    int line = 0;
};

// Rows under drivers: and pairs:, keyed by their whole key. A row there must
// name noise_peak or noise_time and begin its reason with "up to X mV" or "up
// to X times its bound", or the list is refused.
std::map<std::string, NoiseExcuse> noise_excuses(const std::vector<PendingRow>& rows);

// Key of the row that excuses one check: drivers:noise_peak:CELL/CORNER/EDGE,
// or pairs:noise_time:AGGRESSOR+VICTIM/CORNER/EDGE for a pair, with /GROUP
// after it when the check covers one layer class (e.g. /M2-M3)
std::string noise_excuse_key(NoiseCheck check, const std::string& aggressor, const std::string& victim,
                             const std::string& corner, const std::string& edge, const std::string& group = "");

// Rows under a sign-off configuration's own name that would excuse an
// accuracy row (noise, stage, path, heated shift), arcs or reference; a
// SIGNOFF OPEN verdict exits 0, so such a row would pass CI with a gate unmet.
// Returns one message a row.
std::vector<std::string> accuracy_rows(const std::vector<PendingRow>& rows, const std::vector<std::string>& configurations);

}  // namespace imtide::bench
