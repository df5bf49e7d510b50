// Multilevel thermal profile
#include "wire/wire.h"

#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::wire {

namespace {

constexpr double pi = 3.14159265358979323846;

void require_positive(double value, const std::string& what) {
    if (!std::isfinite(value) || value <= 0)
        throw Error(fmt::format("thermal profile: {} must be positive, got {}", what, value));
}

// Equation 8 with the natural logarithm
double effective_insulator_conductivity(double insulator, double width, double thickness, double height) {
    return insulator * (height / width) * 1.685 * std::pow(std::log(1 + height / width), -0.59) *
           std::pow(height / thickness, -0.078);
}

// 1 - tanh(a)/a of equation 12, by its series where the difference cancels
double average_shape(double a) {
    if (a < 1e-2) {
        const double a2 = a * a;
        return a2 * (1.0 / 3 - a2 * (2.0 / 15 - a2 * (17.0 / 315 - a2 * 62.0 / 2835)));
    }
    return 1 - std::tanh(a) / a;
}

// 1 - (sinh(u) + sinh(s - u)) / sinh(s) of equation 11. The sinh terms
// overflow once s passes about 710, and on ASAP7 s reaches the thousands,
// so the same quantity is taken in the equal form
// expm1(-u) expm1(-(s - u)) / (1 + e^-s), which neither overflows nor cancels.
double profile_shape(double u, double s) {
    return std::expm1(-u) * std::expm1(-(s - u)) / (1 + std::exp(-s));
}

}  // namespace

const LayerProfile& ThermalProfile::layer(const std::string& name) const {
    for (const auto& entry : layers)
        if (entry.name == name) return entry;
    throw Error(fmt::format("layer {} is not in the thermal profile, which holds {} layers", name, layers.size()));
}

