// Model against transistor agreement
#pragma once

#include <cstddef>
#include <vector>

#include "measure/trajectory.hpp"

namespace zebrel::measure {

// 100 x RMS(model - transistor) / RMS(transistor) over pairs first to pairs - 1 of two detector
// error trajectories (ps per counted pair, first counted pair first). Throws when either is
// shorter, the window is empty or the transistor trajectory has an RMS of zero in it.
double model_error_pct(const std::vector<double>& transistor_ps, const std::vector<double>& model_ps,
                       std::size_t pairs = 40, std::size_t first = 0);

struct Agreement {
    double error_pct = 0.0;
    std::size_t first_pair = 0;
    std::size_t pairs = 0;
};

// The agreement over the pairs that a correction can reach, from the first pair of the model's
// reach record on. Throws when the model trajectory has no reach record.
Agreement model_agreement(const Trajectory& transistor, const Trajectory& model, std::size_t pairs = 40);

}  // namespace zebrel::measure
