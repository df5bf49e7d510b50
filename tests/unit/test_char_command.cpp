// Characterise command tests
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <optional>
#include <regex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include "char/library.h"
#include "cli/characterise.h"
#include "common/error.h"
#include "format/liberty.h"
#include "kit/kit.h"
#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "spice/spice.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace imtide;
using namespace imtide::characterization;

namespace {

const fs::path kRoot = IMTIDE_ROOT;
const fs::path kFakes = kRoot / "tests" / "cases" / "fake_ngspice";
const fs::path kSmallHeader = kRoot / "tests" / "cases" / "kit" / "small_header.lib";
const std::string kInverter = "INVx1_ASAP7_75t_R";
const std::string kGrid = "tests/cases/liberty/inverter_grid.toml";
const std::string kGoodLiberty = "library (an_earlier_run) {\n}\n";

const imtide::testing::ScratchArea kScratch("imtide_test_char_command", "characterise command test runs");

fs::path scratch(const std::string& name) { return kScratch.fresh(name); }

std::string read_text(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    std::stringstream buffer;
    buffer << file.rdbuf();
    return buffer.str();
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream file(path, std::ios::binary);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// One environment variable set for the life of the guard
class EnvironmentGuard {
public:
    EnvironmentGuard(const std::string& name, const std::string& value) : name_(name) {
        if (const char* old = std::getenv(name.c_str())) old_ = old;
        ::setenv(name.c_str(), value.c_str(), 1);
    }
    ~EnvironmentGuard() {
        if (old_) ::setenv(name_.c_str(), old_->c_str(), 1);
        else ::unsetenv(name_.c_str());
    }
    EnvironmentGuard(const EnvironmentGuard&) = delete;
    EnvironmentGuard& operator=(const EnvironmentGuard&) = delete;

private:
    std::string name_;
    std::optional<std::string> old_;
};

// A fake ngspice first on PATH: a folder of its own that holds it as ngspice
class FakeNgspice {
public:
    FakeNgspice(const std::string& script, const fs::path& folder) : path_(prepend(script, folder)) {}

private:
    static EnvironmentGuard prepend(const std::string& script, const fs::path& folder) {
        const fs::path source = kFakes / script;
        if (!fs::is_regular_file(source)) throw std::runtime_error("no fake ngspice " + source.string());
        fs::create_directories(folder);
        fs::remove(folder / "ngspice");
        fs::create_symlink(source, folder / "ngspice");
        const char* path = std::getenv("PATH");
        std::cout << fmt::format("  fake ngspice {} first on PATH from {}\n", script, folder.string());
        return EnvironmentGuard("PATH", folder.string() + ":" + (path ? path : ""));
    }
    EnvironmentGuard path_;
};

// A scratch project: build folder, library folder and the options of one run
struct ScratchRun {
    fs::path folder;
    deck::Setting setting;
    CharacteriseOptions options;

    fs::path library(const std::string& corner = "tt") const {
        return fs::path(options.library_folder) / corner / ("imtide_asap7_" + corner + ".lib");
    }
    fs::path run_folder(const std::string& run) const { return fs::path(setting.build) / "reports" / run; }
};

ScratchRun scratch_run(const std::string& name, const std::vector<std::string>& cells = {kInverter}) {
    const fs::path folder = scratch(name);
    ScratchRun made{folder,
                    deck::Setting{kit::Kit::open("asap7"), kRoot.string(), (folder / "build").string(),
                                   (kRoot / "templates").string()},
                    {}};
    made.options.corner = "tt";
    made.options.cells = cells;
    made.options.grid = kGrid;
    made.options.run = "command-test";
    made.options.library_folder = (folder / "lib").string();
    made.options.jobs = 2;
    made.options.use_cache = false;
    return made;
}

// A Liberty and a run folder of an earlier run, which a refused run must leave alone
void earlier_run(const ScratchRun& scratch, const std::string& run, const std::string& corner = "tt") {
    write_text(scratch.library(corner), kGoodLiberty);
    write_text(scratch.run_folder(run) / "characterisation.md", "# Characterisation of an earlier run\n");
}

void expect_earlier_run_kept(const ScratchRun& scratch, const std::string& run, const std::string& corner = "tt") {
    EXPECT_EQ(read_text(scratch.library(corner)), kGoodLiberty) << scratch.library(corner) << " was changed";
    EXPECT_TRUE(fs::exists(scratch.run_folder(run) / "characterisation.md")) << scratch.run_folder(run) << " was emptied";
    EXPECT_FALSE(fs::exists(fs::path(scratch.setting.build) / "runs")) << "ngspice was started";
}

// Stderr of an action, printed as it is taken
std::string stderr_of(const std::function<void()>& action) {
    ::testing::internal::CaptureStderr();
    try {
        action();
    } catch (...) {
        std::cout << ::testing::internal::GetCapturedStderr();
        throw;
    }
    const std::string text = ::testing::internal::GetCapturedStderr();
    std::cout << text;
    return text;
}

// The kit's platform with a made-up Liberty header of the tt corner, from the
// small header with one line replaced
fs::path platform_with_header(const fs::path& folder, const std::string& line, const std::string& replacement) {
    const char* flow = std::getenv("FLOW_HOME");
    if (!flow) throw std::runtime_error("FLOW_HOME is not set");
    const fs::path platform = folder / "flow" / "platforms" / "asap7";
    fs::create_directories(platform / "lib" / "NLDM");
    fs::create_directory_symlink(fs::path(flow) / "platforms" / "asap7" / "lef", platform / "lef");
    std::string text = read_text(kSmallHeader);
    const size_t at = text.find(line);
    if (at == std::string::npos) throw std::runtime_error("small header holds no line " + line);
    text.replace(at, line.size(), replacement);
    // gzopen reads a plain file as it is
    write_text(platform / "lib" / "NLDM" / "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz", text);
    return folder / "flow";
}

// Exclusive hold of a lock file, as a run of the command takes it
class HeldLock {
public:
    HeldLock(const fs::path& path, const std::string& holder) {
        fs::create_directories(path.parent_path());
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0 || ::flock(descriptor_, LOCK_EX | LOCK_NB) != 0)
            throw std::runtime_error(fmt::format("cannot hold {}: {}", path.string(), std::strerror(errno)));
        const std::string text = holder + "\n";
        if (::ftruncate(descriptor_, 0) != 0 || ::write(descriptor_, text.data(), text.size()) != static_cast<ssize_t>(text.size()))
            throw std::runtime_error("cannot write " + path.string());
        std::cout << fmt::format("  holding {} as '{}'\n", path.string(), holder);
    }
    ~HeldLock() { ::close(descriptor_); }

private:
    int descriptor_ = -1;
};

}  // namespace

