// Event-driven loop of one node or a mesh
#include "model/engine.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace zebrel::model {

namespace {

constexpr std::uint64_t enable_mask = (std::uint64_t(1) << 63) - 1;

int opposite(int channel) { return (channel + 2) % 4; }

}  // namespace

int ones(std::uint64_t bits) { return __builtin_popcountll(bits); }

bool thermometer(std::uint64_t bits) { return (bits & (bits + 1)) == 0; }

Mesh::Mesh(const Table& table, int rows, int columns, const LogicFactory& factory, const EngineOptions& options)
    : table_(table), curve_(table), transfer_(table), options_(options), rows_(rows), columns_(columns) {
    if (rows < 1 || columns < 1) {
        throw std::invalid_argument("a mesh needs one row and one column at least");
    }
    nodes_.resize(std::size_t(rows * columns));
    for (int row = 0; row < rows; ++row) {
        for (int column = 0; column < columns; ++column) {
            Node& node = nodes_[std::size_t(index(row, column))];
            node.row = row;
            node.column = column;
            node.logic = factory();

            // Link each channel to the neighbour on its side
            node.neighbour[north] = row > 0 ? index(row - 1, column) : -1;
            node.neighbour[west] = column > 0 ? index(row, column - 1) : -1;
            node.neighbour[south] = row + 1 < rows ? index(row + 1, column) : -1;
            node.neighbour[east] = column + 1 < columns ? index(row, column + 1) : -1;
        }
    }
}

void Mesh::set_node(int node, const NodeSetup& setup) {
    if (started_) {
        throw std::logic_error("set_node after start");
    }
    nodes_[std::size_t(node)].setup = setup;
}

void Mesh::set_reference_phase(double seconds) {
    if (started_) {
        throw std::logic_error("set_reference_phase after start");
    }
    reference_phase_ = seconds;
}

void Mesh::push(double time, Kind kind, int node, unsigned channels, int side, bool level, std::uint32_t generation) {
    // Hold a detector edge with its node until the node's logic is next evaluated, unless an
    // observer must see the comparison when it happens. Only the node's own evaluation reads the
    // detector, and the edges are taken in the order that the queue would give them.
    if (kind == Kind::input && !observed()) {
        Node& target = nodes_[std::size_t(node)];
        std::vector<PendingInput>& pending = target.pending_inputs;
        const PendingInput input{time, order_++, std::uint8_t(channels), std::uint8_t(side), std::uint8_t(level)};
        std::size_t position = pending.size();
        while (position > target.pending_first && time < pending[position - 1].time) {
            --position;
        }
        if (position == pending.size()) {
            pending.push_back(input);
        } else {
            pending.insert(pending.begin() + std::ptrdiff_t(position), input);
        }
        ++pending_inputs_;
        return;
    }
    queue_.push(Event{time, order_++, generation, std::uint16_t(node), kind, std::uint8_t(channels),
                      std::uint8_t(side), std::uint8_t(level)});
}

void Mesh::take_inputs(int i) {
    Node& node = nodes_[std::size_t(i)];
    std::vector<PendingInput>& pending = node.pending_inputs;

    // Take every held edge that the queue would have handed out before the current event
    while (node.pending_first < pending.size()) {
        const PendingInput input = pending[node.pending_first];
        if (input.time > now_ || (input.time == now_ && input.order > current_order_)) {
            break;
        }
        ++node.pending_first;
        --pending_inputs_;
        for (unsigned channels = input.channels; channels != 0; channels &= channels - 1) {
            on_input(i, __builtin_ctz(channels), Side(input.side), input.level != 0, input.time);
        }
    }
    if (node.pending_first == pending.size()) {
        pending.clear();
        node.pending_first = 0;
    }
}

void Mesh::take_all_inputs() {
    for (int i = 0; i < size(); ++i) {
        take_inputs(i);
    }
}

