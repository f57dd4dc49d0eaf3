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

// Text file, one record a line: "pair INDEX TIME_S ERROR_S", with '#' starting a comment.
void write_trajectory(std::ostream& output, const std::vector<ErrorPair>& pairs, const std::string& source);
std::vector<ErrorPair> parse_trajectory(std::istream& input);
std::vector<ErrorPair> read_trajectory(const std::string& path);

}  // namespace zebrel::measure
