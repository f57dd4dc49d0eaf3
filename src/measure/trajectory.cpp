// Detector error trajectory
#include "measure/trajectory.hpp"
#include "measure/text.hpp"

#include <algorithm>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

#include "measure/waveform.hpp"

namespace zebrel::measure {

std::vector<ErrorPair> error_trajectory(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                                        double after, std::size_t count, double reference_hz)
{
    if (count == 0)
        throw MeasureError("a trajectory needs at least one pair");

    // Take the a edges that follow the given time
    const auto first = std::upper_bound(a_edges.begin(), a_edges.end(), after);
    const auto available = static_cast<std::size_t>(a_edges.end() - first);
    if (available < count) {
        std::ostringstream message;
        message << "a has " << available << " rising edges after " << after * 1e9 << " ns, fewer than the " << count
                << " pairs asked for";
        throw MeasureError(message.str());
    }

    std::vector<ErrorPair> pairs;
    for (auto edge = first; edge != first + static_cast<long>(count); ++edge)
        pairs.push_back(pair_with_nearest(*edge, b_edges, reference_hz));
    return pairs;
}

LockEntry lock_entry(const std::vector<ErrorPair>& pairs, std::size_t count, double lock_bound_ps)
{
    if (count == 0)
        throw MeasureError("lock entry needs at least one pair");
    if (!(lock_bound_ps > 0.0))
        throw MeasureError("lock bound must be positive");
    if (pairs.size() < count) {
        std::ostringstream message;
        message << "lock entry needs the last " << count << " pairs, the trajectory has " << pairs.size();
        throw MeasureError(message.str());
    }

    LockEntry entry;
    entry.entered = true;
    for (auto pair = pairs.end() - static_cast<long>(count); pair != pairs.end(); ++pair) {
        if (pair == pairs.end() - static_cast<long>(count) || std::fabs(pair->error_ps) > std::fabs(entry.worst_ps))
            entry.worst_ps = pair->error_ps;
        if (!(std::fabs(pair->error_ps) <= lock_bound_ps))
            entry.entered = false;
    }
    return entry;
}

void write_trajectory(std::ostream& output, const std::vector<ErrorPair>& pairs, const std::string& source)
{
    write_trajectory(output, Trajectory{pairs, std::nullopt}, source, "zebrel-measure");
}

void write_trajectory(std::ostream& output, const Trajectory& trajectory, const std::string& source,
                      const std::string& writer)
{
    output << "# Zebrel detector error trajectory, a - b of each counted pair, written by " << writer << "\n";
    output << "# from " << source << "\n";
    char line[96];
    if (trajectory.reach) {
        output << "# reach FIRST_PAIR LATENCY_CYCLES\n";
        std::snprintf(line, sizeof line, "reach %zu %.4f\n", trajectory.reach->first_pair,
                      trajectory.reach->latency_cycles);
        output << line;
    }
    output << "# pair INDEX TIME_S ERROR_S\n";
    for (std::size_t k = 0; k < trajectory.pairs.size(); ++k) {
        std::snprintf(line, sizeof line, "pair %zu %.12e %.6e\n", k, trajectory.pairs[k].time,
                      trajectory.pairs[k].error_ps * 1e-12);
        output << line;
    }
}

namespace {

ErrorPair pair_record(const std::vector<std::string>& fields, const std::vector<ErrorPair>& pairs,
                      const std::string& label)
{
    if (fields.size() != 4)
        throw MeasureError(label + "has " + std::to_string(fields.size()) + " fields, a pair record has 4");
    double index = 0.0;
    ErrorPair pair;
    double error_s = 0.0;
    if (!parse_number(fields[1], index) || !parse_number(fields[2], pair.time) || !parse_number(fields[3], error_s))
        throw MeasureError(label + "cannot read the pair record's numbers");
    if (index != static_cast<double>(pairs.size()))
        throw MeasureError(label + "pair " + fields[1] + " where pair " + std::to_string(pairs.size()) + " was due");
    if (!pairs.empty() && !(pair.time > pairs.back().time))
        throw MeasureError(label + "time does not increase");
    pair.error_ps = error_s * 1e12;
    return pair;
}

// A correction reaches no pair before one latency has passed, and pair 0 never
Reach reach_record(const std::vector<std::string>& fields, const std::string& label)
{
    if (fields.size() != 3)
        throw MeasureError(label + "has " + std::to_string(fields.size()) + " fields, a reach record has 3");
    double first = 0.0;
    Reach reach;
    if (!parse_number(fields[1], first) || !parse_number(fields[2], reach.latency_cycles))
        throw MeasureError(label + "cannot read the reach record's numbers");
    if (first != std::floor(first) || first < 1.0 || first > 1e6)
        throw MeasureError(label + "reach needs a whole first pair of 1 or more, got " + fields[1]);
    if (!(reach.latency_cycles > 0.0) || !(first > reach.latency_cycles))
        throw MeasureError(label + "reach gives pair " + fields[1] + " after a latency of " + fields[2] +
                           " cycles, which a correction cannot reach");
    reach.first_pair = static_cast<std::size_t>(first);
    return reach;
}

}  // namespace

Trajectory parse_trajectory_records(std::istream& input)
{
    Trajectory trajectory;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const auto label = "line " + std::to_string(number) + ": ";

        // Split the fields, without the comment
        const auto fields = record_fields(line);
        if (fields.empty())
            continue;

        // Read one pair or reach record
        if (fields[0] == "pair") {
            trajectory.pairs.push_back(pair_record(fields, trajectory.pairs, label));
        } else if (fields[0] == "reach") {
            if (trajectory.reach)
                throw MeasureError(label + "a second reach record");
            trajectory.reach = reach_record(fields, label);
        } else {
            throw MeasureError(label + "record '" + fields[0] + "' is neither 'pair' nor 'reach'");
        }
    }
    if (trajectory.pairs.empty())
        throw MeasureError("trajectory holds no pair");
    return trajectory;
}

Trajectory read_trajectory_records(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(std::string("cannot open file (") + std::strerror(errno) + ")");
    return parse_trajectory_records(input);
}

std::vector<ErrorPair> parse_trajectory(std::istream& input)
{
    return parse_trajectory_records(input).pairs;
}

std::vector<ErrorPair> read_trajectory(const std::string& path)
{
    return read_trajectory_records(path).pairs;
}

}  // namespace zebrel::measure
