// Loop bench tools of the model
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>

#include "model/dco.hpp"
#include "model/scenarios.hpp"
#include "model/verilated_logic.hpp"

namespace zebrel::model {
namespace {

const std::string typed = std::string(ZEBREL_MODEL_CASES) + "/typed_tt.table";

// Numeric `name = value` lines of a scenario's output
std::map<std::string, double> figures_of(const std::string& text) {
    std::map<std::string, double> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos) {
            continue;
        }
        try {
            std::size_t used = 0;
            const std::string value = line.substr(equals + 3);
            const double number = std::stod(value, &used);
            if (used == value.size()) {
                found[line.substr(0, equals)] = number;
            }
        } catch (const std::exception&) {
        }
    }
    return found;
}

std::map<std::string, double> run(const std::string& name, const Table& table, const ScenarioOptions& options) {
    std::ostringstream out;
    std::ostringstream progress;
    run_scenario(name, table, verilated_logic(), options, out, progress);
    std::printf("%s", progress.str().c_str());
    return figures_of(out.str());
}

TEST(Tools, SweepOfOneDivide) {
    const Table table = read_table(typed);
    ScenarioOptions options;
    options.sweep_divide = 12;
    options.fractions = 4;
    std::printf("tools: sweep of N = 12 alone, 4 fractions\n");
    const auto found = run("sweep", table, options);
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
    EXPECT_LT(std::abs(mean), 25.0);
}

TEST(Tools, CalibrateGivesTheColdStartsRegister) {
    const Table table = read_table(typed);
    ScenarioOptions options;
    options.divide = 12;
    std::printf("tools: calibrate at N = 12\n");
    const auto calibrated = run("calibrate", table, options);
    ASSERT_EQ(calibrated.count("calibrate_register11"), 1u);
    const unsigned register11 = unsigned(calibrated.at("calibrate_register11"));
    EXPECT_EQ(double(register11), calibrated.at("calibrate_register11"));
    EXPECT_NEAR(gain_scale_of(register11), calibrated.at("calibrate_gain_scale"), 1e-4);

    // The cold scenario's first start at N = 12 is the same nominal cold start
    options.slides = 1;
    std::printf("tools: cold starts, one slide\n");
    const auto cold = run("cold", table, options);
    EXPECT_NEAR(gain_scale_of(register11), cold.at("cold_N12_gain_scale"), 1e-4);
    EXPECT_NEAR((register11 & fine_per_coarse_mask) / 4.0, cold.at("cold_N12_fine_per_coarse"), 1e-9);
    EXPECT_EQ(calibrated.at("calibrate_coarse"), cold.at("cold_N12_coarse"));
    EXPECT_EQ(calibrated.at("calibrate_fine"), cold.at("cold_N12_fine"));

    // Its codes give 600 MHz on the table, and its fine codes per coarse step are near the table's
    const DcoCurve curve(table);
    const int coarse = int(calibrated.at("calibrate_coarse"));
    const double fine = calibrated.at("calibrate_fine");
    EXPECT_NEAR(curve.frequency(coarse, fine), 600e6, 2.0 * curve.fine_slope(coarse, fine));
    EXPECT_NEAR((register11 & fine_per_coarse_mask) / 4.0, curve.fine_per_coarse(coarse, fine), 4.0);
}

}  // namespace
}  // namespace zebrel::model
