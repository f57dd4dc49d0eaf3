// Closed-loop figures from one waveform
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "measure/phase.hpp"
#include "measure/settling.hpp"
#include "measure/waveform.hpp"

namespace zebrel::measure {

struct LoopSettings {
    double from = 0.0;
    double to = 0.0;
    double reference_hz = 50e6;
    double vdd = 0.0;
    double lock_bound_ps = 100.0;
    std::string clock_column = "v(clk_out)";
    std::string a_column = "v(a)";
    std::string b_column = "v(b)";
    SettlingBounds settling;
};

struct LoopResult {
    bool locked = false;
    SettlingResult settling;
    double static_phase_error_ps = 0.0;
    double worst_phase_error_ps = 0.0;
    double ref_spur_dbc = 0.0;
    double upper_spur_dbc = 0.0;
    double lower_spur_dbc = 0.0;
    double carrier_hz = 0.0;
    double limit_cycle_pp_ps = 0.0;
    std::size_t pairs = 0;
    std::size_t expected_pairs = 0;
    std::size_t clock_edges = 0;
    std::size_t a_edges = 0;
    std::size_t b_edges = 0;
};

// Locked needs every pair within the lock bound, the expected pair count and a settled window.
LoopResult measure_loop(const Waveform& waveform, const LoopSettings& settings);

// The first count pairs of the detector columns after the given time. The window is not used.
std::vector<ErrorPair> loop_trajectory(const Waveform& waveform, const LoopSettings& settings, double after,
                                       std::size_t count);

}  // namespace zebrel::measure