// Failed runs

TEST(CharacteriseCommand, FailedRunRemovesTheLibertyOfItsNameOnly) {
    std::cout << "characterising INVx1 with an ngspice that fails every deck, over an earlier Liberty and a saved x.lib\n";
    ScratchRun run = scratch_run("failed_run");
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    write_text(run.library(), kGoodLiberty);
    const fs::path saved = run.library().parent_path() / "x.lib";
    write_text(saved, "library (saved) {\n}\n");

    int status = -1;
    const std::string errors = stderr_of([&] { status = characterise_command(run.setting, run.options); });
    EXPECT_EQ(status, 1);
    EXPECT_FALSE(fs::exists(run.library())) << "a Liberty stands for the failed run";
    EXPECT_TRUE(holds(errors, "removed " + run.library().string())) << "the removed file is not named";
    EXPECT_EQ(read_text(saved), "library (saved) {\n}\n") << "x.lib was touched";

    // The run folder records the failure
    const fs::path folder = run.run_folder("command-test");
    for (const std::string name : {"characterisation_tt.json", "arcs_tt.csv", "characterisation.md", "figures_tt.txt"})
        EXPECT_TRUE(fs::exists(folder / name)) << name << " is missing";
    const std::string summary = read_text(folder / "characterisation.md");
    EXPECT_TRUE(holds(summary, "Liberty: none written")) << summary;
    EXPECT_TRUE(holds(summary, run.library().string() + " of an earlier run was removed")) << summary;
    for (const auto& entry : fs::directory_iterator(run.library().parent_path()))
        EXPECT_TRUE(entry.path() == saved || entry.path().filename().string().front() == '.')
            << "stray file " << entry.path();
}

