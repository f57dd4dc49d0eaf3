// Linearised loop and phase margin
#include "model/margins.hpp"

#include <cmath>
#include <stdexcept>

namespace zebrel::model {

std::complex<double> open_loop(const LoopGains& gains, std::complex<double> lambda, double omega) {
    const std::complex<double> z = std::polar(1.0, omega);
    const std::complex<double> one(1.0, 0.0);

    // PI filter, with the integral path two cycles behind the proportional one as in zebrel_pi
    const std::complex<double> filter = gains.kp + gains.ki / (z * (z - one));

    // Late code split over two cycles, then the DCO integrates period into phase
    const double whole = std::floor(gains.latency_cycles);
    const double part = gains.latency_cycles - whole;
    const std::complex<double> delay = (1.0 - part) * std::pow(z, -whole) + part * std::pow(z, -whole - 1.0);
    const std::complex<double> dco = gains.edge_s_per_code * delay / (z - one);

    return lambda * gains.detector_per_s * filter * dco;
}

Margin phase_margin(const LoopGains& gains, std::complex<double> lambda) {
    constexpr double pi = 3.141592653589793;
    constexpr int points = 4000;
    Margin margin;
    if (!(gains.latency_cycles >= 0.0)) {
        throw std::invalid_argument("phase margin: the loop's latency is not set");
    }

    // Scan a log grid for unity crossings, then bisect each one
    auto excess = [&](double omega) { return std::abs(open_loop(gains, lambda, omega)) - 1.0; };
    double previous_omega = pi * 1e-6;
    double previous = excess(previous_omega);
    for (int k = 1; k <= points; ++k) {
        const double omega = pi * std::pow(10.0, -6.0 + 6.0 * k / points);
        const double value = excess(omega);
        if ((previous > 0.0) != (value > 0.0)) {
            double low = previous_omega;
            double high = omega;
            for (int step = 0; step < 60; ++step) {
                const double middle = 0.5 * (low + high);
                if ((excess(middle) > 0.0) == (previous > 0.0)) {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            const double crossing = 0.5 * (low + high);
            const double phase = std::arg(open_loop(gains, lambda, crossing)) * 180.0 / pi;
            double margin_deg = 180.0 + phase;
            while (margin_deg > 180.0) {
                margin_deg -= 360.0;
            }
            while (margin_deg <= -180.0) {
                margin_deg += 360.0;
            }
            if (!margin.found || margin_deg < margin.phase_margin_deg) {
                margin.found = true;
                margin.phase_margin_deg = margin_deg;
                margin.crossover = crossing;
            }
        }
        previous_omega = omega;
        previous = value;
    }
    return margin;
}

}  // namespace zebrel::model