void Mesh::queue_pending_inputs() {
    // Return the held edges to the queue with their times and orders, once an observer is set
    for (int i = 0; i < size(); ++i) {
        Node& node = nodes_[std::size_t(i)];
        for (std::size_t k = node.pending_first; k < node.pending_inputs.size(); ++k) {
            const PendingInput& input = node.pending_inputs[k];
            queue_.push(Event{input.time, input.order, 0, std::uint16_t(i), Kind::input, input.channels, input.side,
                              input.level});
        }
        node.pending_inputs.clear();
        node.pending_first = 0;
    }
    pending_inputs_ = 0;
}

void Mesh::EventQueue::push(const Event& event) {
    // Move the hole up past every later parent
    std::size_t hole = heap_.size();
    heap_.push_back(event);
    while (hole > 0) {
        const std::size_t parent = (hole - 1) / 4;
        if (!before(event, heap_[parent])) {
            break;
        }
        heap_[hole] = heap_[parent];
        hole = parent;
    }
    heap_[hole] = event;
}

Mesh::Event Mesh::EventQueue::pop() {
    const Event first = heap_.front();
    const Event last = heap_.back();
    heap_.pop_back();
    const std::size_t size = heap_.size();
    if (size == 0) {
        return first;
    }

    // Move the hole down past every earlier child, then fill it with the last event
    std::size_t hole = 0;
    for (;;) {
        const std::size_t child = 4 * hole + 1;
        if (child >= size) {
            break;
        }
        std::size_t earliest = child;
        const std::size_t end = std::min(child + 4, size);
        for (std::size_t other = child + 1; other < end; ++other) {
            if (before(heap_[other], heap_[earliest])) {
                earliest = other;
            }
        }
        if (!before(heap_[earliest], last)) {
            break;
        }
        heap_[hole] = heap_[earliest];
        hole = earliest;
    }
    heap_[hole] = last;
    return first;
}

void Mesh::start() {
    started_ = true;

    // Assert reset asynchronously, with a falling edge the logic can see
    for (int i = 0; i < size(); ++i) {
        Node& node = nodes_[std::size_t(i)];
        node.phase = node.setup.start_phase_cycles;
        node.next_milestone = 1.0 + node.setup.start_count;
        node.in.rst_n = true;
        evaluate(i);
        node.in.rst_n = false;
        evaluate(i);
        push(options_.reset_cycles * reference_period() + node.setup.reset_release_s, Kind::release, i);
    }

    // Start the reference
    reference_next_ = reference_phase_ + table_.receiver_delay_s;
    push(reference_next_, Kind::reference, 0, 0, 0, false, reference_generation_);
}

void Mesh::write(int node, unsigned address, unsigned data) {
    nodes_[std::size_t(node)].bus.push_back(BusOperation{address, data, true, {}});
}

void Mesh::read(int node, unsigned address, std::function<void(unsigned)> done) {
    nodes_[std::size_t(node)].bus.push_back(BusOperation{address, 0, false, std::move(done)});
}

void Mesh::apply(const DetectorUpdate& update, LogicInputs& inputs) {
    const unsigned bit = 1u << update.channel;
    if (update.toggle) {
        inputs.toggle ^= bit;
        return;
    }
    inputs.bb = (inputs.bb & ~bit) | (update.decision.bb ? bit : 0u);
    inputs.tdc[std::size_t(update.channel)] = std::uint8_t((1u << update.decision.count) - 1u);
}

LogicInputs Mesh::inputs(int i) const {
    const Node& node = nodes_[std::size_t(i)];
    LogicInputs settled = node.in;
    for (const DetectorUpdate& update : node.detector_updates) {
        if (update.time > now_) {
            break;
        }
        apply(update, settled);
    }
    return settled;
}

void Mesh::evaluate(int i) {
    take_inputs(i);
    Node& node = nodes_[std::size_t(i)];

    // Take the detector outputs that have settled by now. The logic reads them only when it is
    // evaluated, so they need no events of their own.
    while (!node.detector_updates.empty() && node.detector_updates.front().time <= now_) {
        apply(node.detector_updates.front(), node.in);
        node.detector_updates.pop_front();
    }
    node.logic->evaluate(node.in, node.out);
    ++evaluations_;
    take_outputs(i);
}

