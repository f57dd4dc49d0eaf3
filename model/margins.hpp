// Linearised loop and phase margin
#pragma once

#include <complex>

namespace zebrel::model {

// One node's loop, sampled at the reference rate. The code that carries comparison k's error
// starts latency_cycles after it, so the edge of the cycle in which it starts sees only the
// remaining part of that cycle.
struct LoopGains {
    double detector_per_s = 0.0;  // error units per second of t_a - t_b, 2 / LSB
    double edge_s_per_code = 0.0; // edge shift of one fine code held a reference cycle, T f_step / f
    double kp = 0.0;              // on the combined error, gain scale included
    double ki = 0.0;
    double latency_cycles = -1.0;  // the model's probe of the logic; none until set
};

// Open-loop gain of a mode of eigenvalue lambda at omega (radians a reference cycle).
std::complex<double> open_loop(const LoopGains& gains, std::complex<double> lambda, double omega);

struct Margin {
    bool found = false;
    double phase_margin_deg = 0.0;
    double crossover = 0.0;  // radians a reference cycle
};

// Least phase margin over every unity-gain crossing between 0 and pi. Throws when the latency
// has not been set.
Margin phase_margin(const LoopGains& gains, std::complex<double> lambda);

}  // namespace zebrel::model