ThermalProfile solve_thermal(const Stack& stack, const std::string& victim_layer, double victim_length,
                             double current_density, double substrate_temperature) {
    // Check the stated values
    stack.layer(victim_layer);
    if (!std::isfinite(victim_length) || victim_length <= 0)
        throw Error(fmt::format("thermal profile: victim length on {} must be positive, got {} m", victim_layer,
                                victim_length));
    if (!std::isfinite(current_density) || current_density < 0)
        throw Error(fmt::format("thermal profile: current density must be zero or positive, got {} A/m^2",
                                current_density));
    if (!std::isfinite(substrate_temperature) || substrate_temperature <= -273.15)
        throw Error(fmt::format("thermal profile: substrate temperature must be above absolute zero (-273.15 C), "
                                "got {} C",
                                substrate_temperature));

    ThermalProfile profile;
    profile.victim_layer = victim_layer;
    profile.victim_length = victim_length;
    profile.current_density = current_density;
    profile.substrate_temperature = substrate_temperature;
    profile.resistivity = stack.resistivity.value;
    profile.temperature_coefficient = stack.temperature_coefficient.value;
    profile.metal_conductivity = stack.metal_conductivity.value;
    profile.insulator_conductivity = stack.insulator_conductivity.value;
    profile.via_resistivity = stack.via_resistivity.value;
    require_positive(profile.resistivity, "resistivity");
    require_positive(profile.metal_conductivity, "metal thermal conductivity");
    require_positive(profile.insulator_conductivity, "insulator thermal conductivity");
    require_positive(profile.via_resistivity, "via resistivity");
    if (!std::isfinite(profile.temperature_coefficient) || profile.temperature_coefficient < 0)
        throw Error(fmt::format("thermal profile: temperature coefficient must be zero or positive, got {} 1/C",
                                profile.temperature_coefficient));
    if (stack.layers.empty()) throw Error(fmt::format("thermal profile: stack {} holds no layer", stack.source));

    const double rho = profile.resistivity;
    const double beta = profile.temperature_coefficient;
    const double km = profile.metal_conductivity;
    const double joule = current_density * current_density * rho;  // J^2 rho, W/m^3

    // Take the geometry, with the victim's own length on its layer
    for (const LayerStack& source : stack.layers) {
        LayerProfile layer;
        layer.name = source.name;
        layer.width = source.width.value;
        layer.spacing = source.spacing.value;
        layer.thickness = source.thickness.value;
        layer.height = source.height.value;
        layer.length = source.name == victim_layer ? victim_length : source.heat_length.value;
        require_positive(layer.width, "width of " + layer.name);
        require_positive(layer.spacing, "spacing of " + layer.name);
        require_positive(layer.thickness, "thickness of " + layer.name);
        require_positive(layer.height, "dielectric height of " + layer.name);
        require_positive(layer.length, "heat-model length of " + layer.name);
        profile.layers.push_back(layer);
    }

    // Find every diffusion length first, since Delta Q reads the layer above
    for (LayerProfile& layer : profile.layers) {
        layer.insulator_conductivity = effective_insulator_conductivity(
            profile.insulator_conductivity, layer.width, layer.thickness, layer.height);
        const double loss = layer.insulator_conductivity / (layer.thickness * layer.height);
        const double gain = joule * beta;
        if (!(loss > gain))
            throw Error(fmt::format(
                "layer {} runs away thermally at J = {:.6e} A/m^2: k*_ins,eff / (t h) = {:.6e} W/(m^3 K) is not "
                "above J^2 rho beta = {:.6e} W/(m^3 K)",
                layer.name, current_density, loss, gain));
        layer.diffusion_length = 1 / std::sqrt((loss - gain) / km);
        layer.theta = joule / km;
    }

    // Collect the heat each layer receives from above, equations 1 to 5
    const std::size_t count = profile.layers.size();
    for (std::size_t i = 0; i + 1 < count; ++i) {
        LayerProfile& layer = profile.layers[i];
        const LayerProfile& above = profile.layers[i + 1];

        const double via_area = pi * above.width * above.width / 4;
        const double via_current = current_density * above.width * above.thickness;
        const double via_self = via_current * via_current * profile.via_resistivity * above.height / via_area;
        const double via_top = joule * above.diffusion_length * above.width * above.thickness;

        double insulator = joule * above.thickness * above.width / (above.width + above.spacing) *
                           (above.length - 2 * above.diffusion_length) / above.length;
        for (std::size_t j = i + 2; j < count; ++j) {
            const LayerProfile& higher = profile.layers[j];
            insulator += joule * higher.thickness * higher.width / (higher.width + higher.spacing);
        }
        insulator *= layer.length * layer.width;

        layer.heat_from_above = 2 * (via_self + via_top) + insulator;
    }

    // Solve bottom up on the average of the layer below
    double below = substrate_temperature;
    for (LayerProfile& layer : profile.layers) {
        layer.temperature_below = below;
        layer.plateau_rise =
            layer.diffusion_length * layer.diffusion_length *
            (layer.theta + layer.heat_from_above / (km * layer.width * layer.thickness * layer.length));
        const double span = layer.length / layer.diffusion_length;
        layer.average_temperature = below + layer.plateau_rise * average_shape(span / 2);
        layer.peak_temperature = profile_temperature(layer, layer.length / 2);
        below = layer.average_temperature;
    }
    return profile;
}

double profile_temperature(const LayerProfile& layer, double x) {
    if (!std::isfinite(x) || x < 0 || x > layer.length)
        throw Error(fmt::format("layer {}: point {} um lies outside the line of {} um", layer.name, x * 1e6,
                                layer.length * 1e6));
    const double span = layer.length / layer.diffusion_length;
    return layer.temperature_below + layer.plateau_rise * profile_shape(x / layer.diffusion_length, span);
}

Stack layer_alone(const Stack& stack, const std::string& layer) {
    Stack alone = stack;
    alone.layers = {stack.layer(layer)};
    alone.source = fmt::format("{}, {} alone", stack.source, layer);
    return alone;
}

}  // namespace imtide::wire
