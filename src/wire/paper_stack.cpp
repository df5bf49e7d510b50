// Paper's 65 nm stack
#include "wire/wire.h"

#include <array>

namespace imtide::wire {

namespace {

const char* const table1 = "paper, Table 1";
const char* const section2 = "paper, Section 2";

struct PaperLayer {
    const char* name;
    const char* layer_class;
    double width_um;       // spacing is the same
    double thickness_um;
    double heat_length_um;
};

const std::array<PaperLayer, 10> paper_layers = {{
    {"M1", "local", 0.10, 0.20, 10},
    {"M2", "local", 0.10, 0.20, 20},
    {"M3", "local", 0.10, 0.20, 40},
    {"M4", "intermediate", 0.14, 0.35, 80},
    {"M5", "intermediate", 0.14, 0.35, 200},
    {"M6", "intermediate", 0.14, 0.35, 400},
    {"M7", "global", 0.45, 1.20, 800},
    {"M8", "global", 0.45, 1.20, 1000},
    {"M9", "global", 0.45, 1.20, 1500},
    {"M10", "global", 0.45, 1.20, 2000},
}};

}  // namespace

Stack paper_stack() {
    Stack stack;
    stack.source = "paper's 65 nm stack (Table 1, Section 2)";

    // Cross-sections of Table 1, lengths of Section 2
    for (const PaperLayer& entry : paper_layers) {
        LayerStack layer;
        layer.name = entry.name;
        layer.layer_class = entry.layer_class;
        layer.width = Input{entry.width_um * 1e-6, "m", table1};
        layer.spacing = Input{entry.width_um * 1e-6, "m", table1};
        layer.thickness = Input{entry.thickness_um * 1e-6, "m", table1};
        layer.height = Input{0.20e-6, "m", table1};
        layer.heat_length = Input{entry.heat_length_um * 1e-6, "m", section2};
        stack.layers.push_back(layer);
    }

    // Set material and operating constants
    stack.permittivity = Input{2.2, "relative", table1};
    stack.resistivity = Input{2.2e-8, "ohm m", section2};
    stack.temperature_coefficient = Input{4.3e-3, "1/C", section2};
    stack.metal_conductivity = Input{386, "W/(m K)", section2};
    stack.insulator_conductivity = Input{0.12, "W/(m K)", section2};
    stack.current_density = Input{9.95e9, "A/m^2", section2};
    stack.substrate_temperature = Input{105, "C", section2};

    // Section 2 names the via resistivity but gives no value, so the copper
    // resistivity stands in as it does on the ASAP7 stacks.
    stack.via_resistivity = Input{2.2e-8, "ohm m", "project default, not given in the paper"};
    return stack;
}

}  // namespace imtide::wire
