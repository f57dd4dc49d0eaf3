// Reference spur of the output clock
#include "measure/spectrum.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <memory>
#include <sstream>

#include "measure/waveform.hpp"

namespace zebrel::measure {

namespace {

// Half width of a line in bins. The four-term Blackman-Harris main lobe spans 4 bins
// each side, and one more bin covers a line that falls between two bins.
constexpr long kLobeBins = 5;

struct FftwFree {
    void operator()(void* memory) const { fftw_free(memory); }
};

double lobe_power(const std::vector<double>& power, long center)
{
    const long first = std::max(0L, center - kLobeBins);
    const long last = std::min(static_cast<long>(power.size()) - 1, center + kLobeBins);
    double sum = 0.0;
    for (long k = first; k <= last; ++k)
        sum += power[static_cast<std::size_t>(k)];
    return sum;
}

}  // namespace

std::vector<double> resample_average(const std::vector<double>& time, const std::vector<double>& value,
                                     double start, double step, std::size_t count)
{
    const std::size_t size = time.size();
    if (size < 2 || value.size() != size)
        throw MeasureError("resampling needs at least two samples");
    const double stop = start + step * static_cast<double>(count);
    const double slack = 1e-9 * step;
    if (start < time.front() - slack || stop > time.back() + slack)
        throw MeasureError("resampling interval lies outside the data");

    // Integrate one segment from its start to a point inside it
    auto partial = [&](std::size_t j, double point) {
        const double span = point - time[j];
        const double slope = (value[j + 1] - value[j]) / (time[j + 1] - time[j]);
        return value[j] * span + 0.5 * slope * span * span;
    };

    std::size_t j = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), start) - time.begin());
    j = std::min(j == 0 ? 0 : j - 1, size - 2);
    double done = -partial(j, start);
    double previous = 0.0;

    // Walk the boundaries, carrying the integral over whole segments
    std::vector<double> average(count);
    for (std::size_t k = 0; k < count; ++k) {
        const double boundary = start + step * static_cast<double>(k + 1);
        while (j + 2 < size && boundary > time[j + 1]) {
            done += partial(j, time[j + 1]);
            ++j;
        }
        const double integral = done + partial(j, boundary);
        average[k] = (integral - previous) / step;
        previous = integral;
    }
    return average;
}

std::vector<double> blackman_harris(std::size_t count)
{
    const double pi = std::acos(-1.0);
    std::vector<double> window(count);
    for (std::size_t n = 0; n < count; ++n) {
        const double x = 2.0 * pi * static_cast<double>(n) / static_cast<double>(count);
        window[n] = 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2.0 * x) - 0.01168 * std::cos(3.0 * x);
    }
    return window;
}

SpurResult measure_spur(const std::vector<double>& time, const std::vector<double>& value,
                        double from, double to, double offset_hz, const SpurSettings& settings)
{
    if (!(offset_hz > 0.0))
        throw MeasureError("spur offset must be positive");
    if (!(settings.carrier_max_hz > settings.carrier_min_hz && settings.carrier_min_hz > 0.0))
        throw MeasureError("carrier search range is empty");

    // Choose a uniform grid fine enough for the fastest carrier
    SpurResult result;
    result.sample_hz = settings.samples_per_period * settings.carrier_max_hz;
    const double step = 1.0 / result.sample_hz;
    const std::size_t count = static_cast<std::size_t>(std::floor((to - from) * result.sample_hz));
    const double bin_hz = result.sample_hz / static_cast<double>(count);
    if (count < 16 || offset_hz / bin_hz < 2.0 * kLobeBins + 2.0) {
        std::ostringstream message;
        message << "window of " << (to - from) * 1e9 << " ns is too short to part lines " << offset_hz / 1e6 << " MHz apart";
        throw MeasureError(message.str());
    }
    if (settings.carrier_max_hz + offset_hz + kLobeBins * bin_hz >= 0.5 * result.sample_hz)
        throw MeasureError("sample rate too low for the carrier search range");
    result.points = count;

    // Area-sample the waveform, which also suppresses aliased harmonics
    auto samples = resample_average(time, value, from, step, count);
    double mean = 0.0;
    for (double sample : samples)
        mean += sample;
    mean /= static_cast<double>(count);
    const auto window = blackman_harris(count);

    // Transform the windowed samples
    const std::size_t bins = count / 2 + 1;
    std::unique_ptr<double, FftwFree> input(static_cast<double*>(fftw_malloc(sizeof(double) * count)));
    std::unique_ptr<fftw_complex, FftwFree> output(static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * bins)));
    if (!input || !output)
        throw MeasureError("cannot allocate FFT buffers");
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(count), input.get(), output.get(), FFTW_ESTIMATE);
    if (plan == nullptr)
        throw MeasureError("cannot plan the FFT");
    for (std::size_t n = 0; n < count; ++n)
        input.get()[n] = (samples[n] - mean) * window[n];
    fftw_execute(plan);
    fftw_destroy_plan(plan);

    std::vector<double> power(bins);
    for (std::size_t k = 0; k < bins; ++k) {
        const double re = output.get()[k][0];
        const double im = output.get()[k][1];
        power[k] = re * re + im * im;
    }

    // Find the strongest bin in the carrier range
    const long low = static_cast<long>(std::ceil(settings.carrier_min_hz / bin_hz));
    const long high = std::min(static_cast<long>(std::floor(settings.carrier_max_hz / bin_hz)), static_cast<long>(bins) - 1);
    long peak = low;
    for (long k = low; k <= high; ++k)
        if (power[static_cast<std::size_t>(k)] > power[static_cast<std::size_t>(peak)])
            peak = k;
    const double carrier_power = lobe_power(power, peak);
    if (!(carrier_power > 0.0))
        throw MeasureError("no carrier between " + std::to_string(settings.carrier_min_hz / 1e6) + " and " +
                           std::to_string(settings.carrier_max_hz / 1e6) + " MHz");

    // Place the carrier at the centroid of its lobe
    double weighted = 0.0;
    const long last_bin = static_cast<long>(bins) - 1;
    for (long k = std::max(0L, peak - kLobeBins); k <= std::min(last_bin, peak + kLobeBins); ++k)
        weighted += static_cast<double>(k) * power[static_cast<std::size_t>(k)];
    const double carrier_bin = weighted / carrier_power;
    result.carrier_hz = carrier_bin * bin_hz;

    // Sum each sideband over its lobe at carrier +- offset
    const double offset_bins = offset_hz / bin_hz;
    const long upper = std::lround(carrier_bin + offset_bins);
    const long lower = std::lround(carrier_bin - offset_bins);
    const double upper_power = lobe_power(power, upper);
    const double lower_power = lobe_power(power, lower);
    const double floor_power = carrier_power * 1e-30;
    result.upper_dbc = 10.0 * std::log10(std::max(upper_power, floor_power) / carrier_power);
    result.lower_dbc = 10.0 * std::log10(std::max(lower_power, floor_power) / carrier_power);
    result.spur_dbc = std::max(result.upper_dbc, result.lower_dbc);
    return result;
}

}  // namespace zebrel::measure
