// Reference spur of the output clock
#pragma once

#include <cstddef>
#include <vector>

namespace zebrel::measure {

struct SpurSettings {
    double carrier_min_hz = 300e6;
    double carrier_max_hz = 1.2e9;
    double samples_per_period = 32.0;
};

struct SpurResult {
    double carrier_hz = 0.0;
    double upper_dbc = 0.0;
    double lower_dbc = 0.0;
    double spur_dbc = 0.0;
    double sample_hz = 0.0;
    std::size_t points = 0;
};

// Average a piecewise-linear signal over count consecutive intervals of length step from start.
std::vector<double> resample_average(const std::vector<double>& time, const std::vector<double>& value,
                                     double start, double step, std::size_t count);

std::vector<double> blackman_harris(std::size_t count);

// Larger sideband at carrier +- offset_hz over the carrier, in dBc, from [from, to].
SpurResult measure_spur(const std::vector<double>& time, const std::vector<double>& value,
                        double from, double to, double offset_hz, const SpurSettings& settings = {});

}  // namespace zebrel::measure