void Mesh::take_outputs(int i) {
    Node& node = nodes_[std::size_t(i)];
    const LogicOutputs& out = node.out;

    // Check the enable pairs and count the codes, again only when the enables change
    auto check = [&](std::uint64_t enable, std::uint64_t complement, const char* name) {
        const bool paired = ((enable ^ complement) & enable_mask) == enable_mask;
        if (paired && thermometer(enable & enable_mask)) {
            return;
        }
        if (node.enable_faults++ == 0) {
            node.enable_fault = paired ? std::string(name) + "_en is not a thermometer code"
                                       : std::string(name) + "_en and " + name + "_enb are not complements";
        }
    };
    const std::array<std::uint64_t, 4> enables{out.coarse_en, out.coarse_enb, out.fine_en, out.fine_enb};
    if (!node.enables_known || enables != node.enables) {
        node.enables_known = true;
        node.enables = enables;
        node.enable_faults = 0;
        check(out.coarse_en, out.coarse_enb, "coarse");
        check(out.fine_en, out.fine_enb, "fine");
        node.enabled = {ones(out.coarse_en & enable_mask), ones(out.fine_en & enable_mask)};
    }

    // Count every evaluation that leaves a fault in the enables
    if (node.enable_faults > 0) {
        if (node.violation.count == 0) {
            node.violation.first_time = now_;
            node.violation.first = node.enable_fault;
        }
        node.violation.count += node.enable_faults;
    }

    // Send new codes to the DCO after the logic delay
    const CodeChange change{node.enabled[0], node.enabled[1], out.dco_en};
    if (change.coarse != node.wanted.coarse || change.fine != node.wanted.fine ||
        change.dco_en != node.wanted.dco_en) {
        node.wanted = change;
        node.pending_codes.push_back(change);
        push(now_ + options_.logic_delay_s, Kind::code, i);
    }

    // Drop the link at once when link_en falls while clk_fb is high. It rises only with clk_fb.
    if (node.link && !out.link_en) {
        drive_link(i, false);
    }

    // Track the flags
    if (out.lol && node.lol_time < 0.0) {
        node.lol_time = now_;
    }
    if (!out.lol) {
        node.lol_time = -1.0;
    }
    bool all_locked = true;
    for (const auto& other : nodes_) {
        all_locked = all_locked && other.out.locked;
    }
    if (all_locked != mesh_locked_) {
        mesh_locked_ = all_locked;
        for (auto& other : nodes_) {
            other.in.mesh_locked = all_locked;
        }
    }
}

void Mesh::advance_phase(Node& node) {
    if (node.hz > 0.0) {
        node.phase += node.hz * (now_ - node.phase_time);
    }
    node.phase_time = now_;
}

void Mesh::retune(int i) {
    Node& node = nodes_[std::size_t(i)];
    advance_phase(node);
    const bool running = node.dco_en && !node.halted && node.coarse >= 0;
    node.hz = running ? curve_.frequency(node.coarse, node.fine) * node.setup.frequency_scale * node.factor : 0.0;
    if (on_dco) {
        take_all_inputs();
        on_dco(i, now_, node.phase, node.hz);
    }
    ++node.generation;
    schedule_milestone(i);
}

void Mesh::schedule_milestone(int i) {
    Node& node = nodes_[std::size_t(i)];
    if (node.hz <= 0.0) {
        return;
    }
    const double cycles = std::max(0.0, node.next_milestone - node.phase);
    push(node.phase_time + cycles / node.hz, Kind::milestone, i, 0, 0, false, node.generation);
}

void Mesh::on_milestone(int i) {
    Node& node = nodes_[std::size_t(i)];
    node.phase = node.next_milestone;
    node.phase_time = now_;

    // Divider: clk_fb rises every N DCO cycles, with the high and low phases of the table
    if (node.next_is_rise) {
        node.divide = 8 + int(node.out.div_p & 7u);
        const auto found = table_.divider_phase.find(node.divide);
        if (found == table_.divider_phase.end()) {
            throw std::runtime_error("div_p gives N = " + std::to_string(node.divide) +
                                     ", which the divider table does not hold");
        }
        push(now_ + clock_delay(), Kind::clk_fb, i, 0, 0, true);
        node.next_milestone += found->second.high;
        node.next_is_rise = false;
    } else {
        push(now_ + clock_delay(), Kind::clk_fb, i, 0, 0, false);
        node.next_milestone += table_.divider_phase.at(node.divide).low;
        node.next_is_rise = true;
    }
    schedule_milestone(i);
}

