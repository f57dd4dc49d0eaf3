// Model scenarios of the zebrel-model tool
#include "model/scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <ostream>
#include <sstream>
#include <stdexcept>

#include "measure/jitter.hpp"
#include "measure/trajectory.hpp"
#include "model/margins.hpp"
#include "model/random.hpp"
#include "model/weights.hpp"

namespace zebrel::model {

const std::vector<std::string> scenario_names = {"step",    "cold",  "mesh2", "relock", "mesh4",
                                                 "margins", "sweep", "drift", "stopped"};

namespace {

constexpr double reference_hz = 50e6;
constexpr double period_s = 1.0 / reference_hz;
constexpr double pi = 3.141592653589793;

// Budgets in reference cycles. A cold start takes about 4800 cycles before the filter runs
// (search 6 x 270, measurement 3 x 1037 at the default window of 1024) and locks at about 5100,
// so a lock budget of 12000 leaves more than twice that. A bidirectional lock must hold 256
// cycles, the delay of the switch itself, before it counts. A 4x4 locks in about 6100 cycles.
constexpr long cold_budget = 12000;
constexpr long mesh2_budget = 12000;
constexpr long mesh4_budget = 40000;
constexpr long bidirectional_hold = 256;
constexpr long relock_hold = 512;
constexpr long step_load = 16;  // cycles for the first warm load to finish
constexpr long step_hold = 64;  // cycles on the held warm codes before the filter starts
constexpr long relock_budget = 4096;
constexpr long mesh4_window = 1024;
constexpr long sweep_settle = 1024;
constexpr long sweep_window = 1024;
// The transistor loop bench reads its limit cycle over 0.6 us, 30 reference cycles
constexpr long sweep_short_window = 30;
// The drift needs one more fine code every 256 reference cycles (140 ppm/us at tt), far faster
// than any temperature drift so that a band change comes within 15000 cycles, and slow enough
// that the lag it adds to the type II loop stays near 12 ps.
constexpr long drift_codes_cycles = 256;
constexpr long drift_after = 512;
// Hold cycles between lock and the start of the drift. They are not multiples of the drift step, so
// each run meets its band change at another phase of the dither.
const std::vector<long> drift_offsets = {0, 61, 122, 183};
// A stopped channel is seen at the second capture without a toggle, and lol follows after 8
// cycles, so lol must rise within 16. Fed as zero, the channel lets the fine code move by the
// dither and the limit cycle only, within 4 codes of its value at the stop.
constexpr long stopped_lol_bound = 16;
constexpr long stopped_window = 512;
constexpr int stopped_code_bound = 4;

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

// Print `name = value` lines
class Figures {
public:
    explicit Figures(std::ostream& out) : out_(out) {}

