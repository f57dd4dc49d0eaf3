// Cases of the logic bench
#pragma once

#include <optional>
#include <string>

#include "bench/logic/harness.hpp"

namespace zebrel::logic_bench {

// Tables of the corners that the cases use; ff may be missing, which fails its cold starts
struct Corners {
    Table tt;
    std::optional<Table> ff;
    std::string ff_problem;
};

void cold_start(Scoreboard& board, const Corners& corners, int slides);
void cal_fail(Scoreboard& board, const Table& table);
void refused_writes(Scoreboard& board, const Table& table);
void stopped_input(Scoreboard& board, const Table& table);
void band_change(Scoreboard& board, const Table& table);
void mesh_restart(Scoreboard& board, const Table& table);
void opposite_channels(Scoreboard& board, const Table& table);
void combiner(Scoreboard& board, const Table& table);

}  // namespace zebrel::logic_bench