// Arguments and inputs checked before anything is removed

TEST(CharacteriseCommand, UnknownCellStopsBeforeTheRunFolderIsEmptied) {
    std::cout << "characterising nokit_ASAP7_75t_R into run base-tt\n";
    ScratchRun run = scratch_run("unknown_cell", {"nokit_ASAP7_75t_R"});
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    run.options.run = "base-tt";
    earlier_run(run, "base-tt");
    EXPECT_ERROR_NAMING(characterise_command(run.setting, run.options), "nokit_ASAP7_75t_R");
    expect_earlier_run_kept(run, "base-tt");
}

TEST(CharacteriseCommand, CellNamedTwiceIsRefused) {
    std::cout << "characterising INVx1 named twice\n";
    ScratchRun run = scratch_run("cell_twice", {kInverter, "NAND2x1_ASAP7_75t_R", kInverter});
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    earlier_run(run, "command-test");
    EXPECT_ERROR_NAMING(characterise_command(run.setting, run.options), kInverter, "twice");
    expect_earlier_run_kept(run, "command-test");
}

TEST(CharacteriseCommand, UnknownTimeUnitStopsBeforeAnythingIsRemoved) {
    std::cout << "characterising INVx1 with a header whose time unit is 1qs\n";
    const fs::path folder = scratch("time_unit");
    const fs::path flow = platform_with_header(folder, "time_unit : \"1ps\";", "time_unit : \"1qs\";");
    EnvironmentGuard home("FLOW_HOME", flow.string());
    ScratchRun run = scratch_run("time_unit_run");
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    earlier_run(run, "command-test");
    EXPECT_ERROR_NAMING(characterise_command(run.setting, run.options), "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz",
                        "time_unit", "1qs");
    expect_earlier_run_kept(run, "command-test");
}

TEST(CharacteriseCommand, ZeroSlewDerateStopsWithTheHeaderNamed) {
    std::cout << "characterising INVx1 with a header whose slew_derate_from_library is 0\n";
    const fs::path folder = scratch("slew_derate");
    const fs::path flow = platform_with_header(folder, "slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;");
    EnvironmentGuard home("FLOW_HOME", flow.string());
    ScratchRun run = scratch_run("slew_derate_run");
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    earlier_run(run, "command-test");
    EXPECT_ERROR_NAMING(characterise_command(run.setting, run.options), "asap7sc7p5t_INVBUF_RVT_TT_nldm_211120.lib.gz:22",
                        "slew_derate_from_library");
    expect_earlier_run_kept(run, "command-test");
}

// Two runs at once

TEST(CharacteriseCommand, SecondRunIntoOneLibraryStopsWithTheHolderNamed) {
    std::cout << "characterising INVx1 in a child that holds its deck, and NAND2x1 into the same library folder meanwhile\n";
    ScratchRun first = scratch_run("first_run");
    ScratchRun second = scratch_run("second_run", {"NAND2x1_ASAP7_75t_R"});
    second.options.library_folder = first.options.library_folder;
    second.options.run = "second";
    write_text(first.library(), kGoodLiberty);
    FakeNgspice fake("waits_for_release", first.folder / "bin");
    const fs::path release = first.folder / "release";
    const fs::path lock = first.library().parent_path() / ".imtide_asap7_tt.lib.lock";

    // Start the first run in a child
    std::cout.flush();
    const pid_t child = ::fork();
    ASSERT_GE(child, 0) << std::strerror(errno);
    if (child == 0) {
        ::setenv("IMTIDE_FAKE_RELEASE", release.c_str(), 1);
        int status = 4;
        try {
            status = characterise_command(first.setting, first.options);
        } catch (const std::exception& error) {
            std::cerr << "child: " << error.what() << "\n";
        }
        std::fflush(nullptr);
        ::_exit(status);
    }

    // Wait for the child to name itself in the lock
    const std::string holder = fmt::format("pid {},", child);
    int polls = 0;
    for (; polls < 600 && !holds(read_text(lock), holder); ++polls) std::this_thread::sleep_for(std::chrono::milliseconds(10));
    std::cout << fmt::format("  after {} polls the lock holds '{}'\n", polls, read_text(lock).substr(0, read_text(lock).find('\n')));
    EXPECT_TRUE(holds(read_text(lock), holder)) << "the lock " << lock << " does not name the child";

    // Run the second, release the first and collect it
    std::optional<std::string> message;
    int status = -1;
    message = imtide::testing::error_of([&] { status = characterise_command(second.setting, second.options); });
    write_text(release, "");
    int child_status = 0;
    ASSERT_EQ(::waitpid(child, &child_status, 0), child);
    std::cout << fmt::format("  child ended with status {}\n", WIFEXITED(child_status) ? WEXITSTATUS(child_status) : -1);

    ASSERT_TRUE(message.has_value()) << "the second run went on and returned " << status;
    std::cout << "  error: " << *message << "\n";
    EXPECT_TRUE(holds(*message, holder)) << *message;
    EXPECT_TRUE(holds(*message, "started ")) << *message;
    EXPECT_TRUE(holds(*message, "command: ")) << *message;
    EXPECT_TRUE(holds(*message, lock.string())) << *message;
    EXPECT_FALSE(fs::exists(second.run_folder("second"))) << "the second run made its run folder";
    EXPECT_TRUE(WIFEXITED(child_status) && WEXITSTATUS(child_status) == 1) << "the first run did not end as a failed run";
    EXPECT_TRUE(read_text(lock).empty()) << "the first run left its name in " << lock;
}

