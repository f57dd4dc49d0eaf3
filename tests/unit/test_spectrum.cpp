// Reference spur tests
#include <gtest/gtest.h>

#include <cmath>

#include "measure/spectrum.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

constexpr double kStop = 2.0e-6;
constexpr double kFrom = 0.5e-6;
constexpr double kTo = 2.0e-6;
constexpr double kReference = 50e6;

measure::SpurResult spur_of(const test::Clock& clock, unsigned seed)
{
    const auto grid = test::spice_grid(kStop, {&clock}, seed);
    const auto waveform = test::sample({{"v(clk_out)", &clock}}, grid);
    return measure::measure_spur(waveform.time, waveform.columns[0], kFrom, kTo, kReference);
}

// Fundamental of a 50% trapezoid with linear edges of the given width
double fundamental(double swing, double frequency, double ramp)
{
    const double pi = std::acos(-1.0);
    const double x = pi * frequency * ramp;
    return 2.0 * swing / pi * std::sin(x) / x;
}

struct ModulationCase {
    double carrier_hz;
    double peak_s;
    double expected_dbc;
};

class SpurModulation : public testing::TestWithParam<ModulationCase> {};

}  // namespace

TEST_P(SpurModulation, ReadsSidebandOfKnownModulation)
{
    const auto& param = GetParam();
    const auto shift = test::phase_modulation(param.peak_s, kReference, 0.7);
    const auto clock = test::make_clock(param.carrier_hz, 0.5, 0.3e-9, kStop, shift, shift);
    const auto result = spur_of(clock, 11);
    std::printf("carrier %.4f MHz, peak %.0f ps: upper %.3f, lower %.3f dBc (exact %.3f)\n", result.carrier_hz / 1e6,
                param.peak_s * 1e12, result.upper_dbc, result.lower_dbc,
                test::phase_modulation_dbc(param.carrier_hz, param.peak_s));

    EXPECT_NEAR(result.spur_dbc, param.expected_dbc, 0.3);
    EXPECT_NEAR(result.spur_dbc, test::phase_modulation_dbc(param.carrier_hz, param.peak_s), 0.1);
    EXPECT_NEAR(result.upper_dbc, result.lower_dbc, 0.1);
    EXPECT_NEAR(result.carrier_hz, param.carrier_hz, 0.05e6);
}

INSTANTIATE_TEST_SUITE_P(Carriers, SpurModulation,
                         testing::Values(ModulationCase{600e6, 8e-12, -36.4}, ModulationCase{600e6, 12e-12, -32.9},
                                         ModulationCase{601.3e6, 8e-12, -36.4}, ModulationCase{601.3e6, 12e-12, -32.9},
                                         ModulationCase{600.333e6, 8e-12, -36.4},
                                         ModulationCase{600.333e6, 12e-12, -32.9}),
                         [](const testing::TestParamInfo<ModulationCase>& info) {
                             const auto kilohertz = static_cast<long>(std::lround(info.param.carrier_hz / 1e3));
                             const auto picoseconds = static_cast<long>(std::lround(info.param.peak_s * 1e12));
                             return std::to_string(kilohertz) + "kHz_" + std::to_string(picoseconds) + "ps";
                         });

TEST(Spur, PicksUpperSidebandWhenLarger)
{
    const double carrier = 600e6;
    auto clock = test::make_clock(carrier, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const double amplitude = fundamental(1.8, carrier, clock.ramp);
    clock.tones = {{carrier + kReference, amplitude * std::pow(10.0, -30.0 / 20.0), 0.3},
                   {carrier - kReference, amplitude * std::pow(10.0, -40.0 / 20.0), 1.1}};
    const auto result = spur_of(clock, 12);

    EXPECT_NEAR(result.upper_dbc, -30.0, 0.2);
    EXPECT_NEAR(result.lower_dbc, -40.0, 0.2);
    EXPECT_NEAR(result.spur_dbc, -30.0, 0.2);
}

TEST(Spur, PicksLowerSidebandWhenLarger)
{
    const double carrier = 601.3e6;
    auto clock = test::make_clock(carrier, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const double amplitude = fundamental(1.8, carrier, clock.ramp);
    clock.tones = {{carrier + kReference, amplitude * std::pow(10.0, -40.0 / 20.0), 0.3},
                   {carrier - kReference, amplitude * std::pow(10.0, -30.0 / 20.0), 1.1}};
    const auto result = spur_of(clock, 13);

    EXPECT_NEAR(result.upper_dbc, -40.0, 0.2);
    EXPECT_NEAR(result.lower_dbc, -30.0, 0.2);
    EXPECT_NEAR(result.spur_dbc, -30.0, 0.2);
}

TEST(Spur, TakesFundamentalOverSecondHarmonic)
{
    // Use 30% duty so the second harmonic at 900 MHz carries twice the relative sideband
    const double carrier = 450e6;
    const auto shift = test::phase_modulation(8e-12, kReference, 0.2);
    const auto clock = test::make_clock(carrier, 0.3, 0.3e-9, kStop, shift, shift);
    const auto result = spur_of(clock, 14);

    EXPECT_NEAR(result.carrier_hz, carrier, 0.05e6);
    EXPECT_NEAR(result.spur_dbc, test::phase_modulation_dbc(carrier, 8e-12), 0.1);
}

TEST(Spur, CleanClockHasNoSpur)
{
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const auto result = spur_of(clock, 15);
    EXPECT_LT(result.spur_dbc, -60.0);
}

TEST(Spur, RefusesWindowTooShortToPartLines)
{
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, kStop, test::no_shift(), test::no_shift());
    const auto grid = test::spice_grid(kStop, {&clock}, 16);
    const auto waveform = test::sample({{"v(clk_out)", &clock}}, grid);
    EXPECT_THROW(measure::measure_spur(waveform.time, waveform.columns[0], kFrom, kFrom + 100e-9, kReference),
                 measure::MeasureError);
}

TEST(Resample, AveragesPiecewiseLinearSignal)
{
    // Sample v = t^2 coarsely; the reference averages integrate the same straight segments
    const std::vector<double> time{0.0, 0.1, 0.35, 0.5, 0.9, 1.0};
    std::vector<double> value;
    for (double t : time)
        value.push_back(t * t);
    const auto average = measure::resample_average(time, value, 0.05, 0.2, 4);

    auto segment_integral = [&](double a, double b) {
        double sum = 0.0;
        for (std::size_t j = 0; j + 1 < time.size(); ++j) {
            const double lo = std::max(a, time[j]);
            const double hi = std::min(b, time[j + 1]);
            if (hi <= lo)
                continue;
            const double slope = (value[j + 1] - value[j]) / (time[j + 1] - time[j]);
            const double at_lo = value[j] + slope * (lo - time[j]);
            const double at_hi = value[j] + slope * (hi - time[j]);
            sum += 0.5 * (at_lo + at_hi) * (hi - lo);
        }
        return sum;
    };
    ASSERT_EQ(average.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
        const double a = 0.05 + 0.2 * static_cast<double>(k);
        EXPECT_NEAR(average[k], segment_integral(a, a + 0.2) / 0.2, 1e-12) << "interval " << k;
    }
}

TEST(Resample, RefusesIntervalOutsideData)
{
    const std::vector<double> time{0.0, 1.0};
    const std::vector<double> value{0.0, 1.0};
    EXPECT_THROW(measure::resample_average(time, value, 0.5, 0.2, 4), measure::MeasureError);
}
