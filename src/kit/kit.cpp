// ASAP7 kit inputs
#include "kit/kit.h"

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <mutex>
#include <optional>
#include <regex>
#include <set>

#include <fmt/format.h>
#include <unistd.h>

#include "common/error.h"
#include "kit/readers.h"

namespace fs = std::filesystem;

namespace imtide::kit {

// Each kit file is read once per Kit and shared by its copies. Entries are
// never changed after they are added, so references stay valid without the
// lock.
struct Kit::Cache {
    std::mutex mutex;
    std::map<std::string, std::map<std::string, detail::SubcktEntry>> netlists;
    std::map<std::string, std::map<std::string, detail::Macro>> lefs;
    std::optional<std::vector<LayerGeometry>> layers;

    const std::map<std::string, detail::SubcktEntry>& netlist(const std::string& path) {
        std::lock_guard<std::mutex> lock(mutex);
        auto found = netlists.find(path);
        if (found == netlists.end()) found = netlists.emplace(path, detail::index_subckts(path)).first;
        return found->second;
    }

    const std::map<std::string, detail::Macro>& lef(const std::string& path) {
        std::lock_guard<std::mutex> lock(mutex);
        auto found = lefs.find(path);
        if (found == lefs.end()) found = lefs.emplace(path, detail::read_cell_lef(path)).first;
        return found->second;
    }

    const std::vector<LayerGeometry>& tech(const std::string& path) {
        std::lock_guard<std::mutex> lock(mutex);
        if (!layers) layers = read_tech_lef(path);
        return *layers;
    }
};

std::string environment(const std::string& variable) {
    const char* value = std::getenv(variable.c_str());
    if (value && *value) return value;
    const std::string holds = variable == "FLOW_HOME" ? "the OpenROAD flow folder that holds platforms/asap7"
                              : variable == "PDK_ROOT" ? "the folder that holds asap7/models"
                                                       : "its folder";
    throw Error(fmt::format("environment variable {0} is not set: export {0} as {1} before you run imtide, "
                            "or run it through make, which sets FLOW_HOME=/opt/orfs/flow and PDK_ROOT=/opt/pdk "
                            "when they are unset",
                            variable, holds));
}

namespace {

void require_file(const std::string& path, const std::string& what) {
    if (!fs::is_regular_file(path)) throw Error(fmt::format("{} {} does not exist", what, path));
}

// Path for a file comment, with the PDK root written as $PDK_ROOT so that
// the converted netlist reads the same on every machine
std::string portable(const std::string& path, const std::string& pdk_root) {
    std::string prefix = pdk_root + "/";
    return path.compare(0, prefix.size(), prefix) == 0 ? "$PDK_ROOT/" + path.substr(prefix.size()) : path;
}

// Lines of a subcircuit from the given one on, as ngspice runs them
void write_converted(std::ofstream& out, const std::vector<std::string>& lines, size_t first) {
    bool in_device = false;
    for (size_t i = first; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        out << detail::convert_line(line, in_device) << "\n";
        bool comment = line.empty() || line[0] == '*';
        if (!comment && line[0] != '+') in_device = line[0] == 'M' || line[0] == 'm';
    }
}

// Writes a file under a temporary name in its folder, then renames it, so
// that a reader never sees half a file
void write_by_rename(const std::string& path, const std::function<void(std::ofstream&)>& write) {
    std::error_code error;
    fs::create_directories(fs::path(path).parent_path(), error);
    if (error) throw Error(fmt::format("cannot create folder {}: {}", fs::path(path).parent_path().string(), error.message()));
    static std::atomic<unsigned> serial{0};
    const std::string temporary = fmt::format("{}.{}.{}.tmp", path, getpid(), serial++);
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out) throw Error(fmt::format("cannot write {}", temporary));
        write(out);
        out.close();
        if (!out) {
            fs::remove(temporary, error);
            throw Error(fmt::format("write failed on {}", temporary));
        }
    }
    fs::rename(temporary, path, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw Error(fmt::format("cannot rename {} to {}: {}", temporary, path, error.message()));
    }
}

}  // namespace

Kit Kit::open(const std::string& name) {
    if (name != "asap7") throw Error(fmt::format("unknown kit '{}' (this build knows asap7)", name));

    Kit kit;
    kit.name_ = name;
    kit.flow_home_ = environment("FLOW_HOME");
    kit.pdk_root_ = environment("PDK_ROOT");

    // Check that both trees hold the kit
    std::string platform = kit.flow_home_ + "/platforms/asap7";
    if (!fs::is_directory(platform)) throw Error(fmt::format("FLOW_HOME has no ASAP7 platform: {} is missing", platform));
    std::string pdk = kit.pdk_root_ + "/asap7";
    if (!fs::is_directory(pdk)) throw Error(fmt::format("PDK_ROOT has no ASAP7 kit: {} is missing", pdk));

    kit.cache_ = std::make_shared<Cache>();
    return kit;
}

