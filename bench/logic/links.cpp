// Link enables through a restart
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <vector>

#include "bench/logic/cases.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;


// A restart reaches the sequencer's off state one cycle after the write and the link flag one
// cycle later, which drops link_en at once. link_en rises at the loop's first lock, and locked
// follows after the closed-loop coarse step of the cold start (256 + 1024 + 256 cycles and a
// fresh lock window).
constexpr long link_fall_bound = 4;
constexpr long coarse_step_cycles = 256 + 1024 + 256;

// The lock detector's default window and threshold: 64 comparisons with |e| of 3 or less
constexpr std::size_t lock_window_comparisons = 64;
constexpr int lock_threshold = 3;
constexpr unsigned state_run = 5;

// Codes of a node that holds its frequency move only by the dither
constexpr int hold_code_bound = 4;

// Error bounds of a channel that stays live: no saturated comparison, and a mean near zero
constexpr int live_error_bound = 13;
constexpr double live_mean_bound_ps = 50.0;

// How a node followed the restart of another
struct Follower {
    int node = 0;
    int facing = 0;  // its channel that takes the restarted node
    int live = -1;   // a channel that must stay live, if any
    int coarse = 0;
    int fine = 0;
    int excursion = 0;
    bool coarse_moved = false;
    bool link_dropped = false;
    long stopped = -1;  // cycle after the restart at which STATUS flagged the facing channel
    bool live_lost = false;
    bool lol = false;
};

// The restarted node's link_en and locked after the restart, in cycles after it, or -1, with its
// own error on the channel that it follows over the lock window before link_en rose
struct LinkTimes {
    long restart = 0;  // cycle of the write
    long fall = -1;
    long locked = -1;
    long rise = -1;
    unsigned state = 0;     // sequencer state in STATUS when link_en rose
    int window_error = -1;  // largest |e| of the last lock window before link_en rose
};

// Restart one node and follow it until its link_en is back and it has locked, or the budget ends
LinkTimes follow_restart(Rig& rig, int restarted, int followed, unsigned control, std::vector<Follower>& followers) {
    Mesh& mesh = rig.mesh();
    for (Follower& follower : followers) {
        follower.coarse = mesh.coarse(follower.node);
        follower.fine = mesh.fine(follower.node);
    }
    std::vector<int> own;
    const auto before = mesh.on_comparison;
    mesh.on_comparison = [&](const Comparison& comparison) {
        if (comparison.node == restarted && comparison.channel == followed) {
            own.push_back(error_of(comparison.decision.bb, comparison.decision.count));
        }
        if (before) {
            before(comparison);
        }
    };
    rig.write(restarted, reg_ctrl, control);
    const long restart = rig.cycle();

    LinkTimes times;
    times.restart = restart;
    rig.run_until(lock_budget, [&] {
        const long now = rig.cycle() - restart;
        const LogicOutputs& out = mesh.outputs(restarted);
        if (times.fall < 0 && !out.link_en) {
            times.fall = now;
            own.clear();
        }
        if (times.fall >= 0 && times.locked < 0 && out.locked) {
            times.locked = now;
        }
        if (times.fall >= 0 && times.rise < 0 && out.link_en) {
            times.rise = now;
            times.state = (mesh.status(restarted) >> 4) & 15u;
            if (own.size() >= lock_window_comparisons) {
                times.window_error = 0;
                for (std::size_t k = own.size() - lock_window_comparisons; k < own.size(); ++k) {
                    times.window_error = std::max(times.window_error, std::abs(own[k]));
                }
            }
        }
        if (times.rise < 0) {
            for (Follower& follower : followers) {
                const unsigned stopped = mesh.status(follower.node) >> status_stopped_shift;
                follower.excursion = std::max(follower.excursion, std::abs(mesh.fine(follower.node) - follower.fine));
                follower.coarse_moved = follower.coarse_moved || mesh.coarse(follower.node) != follower.coarse;
                follower.link_dropped = follower.link_dropped || !mesh.outputs(follower.node).link_en;
                follower.lol = follower.lol || mesh.outputs(follower.node).lol;
                if (follower.stopped < 0 && (stopped >> follower.facing) & 1u) {
                    follower.stopped = now;
                }
                if (follower.live >= 0 && now > stopped_bound && (stopped >> follower.live) & 1u) {
                    follower.live_lost = true;
                }
            }
        }
        return times.rise >= 0 && times.locked >= 0;
    });
    mesh.on_comparison = before;
    return times;
}

