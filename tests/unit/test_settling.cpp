// Settling test of the lock judgement
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>

#include "measure/loop.hpp"
#include "measure/settling.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

constexpr double kStop = 2.0e-6;
constexpr double kFrom = 0.5e-6;
constexpr double kTo = 2.0e-6;
constexpr double kReference = 50e6;
constexpr double kPeriod = 1.0 / kReference;
constexpr double kFirstReference = 3e-9;
constexpr long kFirstInWindow = 25;
constexpr long kInWindow = 75;

// Pairs every period from 10 ns into the window, with a edges one period either side of it
struct Pairs {
    std::vector<measure::ErrorPair> pairs;
    std::vector<double> a_edges;
};

Pairs regular_pairs(const std::function<double(long)>& error_ps)
{
    Pairs made;
    for (long k = -1; k <= kInWindow; ++k) {
        const double time = kFrom + 10e-9 + static_cast<double>(k) * kPeriod;
        made.a_edges.push_back(time);
        if (k >= 0 && k < kInWindow)
            made.pairs.push_back({time, error_ps(k)});
    }
    return made;
}

measure::SettlingResult settle(const Pairs& made)
{
    return measure::measure_settling(made.pairs, made.a_edges, kFrom, kTo, 0.0, kStop + 0.1e-6, kReference);
}

// Move the a edges of pair k and every later one by shift_ps
void step_edges(Pairs& made, long k, double shift_ps)
{
    for (auto index = static_cast<std::size_t>(k + 1); index < made.a_edges.size(); ++index)
        made.a_edges[index] += shift_ps * 1e-12;
}

measure::LoopSettings loop_settings()
{
    measure::LoopSettings settings;
    settings.from = kFrom;
    settings.to = kTo;
    settings.vdd = 1.8;
    return settings;
}

// Sample clk_out, b from the reference and a from the divider, with a edges edited before sampling
measure::Waveform loop_waveform(const test::Shift& a_shift, unsigned seed,
                                const std::function<void(test::Clock&)>& edit = [](test::Clock&) {})
{
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const auto b = test::make_clock(kReference, 0.5, kFirstReference, kStop, test::no_shift(), test::no_shift());
    auto a = test::make_clock(kReference, 0.4, kFirstReference, kStop, a_shift, test::no_shift());
    edit(a);
    const auto grid = test::spice_grid(kStop, {&clock, &a, &b}, seed);
    return test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid);
}

// Error from a start value at the window start to an end value at its end, held outside
test::Shift ramp(double start_ps, double end_ps)
{
    return [=](long, double nominal) {
        const double share = std::clamp((nominal - kFrom) / (kTo - kFrom), 0.0, 1.0);
        return (start_ps + (end_ps - start_ps) * share) * 1e-12;
    };
}

test::Shift by_cycle(const std::function<double(long)>& error_ps)
{
    return [error_ps](long k, double) { return error_ps(k) * 1e-12; };
}

// Square wave of the given peak to peak and period in cycles, about a mean
std::function<double(long)> square(double peak_to_peak, double period, double mean, double phase = 0.0)
{
    return [=](long k) {
        const double position = std::fmod(static_cast<double>(k) / period + phase, 1.0);
        return mean + (position < 0.5 ? 0.5 : -0.5) * peak_to_peak;
    };
}

void print_figures(const char* name, const measure::LoopResult& result)
{
    std::printf("%s: locked %d, spread %.2f ps, drift %.2f ps, worst interval %.1f ps, mean %.2f ps\n", name,
                result.locked ? 1 : 0, result.settling.block_spread_ps, result.settling.drift_ps,
                result.settling.worst_interval_ps, result.static_phase_error_ps);
}

// Mean of a linear error over the pairs of one quarter, as the measurement splits them
double quarter_mean(long quarter, double start_ps, double end_ps)
{
    double sum = 0.0;
    const long first = quarter * kInWindow / 4;
    const long last = (quarter + 1) * kInWindow / 4;
    for (long j = first; j < last; ++j) {
        const double nominal = kFirstReference + static_cast<double>(kFirstInWindow + j) * kPeriod;
        sum += start_ps + (end_ps - start_ps) * (nominal - kFrom) / (kTo - kFrom);
    }
    return sum / static_cast<double>(last - first);
}

}  // namespace

