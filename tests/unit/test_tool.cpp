// Command-line tool tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <sys/wait.h>

#include "measure/trajectory.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

std::string slurp(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

// Keep each test's files apart so the tests can run in parallel
std::string scratch(const std::string& name)
{
    const auto* info = testing::UnitTest::GetInstance()->current_test_info();
    const std::string folder = std::string(ZEBREL_MEASURE_SCRATCH) + "/" + info->name();
    std::filesystem::create_directories(folder);
    return folder + "/" + name;
}

// Run the tool through the shell with stdout and stderr kept apart
Run run_tool(const std::string& arguments)
{
    const auto out_path = scratch("tool.out");
    const auto err_path = scratch("tool.err");
    const std::string command = std::string("'") + ZEBREL_MEASURE_TOOL + "' " + arguments + " >'" + out_path +
                                "' 2>'" + err_path + "'";
    const int raw = std::system(command.c_str());
    Run run;
    run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    run.out = slurp(out_path);
    run.err = slurp(err_path);
    return run;
}

std::map<std::string, double> figures(const std::string& text)
{
    std::map<std::string, double> values;
    std::istringstream lines(text);
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value)
        values[name] = value;
    return values;
}

std::string case_file(const std::string& name)
{
    return std::string(ZEBREL_MEASURE_CASES) + "/" + name;
}

void expect_failure(const std::string& file, const std::string& options, const std::string& problem)
{
    const auto run = run_tool("--file '" + file + "' " + options);
    EXPECT_EQ(run.status, 1) << file;
    EXPECT_TRUE(run.out.empty()) << "stdout: " << run.out;
    EXPECT_NE(run.err.find(file), std::string::npos) << "stderr: " << run.err;
    EXPECT_NE(run.err.find(problem), std::string::npos) << "stderr: " << run.err;
    EXPECT_EQ(std::count(run.err.begin(), run.err.end(), '\n'), 1) << "stderr: " << run.err;
}

const char* const kShortWindow = "--from 0 --to 1e-9 --vdd 1.8";

void expect_compare_failure(const std::string& transistor, const std::string& model, const std::string& problem)
{
    const auto run = run_tool("--transistor '" + transistor + "' --model '" + model + "'");
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(run.out.empty()) << "stdout: " << run.out;
    EXPECT_NE(run.err.find(problem), std::string::npos) << "stderr: " << run.err;
    EXPECT_EQ(std::count(run.err.begin(), run.err.end(), '\n'), 1) << "stderr: " << run.err;
}

// Write the decay 300 x ratio^k ps of count pairs as a trajectory file, with the model's reach
// record when first_reachable is given
std::string decay_file(const std::string& name, double ratio, std::size_t count, std::size_t first_reachable = 0)
{
    measure::Trajectory trajectory;
    for (std::size_t k = 0; k < count; ++k)
        trajectory.pairs.push_back(
            {23e-9 + 20e-9 * static_cast<double>(k), 300.0 * std::pow(ratio, static_cast<double>(k))});
    if (first_reachable > 0)
        trajectory.reach = measure::Reach{first_reachable, static_cast<double>(first_reachable) - 0.5};
    const auto path = scratch(name);
    std::ofstream output(path);
    measure::write_trajectory(output, trajectory, "a decay typed into the test", "the test");
    return path;
}

// A loop whose a edge starts 300 ps after b and closes by a factor of 0.8 a cycle
std::string start_waveform(const std::string& name)
{
    const double stop = 2.0e-6;
    const auto decay = [](long k, double) { return 300e-12 * std::pow(0.8, static_cast<double>(k)); };
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, stop, test::no_shift(), test::no_shift());
    const auto b = test::make_clock(50e6, 0.5, 3e-9, stop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(50e6, 0.4, 3e-9, stop, decay, test::no_shift());
    const auto grid = test::spice_grid(stop, {&clock, &a, &b}, 53);
    const auto path = scratch(name);
    test::write_waveform(path, test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid));
    return path;
}

