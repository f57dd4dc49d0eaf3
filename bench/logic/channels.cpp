// Stopped inputs, opposite channels and the combiner
#include <array>
#include <cmath>
#include <cstdlib>
#include <vector>

#include "bench/logic/cases.hpp"
#include "model/random.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;


// Node (1,1) of a 2x2 has no neighbour on S and E, so those channels always read as stopped
constexpr unsigned unconnected_2x2 = 0xcu;

// The detector outputs that give an error e = s (2m + 1)
Decision decision_for(int error) {
    return Decision{error > 0 ? 1u : 0u, (std::abs(error) - 1) / 2};
}

int read_error(Rig& rig, int node) { return sign_extend(rig.read(node, reg_error), 16); }

}  // namespace

void stopped_input(Scoreboard& board, const Table& table) {
    board.begin("stopped_input",
                "node (0,1) of a locked unidirectional 2x2 stops with clk_fb low, then high; node (1,1), which "
                "weighs it on channel N by 2, must flag N stopped, feed it as zero and raise lol");
    for (const bool high : {false, true}) {
        const std::string label = high ? "stopped high" : "stopped low";
        Rig rig(table, 2, 2);
        Mesh& mesh = rig.mesh();
        set_mismatch(rig, 2, 2, lock_divide, mismatch_seed);
        if (!lock_2x2(board, rig, mode_unidirectional, label)) {
            continue;
        }

        // Stop the DCO of node (0,1) on the wanted level of its clk_fb
        bool halted = false;
        mesh.on_clk_fb = [&](int node, double, bool level) {
            if (!halted && node == 1 && level == high) {
                mesh.halt(1);
                halted = true;
            }
        };
        rig.run_until(4, [&] { return halted; });
        const long stop = rig.cycle();
        board.note(format("node (0,1) halted with clk_fb %s at reference cycle %ld", high ? "high" : "low", stop));

        // Watch the stopped flags in STATUS and lol of node (1,1)
        long flagged = -1;
        long lol = -1;
        unsigned stopped_bits = 0;
        rig.run_until(4 * stopped_bound, [&] {
            stopped_bits = (mesh.status(3) >> status_stopped_shift) & 15u;
            if (flagged < 0 && stopped_bits == (unconnected_2x2 | 1u)) {
                flagged = rig.cycle() - stop;
            }
            if (lol < 0 && mesh.outputs(3).lol) {
                lol = rig.cycle() - stop;
            }
            return false;
        });
        board.check(flagged >= 0 && flagged <= stopped_bound,
                    label + format(": STATUS of (1,1) flags channel N as stopped %s (bits 12:9 now 0x%x, W live, S "
                                   "and E have no neighbour)",
                                   flagged >= 0 ? format("after %ld cycles", flagged).c_str() : "never",
                                   stopped_bits));
        board.check(lol >= 0 && lol <= stopped_bound,
                    label + format(": lol of (1,1) %s, bound %ld",
                                   lol >= 0 ? format("rose %ld cycles after the stop", lol).c_str() : "did not rise",
                                   stopped_bound));

        // Feed channel W at +1 and -1 in turn, so that ERROR reads +-2 quarter codes when N weighs nothing
        bool positive = true;
        mesh.on_strobe = [&](Comparison& comparison) {
            if (comparison.node == 3 && comparison.channel == west) {
                comparison.decision = decision_for(positive ? 1 : -1);
                positive = !positive;
            }
        };
        rig.run(16);
        std::vector<int> errors;
        for (int k = 0; k < 16; ++k) {
            errors.push_back(read_error(rig, 3));
            rig.run(3);
        }
        std::string seen;
        bool zero = true;
        for (int error : errors) {
            seen += format(" %d", error);
            zero = zero && std::abs(error) == 2;
        }
        board.check(zero, label + ": N fed as zero, ERROR of (1,1) in quarter codes with W at +-1 (2 x +-1 wanted):" +
                              seen);
        board.check(mesh.code_violation(3).count == 0,
                    label + format(": enable pairs of (1,1), %ld violations", mesh.code_violation(3).count));
    }
    board.end();
}

void opposite_channels(Scoreboard& board, const Table& table) {
    board.begin("opposite_channels",
                "node (1,1) of a locked unidirectional 2x2, weights N 2 and W 2, restarted warm with N at +15 and "
                "W at -15: the combined error is zero but locked must stay low; then N at +1 and W at -1 lock");
    Rig rig(table, 2, 2);
    Mesh& mesh = rig.mesh();
    const auto setups = set_mismatch(rig, 2, 2, lock_divide, mismatch_seed);
    if (!lock_2x2(board, rig, mode_unidirectional)) {
        board.end();
        return;
    }

    // Restart node (1,1) warm at its own target codes, with both channels forced from then on
    int forced_north = 15;
    int forced_west = -15;
    const Target target = target_for(rig.curve(), lock_divide, setups[3].frequency_scale);
    rig.queue(3, reg_cal, unsigned(target.coarse) | (10u << 8));
    rig.queue(3, reg_cal_fine, unsigned(std::lround(target.fine * 1024.0)));
    rig.queue(3, reg_ctrl, control_word(true, false, mode_unidirectional, true, true));
    rig.drain();
    mesh.on_strobe = [&](Comparison& comparison) {
        if (comparison.node == 3 && comparison.channel == north) {
            comparison.decision = decision_for(forced_north);
        } else if (comparison.node == 3 && comparison.channel == west) {
            comparison.decision = decision_for(forced_west);
        }
    };
    const bool cleared = rig.run_until(32, [&] { return !mesh.outputs(3).locked; });
    board.check(cleared && !mesh.outputs(3).bad_write, "the warm restart cleared locked of (1,1)");

    // Watch 16 lock windows of 64 cycles
    constexpr long watch = 1024;
    bool locked = false;
    bool lol = false;
    std::vector<int> errors;
    for (long done = 0; done < watch; done += 64) {
        rig.run_until(64, [&] {
            locked = locked || mesh.outputs(3).locked;
            lol = lol || mesh.outputs(3).lol;
            return false;
        });
        errors.push_back(read_error(rig, 3));
    }
    const unsigned stopped_bits = (mesh.status(3) >> status_stopped_shift) & 15u;
    bool zero = true;
    for (int error : errors) {
        zero = zero && error == 0;
    }
    board.check(zero && stopped_bits == unconnected_2x2,
                format("N +15 and W -15: ERROR of (1,1) read 0 in all %zu reads, N and W live (bits 12:9 0x%x)",
                       errors.size(), stopped_bits));
    board.check(!locked, format("N +15 and W -15: locked stayed low for %ld cycles", watch));
    board.check(!lol, "N +15 and W -15: lol stayed low, since locked never rose");

    // Bring both channels within the threshold, which must lock within the 64-cycle window and the pipeline
    forced_north = 1;
    forced_west = -1;
    const bool relocked = rig.run_until(2 * 64 + 32, [&] { return mesh.outputs(3).locked; });
    board.check(relocked, "N +1 and W -1: locked rose within 160 cycles, so both channels are live");
    board.end();
}