Kit::Cache& Kit::cache() const {
    if (!cache_) throw Error("kit is used before Kit::open");
    return *cache_;
}

std::string Kit::tech_lef() const {
    return flow_home_ + "/platforms/asap7/lef/asap7_tech_1x_201209.lef";
}

std::string Kit::platform_rc_file() const {
    std::string path = flow_home_ + "/platforms/asap7/setRC.tcl";
    require_file(path, "platform RC file");
    return path;
}

std::vector<LayerGeometry> Kit::layers() const {
    return cache().tech(tech_lef());
}

LayerGeometry Kit::layer(const std::string& name) const {
    for (const LayerGeometry& layer : layers())
        if (layer.name == name) return layer;
    throw Error(fmt::format("layer {} is not one of M1 to M9 of {}", name, tech_lef()));
}

std::vector<std::string> Kit::corner_names() const {
    return {"tt", "ss", "ff"};
}

Corner Kit::corner(const std::string& name) const {
    static const std::map<std::string, std::string> tags = {{"tt", "TT"}, {"ss", "SS"}, {"ff", "FF"}};
    auto tag = tags.find(name);
    if (tag == tags.end()) throw Error(fmt::format("unknown corner '{}' (corners are tt, ss, ff)", name));

    Corner corner;
    corner.name = name;
    corner.model_file = pdk_root_ + "/asap7/models/ngspice/7nm_" + tag->second + ".pm";
    require_file(corner.model_file, "model file");

    // Find the shipped INVBUF RVT library of the corner
    std::string folder = flow_home_ + "/platforms/asap7/lib/NLDM";
    std::string prefix = "asap7sc7p5t_INVBUF_RVT_" + tag->second + "_nldm_";
    std::string suffix = ".lib.gz";
    std::set<std::string> matches;
    std::error_code error;
    for (fs::directory_iterator entry(folder, error), end; !error && entry != end; entry.increment(error)) {
        std::string file = entry->path().filename().string();
        if (file.size() > prefix.size() + suffix.size() && file.compare(0, prefix.size(), prefix) == 0 &&
            file.compare(file.size() - suffix.size(), suffix.size(), suffix) == 0)
            matches.insert(entry->path().string());
    }
    if (error) throw Error(fmt::format("cannot list Liberty folder {}: {}", folder, error.message()));
    if (matches.empty())
        throw Error(fmt::format("corner {} has no Liberty file {}/{}*{}", name, folder, prefix, suffix));

    corner.header = read_liberty_header(*matches.begin());
    return corner;
}

Cell Kit::cell(const std::string& name) const {
    static const std::regex form("([A-Za-z0-9]+)_ASAP7_75t_(R|L|SL)");
    std::smatch parts;
    if (!std::regex_match(name, parts, form))
        throw Error(fmt::format("malformed cell name '{}' (expected <kind>_ASAP7_75t_<R|L|SL>)", name));

    Cell cell;
    cell.name = name;
    cell.flavour = parts[2];
    cell.kit_netlist = pdk_root_ + "/asap7/netlist/asap7sc7p5t_28_" + cell.flavour + ".sp";
    cell.lef = flow_home_ + "/platforms/asap7/lef/asap7sc7p5t_28_" + cell.flavour + "_1x_220121a.lef";

    // Confirm the cell in the netlist and the LEF
    const auto& subckts = cache().netlist(cell.kit_netlist);
    auto subckt = subckts.find(name);
    if (subckt == subckts.end()) throw Error(fmt::format("cell {} is not in {}", name, cell.kit_netlist));
    const auto& macros = cache().lef(cell.lef);
    auto macro = macros.find(name);
    if (macro == macros.end()) throw Error(fmt::format("cell {} is not in {}", name, cell.lef));

    cell.ports = detail::read_subckt(cell.kit_netlist, name, subckt->second).ports;
    cell.pins = macro->second.pins;
    cell.width = macro->second.width;
    cell.height = macro->second.height;

    // Match ports against pins
    for (const std::string& port : cell.ports)
        if (std::none_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& pin) { return pin.name == port; }))
            throw Error(fmt::format("cell {}: port {} of {} has no PIN in {}", name, port, cell.kit_netlist, cell.lef));
    for (const Pin& pin : cell.pins)
        if (std::find(cell.ports.begin(), cell.ports.end(), pin.name) == cell.ports.end())
            throw Error(fmt::format("cell {}: PIN {} of {} is not a port in {}", name, pin.name, cell.lef, cell.kit_netlist));
    return cell;
}

