// Band tracking and mesh restart
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <vector>

#include "bench/logic/cases.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;

constexpr std::uint64_t enable_mask = (std::uint64_t(1) << 63) - 1;

// The drift asks for one more fine code every 256 reference cycles, fast enough to reach a band
// change within 64 x 256 cycles and slow enough that the type II loop follows it within a few ps
constexpr long drift_codes_cycles = 256;
constexpr long drift_after = 512;

// A fine step between two evaluations larger than the dither and one proportional step
constexpr int fine_jump = 3;

// mesh_locked passes two synchroniser flops and the 256-cycle count before the bidirectional set
// is loaded, and is read through STATUS on the next cycle
constexpr long switch_cycles = 256;
constexpr long switch_slack = 4;

struct CodeEvent {
    long cycle;
    double time;
    bool clk_fb_before;
    bool clk_fb;
    int coarse_before;
    int coarse;
    int fine_before;
    int fine;
};

}  // namespace

void band_change(Scoreboard& board, const Table& table) {
    board.begin("band_change",
                "one node locked from cold at N 12 while its DCO slows by one fine step every 256 cycles: band "
                "tracking moves the coarse code up by one with the fine code down by FINE_PER_COARSE on the same "
                "clk_fb edge, with no saturated comparison and no lol");
    Rig rig(table, 1, 1);
    Mesh& mesh = rig.mesh();
    if (!lock_node(board, rig)) {
        board.end();
        return;
    }
    const double fine_per_coarse = (rig.read(0, reg_fine_per_coarse) & 0xffu) / 4.0;

    // Record every change of the enables, and every comparison
    std::vector<CodeEvent> events;
    rig.on_evaluate = [&](const Evaluation& evaluation) {
        const int coarse_before = ones(evaluation.before.coarse_en & enable_mask);
        const int coarse = ones(evaluation.after.coarse_en & enable_mask);
        const int fine_before = ones(evaluation.before.fine_en & enable_mask);
        const int fine = ones(evaluation.after.fine_en & enable_mask);
        if (coarse != coarse_before || fine != fine_before) {
            events.push_back(CodeEvent{mesh.cycle(), evaluation.time, evaluation.previous.clk_fb,
                                       evaluation.inputs.clk_fb, coarse_before, coarse, fine_before, fine});
        }
    };
    struct Compared {
        long cycle;
        int error;
        double seconds;
    };
    std::vector<Compared> compared;
    mesh.on_comparison = [&](const Comparison& comparison) {
        compared.push_back(Compared{mesh.cycle(), error_of(comparison.decision.bb, comparison.decision.count),
                                    comparison.t_a - comparison.t_b});
    };

    // Slow the DCO until the coarse code moves, and run on after it
    const int coarse = mesh.coarse(0);
    const double rate = rig.curve().fine_slope(coarse, mesh.fine(0)) / mesh.frequency(0) / drift_codes_cycles;
    const long start = rig.cycle();
    long change = -1;
    bool lol = false;
    rig.run_until(drift_codes_cycles * 64 + drift_after, [&] {
        mesh.set_frequency_factor(0, 1.0 - rate * double(rig.cycle() - start));
        lol = lol || mesh.outputs(0).lol;
        if (change < 0 && mesh.coarse(0) != coarse) {
            change = rig.cycle();
        }
        return change >= 0 && rig.cycle() >= change + drift_after;
    });
    rig.on_evaluate = nullptr;

    // Find the evaluations that moved the coarse enables
    std::vector<CodeEvent> moves;
    std::copy_if(events.begin(), events.end(), std::back_inserter(moves),
                 [](const CodeEvent& event) { return event.coarse != event.coarse_before; });
    const bool once = moves.size() == 1 && moves[0].coarse == coarse + 1 && moves[0].coarse_before == coarse;
    board.check(once, format("band tracking moved the coarse code %zu time%s", moves.size(), moves.size() == 1 ? "" : "s") +
                          (moves.empty() ? "" : format(", first from %d to %d at cycle %ld", moves[0].coarse_before,
                                                       moves[0].coarse, moves[0].cycle - start)) +
                          format(" after the drift began (one step up from %d wanted)", coarse));
    if (moves.empty()) {
        board.end();
        return;
    }
    const CodeEvent& move = moves[0];
    const int step = move.fine - move.fine_before;
    const bool falling = move.clk_fb_before && !move.clk_fb;
    const char* edge = falling ? "a falling" : (!move.clk_fb_before && move.clk_fb ? "a rising" : "no");
    board.check(falling && std::abs(step + fine_per_coarse) <= fine_jump - 1,
                format("coarse moved at %s clk_fb edge with fine from %d to %d (%+d) in the same evaluation, "
                       "FINE_PER_COARSE %.2f (a falling edge and a fine step within 2 of it wanted)",
                       edge, move.fine_before, move.fine, step, fine_per_coarse));

    // No other large fine step within 8 clk_fb cycles either side
    int lone = 0;
    for (const CodeEvent& event : events) {
        if (&event != &move && event.coarse == event.coarse_before && std::abs(event.time - move.time) <= 8 * reference_period_s &&
            std::abs(event.fine - event.fine_before) >= fine_jump) {
            ++lone;
        }
    }
    board.check(lone == 0, format("no fine step of %d codes or more without the coarse step within 8 cycles (%d seen)",
                                  fine_jump, lone));

    // Error excursion from 64 cycles before the change to the end
    int worst = 0;
    double worst_ps = 0.0;
    for (const Compared& each : compared) {
        if (each.cycle >= move.cycle - 64) {
            worst = std::max(worst, std::abs(each.error));
            worst_ps = std::max(worst_ps, std::abs(each.seconds) * 1e12);
        }
    }
    board.check(worst <= 13, format("error excursion %d LSB (%.1f ps) after the band change, bound 13 (no saturated "
                                    "comparison)",
                                    worst, worst_ps));
    board.check(!lol, "lol stayed low through the drift and the band change");
    board.check(mesh.code_violation(0).count == 0,
                format("enable pairs complementary thermometer codes (%ld violations)", mesh.code_violation(0).count));
    board.end();
}

