// Synthetic clock waveforms for the tests
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "measure/waveform.hpp"

namespace zebrel::test {

struct Edge {
    double time;
    bool rising;
};

struct Tone {
    double frequency;
    double amplitude;
    double phase;
};

// A trapezoidal clock with linear edges centred on their times, plus optional additive tones.
struct Clock {
    std::vector<Edge> edges;
    double low = 0.0;
    double high = 1.8;
    double ramp = 100e-12;
    std::vector<Tone> tones;

    double value(double time) const;
};

// Displacement of an edge from its nominal time, given its cycle index and nominal time.
using Shift = std::function<double(long, double)>;

Shift no_shift();

// Sinusoidal phase modulation, solved so that the displacement holds at the shifted edge.
Shift phase_modulation(double peak, double frequency, double phase);

// Rising edges at first_rise + k / frequency + rise_shift, falling edges duty later
// + fall_shift, until stop.
Clock make_clock(double frequency, double duty, double first_rise, double stop, const Shift& rise_shift,
                 const Shift& fall_shift, double vdd = 1.8);

// Non-uniform time points like a transient run: 10 to 30 ps apart, 2 to 8 ps near any edge.
std::vector<double> spice_grid(double stop, const std::vector<const Clock*>& clocks, unsigned seed);

measure::Waveform sample(const std::vector<std::pair<std::string, const Clock*>>& columns,
                         const std::vector<double>& grid);

// Write in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames.
void write_waveform(const std::string& path, const measure::Waveform& waveform);

// Sideband over carrier of sinusoidal phase modulation, in dBc.
double phase_modulation_dbc(double carrier_hz, double peak_s);

}  // namespace zebrel::test
