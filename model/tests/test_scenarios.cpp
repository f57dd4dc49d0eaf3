// Model scenarios around the Verilated logic
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "measure/trajectory.hpp"
#include "model/dco.hpp"
#include "model/logic.hpp"
#include "model/scenarios.hpp"
#include "model/verilated_logic.hpp"

namespace zebrel::model {
namespace {

const std::string typed = std::string(ZEBREL_MODEL_CASES) + "/typed_tt.table";

std::map<std::string, double> figures_of(const std::string& text) {
    std::map<std::string, double> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos) {
            continue;
        }
        char* end = nullptr;
        const std::string value = line.substr(equals + 3);
        const double number = std::strtod(value.c_str(), &end);
        if (end != value.c_str() && *end == '\0') {
            found[line.substr(0, equals)] = number;
        }
    }
    return found;
}

std::map<std::string, double> run(const std::string& name, const ScenarioOptions& options,
                                   std::string* progress_text = nullptr, const Table& table = read_table(typed)) {
    std::ostringstream out;
    std::ostringstream progress;
    run_scenario(name, table, verilated_logic(), options, out, progress);
    std::printf("%s", progress.str().c_str());
    if (progress_text) {
        *progress_text = progress.str();
    }
    return figures_of(out.str());
}

TEST(Latency, StepProbeFollowsTheLogicDelay) {
    const Table table = read_table(typed);
    ScenarioOptions options;
    std::ostringstream progress;
    std::printf("latency: step at N = 12, then with the enables one reference period later\n");
    const StepResult nominal = step_response(table, verilated_logic(), options, progress);
    options.logic_delay_s += 20e-9;
    const StepResult late = step_response(table, verilated_logic(), options, progress);
    std::printf("latency: %.4f and %.4f cycles, first reachable pairs %ld and %ld\n", nominal.latency_cycles,
                late.latency_cycles, nominal.first_reachable, late.first_reachable);
    EXPECT_GT(nominal.latency_cycles, 2.0);
    EXPECT_LT(nominal.latency_cycles, 3.0);
    EXPECT_EQ(nominal.first_reachable, 3);
    // Allow the 20 ps or so by which the sigma-delta's dither moves the probed code change
    EXPECT_NEAR(late.latency_cycles - nominal.latency_cycles, 1.0, 5e-3);
    EXPECT_EQ(late.first_reachable, 4);
}

TEST(Latency, StepWritesTheReachRecord) {
    ScenarioOptions options;
    const auto folder = std::filesystem::temp_directory_path() / "zebrel_model_tests";
    std::filesystem::create_directories(folder);
    options.out = (folder / "reach_trajectory.txt").string();
    std::printf("latency: step scenario into %s\n", options.out.c_str());
    const auto found = run("step", options);
    const auto trajectory = measure::read_trajectory_records(options.out);
    ASSERT_TRUE(trajectory.reach.has_value());
    EXPECT_EQ(double(trajectory.reach->first_pair), found.at("step_first_reachable_pair"));
    EXPECT_NEAR(trajectory.reach->latency_cycles, found.at("step_latency_cycles"), 1e-4);
    EXPECT_EQ(trajectory.pairs.size(), 40u);
}

