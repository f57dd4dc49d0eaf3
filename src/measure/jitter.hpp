// Time-interval error of a clock
#pragma once

#include <vector>

namespace zebrel::measure {

struct TieResult {
    double peak_to_peak_ps = 0.0;
    double period_s = 0.0;
    std::vector<double> error_ps;
};

// Edge times less a least-squares line through edge index.
TieResult measure_tie(const std::vector<double>& edges);

}  // namespace zebrel::measure
