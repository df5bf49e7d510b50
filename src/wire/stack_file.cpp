// Stack file reader and writer
#include "wire/wire.h"

#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace imtide::wire {

namespace {

namespace fs = std::filesystem;

double number(const toml::node& node, const std::string& where, const std::string& key) {
    double value = 0;
    if (node.is_floating_point())
        value = node.as_floating_point()->get();
    else if (node.is_integer())
        value = static_cast<double>(node.as_integer()->get());
    else
        throw Error(fmt::format("{}: key {} must be a number", where, key));
    if (!std::isfinite(value)) throw Error(fmt::format("{}: key {} must be finite, got {}", where, key, value));
    return value;
}

double positive_number(const toml::node& node, const std::string& where, const std::string& key) {
    double value = number(node, where, key);
    if (value <= 0) throw Error(fmt::format("{}: key {} must be positive, got {}", where, key, value));
    return value;
}

// Temperature in C, which may be zero or negative but not at or below absolute zero
double celsius(const toml::node& node, const std::string& where, const std::string& key) {
    double value = number(node, where, key);
    if (value <= -273.15)
        throw Error(fmt::format("{}: key {} must be above absolute zero (-273.15 C), got {}", where, key, value));
    return value;
}

struct GlobalKey {
    const char* key;
    Input Stack::*member;
    double (*read)(const toml::node&, const std::string&, const std::string&);
};

struct LayerKey {
    const char* key;
    Input LayerStack::*member;
    double scale;
};

const GlobalKey global_keys[] = {
    {"permittivity", &Stack::permittivity, positive_number},
    {"resistivity_ohm_m", &Stack::resistivity, positive_number},
    {"temperature_coefficient_per_c", &Stack::temperature_coefficient, positive_number},
    {"metal_conductivity_w_per_m_k", &Stack::metal_conductivity, positive_number},
    {"insulator_conductivity_w_per_m_k", &Stack::insulator_conductivity, positive_number},
    {"current_density_a_per_m2", &Stack::current_density, positive_number},
    {"substrate_temperature_c", &Stack::substrate_temperature, celsius},
    {"via_resistivity_ohm_m", &Stack::via_resistivity, positive_number},
};

const LayerKey layer_keys[] = {
    {"thickness_um", &LayerStack::thickness, 1e-6},
    {"height_um", &LayerStack::height, 1e-6},
    {"heat_length_um", &LayerStack::heat_length, 1e-6},
};

// Name the file from the repository root, so that the source of an input
// reads the same from every build folder
std::string shown_path(const std::string& path) {
    std::error_code error;
    const fs::path absolute = fs::absolute(path, error).lexically_normal();
    if (error) return path;

    for (fs::path folder = absolute.parent_path(); !folder.empty(); folder = folder.parent_path()) {
        if (fs::exists(folder / ".git", error)) return absolute.lexically_relative(folder).string();
        if (folder == folder.root_path()) break;
    }

    const fs::path relative = absolute.lexically_relative(fs::current_path(error));
    if (!error && !relative.empty() && *relative.begin() != "..") return relative.string();
    return path;
}

std::string place(const std::string& file, const toml::source_region& region) {
    if (region.begin.line == 0) return "stack file " + file;
    return fmt::format("stack file {}: line {}", file, region.begin.line);
}

bool is_geometry_key(const std::string& key) {
    std::string lower;
    for (char c : key) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return lower.rfind("width", 0) == 0 || lower.rfind("spacing", 0) == 0 || lower.rfind("pitch", 0) == 0;
}

std::vector<std::string> all_layer_keys() {
    std::vector<std::string> keys;
    for (const auto& entry : layer_keys) keys.push_back(entry.key);
    return keys;
}

// List keys as prose, e.g. "a, b and c"
std::string join_keys(const std::vector<std::string>& keys, const char* last) {
    std::string text;
    for (std::size_t index = 0; index < keys.size(); ++index) {
        if (index > 0) text += index + 1 == keys.size() ? fmt::format(" {} ", last) : ", ";
        text += keys[index];
    }
    return text;
}

[[noreturn]] void refuse_key(const std::string& where, const std::string& key) {
    const std::string name = key.substr(key.rfind('.') + 1);
    if (is_geometry_key(name))
        throw Error(fmt::format("{}: key {} cannot be set, because widths and spacings are read from the "
                                "technology LEF",
                                where, key));
    throw Error(fmt::format("{}: unknown key {}", where, key));
}

void read_layers(const toml::node& node, const std::string& file, Stack& stack) {
    const toml::table* layers = node.as_table();
    if (!layers) throw Error(fmt::format("{}: key layers must be a table of M1 to M9", place(file, node.source())));

    for (auto&& [layer_key, layer_node] : *layers) {
        const std::string layer_name(layer_key.str());
        const std::string layer_where = place(file, layer_key.source());
        LayerStack* layer = nullptr;
        for (auto& entry : stack.layers)
            if (entry.name == layer_name) layer = &entry;
        if (!layer)
            throw Error(fmt::format("{}: key layers.{} names a layer outside M1 to M9", layer_where, layer_name));

        const toml::table* values = layer_node.as_table();
        if (!values) throw Error(fmt::format("{}: key layers.{} must be a table", layer_where, layer_name));

        // Read the keys the table gives
        for (auto&& [key, value] : *values) {
            const std::string full = "layers." + layer_name + "." + std::string(key.str());
            const std::string where = place(file, key.source());
            const LayerKey* known = nullptr;
            for (const auto& entry : layer_keys)
                if (key.str() == entry.key) known = &entry;
            if (!known) refuse_key(where, full);

            Input& input = layer->*(known->member);
            input.value = positive_number(value, where, full) * known->scale;
            input.source = stack.source;
        }

        // Refuse a partial table so that no key falls back to the paper's value unseen
        std::vector<std::string> missing;
        for (const auto& entry : layer_keys)
            if (!values->contains(entry.key)) missing.push_back(entry.key);
        if (!missing.empty())
            throw Error(fmt::format("{}: table layers.{} has no {}, and every layer table must give {}", layer_where,
                                    layer_name, join_keys(missing, "or"), join_keys(all_layer_keys(), "and")));
    }
}

}  // namespace

