// Engine tests with the proportional stand-in
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <vector>

#include "measure/jitter.hpp"
#include "model/engine.hpp"
#include "model/scenarios.hpp"
#include "standin.hpp"

namespace zebrel::model {
namespace {

const std::string typed = std::string(ZEBREL_MODEL_CASES) + "/typed_tt.table";

TEST(DetectorChannel, StrobesOnTheLaterRisingEdge) {
    std::printf("detector channel: a first, then b\n");
    DetectorChannel channel;
    EXPECT_FALSE(channel.input(side_a, true, 1.0e-9));
    EXPECT_TRUE(channel.input(side_b, true, 1.1e-9));
    EXPECT_NEAR(channel.rise_b() - channel.rise_a(), 0.1e-9, 1e-18);

    std::printf("detector channel: b first\n");
    DetectorChannel other;
    EXPECT_FALSE(other.input(side_b, true, 2.0e-9));
    EXPECT_TRUE(other.input(side_a, true, 2.3e-9));
    EXPECT_NEAR(other.rise_b() - other.rise_a(), -0.3e-9, 1e-18);
}

TEST(DetectorChannel, ReleasesWhenTheFirstInputFallsAlone) {
    std::printf("detector channel: a pulses and falls before b rises\n");
    DetectorChannel channel;
    EXPECT_FALSE(channel.input(side_a, true, 0.0));
    EXPECT_FALSE(channel.input(side_a, false, 1.0e-9));
    EXPECT_FALSE(channel.input(side_b, true, 2.0e-9));
    EXPECT_TRUE(channel.input(side_a, true, 2.5e-9));
    EXPECT_NEAR(channel.rise_b() - channel.rise_a(), -0.5e-9, 1e-18);
}

TEST(DetectorChannel, ToggleFlipsOnTheRisingEdgesOfB) {
    std::printf("detector channel: only a rising edge of b flips the toggle\n");
    DetectorChannel channel;
    EXPECT_FALSE(channel.flips_toggle(side_a, true));
    EXPECT_TRUE(channel.flips_toggle(side_b, true));
    channel.input(side_b, true, 1.0e-9);
    EXPECT_FALSE(channel.flips_toggle(side_b, true));
    EXPECT_FALSE(channel.flips_toggle(side_b, false));

    std::printf("detector channel: b held high still strobes at each rising edge of a\n");
    for (int k = 0; k < 3; ++k) {
        EXPECT_TRUE(channel.input(side_a, true, (2.0 + k) * 1e-9));
        EXPECT_FALSE(channel.input(side_a, false, (2.5 + k) * 1e-9));
        EXPECT_FALSE(channel.flips_toggle(side_b, true));
    }
}

TEST(DetectorTransfer, FollowsTheTableSigns) {
    Table table = read_table(typed);
    std::printf("detector transfer: b 200 ps late, then 50 ps early\n");
    const DetectorTransfer transfer(table);
    const Decision late = transfer.decide(200e-12, 0.0);
    EXPECT_EQ(late.count, 4);
    EXPECT_EQ(late.bb, unsigned(table.arbiter_bb_when_a_leads));
    const Decision early = transfer.decide(-50e-12, 0.0);
    EXPECT_EQ(early.count, 1);
    EXPECT_EQ(early.bb, 1u - unsigned(table.arbiter_bb_when_a_leads));

    std::printf("detector transfer: swapped grants in the table swap bb\n");
    table.arbiter_bb_when_a_leads = 1 - table.arbiter_bb_when_a_leads;
    EXPECT_EQ(DetectorTransfer(table).decide(200e-12, 0.0).bb, 1u - late.bb);

    std::printf("detector transfer: an arbiter offset moves the switching point\n");
    EXPECT_EQ(transfer.decide(5e-12, 10e-12).bb, early.bb);
    EXPECT_EQ(transfer.decide(15e-12, 10e-12).bb, late.bb);
}

TEST(Sweep, WindowTieMatchesTheMeasurement) {
    std::printf("sweep: worst 30-cycle window against measure_tie on each window\n");
    std::vector<double> edges;
    for (int k = 0; k < 3000; ++k) {
        edges.push_back(1e-6 + k / 600e6 + 12e-12 * std::sin(0.013 * k) + 5e-12 * std::sin(0.31 * k));
    }
    const double window = 30 * 20e-9;
    double expected = 0.0;
    for (int j = 0; 1e-6 + j * 20e-9 + window <= edges.back(); ++j) {
        const double start = 1e-6 + j * 20e-9;
        std::vector<double> part;
        for (double edge : edges) {
            if (edge >= start && edge <= start + window) {
                part.push_back(edge);
            }
        }
        expected = std::max(expected, measure::measure_tie(part).peak_to_peak_ps);
    }
    const double worst = worst_window_tie_ps(edges, 1e-6, edges.back(), window, 20e-9);
    std::printf("sweep: %.4f ps against %.4f ps\n", worst, expected);
    EXPECT_NEAR(worst, expected, 1e-6);
    EXPECT_GT(worst, 10.0);

    std::printf("sweep: a floor under the worst leaves it, one over it comes back\n");
    EXPECT_NEAR(worst_window_tie_ps(edges, 1e-6, edges.back(), window, 20e-9, expected - 1.0), expected, 1e-6);
    EXPECT_EQ(worst_window_tie_ps(edges, 1e-6, edges.back(), window, 20e-9, expected + 1.0), expected + 1.0);
}

TEST(Engine, EnablePairChecks) {
    EXPECT_EQ(ones(0x7), 3);
    EXPECT_TRUE(thermometer(0x7));
    EXPECT_FALSE(thermometer(0x5));
    EXPECT_TRUE(thermometer(0));
}

struct StepRun {
    std::vector<Comparison> comparisons;
    std::vector<std::pair<double, int>> codes;
};

// Run the stand-in loop with a 300 ps start error (reference leading)
StepRun run_step(const Table& table, int gain, long cycles) {
    const int coarse = 22;
    const int fine = 38;
    EngineOptions options;
    Mesh mesh(table, 1, 1, [&] { return std::make_unique<testing::ProportionalLogic>(coarse, fine, gain, 12); },
              options);
    const double first_rise = options.logic_delay_s + 1.0 / mesh.curve().frequency(coarse, fine);
    const double clock_delay = table.tree_delay_s + table.divider_delay_s;
    mesh.set_reference_phase(first_rise + clock_delay - table.receiver_delay_s - 300e-12);

    StepRun run;
    mesh.on_comparison = [&](const Comparison& comparison) {
        if (comparison.channel == north) {
            run.comparisons.push_back(comparison);
        }
    };
    mesh.on_code = [&](int, double time, int, int code) { run.codes.emplace_back(time, code); };
    mesh.run(cycles);
    return run;
}

TEST(Engine, FirstOrderStepFollowsTheDifferenceEquation) {
    const Table table = read_table(typed);
    const DcoCurve curve(table);
    const int coarse = 22;
    const int fine0 = 38;
    const int gain = 1;
    const double logic_delay = EngineOptions{}.logic_delay_s;
    const double clock_delay = table.tree_delay_s + table.divider_delay_s;
    const int high = table.divider_phase.at(12).high;
    const int low = table.divider_phase.at(12).low;

    std::printf("engine: proportional stand-in, 60 reference cycles\n");
    const StepRun run = run_step(table, gain, 60);
    ASSERT_GE(run.comparisons.size(), 50u);

    // Start the difference equation from the first comparison after reset release
    const std::size_t first = 4;
    double rise = run.comparisons[first].t_a - clock_delay - table.mux_delay_s;
    int code = fine0;
    for (const auto& [time, value] : run.codes) {
        if (time <= rise) {
            code = value;
        }
    }
    const double first_b = run.comparisons[first].t_b;

    std::vector<double> expected;
    for (std::size_t k = first; k < first + 40; ++k) {
        // Pair k: the reference edge is exactly one period after the last
        const double t_a = rise + clock_delay + table.mux_delay_s;
        const double t_b = first_b + double(k - first) * 20e-9;
        const double error = t_a - t_b;
        expected.push_back(error);

        // Detector as the table gives it
        const double b_minus_a = -error;
        int count = 0;
        for (int j = 0; j < 8; ++j) {
            const double threshold =
                (b_minus_a >= 0 ? table.tdc_threshold_plus_s : table.tdc_threshold_minus_s)[std::size_t(j)];
            count += std::abs(b_minus_a) >= threshold ? 1 : 0;
        }
        const bool a_leads = b_minus_a > table.arbiter_switch_s;
        const int bb = a_leads ? table.arbiter_bb_when_a_leads : 1 - table.arbiter_bb_when_a_leads;
        const int e = (bb ? 1 : -1) * (2 * std::min(count, 7) + 1);

        // DCO: the new code lands a logic delay after the falling edge of clk_fb
        const double old_hz = curve.frequency(coarse, code);
        const double fall = rise + high / old_hz;
        const double change = fall + clock_delay + logic_delay;
        code = std::clamp(fine0 + gain * e, 0, 63);
        const double new_hz = curve.frequency(coarse, code);
        rise = change + (low - old_hz * (clock_delay + logic_delay)) / new_hz;
    }

    std::printf("engine: compare 40 pairs, first %.3f ps\n", expected.front() * 1e12);
    EXPECT_NEAR(expected.front(), 277.2e-12, 1e-13);
    for (std::size_t k = 0; k < expected.size(); ++k) {
        const Comparison& comparison = run.comparisons[first + k];
        EXPECT_NEAR(comparison.t_a - comparison.t_b, expected[k], 1e-16) << "pair " << k;
    }

    // Check that the step settled into the proportional loop's small cycle
    for (std::size_t k = 10; k < expected.size(); ++k) {
        EXPECT_LT(std::abs(expected[k]), 60e-12) << "pair " << k;
    }
}

// Toggle bit of node 0's channel E at each falling clk_fb edge of node 0, where the logic captures
struct ToggleRun {
    std::vector<unsigned> before;
    std::vector<unsigned> after;
    long strobes_after = 0;
    long flips_checked = 0;
    long flips_on_time = 0;
};

// Node 1 of a 1x2 feeds input b of node 0's channel E, and stops with its clk_fb at the given level
ToggleRun run_stopped_neighbour(const Table& table, bool stop_high) {
    Mesh mesh(table, 1, 2, [] { return std::make_unique<testing::ProportionalLogic>(22, 38, 0, 12); });
    const unsigned bit = 1u << east;
    const double valid = table.detector_valid_s;

    ToggleRun run;
    bool halted = false;
    mesh.on_comparison = [&](const Comparison& comparison) {
        if (comparison.node != 0 || comparison.channel != east) {
            return;
        }
        if (halted) {
            ++run.strobes_after;
            return;
        }

        // Check that the toggle flips within 1 ps of the valid delay after b rose
        const double flip = comparison.t_b + valid;
        if (run.flips_checked < 4 && flip - 1e-12 > mesh.now()) {
            auto before = std::make_shared<unsigned>(0);
            ++run.flips_checked;
            mesh.schedule(flip - 1e-12, [&mesh, before, bit] { *before = mesh.inputs(0).toggle & bit; });
            mesh.schedule(flip + 1e-12, [&mesh, &run, before, bit] {
                run.flips_on_time += (mesh.inputs(0).toggle & bit) != *before ? 1 : 0;
            });
        }
    };
    mesh.on_clk_fb = [&](int node, double, bool level) {
        if (node == 0 && !level) {
            (halted ? run.after : run.before).push_back(mesh.inputs(0).toggle & bit);
        }
    };
    mesh.run(24);

    auto stop = mesh.on_clk_fb;
    mesh.on_clk_fb = [&, stop](int node, double time, bool level) {
        stop(node, time, level);
        if (!halted && node == 1 && level == stop_high) {
            mesh.halt(1);
            halted = true;
        }
    };
    mesh.run(24);
    return run;
}

TEST(Engine, ToggleStopsWithAStoppedNeighbour) {
    const Table table = read_table(typed);
    for (const bool stop_high : {false, true}) {
        std::printf("engine: neighbour clk_fb stopped %s, toggle of channel E\n", stop_high ? "high" : "low");
        const ToggleRun run = run_stopped_neighbour(table, stop_high);
        EXPECT_EQ(run.flips_checked, 4);
        EXPECT_EQ(run.flips_on_time, run.flips_checked);

        // Check a flip at every capture once both nodes run
        ASSERT_GE(run.before.size(), 20u);
        for (std::size_t k = 8; k < run.before.size(); ++k) {
            EXPECT_NE(run.before[k], run.before[k - 1]) << "capture " << k << " before the stop";
        }

        // Check that the toggle holds after the flips in flight
        ASSERT_GE(run.after.size(), 20u);
        for (std::size_t k = 3; k < run.after.size(); ++k) {
            EXPECT_EQ(run.after[k], run.after[k - 1]) << "capture " << k << " after the stop";
        }

        // A b held high still strobes once a cycle; a b held low strobes no more
        std::printf("engine: %ld strobes after the stop\n", run.strobes_after);
        if (stop_high) {
            EXPECT_GE(run.strobes_after, 20);
        } else {
            EXPECT_EQ(run.strobes_after, 0);
        }
    }
}

// The stand-in with its link_en set from outside, as the logic would drive it
class SwitchedLinks : public testing::ProportionalLogic {
public:
    explicit SwitchedLinks(const bool& link_en) : ProportionalLogic(22, 38, 0, 12), link_en_(link_en) {}
    void evaluate(const LogicInputs& inputs, LogicOutputs& outputs) override {
        ProportionalLogic::evaluate(inputs, outputs);
        outputs.link_en = link_en_;
    }

private:
    const bool& link_en_;
};

TEST(Engine, LinkEnableGatesTheNeighbourInput) {
    const Table table = read_table(typed);
    bool link_en = false;
    int made = 0;
    Mesh mesh(table, 1, 2, [&] {
        return made++ == 1 ? std::unique_ptr<Logic>(std::make_unique<SwitchedLinks>(link_en))
                           : std::unique_ptr<Logic>(std::make_unique<testing::ProportionalLogic>(22, 38, 0, 12));
    });
    long strobes = 0;
    mesh.on_comparison = [&](const Comparison& comparison) {
        strobes += comparison.node == 0 && comparison.channel == east ? 1 : 0;
    };

    std::printf("engine: node 1 of a 1x2 with link_en low for 24 cycles\n");
    mesh.run(24);
    EXPECT_EQ(strobes, 0);
    EXPECT_FALSE(mesh.link(1));

    // Raise link_en just after a rising edge of clk_fb of node 1: the link waits for the next one
    std::printf("engine: link_en raised with clk_fb high, then dropped with clk_fb high\n");
    bool raised = false;
    bool checked = false;
    bool low_through_high = false;
    mesh.on_clk_fb = [&](int node, double, bool level) {
        if (node == 1 && level && !raised) {
            link_en = true;
            raised = true;
        } else if (node == 1 && !level && raised && !checked) {
            low_through_high = !mesh.link(1);
            checked = true;
        }
    };
    mesh.run(24);
    ASSERT_TRUE(raised);
    EXPECT_TRUE(low_through_high);
    EXPECT_GE(strobes, 20);

    // Drop link_en just after a rising edge of clk_fb of node 1: a reference edge evaluates the node
    // within the high phase, and the link falls there, before clk_fb does
    bool dropped = false;
    bool low_before_fall = false;
    checked = false;
    mesh.on_clk_fb = [&](int node, double, bool level) {
        if (node == 1 && level && !dropped) {
            link_en = false;
            dropped = true;
        } else if (node == 1 && !level && dropped && !checked) {
            low_before_fall = !mesh.link(1);
            checked = true;
        }
    };
    const long before = strobes;
    mesh.run(24);
    ASSERT_TRUE(dropped);
    EXPECT_TRUE(low_before_fall);
    std::printf("engine: %ld strobes after link_en fell\n", strobes - before);
    EXPECT_LE(strobes - before, 1);
}

TEST(Engine, SwappedArbiterGrantsReachTheLoop) {
    Table table = read_table(typed);
    table.arbiter_bb_when_a_leads = 1 - table.arbiter_bb_when_a_leads;
    std::printf("engine: the stand-in loop with the arbiter grants swapped in the table\n");
    const StepRun run = run_step(table, 1, 60);
    ASSERT_GE(run.comparisons.size(), 40u);
    double worst = 0.0;
    for (std::size_t k = 20; k < 40; ++k) {
        worst = std::max(worst, std::abs(run.comparisons[k].t_a - run.comparisons[k].t_b));
    }
    std::printf("engine: largest error of pairs 20 to 39 is %.1f ps\n", worst * 1e12);
    EXPECT_GT(worst, 1e-9);
}

}  // namespace
}  // namespace zebrel::model
