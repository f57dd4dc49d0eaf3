// Static phase error and lock tests
#include <gtest/gtest.h>

#include <cmath>

#include "measure/loop.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

constexpr double kStop = 2.0e-6;
constexpr double kReference = 50e6;
constexpr double kFirstReference = 3e-9;
constexpr long kFirstInWindow = 25;
constexpr long kLastInWindow = 99;
constexpr long kOutlier = 60;

measure::LoopSettings loop_settings()
{
    measure::LoopSettings settings;
    settings.from = 0.5e-6;
    settings.to = 2.0e-6;
    settings.vdd = 1.8;
    return settings;
}

// Sample a clean 600 MHz clk_out, b from the reference and a from the divider
measure::Waveform loop_waveform(const test::Shift& a_shift, double a_stop, unsigned seed)
{
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const auto b = test::make_clock(kReference, 0.5, kFirstReference, kStop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(kReference, 0.4, kFirstReference, a_stop, a_shift, test::no_shift());
    const auto grid = test::spice_grid(kStop, {&clock, &a, &b}, seed);
    return test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid);
}

test::Shift constant(double offset_ps)
{
    return [offset_ps](long, double) { return offset_ps * 1e-12; };
}

test::Shift with_outlier(double usual_ps, double outlier_ps)
{
    return [=](long k, double) { return (k == kOutlier ? outlier_ps : usual_ps) * 1e-12; };
}

}  // namespace

TEST(PhaseError, PositiveOffset)
{
    const auto result = measure::measure_loop(loop_waveform(constant(30.0), kStop, 41), loop_settings());
    EXPECT_NEAR(result.static_phase_error_ps, 30.0, 0.05);
    EXPECT_EQ(result.pairs, static_cast<std::size_t>(kLastInWindow - kFirstInWindow + 1));
    EXPECT_EQ(result.expected_pairs, 74u);
    EXPECT_TRUE(result.locked);
}

TEST(PhaseError, NegativeOffset)
{
    const auto result = measure::measure_loop(loop_waveform(constant(-30.0), kStop, 42), loop_settings());
    EXPECT_NEAR(result.static_phase_error_ps, -30.0, 0.05);
    EXPECT_TRUE(result.locked);
}

TEST(Lock, WithinBoundBothSigns)
{
    for (double offset : {90.0, -90.0}) {
        const auto result = measure::measure_loop(loop_waveform(constant(offset), kStop, 43), loop_settings());
        EXPECT_TRUE(result.locked) << offset << " ps";
        EXPECT_NEAR(result.worst_phase_error_ps, offset, 0.05);
    }
}

TEST(Lock, BeyondBoundBothSigns)
{
    for (double offset : {110.0, -110.0}) {
        const auto result = measure::measure_loop(loop_waveform(constant(offset), kStop, 44), loop_settings());
        EXPECT_FALSE(result.locked) << offset << " ps";
        EXPECT_NEAR(result.static_phase_error_ps, offset, 0.05);
    }
}

TEST(Lock, SinglePositiveOutlierAmongNegative)
{
    const auto result = measure::measure_loop(loop_waveform(with_outlier(-50.0, 110.0), kStop, 45), loop_settings());
    EXPECT_FALSE(result.locked);
    EXPECT_NEAR(result.worst_phase_error_ps, 110.0, 0.05);
    EXPECT_NEAR(result.static_phase_error_ps, (74.0 * -50.0 + 110.0) / 75.0, 0.05);
}

TEST(Lock, SingleNegativeOutlierAmongPositive)
{
    const auto result = measure::measure_loop(loop_waveform(with_outlier(50.0, -110.0), kStop, 46), loop_settings());
    EXPECT_FALSE(result.locked);
    EXPECT_NEAR(result.worst_phase_error_ps, -110.0, 0.05);
    EXPECT_NEAR(result.static_phase_error_ps, (74.0 * 50.0 - 110.0) / 75.0, 0.05);
}

TEST(Lock, BoundIsAnOption)
{
    auto settings = loop_settings();
    settings.lock_bound_ps = 120.0;
    const auto result = measure::measure_loop(loop_waveform(constant(110.0), kStop, 47), settings);
    EXPECT_TRUE(result.locked);
}

TEST(Lock, TooFewPairs)
{
    const auto result = measure::measure_loop(loop_waveform(constant(0.0), 1.25e-6, 48), loop_settings());
    EXPECT_FALSE(result.locked);
    EXPECT_LT(result.pairs, result.expected_pairs);
    EXPECT_NEAR(result.static_phase_error_ps, 0.0, 0.05);
}

TEST(PhaseError, ReadsAtHalfSupply)
{
    // Give a slower edges than b at a 1.71 V supply, so only the half-supply crossings coincide
    const double stop = kStop;
    const double vdd = 1.71;
    auto clock = test::make_clock(600e6, 0.5, 0.3e-9, stop, test::no_shift(), test::no_shift(), vdd);
    auto b = test::make_clock(kReference, 0.5, kFirstReference, stop, test::no_shift(), test::no_shift(), vdd);
    auto a = test::make_clock(kReference, 0.4, kFirstReference, stop, constant(-15.0), test::no_shift(), vdd);
    a.ramp = 300e-12;
    const auto grid = test::spice_grid(stop, {&clock, &a, &b}, 50);
    const auto waveform = test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid);
    auto settings = loop_settings();
    settings.vdd = vdd;
    const auto result = measure::measure_loop(waveform, settings);
    EXPECT_NEAR(result.static_phase_error_ps, -15.0, 0.05);
}

TEST(PhaseError, RefusesEdgeWithoutPartner)
{
    // Drop one reference pulse inside the window
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    auto b = test::make_clock(kReference, 0.5, kFirstReference, kStop, test::no_shift(), test::no_shift());
    b.edges.erase(b.edges.begin() + 2 * kOutlier, b.edges.begin() + 2 * kOutlier + 2);
    const auto a = test::make_clock(kReference, 0.4, kFirstReference, kStop, test::no_shift(), test::no_shift());
    const auto grid = test::spice_grid(kStop, {&clock, &a, &b}, 49);
    const auto waveform = test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid);
    try {
        measure::measure_loop(waveform, loop_settings());
        FAIL() << "no error for an a edge without a b edge";
    } catch (const measure::MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("no b edge"), std::string::npos) << error.what();
    }
}
