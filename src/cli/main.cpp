// imtide command line
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "common/error.h"
#include "model/noise.h"
#include "model/study.h"
#include "model/timing.h"

namespace fs = std::filesystem;
using namespace imtide;

namespace {

// Take the project root from the working folder, which must hold templates/
model::Setting project_setting() {
    const std::string root = fs::current_path().string();
    if (!fs::is_directory(root + "/templates"))
        throw Error(fmt::format("{} has no templates/ folder; run imtide from the project root", root));
    return model::Setting{kit::Kit::open("asap7"), root, root + "/build", root + "/templates"};
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"Imtide: coupling noise and wire self-heating on long ASAP7 nets"};
    app.require_subcommand(1);

    // Noise bench
    CLI::App* bench = app.add_subcommand("bench", "Run a bench and print its figures as name = value lines");
    bench->require_subcommand(1);
    CLI::App* noise = bench->add_subcommand("noise", "Analytical noise against ngspice with cells as drivers");
    std::string sample_path = "tests/cases/noise_sample.toml";
    model::NoiseOptions noise_options;
    noise_options.pending = "signoff/pending";
    noise_options.run = "noise";
    noise->add_option("--corner", noise_options.corner, "Corner (tt, ss or ff)")->required();
    noise->add_option("--sample", sample_path, "Sample file");
    noise->add_option("--run", noise_options.run, "Report folder under build/reports");
    noise->add_option("--pending", noise_options.pending, "Pending list");
    noise->add_option("--header", noise_options.header, "Sign-off SPICE header to check against the corner");
    noise->add_option("-j,--jobs", noise_options.jobs, "ngspice workers (default: the core count)");
    std::string pade_override;
    int time_scale_override = -1;
    noise->add_option("--pade", pade_override, "Pade form, overriding the sample file (paper or delayed)");
    noise->add_option("--time-scale", time_scale_override, "Fit a time scale term (1) or not (0), overriding the sample file");

    // Timing bench
    CLI::App* timing = bench->add_subcommand("timing", "Time one representative deck of each kind on one core");
    model::TimingOptions timing_options;
    timing->add_option("--run", timing_options.run, "Report folder under build/reports");
    timing->add_option("--corner", timing_options.corner, "Corner (tt, ss or ff)");
    timing->add_option("--stack", timing_options.stack, "Stack file");
    timing->add_option("--sample", timing_options.sample, "Noise sample file whose ladders are estimated");

    // Single-net study
    CLI::App* study = app.add_subcommand("study", "Analytical and ngspice glitch of one coupled net, with its inputs");
    model::StudyOptions study_options;
    double length_um = 1000;
    study->add_option("--corner", study_options.corner, "Corner (tt, ss or ff)");
    study->add_option("--layer", study_options.layer, "Metal layer");
    study->add_option("--length", length_um, "Line length in um");
    study->add_option("--driver", study_options.driver, "Driver cell");
    study->add_option("--receiver", study_options.receiver, "Receiver cell");
    study->add_option("--stack", study_options.stack, "Stack file");
    study->add_option("--run", study_options.run, "Report folder under build/reports");
    study->add_option("-j,--jobs", study_options.jobs, "ngspice workers (default: the core count)");

    CLI11_PARSE(app, argc, argv);

    try {
        if (study->parsed()) {
            study_options.length = length_um * 1e-6;
            return model::noise_study(project_setting(), study_options);
        }
        if (noise->parsed()) {
            model::Setting setting = project_setting();
            model::NoiseSample sample = model::read_noise_sample(sample_path, setting.root);
            if (!pade_override.empty()) sample.model.form = model::pade_form(pade_override);
            if (time_scale_override >= 0) sample.model.time_scale = time_scale_override == 1;
            return model::noise_bench(setting, sample, noise_options);
        }
        if (timing->parsed()) return model::timing_bench(project_setting(), timing_options);
    } catch (const Error& error) {
        std::cerr << "imtide: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "imtide: internal error: " << error.what() << "\n";
        return 3;
    }
    return 0;
}
