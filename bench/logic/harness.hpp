// Logic bench harness
#pragma once

#include <array>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "model/dco.hpp"
#include "model/engine.hpp"
#include "model/logic.hpp"
#include "model/table.hpp"

namespace zebrel::logic_bench {

using model::DcoCurve;
using model::LogicInputs;
using model::LogicOutputs;
using model::Mesh;
using model::Table;

constexpr double reference_hz = 50e6;
constexpr double reference_period_s = 1.0 / reference_hz;

// Divide ratio, mismatch seed, budget and hold of the cases that lock a node or a mesh
constexpr int lock_divide = 12;
constexpr unsigned long mismatch_seed = 1;
constexpr long lock_budget = 12000;
constexpr long lock_hold = 256;

// A stopped channel is seen at the second capture without a toggle, reaches STATUS through the
// snapshot, and lol follows 8 cycles later
constexpr long stopped_bound = 16;

// Checks of every case, printed as they are made
class Scoreboard {
public:
    void begin(const std::string& name, const std::string& about);
    bool check(bool passed, const std::string& what);
    void note(const std::string& text);
    void end();

    int checks() const { return checks_; }
    int failures() const { return failures_; }
    const std::vector<std::string>& failed_cases() const { return failed_cases_; }

private:
    std::string name_;
    int case_checks_ = 0;
    int case_failures_ = 0;
    int checks_ = 0;
    int failures_ = 0;
    std::vector<std::string> failed_cases_;
};

// One evaluation of a node's logic, with the inputs of the one before
struct Evaluation {
    int node;
    double time;
    const LogicInputs& previous;
    const LogicInputs& inputs;
    const LogicOutputs& before;
    const LogicOutputs& after;
};

// A mesh of the model's blocks around the Verilated logic, every evaluation of which the bench sees
class Rig {
public:
    Rig(const Table& table, int rows, int columns);

    Mesh& mesh() { return *mesh_; }
    const DcoCurve& curve() const { return mesh_->curve(); }
    int size() const { return mesh_->size(); }
    long cycle() const { return mesh_->cycle(); }

    std::function<void(const Evaluation&)> on_evaluate;

    // Bus operations, each waiting until the node's bus is idle again
    void queue(int node, unsigned address, unsigned data) { mesh_->write(node, address, data); }
    void drain();
    void write(int node, unsigned address, unsigned data);
    unsigned read(int node, unsigned address);

    // Run until done() holds after a reference cycle, at most budget cycles; true when it held
    bool run_until(long budget, const std::function<bool()>& done);
    void run(long cycles);

private:
    std::unique_ptr<Mesh> mesh_;
};

// Register words and the expectations that the bench derives on its own
unsigned control_word(bool enable, bool reference, unsigned mode, bool warm, bool restart);
unsigned weight_word(const std::array<int, 4>& codes);
int weight_of(int code);
int error_of(unsigned bb, int count);
int sign_extend(unsigned value, int bits);

// Band and fine code of the table at which a node of this frequency scale runs at N x 50 MHz
struct Target {
    double hz = 0.0;
    int coarse = -1;
    double fine = 0.0;
};
Target target_for(const DcoCurve& curve, int divide, double scale);

// Clock count of a window of length reference cycles at a code, as the table gives it
double expected_count(const DcoCurve& curve, int coarse, double fine, double scale, int divide, int length);

// A 2x2 with node (0,0) on the reference and the others in the given mode, started cold at N
extern const std::array<std::array<int, 4>, 4> weights_2x2_unidirectional;
extern const std::array<std::array<int, 4>, 4> weights_2x2_bidirectional;
unsigned control_2x2(int node, unsigned mode);
void start_2x2(Rig& rig, unsigned mode, int divide);

// Draw each node's mismatch and start conditions from a seed, as the model's meshes do
std::vector<model::NodeSetup> set_mismatch(Rig& rig, int rows, int columns, int divide, unsigned long seed);

// Wait until every node is locked, with the bidirectional set in use on every node in that mode,
// for hold cycles in a row; false on a cal_fail, a lol when lol_ends, or the end of the budget
bool await_lock(Rig& rig, long budget, long hold, bool bidirectional, bool lol_ends, std::string& problem);

// Start node 0 cold in reference mode, or a 2x2 (mismatch set beforehand) in a mode, at
// lock_divide, and check that it locks without lol; false when that check failed
bool lock_node(Scoreboard& board, Rig& rig);
bool lock_2x2(Scoreboard& board, Rig& rig, unsigned mode, const std::string& label = "");

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
double cpu_seconds();

}  // namespace zebrel::logic_bench
