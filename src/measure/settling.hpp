// Settling of the detector error
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "measure/phase.hpp"

namespace zebrel::measure {

// Bounds for a window of about 75 pairs (1.5 us at 50 MHz). A square, triangular or sine limit
// cycle of 48 ps peak to peak (one detector LSB each side of zero, above the 45 ps limit) with
// any phase and a period of up to 20 reference cycles reads at most 18 ps of spread and 21 ps of
// drift. A ramp from -90 to 0 ps over the window reads 68 ps of spread and 90 ps of drift.
struct SettlingBounds {
    // Largest difference between the error means of the window's four quarters
    double block_spread_ps = 20.0;

    // Largest change of the fitted straight line over the window
    double drift_ps = 25.0;

    // Two errors inside the 100 ps lock bound differ by at most 200 ps, so a locked clk_fb
    // interval lies within 200 ps of the reference period. A missing pulse adds a whole period,
    // an extra pulse leaves one part of at most half a period, and a divider slip moves an edge
    // by one DCO cycle, at least 1.33 ns at 750 MHz.
    double interval_tolerance_ps = 500.0;
};

struct SettlingResult {
    std::array<double, 4> block_mean_ps{};
    double block_spread_ps = 0.0;
    double slope_ps_per_us = 0.0;
    double drift_ps = 0.0;
    double worst_interval_ps = 0.0;
    std::size_t intervals = 0;
    bool settled = false;
};

// Judge the window [from, to] from its pairs (in time order) and from every a edge of the run,
// whose data span data_start to data_end. The worst interval is the clk_fb interval furthest
// from one reference period, less that period, with its sign. An interval that runs past either
// end of the data counts from that end, so a missing last pulse is seen too.
SettlingResult measure_settling(const std::vector<ErrorPair>& pairs, const std::vector<double>& a_edges,
                                double from, double to, double data_start, double data_end, double reference_hz,
                                const SettlingBounds& bounds = {});

}  // namespace zebrel::measure
