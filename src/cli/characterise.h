// characterise subcommand
#pragma once

#include <string>
#include <vector>

#include "deck/setting.h"

namespace imtide {

struct CharacteriseOptions {
    std::string corner = "tt";
    std::vector<std::string> cells;
    std::string grid = "tests/cases/liberty/grid.toml";
    std::string run;   // empty: char-<corner>
    std::string library_folder = "build/lib";   // the Liberty goes to <folder>/<corner>/
    int jobs = 0;
    bool use_cache = true;
};

// Characterises the cells at one corner, keeps the data with every arc's error
// in build/reports/<run>/ and writes build/lib/<corner>/imtide_asap7_<corner>.lib.
// Every argument and the header are checked before the run folder is emptied.
// The run holds the Liberty file and the run folder alone through the lock
// files .imtide_asap7_<corner>.lib.lock beside the Liberty and .<run>.lock
// beside the run folder; a second run stops at once with the holder named.
// The Liberty replaces only the file of its own name, through a temporary
// file. A run with a failed point writes none and removes that file.
int characterise_command(const deck::Setting& setting, const CharacteriseOptions& options);

}  // namespace imtide
