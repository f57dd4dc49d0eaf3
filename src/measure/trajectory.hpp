// Detector error trajectory
#pragma once

#include <cstddef>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "measure/phase.hpp"

namespace zebrel::measure {

// The first count pairs from the first a edge after the given time, each a edge paired with its
// nearest b edge. Throws when the run holds fewer.
std::vector<ErrorPair> error_trajectory(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                                        double after, std::size_t count, double reference_hz);

// Lock entry of a step response: every one of the last pairs lies within the lock bound. The
// worst error is the largest magnitude among those pairs, with its sign.
struct LockEntry {
    bool entered = false;
    double worst_ps = 0.0;
};

// Judge the last count pairs. Throws when there are fewer pairs, count is zero or the bound is
// not positive.
LockEntry lock_entry(const std::vector<ErrorPair>& pairs, std::size_t count, double lock_bound_ps);

// Text file, one record a line: "pair INDEX TIME_S ERROR_S", with '#' starting a comment.
void write_trajectory(std::ostream& output, const std::vector<ErrorPair>& pairs, const std::string& source);
std::vector<ErrorPair> parse_trajectory(std::istream& input);
std::vector<ErrorPair> read_trajectory(const std::string& path);

}  // namespace zebrel::measure
