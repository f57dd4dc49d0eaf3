// Lock flags of a disabled node
#include "bench/logic/cases.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;

// The band counter's Gray count crosses in two flops and must stand still for 4 reference
// cycles, so both flags move within 8 cycles of the write that stops the oscillator
constexpr long flag_bound = 8;

// First cycle after the start at which each flag reached its level, or -1
struct FlagTimes {
    long locked_port = -1;
    long locked_status = -1;
    long lol_port = -1;
    long lol_status = -1;
};

}  // namespace

void disable(Scoreboard& board, const Table& table) {
    board.begin("disable",
                "a node locked from cold at N 12 is disabled (CTRL enable = 0), which stops its oscillator: locked "
                "must fall and lol rise within 8 reference cycles, on the ports and in STATUS, and the next start "
                "must clear lol and lock again");
    Rig rig(table, 1, 1);
    Mesh& mesh = rig.mesh();
    if (!lock_node(board, rig)) {
        board.end();
        return;
    }
    board.check((mesh.status(0) & status_locked) && !(mesh.status(0) & status_lol),
                format("STATUS 0x%04x shows locked and no lol before the disable", mesh.status(0)));

    // Disable, then follow both flags on the ports and in the STATUS read of every cycle
    rig.write(0, reg_ctrl, control_word(false, true, mode_reference, false, false));
    const long written = rig.cycle();
    FlagTimes times;
    rig.run_until(4 * flag_bound, [&] {
        const long now = rig.cycle() - written;
        const LogicOutputs& out = mesh.outputs(0);
        if (times.locked_port < 0 && !out.locked) {
            times.locked_port = now;
        }
        if (times.lol_port < 0 && out.lol) {
            times.lol_port = now;
        }
        if (times.locked_status < 0 && !(mesh.status(0) & status_locked)) {
            times.locked_status = now;
        }
        if (times.lol_status < 0 && (mesh.status(0) & status_lol)) {
            times.lol_status = now;
        }
        return false;
    });
    auto within = [](long cycles) { return cycles >= 0 && cycles <= flag_bound; };
    auto when = [](long cycles) {
        return cycles >= 0 ? format("after %ld cycles", cycles) : std::string("not within 32 cycles");
    };
    board.check(!mesh.outputs(0).dco_en, "dco_en low after the disable");
    board.check(within(times.locked_port) && within(times.locked_status),
                "locked fell " + when(times.locked_port) + " on the port and " + when(times.locked_status) +
                    format(" in STATUS, bound %ld", flag_bound));
    board.check(within(times.lol_port) && within(times.lol_status),
                "lol rose " + when(times.lol_port) + " on the port and " + when(times.lol_status) +
                    format(" in STATUS, bound %ld", flag_bound));

    // Start again: the start clears lol two cycles after the write, and the node locks with no lol
    rig.write(0, reg_ctrl, control_word(true, true, mode_reference, false, true));
    rig.run(4);
    board.check(!mesh.outputs(0).lol && !(mesh.status(0) & status_lol), "the start cleared lol within 4 cycles");
    std::string problem;
    const bool relocked = await_lock(rig, lock_budget, lock_hold, false, true, problem);
    board.check(relocked, "the node locked again with no lol" + (problem.empty() ? "" : ", " + problem));
    board.end();
}

}  // namespace zebrel::logic_bench
