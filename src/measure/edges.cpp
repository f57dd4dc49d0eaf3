// Threshold crossings
#include "measure/edges.hpp"

#include <algorithm>

#include "measure/waveform.hpp"

namespace zebrel::measure {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis)
{
    if (time.size() != value.size())
        throw MeasureError("time and value columns differ in length");
    if (hysteresis < 0.0)
        throw MeasureError("negative hysteresis");

    std::vector<double> edges;
    const double arm_level = threshold - hysteresis;
    bool armed = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (value[i] <= arm_level)
            armed = true;
        if (i == 0 || !armed)
            continue;

        // Interpolate where the sample pair straddles the threshold
        const double before = value[i - 1];
        const double after = value[i];
        if (before < threshold && after >= threshold) {
            const double share = (threshold - before) / (after - before);
            edges.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
            armed = false;
        }
    }
    return edges;
}

std::vector<double> edges_in_window(const std::vector<double>& edges, double from, double to)
{
    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    auto last = std::upper_bound(edges.begin(), edges.end(), to);
    return std::vector<double>(first, last);
}

}  // namespace zebrel::measure
