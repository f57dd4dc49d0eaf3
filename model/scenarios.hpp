// Model scenarios of the zebrel-model tool
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "model/engine.hpp"
#include "model/logic.hpp"
#include "model/table.hpp"

namespace zebrel::model {

// Mismatch per seed. Frequency: 1% of a node's DCO, a generous bound on local mismatch of a
// ring this size, which puts neighbours in different bands. Arbiter: 20/3 ps, the largest the
// offset row allows at 3 sigma. Links: the table's sigma on the difference between a link and
// its copy on input a.
struct Mismatch {
    double frequency_sigma = 0.01;
    double arbiter_sigma_s = 20e-12 / 3.0;
    double reset_spread_cycles = 2.0;
};

struct ScenarioOptions {
    unsigned long seed = 1;
    int starts = 500;
    int divide = 12;
    int coarse = -1;
    double fine = -1.0;
    double error_ps = 300.0;
    int pairs = 40;
    std::string out;  // trajectory file of step, which must be given
    int fine_per_coarse_register = -1;
    int slides = 8;
    int fractions = 16;
    int sweep_divide = -1;  // sweep: the one N swept, when given
    int mesh4_seeds = 8;    // mesh4: seeds from seed on, the worst printed
    int kp_register = -1;  // sweep: KP and KI words written before the restart, when given
    int ki_register = -1;
    int gain_scale = -1;   // sweep: gain scale field written into register 11 in place of the measured one
    Mismatch mismatch;     // draws of mesh2, mesh4 and stopped
    double logic_delay_s = 0.4e-9;
};

extern const std::vector<std::string> scenario_names;

// Run one scenario (or "all"), printing `name = value` lines on out and progress on progress. A
// scenario that cannot run throws.
void run_scenario(const std::string& name, const Table& table, const LogicFactory& logic,
                  const ScenarioOptions& options, std::ostream& out, std::ostream& progress);

// Draw the mismatch and start conditions of every node of a mesh from one seed.
std::vector<NodeSetup> draw_mesh(const Table& table, int rows, int columns, int divide, unsigned long seed,
                                 const Mismatch& mismatch, double& reference_phase);

// Index of the largest value, the first of equal ones. Throws when there is none or one is not a
// number.
std::size_t largest(const std::vector<double>& values);

// Worst peak-to-peak time-interval error of the edges over every window of window_s that starts
// at from + j step_s and ends by to, each against its own least-squares line, as measure_tie does.
// Windows that cannot pass beyond_ps are not measured, so a result of beyond_ps says only that
// no window passes it.
double worst_window_tie_ps(const std::vector<double>& edges, double from, double to, double window_s, double step_s,
                           double beyond_ps = 0.0);

// Step response of one node from a warm start: the error a - b (ps) of the counted pairs, the
// first being the first comparison that the logic acts on, with its error solved to error_ps.
// Its code moves latency_cycles after its a edge, and first_reachable is the first pair whose a
// edge that moves.
struct StepResult {
    std::vector<double> error_ps;
    std::vector<double> time_s;
    long first_counted = 0;
    double latency_cycles = 0.0;
    long first_reachable = 0;
    double reference_shift_s = 0.0;
    int coarse = 0;
    double fine = 0.0;
};
StepResult step_response(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                         std::ostream& progress);

}  // namespace zebrel::model
