// Model agreement and trajectory tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

#include "measure/agreement.hpp"
#include "measure/loop.hpp"
#include "measure/trajectory.hpp"
#include "synthetic.hpp"

using namespace zebrel;

namespace {

// Phase error of a sampled type II loop after a 300 ps start error. Gp = 0.126 gives about
// 1 MHz at 50 MHz, and Gi = Gp / 16 is near critical damping.
std::vector<double> type_two_decay(double gain_scale, std::size_t count = 40)
{
    const double proportional = 0.126 * gain_scale;
    const double integral = proportional / 16.0;
    std::vector<double> error{300.0};
    double integrator = 0.0;
    while (error.size() < count) {
        const double last = error.back();
        integrator += integral * last;
        error.push_back(last - proportional * last - integrator);
    }
    return error;
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const measure::MeasureError& error) {
        return error.what();
    }
    return "no error";
}

std::vector<measure::ErrorPair> parse(const std::string& text)
{
    std::istringstream input(text);
    return measure::parse_trajectory(input);
}

}  // namespace

TEST(Agreement, EqualTrajectoriesGiveZero)
{
    const auto transistor = type_two_decay(1.0);
    EXPECT_DOUBLE_EQ(measure::model_error_pct(transistor, transistor), 0.0);
}

TEST(Agreement, TwiceTheGainFailsInBothOrders)
{
    const auto nominal = type_two_decay(1.0);
    const auto doubled = type_two_decay(2.0);
    const double model_doubled = measure::model_error_pct(nominal, doubled);
    const double transistor_doubled = measure::model_error_pct(doubled, nominal);
    std::printf("twice the gain: %.2f%% as model, %.2f%% as transistor\n", model_doubled, transistor_doubled);
    EXPECT_GT(model_doubled, 20.0);
    EXPECT_GT(transistor_doubled, 20.0);
    EXPECT_NE(model_doubled, transistor_doubled);
}

TEST(Agreement, SmallGainErrorPasses)
{
    const double error_pct = measure::model_error_pct(type_two_decay(1.0), type_two_decay(1.1));
    std::printf("ten percent more gain: %.2f%%\n", error_pct);
    EXPECT_LT(error_pct, 20.0);
    EXPECT_GT(error_pct, 1.0);
}

TEST(Agreement, NormalisesByTheTransistorTrajectory)
{
    // A model that reads 10% high: 10% one way, 0.1 / 1.1 the other
    const auto transistor = type_two_decay(1.0);
    std::vector<double> model;
    for (double value : transistor)
        model.push_back(1.1 * value);
    EXPECT_NEAR(measure::model_error_pct(transistor, model), 10.0, 1e-9);
    EXPECT_NEAR(measure::model_error_pct(model, transistor), 100.0 * 0.1 / 1.1, 1e-9);
}

TEST(Agreement, UsesTheFirstFortyPairs)
{
    auto transistor = type_two_decay(1.0, 60);
    auto model = transistor;
    model[40] += 500.0;
    model[59] -= 500.0;
    EXPECT_DOUBLE_EQ(measure::model_error_pct(transistor, model), 0.0);
    model[39] += 1.0;
    EXPECT_GT(measure::model_error_pct(transistor, model), 0.0);
}

TEST(Agreement, RefusesShortTrajectories)
{
    const auto full = type_two_decay(1.0);
    const auto short_one = type_two_decay(1.0, 39);
    EXPECT_EQ(error_of([&] { measure::model_error_pct(short_one, full); }),
              "transistor trajectory has 39 pairs, fewer than 40");
    EXPECT_EQ(error_of([&] { measure::model_error_pct(full, short_one); }), "model trajectory has 39 pairs, fewer than 40");
}

TEST(Agreement, RefusesZeroTransistorRms)
{
    const std::vector<double> zero(40, 0.0);
    EXPECT_EQ(error_of([&] { measure::model_error_pct(zero, type_two_decay(1.0)); }),
              "transistor trajectory has an RMS of zero");
    EXPECT_DOUBLE_EQ(measure::model_error_pct(type_two_decay(1.0), zero), 100.0);
}

