// Single-net noise study from a characterisation run
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "bench/study.h"
#include "common/error.h"
#include "deck/setting.h"
#include "support.h"

using namespace imtide;
using namespace imtide::bench;
namespace fs = std::filesystem;

namespace {

const fs::path kRoot = IMTIDE_ROOT;
const fs::path kFixtures = kRoot / "tests/cases/table_driver";
const fs::path kCases = kRoot / "tests/cases/study";
const imtide::testing::ScratchArea kScratch("imtide_test_study", "study test runs");

// A scratch build folder whose reports hold one characterisation run
struct ScratchStudy {
    deck::Setting setting;
    StudyOptions options;
    fs::path reports() const { return fs::path(setting.build) / "reports"; }
};

ScratchStudy scratch_study(const std::string& name) {
    const fs::path build = kScratch.fresh(name) / "build";
    ScratchStudy made{deck::Setting{kit::Kit::open("asap7"), kRoot.string(), build.string(), (kRoot / "templates").string()},
                      {}};
    made.options.characterisation = "char-fixture";
    made.options.run = "study-test";
    made.options.jobs = 2;
    return made;
}

// Copy one corner's fixture into the run under a corner's file name
void place_data(const ScratchStudy& study, const std::string& fixture_corner, const std::string& file_corner) {
    const fs::path folder = study.reports() / study.options.characterisation;
    fs::create_directories(folder);
    fs::copy_file(kFixtures / fmt::format("characterisation_{}.json", fixture_corner),
                  folder / fmt::format("characterisation_{}.json", file_corner), fs::copy_options::overwrite_existing);
    std::cout << fmt::format("  fixture {} as {}/characterisation_{}.json\n", fixture_corner, folder.string(), file_corner);
}

// An earlier report of the study's run, which a refused study must leave alone
void earlier_report(const ScratchStudy& study) {
    const fs::path folder = study.reports() / study.options.run;
    fs::create_directories(folder);
    std::ofstream(folder / "study.md") << "# Earlier study\n";
}

void expect_untouched(const ScratchStudy& study) {
    EXPECT_TRUE(fs::exists(study.reports() / study.options.run / "study.md")) << "the study's folder was emptied";
    EXPECT_FALSE(fs::exists(fs::path(study.setting.build) / "runs")) << "ngspice was started";
}

std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

// A cell that the run lacks stops the study with its role and name
TEST(StudyData, CellTheDataLackFails) {
    ScratchStudy study = scratch_study("lack");
    place_data(study, "tt", "tt");
    earlier_report(study);
    study.options.victim = "AOI22x1_ASAP7_75t_R";
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "char-fixture", "lacks victim AOI22x1_ASAP7_75t_R",
                        "INVx1_ASAP7_75t_R");
    study.options.victim.clear();
    study.options.aggressor = "MAJx2_ASAP7_75t_R";
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "lacks aggressor MAJx2_ASAP7_75t_R");
    study.options.aggressor = "INVx2_ASAP7_75t_R";
    study.options.receiver = "INVx1_ASAP7_75t_L";
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "lacks receiver INVx1_ASAP7_75t_L");
    expect_untouched(study);
}

// The victim defaults to the aggressor, so an aggressor the data lack is named as both
TEST(StudyData, VictimDefaultsToAggressor) {
    ScratchStudy study = scratch_study("default_victim");
    place_data(study, "tt", "tt");
    study.options.aggressor = "INVx2_ASAP7_75t_R";
    const characterization::CornerData data = study_data(study.setting, study.options);
    EXPECT_EQ(data.corner, "tt");
    EXPECT_EQ(data.cells.size(), 5u);
    study.options.aggressor = "AOI22x1_ASAP7_75t_R";
    EXPECT_ERROR_NAMING(study_data(study.setting, study.options), "lacks aggressor AOI22x1_ASAP7_75t_R");
}

// A run that holds another corner, or a file of another corner under the asked name, is refused
TEST(StudyData, OtherCornerFails) {
    ScratchStudy study = scratch_study("other_corner");
    place_data(study, "ss", "ss");
    earlier_report(study);
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "run char-fixture has no data of corner tt",
                        "characterisation_tt.json not found", "it holds ss");
    place_data(study, "ss", "tt");
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "characterisation_tt.json",
                        "holds the characterisation of corner ss, not tt");
    study.options.corner = "ff";
    EXPECT_ERROR_NAMING(study_data(study.setting, study.options), "char-fixture", "no data of corner ff",
                        "it holds ss, tt");
    expect_untouched(study);
}

// A missing run, a missing or garbled file and no run at all are refused
TEST(StudyData, MissingOrGarbledFileFails) {
    ScratchStudy study = scratch_study("missing");
    earlier_report(study);
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "run char-fixture has no data of corner tt",
                        "characterisation_tt.json not found", "it holds no corner");
    fs::create_directories(study.reports() / "char-fixture");
    fs::copy_file(kCases / "characterisation_garbled.json", study.reports() / "char-fixture" / "characterisation_tt.json");
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "characterisation_tt.json", "does not read");
    study.options.characterisation.clear();
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "--characterisation");
    study.options.characterisation = "study-test";
    EXPECT_ERROR_NAMING(noise_study(study.setting, study.options), "both study-test");
    expect_untouched(study);
}

// One net of two different cells on the fixture data gives both edges from both sides
TEST(StudyRun, FixtureNetSucceeds) {
    ScratchStudy study = scratch_study("net");
    place_data(study, "tt", "tt");
    study.options.aggressor = "BUFx4_ASAP7_75t_R";
    study.options.victim = "INVx1_ASAP7_75t_R";
    study.options.receiver = "INVx1_ASAP7_75t_R";
    study.options.layer = "M7";
    study.options.length = 250e-6;
    std::cout << "  study of BUFx4_ASAP7_75t_R on INVx1_ASAP7_75t_R, 250 um of M7 at tt\n";
    EXPECT_EQ(noise_study(study.setting, study.options), 0);

    // Check the report's rows
    const std::string report = read_text(study.reports() / "study-test" / "study.md");
    EXPECT_NE(report.find("char-fixture"), std::string::npos);
    EXPECT_NE(report.find("| rise |"), std::string::npos);
    EXPECT_NE(report.find("| fall |"), std::string::npos);
    EXPECT_EQ(report.find("failed"), std::string::npos) << report;
    EXPECT_EQ(report.find("no figure"), std::string::npos) << report;
}