// Judge the restarted node's link_en against its first lock and its locked
void judge_link(Scoreboard& board, const std::string& label, const LinkTimes& times) {
    board.check(times.fall >= 0 && times.fall <= link_fall_bound,
                label + (times.fall >= 0 ? format(": link_en fell %ld cycles after the restart", times.fall)
                                         : std::string(": link_en did not fall")) +
                    format(", bound %ld", link_fall_bound));
    board.check(times.rise >= 0 && times.state == state_run && times.window_error >= 0 &&
                    times.window_error <= lock_threshold,
                label + (times.rise >= 0 ? format(": link_en rose %ld cycles after the restart in state %u, largest "
                                                  "|e| %d over the lock window before it",
                                                  times.rise, times.state, times.window_error)
                                         : format(": link_en did not rise within %ld cycles", lock_budget)) +
                    format(", run (%u) and %d or less wanted", state_run, lock_threshold));
    board.check(times.locked >= 0 && times.rise >= 0 && times.locked >= times.rise + coarse_step_cycles &&
                    times.locked <= times.rise + coarse_step_cycles + lock_budget / 4,
                label + format(": locked rose %ld cycles after the restart, %ld after link_en, at least %ld wanted "
                               "for the closed-loop coarse step of the cold start",
                               times.locked, times.locked - times.rise, coarse_step_cycles));
}

// Judge a node that held its codes on the stopped channel and kept its own links on
void judge_follower(Scoreboard& board, const std::string& label, const Follower& follower) {
    const std::string name = format("(%d,%d)", follower.node / 2, follower.node % 2);
    board.check(follower.stopped >= 0 && follower.stopped <= stopped_bound,
                label + ": STATUS of " + name + " flagged the channel facing the restarted node " +
                    (follower.stopped >= 0 ? format("after %ld cycles", follower.stopped) : std::string("never")) +
                    format(", bound %ld", stopped_bound));
    board.check(!follower.coarse_moved && follower.excursion <= hold_code_bound,
                label + ": " + name + format(" held its codes while the link was off: coarse %s, fine within %d codes "
                                            "of %d (%d wanted)",
                                            follower.coarse_moved ? "moved" : "still", follower.excursion,
                                            follower.fine, hold_code_bound));
    board.check(!follower.link_dropped, label + ": " + name + " kept link_en high" +
                                            (follower.lol ? " through its lol" : ""));
    if (follower.live >= 0) {
        board.check(!follower.live_lost,
                    label + ": " + name + format(" kept channel %d live in STATUS", follower.live));
    }
}

}  // namespace