TEST(Agreement, RefusesNonFiniteValues)
{
    auto model = type_two_decay(1.0);
    model[5] = std::nan("");
    EXPECT_NE(error_of([&] { measure::model_error_pct(type_two_decay(1.0), model); }).find("pair 5"), std::string::npos);
}

TEST(Trajectory, FollowsTheFirstPairAfterTheGivenTime)
{
    // a edges every 20 ns from 3 ns, each 300 x 0.8^k ps after its b edge
    std::vector<double> a_edges;
    std::vector<double> b_edges;
    for (int k = 0; k < 50; ++k) {
        b_edges.push_back(3e-9 + k * 20e-9);
        a_edges.push_back(b_edges.back() + 300e-12 * std::pow(0.8, k));
    }
    const auto from_start = measure::error_trajectory(a_edges, b_edges, 0.0, 40, 50e6);
    ASSERT_EQ(from_start.size(), 40u);
    EXPECT_NEAR(from_start[0].error_ps, 300.0, 1e-6);
    EXPECT_NEAR(from_start[39].error_ps, 300.0 * std::pow(0.8, 39), 1e-6);
    const auto later = measure::error_trajectory(a_edges, b_edges, 10e-9, 1, 50e6);
    EXPECT_NEAR(later[0].error_ps, 240.0, 1e-6);
    EXPECT_NEAR(later[0].time, a_edges[1], 1e-18);
    EXPECT_NE(error_of([&] { measure::error_trajectory(a_edges, b_edges, 300e-9, 40, 50e6); }).find("fewer than the 40"),
              std::string::npos);
}

TEST(Trajectory, ReadsSignOfLateReference)
{
    // b 300 ps after a gives a - b = -300 ps
    const std::vector<double> a_edges{10e-9, 30e-9};
    const std::vector<double> b_edges{10.3e-9, 30.3e-9};
    EXPECT_NEAR(measure::error_trajectory(a_edges, b_edges, 0.0, 2, 50e6)[1].error_ps, -300.0, 1e-6);
}

TEST(Trajectory, RoundTripsThroughText)
{
    const std::vector<measure::ErrorPair> pairs{{23.125e-9, 301.25}, {43.25e-9, -12.5}, {63.5e-9, 0.0}};
    std::ostringstream output;
    measure::write_trajectory(output, pairs, "wave.txt");
    const auto read = parse(output.str());
    ASSERT_EQ(read.size(), 3u);
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_NEAR(read[k].time, pairs[k].time, 1e-21);
        EXPECT_NEAR(read[k].error_ps, pairs[k].error_ps, 1e-4);
    }
}

TEST(Trajectory, RefusesMalformedText)
{
    EXPECT_EQ(error_of([] { parse(""); }), "trajectory holds no pair");
    EXPECT_EQ(error_of([] { parse("# only a comment\n\n"); }), "trajectory holds no pair");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-10\nstep 1 2e-9 3e-10\n"); }), "line 2: record 'step' is not 'pair'");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9\n"); }), "line 1: has 3 fields, a pair record has 4");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-1x0\n"); }), "line 1: cannot read the pair record's numbers");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-10\npair 2 2e-9 3e-10\n"); }), "line 2: pair 2 where pair 1 was due");
    EXPECT_EQ(error_of([] { parse("pair 0 2e-9 3e-10\npair 1 2e-9 3e-10\n"); }), "line 2: time does not increase");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 nan\n"); }), "line 1: cannot read the pair record's numbers");
}

TEST(Trajectory, RefusesMissingFile)
{
    EXPECT_NE(error_of([] { measure::read_trajectory("/nonexistent/zebrel/trajectory.txt"); }).find("cannot open file"),
              std::string::npos);
}
