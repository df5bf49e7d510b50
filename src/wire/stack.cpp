// Layer stack defaults
#include "wire/wire.h"

#include <array>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::wire {

namespace {

const char* const table1 = "default, Table 1";
const char* const section2 = "default, Section 2";

struct LayerDefaults {
    const char* name;
    const char* layer_class;
    double thickness_um;
    double heat_length_um;
};

// Map the nine ASAP7 layers onto the three classes of Table 1
const std::array<LayerDefaults, 9> layer_defaults = {{
    {"M1", "local", 0.20, 10},
    {"M2", "local", 0.20, 20},
    {"M3", "local", 0.20, 40},
    {"M4", "intermediate", 0.35, 80},
    {"M5", "intermediate", 0.35, 200},
    {"M6", "intermediate", 0.35, 400},
    {"M7", "global", 1.20, 800},
    {"M8", "global", 1.20, 1000},
    {"M9", "global", 1.20, 1500},
}};

Input input(double value, const char* unit, const std::string& source) {
    return Input{value, unit, source};
}

}  // namespace

const LayerStack& Stack::layer(const std::string& name) const {
    for (const auto& entry : layers)
        if (entry.name == name) return entry;
    std::string names;
    for (const auto& entry : layers) names += (names.empty() ? "" : " ") + entry.name;
    throw Error(fmt::format("layer {} is not in the stack ({}), which holds {}", name, source, names));
}

Stack default_stack(const kit::Kit& kit) {
    Stack stack;
    stack.source = "paper defaults";

    // Take width and spacing from the LEF
    const std::string lef = kit.tech_lef();
    const std::vector<kit::LayerGeometry> geometry = kit.layers();
    for (const auto& defaults : layer_defaults) {
        const kit::LayerGeometry* found = nullptr;
        for (const auto& entry : geometry) {
            if (entry.name != defaults.name) continue;
            found = &entry;
            break;
        }
        if (!found)
            throw Error(fmt::format("technology LEF {} has no routing layer {}", lef, defaults.name));
        if (!(found->width > 0) || !(found->spacing > 0))
            throw Error(fmt::format("technology LEF {}: layer {} has no positive WIDTH and SPACING", lef,
                                    defaults.name));

        LayerStack layer;
        layer.name = defaults.name;
        layer.layer_class = defaults.layer_class;
        layer.width = input(found->width, "m", "LEF " + lef);
        layer.spacing = input(found->spacing, "m", "LEF " + lef);
        layer.thickness = input(defaults.thickness_um * 1e-6, "m", table1);
        layer.height = input(0.20e-6, "m", table1);
        layer.heat_length = input(defaults.heat_length_um * 1e-6, "m", "default, Section 2, first nine of ten");
        stack.layers.push_back(layer);
    }

    // Set material and operating constants
    stack.permittivity = input(2.2, "relative", table1);
    stack.resistivity = input(2.2e-8, "ohm m", section2);
    stack.temperature_coefficient = input(4.3e-3, "1/C", section2);
    stack.metal_conductivity = input(386, "W/(m K)", section2);
    stack.insulator_conductivity = input(0.12, "W/(m K)", section2);
    stack.current_density = input(9.95e9, "A/m^2", section2);
    stack.substrate_temperature = input(105, "C", section2);
    stack.via_resistivity = input(2.2e-8, "ohm m", "project default, not given in the paper");
    return stack;
}

}  // namespace imtide::wire