TEST(Latency, MarginsUseTheProbedLatencyAndBothNeighbouringSteps) {
    ScenarioOptions options;
    std::printf("latency: margins at N = 9 to 15\n");
    const auto nominal = run("margins", options);
    for (int divide = 9; divide <= 15; ++divide) {
        const std::string at = "margin_N" + std::to_string(divide);
        const double latency = nominal.at(at + "_latency_cycles");
        EXPECT_GT(latency, 2.0) << divide;
        EXPECT_LT(latency, 3.0) << divide;

        // More gain costs margin here, so the step up reads lower and the step down higher
        EXPECT_LT(nominal.at(at + "_least_step_up_deg"), nominal.at(at + "_least_deg")) << divide;
        EXPECT_GT(nominal.at(at + "_least_step_down_deg"), nominal.at(at + "_least_deg")) << divide;
    }
    EXPECT_DOUBLE_EQ(nominal.at("margin_gain_scale_step"), std::ldexp(1.0, -gain_scale_fraction_bits));
    EXPECT_NEAR(nominal.at("margin_latency_cycles"), nominal.at("margin_N12_latency_cycles"), 1e-9);
    double least = nominal.at("margin_single_least_deg");
    for (const char* set : {"2x2_uni", "2x2_bi", "4x4_uni", "4x4_bi"}) {
        least = std::min(least, nominal.at(std::string("margin_") + set + "_least_deg"));
    }
    EXPECT_NEAR(nominal.at("margin_least_step_move_deg"),
                std::max(std::abs(nominal.at("margin_least_step_down_deg") - least),
                         std::abs(nominal.at("margin_least_step_up_deg") - least)),
                0.011);

    std::printf("latency: margins with the enables one reference period later\n");
    options.logic_delay_s += 20e-9;
    const auto late = run("margins", options);
    EXPECT_NEAR(late.at("margin_N12_latency_cycles") - nominal.at("margin_N12_latency_cycles"), 1.0, 5e-3);

    // One cycle more at a crossover near 1.2 MHz costs about 8.5 degrees of the node's margin
    const double drop = nominal.at("margin_single_deg") - late.at("margin_single_deg");
    const double crossover_deg = 360.0 * nominal.at("margin_single_bandwidth_mhz") / 50.0;
    std::printf("latency: node margin at N = 12 %.2f degrees, %.2f with one cycle more, one cycle of the crossover "
                "is %.2f degrees\n", nominal.at("margin_single_deg"), late.at("margin_single_deg"), crossover_deg);
    EXPECT_GT(drop, 0.7 * crossover_deg);
    EXPECT_LT(drop, 1.3 * crossover_deg);
}

TEST(Tools, SweepOfOneDivide) {
    ScenarioOptions options;
    options.sweep_divide = 12;
    options.fractions = 4;
    std::printf("tools: sweep of N = 12 alone, 4 fractions\n");
    const auto found = run("sweep", options);
    for (const char* name : {"sweep_N12_pp_ps", "sweep_N12_fraction", "sweep_N12_mean_ps", "sweep_N12_mean_fraction"}) {
        EXPECT_EQ(found.count(name), 1u) << name;
    }
    for (const char* name : {"sweep_N9_pp_ps", "sweep_N11_mean_ps", "sweep_N13_pp_ps", "sweep_N15_mean_ps"}) {
        EXPECT_EQ(found.count(name), 0u) << name;
    }
    EXPECT_EQ(found.at("sweep_worst_divide"), 12.0);
    EXPECT_EQ(found.at("sweep_unlocked_runs"), 0.0);

    // In lock the mean error is a few ps, and never the saturated error of a lost loop
    const double mean = found.at("sweep_N12_mean_ps");
    std::printf("tools: worst mean error %.2f ps at fraction %.4f\n", mean, found.at("sweep_N12_mean_fraction"));
    EXPECT_TRUE(std::isfinite(mean));
    EXPECT_LT(std::abs(mean), 10.0);

    // The loop settles where the arbiter switches, so a switching point 20 ps later on t_b - t_a
    // moves the mean error a - b by 20 ps the other way
    Table late_switch = read_table(typed);
    late_switch.arbiter_switch_s += 20e-12;
    std::printf("tools: the same sweep with the arbiter switching 20 ps later\n");
    const double moved = run("sweep", options, nullptr, late_switch).at("sweep_N12_mean_ps");
    std::printf("tools: worst mean error %.2f ps\n", moved);
    EXPECT_NEAR(moved - mean, -20.0, 5.0);
}

TEST(Tools, CalibrateGivesTheColdStartsRegister) {
    ScenarioOptions options;
    options.divide = 12;
    std::printf("tools: calibrate at N = 12\n");
    const auto calibrated = run("calibrate", options);
    ASSERT_EQ(calibrated.count("calibrate_register11"), 1u);
    const unsigned register11 = unsigned(calibrated.at("calibrate_register11"));
    EXPECT_EQ(double(register11), calibrated.at("calibrate_register11"));
    EXPECT_NEAR(gain_scale_of(register11), calibrated.at("calibrate_gain_scale"), 1e-4);

    // The cold scenario's first start at N = 12 is the same nominal cold start
    options.slides = 1;
    std::printf("tools: cold starts, one slide\n");
    const auto cold = run("cold", options);
    EXPECT_NEAR(gain_scale_of(register11), cold.at("cold_N12_gain_scale"), 1e-4);
    EXPECT_NEAR((register11 & fine_per_coarse_mask) / 4.0, cold.at("cold_N12_fine_per_coarse"), 1e-9);
    EXPECT_EQ(calibrated.at("calibrate_coarse"), cold.at("cold_N12_coarse"));
    EXPECT_EQ(calibrated.at("calibrate_fine"), cold.at("cold_N12_fine"));

    // Its codes give 600 MHz on the table, and its fine codes per coarse step are near the table's
    const DcoCurve curve(read_table(typed));
    const int coarse = int(calibrated.at("calibrate_coarse"));
    const double fine = calibrated.at("calibrate_fine");
    EXPECT_NEAR(curve.frequency(coarse, fine), 600e6, 2.0 * curve.fine_slope(coarse, fine));
    EXPECT_NEAR((register11 & fine_per_coarse_mask) / 4.0, curve.fine_per_coarse(coarse, fine), 4.0);
}