std::string Kit::convert_netlist(const Cell& cell, const std::string& folder) const {
    const auto& subckts = cache().netlist(cell.kit_netlist);
    auto top = subckts.find(cell.name);
    if (top == subckts.end()) throw Error(fmt::format("cell {} is not in {}", cell.name, cell.kit_netlist));

    // Gather the cell and every subcircuit below it
    std::map<std::string, detail::SubcktText> texts;
    std::vector<std::string> pending = {cell.name};
    while (!pending.empty()) {
        std::string name = pending.back();
        pending.pop_back();
        if (texts.count(name)) continue;
        detail::SubcktText text = detail::read_subckt(cell.kit_netlist, name, subckts.at(name));

        for (std::size_t i = 1; i < text.lines.size(); ++i) {
            const std::string& line = text.lines[i];
            if (line.empty() || (line[0] != 'X' && line[0] != 'x')) continue;
            std::string card = line;
            for (std::size_t k = i + 1; k < text.lines.size() && !text.lines[k].empty() && text.lines[k][0] == '+'; ++k)
                card += " " + text.lines[k].substr(1);
            std::string callee = detail::called_subckt(card);
            if (callee.empty())
                throw Error(fmt::format("{}: subcircuit {} has an X line that calls nothing: {}", cell.kit_netlist, name, line));
            if (!subckts.count(callee))
                throw Error(fmt::format("{}: subcircuit {} calls {}, which the file does not define", cell.kit_netlist,
                                        name, callee));
            pending.push_back(callee);
        }
        texts.emplace(name, std::move(text));
    }

    // Keep the order of the kit file
    std::vector<std::string> order;
    for (const auto& entry : texts) order.push_back(entry.first);
    std::sort(order.begin(), order.end(),
              [&](const std::string& a, const std::string& b) { return subckts.at(a).offset < subckts.at(b).offset; });

    // Write each subcircuit as ngspice runs it
    const std::string path = (fs::path(folder) / (cell.name + ".sp")).string();
    write_by_rename(path, [&](std::ofstream& out) {
        out << "* " << cell.name << " from " << portable(cell.kit_netlist, pdk_root_)
            << ", device names prefixed with N and W dropped for ngspice\n";
        for (const std::string& name : order) {
            out << "\n";
            write_converted(out, texts.at(name).lines, 0);
        }
    });
    return path;
}

std::string Kit::expose_node(const Cell& cell, const std::string& node, const std::string& folder) const {
    const auto& subckts = cache().netlist(cell.kit_netlist);
    auto top = subckts.find(cell.name);
    if (top == subckts.end()) throw Error(fmt::format("cell {} is not in {}", cell.name, cell.kit_netlist));
    const detail::SubcktText text = detail::read_subckt(cell.kit_netlist, cell.name, top->second);

    // Refuse a port or a node that no card of the cell names
    const std::string wanted = detail::lower(node);
    if (wanted.empty() || wanted.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
        throw Error(fmt::format("cell {}: '{}' is not a node name", cell.name, node));
    for (const std::string& port : text.ports)
        if (detail::lower(port) == wanted) throw Error(fmt::format("cell {}: {} is a port, not an internal node", cell.name, node));
    bool named = false;
    size_t body = 1;
    while (body < text.lines.size() && !text.lines[body].empty() && text.lines[body][0] == '+') ++body;
    for (size_t i = body; i < text.lines.size() && !named; ++i) {
        const std::string& line = text.lines[i];
        if (line.empty() || line[0] == '*' || line[0] == '.') continue;
        std::vector<std::string> words = detail::connection_words(line[0] == '+' ? line.substr(1) : line);
        for (size_t k = line[0] == '+' ? 0 : 1; k < words.size(); ++k)
            if (detail::lower(words[k]) == wanted) named = true;
    }
    if (!named) throw Error(fmt::format("cell {} has no internal node {} in {}", cell.name, node, cell.kit_netlist));

    // Write the copy with one more port
    const std::string name = cell.name + "__" + wanted;
    const std::string path = (fs::path(folder) / (name + ".sp")).string();
    write_by_rename(path, [&](std::ofstream& out) {
        out << "* " << cell.name << " from " << portable(cell.kit_netlist, pdk_root_) << " with node " << wanted
            << " brought out as a port\n\n";
        out << ".subckt " << name;
        for (const std::string& port : text.ports) out << " " << port;
        out << " " << wanted << "\n";
        write_converted(out, text.lines, body);
    });
    return path;
}

}  // namespace imtide::kit