    void number(const std::string& name, double value, int decimals = 3) {
        char text[64];
        std::snprintf(text, sizeof text, "%.*f", decimals, value);
        out_ << name << " = " << text << "\n";
    }
    void count(const std::string& name, long value) { out_ << name << " = " << value << "\n"; }
    void text(const std::string& name, const std::string& value) { out_ << name << " = " << value << "\n"; }
    void flush() { out_.flush(); }

private:
    std::ostream& out_;
};

std::string position(const Mesh& mesh, int node) {
    return "(" + std::to_string(node / mesh.columns()) + "," + std::to_string(node % mesh.columns()) + ")";
}

EngineOptions engine_options(const ScenarioOptions& options) {
    EngineOptions engine;
    engine.reference_hz = reference_hz;
    engine.logic_delay_s = options.logic_delay_s;
    return engine;
}

unsigned control_word(bool reference, unsigned mode, bool warm) {
    return ctrl_enable | (reference ? ctrl_ref_node : 0u) | (mode << ctrl_mode_shift) | (warm ? ctrl_warm_start : 0u) |
           ctrl_restart;
}

unsigned cal_word(int coarse) { return unsigned(coarse) | (10u << 8); }

unsigned fine_word(double fine) { return unsigned(std::lround(std::clamp(fine, 0.0, 63.999) * 1024.0)); }

// Run until every queued bus operation is done
void drain_bus(Mesh& mesh) {
    mesh.run(256, [&] {
        for (int node = 0; node < mesh.size(); ++node) {
            if (!mesh.bus_idle(node)) {
                return true;
            }
        }
        return false;
    });
}

// Refuse to go on when the logic refused a register write
void check_writes(const Mesh& mesh) {
    for (int node = 0; node < mesh.size(); ++node) {
        if (mesh.outputs(node).bad_write) {
            throw std::runtime_error("node " + position(mesh, node) + " refused a register write (bad_write)");
        }
    }
}

unsigned read_register(Mesh& mesh, int node, unsigned address) {
    unsigned value = 0;
    bool done = false;
    mesh.read(node, address, [&](unsigned data) {
        value = data;
        done = true;
    });
    drain_bus(mesh);
    if (!done) {
        throw std::runtime_error("register " + std::to_string(address) + " of node " + position(mesh, node) +
                                 " was not read");
    }
    return value;
}

// Program every node of a mesh from the weight table and start it cold
std::vector<unsigned> program_mesh(Mesh& mesh, int divide) {
    std::vector<unsigned> controls;
    for (int node = 0; node < mesh.size(); ++node) {
        const NodeWeights weights = plan_weights(mesh.rows(), mesh.columns(), node / mesh.columns(),
                                                 node % mesh.columns());
        mesh.write(node, reg_div, unsigned(divide));
        if (!weights.reference) {
            mesh.write(node, reg_weight_uni, weight_code(weights.unidirectional));
            mesh.write(node, reg_weight_bi, weight_code(weights.bidirectional));
        }
        const unsigned control = weights.reference ? control_word(true, mode_reference, false)
                                                   : control_word(false, mode_bidirectional, false);
        mesh.write(node, reg_ctrl, control);
        controls.push_back(control);
    }
    drain_bus(mesh);
    check_writes(mesh);
    return controls;
}

// Count enable-pair violations, and report the first one
long violations(const Mesh& mesh, std::ostream& progress) {
    long total = 0;
    for (int node = 0; node < mesh.size(); ++node) {
        const CodeViolation& violation = mesh.code_violation(node);
        if (violation.count > 0 && total == 0) {
            progress << "enable pairs: node " << position(mesh, node) << ", " << violation.first << " at "
                     << violation.first_time * 1e6 << " us, " << violation.count << " evaluations\n";
        }
        total += violation.count;
    }
    return total;
}

struct Outcome {
    bool good = false;
    bool neighbour_lol = false;
    std::string reason;
    long cycle = 0;
};

// Wait for every node locked, each neighbour-mode node with its bidirectional set in use, for
// the hold count. A lol or cal_fail on any node ends the wait as a miss. When must_drop names a
// node, the count starts only after that node has been seen unlocked, unless it was already seen.
// After a restart, must_drop names the restarted node. A node that weighs it sees a stopped
// channel while the restarted node's links are off, so lol there is the flag doing its job
// (design review S4) and is only counted.
Outcome await_bidirectional(Mesh& mesh, long budget, long hold, int must_drop = -1, bool seen_drop = false) {
    Outcome outcome;
    long held = 0;
    bool dropped = must_drop < 0 || seen_drop;
    mesh.run(budget, [&] {
        for (int node = 0; node < mesh.size(); ++node) {
            if (mesh.outputs(node).lol && must_drop >= 0 && node != must_drop) {
                outcome.neighbour_lol = true;
            } else if (mesh.outputs(node).lol) {
                outcome.reason = "lol at node " + position(mesh, node);
                return false;
            }
            if (mesh.outputs(node).cal_fail) {
                outcome.reason = "cal_fail at node " + position(mesh, node);
                return false;
            }
        }
        if (!dropped) {
            dropped = !mesh.outputs(must_drop).locked;
            return true;
        }
        bool all = true;
        for (int node = 0; node < mesh.size(); ++node) {
            const bool reference = mesh.outputs(node).ref_node;
            all = all && mesh.outputs(node).locked && (reference || (mesh.status(node) & status_bidirectional));
        }
        held = all ? held + 1 : 0;
        outcome.good = held >= hold;
        return !outcome.good;
    });
    outcome.cycle = mesh.cycle();
    if (!outcome.good && outcome.reason.empty()) {
        std::string locked;
        std::string bidirectional;
        for (int node = 0; node < mesh.size(); ++node) {
            locked += mesh.outputs(node).locked ? "1" : "0";
            bidirectional += (mesh.status(node) & status_bidirectional) ? "1" : "0";
        }
        outcome.reason = "no bidirectional lock within " + std::to_string(budget) + " cycles (locked " + locked +
                         ", bidirectional set " + bidirectional + ")";
    }
    return outcome;
}

// One node started cold in reference mode; returns the cycles from the restart to locked, or -1
long cold_start(Mesh& mesh, int divide, long budget) {
    mesh.write(0, reg_div, unsigned(divide));
    mesh.write(0, reg_ctrl, control_word(true, mode_reference, false));
    drain_bus(mesh);
    check_writes(mesh);
    const long start = mesh.cycle();
    bool locked = false;
    mesh.run(budget, [&] {
        locked = mesh.outputs(0).locked;
        return !locked && !mesh.outputs(0).cal_fail;
    });
    return locked ? mesh.cycle() - start : -1;
}

std::unique_ptr<Mesh> single_node(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                                  double frequency_scale = 1.0) {
    auto mesh = std::make_unique<Mesh>(table, 1, 1, logic, engine_options(options));
    NodeSetup setup;
    setup.frequency_scale = frequency_scale;
    mesh->set_node(0, setup);
    return mesh;
}

// Lock target of a node: coarse code nearest mid-scale and its fine code
struct Target {
    double hz = 0.0;
    int coarse = -1;
    double fine = 0.0;
};

Target target_for(const DcoCurve& curve, int divide) {
    Target target;
    target.hz = divide * reference_hz;
    target.coarse = curve.coarse_for(target.hz);
    if (target.coarse < 0) {
        throw std::runtime_error("no coarse band of the table reaches " + std::to_string(target.hz / 1e6) + " MHz");
    }
    target.fine = curve.fine_for(target.coarse, target.hz);
    return target;
}

// Comparison log of one channel of one node
struct ErrorLog {
    std::vector<long> cycle;
    std::vector<double> error_s;
};

// ---------------------------------------------------------------- step

struct StepRun {
    std::vector<Comparison> comparisons;
    std::vector<std::tuple<double, int, int>> codes;
};

// Record channel N's comparisons and the codes while armed, turning comparison probe into a
// saturated error of the other sign
void record(Mesh& mesh, StepRun& run, const bool& armed, long probe) {
    mesh.on_strobe = [&run, &armed, probe](Comparison& comparison) {
        if (armed && comparison.channel == north && long(run.comparisons.size()) == probe) {
            comparison.decision.bb ^= 1u;
            comparison.decision.count = 8;
        }
    };
    mesh.on_comparison = [&run, &armed](const Comparison& comparison) {
        if (armed && comparison.channel == north) {
            run.comparisons.push_back(comparison);
        }
    };
    mesh.on_code = [&run, &armed](int, double time, int coarse_code, int fine_code) {
        if (armed) {
            run.codes.emplace_back(time, coarse_code, fine_code);
        }
    };
}

void run_until(Mesh& mesh, const StepRun& run, std::size_t wanted) {
    mesh.run(long(wanted) + 64, [&] { return run.comparisons.size() < wanted; });
    if (run.comparisons.size() < wanted) {
        throw std::runtime_error("the node made " + std::to_string(run.comparisons.size()) +
                                 " comparisons, fewer than " + std::to_string(wanted));
    }
}

// A warm start in reference mode. The probe turns one comparison into a saturated error of the
// other sign. align moves the reference as the pairs start to count, and shift moves it again at
// shift_time (neither when zero).
//
// The node first runs warm in unidirectional mode on channel W, which has no input, so the
// stopped channel feeds zero and the DCO settles on the warm codes with x held. A mode write
// without a restart then gives channel N its weight in one apply, which starts the filter from the
// preset x as the first apply of a preset run does.
//
// The warm start is written twice, because the first load meets an error that the cold start
// registered with its own weights, and only the second meets the stopped channel's zero.
StepRun run_step_once(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, int coarse,
                      double fine, double align, long probe, double shift_time, double shift,
                      std::size_t wanted) {
    auto mesh = single_node(table, logic, options);
    mesh->write(0, reg_div, unsigned(options.divide));
    mesh->write(0, reg_cal, cal_word(coarse));
    mesh->write(0, reg_cal_fine, fine_word(fine));
    if (options.fine_per_coarse_register >= 0) {
        mesh->write(0, reg_fine_per_coarse, unsigned(options.fine_per_coarse_register));
    }
    mesh->write(0, reg_weight_uni, weight_code({0, 4, 0, 0}));
    mesh->write(0, reg_ctrl, control_word(true, mode_unidirectional, true));
    drain_bus(*mesh);
    check_writes(*mesh);
    mesh->run(step_load);
    mesh->write(0, reg_ctrl, control_word(true, mode_unidirectional, true));
    drain_bus(*mesh);
    mesh->run(step_hold);
    mesh->write(0, reg_ctrl, control_word(true, mode_reference, true) & ~ctrl_restart);

    // Count pairs from the edge that writes the warm restart
    StepRun run;
    bool armed = false;
    record(*mesh, run, armed, probe);
    mesh->run(64, [&] {
        armed = mesh->bus_idle(0);
        return !armed;
    });
    if (!armed) {
        throw std::runtime_error("step: the warm restart was not written");
    }
    check_writes(*mesh);
    if (align != 0.0) {
        mesh->step_reference(align);
    }
    if (shift != 0.0) {
        mesh->schedule(shift_time, [&, shift] { mesh->step_reference(shift); });
    }
    run_until(*mesh, run, wanted);
    return run;
}

// One node locked from cold at the options' N and held, then recorded as run_step_once does.
// Register 11 and the codes are read before the recording starts.
struct LockedRun {
    StepRun run;
    unsigned register11 = 0;
    unsigned codes = 0;
};

constexpr long locked_hold = 64;

LockedRun run_locked(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, long probe,
                     std::size_t wanted) {
    auto mesh = single_node(table, logic, options);
    if (cold_start(*mesh, options.divide, cold_budget) < 0) {
        throw std::runtime_error("the node did not lock from cold at N " + std::to_string(options.divide));
    }
    LockedRun locked;
    locked.register11 = read_register(*mesh, 0, reg_fine_per_coarse);
    locked.codes = read_register(*mesh, 0, reg_codes);
    mesh->run(locked_hold);
    const bool armed = true;
    record(*mesh, locked.run, armed, probe);
    run_until(*mesh, locked.run, wanted);
    return locked;
}

// Time of the first code that differs between two runs, or infinity
double first_code_change(const StepRun& baseline, const StepRun& probed) {
    const std::size_t common = std::min(baseline.codes.size(), probed.codes.size());
    for (std::size_t k = 0; k < common; ++k) {
        if (probed.codes[k] != baseline.codes[k]) {
            return std::min(std::get<0>(baseline.codes[k]), std::get<0>(probed.codes[k]));
        }
    }
    if (baseline.codes.size() != probed.codes.size()) {
        return std::get<0>(baseline.codes.size() > common ? baseline.codes[common] : probed.codes[common]);
    }
    return std::numeric_limits<double>::infinity();
}

// What a changed comparison reaches: the codes move latency_cycles after its a edge, and the
// a edge of the pair first_reachable after it is the first to move
struct Reach {
    double latency_cycles = 0.0;
    long first_reachable = 0;
};

constexpr long probe_limit = 64;
constexpr long probe_reach = 6;  // cycles within which a comparison that is acted on moves the codes

// The reach of comparison index, changed in probed, or none when the codes did not move in time
std::optional<Reach> reach_of(const StepRun& baseline, const StepRun& probed, long index) {
    const double change = first_code_change(baseline, probed);
    if (change > baseline.comparisons[std::size_t(index + probe_reach)].t_a) {
        return std::nullopt;
    }
    Reach reach;
    reach.latency_cycles = (change - baseline.comparisons[std::size_t(index)].t_a) / period_s;
    for (std::size_t k = std::size_t(index) + 1; k < probed.comparisons.size(); ++k) {
        if (probed.comparisons[k].t_a != baseline.comparisons[k].t_a) {
            reach.first_reachable = long(k) - index;
            return reach;
        }
    }
    throw std::runtime_error("probe: comparison " + std::to_string(index) + " moved the codes after " +
                             std::to_string(reach.latency_cycles) + " cycles but no a edge within " +
                             std::to_string(probe_reach + 1) + " pairs");
}

}  // namespace

StepResult step_response(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                         std::ostream& progress) {
    const DcoCurve curve(table);
    StepResult result;
    result.coarse = options.coarse;
    result.fine = options.fine;
    if (result.coarse < 0 || result.fine < 0.0) {
        const Target target = target_for(curve, options.divide);
        result.coarse = target.coarse;
        result.fine = target.fine;
    }
    const double wanted_error = options.error_ps * 1e-12;
    if (!(std::abs(wanted_error) < 0.5 * period_s)) {
        throw std::invalid_argument("step: the first-pair error must lie within half a reference period");
    }
    const std::size_t wanted = std::size_t(probe_limit + probe_reach + 2 + options.pairs);

    // Bring the reference edges onto the held clock's a edges as the pairs start to count. Near
    // half a period apart, a large error's detector result settles after the capture, and a and b
    // overlap twice a cycle and strobe twice, so the first counted pair would not stay the same
    // once its reference edge is moved.
    const StepRun rough = run_step_once(table, logic, options, result.coarse, result.fine, 0.0, -1, 0.0, 0.0, 1);
    double align = rough.comparisons.front().t_a - rough.comparisons.front().t_b;
    align -= period_s * std::round(align / period_s);
    auto probe = [&](long index, double shift_time, double shift) {
        return run_step_once(table, logic, options, result.coarse, result.fine, align, index, shift_time, shift,
                             std::size_t(index + probe_reach + 2));
    };

    // Find the first comparison that the logic acts on: changing it moves the codes, and
    // changing any earlier one does not. Scan from the restart on, because a bisection can land
    // past the first counted pair: once the baseline's own errors hold x at a clamp, flipping a
    // later comparison need not move a code.
    const StepRun baseline = run_step_once(table, logic, options, result.coarse, result.fine, align, -1, 0.0, 0.0,
                                           wanted);
    long low = 0;
    while (low <= probe_limit && !reach_of(baseline, probe(low, 0.0, 0.0), low)) {
        ++low;
    }
    if (low > probe_limit) {
        throw std::runtime_error("step: the logic acts on none of the first " + std::to_string(probe_limit + 1) +
                                 " comparisons after the warm restart");
    }
    const Comparison& first = baseline.comparisons[std::size_t(low)];
    progress << "step: first counted pair is comparison " << low << " after the restart, "
             << (first.t_a - first.t_b) * 1e12 << " ps unshifted\n";

    // Move the reference rising edge of that pair to t_a - error. The move is made between the
    // falling edge before it and the earlier of its old and new times, so the pairing and the
    // DCO's path up to the pair stay as they were: no comparison has reached the filter yet.
    const double shift = (first.t_a - first.t_b) - wanted_error;
    const double fall = first.t_b - 0.5 * period_s;
    const double latest = std::min(first.t_b, first.t_a - wanted_error);
    if (!(latest - fall > 0.2e-9)) {
        throw std::runtime_error("step: no room to move the reference before the first counted pair");
    }
    const StepRun shifted = run_step_once(table, logic, options, result.coarse, result.fine, align, -1,
                                          0.5 * (fall + latest), shift, wanted);

    const Comparison& pair = shifted.comparisons[std::size_t(low)];
    if (std::abs(pair.t_a - first.t_a) > 1e-15 || std::abs((pair.t_a - pair.t_b) - wanted_error) > 1e-15) {
        throw std::runtime_error("step: moving the reference changed the first counted pair (error " +
                                 std::to_string((pair.t_a - pair.t_b) * 1e12) + " ps)");
    }

    // Time what the first counted pair reaches in the moved run itself
    const auto reach = reach_of(shifted, probe(low, 0.5 * (fall + latest), shift), low);
    if (!reach) {
        throw std::runtime_error("step: the first counted pair moved no code once the reference was moved");
    }
    progress << "step: its code moves after " << reach->latency_cycles << " cycles, and pair "
             << reach->first_reachable << " is the first it reaches\n";
    result.first_counted = low;
    result.latency_cycles = reach->latency_cycles;
    result.first_reachable = reach->first_reachable;
    result.reference_shift_s = align + shift;
    for (int k = 0; k < options.pairs; ++k) {
        const Comparison& each = shifted.comparisons[std::size_t(low + k)];
        result.error_ps.push_back((each.t_a - each.t_b) * 1e12);
        result.time_s.push_back(each.t_a);
    }
    return result;
}

namespace {

void scenario_step(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                   std::ostream& progress) {
    const double begin = cpu_seconds();
    if (options.out.empty()) {
        throw std::invalid_argument("step: no trajectory file given (--out)");
    }
    const StepResult result = step_response(table, logic, options, progress);

    // Write the trajectory with its reach record, which starts the agreement window
    measure::Trajectory trajectory;
    for (std::size_t k = 0; k < result.error_ps.size(); ++k) {
        trajectory.pairs.push_back({result.time_s[k], result.error_ps[k]});
    }
    trajectory.reach = measure::Reach{std::size_t(result.first_reachable), result.latency_cycles};
    std::ofstream file(options.out);
    if (!file) {
        throw std::runtime_error("step: cannot write " + options.out);
    }
    std::ostringstream source;
    source << table.source << ", N " << options.divide << ", coarse " << result.coarse << ", fine " << result.fine;
    measure::write_trajectory(file, trajectory, source.str(), "zebrel-model");
    file.close();
    if (!file) {
        throw std::runtime_error("step: writing " + options.out + " failed");
    }

    double settled = 0.0;
    for (std::size_t k = result.error_ps.size() >= 10 ? result.error_ps.size() - 10 : 0; k < result.error_ps.size();
         ++k) {
        settled = std::max(settled, std::abs(result.error_ps[k]));
    }
    figures.count("step_divide", options.divide);
    figures.count("step_coarse", result.coarse);
    figures.number("step_fine", result.fine, 4);
    figures.number("step_first_pair_ps", result.error_ps.front(), 3);
    figures.count("step_pairs", long(result.error_ps.size()));
    figures.count("step_first_counted_pair", result.first_counted);
    figures.number("step_latency_cycles", result.latency_cycles, 4);
    figures.count("step_first_reachable_pair", result.first_reachable);
    figures.number("step_reference_shift_ns", result.reference_shift_s * 1e9, 4);
    figures.number("step_last10_worst_ps", settled, 2);
    figures.text("step_trajectory", options.out);
    figures.number("step_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- cold

void scenario_cold(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                   std::ostream& progress) {
    const double begin = cpu_seconds();
    const DcoCurve curve(table);
    long runs = 0;
    long locked_runs = 0;
    long failed = 0;
    long violation_count = 0;
    double worst_lock_us = 0.0;
    double worst_error = 0.0;
    std::string worst_error_case = "none";

    for (int divide : {9, 12, 15}) {
        const Target target = target_for(curve, divide);
        const double coarse_step = curve.frequency(target.coarse + 1, 32) / curve.frequency(target.coarse, 32) - 1.0;
        for (int slide = 0; slide < options.slides; ++slide) {
            // Slide the target over one coarse step by scaling the DCO
            const double scale = 1.0 / (1.0 + coarse_step * slide / options.slides);
            auto mesh = single_node(table, logic, options, scale);
            const long cycles = cold_start(*mesh, divide, cold_budget);
            ++runs;
            const std::string name = "cold_N" + std::to_string(divide);
            if (cycles < 0) {
                failed += mesh->outputs(0).cal_fail ? 1 : 0;
                progress << "cold: N " << divide << ", slide " << slide << ": "
                         << (mesh->outputs(0).cal_fail ? "cal_fail" : "no lock within the budget") << "\n";
                if (slide == 0) {
                    figures.count(name + "_locked", 0);
                    figures.count(name + "_cal_fail", mesh->outputs(0).cal_fail ? 1 : 0);
                }
                violation_count += violations(*mesh, progress);
                continue;
            }
            ++locked_runs;

            // Read the codes and the measured fine codes per coarse step
            const unsigned codes = read_register(*mesh, 0, reg_codes);
            const unsigned measured = read_register(*mesh, 0, reg_fine_per_coarse);
            const int coarse = int((codes >> 8) & 63u);
            const int fine = int(codes & 63u);
            const double fine_per_coarse = (measured & fine_per_coarse_mask) / 4.0;
            const double truth = curve.fine_per_coarse(coarse, fine);
            const double error = fine_per_coarse - truth;
            const double lock_us = cycles * period_s * 1e6;
            worst_lock_us = std::max(worst_lock_us, lock_us);
            if (std::abs(error) > std::abs(worst_error)) {
                worst_error = error;
                worst_error_case = "N " + std::to_string(divide) + " slide " + std::to_string(slide);
            }
            violation_count += violations(*mesh, progress);
            progress << "cold: N " << divide << ", slide " << slide << ": locked after " << lock_us << " us, coarse "
                     << coarse << ", fine " << fine << ", FINE_PER_COARSE " << fine_per_coarse << " against "
                     << truth << "\n";
            if (slide == 0) {
                figures.count(name + "_locked", 1);
                figures.count(name + "_cal_fail", 0);
                figures.number(name + "_lock_us", lock_us, 2);
                figures.count(name + "_coarse", coarse);
                figures.count(name + "_fine", fine);
                figures.number(name + "_fine_per_coarse", fine_per_coarse, 2);
                figures.number(name + "_fine_per_coarse_true", truth, 2);
                figures.number(name + "_gain_scale", gain_scale_of(measured), 4);
            }
        }
    }

    // A band the DCO cannot reach must still raise cal_fail
    auto unreachable = single_node(table, logic, options, 0.9 * 15 * reference_hz / curve.frequency(63, 63));
    cold_start(*unreachable, 15, cold_budget);
    progress << "cold: unreachable target at N 15: cal_fail " << unreachable->outputs(0).cal_fail << "\n";

    figures.count("cold_runs", runs);
    figures.count("cold_locked", locked_runs);
    figures.count("cold_cal_fail", failed);

    // Leave out the figures of locked runs when none locked, so that their row is not read as zero
    if (locked_runs > 0) {
        figures.number("cold_lock_us_worst", worst_lock_us, 2);
        figures.number("fine_per_coarse_error_codes", worst_error, 2);
        figures.text("fine_per_coarse_error_case", worst_error_case);
    }
    figures.count("cold_unreachable_cal_fail", unreachable->outputs(0).cal_fail ? 1 : 0);
    figures.count("cold_budget_cycles", cold_budget);
    figures.count("cold_code_violations", violation_count);
    figures.number("cold_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- mesh2

// After a restart that missed the budget, run on for one more budget and tell when the mesh came
// back to bidirectional lock. A miss by a flag is only named.
std::string late_return(Mesh& mesh, const Outcome& missed, long restart_cycle, int restarted) {
    if (missed.reason.rfind("no bidirectional lock", 0) != 0) {
        return "no return counted after a flag";
    }
    const Outcome late = await_bidirectional(mesh, mesh2_budget, bidirectional_hold, restarted, true);
    if (!late.good) {
        return "not back within " + std::to_string(2 * mesh2_budget) + " cycles";
    }
    return "back after " + std::to_string(late.cycle - restart_cycle) + " cycles against the budget of " +
           std::to_string(mesh2_budget);
}

void scenario_mesh2(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                    std::ostream& progress) {
    const double begin = cpu_seconds();
    long good = 0;
    long good_starts = 0;
    long good_restarts = 0;
    long restart_neighbour_lol = 0;
    long violation_count = 0;
    std::vector<std::string> misses;
    long slowest_start = 0;
    long slowest_return = 0;
    long reference_restarts = 0;
    long slowest_reference_return = 0;

    for (int start = 0; start < options.starts; ++start) {
        const unsigned long seed = options.seed + static_cast<unsigned long>(start);
        Mesh mesh(table, 2, 2, logic, engine_options(options));
        double reference_phase = 0.0;
        const auto setups = draw_mesh(table, 2, 2, options.divide, seed, options.mismatch, reference_phase);
        for (int node = 0; node < mesh.size(); ++node) {
            mesh.set_node(node, setups[std::size_t(node)]);
        }
        mesh.set_reference_phase(reference_phase);
        const auto controls = program_mesh(mesh, options.divide);

        // Two-step start to bidirectional lock
        const Outcome first = await_bidirectional(mesh, mesh2_budget, bidirectional_hold);
        std::string miss;
        long miss_cycle = 0;
        if (!first.good) {
            miss = "start: " + first.reason;
            miss_cycle = first.cycle;
        } else {
            ++good_starts;
            slowest_start = std::max(slowest_start, first.cycle);

            // Restart one node, chosen by the seed, and return to bidirectional lock
            Random pick(seed ^ 0xA5A5A5A5ULL);
            const int restarted = pick.below(mesh.size());
            const long restart_cycle = mesh.cycle();
            mesh.write(restarted, reg_ctrl, controls[std::size_t(restarted)]);
            const Outcome second = await_bidirectional(mesh, mesh2_budget, bidirectional_hold, restarted);
            reference_restarts += restarted == 0 ? 1 : 0;
            if (!second.good) {
                miss = "restart of " + position(mesh, restarted) + ": " + second.reason + ", " +
                       late_return(mesh, second, restart_cycle, restarted);
                miss_cycle = second.cycle;
            } else {
                ++good_restarts;
                slowest_return = std::max(slowest_return, second.cycle - restart_cycle);
                if (restarted == 0) {
                    slowest_reference_return = std::max(slowest_reference_return, second.cycle - restart_cycle);
                }
            }
            restart_neighbour_lol += second.neighbour_lol ? 1 : 0;
        }
        violation_count += violations(mesh, progress);

        if (miss.empty()) {
            ++good;
        } else {
            misses.push_back("seed " + std::to_string(seed) + ", " + miss + ", cycle " + std::to_string(miss_cycle));
        }
        if (!miss.empty() || (start + 1) % 50 == 0) {
            progress << "mesh2: " << start + 1 << " starts, " << good << " good"
                     << (miss.empty() ? "" : ", miss: " + misses.back()) << "\n";
        }
    }

    figures.count("mesh_good_starts", good);
    figures.count("mesh_starts", options.starts);
    figures.count("mesh_good_two_step_starts", good_starts);
    figures.count("mesh_good_restarts", good_restarts);
    figures.count("mesh_restart_neighbour_lol", restart_neighbour_lol);
    figures.count("mesh_first_seed", long(options.seed));
    for (const auto& miss : misses) {
        figures.text("mesh_miss", miss);
    }
    figures.count("mesh_slowest_start_cycles", slowest_start);
    figures.count("mesh_slowest_return_cycles", slowest_return);
    figures.count("mesh_reference_restarts", reference_restarts);
    figures.count("mesh_slowest_reference_return_cycles", slowest_reference_return);
    figures.count("mesh_budget_cycles", mesh2_budget);
    figures.count("mesh_hold_cycles", bidirectional_hold);
    figures.count("mesh_code_violations", violation_count);
    const double used = cpu_seconds() - begin;
    figures.number("mesh2_cpu_s", used, 2);
    figures.number("mesh2_cpu_s_per_start", used / std::max(1, options.starts), 4);
}

// ---------------------------------------------------------------- relock

void scenario_relock(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                     std::ostream& progress) {
    const double begin = cpu_seconds();
    auto mesh = single_node(table, logic, options);
    const long lock_cycles = cold_start(*mesh, options.divide, cold_budget);
    if (lock_cycles < 0) {
        throw std::runtime_error("relock: the node did not lock from cold within " + std::to_string(cold_budget) +
                                 " cycles");
    }
    mesh->run(relock_hold);
    if (!mesh->outputs(0).locked || mesh->outputs(0).lol) {
        throw std::runtime_error("relock: the node did not hold lock for " + std::to_string(relock_hold) + " cycles");
    }

    // Step the reference by a quarter period
    const double step_time = mesh->now();
    mesh->step_reference(0.25 * period_s);
    bool lol = false;
    bool fell = false;
    bool again = false;
    double relock_time = 0.0;
    mesh->run(relock_budget, [&] {
        lol = lol || mesh->outputs(0).lol;
        if (!mesh->outputs(0).locked) {
            fell = true;
        } else if (fell) {
            again = true;
            relock_time = mesh->now();
        }
        return !again;
    });
    const double relock_us = again ? (relock_time - step_time) * 1e6 : (fell ? relock_budget * period_s * 1e6 : 0.0);
    progress << "relock: locked fell " << fell << ", lol " << lol << ", locked again " << again << " after "
             << relock_us << " us\n";

    figures.number("relock_us", relock_us, 3);
    figures.count("relock_locked_again", again ? 1 : 0);
    figures.count("relock_locked_fell", fell ? 1 : 0);
    figures.count("relock_lol", lol ? 1 : 0);
    figures.count("relock_budget_cycles", relock_budget);
    figures.count("relock_code_violations", violations(*mesh, progress));
    figures.number("relock_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- mesh4

// DCO edges (integer phases) of the piecewise-linear phase inside a window
std::vector<double> dco_edges(const std::vector<std::array<double, 3>>& segments, double from, double to) {
    std::vector<double> edges;
    for (std::size_t k = 0; k < segments.size(); ++k) {
        const double start = segments[k][0];
        const double phase = segments[k][1];
        const double hz = segments[k][2];
        const double end = k + 1 < segments.size() ? segments[k + 1][0] : to;
        if (hz <= 0.0 || end <= from || start >= to) {
            continue;
        }
        for (double cycle = std::floor(phase) + 1.0;; cycle += 1.0) {
            const double time = start + (cycle - phase) / hz;
            if (time > end || time > to) {
                break;
            }
            if (time >= from) {
                edges.push_back(time);
            }
        }
    }
    return edges;
}

struct NeighbourError {
    double worst = 0.0;
    double rms = 0.0;
    std::string worst_pair = "none";
    double largest_mean = 0.0;  // mean of a pair's error, the largest in magnitude
    std::string largest_mean_pair = "none";
    double largest_spread = 0.0;  // peak to peak of a pair's error, the largest
    std::string largest_spread_pair = "none";
};

// Pair each edge of a node between from and to with the nearest edge of its right and lower
// neighbours, and take the error (theirs less mine) of every pair of nodes
NeighbourError neighbour_error(const Mesh& mesh, const std::vector<std::vector<double>>& edges, double from,
                               double to) {
    NeighbourError result;
    double square = 0.0;
    long pairs = 0;
    for (int node = 0; node < mesh.size(); ++node) {
        for (int other : {node + 1, node + mesh.columns()}) {
            const bool right = other == node + 1 && (node % mesh.columns()) + 1 < mesh.columns();
            const bool below = other == node + mesh.columns() && other < mesh.size();
            if (!right && !below) {
                continue;
            }
            const auto& mine = edges[std::size_t(node)];
            const auto& theirs = edges[std::size_t(other)];
            if (mine.size() < 2 || theirs.size() < 2) {
                throw std::runtime_error("mesh4: a node made no clock edges in the window");
            }
            const std::string name = position(mesh, node) + "-" + position(mesh, other);
            double sum = 0.0;
            double lowest = std::numeric_limits<double>::infinity();
            double highest = -lowest;
            long count = 0;
            for (double edge : mine) {
                if (edge < from || edge > to) {
                    continue;
                }
                const auto after = std::lower_bound(theirs.begin(), theirs.end(), edge);
                double nearest = std::numeric_limits<double>::infinity();
                if (after != theirs.end()) {
                    nearest = *after - edge;
                }
                if (after != theirs.begin() && std::abs(*(after - 1) - edge) < std::abs(nearest)) {
                    nearest = *(after - 1) - edge;
                }
                square += nearest * nearest;
                ++pairs;
                sum += nearest;
                ++count;
                lowest = std::min(lowest, nearest);
                highest = std::max(highest, nearest);
                if (std::abs(nearest) > result.worst) {
                    result.worst = std::abs(nearest);
                    result.worst_pair = name;
                }
            }

            // Split the pair's error into its mean and its spread about it
            const double mean = sum / double(std::max(1L, count));
            if (std::abs(mean) > std::abs(result.largest_mean)) {
                result.largest_mean = mean;
                result.largest_mean_pair = name;
            }
            if (highest - lowest > result.largest_spread) {
                result.largest_spread = highest - lowest;
                result.largest_spread_pair = name;
            }
        }
    }
    result.rms = std::sqrt(square / double(std::max(1L, pairs)));
    return result;
}

// One seeded 4x4 start to bidirectional lock, then the window of neighbour errors
struct Mesh4Run {
    Outcome outcome;
    NeighbourError dco;
    NeighbourError fb;
    bool lol = false;
    long violations = 0;
};

Mesh4Run run_mesh4(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, unsigned long seed,
                   std::ostream& progress) {
    Mesh4Run result;
    Mesh mesh(table, 4, 4, logic, engine_options(options));
    double reference_phase = 0.0;
    const auto setups = draw_mesh(table, 4, 4, options.divide, seed, options.mismatch, reference_phase);
    for (int node = 0; node < mesh.size(); ++node) {
        mesh.set_node(node, setups[std::size_t(node)]);
    }
    mesh.set_reference_phase(reference_phase);
    program_mesh(mesh, options.divide);
    result.outcome = await_bidirectional(mesh, mesh4_budget, bidirectional_hold);

    // Record the clk_fb rising edges and the DCO phase of every node over the window; a retune at
    // the window start anchors each node's first phase segment
    std::vector<std::vector<double>> fb_edges(std::size_t(mesh.size()));
    std::vector<std::vector<std::array<double, 3>>> segments(std::size_t(mesh.size()));
    mesh.on_clk_fb = [&](int node, double time, bool level) {
        if (level) {
            fb_edges[std::size_t(node)].push_back(time);
        }
    };
    mesh.on_dco = [&](int node, double time, double phase, double hz) {
        segments[std::size_t(node)].push_back({time, phase, hz});
    };
    const double window_start = mesh.now();
    for (int node = 0; node < mesh.size(); ++node) {
        mesh.set_frequency_factor(node, 1.0);
    }
    mesh.run(mesh4_window, [&] {
        for (int node = 0; node < mesh.size(); ++node) {
            result.lol = result.lol || mesh.outputs(node).lol;
        }
        return true;
    });
    const double window_end = mesh.now();

    // The routers take the DCO's clock, so every DCO edge counts, not only the divided ones
    std::vector<std::vector<double>> edges;
    for (const auto& each : segments) {
        edges.push_back(dco_edges(each, window_start, window_end));
    }
    result.dco = neighbour_error(mesh, edges, window_start + period_s, window_end - period_s);
    result.fb = neighbour_error(mesh, fb_edges, window_start + period_s, window_end - period_s);
    result.violations = violations(mesh, progress);
    return result;
}

void scenario_mesh4(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                    std::ostream& progress) {
    const double begin = cpu_seconds();
    std::vector<Mesh4Run> runs;
    std::vector<double> errors;
    long locked = 0;
    long violation_count = 0;
    bool lol = false;
    for (int k = 0; k < options.mesh4_seeds; ++k) {
        const unsigned long seed = options.seed + static_cast<unsigned long>(k);
        runs.push_back(run_mesh4(table, logic, options, seed, progress));
        const Mesh4Run& run = runs.back();
        errors.push_back(run.dco.worst);
        locked += run.outcome.good ? 1 : 0;
        lol = lol || run.lol;
        violation_count += run.violations;
        char line[256];
        std::snprintf(line, sizeof line,
                      "mesh4: seed %lu, %s at cycle %ld, neighbour error %.2f ps at %s, largest mean %.2f ps at %s%s\n",
                      seed, run.outcome.good ? "bidirectional lock" : run.outcome.reason.c_str(), run.outcome.cycle,
                      run.dco.worst * 1e12, run.dco.worst_pair.c_str(), run.dco.largest_mean * 1e12,
                      run.dco.largest_mean_pair.c_str(), run.lol ? ", lol in the window" : "");
        progress << line;
        if (!run.outcome.good) {
            figures.text("mesh4_miss", "seed " + std::to_string(seed) + ", " + run.outcome.reason + ", cycle " +
                                           std::to_string(run.outcome.cycle));
        }
    }

    // The worst seed's figures
    const std::size_t worst = largest(errors);
    const Mesh4Run& run = runs[worst];
    double sum = 0.0;
    for (const double error : errors) {
        sum += error;
    }
    figures.count("mesh4_seeds", options.mesh4_seeds);
    figures.count("mesh4_locked_seeds", locked);
    figures.count("mesh4_locked", locked == options.mesh4_seeds ? 1 : 0);
    figures.count("mesh4_worst_seed", long(options.seed + worst));
    figures.number("mesh4_neighbour_error_ps", run.dco.worst * 1e12, 2);
    figures.number("mesh4_neighbour_error_seed_mean_ps", sum / double(errors.size()) * 1e12, 2);
    figures.number("mesh4_lock_us", run.outcome.cycle * period_s * 1e6, 2);
    figures.number("mesh4_neighbour_error_rms_ps", run.dco.rms * 1e12, 2);
    figures.text("mesh4_worst_pair", run.dco.worst_pair);
    figures.number("mesh4_largest_mean_ps", run.dco.largest_mean * 1e12, 2);
    figures.text("mesh4_largest_mean_pair", run.dco.largest_mean_pair);
    figures.number("mesh4_largest_spread_ps", run.dco.largest_spread * 1e12, 2);
    figures.text("mesh4_largest_spread_pair", run.dco.largest_spread_pair);
    figures.number("mesh4_clk_fb_error_ps", run.fb.worst * 1e12, 2);
    figures.count("mesh4_window_cycles", mesh4_window);
    figures.count("mesh4_lol", lol ? 1 : 0);
    figures.count("mesh4_first_seed", long(options.seed));
    figures.count("mesh4_code_violations", violation_count);
    figures.number("mesh4_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- margins

double gain_of(unsigned field, double scale) { return (field & 15u) * scale * std::ldexp(1.0, -int(field >> 4)); }

void scenario_margins(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                      Figures& figures, std::ostream& progress) {
    const double begin = cpu_seconds();
    const DcoCurve curve(table);
    const DetectorTransfer transfer(table);
    constexpr unsigned kp_field = 0x21;
    constexpr unsigned ki_field = 0x71;
    constexpr unsigned kp_bi_field = 0x43;
    constexpr unsigned ki_bi_field = 0xB1;
    const double scale_step = std::ldexp(1.0, -gain_scale_fraction_bits);

    struct MeshShape {
        std::string name;
        int size;
    };
    const std::vector<MeshShape> shapes = {{"2x2", 2}, {"4x4", 4}};
    std::map<std::string, double> least;
    double least_down = std::numeric_limits<double>::infinity();
    double least_up = least_down;

    for (int divide = 9; divide <= 15; ++divide) {
        // Take the gain scale from the logic's own measurement at this N, and probe the latency from
        // comparison to code in lock there
        ScenarioOptions at_divide = options;
        at_divide.divide = divide;
        constexpr long probed = 16;
        const LockedRun baseline = run_locked(table, logic, at_divide, -1, std::size_t(probed + probe_reach + 2));
        const auto reach =
            reach_of(baseline.run, run_locked(table, logic, at_divide, probed, std::size_t(probed + probe_reach + 2)).run,
                     probed);
        if (!reach) {
            throw std::runtime_error("margins: a changed comparison in lock moved no code at N " +
                                     std::to_string(divide));
        }
        const double latency = reach->latency_cycles;
        const unsigned measured = baseline.register11;
        const double scale = gain_scale_of(measured);
        const unsigned codes = baseline.codes;

        LoopGains node_loop;
        const double hz = divide * reference_hz;
        node_loop.detector_per_s = 2.0 / transfer.lsb();
        node_loop.edge_s_per_code = period_s * curve.fine_slope(int((codes >> 8) & 63u), double(codes & 63u)) / hz;
        node_loop.latency_cycles = latency;

        // Least margin of each mode set at one gain scale; the details at the register's own scale
        const bool shown = divide == options.divide;
        const std::string at = "_N" + std::to_string(divide);
        auto margins_at = [&](double each_scale, bool detail) {
            std::map<std::string, double> lowest_by_set;
            LoopGains reference_loop = node_loop;
            reference_loop.kp = gain_of(kp_field, each_scale);
            reference_loop.ki = gain_of(ki_field, each_scale);
            LoopGains bidirectional_loop = node_loop;
            bidirectional_loop.kp = gain_of(kp_bi_field, each_scale);
            bidirectional_loop.ki = gain_of(ki_bi_field, each_scale);

            const Margin single = phase_margin(reference_loop, 1.0);
            if (!single.found) {
                throw std::runtime_error("margins: no unity crossing of the node loop at N " + std::to_string(divide));
            }
            lowest_by_set["single"] = single.phase_margin_deg;
            if (detail) {
                figures.number("margin_gain_scale", each_scale, 4);
                figures.number("margin_edge_ps_per_code", node_loop.edge_s_per_code * 1e12, 3);
                figures.number("margin_detector_unit_ps", 1e12 / node_loop.detector_per_s, 2);
                figures.number("margin_latency_cycles", node_loop.latency_cycles, 4);
                figures.number("margin_single_deg", single.phase_margin_deg, 2);
                figures.number("margin_single_bandwidth_mhz", single.crossover / (2.0 * pi) * reference_hz / 1e6, 3);
            }

            // Modes of each mesh and set; the reference node keeps its own loop
            for (const auto& shape : shapes) {
                for (const WeightSet set : {WeightSet::unidirectional, WeightSet::bidirectional}) {
                    const std::string set_name = set == WeightSet::unidirectional ? "uni" : "bi";
                    const Eigen::MatrixXd matrix = coupling_matrix(shape.size, shape.size, set);
                    const Eigen::MatrixXd followers = matrix.bottomRightCorner(matrix.rows() - 1, matrix.cols() - 1);
                    const LoopGains& gains = set == WeightSet::unidirectional ? reference_loop : bidirectional_loop;
                    double lowest = single.phase_margin_deg;
                    int mode = 0;
                    for (const auto& lambda : eigenvalues(followers)) {
                        const Margin margin = phase_margin(gains, lambda);
                        if (!margin.found) {
                            throw std::runtime_error("margins: no unity crossing of a " + shape.name + " mode");
                        }
                        lowest = std::min(lowest, margin.phase_margin_deg);
                        if (detail) {
                            const std::string label = "margin_" + shape.name + "_" + set_name + "_mode" +
                                                      std::to_string(++mode);
                            figures.number(label + "_deg", margin.phase_margin_deg, 2);
                            figures.number(label + "_eigenvalue", lambda.real(), 4);
                            if (std::abs(lambda.imag()) > 1e-9) {
                                figures.number(label + "_eigenvalue_imag", lambda.imag(), 4);
                            }
                        }
                    }
                    const std::string key = shape.name + "_" + set_name;
                    lowest_by_set[key] = lowest;
                    if (detail) {
                        figures.number("margin_" + key + "_least" + at + "_deg", lowest, 2);
                    }
                }
            }
            return lowest_by_set;
        };
        auto least_of = [](const std::map<std::string, double>& by_set) {
            double lowest = std::numeric_limits<double>::infinity();
            for (const auto& [key, value] : by_set) {
                lowest = std::min(lowest, value);
            }
            return lowest;
        };

        // The register holds one rounding of the logic's quotient, so the other is one of its
        // neighbours. The register never holds less than one step.
        const auto here = margins_at(scale, shown);
        const double down = least_of(margins_at(std::max(scale_step, scale - scale_step), false));
        const double up = least_of(margins_at(scale + scale_step, false));
        for (const auto& [key, value] : here) {
            least[key] = least.count(key) ? std::min(least[key], value) : value;
        }
        least_down = std::min(least_down, down);
        least_up = std::min(least_up, up);

        figures.number("margin" + at + "_latency_cycles", latency, 4);
        figures.number("margin" + at + "_gain_scale", scale, 4);
        figures.number("margin" + at + "_least_deg", least_of(here), 2);
        figures.number("margin" + at + "_least_step_down_deg", down, 2);
        figures.number("margin" + at + "_least_step_up_deg", up, 2);
        progress << "margins: N " << divide << ", latency " << latency << " cycles, gain scale "
                 << scale << ", node " << here.at("single") << " degrees, least " << least_of(here)
                 << " degrees, " << down << " one step down, " << up << " one step up\n";
    }

    double overall = std::numeric_limits<double>::infinity();
    for (const auto& [key, value] : least) {
        figures.number("margin_" + key + "_least_deg", value, 2);
        overall = std::min(overall, value);
    }
    figures.number("margin_gain_scale_step", scale_step, 7);
    figures.number("margin_least_step_down_deg", least_down, 2);
    figures.number("margin_least_step_up_deg", least_up, 2);
    figures.number("margin_least_step_move_deg", std::max(std::abs(least_down - overall), std::abs(least_up - overall)),
                   2);
    figures.number("margins_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- sweep

void scenario_sweep(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                    std::ostream& progress) {
    const double begin = cpu_seconds();
    const DcoCurve curve(table);
    double worst = 0.0;
    int worst_divide = 0;
    double worst_fraction = 0.0;
    double worst_short = 0.0;
    int worst_short_divide = 0;
    double worst_short_fraction = 0.0;
    long unlocked = 0;
    long lol_count = 0;
    const int first_divide = options.sweep_divide > 0 ? options.sweep_divide : 9;
    const int last_divide = options.sweep_divide > 0 ? options.sweep_divide : 15;

    for (int divide = first_divide; divide <= last_divide; ++divide) {
        // Calibrate once at this N for the logic's own FINE_PER_COARSE and gain scale
        auto calibration = single_node(table, logic, options);
        if (cold_start(*calibration, divide, cold_budget) < 0) {
            throw std::runtime_error("sweep: the node did not lock from cold at N " + std::to_string(divide));
        }
        unsigned register11 = read_register(*calibration, 0, reg_fine_per_coarse);
        if (options.gain_scale >= 0) {
            register11 = with_gain_scale(register11, unsigned(options.gain_scale));
        }
        const Target target = target_for(curve, divide);
        const double base = std::floor(target.fine);

        double worst_here = 0.0;
        double fraction_here = 0.0;
        double short_here = 0.0;
        double short_fraction_here = 0.0;
        double mean_here = 0.0;
        double mean_fraction_here = 0.0;
        for (int step = 0; step < options.fractions; ++step) {
            // Scale the DCO so that the loop must hold this fraction of a fine code
            const double fraction = double(step) / options.fractions;
            const double fine = base + fraction;
            const double scale = target.hz / curve.frequency(target.coarse, fine);
            auto mesh = single_node(table, logic, options, scale);
            mesh->write(0, reg_div, unsigned(divide));
            mesh->write(0, reg_cal, cal_word(target.coarse));
            mesh->write(0, reg_cal_fine, fine_word(fine));
            mesh->write(0, reg_fine_per_coarse, register11);
            if (options.kp_register >= 0) {
                mesh->write(0, reg_kp, unsigned(options.kp_register));
            }
            if (options.ki_register >= 0) {
                mesh->write(0, reg_ki, unsigned(options.ki_register));
            }
            mesh->write(0, reg_ctrl, control_word(true, mode_reference, true));
            drain_bus(*mesh);
            check_writes(*mesh);
            mesh->run(sweep_settle);

            // Record the DCO phase segments; a retune at the window start anchors the first one
            std::vector<std::array<double, 3>> segments;
            mesh->on_dco = [&](int, double time, double phase, double hz) { segments.push_back({time, phase, hz}); };
            const double from = mesh->now();
            mesh->set_frequency_factor(0, 1.0);

            // Watch the flags, the band and the detector error, to explain a run that loses lock
            bool locked = true;
            bool lol = false;
            int band_changes = 0;
            int coarse = mesh->coarse(0);
            double largest_error = 0.0;
            double error_sum = 0.0;
            long error_count = 0;
            mesh->on_comparison = [&](const Comparison& comparison) {
                if (comparison.channel == north) {
                    largest_error = std::max(largest_error, std::abs(comparison.t_a - comparison.t_b));
                    error_sum += comparison.t_a - comparison.t_b;
                    ++error_count;
                }
            };
            mesh->run(sweep_window, [&] {
                locked = locked && mesh->outputs(0).locked;
                lol = lol || mesh->outputs(0).lol;
                band_changes += mesh->coarse(0) != coarse ? 1 : 0;
                coarse = mesh->coarse(0);
                return true;
            });
            const auto edges = dco_edges(segments, from, mesh->now());
            const auto tie = measure::measure_tie(edges);
            const double short_tie =
                worst_window_tie_ps(edges, from, mesh->now(), sweep_short_window * period_s, period_s, short_here);
            unlocked += locked ? 0 : 1;
            lol_count += lol ? 1 : 0;
            if (!locked || lol) {
                const unsigned status = read_register(*mesh, 0, reg_status);
                const unsigned codes = read_register(*mesh, 0, reg_codes);
                char line[256];
                std::snprintf(line, sizeof line,
                              "sweep: N %d, fraction %.4f: %s%sin the window, %.2f ps, %d band changes, largest "
                              "error %.1f ps, then STATUS 0x%04x, coarse %u, fine %u\n",
                              divide, fraction, locked ? "" : "not locked ", lol ? "lol " : "", tie.peak_to_peak_ps,
                              band_changes, largest_error * 1e12, status, (codes >> 8) & 63u, codes & 63u);
                progress << line;
            }
            if (tie.peak_to_peak_ps > worst_here) {
                worst_here = tie.peak_to_peak_ps;
                fraction_here = fraction;
            }
            if (short_tie > short_here) {
                short_here = short_tie;
                short_fraction_here = fraction;
            }
            if (error_count == 0) {
                throw std::runtime_error("sweep: no comparison in the window at N " + std::to_string(divide));
            }
            const double mean_ps = error_sum / double(error_count) * 1e12;
            if (std::abs(mean_ps) > std::abs(mean_here)) {
                mean_here = mean_ps;
                mean_fraction_here = fraction;
            }
        }
        progress << "sweep: N " << divide << ", worst " << worst_here << " ps at fraction " << fraction_here << ", "
                 << short_here << " ps over " << sweep_short_window << " cycles at fraction " << short_fraction_here
                 << ", mean error " << mean_here << " ps at fraction " << mean_fraction_here << "\n";
        const std::string at = "sweep_N" + std::to_string(divide);
        figures.number(at + "_pp_ps", worst_here, 2);
        figures.number(at + "_fraction", fraction_here, 4);
        figures.number(at + "_short_pp_ps", short_here, 2);
        figures.number(at + "_short_fraction", short_fraction_here, 4);
        figures.number(at + "_mean_ps", mean_here, 2);
        figures.number(at + "_mean_fraction", mean_fraction_here, 4);
        if (worst_here > worst) {
            worst = worst_here;
            worst_divide = divide;
            worst_fraction = fraction_here;
        }
        if (short_here > worst_short) {
            worst_short = short_here;
            worst_short_divide = divide;
            worst_short_fraction = short_fraction_here;
        }
    }

    figures.number("sweep_worst_pp_ps", worst, 2);
    figures.count("sweep_worst_divide", worst_divide);
    figures.number("sweep_worst_fraction", worst_fraction, 4);
    figures.number("sweep_short_worst_pp_ps", worst_short, 2);
    figures.count("sweep_short_worst_divide", worst_short_divide);
    figures.number("sweep_short_worst_fraction", worst_short_fraction, 4);
    figures.count("sweep_fractions", options.fractions);
    figures.count("sweep_window_cycles", sweep_window);
    figures.count("sweep_short_window_cycles", sweep_short_window);
    figures.count("sweep_unlocked_runs", unlocked);
    figures.count("sweep_lol_runs", lol_count);
    figures.number("sweep_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- calibrate

void scenario_calibrate(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                        Figures& figures, std::ostream& progress) {
    const double begin = cpu_seconds();
    auto mesh = single_node(table, logic, options);
    const long cycles = cold_start(*mesh, options.divide, cold_budget);
    if (cycles < 0) {
        throw std::runtime_error(std::string("calibrate: ") +
                                 (mesh->outputs(0).cal_fail ? "cal_fail" : "no lock within the budget") + " at N " +
                                 std::to_string(options.divide));
    }
    const unsigned register11 = read_register(*mesh, 0, reg_fine_per_coarse);
    const unsigned codes = read_register(*mesh, 0, reg_codes);
    progress << "calibrate: N " << options.divide << ", locked after " << cycles << " cycles, register 11 "
             << register11 << ", gain scale " << gain_scale_of(register11) << "\n";

    figures.count("calibrate_divide", options.divide);
    figures.count("calibrate_register11", long(register11));
    figures.count("calibrate_coarse", long((codes >> 8) & 63u));
    figures.count("calibrate_fine", long(codes & 63u));
    figures.number("calibrate_gain_scale", gain_scale_of(register11), 4);
    figures.number("calibrate_lock_us", cycles * period_s * 1e6, 2);
    figures.number("calibrate_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- drift

struct DriftRun {
    long change = -1;
    int coarse = 0;
    int changes = 0;
    double rate = 0.0;
    double fine_per_coarse = 0.0;
    double fine_per_coarse_true = 0.0;
    double excursion_ps = 0.0;
    double before_ps = 0.0;
    bool lol = false;
    long violations = 0;
};

// Lock one node from cold, wait offset cycles, then drift its DCO by one fine step every
// drift_codes_cycles, slower (upward) so that the loop raises the fine code or faster so that it
// lowers it, until drift_after cycles past the first band change
DriftRun run_drift(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, bool upward,
                   long offset, std::ostream& progress) {
    const DcoCurve curve(table);
    auto mesh = single_node(table, logic, options);
    if (cold_start(*mesh, options.divide, cold_budget) < 0) {
        throw std::runtime_error("drift: the node did not lock from cold");
    }
    mesh->run(bidirectional_hold + offset);
    DriftRun run;
    run.fine_per_coarse = (read_register(*mesh, 0, reg_fine_per_coarse) & fine_per_coarse_mask) / 4.0;

    // Record the north error
    run.coarse = mesh->coarse(0);
    const double relative_step = curve.fine_slope(run.coarse, mesh->fine(0)) / mesh->frequency(0);
    run.rate = relative_step / drift_codes_cycles;
    const double sign = upward ? -1.0 : 1.0;
    ErrorLog log;
    mesh->on_comparison = [&](const Comparison& comparison) {
        if (comparison.channel == north) {
            log.cycle.push_back(mesh->cycle());
            log.error_s.push_back(comparison.t_a - comparison.t_b);
        }
    };

    // Drift until drift_after cycles past the first band change
    const long start = mesh->cycle();
    int last_coarse = run.coarse;
    int fine_before = mesh->fine(0);
    const long budget = drift_codes_cycles * 64 + drift_after;
    mesh->run(budget, [&] {
        mesh->set_frequency_factor(0, 1.0 + sign * run.rate * double(mesh->cycle() - start));
        run.lol = run.lol || mesh->outputs(0).lol;
        if (run.change < 0 && mesh->coarse(0) == run.coarse) {
            fine_before = mesh->fine(0);
        }
        if (mesh->coarse(0) != last_coarse) {
            ++run.changes;
            last_coarse = mesh->coarse(0);
            if (run.change < 0) {
                run.change = mesh->cycle();
            }
        }
        return run.change < 0 || mesh->cycle() < run.change + drift_after;
    });
    if (run.change < 0) {
        throw std::runtime_error("drift: no band change within " + std::to_string(budget) + " cycles");
    }

    // Take the largest error around the change and before it
    for (std::size_t k = 0; k < log.cycle.size(); ++k) {
        const double magnitude = std::abs(log.error_s[k]) * 1e12;
        if (log.cycle[k] >= run.change - 64 && log.cycle[k] <= run.change + drift_after) {
            run.excursion_ps = std::max(run.excursion_ps, magnitude);
        } else if (log.cycle[k] >= run.change - 512 && log.cycle[k] < run.change - 64) {
            run.before_ps = std::max(run.before_ps, magnitude);
        }
    }
    const int lower = upward ? run.coarse : run.coarse - 1;
    run.fine_per_coarse_true = curve.fine_per_coarse(std::max(lower, 0), fine_before);
    run.violations = violations(*mesh, progress);
    return run;
}

void scenario_drift(const Table& table, const LogicFactory& logic, const ScenarioOptions& options, Figures& figures,
                    std::ostream& progress) {
    const double begin = cpu_seconds();
    DriftRun worst;
    std::string worst_name;
    double before = 0.0;
    bool lol = false;
    long code_violations = 0;
    int changes = 0;

    // Run both directions from each offset
    for (const bool upward : {true, false}) {
        for (std::size_t index = 0; index < drift_offsets.size(); ++index) {
            const std::string name = std::string(upward ? "up_" : "down_") + std::to_string(index);
            const DriftRun run = run_drift(table, logic, options, upward, drift_offsets[index], progress);
            progress << "drift: " << name << ", band change at cycle " << run.change << " from coarse " << run.coarse
                     << ", largest error " << run.excursion_ps << " ps against " << run.before_ps << " ps before\n";
            figures.number("drift_" + name + "_excursion_ps", run.excursion_ps, 2);
            if (worst_name.empty() || run.excursion_ps > worst.excursion_ps) {
                worst = run;
                worst_name = name;
            }
            before = std::max(before, run.before_ps);
            lol = lol || run.lol;
            code_violations += run.violations;
            changes = std::max(changes, run.changes);
        }
    }

    figures.count("drift_runs", 2 * long(drift_offsets.size()));
    figures.text("drift_worst_run", worst_name);
    figures.number("drift_rate_ppm_per_us", worst.rate * reference_hz * 1e-6 * 1e6, 3);
    figures.count("drift_band_changes_most", changes);
    figures.number("drift_fine_per_coarse", worst.fine_per_coarse, 2);
    figures.number("drift_fine_per_coarse_true", worst.fine_per_coarse_true, 2);
    figures.number("drift_excursion_ps", worst.excursion_ps, 2);
    figures.number("drift_before_ps", before, 2);
    figures.count("drift_lol", lol ? 1 : 0);
    figures.count("drift_code_violations", code_violations);
    figures.number("drift_cpu_s", cpu_seconds() - begin, 2);
}

// ---------------------------------------------------------------- stopped

void scenario_stopped(const Table& table, const LogicFactory& logic, const ScenarioOptions& options,
                      Figures& figures, std::ostream& progress) {
    const double begin = cpu_seconds();
    long violation_count = 0;
    bool all_lol = true;
    bool all_zero = true;

    // Stop node (0,1) with clk_fb low, then with clk_fb high, then restart it so that its links go
    // quiet until it locks again; node (1,1) takes it on channel N
    enum class Stop { low, high, restart };
    for (const Stop stop : {Stop::low, Stop::high, Stop::restart}) {
        const bool stop_high = stop == Stop::high;
        const std::string name = stop == Stop::restart ? "stopped_link" : stop_high ? "stopped_high" : "stopped_low";
        Mesh mesh(table, 2, 2, logic, engine_options(options));
        double reference_phase = 0.0;
        const auto setups = draw_mesh(table, 2, 2, options.divide, options.seed, options.mismatch, reference_phase);
        for (int node = 0; node < mesh.size(); ++node) {
            mesh.set_node(node, setups[std::size_t(node)]);
        }
        mesh.set_reference_phase(reference_phase);
        const auto controls = program_mesh(mesh, options.divide);
        const Outcome outcome = await_bidirectional(mesh, mesh2_budget, bidirectional_hold);
        if (!outcome.good) {
            throw std::runtime_error("stopped: the 2x2 did not reach bidirectional lock: " + outcome.reason);
        }

        const int stopped = mesh.index(0, 1);
        const int affected = mesh.index(1, 1);
        bool halted = false;
        if (stop == Stop::restart) {
            mesh.write(stopped, reg_ctrl, controls[std::size_t(stopped)]);
            mesh.run(4, [&] { return !mesh.bus_idle(stopped); });
            halted = mesh.bus_idle(stopped);
        } else {
            mesh.on_clk_fb = [&](int node, double, bool level) {
                if (!halted && node == stopped && level == stop_high) {
                    mesh.halt(stopped);
                    halted = true;
                }
            };
            mesh.run(4, [&] { return !halted; });
        }
        if (!halted) {
            throw std::runtime_error("stopped: node (0,1) was not stopped or restarted within 4 cycles");
        }

        ErrorLog west_log;
        mesh.on_comparison = [&](const Comparison& comparison) {
            if (comparison.node == affected && comparison.channel == west) {
                west_log.cycle.push_back(mesh.cycle());
                west_log.error_s.push_back(comparison.t_a - comparison.t_b);
            }
        };
        const int fine_at_stop = mesh.fine(affected);
        const int coarse_at_stop = mesh.coarse(affected);
        const long stop_cycle = mesh.cycle();
        long lol_cycles = -1;
        int excursion = 0;
        bool coarse_moved = false;
        mesh.run(stopped_window, [&] {
            if (lol_cycles < 0 && mesh.outputs(affected).lol) {
                lol_cycles = mesh.cycle() - stop_cycle;
            }
            excursion = std::max(excursion, std::abs(mesh.fine(affected) - fine_at_stop));
            coarse_moved = coarse_moved || mesh.coarse(affected) != coarse_at_stop;
            return true;
        });

        // With the stopped channel fed as zero, channel W keeps node (1,1) on node (1,0)
        double sum = 0.0;
        long count = 0;
        for (std::size_t k = 0; k < west_log.cycle.size(); ++k) {
            if (west_log.cycle[k] >= stop_cycle + stopped_window / 2) {
                sum += west_log.error_s[k];
                ++count;
            }
        }
        const double west_mean_ps = count > 0 ? sum / double(count) * 1e12 : std::nan("");
        const bool lol = lol_cycles >= 0 && lol_cycles <= stopped_lol_bound;
        const bool zero = excursion <= stopped_code_bound && !coarse_moved && std::abs(west_mean_ps) <= 50.0;
        all_lol = all_lol && lol;
        all_zero = all_zero && zero;
        violation_count += violations(mesh, progress);
        const char* event = stop == Stop::restart ? "(0,1) restarted"
                            : stop_high            ? "clk_fb of (0,1) stopped high"
                                                   : "clk_fb of (0,1) stopped low";
        progress << "stopped: " << event << ", node (1,1) lol after "
                 << lol_cycles << " cycles, fine code within " << excursion << " codes, channel W mean "
                 << west_mean_ps << " ps\n";

        figures.count(name + "_lol", lol ? 1 : 0);
        figures.count(name + "_lol_cycles", lol_cycles);
        figures.count(name + "_code_excursion_codes", excursion);
        figures.count(name + "_coarse_moved", coarse_moved ? 1 : 0);
        figures.number(name + "_west_error_mean_ps", west_mean_ps, 2);
        figures.count(name + "_feeds_zero", zero ? 1 : 0);
    }

    figures.count("stopped_lol", all_lol ? 1 : 0);
    figures.count("stopped_feeds_zero", all_zero ? 1 : 0);
    figures.count("stopped_lol_bound_cycles", stopped_lol_bound);
    figures.count("stopped_code_bound_codes", stopped_code_bound);
    figures.number("stopped_west_bound_ps", 50.0, 1);
    figures.count("stopped_window_cycles", stopped_window);
    figures.count("stopped_code_violations", violation_count);
    figures.number("stopped_cpu_s", cpu_seconds() - begin, 2);
}

}  // namespace

std::vector<NodeSetup> draw_mesh(const Table& table, int rows, int columns, int divide, unsigned long seed,
                                 const Mismatch& mismatch, double& reference_phase) {
    Random random(seed);
    reference_phase = random.uniform() * period_s;
    std::vector<NodeSetup> setups(std::size_t(rows * columns));
    for (auto& setup : setups) {
        setup.frequency_scale = 1.0 + mismatch.frequency_sigma * random.normal();
        for (auto& offset : setup.arbiter_offset_s) {
            offset = mismatch.arbiter_sigma_s * random.normal();
        }
        for (auto& link : setup.link_mismatch_s) {
            link = table.link_mismatch_sigma_s * random.normal();
        }
        setup.start_phase_cycles = random.uniform();
        setup.start_count = random.below(divide);
        setup.reset_release_s = random.uniform() * mismatch.reset_spread_cycles * period_s;
    }
    return setups;
}

std::size_t largest(const std::vector<double>& values) {
    if (values.empty()) {
        throw std::invalid_argument("no value to take the largest of");
    }
    std::size_t found = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k])) {
            throw std::invalid_argument("value " + std::to_string(k) + " is not a number");
        }
        if (values[k] > values[found]) {
            found = k;
        }
    }
    return found;
}

double worst_window_tie_ps(const std::vector<double>& edges, double from, double to, double window_s, double step_s,
                           double beyond_ps) {
    // Sum the times and the index-weighted times from the first edge on, so that each window's
    // line comes from two differences. The weighted sum reaches about 1e3 s over a sweep window,
    // and its rounding over some 15000 additions in double could move a window's line by a tenth
    // of a picosecond, hence the long double.
    const std::size_t total = edges.size();
    if (total < 3) {
        throw std::runtime_error("a time-interval error needs 3 edges or more");
    }
    std::vector<long double> sum(total + 1, 0.0L);
    std::vector<long double> weighted(total + 1, 0.0L);
    for (std::size_t i = 0; i < total; ++i) {
        const long double time = edges[i] - edges.front();
        sum[i + 1] = sum[i] + time;
        weighted[i + 1] = weighted[i] + (long double)(i) * time;
    }
    auto period_over = [&](std::size_t first, std::size_t last) {
        const std::size_t count = last - first;
        const long double times = sum[last] - sum[first];
        const long double moments = weighted[last] - weighted[first] - (long double)(first) * times;
        const double mean_index = 0.5 * double(count - 1);
        const double variance = double(count) * (double(count) * double(count) - 1.0) / 12.0;
        return double((moments - mean_index * times) / variance);
    };

    // Take the largest and smallest error about the line of all the edges in each block of 32
    // edges. About a window's own line, the errors of a block move by the change of slope times
    // the index, so each block bounds them from its extremes and its ends. Only the windows whose
    // bound passes the worst found need a pass of their own.
    constexpr std::size_t block = 32;
    const double overall = period_over(0, total);
    std::vector<double> block_high((total + block - 1) / block, -std::numeric_limits<double>::infinity());
    std::vector<double> block_low(block_high.size(), std::numeric_limits<double>::infinity());
    for (std::size_t i = 0; i < total; ++i) {
        const double error = edges[i] - edges.front() - overall * double(i);
        block_high[i / block] = std::max(block_high[i / block], error);
        block_low[i / block] = std::min(block_low[i / block], error);
    }

    struct Window {
        std::size_t first;
        std::size_t last;
        double period;
        double bound;
    };
    std::vector<Window> windows;
    std::size_t first = 0;
    std::size_t last = 0;
    for (long j = 0; from + double(j) * step_s + window_s <= to; ++j) {
        // Find the edges of this window
        const double start = from + double(j) * step_s;
        while (first < total && edges[first] < start) {
            ++first;
        }
        last = std::max(last, first);
        while (last < total && edges[last] <= start + window_s) {
            ++last;
        }
        if (last - first < 3) {
            throw std::runtime_error("a time-interval error window holds fewer than 3 edges");
        }

        // Bound its spread, and keep it when the bound passes the floor
        const double period = period_over(first, last);
        const double change = period - overall;
        double high = -std::numeric_limits<double>::infinity();
        double low = std::numeric_limits<double>::infinity();
        for (std::size_t b = first / block; b <= (last - 1) / block; ++b) {
            const double begin = -change * double(b * block);
            const double end = -change * double(b * block + block - 1);
            high = std::max(high, block_high[b] + std::max(begin, end));
            low = std::min(low, block_low[b] + std::min(begin, end));
        }
        const double bound = high - low;
        if (bound * 1e12 > beyond_ps) {
            windows.push_back({first, last, period, bound});
        }
    }

    // Measure the windows from the highest bound down, until no bound passes the worst
    std::sort(windows.begin(), windows.end(), [](const Window& x, const Window& y) { return x.bound > y.bound; });
    double worst = beyond_ps * 1e-12;
    for (const Window& window : windows) {
        if (window.bound <= worst) {
            break;
        }
        const double origin = edges[window.first];
        double low = std::numeric_limits<double>::infinity();
        double high = -low;
        for (std::size_t k = 0; k < window.last - window.first; ++k) {
            const double each = edges[window.first + k] - origin - window.period * double(k);
            low = std::min(low, each);
            high = std::max(high, each);
        }
        worst = std::max(worst, high - low);
    }
    return worst * 1e12;
}

void run_scenario(const std::string& name, const Table& table, const LogicFactory& logic,
                  const ScenarioOptions& options, std::ostream& out, std::ostream& progress) {
    using Scenario = void (*)(const Table&, const LogicFactory&, const ScenarioOptions&, Figures&, std::ostream&);
    const std::map<std::string, Scenario> scenarios = {
        {"step", scenario_step},       {"cold", scenario_cold},     {"mesh2", scenario_mesh2},
        {"relock", scenario_relock},   {"mesh4", scenario_mesh4},   {"margins", scenario_margins},
        {"sweep", scenario_sweep},     {"drift", scenario_drift},   {"stopped", scenario_stopped},
        {"calibrate", scenario_calibrate}};

    if (name != "all" && scenarios.count(name) == 0) {
        throw std::invalid_argument("no scenario named '" + name + "'");
    }
    Figures figures(out);
    const double begin = cpu_seconds();
    figures.text("corner", table.corner);
    figures.text("table", table.source);
    if (name == "all") {
        for (const auto& each : scenario_names) {
            progress << "== " << each << "\n";
            scenarios.at(each)(table, logic, options, figures, progress);
            figures.flush();
        }
        figures.number("model_cpu_s", cpu_seconds() - begin, 2);
        return;
    }
    scenarios.at(name)(table, logic, options, figures, progress);
}

}  // namespace zebrel::model
