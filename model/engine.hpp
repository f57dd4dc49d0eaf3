// Event-driven loop of one node or a mesh
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "model/dco.hpp"
#include "model/detector.hpp"
#include "model/logic.hpp"
#include "model/table.hpp"

namespace zebrel::model {

struct EngineOptions {
    double reference_hz = 50e6;
    double logic_delay_s = 0.4e-9;  // clock to enable at the DCO, a kit flop and its wire
    int reset_cycles = 4;           // reference cycles of reset before release
    int bus_wait_cycles = 3;        // reference cycles after release before the first bus operation
};

// Mismatch and start conditions of one node
struct NodeSetup {
    double frequency_scale = 1.0;
    std::array<double, 4> arbiter_offset_s{};
    std::array<double, 4> link_mismatch_s{};  // extra delay of the link into this channel's b
    double start_phase_cycles = 0.0;
    int start_count = 0;
    double reset_release_s = 0.0;
};

struct Comparison {
    int node = 0;
    int channel = 0;
    long index = 0;  // comparisons of this channel so far
    double t_a = 0.0;
    double t_b = 0.0;
    Decision decision;
};

struct CodeViolation {
    long count = 0;
    double first_time = -1.0;
    std::string first;
};

class Mesh {
public:
    Mesh(const Table& table, int rows, int columns, const LogicFactory& factory, const EngineOptions& options = {});

    int rows() const { return rows_; }
    int columns() const { return columns_; }
    int size() const { return int(nodes_.size()); }
    int index(int row, int column) const { return row * columns_ + column; }
    const Table& table() const { return table_; }
    const DcoCurve& curve() const { return curve_; }
    double reference_period() const { return 1.0 / options_.reference_hz; }

    // Set up before start
    void set_node(int node, const NodeSetup& setup);
    void set_reference_phase(double seconds);
    void start();

    // Queue register writes and reads, done one a reference cycle in order once the node's reset
    // has been released for bus_wait_cycles
    void write(int node, unsigned address, unsigned data);
    void read(int node, unsigned address, std::function<void(unsigned)> done);
    bool bus_idle(int node) const { return nodes_[node].bus.empty(); }

    // Run until each_cycle returns false or max_cycles reference cycles have passed; each_cycle
    // is called after every reference rising edge. Returns the cycles run.
    long run(long max_cycles, const std::function<bool()>& each_cycle = {});

    // Call action at the given time, between events
    void schedule(double time, std::function<void()> action);

    // Disturbances
    void step_reference(double seconds);
    void set_frequency_factor(int node, double factor);
    void halt(int node);

    // State
    double now() const { return now_; }
    long cycle() const { return cycle_; }
    int coarse(int node) const { return nodes_[node].coarse; }
    int fine(int node) const { return nodes_[node].fine; }
    int divide(int node) const { return nodes_[node].divide; }
    double frequency(int node) const { return nodes_[node].hz; }
    bool clk_fb(int node) const { return nodes_[node].in.clk_fb; }
    bool link(int node) const { return nodes_[node].link; }
    double frequency_factor(int node) const { return nodes_[node].factor; }
    LogicInputs inputs(int node) const;  // with the detector outputs settled by now
    const LogicOutputs& outputs(int node) const { return nodes_[node].out; }
    unsigned status(int node) const { return nodes_[node].status; }
    bool mesh_locked() const { return mesh_locked_; }
    double lol_time(int node) const { return nodes_[node].lol_time; }
    const CodeViolation& code_violation(int node) const { return nodes_[node].violation; }
    long evaluations() const { return evaluations_; }
    long events() const { return events_; }

    // Observers
    std::function<void(Comparison&)> on_strobe;  // may change the decision
    std::function<void(const Comparison&)> on_comparison;
    std::function<void(int node, double time, bool level)> on_clk_fb;
    std::function<void(int node, double time, double phase, double hz)> on_dco;
    std::function<void(int node, double time, int coarse, int fine)> on_code;

private:
    enum class Kind : std::uint8_t { reference, milestone, clk_fb, input, code, release, action };

    // An input event carries a mask of channels, taken in rising order, because the edges that one
    // clock edge sends to several channels at the same time leave the queue one after the other.
    struct Event {
        double time;
        std::uint64_t order;
        std::uint32_t generation;
        std::uint16_t node;
        Kind kind;
        std::uint8_t channels;
        std::uint8_t side;
        std::uint8_t level;
    };

    // Events by time, and by the order of pushing at equal times. The pair is unique, so the pops
    // follow the same sequence as any other priority queue would give.
    class EventQueue {
    public:
        void push(const Event& event);
        Event pop();

