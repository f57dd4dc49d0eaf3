// Synthetic clock waveforms for the tests
#include "synthetic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>
#include <stdexcept>

namespace zebrel::test {

namespace {

const double kPi = std::acos(-1.0);

}  // namespace

double Clock::value(double time) const
{
    double level = low;
    if (!edges.empty()) {
        // Find the last edge whose ramp has begun
        const double half = 0.5 * ramp;
        auto after = std::upper_bound(edges.begin(), edges.end(), time + half,
                                      [](double point, const Edge& edge) { return point < edge.time; });
        if (after == edges.begin()) {
            level = edges.front().rising ? low : high;
        } else {
            const Edge& edge = *(after - 1);
            const double from = edge.rising ? low : high;
            const double to = edge.rising ? high : low;
            const double share = std::min(1.0, (time - (edge.time - half)) / ramp);
            level = from + (to - from) * share;
        }
    }
    for (const auto& tone : tones)
        level += tone.amplitude * std::sin(2.0 * kPi * tone.frequency * time + tone.phase);
    return level;
}

Shift no_shift()
{
    return [](long, double) { return 0.0; };
}

Shift phase_modulation(double peak, double frequency, double phase)
{
    return [=](long, double nominal) {
        double shift = 0.0;
        for (int i = 0; i < 8; ++i)
            shift = peak * std::sin(2.0 * kPi * frequency * (nominal + shift) + phase);
        return shift;
    };
}

Clock make_clock(double frequency, double duty, double first_rise, double stop, const Shift& rise_shift,
                 const Shift& fall_shift, double vdd)
{
    Clock clock;
    clock.high = vdd;
    const double period = 1.0 / frequency;
    for (long k = 0;; ++k) {
        const double rise = first_rise + static_cast<double>(k) * period;
        const double fall = rise + duty * period;
        if (rise >= stop)
            break;
        clock.edges.push_back({rise + rise_shift(k, rise), true});
        if (fall < stop)
            clock.edges.push_back({fall + fall_shift(k, fall), false});
    }
    return clock;
}

std::vector<double> spice_grid(double stop, const std::vector<const Clock*>& clocks, unsigned seed)
{
    std::vector<double> edge_times;
    for (const auto* clock : clocks)
        for (const auto& edge : clock->edges)
            edge_times.push_back(edge.time);
    std::sort(edge_times.begin(), edge_times.end());

    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> coarse(10e-12, 30e-12);
    std::uniform_real_distribution<double> fine(2e-12, 8e-12);
    std::vector<double> grid{0.0};
    double time = 0.0;
    while (time < stop) {
        // Refine the step within 60 ps of any edge
        auto next = std::lower_bound(edge_times.begin(), edge_times.end(), time - 60e-12);
        const bool near = next != edge_times.end() && *next < time + 60e-12;
        time += near ? fine(generator) : coarse(generator);
        grid.push_back(std::min(time, stop));
    }
    return grid;
}

measure::Waveform sample(const std::vector<std::pair<std::string, const Clock*>>& columns,
                         const std::vector<double>& grid)
{
    measure::Waveform waveform;
    waveform.time = grid;
    for (const auto& [name, clock] : columns) {
        waveform.names.push_back(name);
        std::vector<double> values(grid.size());
        for (std::size_t i = 0; i < grid.size(); ++i)
            values[i] = clock->value(grid[i]);
        waveform.columns.push_back(std::move(values));
    }
    return waveform;
}

void write_waveform(const std::string& path, const measure::Waveform& waveform)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error("cannot write " + path);
    std::fprintf(file, " %-16s", "time");
    for (const auto& name : waveform.names)
        std::fprintf(file, "%-16s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t i = 0; i < waveform.time.size(); ++i) {
        std::fprintf(file, "% .8e ", waveform.time[i]);
        for (const auto& column : waveform.columns)
            std::fprintf(file, " % .8e ", column[i]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

double phase_modulation_dbc(double carrier_hz, double peak_s)
{
    const double index = 2.0 * kPi * carrier_hz * peak_s;
    return 20.0 * std::log10(std::cyl_bessel_j(1.0, index) / std::cyl_bessel_j(0.0, index));
}

}  // namespace zebrel::test