TEST(CharacteriseCommand, SecondRunIntoOneRunFolderStopsWithTheHolderNamed) {
    std::cout << "characterising INVx1 at ss into run shared while a tt run holds it\n";
    ScratchRun run = scratch_run("shared_run");
    FakeNgspice fake("fails_every_deck", run.folder / "bin");
    run.options.corner = "ss";
    run.options.run = "shared";
    earlier_run(run, "shared", "ss");
    const std::string holder = fmt::format("pid {}, started now, command: imtide characterise --corner tt --run shared", getpid());
    HeldLock held(fs::path(run.setting.build) / "reports" / ".shared.lock", holder);
    EXPECT_ERROR_NAMING(characterise_command(run.setting, run.options), holder, "run folder", "shared");
    expect_earlier_run_kept(run, "shared", "ss");
}

// Command line

TEST(CharacteriseCommand, OptionAfterCellsIsNeverTakenForACell) {
    std::cout << "running the imtide binary with an option or nothing after --cells\n";
    const fs::path binary = fs::read_symlink("/proc/self/exe").parent_path() / "imtide";
    ASSERT_TRUE(fs::is_regular_file(binary)) << binary << " is missing";
    const fs::path root = scratch("command_line");
    fs::create_directory_symlink(kRoot / "templates", root / "templates");
    fs::create_directory_symlink(kRoot / "tests", root / "tests");
    FakeNgspice fake("fails_every_deck", root / "bin");

    struct Line {
        std::string arguments, option;   // option: the word taken for a cell, if any
    };
    for (const Line& line : {Line{"--cells --run x", "--run"}, Line{"--cells -j 2", "-j"}, Line{"--run x --cells", ""}}) {
        const std::string command =
            fmt::format("cd '{}' && '{}' characterise --corner tt {} 2>&1", root.string(), binary.string(), line.arguments);
        std::cout << "  running imtide characterise --corner tt " << line.arguments << "\n";
        FILE* pipe = ::popen(command.c_str(), "r");
        ASSERT_NE(pipe, nullptr);
        std::string output;
        char buffer[4096];
        for (size_t count; (count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0;) output.append(buffer, count);
        const int status = ::pclose(pipe);
        std::cout << output;
        EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) != 0) << "imtide accepted " << line.arguments;
        EXPECT_TRUE(holds(output, "--cells")) << output;
        EXPECT_FALSE(fs::exists(root / "build" / "reports")) << "imtide made a run folder for " << line.arguments;
        if (!line.option.empty()) {
            EXPECT_TRUE(holds(output, line.option + " is an option, not a cell name")) << output;
        }
        fs::remove_all(root / "build");
    }
}

// Liberty header values