void mesh_restart(Scoreboard& board, const Table& table) {
    board.begin("mesh_restart",
                "a 2x2 in bidirectional lock restarts each node in turn: mesh_locked falls, every node reloads the "
                "unidirectional set within a few cycles, and the bidirectional set returns 256 cycles after "
                "mesh_locked is high again");
    Rig rig(table, 2, 2);
    Mesh& mesh = rig.mesh();
    set_mismatch(rig, 2, 2, lock_divide, mismatch_seed);
    if (!lock_2x2(board, rig, mode_bidirectional)) {
        board.end();
        return;
    }
    std::string problem;

    for (const int restarted : {3, 1, 2, 0}) {
        const std::string label = format("restart of (%d,%d)", restarted / 2, restarted % 2);
        rig.write(restarted, reg_ctrl, control_2x2(restarted, mode_bidirectional));
        const long restart = rig.cycle();

        // mesh_locked falls, then each node drops its bidirectional set
        long fell = -1;
        std::array<long, 4> dropped{-1, -1, -1, -1};
        rig.run_until(64, [&] {
            if (fell < 0 && !mesh.mesh_locked()) {
                fell = rig.cycle();
            }
            bool all = true;
            for (int node = 1; node < 4; ++node) {
                if (dropped[std::size_t(node)] < 0 && !(mesh.status(node) & status_bidirectional)) {
                    dropped[std::size_t(node)] = rig.cycle();
                }
                all = all && dropped[std::size_t(node)] >= 0;
            }
            return fell >= 0 && all;
        });
        board.check(fell >= 0 && fell - restart <= 16,
                    label + (fell >= 0 ? format(": mesh_locked fell %ld cycles after the restart", fell - restart)
                                       : ": mesh_locked did not fall"));
        std::string late;
        for (int node = 1; node < 4; ++node) {
            const long delay = dropped[std::size_t(node)] - std::max(fell, restart);
            if (node != restarted && (dropped[std::size_t(node)] < 0 || fell < 0 || delay > switch_slack)) {
                late += format(" node %d after %ld cycles", node, delay);
            }
        }
        board.check(late.empty(), label + format(": every node reloaded the unidirectional set within %ld cycles of "
                                                 "mesh_locked falling",
                                                 switch_slack) +
                                      (late.empty() ? "" : "; late:" + late));

        // Follow mesh_locked and the bidirectional flag of every node back
        long rose = -1;
        bool was = false;
        std::array<long, 4> loaded{-1, -1, -1, -1};
        std::array<long, 4> loaded_after{-1, -1, -1, -1};
        std::array<bool, 4> lol{};
        const bool back = rig.run_until(lock_budget + switch_cycles + switch_slack, [&] {
            const bool now = mesh.mesh_locked();
            if (now && !was) {
                rose = rig.cycle();
            }
            was = now;
            bool all = true;
            for (int node = 0; node < 4; ++node) {
                lol[std::size_t(node)] = lol[std::size_t(node)] || mesh.outputs(node).lol;
                if (node == 0) {
                    continue;
                }
                const bool set = mesh.status(node) & status_bidirectional;
                if (set && loaded[std::size_t(node)] < 0) {
                    loaded[std::size_t(node)] = rig.cycle();
                    loaded_after[std::size_t(node)] = rose >= 0 ? rig.cycle() - rose : -1;
                } else if (!set) {
                    loaded[std::size_t(node)] = -1;
                }
                all = all && set;
            }
            return all;
        });
        std::string delays;
        bool timed = back;
        for (int node = 1; node < 4; ++node) {
            const long delay = loaded_after[std::size_t(node)];
            delays += format(" %ld", delay);
            timed = timed && delay >= switch_cycles && delay <= switch_cycles + switch_slack;
        }
        board.check(timed, label + (back ? format(": bidirectional set back on nodes 1 to 3 after%s cycles of "
                                                  "mesh_locked, %ld to %ld wanted",
                                                  delays.c_str(), switch_cycles, switch_cycles + switch_slack)
                                         : ": the bidirectional set did not return"));
        std::string flagged;
        for (int node = 0; node < 4; ++node) {
            if (lol[std::size_t(node)]) {
                flagged += format(" %d", node);
            }
        }
        board.check(!lol[std::size_t(restarted)], label + ": no lol on the restarted node");
        if (!flagged.empty()) {
            board.note(label + ": lol on node" + flagged + " while the restarted node searched its band");
        }
        if (!back || !await_lock(rig, lock_budget, lock_hold, true, false, problem)) {
            board.check(false, label + ": no bidirectional lock before the next restart, " + problem);
            break;
        }
    }
    long violations = 0;
    for (int node = 0; node < 4; ++node) {
        violations += mesh.code_violation(node).count;
    }
    board.check(violations == 0, format("enable pairs complementary thermometer codes (%ld violations)", violations));
    board.end();
}

}  // namespace zebrel::logic_bench
