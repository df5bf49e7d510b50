// Structural Verilog of a coupled pair
#pragma once

#include <string>

#include "format/spef.h"
#include "kit/kit.h"

namespace imtide::format {

// Two drivers, two receivers and the aggressor and victim nets between them
struct PairDesign {
    std::string module;
    kit::Cell driver;
    kit::Cell receiver;
    PairNet aggressor;
    PairNet victim;
};

// Names the pair as the noise deck does: drivers xagg and xvic, receivers
// xrecv_agg and xrecv_vic, nets agg and vic. Each net leaves the driver's only
// output and reaches the receiver's first signal input.
PairDesign pair_design(const std::string& module, const kit::Cell& driver, const kit::Cell& receiver);

// Every driver input, receiver side input and receiver output is a module
// port named <instance>_<pin>. Power pins are left out.
std::string write_verilog(const PairDesign& design);

}  // namespace imtide::format