void combiner(Scoreboard& board, const Table& table) {
    board.begin("combiner",
                "centre node of a 3x3 in unidirectional mode with every weight code on each channel and forced "
                "detector errors: ERROR must equal the weighted sum over four (weights 0, 1, 2, 4)");
    Rig rig(table, 3, 3);
    Mesh& mesh = rig.mesh();
    constexpr int centre = 4;
    set_mismatch(rig, 3, 3, lock_divide, mismatch_seed);

    // Every outer node keeps its reset set-up, a reference node in reference mode at N 12
    rig.queue(centre, reg_weight_uni, weight_word({1, 1, 1, 1}));
    rig.queue(centre, reg_ctrl, control_word(true, false, mode_unidirectional, false, true));
    rig.drain();
    std::string problem;
    if (!board.check(await_lock(rig, lock_budget, 64, false, true, problem),
                     "the 3x3 locked" + (problem.empty() ? "" : ", " + problem))) {
        board.end();
        return;
    }

    // Take the least gains, 2^-15, so that the forced errors hardly move the centre's DCO
    rig.queue(centre, reg_kp, 0xf1);
    rig.queue(centre, reg_ki, 0xf1);
    rig.drain();

    std::array<int, 4> forced{1, 1, 1, 1};
    mesh.on_strobe = [&](Comparison& comparison) {
        if (comparison.node == centre) {
            comparison.decision = decision_for(forced[std::size_t(comparison.channel)]);
        }
    };

    // Weight codes N, W, S, E: code 3 on each channel, code 2 on each, code 1 on all, and mixed sets
    const std::vector<std::array<int, 4>> sets = {
        {3, 0, 0, 0}, {0, 3, 0, 0}, {0, 0, 3, 0}, {0, 0, 0, 3}, {2, 2, 0, 0}, {0, 2, 2, 0}, {0, 0, 2, 2},
        {2, 0, 0, 2}, {1, 1, 1, 1}, {2, 1, 1, 0}, {0, 2, 1, 1}, {1, 0, 2, 1}, {1, 1, 0, 2}};
    std::vector<std::array<int, 4>> vectors = {{15, 15, 15, 15}, {-15, -15, -15, -15}, {15, -13, 11, -9},
                                               {-1, 3, -5, 7}};
    Random random(mismatch_seed);
    for (int k = 0; k < 2; ++k) {
        std::array<int, 4> drawn{};
        for (auto& error : drawn) {
            error = (2 * random.below(8) + 1) * (random.uniform() < 0.5 ? -1 : 1);
        }
        vectors.push_back(drawn);
    }

    for (const auto& codes : sets) {
        rig.write(centre, reg_weight_uni, weight_word(codes));
        const bool accepted = !mesh.outputs(centre).bad_write;
        rig.run(16);
        std::string text;
        std::string wrong;
        for (const auto& errors : vectors) {
            forced = errors;
            rig.run(12);
            int wanted = 0;
            for (int channel = 0; channel < 4; ++channel) {
                wanted += weight_of(codes[std::size_t(channel)]) * errors[std::size_t(channel)];
            }
            const int first = read_error(rig, centre);
            rig.run(4);
            const int second = read_error(rig, centre);
            text += format(" %.2f", wanted / 4.0);
            if (first != wanted || second != wanted) {
                wrong += format(" errors %d %d %d %d gave %.2f and %.2f for %.2f,", errors[0], errors[1], errors[2],
                                errors[3], first / 4.0, second / 4.0, wanted / 4.0);
            }
        }
        board.check(accepted && wrong.empty(),
                    format("weight codes N %d W %d S %d E %d (0x%02x): ERROR", codes[0], codes[1], codes[2], codes[3],
                           weight_word(codes)) +
                        (wrong.empty() ? text : ", wrong:" + wrong) + (accepted ? "" : ", weights refused"));
    }
    const unsigned stopped_bits = (mesh.status(centre) >> status_stopped_shift) & 15u;
    board.check(stopped_bits == 0, format("no channel of the centre stopped (bits 12:9 0x%x)", stopped_bits));
    board.end();
}

}  // namespace zebrel::logic_bench