void Mesh::on_clock(int i, bool level) {
    Node& node = nodes_[std::size_t(i)];

    // Toggle clk_half on the same rising edge, in the same evaluation: it clocks nothing but the
    // band counter, so one evaluation for both edges gives the logic the same state as two
    node.in.clk_fb = level;
    if (level) {
        node.half = !node.half;
        node.in.clk_half = node.half;
    }
    evaluate(i);
    if (on_clk_fb) {
        take_all_inputs();
        on_clk_fb(i, now_, level);
    }

    // Input a of each channel in use: through the mux, and through the link copy for a neighbour.
    // The copy's enable is tied high, so a node whose own links are still off compares as usual.
    // Channels that follow one another at the same time share one event.
    unsigned channels = 0;
    double time = 0.0;
    for (int channel = 0; channel < 4; ++channel) {
        if (!active(node, channel)) {
            continue;
        }
        const double delay = table_.mux_delay_s + (takes_reference(node, channel) ? 0.0 : table_.link_delay_s);
        if (channels != 0 && now_ + delay != time) {
            push(time, Kind::input, i, channels, side_a, level);
            channels = 0;
        }
        channels |= 1u << channel;
        time = now_ + delay;
    }
    if (channels != 0) {
        push(time, Kind::input, i, channels, side_a, level);
    }

    drive_link(i, level && node.out.link_en);
}

void Mesh::drive_link(int i, bool level) {
    Node& node = nodes_[std::size_t(i)];
    if (level == node.link) {
        return;
    }
    node.link = level;

    // Input b of each neighbour's channel that faces this node, through the link and its mismatch
    for (int channel = 0; channel < 4; ++channel) {
        const int other = node.neighbour[channel];
        if (other < 0) {
            continue;
        }
        const int facing = opposite(channel);
        const Node& neighbour = nodes_[std::size_t(other)];
        if (takes_reference(neighbour, facing)) {
            continue;
        }
        const double delay = table_.link_delay_s + neighbour.setup.link_mismatch_s[std::size_t(facing)] +
                             table_.mux_delay_s;
        push(now_ + delay, Kind::input, other, 1u << facing, side_b, level);
    }
}

void Mesh::on_input(int i, int channel, Side side, bool level, double time) {
    Node& node = nodes_[std::size_t(i)];
    DetectorChannel& detector = node.channels[std::size_t(channel)];
    if (detector.flips_toggle(side, level)) {
        node.detector_updates.push_back({time + table_.detector_valid_s, channel, true, {}});
    }
    if (!detector.input(side, level, time)) {
        return;
    }

    // Strobe: hold the decision and the count until the valid delay has passed
    Comparison comparison;
    comparison.node = i;
    comparison.channel = channel;
    comparison.index = node.comparisons[std::size_t(channel)]++;
    comparison.t_a = detector.rise_a();
    comparison.t_b = detector.rise_b();
    comparison.decision =
        transfer_.decide(comparison.t_b - comparison.t_a, node.setup.arbiter_offset_s[std::size_t(channel)]);
    if (on_strobe) {
        on_strobe(comparison);
    }
    if (on_comparison) {
        on_comparison(comparison);
    }
    node.detector_updates.push_back({time + table_.detector_valid_s, channel, false, comparison.decision});
}

