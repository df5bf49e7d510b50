// Verilog writer for the coupled pair
#include "format/verilog.h"

#include <vector>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::format {

namespace {

std::vector<std::string> signal_pins(const kit::Cell& cell, const std::string& direction) {
    std::vector<std::string> pins;
    for (const kit::Pin& pin : cell.pins)
        if (pin.use == "SIGNAL" && pin.direction == direction) pins.push_back(pin.name);
    return pins;
}

bool has_pin(const kit::Cell& cell, const std::string& name, const std::string& direction) {
    for (const std::string& pin : signal_pins(cell, direction))
        if (pin == name) return true;
    return false;
}

PairNet net_of(const std::string& name, const std::string& driver_pin, const std::string& receiver_pin) {
    return {name, "x" + name, driver_pin, "xrecv_" + name, receiver_pin};
}

}  // namespace

PairDesign pair_design(const std::string& module, const kit::Cell& driver, const kit::Cell& receiver) {
    const std::vector<std::string> outputs = signal_pins(driver, "OUTPUT");
    if (outputs.size() != 1)
        throw Error(fmt::format("driver {} has {} signal outputs; the pair takes cells with one", driver.name, outputs.size()));
    const std::vector<std::string> inputs = signal_pins(receiver, "INPUT");
    if (inputs.empty()) throw Error(fmt::format("receiver {} has no signal input", receiver.name));

    PairDesign design;
    design.module = module;
    design.driver = driver;
    design.receiver = receiver;
    design.aggressor = net_of("agg", outputs.front(), inputs.front());
    design.victim = net_of("vic", outputs.front(), inputs.front());
    return design;
}

std::string write_verilog(const PairDesign& design) {
    for (const PairNet* net : {&design.aggressor, &design.victim}) {
        if (!has_pin(design.driver, net->driver_pin, "OUTPUT"))
            throw Error(fmt::format("net {}: {} has no signal output {}", net->name, design.driver.name, net->driver_pin));
        if (!has_pin(design.receiver, net->receiver_pin, "INPUT"))
            throw Error(fmt::format("net {}: {} has no signal input {}", net->name, design.receiver.name, net->receiver_pin));
    }

    // Ports and instance connections
    std::vector<std::string> inputs, outputs, instances;
    auto instance = [&](const kit::Cell& cell, const std::string& name, const std::string& wired_pin, const std::string& net) {
        std::string connections;
        for (const kit::Pin& pin : cell.pins) {
            if (pin.use != "SIGNAL") continue;
            std::string signal = name + "_" + pin.name;
            if (pin.name == wired_pin) signal = net;
            else if (pin.direction == "INPUT") inputs.push_back(signal);
            else outputs.push_back(signal);
            connections += fmt::format("{}.{}({})", connections.empty() ? "" : ", ", pin.name, signal);
        }
        instances.push_back(fmt::format("  {} {} ({});", cell.name, name, connections));
    };
    for (const PairNet* net : {&design.aggressor, &design.victim}) {
        instance(design.driver, net->driver, net->driver_pin, net->name);
        instance(design.receiver, net->receiver, net->receiver_pin, net->name);
    }

    std::string out = "// Coupled pair written by imtide\n";
    std::string ports;
    for (const std::string& port : inputs) ports += (ports.empty() ? "" : ", ") + port;
    for (const std::string& port : outputs) ports += (ports.empty() ? "" : ", ") + port;
    out += fmt::format("module {} ({});\n", design.module, ports);
    for (const std::string& port : inputs) out += fmt::format("  input {};\n", port);
    for (const std::string& port : outputs) out += fmt::format("  output {};\n", port);
    out += fmt::format("  wire {};\n  wire {};\n\n", design.aggressor.name, design.victim.name);
    for (const std::string& line : instances) out += line + "\n";
    out += "endmodule\n";
    return out;
}

}  // namespace imtide::format