TEST(LibertyHeaderValues, EachLimitHoldsAndIsRefusedJustPast) {
    struct Case {
        std::string line, replacement;
        bool good;
        std::string key;
    };
    const std::vector<Case> cases = {
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 1;", true, ""},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 1e-6;", true, ""},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;", false, "slew_derate_from_library"},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : -0.5;", false, "slew_derate_from_library"},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.000001;", false, "slew_derate_from_library"},
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100;", true, ""},
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100.001;", false, "input_threshold_pct_rise"},
        {"output_threshold_pct_fall : 40;", "output_threshold_pct_fall : 0;", true, ""},
        {"output_threshold_pct_fall : 40;", "output_threshold_pct_fall : -0.001;", false, "output_threshold_pct_fall"},
        {"slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 79.999;", true, ""},
        {"slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 80;", false, "slew_lower_threshold_pct_rise"},
        {"slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 9;", false, "slew_lower_threshold_pct_fall"},
        {"slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 100.5;", false, "slew_upper_threshold_pct_fall"},
        {"nom_voltage : 0.7;", "nom_voltage : 0;", false, "nom_voltage"},
        {"nom_voltage : 0.7;", "nom_voltage : -0.7;", false, "nom_voltage"},
    };
    const fs::path folder = scratch("header_values");
    int number = 0;
    for (const Case& one : cases) {
        std::string text = read_text(kSmallHeader);
        const size_t at = text.find(one.line);
        ASSERT_NE(at, std::string::npos) << one.line;
        text.replace(at, one.line.size(), one.replacement);
        // Keep the rail equal to the nominal voltage, which the reader checks on its own
        if (one.line.rfind("nom_voltage", 0) == 0) {
            const std::string rail = "voltage_map (VDD, 0.7);";
            text.replace(text.find(rail), rail.size(), "voltage_map (VDD, " + one.replacement.substr(14, one.replacement.size() - 15) + ");");
        }
        const fs::path path = folder / fmt::format("header_{}.lib", number++);
        write_text(path, text);
        std::cout << fmt::format("  {}: {}\n", one.replacement, one.good ? "read" : "refused");
        if (one.good) {
            EXPECT_NO_THROW(kit::read_liberty_header(path.string())) << one.replacement;
        } else {
            const std::string value = one.replacement.substr(one.replacement.find(": ") + 2);
            EXPECT_ERROR_NAMING(kit::read_liberty_header(path.string()), path.string() + ":", one.key,
                                value.substr(0, value.size() - 1));
        }
    }
}

// Cache entries

TEST(CacheDigest, EntryEditedByHandIsDiscarded) {
    std::cout << "storing a leakage result, multiplying its supply current by 1000 in the file and reading it back\n";
    const fs::path cache = scratch("cache_digest") / "cache";
    spice::Deck deck;
    deck.name = "leakage_digest";
    spice::Point point;
    point.tag = "leakage";
    point.analysis = "op";
    point.expected = {"isupply"};
    deck.points.push_back(point);
    spice::Result stored;
    stored.tag = "leakage";
    stored.ok = true;
    stored.measures["isupply"] = 4.25e-11;
    spice::write_cache(cache.string(), "digestkey", deck, {stored});

    // Read the entry as written
    const auto kept = spice::read_cache(cache.string(), "digestkey", deck);
    ASSERT_TRUE(kept.has_value());
    EXPECT_DOUBLE_EQ(kept->at(0).measures.at("isupply"), 4.25e-11);

    // Edit its value
    const fs::path entry = cache / "digestkey.json";
    nlohmann::json json = nlohmann::json::parse(read_text(entry));
    json["points"][0]["measures"]["isupply"] = 4.25e-8;
    write_text(entry, json.dump(1));
    std::optional<std::vector<spice::Result>> edited;
    const std::string errors = stderr_of([&] { edited = spice::read_cache(cache.string(), "digestkey", deck); });
    EXPECT_FALSE(edited.has_value()) << "the edited value " << edited->at(0).measures.at("isupply") << " was taken";
    EXPECT_TRUE(holds(errors, "no longer matches its digest")) << errors;
    EXPECT_FALSE(fs::exists(entry)) << "the edited entry was kept";
}

