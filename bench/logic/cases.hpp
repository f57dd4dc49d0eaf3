// Cases of the logic bench
#pragma once

#include <string>

#include "bench/logic/harness.hpp"

namespace zebrel::logic_bench {

// Typed tables of the three design points
struct DesignPoints {
    Table nominal;
    Table slow;
    Table fast;
};

void cold_start(Scoreboard& board, const DesignPoints& points, int slides);
void cal_fail(Scoreboard& board, const Table& table);
void refused_writes(Scoreboard& board, const Table& table);
void stopped_input(Scoreboard& board, const Table& table);
void band_change(Scoreboard& board, const Table& table);
void mesh_restart(Scoreboard& board, const Table& table);
void opposite_channels(Scoreboard& board, const Table& table);
void combiner(Scoreboard& board, const Table& table);
void disable(Scoreboard& board, const Table& table);
void reference_restart(Scoreboard& board, const Table& table);
void live_and_restarting(Scoreboard& board, const Table& table);

}  // namespace zebrel::logic_bench
