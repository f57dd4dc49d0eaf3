// Settling of the detector error
#include "measure/settling.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "measure/waveform.hpp"

namespace zebrel::measure {

namespace {

constexpr std::size_t kBlocks = 4;
constexpr std::size_t kLeastPairs = 2 * kBlocks;

}  // namespace

SettlingResult measure_settling(const std::vector<ErrorPair>& pairs, const std::vector<double>& a_edges,
                                double from, double to, double data_start, double data_end, double reference_hz,
                                const SettlingBounds& bounds)
{
    if (!(reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    if (!(to > from))
        throw MeasureError("settling window is empty");
    const std::size_t count = pairs.size();
    if (count < kLeastPairs)
        throw MeasureError("settling test needs at least " + std::to_string(kLeastPairs) + " pairs in the window, got " +
                           std::to_string(count));

    SettlingResult result;

    // Average the error over four equal blocks of pairs
    for (std::size_t block = 0; block < kBlocks; ++block) {
        const std::size_t first = block * count / kBlocks;
        const std::size_t last = (block + 1) * count / kBlocks;
        double sum = 0.0;
        for (std::size_t k = first; k < last; ++k)
            sum += pairs[k].error_ps;
        result.block_mean_ps[block] = sum / static_cast<double>(last - first);
    }
    const auto [lowest, highest] = std::minmax_element(result.block_mean_ps.begin(), result.block_mean_ps.end());
    result.block_spread_ps = *highest - *lowest;

    // Fit a straight line to error against time, centred to keep precision
    double mean_time = 0.0;
    double mean_error = 0.0;
    for (const auto& pair : pairs) {
        mean_time += pair.time - from;
        mean_error += pair.error_ps;
    }
    mean_time /= static_cast<double>(count);
    mean_error /= static_cast<double>(count);
    double covariance = 0.0;
    double variance = 0.0;
    for (const auto& pair : pairs) {
        const double time = pair.time - from - mean_time;
        covariance += time * (pair.error_ps - mean_error);
        variance += time * time;
    }
    if (!(variance > 0.0))
        throw MeasureError("settling test found every pair at one time");
    const double slope = covariance / variance;
    result.slope_ps_per_us = slope * 1e-6;
    result.drift_ps = slope * (to - from);

    // Compare each clk_fb interval that touches the window with one reference period
    const double period_ps = 1e12 / reference_hz;
    auto keep = [&](double interval_s) {
        const double deviation = interval_s * 1e12 - period_ps;
        if (result.intervals == 0 || std::fabs(deviation) > std::fabs(result.worst_interval_ps))
            result.worst_interval_ps = deviation;
        ++result.intervals;
    };
    const auto first = std::lower_bound(a_edges.begin(), a_edges.end(), from);
    const auto last = std::upper_bound(a_edges.begin(), a_edges.end(), to);
    if (first == last)
        throw MeasureError("settling test found no a edge in the window");
    for (auto edge = first; edge != last; ++edge)
        if (edge != a_edges.begin())
            keep(*edge - *(edge - 1));
    if (last != a_edges.end())
        keep(*last - *(last - 1));

    // Count a gap at either end of the data only when it already exceeds a period
    if (first == a_edges.begin() && *first - data_start > 1.0 / reference_hz)
        keep(*first - data_start);
    if (last == a_edges.end() && data_end - *(last - 1) > 1.0 / reference_hz)
        keep(data_end - *(last - 1));

    result.settled = result.block_spread_ps <= bounds.block_spread_ps && std::fabs(result.drift_ps) <= bounds.drift_ps &&
                     std::fabs(result.worst_interval_ps) <= bounds.interval_tolerance_ps;
    return result;
}

}  // namespace zebrel::measure
