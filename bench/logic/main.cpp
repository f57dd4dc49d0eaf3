// Self-checking logic bench around the loop model
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "bench/logic/cases.hpp"

namespace {

const char* const usage =
    "usage: zebrel-logic-bench --table-tt FILE --table-ff FILE [--slides K] [--case NAME]...\n"
    "\n"
    "Runs the Verilated zebrel_logic inside the model's DCO, divider, detector and reference and\n"
    "checks its outputs and registers against expectations of its own. Cases:\n"
    "  cold_start  cal_fail  refused_writes  stopped_input  band_change  mesh_restart\n"
    "  opposite_channels  combiner\n"
    "Prints each check, then `N checks, F failed`; exits 0 when every case ran to its end.\n";

const std::vector<std::string> case_names = {"cold_start",   "cal_fail",    "refused_writes",    "stopped_input",
                                             "band_change",  "mesh_restart", "opposite_channels", "combiner"};

}  // namespace

int main(int argc, char** argv) {
    using namespace zebrel::logic_bench;
    std::string tt_path;
    std::string ff_path;
    int slides = 8;
    std::set<std::string> chosen;

    // Read the options
    for (int k = 1; k < argc; ++k) {
        const std::string option = argv[k];
        if (option == "--help" || option == "-h") {
            std::fputs(usage, stdout);
            return 0;
        }
        if (k + 1 >= argc) {
            std::fprintf(stderr, "zebrel-logic-bench: option %s needs a value\n\n%s", option.c_str(), usage);
            return 2;
        }
        const std::string value = argv[++k];
        if (option == "--table-tt") {
            tt_path = value;
        } else if (option == "--table-ff") {
            ff_path = value;
        } else if (option == "--slides") {
            slides = std::atoi(value.c_str());
        } else if (option == "--case") {
            chosen.insert(value);
        } else {
            std::fprintf(stderr, "zebrel-logic-bench: unknown option %s\n\n%s", option.c_str(), usage);
            return 2;
        }
    }
    for (const auto& name : chosen) {
        if (std::find(case_names.begin(), case_names.end(), name) == case_names.end()) {
            std::fprintf(stderr, "zebrel-logic-bench: no case named %s\n", name.c_str());
            return 2;
        }
    }
    if (tt_path.empty() || slides < 1) {
        std::fprintf(stderr, "zebrel-logic-bench: --table-tt is required and --slides must be at least 1\n\n%s", usage);
        return 2;
    }

    // Read the tables; a missing ff table fails the ff cold starts only
    Corners corners;
    try {
        corners.tt = zebrel::model::read_table(tt_path);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-logic-bench: %s\n", error.what());
        return 1;
    }
    if (ff_path.empty()) {
        corners.ff_problem = "none given";
    } else {
        try {
            corners.ff = zebrel::model::read_table(ff_path);
        } catch (const std::exception& error) {
            corners.ff_problem = error.what();
        }
    }
    std::cout << "tables: tt " << tt_path << ", ff " << (corners.ff ? ff_path : "missing (" + corners.ff_problem + ")")
              << "\n";

    Scoreboard board;
    const std::map<std::string, std::function<void()>> cases = {
        {"cold_start", [&] { cold_start(board, corners, slides); }},
        {"cal_fail", [&] { cal_fail(board, corners.tt); }},
        {"refused_writes", [&] { refused_writes(board, corners.tt); }},
        {"stopped_input", [&] { stopped_input(board, corners.tt); }},
        {"band_change", [&] { band_change(board, corners.tt); }},
        {"mesh_restart", [&] { mesh_restart(board, corners.tt); }},
        {"opposite_channels", [&] { opposite_channels(board, corners.tt); }},
        {"combiner", [&] { combiner(board, corners.tt); }},
    };

    // Run each case; one that throws fails and the rest still run
    for (const auto& name : case_names) {
        if (!chosen.empty() && chosen.count(name) == 0) {
            continue;
        }
        const double begin = cpu_seconds();
        try {
            cases.at(name)();
        } catch (const std::exception& error) {
            board.check(false, "the case could not run to its end: " + std::string(error.what()));
            board.end();
        }
        std::cerr << format("[logic] case %s took %.1f s of CPU\n", name.c_str(), cpu_seconds() - begin);
    }

    std::string failed;
    for (const auto& name : board.failed_cases()) {
        failed += " " + name;
    }
    std::cout << "failed cases:" << (failed.empty() ? " none" : failed) << "\n";
    std::cout << board.checks() << " checks, " << board.failures() << " failed\n";
    return 0;
}