TEST(Settling, RampToZeroIsNotLocked)
{
    const auto result = measure::measure_loop(loop_waveform(ramp(-90.0, 0.0), 61), loop_settings());
    print_figures("ramp -90 to 0", result);
    EXPECT_FALSE(result.locked);
    EXPECT_FALSE(result.settling.settled);
    EXPECT_NEAR(result.settling.drift_ps, 90.0, 0.1);
    EXPECT_NEAR(result.settling.block_spread_ps, quarter_mean(3, -90.0, 0.0) - quarter_mean(0, -90.0, 0.0), 0.1);
    EXPECT_NEAR(result.settling.worst_interval_ps, 1.2, 0.1);
    EXPECT_LE(std::fabs(result.worst_phase_error_ps), 100.0);
    EXPECT_GE(result.pairs, result.expected_pairs);
}

TEST(Settling, RampFromAboveIsNotLocked)
{
    const auto result = measure::measure_loop(loop_waveform(ramp(90.0, 0.0), 62), loop_settings());
    print_figures("ramp 90 to 0", result);
    EXPECT_FALSE(result.locked);
    EXPECT_NEAR(result.settling.drift_ps, -90.0, 0.1);
    EXPECT_NEAR(result.settling.block_spread_ps, quarter_mean(0, 90.0, 0.0) - quarter_mean(3, 90.0, 0.0), 0.1);
}

TEST(Settling, DroppedClockPulseIsNotLocked)
{
    // Remove the rising and falling edge of cycle 60, which leaves 74 pairs, as many as expected
    const auto drop = [](test::Clock& a) { a.edges.erase(a.edges.begin() + 120, a.edges.begin() + 122); };
    const auto result = measure::measure_loop(loop_waveform(test::no_shift(), 63, drop), loop_settings());
    print_figures("dropped pulse", result);
    EXPECT_FALSE(result.locked);
    EXPECT_EQ(result.pairs, result.expected_pairs);
    EXPECT_NEAR(result.static_phase_error_ps, 0.0, 0.05);
    EXPECT_NEAR(result.settling.worst_interval_ps, 20000.0, 0.1);
}

TEST(Settling, DroppedLastPulseIsNotLocked)
{
    // Remove cycle 99, the last in the window, so no later edge closes the gap before the data end
    const auto drop = [](test::Clock& a) { a.edges.erase(a.edges.begin() + 198, a.edges.end()); };
    const auto result = measure::measure_loop(loop_waveform(test::no_shift(), 64, drop), loop_settings());
    print_figures("dropped last pulse", result);
    EXPECT_FALSE(result.locked);
    EXPECT_EQ(result.pairs, result.expected_pairs);
    EXPECT_NEAR(result.settling.worst_interval_ps, kStop * 1e12 - (kFirstReference + 98 * kPeriod) * 1e12 - 20000.0, 0.1);
}

TEST(Settling, ExtraClockPulseIsNotLocked)
{
    // Add a pulse 5 ns after the rising edge of cycle 60 and end cycle 60's pulse before it
    const auto extra = [](test::Clock& a) {
        const double rise = a.edges[120].time;
        a.edges[121].time = rise + 2e-9;
        a.edges.insert(a.edges.begin() + 122, {{rise + 5e-9, true}, {rise + 7e-9, false}});
    };
    const auto result = measure::measure_loop(loop_waveform(test::no_shift(), 65, extra), loop_settings());
    print_figures("extra pulse", result);
    EXPECT_FALSE(result.locked);
    EXPECT_NEAR(result.settling.worst_interval_ps, -15000.0, 0.1);
}

TEST(Settling, LimitCycleAtTheLimitIsLocked)
{
    const auto result = measure::measure_loop(loop_waveform(by_cycle(square(45.0, 14.0, 8.0)), 66), loop_settings());
    print_figures("45 ps square, period 14", result);
    EXPECT_TRUE(result.locked);
    EXPECT_TRUE(result.settling.settled);
    EXPECT_LT(result.settling.block_spread_ps, 20.0);
    EXPECT_LT(std::fabs(result.settling.drift_ps), 25.0);
}

TEST(Settling, WorstPhaseOfOneLsbSquareIsLocked)
{
    // The period and phase that read the largest drift for a 48 ps square of period up to 20 cycles
    const auto cycle = square(48.0, 18.75, 0.0, 0.05);
    const auto result = measure::measure_loop(
        loop_waveform(by_cycle([&](long k) { return cycle(k - kFirstInWindow); }), 67), loop_settings());
    print_figures("48 ps square, period 18.75", result);
    EXPECT_TRUE(result.locked);
    EXPECT_NEAR(std::fabs(result.settling.drift_ps), 20.4, 0.2);
}

