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
                                  "--file x --from 0 --to 1e-8 --vdd 1.8 --speed 3", "--from 0 --to 1e-8 --vdd 1.8"}) {
        const auto run = run_tool(arguments);
        EXPECT_EQ(run.status, 2) << arguments;
        EXPECT_TRUE(run.out.empty()) << arguments;
        EXPECT_NE(run.err.find("zebrel-measure: error:"), std::string::npos) << arguments;
    }
}