TEST(Mesh4, LargestTakesTheWorstInEitherOrder) {
    EXPECT_EQ(largest({30e-12, 70e-12}), 1u);
    EXPECT_EQ(largest({70e-12, 30e-12}), 0u);
    EXPECT_EQ(largest({10e-12, 50e-12, 50e-12, 20e-12}), 1u);
    EXPECT_EQ(largest({-5.0}), 0u);
    EXPECT_THROW(largest({}), std::invalid_argument);
    EXPECT_THROW(largest({1.0, std::nan("")}), std::invalid_argument);
}

TEST(Mesh4, PrintsTheWorstSeedAndEachSeedOnProgress) {
    ScenarioOptions options;
    options.mesh4_seeds = 2;
    std::printf("mesh4: seeds 1 and 2, then seeds 2 and 3\n");
    std::string progress;
    const auto first = run("mesh4", options, &progress);
    std::map<unsigned long, double> by_seed;
    std::istringstream lines(progress);
    for (std::string line; std::getline(lines, line);) {
        unsigned long seed = 0;
        double error = 0.0;
        const auto at = line.find("neighbour error ");
        if (std::sscanf(line.c_str(), "mesh4: seed %lu,", &seed) == 1 && at != std::string::npos) {
            error = std::strtod(line.c_str() + at + 16, nullptr);
            by_seed[seed] = error;
        }
    }
    ASSERT_EQ(by_seed.size(), 2u);
    const double worst = std::max(by_seed[1], by_seed[2]);
    EXPECT_NEAR(first.at("mesh4_neighbour_error_ps"), worst, 0.006);
    EXPECT_EQ(first.at("mesh4_worst_seed"), by_seed[1] >= by_seed[2] ? 1.0 : 2.0);
    EXPECT_EQ(first.at("mesh4_seeds"), 2.0);
    EXPECT_EQ(first.at("mesh4_locked_seeds"), 2.0);
    EXPECT_NEAR(first.at("mesh4_neighbour_error_seed_mean_ps"), 0.5 * (by_seed[1] + by_seed[2]), 0.006);

    // A later first seed draws other meshes, and seed 2 reads the same in both runs
    options.seed = 2;
    const auto second = run("mesh4", options, &progress);
    EXPECT_GE(second.at("mesh4_neighbour_error_ps"), by_seed[2] - 0.006);
    EXPECT_EQ(second.at("mesh4_first_seed"), 2.0);
}

TEST(Drift, WorstOfBothDirectionsAndEveryOffset) {
    ScenarioOptions options;
    std::string progress;
    std::printf("drift: both directions from four offsets on the typed table\n");
    const auto figures = run("drift", options, &progress);

    // Read every run's line and the worst
    double worst = -1.0;
    int runs = 0;
    for (const char* direction : {"up", "down"}) {
        for (int index = 0; index < 4; ++index) {
            const std::string name = std::string("drift_") + direction + "_" + std::to_string(index) + "_excursion_ps";
            ASSERT_TRUE(figures.count(name)) << name;
            worst = std::max(worst, figures.at(name));
            ++runs;
        }
    }
    EXPECT_EQ(runs, 8);
    EXPECT_EQ(figures.at("drift_runs"), 8.0);
    EXPECT_NEAR(figures.at("drift_excursion_ps"), worst, 0.006);
    EXPECT_GE(figures.at("drift_band_changes_most"), 1.0);

    // Each direction's band change is on the progress lines, one from each side of the locked band
    EXPECT_NE(progress.find("drift: up_0, band change"), std::string::npos);
    EXPECT_NE(progress.find("drift: down_3, band change"), std::string::npos);
}

}  // namespace
}  // namespace zebrel::model