TEST(CacheDigest, EntryWithoutDigestIsDiscarded) {
    std::cout << "reading a cache entry written before digests were kept\n";
    const fs::path cache = scratch("cache_no_digest") / "cache";
    spice::Deck deck;
    deck.name = "leakage_old";
    spice::Point point;
    point.tag = "leakage";
    point.analysis = "op";
    point.expected = {"isupply"};
    deck.points.push_back(point);
    write_text(cache / "oldkey.json",
               R"({"deck": "leakage_old", "points": [{"tag": "leakage", "last_time": 0, "measures": {"isupply": 4.25e-11}}]})");
    std::optional<std::vector<spice::Result>> old;
    const std::string errors = stderr_of([&] { old = spice::read_cache(cache.string(), "oldkey", deck); });
    EXPECT_FALSE(old.has_value()) << "an entry without a digest was taken";
    EXPECT_TRUE(holds(errors, "no digest")) << errors;
    EXPECT_FALSE(fs::exists(cache / "oldkey.json"));
}

// Liberty writer

namespace {

Table table_of(double base) {
    Table table;
    table.index_1 = {10e-12, 40e-12};
    table.index_2 = {1e-15, 4e-15};
    table.values = {{base, 2 * base}, {3 * base, 4 * base}};
    return table;
}

// One inverter and one NAND gate with a side state, in SI units
CornerData writer_corner() {
    CornerData data;
    data.run = "writer";
    data.corner = "tt";
    data.header = kit::read_liberty_header(kSmallHeader.string());
    data.slews = {10e-12, 40e-12};
    data.loads = {1e-15, 4e-15};
    for (const std::string name : {"INVx1_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"}) {
        const bool nand = name[0] == 'N';
        CellData cell;
        cell.name = name;
        cell.kind = name.substr(0, name.find('_'));
        cell.flavour = "R";
        cell.output = "Y";
        cell.inputs = nand ? std::vector<std::string>{"A", "B"} : std::vector<std::string>{"A"};
        cell.function = nand ? "!(A & B)" : "!A";
        cell.area = nand ? 0.087 : 0.044;
        for (const std::string& pin : cell.inputs) cell.capacitance[pin] = {0.6e-15, 0.62e-15};
        Arc arc;
        arc.input = "A";
        arc.inverting = true;
        if (nand) arc.side = {{"B", true}};
        arc.rise.delay = table_of(10e-12);
        arc.rise.slew = table_of(8e-12);
        arc.rise.energy = table_of(0.3e-15);
        arc.fall.delay = table_of(9e-12);
        arc.fall.slew = table_of(7e-12);
        arc.fall.energy = table_of(0.1e-15);
        cell.arcs.push_back(arc);
        if (nand) {
            arc.input = "B";
            arc.side = {{"A", true}};
            cell.arcs.push_back(arc);
        }
        for (const Arc& one : cell.arcs) {
            DcTable dc;
            dc.input = one.input;
            dc.side = one.side;
            dc.inverting = true;
            dc.input_voltage = {0, 0.7};
            dc.output_voltage = {0, 0.7};
            dc.current = {{-6e-5, 0}, {0, 7e-5}};
            dc.miller_rise = 0.11e-15;
            dc.miller_fall = 0.13e-15;
            cell.dc.push_back(dc);
        }
        if (nand)
            cell.leakage = {{{{"A", false}, {"B", false}}, 1e-11}, {{{"A", true}, {"B", false}}, 2e-11},
                            {{{"A", false}, {"B", true}}, 3e-11}, {{{"A", true}, {"B", true}}, 4e-11}};
        else
            cell.leakage = {{{{"A", false}}, 3e-11}, {{{"A", true}}, 5e-11}};
        data.cells.push_back(cell);
    }
    return data;
}

CellData& nand_of(CornerData& data) { return data.cells[1]; }

}  // namespace

