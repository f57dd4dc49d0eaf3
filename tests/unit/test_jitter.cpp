// Limit-cycle time-interval error tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "measure/edges.hpp"
#include "measure/jitter.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

constexpr double kStop = 2.0e-6;
constexpr double kFrom = 0.5e-6;
constexpr double kTo = 2.0e-6;
constexpr double kClock = 600e6;
constexpr long kFirstInWindow = 300;
constexpr long kEdgesInWindow = 900;

// Build a pattern that reads the same backwards, so the fitted line has no slope of its own.
// The period must divide the 900 edges of the window. The square patterns spend a
// fifth of each period on the large excursion, so their mean is zero.
std::vector<double> palindromic(long period, const std::function<double(double)>& shape)
{
    std::vector<double> pattern(kEdgesInWindow);
    for (long j = 0; j < kEdgesInWindow; ++j) {
        const double phase = std::fmod((static_cast<double>(j) + 0.5) / static_cast<double>(period), 1.0);
        pattern[static_cast<std::size_t>(j)] = shape(std::fabs(phase - 0.5));
    }
    return pattern;
}

double peak_to_peak(const std::vector<double>& pattern)
{
    const auto [lowest, highest] = std::minmax_element(pattern.begin(), pattern.end());
    return *highest - *lowest;
}

// Displace rising edges by the pattern and falling edges by a different one
test::Shift pattern_shift(const std::vector<double>& pattern, double scale)
{
    return [pattern, scale](long k, double) {
        const long j = k - kFirstInWindow;
        if (j < 0 || j >= kEdgesInWindow)
            return 0.0;
        return scale * pattern[static_cast<std::size_t>(j)] * 1e-12;
    };
}

measure::TieResult tie_of(const test::Clock& clock, unsigned seed)
{
    const auto grid = test::spice_grid(kStop, {&clock}, seed);
    const auto waveform = test::sample({{"v(clk_out)", &clock}}, grid);
    const auto edges = measure::rising_edges(waveform.time, waveform.columns[0], 0.9, 0.18);
    const auto window = measure::edges_in_window(edges, kFrom, kTo);
    EXPECT_EQ(window.size(), static_cast<std::size_t>(kEdgesInWindow));
    return measure::measure_tie(window);
}

test::Clock patterned_clock(const std::vector<double>& pattern)
{
    const double period = 1.0 / kClock;
    return test::make_clock(kClock, 0.5, 0.25 * period, kStop, pattern_shift(pattern, 1.0),
                            pattern_shift(pattern, -2.0));
}

}  // namespace

TEST(LimitCycle, TriangularPattern)
{
    const auto pattern = palindromic(36, [](double distance) { return 15.0 * (4.0 * distance - 1.0); });
    const auto result = tie_of(patterned_clock(pattern), 21);
    std::printf("triangle: expected %.3f ps, read %.3f ps\n", peak_to_peak(pattern), result.peak_to_peak_ps);
    EXPECT_NEAR(result.peak_to_peak_ps, peak_to_peak(pattern), 0.1);
}

TEST(LimitCycle, SquarePatternHighExcursionLarger)
{
    const auto pattern = palindromic(20, [](double distance) { return distance < 0.11 ? 30.0 : -7.5; });
    const auto result = tie_of(patterned_clock(pattern), 22);
    EXPECT_NEAR(result.peak_to_peak_ps, 37.5, 0.1);
    const auto [lowest, highest] = std::minmax_element(result.error_ps.begin(), result.error_ps.end());
    EXPECT_NEAR(*highest, 30.0, 0.1);
    EXPECT_NEAR(*lowest, -7.5, 0.1);
}

TEST(LimitCycle, SquarePatternLowExcursionLarger)
{
    const auto pattern = palindromic(20, [](double distance) { return distance < 0.11 ? -30.0 : 7.5; });
    const auto result = tie_of(patterned_clock(pattern), 23);
    EXPECT_NEAR(result.peak_to_peak_ps, 37.5, 0.1);
    const auto [lowest, highest] = std::minmax_element(result.error_ps.begin(), result.error_ps.end());
    EXPECT_NEAR(*highest, 7.5, 0.1);
    EXPECT_NEAR(*lowest, -30.0, 0.1);
}

TEST(LimitCycle, RemovesFrequencyOffset)
{
    const auto clock = test::make_clock(600.37e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const auto grid = test::spice_grid(kStop, {&clock}, 24);
    const auto waveform = test::sample({{"v(clk_out)", &clock}}, grid);
    const auto edges = measure::edges_in_window(measure::rising_edges(waveform.time, waveform.columns[0], 0.9, 0.18),
                                                kFrom, kTo);
    const auto result = measure::measure_tie(edges);
    EXPECT_LT(result.peak_to_peak_ps, 0.05);
    EXPECT_NEAR(result.period_s, 1.0 / 600.37e6, 1e-16);
}

TEST(LimitCycle, RefusesTooFewEdges)
{
    EXPECT_THROW(measure::measure_tie({1e-9, 2e-9}), measure::MeasureError);
}