void Mesh::on_reference(bool level) {
    for (int i = 0; i < size(); ++i) {
        Node& node = nodes_[std::size_t(i)];
        node.in.ref_clk = level;

        // Present the next bus operation half a cycle ahead of the rising edge, once the
        // register block is out of reset
        if (level && node.in.rst_n) {
            ++node.edges_since_release;
        }
        if (!level) {
            if (!node.bus.empty() && node.edges_since_release >= options_.bus_wait_cycles) {
                const BusOperation& operation = node.bus.front();
                node.in.addr = operation.address;
                node.in.wdata = operation.data;
                node.in.we = operation.write;
                node.presented = true;
                node.status_presented = false;
            } else {
                node.in.addr = reg_status;
                node.in.wdata = 0;
                node.in.we = false;
                node.status_presented = true;
            }
        }
        evaluate(i);

        // Finish the operation on the rising edge
        if (level) {
            if (node.presented) {
                BusOperation operation = std::move(node.bus.front());
                node.bus.pop_front();
                node.presented = false;
                node.in.we = false;
                if (!operation.write && operation.done) {
                    take_all_inputs();
                    operation.done(node.out.rdata);
                }
            } else if (node.status_presented) {
                node.status = node.out.rdata;
            }
        }

        if (takes_reference(node, north)) {
            push(now_ + table_.mux_delay_s, Kind::input, i, 1u << north, side_b, level);
        }
    }

    // Schedule the next edge
    ++reference_edge_;
    reference_next_ =
        reference_phase_ + 0.5 * reference_period() * double(reference_edge_) + reference_offset_ + table_.receiver_delay_s;
    push(reference_next_, Kind::reference, 0, 0, 0, false, reference_generation_);
}

long Mesh::run(long max_cycles, const std::function<bool()>& each_cycle) {
    if (!started_) {
        start();
    }
    const long first = cycle_;
    while (cycle_ - first < max_cycles) {
        // User code may have set an observer since the last event, when no held edge was due yet
        if (pending_inputs_ != 0 && observed()) {
            queue_pending_inputs();
        }

        const Event event = queue_.pop();
        now_ = event.time;
        current_order_ = event.order;
        ++events_;
        Node& node = nodes_[event.node];

        switch (event.kind) {
        case Kind::reference:
            if (event.generation != reference_generation_) {
                break;
            }
            reference_level_ = !reference_level_;
            on_reference(reference_level_);
            if (reference_level_) {
                ++cycle_;
                if (each_cycle) {
                    take_all_inputs();
                    if (!each_cycle()) {
                        return cycle_ - first;
                    }
                }
            }
            break;
        case Kind::milestone:
            if (event.generation == node.generation) {
                on_milestone(event.node);
            }
            break;
        case Kind::clk_fb:
            on_clock(event.node, event.level != 0);
            break;
        case Kind::input:
            take_inputs(event.node);
            for (int channel = 0; channel < 4; ++channel) {
                if (event.channels & (1u << channel)) {
                    on_input(event.node, channel, Side(event.side), event.level != 0, now_);
                }
            }
            break;
        case Kind::code: {
            const CodeChange change = node.pending_codes.front();
            node.pending_codes.pop_front();
            advance_phase(node);
            node.coarse = change.coarse;
            node.fine = change.fine;
            node.dco_en = change.dco_en;
            if (on_code) {
                take_all_inputs();
                on_code(event.node, now_, change.coarse, change.fine);
            }
            retune(event.node);
            break;
        }
        case Kind::action: {
            auto found = actions_.find(event.generation);
            auto action = std::move(found->second);
            actions_.erase(found);
            take_all_inputs();
            action();
            break;
        }
        case Kind::release:
            node.in.rst_n = true;
            node.edges_since_release = 0;
            evaluate(event.node);
            break;
        }
    }
    take_all_inputs();
    return cycle_ - first;
}

void Mesh::schedule(double time, std::function<void()> action) {
    if (time < now_) {
        throw std::logic_error("an action cannot be scheduled in the past");
    }
    actions_.emplace(next_action_, std::move(action));
    push(time, Kind::action, 0, 0, 0, false, next_action_++);
}

void Mesh::step_reference(double seconds) {
    // Move the pending edge too, never into the past
    reference_offset_ += seconds;
    reference_next_ = std::max(now_, reference_next_ + seconds);
    ++reference_generation_;
    push(reference_next_, Kind::reference, 0, 0, 0, false, reference_generation_);
}

void Mesh::set_frequency_factor(int node, double factor) {
    nodes_[std::size_t(node)].factor = factor;
    if (started_) {
        retune(node);
    }
}

void Mesh::halt(int node) {
    nodes_[std::size_t(node)].halted = true;
    if (started_) {
        retune(node);
    }
}

}  // namespace zebrel::model