TEST(Settling, SigmaDeltaDitherIsLocked)
{
    // First-order sigma-delta of the fraction 0.45 between +24 and -24 ps, mean -2.4 ps
    std::vector<double> dither;
    double accumulator = 0.0;
    for (long k = 0; k < 110; ++k) {
        accumulator += 0.45;
        const bool high = accumulator >= 1.0;
        if (high)
            accumulator -= 1.0;
        dither.push_back(high ? 24.0 : -24.0);
    }
    const auto result = measure::measure_loop(
        loop_waveform(by_cycle([&](long k) { return dither[static_cast<std::size_t>(k)]; }), 68), loop_settings());
    print_figures("sigma-delta dither", result);
    EXPECT_TRUE(result.locked);
    EXPECT_NEAR(result.static_phase_error_ps, -2.4, 0.7);
}

TEST(Settling, SpreadIgnoresTheOrderOfTheBlocks)
{
    const auto rising = settle(regular_pairs([](long k) { return k < 19 ? 0.0 : k < 56 ? 5.0 : 30.0; }));
    const auto falling = settle(regular_pairs([](long k) { return k < 19 ? 30.0 : k < 56 ? 5.0 : 0.0; }));
    EXPECT_DOUBLE_EQ(rising.block_spread_ps, 30.0);
    EXPECT_DOUBLE_EQ(falling.block_spread_ps, 30.0);
    EXPECT_GT(rising.drift_ps, 25.0);
    EXPECT_LT(falling.drift_ps, -25.0);
    EXPECT_FALSE(rising.settled);
    EXPECT_FALSE(falling.settled);
}

TEST(Settling, BoundsAreInclusiveAndEachFails)
{
    // Quarter means 0, 20, 0, 0: spread at its bound, drift small
    const auto at_spread = settle(regular_pairs([](long k) { return k >= 18 && k < 37 ? 20.0 : 0.0; }));
    EXPECT_NEAR(at_spread.block_spread_ps, 20.0, 1e-9);
    EXPECT_LT(std::fabs(at_spread.drift_ps), 25.0);
    EXPECT_TRUE(at_spread.settled);
    const auto over_spread = settle(regular_pairs([](long k) { return k >= 18 && k < 37 ? 20.5 : 0.0; }));
    EXPECT_FALSE(over_spread.settled);

    // A linear error of 24 and of 26 ps over the window
    const auto under_drift = settle(regular_pairs([](long k) { return 24.0 * static_cast<double>(k) / 75.0; }));
    EXPECT_NEAR(under_drift.drift_ps, 24.0, 1e-6);
    EXPECT_LE(under_drift.block_spread_ps, 20.0);
    EXPECT_TRUE(under_drift.settled);
    const auto over_drift = settle(regular_pairs([](long k) { return 26.0 * static_cast<double>(k) / 75.0; }));
    EXPECT_LE(over_drift.block_spread_ps, 20.0);
    EXPECT_FALSE(over_drift.settled);
}

TEST(Settling, WorstIntervalKeepsLargerMagnitudeInBothOrders)
{
    struct Case {
        double first_ps;
        double second_ps;
        double worst_ps;
    };
    for (const auto& item : {Case{400.0, -250.0, 400.0}, Case{-250.0, 400.0, 400.0}, Case{-400.0, 250.0, -400.0},
                             Case{250.0, -400.0, -400.0}}) {
        auto made = regular_pairs([](long) { return 0.0; });
        step_edges(made, 20, item.first_ps);
        step_edges(made, 50, item.second_ps);
        const auto result = settle(made);
        EXPECT_NEAR(result.worst_interval_ps, item.worst_ps, 1e-3) << item.first_ps << ", " << item.second_ps;
        EXPECT_TRUE(result.settled);
    }
}

TEST(Settling, IntervalToleranceIsExclusiveOfAMissingPulse)
{
    auto near = regular_pairs([](long) { return 0.0; });
    step_edges(near, 30, 499.0);
    EXPECT_TRUE(settle(near).settled);
    auto beyond = regular_pairs([](long) { return 0.0; });
    step_edges(beyond, 30, -501.0);
    EXPECT_FALSE(settle(beyond).settled);
}

TEST(Settling, RefusesTooFewPairs)
{
    auto made = regular_pairs([](long) { return 0.0; });
    made.pairs.resize(7);
    try {
        settle(made);
        FAIL() << "no error for 7 pairs";
    } catch (const measure::MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("at least 8 pairs"), std::string::npos) << error.what();
    }
}