Stack read_stack(const std::string& path, const kit::Kit& kit) {
    const std::string file = shown_path(path);

    // Read the text
    std::error_code error;
    if (!fs::is_regular_file(path, error))
        throw Error(fmt::format("stack file {}: no such file", file));
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in) throw Error(fmt::format("stack file {}: cannot read it", file));

    // Parse the TOML
    toml::table root;
    try {
        root = toml::parse(text.str(), path);
    } catch (const toml::parse_error& failure) {
        throw Error(fmt::format("{}: TOML syntax error: {}", place(file, failure.source()), failure.description()));
    }

    // Apply each key over the defaults
    Stack stack = default_stack(kit);
    stack.source = "stack file " + file;
    for (auto&& [key, node] : root) {
        const std::string name(key.str());
        const std::string where = place(file, key.source());
        if (name == "layers") {
            read_layers(node, file, stack);
            continue;
        }

        const GlobalKey* known = nullptr;
        for (const auto& entry : global_keys)
            if (name == entry.key) known = &entry;
        if (!known) refuse_key(where, name);

        Input& input = stack.*(known->member);
        input.value = known->read(node, where, name);
        input.source = stack.source;
    }
    return stack;
}

std::string asap7_stack_text(const kit::Kit& kit) {
    const Stack defaults = default_stack(kit);
    const std::string lef = fs::path(kit.tech_lef()).filename().string();

    std::string text = fmt::format(
        "# Generated by tools/make_asap7_stack from the technology LEF {}.\n"
        "# Run the tool again rather than editing this file.\n"
        "#\n"
        "# Thickness is twice the LEF width, which on the 18 nm layers is the 36 nm that\n"
        "# the kit's own extracted cell netlists give M1 and M2. The paper's thicker\n"
        "# metal makes the mutual inductance exceed the self inductance on every layer.\n"
        "# The dielectric height equals the thickness. Widths and spacings are read from\n"
        "# the LEF, and the permittivity and thermal constants keep the paper's values.\n"
        "# The heat-model lengths are the paper's for its first nine layers (Section 2).\n",
        lef);

    // Write t = h = 2 w and the paper's lengths, rounded to the picometre so that the text is stable
    for (const auto& layer : defaults.layers) {
        const double thickness_um = std::round(2 * layer.width.value * 1e12) / 1e6;
        const double heat_length_um = std::round(layer.heat_length.value * 1e12) / 1e6;
        text += fmt::format("\n[layers.{}]\nthickness_um = {}\nheight_um = {}\nheat_length_um = {}\n", layer.name,
                            thickness_um, thickness_um, heat_length_um);
    }
    return text;
}

}  // namespace imtide::wire