void reference_restart(Scoreboard& board, const Table& table) {
    board.begin("reference_restart",
                "a 2x2 in bidirectional lock restarts the reference node (0,0): its link_en falls at once and rises "
                "at its loop's first lock, before its closed-loop coarse step, no comparison reaches its followers "
                "in between, the followers flag the stopped channel, hold their codes and keep their own links on, "
                "and the mesh returns to bidirectional lock");
    Rig rig(table, 2, 2);
    Mesh& mesh = rig.mesh();
    set_mismatch(rig, 2, 2, lock_divide, mismatch_seed);
    if (!lock_2x2(board, rig, mode_bidirectional)) {
        board.end();
        return;
    }
    std::string links;
    for (int node = 0; node < 4; ++node) {
        links += format(" %d%d", int(mesh.outputs(node).link_en), int((mesh.status(node) & status_link_en) != 0));
    }
    board.check(links == " 11 11 11 11", "every node's link_en high on the port and in STATUS (port, STATUS):" + links);

    // Count the comparisons of the channels that face (0,0)
    std::vector<long> compared;
    mesh.on_comparison = [&](const Comparison& comparison) {
        if ((comparison.node == 1 && comparison.channel == west) ||
            (comparison.node == 2 && comparison.channel == north)) {
            compared.push_back(rig.cycle());
        }
    };
    std::vector<Follower> followers = {{1, west}, {2, north}};
    const LinkTimes times = follow_restart(rig, 0, north, control_2x2(0, mode_bidirectional), followers);
    const long restart = times.restart;
    mesh.on_comparison = nullptr;
    judge_link(board, "restart of (0,0)", times);

    // Allow the edges already in flight when link_en fell, and those after its rise in the cycle of the rise
    long quiet_misses = 0;
    for (long cycle : compared) {
        quiet_misses += times.fall >= 0 && times.rise >= 0 && cycle > restart + times.fall + 1 &&
                        cycle < restart + times.rise;
    }
    board.check(times.rise >= 0 && quiet_misses == 0,
                format("restart of (0,0): %ld comparisons on (0,1) W and (1,0) N while its link_en was low",
                       quiet_misses));
    for (const Follower& follower : followers) {
        judge_follower(board, "restart of (0,0)", follower);
    }

    // The followers pull in phase once the link returns
    std::string problem;
    const bool back = await_lock(rig, lock_budget - (rig.cycle() - restart), lock_hold, true, false, problem);
    board.check(back, format("the 2x2 back in bidirectional lock within %ld cycles of the restart", lock_budget) +
                          (problem.empty() ? "" : ", " + problem));
    board.check(!mesh.outputs(0).lol, "no lol on (0,0)");
    board.end();
}

void live_and_restarting(Scoreboard& board, const Table& table) {
    board.begin("live_and_restarting",
                "node (1,1) of a locked unidirectional 2x2 weighs (0,1) on N and (1,0) on W by 2 each; (0,1) "
                "restarts, so N stops until (0,1) locks again, while (1,1) keeps tracking (1,0) on W");
    Rig rig(table, 2, 2);
    Mesh& mesh = rig.mesh();
    set_mismatch(rig, 2, 2, lock_divide, mismatch_seed);
    if (!lock_2x2(board, rig, mode_unidirectional)) {
        board.end();
        return;
    }

    // Log channel W of (1,1) and its live flag in STATUS
    std::vector<int> errors;
    double sum_s = 0.0;
    mesh.on_comparison = [&](const Comparison& comparison) {
        if (comparison.node == 3 && comparison.channel == west) {
            errors.push_back(error_of(comparison.decision.bb, comparison.decision.count));
            sum_s += comparison.t_a - comparison.t_b;
        }
    };
    std::vector<Follower> followers = {{3, north, west}};
    const LinkTimes times = follow_restart(rig, 1, west, control_2x2(1, mode_unidirectional), followers);
    mesh.on_comparison = nullptr;
    judge_link(board, "restart of (0,1)", times);
    judge_follower(board, "restart of (0,1)", followers[0]);

    int worst = 0;
    for (int error : errors) {
        worst = std::max(worst, std::abs(error));
    }
    const double mean_ps = errors.empty() ? std::nan("") : sum_s / double(errors.size()) * 1e12;
    board.check(!errors.empty() && worst <= live_error_bound && std::abs(mean_ps) <= live_mean_bound_ps,
                format("restart of (0,1): (1,1) tracked (1,0) on W through %zu comparisons, largest |e| %d (%d "
                       "wanted), mean %.1f ps (within %.0f ps wanted)",
                       errors.size(), worst, live_error_bound, mean_ps, live_mean_bound_ps));

    std::string problem;
    const bool back = await_lock(rig, lock_budget, lock_hold, false, false, problem);
    board.check(back, "the 2x2 locked again after (0,1) returned" + (problem.empty() ? "" : ", " + problem));
    board.end();
}

}  // namespace zebrel::logic_bench
