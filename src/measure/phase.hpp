// Detector input phase error
#pragma once

#include <cstddef>
#include <vector>

namespace zebrel::measure {

// One comparison: the a edge's time and a - b in ps
struct ErrorPair {
    double time = 0.0;
    double error_ps = 0.0;
};

struct PhaseResult {
    std::vector<ErrorPair> errors;
    double mean_ps = 0.0;
    double worst_ps = 0.0;
    std::size_t pairs = 0;
    std::size_t expected_pairs = 0;
    bool locked = false;
};

// Pair one a edge with the nearest b edge. Throws when none lies within half a reference period.
ErrorPair pair_with_nearest(double a, const std::vector<double>& b_edges, double reference_hz);

// Pair every a edge inside [from, to] with the nearest b edge (b may lie just outside).
// Throws when an a edge has no b edge within half a reference period.
PhaseResult measure_phase(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                          double from, double to, double reference_hz, double lock_bound_ps);

// Least pair count of a locked window, the window's reference periods less one.
std::size_t expected_pairs(double from, double to, double reference_hz);

}  // namespace zebrel::measure