TEST(LibertyWriterFinite, EveryGroupRefusesAValueThatIsNotFinite) {
    const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    EXPECT_NO_THROW(format::write_liberty(writer_corner(), "imtide_test"));

    struct Case {
        std::string what;
        std::function<void(CornerData&)> spoil;
        std::vector<std::string> named;
    };
    const std::vector<Case> cases = {
        {"nan in a delay table", [&](CornerData& data) { nand_of(data).arcs[1].rise.delay.values[1][0] = nan; },
         {"NAND2x1_ASAP7_75t_R from B when \"A\"", "cell_rise values[1][0]", "nan"}},
        {"inf in a transition index", [&](CornerData& data) { nand_of(data).arcs[0].fall.slew.index_2[1] = inf; },
         {"NAND2x1_ASAP7_75t_R from A when \"B\"", "fall_transition index_2[1]", "inf"}},
        {"-inf in an energy table", [&](CornerData& data) { nand_of(data).arcs[0].fall.energy.values[0][1] = -inf; },
         {"NAND2x1_ASAP7_75t_R from A", "fall_power values[0][1]", "-inf"}},
        {"nan in a pin capacitance", [&](CornerData& data) { nand_of(data).capacitance["B"].fall = nan; },
         {"NAND2x1_ASAP7_75t_R pin B", "fall_capacitance"}},
        {"inf in a leakage", [&](CornerData& data) { nand_of(data).leakage[2].power = inf; },
         {"NAND2x1_ASAP7_75t_R", "leakage_power when \"!A & B\""}},
        {"nan in the area", [&](CornerData& data) { data.cells[0].area = nan; }, {"INVx1_ASAP7_75t_R", "area"}},
        {"nan in a dc_current table", [&](CornerData& data) { nand_of(data).dc[1].current[0][1] = nan; },
         {"NAND2x1_ASAP7_75t_R from B when \"A\"", "dc_current values[0][1]"}},
        {"inf in a Miller capacitance", [&](CornerData& data) { data.cells[0].dc[0].miller_fall = inf; },
         {"INVx1_ASAP7_75t_R from A", "miller_cap_fall"}},
        {"nan in a load of the templates", [&](CornerData& data) { data.loads[0] = nan; }, {"library: templates index_2[0]"}},
    };
    for (const Case& one : cases) {
        std::cout << "  " << one.what << "\n";
        CornerData data = writer_corner();
        one.spoil(data);
        auto message = imtide::testing::error_of([&] { format::write_liberty(data, "imtide_test"); });
        ASSERT_TRUE(message.has_value()) << one.what << " was written";
        std::cout << "  error: " << *message << "\n";
        for (const std::string& part : one.named) EXPECT_TRUE(holds(*message, part)) << "'" << part << "' not in: " << *message;
    }

    // A cell with a miss is not written, so its values are not judged
    CornerData missed = writer_corner();
    nand_of(missed).arcs[0].rise.delay.values[0][0] = nan;
    nand_of(missed).misses = {"failed point: made up"};
    EXPECT_NO_THROW(format::write_liberty(missed, "imtide_test"));
}

// Runs on the real ngspice

namespace {

// Figure of a figures file, or nothing
std::optional<double> figure(const fs::path& path, const std::string& name) {
    std::istringstream lines(read_text(path));
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(name + " = ", 0) == 0) return std::stod(line.substr(name.size() + 3));
    return std::nullopt;
}

// cell_leakage_power of one cell in a written Liberty
std::optional<double> cell_leakage(const fs::path& liberty, const std::string& cell) {
    const std::string text = read_text(liberty);
    const size_t at = text.find("cell (" + cell + ")");
    if (at == std::string::npos) return std::nullopt;
    std::smatch match;
    const std::string rest = text.substr(at);
    if (!std::regex_search(rest, match, std::regex(R"(cell_leakage_power : (\S+);)"))) return std::nullopt;
    return std::stod(match[1].str());
}

}  // namespace

