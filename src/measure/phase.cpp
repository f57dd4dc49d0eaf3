// Detector input phase error
#include "measure/phase.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/waveform.hpp"

namespace zebrel::measure {

std::size_t expected_pairs(double from, double to, double reference_hz)
{
    // Allow for rounding of a window that holds a whole number of periods
    const double periods = std::floor((to - from) * reference_hz + 1e-6);
    return periods >= 1.0 ? static_cast<std::size_t>(periods) - 1 : 0;
}

ErrorPair pair_with_nearest(double a, const std::vector<double>& b_edges, double reference_hz)
{
    if (!(reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    if (b_edges.empty())
        throw MeasureError("b has no rising edge");

    // Find the nearest b edge on either side
    auto after = std::lower_bound(b_edges.begin(), b_edges.end(), a);
    double nearest = 0.0;
    if (after == b_edges.end())
        nearest = b_edges.back();
    else if (after == b_edges.begin())
        nearest = *after;
    else
        nearest = (*after - a < a - *(after - 1)) ? *after : *(after - 1);

    const double half_period = 0.5 / reference_hz;
    const double difference = a - nearest;
    if (std::fabs(difference) > half_period) {
        std::ostringstream message;
        message << "a edge at " << a * 1e9 << " ns has no b edge within " << half_period * 1e9 << " ns";
        throw MeasureError(message.str());
    }
    return {a, difference * 1e12};
}

PhaseResult measure_phase(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                          double from, double to, double reference_hz, double lock_bound_ps)
{
    if (!(reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    if (b_edges.empty())
        throw MeasureError("b has no rising edge");

    const auto window_edges = edges_in_window(a_edges, from, to);

    PhaseResult result;
    result.expected_pairs = expected_pairs(from, to, reference_hz);
    double sum = 0.0;
    bool within_bound = true;

    for (double a : window_edges) {
        const auto pair = pair_with_nearest(a, b_edges, reference_hz);

        // Accumulate the mean and keep the worst magnitude with its sign
        sum += pair.error_ps;
        if (result.pairs == 0 || std::fabs(pair.error_ps) > std::fabs(result.worst_ps))
            result.worst_ps = pair.error_ps;
        if (std::fabs(pair.error_ps) > lock_bound_ps)
            within_bound = false;
        result.errors.push_back(pair);
        ++result.pairs;
    }

    if (result.pairs > 0)
        result.mean_ps = sum / static_cast<double>(result.pairs);
    result.locked = result.pairs > 0 && within_bound && result.pairs >= result.expected_pairs;
    return result;
}

}  // namespace zebrel::measure
