// Closed-loop figures from one waveform
#include "measure/loop.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/jitter.hpp"
#include "measure/phase.hpp"
#include "measure/settling.hpp"
#include "measure/spectrum.hpp"
#include "measure/trajectory.hpp"

namespace zebrel::measure {

namespace {

// Hysteresis of the edge finder, as a share of the supply
constexpr double kHysteresisShare = 0.1;

std::string too_few(const std::string& column, std::size_t found, std::size_t needed, const std::string& reason)
{
    return "column '" + column + "' has " + std::to_string(found) + " rising edges in the window, fewer than " +
           std::to_string(needed) + " (" + reason + ")";
}

void check_supply(double vdd)
{
    if (!(vdd > 0.0))
        throw MeasureError("supply voltage must be positive");
}

std::vector<double> edges_of(const Waveform& waveform, const std::string& column, double vdd)
{
    return rising_edges(waveform.time, waveform.column(column), 0.5 * vdd, kHysteresisShare * vdd);
}

}  // namespace

LoopResult measure_loop(const Waveform& waveform, const LoopSettings& settings)
{
    // Check the columns, the settings and the window
    waveform.require_columns({settings.clock_column, settings.a_column, settings.b_column});
    check_supply(settings.vdd);
    if (!(settings.reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    if (!(settings.lock_bound_ps > 0.0))
        throw MeasureError("lock bound must be positive");
    if (!(settings.to > settings.from)) {
        std::ostringstream message;
        message << "window end " << settings.to << " s is not after its start " << settings.from << " s";
        throw MeasureError(message.str());
    }
    if (settings.from < waveform.time.front() || settings.to > waveform.time.back()) {
        std::ostringstream message;
        message << "window " << settings.from << " to " << settings.to << " s lies outside the data ("
                << waveform.time.front() << " to " << waveform.time.back() << " s)";
        throw MeasureError(message.str());
    }

    // Find rising edges at half the supply
    const auto& clock = waveform.column(settings.clock_column);
    const auto clock_all = edges_of(waveform, settings.clock_column, settings.vdd);
    const auto a_all = edges_of(waveform, settings.a_column, settings.vdd);
    const auto b_all = edges_of(waveform, settings.b_column, settings.vdd);
    const auto clock_window = edges_in_window(clock_all, settings.from, settings.to);
    const auto a_window = edges_in_window(a_all, settings.from, settings.to);
    const auto b_window = edges_in_window(b_all, settings.from, settings.to);

    // Refuse a window whose edges cannot give the figures
    const SpurSettings spur_settings;
    const double window = settings.to - settings.from;
    const auto clock_needed = static_cast<std::size_t>(std::max(3.0, std::floor(window * spur_settings.carrier_min_hz) - 1.0));
    if (clock_window.size() < clock_needed)
        throw MeasureError(too_few(settings.clock_column, clock_window.size(), clock_needed, "slowest carrier searched"));
    const auto pairs_needed = expected_pairs(settings.from, settings.to, settings.reference_hz);
    const auto b_needed = std::max<std::size_t>(2, pairs_needed);
    if (b_window.size() < b_needed)
        throw MeasureError(too_few(settings.b_column, b_window.size(), b_needed, "reference periods in the window"));
    if (a_window.size() < 2)
        throw MeasureError(too_few(settings.a_column, a_window.size(), 2, "a phase error needs pairs"));

    // Measure the figures
    LoopResult result;
    const auto phase = measure_phase(a_all, b_all, settings.from, settings.to, settings.reference_hz, settings.lock_bound_ps);
    const auto spur = measure_spur(waveform.time, clock, settings.from, settings.to, settings.reference_hz, spur_settings);
    const auto tie = measure_tie(clock_window);
    result.settling = measure_settling(phase.errors, a_all, settings.from, settings.to, waveform.time.front(),
                                       waveform.time.back(), settings.reference_hz, settings.settling);

    result.locked = phase.locked && result.settling.settled;
    result.static_phase_error_ps = phase.mean_ps;
    result.worst_phase_error_ps = phase.worst_ps;
    result.pairs = phase.pairs;
    result.expected_pairs = phase.expected_pairs;
    result.ref_spur_dbc = spur.spur_dbc;
    result.upper_spur_dbc = spur.upper_dbc;
    result.lower_spur_dbc = spur.lower_dbc;
    result.carrier_hz = spur.carrier_hz;
    result.limit_cycle_pp_ps = tie.peak_to_peak_ps;
    result.clock_edges = clock_window.size();
    result.a_edges = a_window.size();
    result.b_edges = b_window.size();
    return result;
}

std::vector<ErrorPair> loop_trajectory(const Waveform& waveform, const LoopSettings& settings, double after,
                                       std::size_t count)
{
    waveform.require_columns({settings.a_column, settings.b_column});
    check_supply(settings.vdd);
    if (!(settings.reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    const auto a_all = edges_of(waveform, settings.a_column, settings.vdd);
    const auto b_all = edges_of(waveform, settings.b_column, settings.vdd);
    return error_trajectory(a_all, b_all, after, count, settings.reference_hz);
}

}  // namespace zebrel::measure