    private:
        static bool before(const Event& x, const Event& y) {
            return x.time < y.time || (x.time == y.time && x.order < y.order);
        }
        std::vector<Event> heap_;  // four children a node
    };

    struct CodeChange {
        int coarse;
        int fine;
        bool dco_en;
    };

    // An edge at a detector input that is taken only when the node's logic next needs it
    struct PendingInput {
        double time;
        std::uint64_t order;
        std::uint8_t channels;
        std::uint8_t side;
        std::uint8_t level;
    };

    // A detector output that changes at a given time: a new result, or a flip of the toggle
    struct DetectorUpdate {
        double time;
        int channel;
        bool toggle;
        Decision decision;
    };

    struct BusOperation {
        unsigned address;
        unsigned data;
        bool write;
        std::function<void(unsigned)> done;
    };

    struct Node {
        int row = 0;
        int column = 0;
        std::unique_ptr<Logic> logic;
        LogicInputs in;
        LogicOutputs out;
        NodeSetup setup;

        // DCO phase in cycles, advancing at hz from phase_time
        double phase = 0.0;
        double phase_time = 0.0;
        double hz = 0.0;
        double factor = 1.0;
        bool halted = false;
        int coarse = -1;
        int fine = -1;
        bool dco_en = false;
        CodeChange wanted{-1, -1, false};
        std::deque<CodeChange> pending_codes;
        std::uint32_t generation = 0;

        // Level of the link driver on the neighbours' b inputs: clk_fb while link_en is high
        bool link = false;

        // Divider
        int divide = 12;
        double next_milestone = 1.0;
        bool next_is_rise = true;
        bool half = false;

        // Detector channels and their neighbours (-1 for none)
        std::array<DetectorChannel, 4> channels;
        std::array<int, 4> neighbour{-1, -1, -1, -1};
        std::deque<DetectorUpdate> detector_updates;
        std::vector<PendingInput> pending_inputs;  // by time and order, from pending_first on
        std::size_t pending_first = 0;
        std::array<long, 4> comparisons{};

        // Register bus
        std::deque<BusOperation> bus;
        bool presented = false;
        bool status_presented = false;
        int edges_since_release = -1;
        unsigned status = 0;

        double lol_time = -1.0;
        CodeViolation violation;

        // Enables of the last evaluation, their faults and their counts of ones
        bool enables_known = false;
        std::array<std::uint64_t, 4> enables{};
        int enable_faults = 0;
        std::string enable_fault;
        std::array<int, 2> enabled{};
    };

    void push(double time, Kind kind, int node, unsigned channels = 0, int side = 0, bool level = false,
              std::uint32_t generation = 0);
    void evaluate(int node);
    static void apply(const DetectorUpdate& update, LogicInputs& inputs);
    void take_outputs(int node);
    void advance_phase(Node& node);
    void retune(int node);
    void schedule_milestone(int node);
    void on_reference(bool level);
    void on_milestone(int node);
    void on_clock(int node, bool level);
    void drive_link(int node, bool level);
    void on_input(int node, int channel, Side side, bool level, double time);
    void take_inputs(int node);
    void take_all_inputs();
    void queue_pending_inputs();
    bool observed() const { return bool(on_strobe) || bool(on_comparison); }
    bool takes_reference(const Node& node, int channel) const { return channel == north && node.out.ref_node; }
    bool active(const Node& node, int channel) const {
        return takes_reference(node, channel) || node.neighbour[channel] >= 0;
    }
    double clock_delay() const { return table_.tree_delay_s + table_.divider_delay_s; }

    Table table_;
    DcoCurve curve_;
    DetectorTransfer transfer_;
    EngineOptions options_;
    int rows_;
    int columns_;
    std::vector<Node> nodes_;
    EventQueue queue_;
    std::map<std::uint32_t, std::function<void()>> actions_;
    std::uint32_t next_action_ = 0;
    std::uint64_t order_ = 0;
    std::uint64_t current_order_ = 0;  // order of the event being handled
    long pending_inputs_ = 0;
    double now_ = 0.0;
    long cycle_ = 0;
    bool started_ = false;
    bool mesh_locked_ = false;
    long evaluations_ = 0;
    long events_ = 0;

    // Reference
    double reference_phase_ = 0.0;
    double reference_offset_ = 0.0;
    long reference_edge_ = 0;
    bool reference_level_ = false;
    std::uint32_t reference_generation_ = 0;
    double reference_next_ = 0.0;
};

// Count of ones, and whether they fill the low bits
int ones(std::uint64_t bits);
bool thermometer(std::uint64_t bits);

}  // namespace zebrel::model