TEST(CharacteriseCommandNgspice, CacheEntryEditedByHandIsSimulatedAgain) {
    std::cout << "characterising INVx1 at tt with the cache, beside a saved x.lib, then again after editing its leakage entries\n";
    ScratchRun run = scratch_run("cache_run");
    run.options.use_cache = true;
    run.options.run = "cache-first";
    const fs::path saved = run.library().parent_path() / "x.lib";
    write_text(saved, "library (saved) {\n}\n");
    ASSERT_EQ(characterise_command(run.setting, run.options), 0);
    const std::optional<double> first = cell_leakage(run.library(), kInverter);
    ASSERT_TRUE(first.has_value()) << run.library() << " holds no leakage of " << kInverter;
    EXPECT_EQ(read_text(saved), "library (saved) {\n}\n") << "x.lib was touched";
    for (const auto& entry : fs::directory_iterator(run.library().parent_path()))
        EXPECT_TRUE(entry.path() == saved || entry.path() == run.library() || entry.path().filename().string().front() == '.')
            << "stray file " << entry.path();
    for (const auto& entry : fs::directory_iterator(run.library().parent_path()))
        EXPECT_FALSE(holds(entry.path().filename().string(), "tmp")) << "temporary file left: " << entry.path();

    // Multiply the supply current of every leakage entry by 1000
    int edited = 0;
    for (const auto& entry : fs::directory_iterator(fs::path(run.setting.build) / "cache")) {
        nlohmann::json json = nlohmann::json::parse(read_text(entry.path()));
        if (json.at("deck").get<std::string>().rfind("leakage_", 0) != 0) continue;
        auto& current = json["points"][0]["measures"]["isupply"];
        current = current.get<double>() * 1000;
        write_text(entry.path(), json.dump(1));
        ++edited;
    }
    std::cout << fmt::format("  edited {} leakage entries; first leakage {:g} pW\n", edited, *first);
    ASSERT_EQ(edited, 2);

    run.options.run = "cache-second";
    int status = -1;
    const std::string errors = stderr_of([&] { status = characterise_command(run.setting, run.options); });
    EXPECT_EQ(status, 0);
    const std::optional<double> second = cell_leakage(run.library(), kInverter);
    ASSERT_TRUE(second.has_value());
    std::cout << fmt::format("  second leakage {:g} pW\n", *second);
    EXPECT_NEAR(*second, *first, 1e-6 * *first) << "an edited cache value reached the Liberty";
    EXPECT_TRUE(holds(errors, "no longer matches its digest")) << "the discarded entries were not reported";
    EXPECT_EQ(figure(run.run_folder("cache-second") / "figures_tt.txt", "characterise_decks_simulated").value_or(-1), 2.0);
}

TEST(CharacteriseCommandNgspice, SummaryCountsPointsThatFailedEveryRetry) {
    std::cout << "characterising INVx1 at tt with an ngspice that drops two rising points on every run\n";
    ScratchRun run = scratch_run("retries_fail");
    FakeNgspice fake("drops_rising_points", run.folder / "bin");
    EXPECT_EQ(characterise_command(run.setting, run.options), 1);
    const fs::path folder = run.run_folder("command-test");
    const std::string summary = read_text(folder / "characterisation.md");
    std::cout << summary;
    EXPECT_TRUE(holds(summary, "2 failed at first")) << summary;
    EXPECT_TRUE(holds(summary, "0 of them were recovered by a retry and 2 failed every retry")) << summary;
    EXPECT_FALSE(holds(summary, "0 points failed at first")) << summary;
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_points_failed_at_first").value_or(-1), 2.0);
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_retried_points").value_or(-1), 0.0);
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_points_failed_every_retry").value_or(-1), 2.0);
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_failed_points").value_or(-1), 2.0);
    EXPECT_FALSE(fs::exists(run.library()));
}

TEST(CharacteriseCommandNgspice, SummaryCountsPointsThatARetryRecovered) {
    std::cout << "characterising INVx1 at tt with an ngspice that drops two rising points on their first run only\n";
    ScratchRun run = scratch_run("retries_recover");
    FakeNgspice fake("drops_rising_points_once", run.folder / "bin");
    EXPECT_EQ(characterise_command(run.setting, run.options), 0);
    const fs::path folder = run.run_folder("command-test");
    const std::string summary = read_text(folder / "characterisation.md");
    std::cout << summary;
    EXPECT_TRUE(holds(summary, "2 failed at first")) << summary;
    EXPECT_TRUE(holds(summary, "2 of them were recovered by a retry and 0 failed every retry")) << summary;
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_points_failed_at_first").value_or(-1), 2.0);
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_retried_points").value_or(-1), 2.0);
    EXPECT_EQ(figure(folder / "figures_tt.txt", "characterise_points_failed_every_retry").value_or(-1), 0.0);
    EXPECT_TRUE(cell_leakage(run.library(), kInverter).has_value());
}
