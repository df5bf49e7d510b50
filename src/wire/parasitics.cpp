// Per-unit-length parasitics
#include "wire/wire.h"

#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::wire {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double mu0 = 4 * pi * 1e-7;           // H/m
constexpr double epsilon0 = 8.8541878128e-12;   // F/m

}  // namespace

double self_inductance(double width, double thickness, double length) {
    const double section = width + thickness;
    return mu0 / (2 * pi) * (std::log(2 * length / section) + 0.5 + 0.22 * section / length);
}

double mutual_inductance(double width, double spacing, double length) {
    const double pitch = width + spacing;
    return mu0 / (2 * pi) * (std::log(2 * length / pitch) - 1 + pitch / length);
}

double ground_capacitance(double width, double spacing, double thickness, double height, double permittivity) {
    const double epsilon = permittivity * epsilon0;
    return epsilon * (width / height + 2.04 * std::pow(spacing / (spacing + 0.54 * height), 1.77) *
                                           std::pow(thickness / (thickness + 4.53 * height), 0.07));
}

double coupling_capacitance(double width, double spacing, double thickness, double height, double permittivity) {
    const double epsilon = permittivity * epsilon0;
    const double fringe = 1.41 * thickness / spacing * std::exp(-4 * spacing / (spacing + 8.01 * height));
    const double side = 2.37 * std::pow(width / (width + 0.31 * spacing), 0.28) *
                        std::pow(height / (height + 8.96 * spacing), 0.76) *
                        std::exp(-2 * spacing / (spacing + 6 * height));
    return epsilon * (fringe + side);
}

double resistance(double resistivity0, double beta, double temperature, double width, double thickness) {
    return resistivity0 * (1 + beta * temperature) / (width * thickness);
}

PerUnitLength per_unit_length(const Stack& stack, const std::string& layer_name, double length,
                              double temperature) {
    const LayerStack& layer = stack.layer(layer_name);
    if (!std::isfinite(length) || length <= 0)
        throw Error(fmt::format("layer {}: line length must be positive, got {} m", layer_name, length));

    const double w = layer.width.value;
    const double s = layer.spacing.value;
    const double t = layer.thickness.value;
    const double h = layer.height.value;
    const double permittivity = stack.permittivity.value;

    PerUnitLength values;
    values.resistance =
        resistance(stack.resistivity.value, stack.temperature_coefficient.value, temperature, w, t);
    values.inductance = self_inductance(w, t, length);
    values.mutual = mutual_inductance(w, s, length);
    values.ground_capacitance = ground_capacitance(w, s, t, h, permittivity);
    values.coupling_capacitance = coupling_capacitance(w, s, t, h, permittivity);
    values.temperature = temperature;
    return values;
}

}  // namespace imtide::wire
