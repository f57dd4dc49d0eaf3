// Threshold crossings
#pragma once

#include <vector>

namespace zebrel::measure {

// Rising crossings of threshold, interpolated linearly between samples. A crossing
// counts only after the signal has been below threshold - hysteresis since the last one.
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double hysteresis);

std::vector<double> edges_in_window(const std::vector<double>& edges, double from, double to);

}  // namespace zebrel::measure
