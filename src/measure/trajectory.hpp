// Detector error trajectory
#pragma once

#include <cstddef>
#include <istream>
#include <optional>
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

// The first pair whose a edge a correction can move, after the first counted pair's code moved
// latency_cycles reference periods after its a edge
struct Reach {
    std::size_t first_pair = 0;
    double latency_cycles = 0.0;
};

struct Trajectory {
    std::vector<ErrorPair> pairs;
    std::optional<Reach> reach;
};

// Text file, one record a line, with '#' starting a comment: "pair INDEX TIME_S ERROR_S" for each
// pair, and at most one "reach FIRST_PAIR LATENCY_CYCLES", which the model writes.
void write_trajectory(std::ostream& output, const std::vector<ErrorPair>& pairs, const std::string& source);
void write_trajectory(std::ostream& output, const Trajectory& trajectory, const std::string& source,
                      const std::string& writer);
Trajectory parse_trajectory_records(std::istream& input);
Trajectory read_trajectory_records(const std::string& path);

// The pairs alone
std::vector<ErrorPair> parse_trajectory(std::istream& input);
std::vector<ErrorPair> read_trajectory(const std::string& path);

}  // namespace zebrel::measure
