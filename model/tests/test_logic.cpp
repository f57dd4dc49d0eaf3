// Loop tests around the Verilated logic
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "measure/agreement.hpp"
#include "measure/trajectory.hpp"
#include "model/dco.hpp"
#include "model/scenarios.hpp"
#include "model/verilated_logic.hpp"

namespace zebrel::model {
namespace {

const std::string typed = std::string(ZEBREL_MODEL_CASES) + "/typed_tt.table";

ScenarioOptions step_options(const Table& table) {
    const DcoCurve curve(table);
    ScenarioOptions options;
    options.divide = 12;
    options.coarse = curve.coarse_for(600e6);
    options.fine = curve.fine_for(options.coarse, 600e6);
    options.error_ps = 300.0;
    options.pairs = 40;
    return options;
}

// Double the fine step of every band about the warm fine code, so the warm frequency holds
Table doubled_fine_step(const Table& table, double pivot) {
    const DcoCurve curve(table);
    Table doubled = table;
    for (auto& point : doubled.dco_points) {
        const double centre = curve.frequency(point.coarse, pivot);
        point.hz = centre + 2.0 * (point.hz - centre);
    }
    return doubled;
}

TEST(LogicLoop, WarmStepSettles) {
    const Table table = read_table(typed);
    const ScenarioOptions options = step_options(table);
    std::printf("logic loop: warm start at coarse %d, fine %.4f, 300 ps\n", options.coarse, options.fine);
    std::ostringstream progress;
    const StepResult result = step_response(table, verilated_logic(), options, progress);
    ASSERT_EQ(result.error_ps.size(), 40u);
    EXPECT_NEAR(result.error_ps.front(), 300.0, 1e-3);

    // Check that the error comes down through zero and stays inside the static budget
    const auto crossing = std::find_if(result.error_ps.begin(), result.error_ps.end(), [](double e) { return e < 0.0; });
    ASSERT_NE(crossing, result.error_ps.end());
    std::printf("logic loop: first below zero at pair %ld\n", long(crossing - result.error_ps.begin()));
    EXPECT_GT(crossing - result.error_ps.begin(), 5);
    EXPECT_LT(crossing - result.error_ps.begin(), 25);
    for (std::size_t k = 30; k < 40; ++k) {
        EXPECT_LT(std::abs(result.error_ps[k]), 60.0) << "pair " << k;
    }
}

// While the error is still positive, every two clk_fb cycles must carry at least the preset plus the
// proportional step of the smallest error that can reach them, less a quarter code of dither. The
// comparisons taken run from four cycles before the window to its start, since a code follows its
// comparison by 2.5 to 3.5 cycles. A reload of x inside the step drops a cycle back to the preset
// code and fails this.
TEST(LogicLoop, StepCodesCarryTheFirstErrors) {
    // KP reset value with the reset gain scale of 1.0
    constexpr double kp = 0.25;

    for (const char* corner : {"tt", "ss", "ff"}) {
        const Table table = read_table(std::string(ZEBREL_MODEL_CASES) + "/tables_" + corner + ".txt");
        const ScenarioOptions options = step_options(table);
        std::printf("logic loop: codes of the first pairs of a 300 ps step at %s, coarse %d, fine %.4f\n", corner,
                    options.coarse, options.fine);
        std::ostringstream progress;
        const StepResult result = step_response(table, verilated_logic(), options, progress);
        ASSERT_EQ(result.error_ps.size(), 40u);

        const DcoCurve curve(table);
        const DetectorTransfer transfer(table);
        int checked = 0;
        for (std::size_t j = 4; j + 2 < result.time_s.size() && result.error_ps[j + 2] > 0.0; ++j) {
            // Take the mean code from the length of 24 DCO cycles
            const double hz = 24.0 / (result.time_s[j + 2] - result.time_s[j]);
            const double code = curve.fine_for(options.coarse, hz);

            // Bound it by the smallest error of the comparisons that reach these codes
            int least = 15;
            for (std::size_t k = j - 4; k <= j; ++k) {
                least = std::min(least, 2 * transfer.decide(-result.error_ps[k] * 1e-12, 0.0).count + 1);
            }
            const double bound = options.fine + kp * least - 0.25;
            std::printf("logic loop: pairs %zu to %zu, mean code %.3f, at least %.3f\n", j, j + 2, code, bound);
            EXPECT_GE(code, bound) << corner << ", pairs " << j << " to " << j + 2;
            ++checked;
        }
        EXPECT_GE(checked, 1) << corner;
    }
}

TEST(LogicLoop, TwiceTheDcoGainMissesTheAgreement) {
    const Table table = read_table(typed);
    const ScenarioOptions options = step_options(table);
    std::ostringstream progress;
    const StepResult nominal = step_response(table, verilated_logic(), options, progress);

    std::printf("logic loop: the same start with the fine step doubled about fine %.4f\n", options.fine);
    const Table doubled = doubled_fine_step(table, options.fine);
    EXPECT_NEAR(DcoCurve(doubled).frequency(options.coarse, options.fine), 600e6, 1e3);
    const StepResult fast = step_response(doubled, verilated_logic(), options, progress);
    const double error_pct = measure::model_error_pct(nominal.error_ps, fast.error_ps, 40);
    std::printf("logic loop: model_error_pct %.1f\n", error_pct);
    EXPECT_GT(error_pct, 20.0);

    std::printf("logic loop: the nominal table against itself\n");
    const StepResult again = step_response(table, verilated_logic(), options, progress);
    EXPECT_LT(measure::model_error_pct(nominal.error_ps, again.error_ps, 40), 1e-9);
}

TEST(LogicLoop, SwappedArbiterGrantsDoNotSettle) {
    Table table = read_table(typed);
    table.arbiter_bb_when_a_leads = 1 - table.arbiter_bb_when_a_leads;
    std::printf("logic loop: warm step with the arbiter grants swapped in the table\n");
    std::ostringstream progress;
    const StepResult result = step_response(table, verilated_logic(), step_options(table), progress);
    double worst = 0.0;
    for (std::size_t k = 20; k < 40; ++k) {
        worst = std::max(worst, std::abs(result.error_ps[k]));
    }
    std::printf("logic loop: largest error of pairs 20 to 39 is %.1f ps\n", worst);
    EXPECT_GT(worst, 300.0);
}

TEST(LogicLoop, StepWritesATrajectoryTheMeasurementReads) {
    const Table table = read_table(typed);
    ScenarioOptions options = step_options(table);
    const auto folder = std::filesystem::temp_directory_path() / "zebrel_model_tests";
    std::filesystem::create_directories(folder);
    options.out = (folder / "step_trajectory.txt").string();
    std::printf("logic loop: step scenario into %s\n", options.out.c_str());
    std::ostringstream out;
    std::ostringstream progress;
    run_scenario("step", table, verilated_logic(), options, out, progress);
    EXPECT_NE(out.str().find("step_first_pair_ps = 300.000"), std::string::npos) << out.str();
    const auto pairs = measure::read_trajectory(options.out);
    ASSERT_EQ(pairs.size(), 40u);
    EXPECT_NEAR(pairs.front().error_ps, 300.0, 1e-3);
}

TEST(LogicLoop, StepNeedsATrajectoryFile) {
    const Table table = read_table(typed);
    ScenarioOptions options = step_options(table);
    options.out.clear();
    std::printf("logic loop: step scenario without a trajectory file\n");
    std::ostringstream out;
    std::ostringstream progress;
    EXPECT_THROW(run_scenario("step", table, verilated_logic(), options, out, progress), std::invalid_argument);
}

TEST(LogicLoop, ColdStartLocksAndUnreachableFails) {
    const Table table = read_table(typed);
    ScenarioOptions options;
    options.slides = 1;
    std::printf("logic loop: cold starts at N = 9, 12, 15 and an unreachable band\n");
    std::ostringstream out;
    std::ostringstream progress;
    run_scenario("cold", table, verilated_logic(), options, out, progress);
    const std::string text = out.str();
    for (const char* line : {"cold_N9_locked = 1", "cold_N12_locked = 1", "cold_N15_locked = 1", "cold_cal_fail = 0",
                             "cold_unreachable_cal_fail = 1", "cold_code_violations = 0"}) {
        EXPECT_NE(text.find(line), std::string::npos) << line << "\n" << text;
    }
}

TEST(LogicLoop, GainScaleIsOnePointSeven) {
    std::printf("logic loop: register 11 at reset reads a gain scale of 1.0 in 1.7\n");
    EXPECT_DOUBLE_EQ(gain_scale_of(0x8078u), 1.0);
    EXPECT_DOUBLE_EQ(gain_scale_of(0xff78u), 255.0 / 128.0);
    EXPECT_EQ(with_gain_scale(0x8078u, 0x59u), 0x5978u);
}

TEST(LogicLoop, StoppedNeighbourIsFedAsZero) {
    const Table table = read_table(typed);
    std::printf("logic loop: node (0,1) of a locked 2x2 stops with clk_fb low, then high, then restarts\n");
    std::ostringstream out;
    std::ostringstream progress;
    run_scenario("stopped", table, verilated_logic(), ScenarioOptions{}, out, progress);
    std::printf("%s", progress.str().c_str());
    const std::string text = out.str();
    for (const char* line : {"stopped_low_lol = 1", "stopped_high_lol = 1", "stopped_link_lol = 1",
                             "stopped_low_feeds_zero = 1", "stopped_high_feeds_zero = 1", "stopped_link_feeds_zero = 1",
                             "stopped_code_violations = 0"}) {
        EXPECT_NE(text.find(line), std::string::npos) << line << "\n" << text;
    }
}

}  // namespace
}  // namespace zebrel::model
