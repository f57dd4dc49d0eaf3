// Model against transistor agreement
#pragma once

#include <cstddef>
#include <vector>

namespace zebrel::measure {

// 100 x RMS(model - transistor) / RMS(transistor) over the first pairs of two detector error
// trajectories (ps per counted pair, first counted pair first). Throws when either is shorter
// or the transistor trajectory has an RMS of zero.
double model_error_pct(const std::vector<double>& transistor_ps, const std::vector<double>& model_ps,
                       std::size_t pairs = 40);

}  // namespace zebrel::measure
