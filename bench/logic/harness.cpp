// Logic bench harness
#include "bench/logic/harness.hpp"

#include <algorithm>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <stdexcept>

#include "model/scenarios.hpp"
#include "model/verilated_logic.hpp"

namespace zebrel::logic_bench {

namespace {

constexpr long bus_budget = 4096;

// The Verilated logic, reporting each evaluation to the rig
class ProbedLogic : public model::Logic {
public:
    ProbedLogic(Rig& rig, int node) : rig_(rig), node_(node) {}

    void evaluate(const LogicInputs& inputs, LogicOutputs& outputs) override {
        const LogicOutputs before = outputs;
        logic_.evaluate(inputs, outputs);
        if (rig_.on_evaluate) {
            rig_.on_evaluate(Evaluation{node_, rig_.mesh().now(), previous_, inputs, before, outputs});
        }
        previous_ = inputs;
    }

private:
    Rig& rig_;
    int node_;
    model::VerilatedLogic logic_;
    LogicInputs previous_;
};

}  // namespace

// ---------------------------------------------------------------- scoreboard

void Scoreboard::begin(const std::string& name, const std::string& about) {
    name_ = name;
    case_checks_ = 0;
    case_failures_ = 0;
    std::cout << "case " << name << ": " << about << "\n" << std::flush;
    std::cerr << "[logic] case " << name << "\n" << std::flush;
}

bool Scoreboard::check(bool passed, const std::string& what) {
    ++checks_;
    ++case_checks_;
    if (!passed) {
        ++failures_;
        ++case_failures_;
    }
    std::cout << (passed ? "  pass  " : "  FAIL  ") << what << "\n" << std::flush;
    return passed;
}

void Scoreboard::note(const std::string& text) { std::cout << "        " << text << "\n" << std::flush; }

void Scoreboard::end() {
    if (case_checks_ == 0) {
        check(false, "the case made no check");
    }
    if (case_failures_ > 0) {
        failed_cases_.push_back(name_);
        std::cout << "case " << name_ << ": FAIL, " << case_failures_ << " of " << case_checks_ << " checks failed\n";
    } else {
        std::cout << "case " << name_ << ": pass, " << case_checks_ << " checks\n";
    }
    std::cout << std::flush;
}

// ---------------------------------------------------------------- rig

Rig::Rig(const Table& table, int rows, int columns) {
    auto next = std::make_shared<int>(0);
    mesh_ = std::make_unique<Mesh>(table, rows, columns, [this, next] {
        return std::make_unique<ProbedLogic>(*this, (*next)++);
    });
}

void Rig::drain() {
    const bool idle = run_until(bus_budget, [&] {
        for (int node = 0; node < mesh_->size(); ++node) {
            if (!mesh_->bus_idle(node)) {
                return false;
            }
        }
        return true;
    });
    if (!idle) {
        throw std::runtime_error("the register bus was still busy after " + std::to_string(bus_budget) + " cycles");
    }
}

void Rig::write(int node, unsigned address, unsigned data) {
    queue(node, address, data);
    drain();
}

unsigned Rig::read(int node, unsigned address) {
    unsigned value = 0;
    bool done = false;
    mesh_->read(node, address, [&](unsigned data) {
        value = data;
        done = true;
    });
    drain();
    if (!done) {
        throw std::runtime_error("register " + std::to_string(address) + " of node " + std::to_string(node) +
                                 " was not read");
    }
    return value;
}

bool Rig::run_until(long budget, const std::function<bool()>& done) {
    bool held = false;
    mesh_->run(budget, [&] {
        held = done();
        return !held;
    });
    return held;
}

void Rig::run(long cycles) { mesh_->run(cycles); }

// ---------------------------------------------------------------- expectations

unsigned control_word(bool enable, bool reference, unsigned mode, bool warm, bool restart) {
    return (enable ? 1u : 0u) | (reference ? 2u : 0u) | ((mode & 3u) << 2) | (warm ? 16u : 0u) | (restart ? 32u : 0u);
}

unsigned weight_word(const std::array<int, 4>& codes) {
    unsigned word = 0;
    for (int channel = 0; channel < 4; ++channel) {
        word |= unsigned(codes[std::size_t(channel)] & 3) << (2 * channel);
    }
    return word;
}

int weight_of(int code) {
    static const int weights[4] = {0, 1, 2, 4};
    return weights[code & 3];
}

int error_of(unsigned bb, int count) {
    const int magnitude = 2 * std::min(count, 7) + 1;
    return bb ? magnitude : -magnitude;
}

int sign_extend(unsigned value, int bits) {
    const unsigned mask = (1u << bits) - 1u;
    value &= mask;
    return (value & (1u << (bits - 1))) ? int(value) - int(mask) - 1 : int(value);
}

Target target_for(const DcoCurve& curve, int divide, double scale) {
    Target target;
    target.hz = divide * reference_hz;
    target.coarse = curve.coarse_for(target.hz / scale);
    if (target.coarse < 0) {
        throw std::runtime_error("no band of the table reaches " + std::to_string(target.hz / 1e6) + " MHz");
    }
    target.fine = curve.fine_for(target.coarse, target.hz / scale);
    return target;
}

double expected_count(const DcoCurve& curve, int coarse, double fine, double scale, int divide, int length) {
    // clk_half toggles once a divided cycle, so it rises at f / 2N
    return length * curve.frequency(coarse, fine) * scale / (2.0 * divide * reference_hz);
}

// ---------------------------------------------------------------- 2x2

// Weight codes N, W, S, E of each node: (0,1) follows W, (1,0) follows N, (1,1) both
const std::array<std::array<int, 4>, 4> weights_2x2_unidirectional = {{
    {3, 0, 0, 0}, {0, 3, 0, 0}, {3, 0, 0, 0}, {2, 2, 0, 0}}};
const std::array<std::array<int, 4>, 4> weights_2x2_bidirectional = {{
    {3, 0, 0, 0}, {0, 2, 2, 0}, {2, 0, 0, 2}, {2, 2, 0, 0}}};

unsigned control_2x2(int node, unsigned mode) {
    return node == 0 ? control_word(true, true, model::mode_reference, false, true)
                     : control_word(true, false, mode, false, true);
}

void start_2x2(Rig& rig, unsigned mode, int divide) {
    for (int node = 0; node < 4; ++node) {
        rig.queue(node, model::reg_div, unsigned(divide));
        if (node > 0) {
            rig.queue(node, model::reg_weight_uni, weight_word(weights_2x2_unidirectional[std::size_t(node)]));
            rig.queue(node, model::reg_weight_bi, weight_word(weights_2x2_bidirectional[std::size_t(node)]));
        }
        rig.queue(node, model::reg_ctrl, control_2x2(node, mode));
    }
    rig.drain();
    for (int node = 0; node < 4; ++node) {
        if (rig.mesh().outputs(node).bad_write) {
            throw std::runtime_error("node " + std::to_string(node) + " refused its set-up");
        }
    }
}

std::vector<model::NodeSetup> set_mismatch(Rig& rig, int rows, int columns, int divide, unsigned long seed) {
    double reference_phase = 0.0;
    const auto setups =
        model::draw_mesh(rig.mesh().table(), rows, columns, divide, seed, model::Mismatch{}, reference_phase);
    for (int node = 0; node < rig.size(); ++node) {
        rig.mesh().set_node(node, setups[std::size_t(node)]);
    }
    rig.mesh().set_reference_phase(reference_phase);
    return setups;
}

bool await_lock(Rig& rig, long budget, long hold, bool bidirectional, bool lol_ends, std::string& problem) {
    Mesh& mesh = rig.mesh();
    long held = 0;
    problem.clear();
    const bool done = rig.run_until(budget, [&] {
        bool all = true;
        for (int node = 0; node < mesh.size(); ++node) {
            const LogicOutputs& out = mesh.outputs(node);
            if (out.cal_fail || (lol_ends && out.lol)) {
                problem = format("%s at node %d", out.cal_fail ? "cal_fail" : "lol", node);
                return true;
            }
            const bool set = out.ref_node || !bidirectional || (mesh.status(node) & model::status_bidirectional);
            all = all && out.locked && set;
        }
        held = all ? held + 1 : 0;
        return held >= hold;
    });
    if (done && problem.empty()) {
        return true;
    }
    if (problem.empty()) {
        std::string locked;
        for (int node = 0; node < mesh.size(); ++node) {
            locked += mesh.outputs(node).locked ? '1' : '0';
        }
        problem = format("no lock held %ld cycles within %ld (locked %s)", hold, budget, locked.c_str());
    }
    return false;
}

bool lock_node(Scoreboard& board, Rig& rig) {
    rig.queue(0, model::reg_div, unsigned(lock_divide));
    rig.queue(0, model::reg_ctrl, control_word(true, true, model::mode_reference, false, true));
    rig.drain();
    std::string problem;
    return board.check(await_lock(rig, lock_budget, lock_hold, false, true, problem),
                       "the node locked from cold" + (problem.empty() ? "" : ", " + problem));
}

bool lock_2x2(Scoreboard& board, Rig& rig, unsigned mode, const std::string& label) {
    const bool bidirectional = mode == model::mode_bidirectional;
    start_2x2(rig, mode, lock_divide);
    std::string problem;
    return board.check(await_lock(rig, lock_budget, lock_hold, bidirectional, true, problem),
                       label + (label.empty() ? "the 2x2 " : ": the 2x2 ") +
                           (bidirectional ? "reached bidirectional lock" : "locked") +
                           (problem.empty() ? "" : ", " + problem));
}

std::string format(const char* pattern, ...) {
    char text[1024];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

}  // namespace zebrel::logic_bench