// A loop held with a 260 ps late, its TDC outputs at levels and its fine code rising 50 ns after
// the first comparison. ones sets how many of t0..t7 are high.
std::string detector_waveform(const std::string& name, int ones)
{
    const double stop = 1.0e-6;
    const auto b = test::make_clock(50e6, 0.5, 3e-9, stop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(50e6, 0.5, 3e-9 + 260e-12, stop, test::no_shift(), test::no_shift());
    test::Clock high;
    high.low = high.high;
    const test::Clock low;
    test::Clock rise;
    rise.edges = {{3.26e-9 + 50e-9, true}};
    std::vector<std::pair<std::string, const test::Clock*>> columns{{"v(a)", &a}, {"v(b)", &b}, {"v(bb)", &high}};
    for (int k = 0; k < 8; ++k)
        columns.push_back({"v(t" + std::to_string(k) + ")", k < ones ? &high : &low});
    columns.push_back({"v(up)", &rise});
    columns.push_back({"v(down)", &high});
    const auto grid = test::spice_grid(stop, {&a, &b, &rise}, 57);
    const auto path = scratch(name);
    test::write_waveform(path, test::sample(columns, grid));
    return path;
}

const char* const kCheckOptions = " --vdd 1.8 --start-after 0 --coarse 22 --fine 38.7";

// A loop near lock: a alternates 15 ps early and 15 ps late on b, with one comparison 1 ps early.
// bb reads the arbiter's decision (low when a leads) unless flipped, and the count of every
// comparison is ones.
std::string window_waveform(const std::string& name, bool flipped, int ones)
{
    const double stop = 1.0e-6;
    const double period = 1.0 / 50e6;
    auto error_s = [](long k) { return k == 20 ? -1e-12 : (k % 2 == 0 ? -15e-12 : 15e-12); };
    const auto b = test::make_clock(50e6, 0.5, 3e-9, stop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(50e6, 0.4, 3e-9, stop, [&](long k, double) { return error_s(k); },
                                    test::no_shift());

    // Set bb 2 ns after each comparison, before the falling edge of a that samples it
    test::Clock bb;
    int level = 1;
    for (long k = 0; 3e-9 + static_cast<double>(k) * period < stop; ++k) {
        const int wanted = (error_s(k) < 0.0) == flipped ? 1 : 0;
        if (wanted != level)
            bb.edges.push_back({5e-9 + static_cast<double>(k) * period, wanted == 1});
        level = wanted;
    }
    if (!bb.edges.empty() && bb.edges.front().rising)
        bb.edges.insert(bb.edges.begin(), {1e-9, false});
    test::Clock high;
    high.low = high.high;
    const test::Clock low;
    const auto clock = test::make_clock(600e6, 0.5, 0.4e-9, stop, test::no_shift(), test::no_shift());
    std::vector<std::pair<std::string, const test::Clock*>> columns{
        {"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}, {"v(bb)", &bb}};
    for (int k = 0; k < 8; ++k)
        columns.push_back({"v(t" + std::to_string(k) + ")", k < ones ? &high : &low});
    const auto grid = test::spice_grid(stop, {&clock, &a, &b, &bb}, 59);
    const auto path = scratch(name);
    test::write_waveform(path, test::sample(columns, grid));
    return path;
}

const char* const kWindowCheck = " --vdd 1.8 --from 0.1e-6 --to 0.9e-6 --window-check";

}  // namespace

TEST(Tool, MeasuresSyntheticLoop)
{
    // Write a 2 us run with 8 ps modulation at 50 MHz on clk_out and a 30 ps late on b.
    // The modulation peaks fall on edges, so the time-interval error spans 16 ps.
    const double stop = 2.0e-6;
    const double period = 1.0 / 600e6;
    const double pi = std::acos(-1.0);
    const auto shift = test::phase_modulation(8e-12, 50e6, -2.0 * pi * 50e6 * 0.25 * period);
    const auto clock = test::make_clock(600e6, 0.5, 0.25 * period, stop, shift, shift);
    const auto b = test::make_clock(50e6, 0.5, 3e-9, stop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(50e6, 0.4, 3e-9 + 30e-12, stop, test::no_shift(), test::no_shift());
    const auto grid = test::spice_grid(stop, {&clock, &a, &b}, 51);
    const auto path = scratch("loop.txt");
    test::write_waveform(path, test::sample({{"v(clk_out)", &clock}, {"v(a)", &a}, {"v(b)", &b}}, grid));

    const auto run = run_tool("--file '" + path + "' --from 0.5e-6 --to 2e-6 --vdd 1.8");
    std::printf("%s", run.out.c_str());
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_TRUE(run.err.empty()) << run.err;
    auto values = figures(run.out);
    EXPECT_EQ(values.at("locked"), 1.0);
    EXPECT_NEAR(values.at("static_phase_error_ps"), 30.0, 0.05);
    EXPECT_NEAR(values.at("ref_spur_dbc"), -36.4, 0.3);
    EXPECT_NEAR(values.at("limit_cycle_pp_ps"), 16.0, 0.3);
    EXPECT_EQ(values.at("pairs"), 75.0);
    EXPECT_EQ(values.at("clk_edges"), 900.0);
    EXPECT_EQ(values.at("settled"), 1.0);
    EXPECT_NEAR(values.at("settling_spread_ps"), 0.0, 0.05);
    EXPECT_NEAR(values.at("settling_drift_ps"), 0.0, 0.05);
    EXPECT_NEAR(values.at("settling_slope_ps_per_us"), 0.0, 0.05);
    EXPECT_NEAR(values.at("worst_interval_ps"), 0.0, 0.05);
    EXPECT_EQ(values.count("start_error_ps"), 0u);
}

TEST(Tool, PrintsStartErrorAndTrajectory)
{
    const auto path = start_waveform("start.txt");
    const auto trajectory = scratch("trajectory.txt");
    const auto run = run_tool("--file '" + path + "' --vdd 1.8 --start-after 0 --trajectory '" + trajectory + "'");
    std::printf("%s", run.out.c_str());
    ASSERT_EQ(run.status, 0) << run.err;
    auto values = figures(run.out);
    EXPECT_NEAR(values.at("start_error_ps"), 300.0, 0.05);
    EXPECT_NEAR(values.at("start_pair_ns"), 3.3, 0.001);
    EXPECT_EQ(values.at("trajectory_pairs"), 40.0);
    EXPECT_EQ(values.count("locked"), 0u);

    // Read back the written pairs
    const auto pairs = measure::read_trajectory(trajectory);
    ASSERT_EQ(pairs.size(), 40u);
    EXPECT_NEAR(pairs[1].error_ps, 240.0, 0.05);
    EXPECT_NEAR(pairs[39].error_ps, 300.0 * std::pow(0.8, 39), 0.05);
    EXPECT_NEAR(pairs[39].time, 3e-9 + 39 * 20e-9, 1e-12);

    // Start one comparison later, with the window figures too
    const auto later = run_tool("--file '" + path + "' --vdd 1.8 --start-after 10e-9 --from 0.5e-6 --to 2e-6");
    ASSERT_EQ(later.status, 0) << later.err;
    values = figures(later.out);
    EXPECT_NEAR(values.at("start_error_ps"), 240.0, 0.05);
    EXPECT_EQ(values.at("locked"), 1.0);
    EXPECT_EQ(values.count("trajectory_pairs"), 0u);
}

TEST(Tool, FailsOnTooShortRunForTrajectory)
{
    const auto path = start_waveform("start.txt");
    const auto run = run_tool("--file '" + path + "' --vdd 1.8 --start-after 1.5e-6 --trajectory '" +
                              scratch("trajectory.txt") + "'");
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(run.out.empty()) << run.out;
    EXPECT_NE(run.err.find("fewer than the 40 pairs"), std::string::npos) << run.err;
}

TEST(Tool, PrintsLockEntry)
{
    // Pairs 30 to 39 of the decay read 0.371 ps down to 0.050 ps
    const auto path = start_waveform("start.txt");
    const auto trajectory = scratch("trajectory.txt");
    const auto options = "--file '" + path + "' --vdd 1.8 --start-after 0 --trajectory '" + trajectory + "' --entry-pairs 10";
    const auto run = run_tool(options);
    std::printf("%s", run.out.c_str());
    ASSERT_EQ(run.status, 0) << run.err;
    auto values = figures(run.out);
    EXPECT_EQ(values.at("entered"), 1.0);
    EXPECT_NEAR(values.at("entry_worst_ps"), 300.0 * std::pow(0.8, 30), 0.05);
    EXPECT_EQ(values.at("entry_pairs"), 10.0);

    // A bound between pairs 30 and 31 leaves the first of the last ten outside
    const auto tight = run_tool(options + " --lock-bound-ps 0.33");
    ASSERT_EQ(tight.status, 0) << tight.err;
    values = figures(tight.out);
    EXPECT_EQ(values.at("entered"), 0.0);
    EXPECT_NEAR(values.at("entry_worst_ps"), 300.0 * std::pow(0.8, 30), 0.05);

    // More pairs than the trajectory holds, and no trajectory at all
    const auto beyond = run_tool(options + " --trajectory-pairs 8");
    EXPECT_EQ(beyond.status, 1);
    EXPECT_TRUE(beyond.out.empty()) << beyond.out;
    EXPECT_NE(beyond.err.find("lock entry needs the last 10 pairs, the trajectory has 8"), std::string::npos) << beyond.err;
    const auto alone = run_tool("--file '" + path + "' --vdd 1.8 --start-after 0 --entry-pairs 10");
    EXPECT_EQ(alone.status, 2);
    EXPECT_NE(alone.err.find("--entry-pairs needs --trajectory"), std::string::npos) << alone.err;
}

TEST(Tool, ComparesTrajectories)
{
    // A first-order decay of ratio 0.874 against one with twice the gain, ratio 0.748, each
    // reached by a correction from pair 1 on
    const auto nominal = decay_file("nominal.txt", 0.874, 40, 1);
    const auto doubled = decay_file("doubled.txt", 0.748, 40, 1);
    const auto same = run_tool("--transistor '" + nominal + "' --model '" + nominal + "'");
    ASSERT_EQ(same.status, 0) << same.err;
    EXPECT_NEAR(figures(same.out).at("model_error_pct"), 0.0, 1e-3);

    const auto model_doubled = run_tool("--transistor '" + nominal + "' --model '" + doubled + "'");
    const auto transistor_doubled = run_tool("--transistor=" + doubled + " --model=" + nominal + " --pairs=40");
    std::printf("%s%s", model_doubled.out.c_str(), transistor_doubled.out.c_str());
    ASSERT_EQ(model_doubled.status, 0) << model_doubled.err;
    ASSERT_EQ(transistor_doubled.status, 0) << transistor_doubled.err;
    EXPECT_GT(figures(model_doubled.out).at("model_error_pct"), 20.0);
    EXPECT_GT(figures(transistor_doubled.out).at("model_error_pct"), 20.0);
    EXPECT_EQ(figures(model_doubled.out).at("agreement_pairs"), 40.0);
    EXPECT_EQ(figures(model_doubled.out).at("agreement_first_pair"), 1.0);

    // The window starts at the model's first reachable pair
    const auto late = decay_file("late.txt", 0.874, 40, 3);
    const auto from_three = run_tool("--transistor '" + doubled + "' --model '" + late + "'");
    ASSERT_EQ(from_three.status, 0) << from_three.err;
    EXPECT_EQ(figures(from_three.out).at("agreement_first_pair"), 3.0);
    EXPECT_GT(figures(from_three.out).at("model_error_pct"), figures(transistor_doubled.out).at("model_error_pct"));
}

TEST(Tool, FailsOnShortOrBrokenTrajectory)
{
    const auto full = decay_file("full.txt", 0.874, 40, 3);
    const auto short_one = decay_file("short.txt", 0.874, 39, 3);
    expect_compare_failure(short_one, full, "transistor trajectory has 39 pairs, fewer than 40");
    expect_compare_failure(full, short_one, "model trajectory has 39 pairs, fewer than 40");
    expect_compare_failure(full, case_file("garbled_trajectory.txt"), "line 4: cannot read");
    expect_compare_failure(case_file("skipped_pair.txt"), full, "line 5: pair 3 where pair 2 was due");
    expect_compare_failure(case_file("absent.txt"), full, "cannot open file");
    expect_compare_failure(full, case_file("empty.txt"), "trajectory holds no pair");
    expect_compare_failure(full, decay_file("bare.txt", 0.874, 40),
                           "model trajectory has no reach record, so the agreement window has no start");
}

TEST(Tool, ColumnNamesAreOptions)
{
    const double stop = 2.0e-6;
    const auto clock = test::make_clock(600e6, 0.5, 0.3e-9, stop, test::no_shift(), test::no_shift());
    const auto b = test::make_clock(50e6, 0.5, 3e-9, stop, test::no_shift(), test::no_shift());
    const auto a = test::make_clock(50e6, 0.5, 3e-9 - 20e-12, stop, test::no_shift(), test::no_shift());
    const auto grid = test::spice_grid(stop, {&clock, &a, &b}, 52);
    const auto path = scratch("renamed.txt");
    test::write_waveform(path, test::sample({{"v(x.out)", &clock}, {"v(x.fb)", &a}, {"v(x.ref)", &b}}, grid));

    const auto run = run_tool("--file=" + path +
                              " --from=0.5e-6 --to=2e-6 --vdd=1.8 --fref=50e6 --lock-bound-ps=100"
                              " --clk-column 'v(x.out)' --a-column 'v(x.fb)' --b-column 'v(x.ref)'");
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_NEAR(figures(run.out).at("static_phase_error_ps"), -20.0, 0.05);
    expect_failure(path, "--from 0.5e-6 --to 2e-6 --vdd 1.8", "header has no column 'v(clk_out)'");
}

TEST(Tool, FailsOnMissingFile)
{
    expect_failure(case_file("absent.txt"), kShortWindow, "cannot open file");
}

TEST(Tool, FailsOnEmptyFile)
{
    expect_failure(case_file("empty.txt"), kShortWindow, "file is empty");
}

TEST(Tool, FailsWithoutHeader)
{
    expect_failure(case_file("no_header.txt"), kShortWindow, "no header line");
}

TEST(Tool, FailsOnMissingColumn)
{
    expect_failure(case_file("missing_column.txt"), kShortWindow, "header has no column 'v(b)'");
}

TEST(Tool, FailsOnGarbledLine)
{
    expect_failure(case_file("garbled.txt"), kShortWindow, "line 3: cannot read");
}

TEST(Tool, FailsOnShortRow)
{
    expect_failure(case_file("short_row.txt"), kShortWindow, "line 3: has 3 fields");
}

TEST(Tool, FailsOnTimeThatStandsStill)
{
    expect_failure(case_file("time_backwards.txt"), kShortWindow, "line 4: time");
}

TEST(Tool, FailsOnTooFewEdges)
{
    expect_failure(case_file("few_edges.txt"), "--from 0 --to 1e-8 --vdd 1.8", "rising edges in the window");
}

TEST(Tool, FailsOnWindowOutsideData)
{
    expect_failure(case_file("few_edges.txt"), "--from 0 --to 2e-8 --vdd 1.8", "outside the data");
}

TEST(Tool, FailsOnUsageErrors)
{
    for (const char* arguments : {"--file x --from 0 --to 1e-8", "--file x --from zero --to 1e-8 --vdd 1.8",
                                  "--file x --from 0 --to 1e-8 --vdd 1.8 --speed 3", "--from 0 --to 1e-8 --vdd 1.8",
                                  "--file x --from 0 --vdd 1.8", "--file x --vdd 1.8",
                                  "--file x --from 0 --to 1e-8 --vdd 1.8 --trajectory y",
                                  "--file x --vdd 1.8 --start-after 0 --trajectory-pairs 40",
                                  "--file x --vdd 1.8 --start-after 0 --trajectory y --trajectory-pairs 0",
                                  "--transistor x", "--model y", "--transistor x --model y --pairs 2.5",
                                  "--transistor x --model y --file z", "--file x --from 0 --to 1e-8 --vdd 1.8 --pairs 40"}) {
        const auto run = run_tool(arguments);
        EXPECT_EQ(run.status, 2) << arguments;
        EXPECT_TRUE(run.out.empty()) << arguments;
        EXPECT_NE(run.err.find("zebrel-measure: error:"), std::string::npos) << arguments;
    }
}

TEST(Tool, ChecksTheDetectorCountAndTheCorrectionSign)
{
    // b leads by 260 ps, which the typed thresholds read as count 4 with bb high
    const auto tables = " --tables '" + case_file("detector_tables.txt") + "'";
    const auto right = detector_waveform("right.txt", 4);
    const auto run = run_tool("--file '" + right + "'" + kCheckOptions + tables + " --up-column 'v(up)' --down-column 'v(down)'");
    std::printf("%s", run.out.c_str());
    ASSERT_EQ(run.status, 0) << run.err;
    auto values = figures(run.out);
    EXPECT_NEAR(values.at("start_error_ps"), 260.0, 0.05);
    EXPECT_EQ(values.at("count_ok"), 1.0);
    EXPECT_EQ(values.at("count_pairs"), 10.0);
    EXPECT_EQ(values.at("count_first"), 4.0);
    EXPECT_EQ(values.at("count_first_expected"), 4.0);
    EXPECT_NEAR(values.at("count_margin_ps"), 27.5, 0.001);
    EXPECT_EQ(values.at("bb_misses"), 0.0);
    EXPECT_EQ(values.at("sign_ok"), 1.0);
    EXPECT_EQ(values.at("sign_wanted"), 1.0);
    EXPECT_EQ(values.at("sign_direction"), 1.0);
    EXPECT_NEAR(values.at("sign_response_ns"), 50.0, 0.01);

    // Count 5 for the same difference, and the enables swapped, so that the code falls first
    const auto wrong = detector_waveform("wrong.txt", 5);
    const auto miscounted = run_tool("--file '" + wrong + "'" + kCheckOptions + tables + " --up-column 'v(up)' --down-column 'v(down)'");
    ASSERT_EQ(miscounted.status, 0) << miscounted.err;
    values = figures(miscounted.out);
    EXPECT_EQ(values.at("count_ok"), 0.0);
    EXPECT_EQ(values.at("count_misses"), 10.0);

    // Twice and half the count
    for (const int count : {8, 2}) {
        const auto scaled = detector_waveform("scaled.txt", count);
        const auto scaled_run = run_tool("--file '" + scaled + "'" + kCheckOptions + tables +
                                         " --up-column 'v(up)' --down-column 'v(down)'");
        ASSERT_EQ(scaled_run.status, 0) << scaled_run.err;
        EXPECT_EQ(figures(scaled_run.out).at("count_ok"), 0.0) << count;
    }
    const auto reversed = run_tool("--file '" + right + "'" + kCheckOptions + tables +
                                   " --up-column 'v(down)' --down-column 'v(up)'");
    ASSERT_EQ(reversed.status, 0) << reversed.err;
    values = figures(reversed.out);
    EXPECT_EQ(values.at("count_ok"), 1.0);
    EXPECT_EQ(values.at("sign_ok"), 0.0);
    EXPECT_EQ(values.at("sign_direction"), 0.0);
}

TEST(Tool, DetectorCheckFailsOnGarbledTablesOrMissingColumns)
{
    const auto path = detector_waveform("right.txt", 4);
    const auto garbled = case_file("garbled_tables.txt");
    auto run = run_tool("--file '" + path + "'" + kCheckOptions + " --tables '" + garbled +
                        "' --up-column 'v(up)' --down-column 'v(down)'");
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(run.out.empty()) << run.out;
    EXPECT_NE(run.err.find(garbled + ": line 28: cannot read the tdc_threshold_s record"), std::string::npos) << run.err;

    run = run_tool("--file '" + path + "'" + kCheckOptions + " --tables '" + case_file("detector_tables.txt") +
                   "' --up-column 'v(up)' --down-column 'v(gone)'");
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(run.out.empty()) << run.out;
    EXPECT_NE(run.err.find("header has no column 'v(gone)'"), std::string::npos) << run.err;

    run = run_tool("--file '" + path + "' --vdd 1.8 --start-after 0 --tables '" + case_file("detector_tables.txt") +
                   "' --up-column 'v(up)' --down-column 'v(down)'");
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.err.find("--tables needs --coarse, --fine"), std::string::npos) << run.err;
    run = run_tool("--file '" + path + "' --vdd 1.8 --start-after 0 --coarse 22");
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.err.find("need --tables"), std::string::npos) << run.err;
    run = run_tool("--file '" + path + "'" + kCheckOptions + " --tables '" + case_file("detector_tables.txt") +
                   "' --up-column 'v(up)' --down-column 'v(down)' --tdc-columns 'v(t0),v(t1)'");
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.err.find("--tdc-columns needs 8 names, got 2"), std::string::npos) << run.err;
}

TEST(Tool, MeasuresTheSpurAloneOverItsWindow)
{
    // 8 ps and 16 ps of modulation at 50 MHz read -36.4 and -30.4 dBc over 0.4 us
    const double stop = 1.0e-6;
    const double period = 1.0 / 600e6;
    const double pi = std::acos(-1.0);
    for (const double peak : {8e-12, 16e-12}) {
        const auto shift = test::phase_modulation(peak, 50e6, -2.0 * pi * 50e6 * 0.25 * period);
        const auto clock = test::make_clock(600e6, 0.5, 0.25 * period, stop, shift, shift);
        const auto grid = test::spice_grid(stop, {&clock}, 61);
        const auto path = scratch("spur.txt");
        test::write_waveform(path, test::sample({{"v(clk_out)", &clock}}, grid));
        const auto run = run_tool("--file '" + path + "' --vdd 1.8 --spur-from 0.6e-6 --spur-to 1e-6");
        std::printf("%s", run.out.c_str());
        ASSERT_EQ(run.status, 0) << run.err;
        const auto values = figures(run.out);
        EXPECT_NEAR(values.at("spur_dbc"), peak < 10e-12 ? -36.4 : -30.4, 0.4);
        EXPECT_NEAR(values.at("spur_carrier_mhz"), 600.0, 2.5);
        EXPECT_EQ(values.count("locked"), 0u);
        EXPECT_EQ(values.count("start_error_ps"), 0u);

        // The clock column must be there, and both ends given
        expect_failure(path, "--vdd 1.8 --spur-from 0.6e-6 --spur-to 1e-6 --clk-column 'v(gone)'",
                       "header has no column 'v(gone)'");
        const auto half = run_tool("--file '" + path + "' --vdd 1.8 --spur-from 0.6e-6");
        EXPECT_EQ(half.status, 2);
        EXPECT_NE(half.err.find("missing --spur-from or --spur-to"), std::string::npos) << half.err;
    }
}

TEST(Tool, JudgesEveryComparisonOfTheWindow)
{
    const auto tables = " --tables '" + case_file("detector_tables.txt") + "'";
    const auto right = window_waveform("right.txt", false, 0);
    auto run = run_tool("--file '" + right + "'" + kWindowCheck + tables + " --bb-margin-ps 3 --count-margin-ps 5");
    std::printf("%s", run.out.c_str());
    ASSERT_EQ(run.status, 0) << run.err;
    auto values = figures(run.out);
    EXPECT_EQ(values.at("window_comparisons"), 40.0);
    EXPECT_EQ(values.at("window_count_misses"), 0.0);
    EXPECT_EQ(values.at("window_bb_misses"), 0.0);
    EXPECT_EQ(values.at("window_bb_judged"), 39.0);
    EXPECT_NEAR(values.at("window_count_margin_ps"), 5.0, 1e-9);
    EXPECT_EQ(values.count("count_ok"), 0u);
    EXPECT_EQ(values.count("sign_ok"), 0u);

    // bb read the other way round misses every judged comparison, and a 1 ps margin judges the 1 ps one too
    const auto flipped = window_waveform("flipped.txt", true, 0);
    run = run_tool("--file '" + flipped + "'" + kWindowCheck + tables + " --bb-margin-ps 3");
    ASSERT_EQ(run.status, 0) << run.err;
    EXPECT_EQ(figures(run.out).at("window_bb_misses"), 39.0);
    run = run_tool("--file '" + flipped + "'" + kWindowCheck + tables + " --bb-margin-ps 0.5");
    ASSERT_EQ(run.status, 0) << run.err;
    values = figures(run.out);
    EXPECT_EQ(values.at("window_bb_judged"), 40.0);
    EXPECT_EQ(values.at("window_bb_misses"), 40.0);

    // A count of 1 at 15 ps lies 35 ps inside the first threshold: it misses at a 5 ps margin and at
    // the default half LSB (27.5 ps) alike
    const auto counted = window_waveform("counted.txt", false, 1);
    for (const std::string margin : {" --count-margin-ps 5", ""}) {
        run = run_tool("--file '" + counted + "'" + kWindowCheck + tables + margin);
        ASSERT_EQ(run.status, 0) << run.err;
        values = figures(run.out);
        EXPECT_EQ(values.at("window_count_misses"), 40.0) << margin;
        EXPECT_EQ(values.at("window_bb_misses"), 0.0) << margin;
    }

    // A missing output column or window, and garbled tables, fail
    run = run_tool("--file '" + right + "'" + kWindowCheck + tables + " --tdc-columns 'v(t0),v(t1),v(t2),v(t3),v(t4),v(t5),v(t6),v(t9)'");
    EXPECT_EQ(run.status, 1);
    EXPECT_TRUE(run.out.empty()) << run.out;
    EXPECT_NE(run.err.find("header has no column 'v(t9)'"), std::string::npos) << run.err;
    run = run_tool("--file '" + right + "' --vdd 1.8 --window-check" + tables);
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.err.find("missing --from and --to"), std::string::npos) << run.err;
    run = run_tool("--file '" + right + "'" + kWindowCheck);
    EXPECT_EQ(run.status, 2);
    EXPECT_NE(run.err.find("need --tables"), std::string::npos) << run.err;
    run = run_tool("--file '" + right + "'" + kWindowCheck + " --tables '" + case_file("garbled_tables.txt") + "'");
    EXPECT_EQ(run.status, 1);
    EXPECT_NE(run.err.find("cannot read the tdc_threshold_s record"), std::string::npos) << run.err;
    run = run_tool("--file '" + right + "' --vdd 1.8 --from 0.95e-6 --to 0.951e-6 --window-check" + tables);
    EXPECT_EQ(run.status, 1);
}
