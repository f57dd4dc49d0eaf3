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
    "usage: zebrel-logic-bench --nominal FILE --slow FILE --fast FILE [--slides K] [--case NAME]...\n"
    "\n"
    "Runs the Verilated zebrel_logic inside the model's DCO, divider, detector and reference, on the\n"
    "tables of a nominal, a slow and a fast design point, and checks its outputs and registers\n"
    "against expectations of its own. Cases:\n"
    "  cold_start  cal_fail  refused_writes  stopped_input  band_change  mesh_restart\n"
    "  opposite_channels  combiner  disable  reference_restart  live_and_restarting\n"
    "Prints each check, then `N checks, F failed`; exits 0 when every case ran to its end.\n";

const std::vector<std::string> case_names = {"cold_start",   "cal_fail",          "refused_writes", "stopped_input",
                                             "band_change",  "mesh_restart",      "opposite_channels", "combiner",
                                             "disable",      "reference_restart", "live_and_restarting"};

}  // namespace

int main(int argc, char** argv) {
    using namespace zebrel::logic_bench;
    std::map<std::string, std::string> paths = {{"--nominal", ""}, {"--slow", ""}, {"--fast", ""}};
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
        if (paths.count(option) != 0) {
            paths[option] = value;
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
    for (const auto& [option, path] : paths) {
        if (path.empty()) {
            std::fprintf(stderr, "zebrel-logic-bench: %s is required\n\n%s", option.c_str(), usage);
            return 2;
        }
    }
    if (slides < 1) {
        std::fprintf(stderr, "zebrel-logic-bench: --slides must be at least 1\n\n%s", usage);
        return 2;
    }

    // Read the tables of the three design points
    DesignPoints points;
    try {
        points.nominal = zebrel::model::read_table(paths["--nominal"]);
        points.slow = zebrel::model::read_table(paths["--slow"]);
        points.fast = zebrel::model::read_table(paths["--fast"]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-logic-bench: %s\n", error.what());
        return 1;
    }
    std::cout << "tables: nominal " << paths["--nominal"] << ", slow " << paths["--slow"] << ", fast "
              << paths["--fast"] << "\n";

    Scoreboard board;
    const std::map<std::string, std::function<void()>> cases = {
        {"cold_start", [&] { cold_start(board, points, slides); }},
        {"cal_fail", [&] { cal_fail(board, points.nominal); }},
        {"refused_writes", [&] { refused_writes(board, points.nominal); }},
        {"stopped_input", [&] { stopped_input(board, points.nominal); }},
        {"band_change", [&] { band_change(board, points.nominal); }},
        {"mesh_restart", [&] { mesh_restart(board, points.nominal); }},
        {"opposite_channels", [&] { opposite_channels(board, points.nominal); }},
        {"combiner", [&] { combiner(board, points.nominal); }},
        {"disable", [&] { disable(board, points.nominal); }},
        {"reference_restart", [&] { reference_restart(board, points.nominal); }},
        {"live_and_restarting", [&] { live_and_restarting(board, points.nominal); }},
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
