// Time-interval error of a clock
#include "measure/jitter.hpp"

#include <algorithm>

#include "measure/waveform.hpp"

namespace zebrel::measure {

TieResult measure_tie(const std::vector<double>& edges)
{
    const std::size_t count = edges.size();
    if (count < 3)
        throw MeasureError("time-interval error needs at least 3 edges, got " + std::to_string(count));

    // Centre index and time before the fit to keep precision at microsecond offsets
    const double origin = edges.front();
    const double mean_index = 0.5 * static_cast<double>(count - 1);
    double mean_time = 0.0;
    for (double edge : edges)
        mean_time += edge - origin;
    mean_time /= static_cast<double>(count);

    // Fit edge time against index
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double index = static_cast<double>(k) - mean_index;
        covariance += index * (edges[k] - origin - mean_time);
        variance += index * index;
    }

    TieResult result;
    result.period_s = covariance / variance;
    result.error_ps.resize(count);
    for (std::size_t k = 0; k < count; ++k) {
        const double index = static_cast<double>(k) - mean_index;
        result.error_ps[k] = (edges[k] - origin - mean_time - result.period_s * index) * 1e12;
    }
    const auto [lowest, highest] = std::minmax_element(result.error_ps.begin(), result.error_ps.end());
    result.peak_to_peak_ps = *highest - *lowest;
    return result;
}

}  // namespace zebrel::measure
