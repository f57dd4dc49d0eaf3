// Model agreement and trajectory tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

#include "measure/agreement.hpp"
#include "measure/detector_check.hpp"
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

// The same loop at the design's gains (Gp = 0.5 Kp with Kp = 2^-2, Gi = 0.5 Ki with Ki = 2^-7),
// with the code that carries comparison k's error reaching the DCO latency cycles after it, as
// the model's margins take it: in the cycle where it lands the DCO runs on it for the rest of
// that cycle only.
std::vector<double> delayed_decay(double latency, double gain_scale = 1.0, std::size_t count = 40)
{
    const double proportional = 0.126 * gain_scale;
    const double integral = proportional / 32.0;
    const auto whole = static_cast<long>(std::floor(latency));
    const double part = latency - static_cast<double>(whole);
    std::vector<double> error{300.0};
    std::vector<double> code;
    double integrator = 0.0;
    auto code_of = [&](long k) { return k >= 0 && k < static_cast<long>(code.size()) ? code[k] : 0.0; };
    while (error.size() < count) {
        const auto k = static_cast<long>(error.size()) - 1;
        integrator += integral * error.back();
        code.push_back(proportional * error.back() + integrator);
        error.push_back(error.back() - (1.0 - part) * code_of(k - whole) - part * code_of(k - whole - 1));
    }
    return error;
}

// A trajectory with the reach record that the model writes for this latency
measure::Trajectory with_reach(const std::vector<double>& errors, double latency)
{
    measure::Trajectory trajectory;
    for (std::size_t k = 0; k < errors.size(); ++k)
        trajectory.pairs.push_back({1e-6 + 20e-9 * static_cast<double>(k), errors[k]});
    trajectory.reach = measure::Reach{static_cast<std::size_t>(std::floor(latency)) + 1, latency};
    return trajectory;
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

// Thresholds 50 ps apart where b is later and 60 ps apart where b is earlier, so that a swapped
// side reads a different count
const char* const kTables =
    "tdc_threshold_s + 1 50e-12\ntdc_threshold_s + 2 100e-12\ntdc_threshold_s + 3 150e-12\n"
    "tdc_threshold_s + 4 200e-12\ntdc_threshold_s + 5 250e-12\ntdc_threshold_s + 6 300e-12\n"
    "tdc_threshold_s + 7 350e-12\ntdc_threshold_s + 8 400e-12\n"
    "tdc_threshold_s - 1 60e-12\ntdc_threshold_s - 2 120e-12\ntdc_threshold_s - 3 180e-12\n"
    "tdc_threshold_s - 4 240e-12\ntdc_threshold_s - 5 300e-12\ntdc_threshold_s - 6 360e-12\n"
    "tdc_threshold_s - 7 420e-12\ntdc_threshold_s - 8 480e-12\n"
    "arbiter_switch_s 0\narbiter_bb_when_a_leads 0\n"
    "dco_point 22 0 584e6  # band 22\ndco_point 22 32 598e6\ndco_point 22 40 602e6\ndco_point 22 63 611e6\n"
    "corner tt\nmux_delay_s 1.3e-10\n";

measure::DetectorTables tables(const std::string& text = kTables)
{
    std::istringstream input(text);
    return measure::parse_detector_tables(input);
}

std::string replaced(const std::string& from, const std::string& to)
{
    std::string text = kTables;
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("no '" + from + "' in the typed tables");
    return text.replace(at, from.size(), to);
}

measure::TdcReading reading(double b_minus_a_ps, int count, int bb)
{
    measure::TdcReading one;
    one.t_a = 100e-9;
    one.t_b = one.t_a + b_minus_a_ps * 1e-12;
    one.count = count;
    one.bb = bb;
    return one;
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

TEST(Agreement, LatencyMovesNoPairBeforeTheFirstItReaches)
{
    // 2.51 cycles is the latency that the model probes at N = 12
    const auto nominal = delayed_decay(2.51);
    const auto slower = delayed_decay(3.51);
    for (std::size_t k = 0; k < 3; ++k)
        EXPECT_DOUBLE_EQ(nominal[k], slower[k]) << "pair " << k;
    EXPECT_NE(nominal[3], slower[3]);
    EXPECT_DOUBLE_EQ(slower[3], 300.0);
    EXPECT_LT(nominal[3], 300.0);
}

TEST(Agreement, WindowStartsAtTheModelsFirstReachablePair)
{
    const auto transistor = with_reach(delayed_decay(2.51), 2.51);
    auto model = transistor;
    model.reach = measure::Reach{3, 2.51};
    for (std::size_t k = 0; k < 3; ++k)
        model.pairs[k].error_ps += 100.0;
    const auto agreement = measure::model_agreement(transistor, model);
    EXPECT_EQ(agreement.first_pair, 3u);
    EXPECT_EQ(agreement.pairs, 40u);
    EXPECT_DOUBLE_EQ(agreement.error_pct, 0.0);
    model.pairs[3].error_ps += 1.0;
    EXPECT_GT(measure::model_agreement(transistor, model).error_pct, 0.0);

    // The transistor trajectory's own reach record is not read
    auto bare = transistor;
    bare.reach.reset();
    EXPECT_DOUBLE_EQ(measure::model_agreement(bare, transistor).error_pct, 0.0);
}

TEST(Agreement, OneMoreCycleOfLatencyFails)
{
    // Over every pair it passed, because pairs 0 to 2, which no correction reaches, hold most of
    // the transistor trajectory's square
    const auto transistor = delayed_decay(2.51);
    const auto slower = delayed_decay(3.51);
    const double whole_window = measure::model_error_pct(transistor, slower);
    const auto agreement = measure::model_agreement(with_reach(transistor, 2.51), with_reach(slower, 3.51));
    std::printf("one more cycle of latency: %.2f%% from pair %zu, %.2f%% over every pair\n", agreement.error_pct,
                agreement.first_pair, whole_window);
    EXPECT_EQ(agreement.first_pair, 4u);
    EXPECT_GT(agreement.error_pct, 20.0);
    EXPECT_LT(whole_window, 20.0);

    // The other order, a model one cycle faster than the transistor loop, is printed only: it
    // reads 19.1% at these gains and passes
    const auto faster = measure::model_agreement(with_reach(slower, 3.51), with_reach(transistor, 2.51));
    std::printf("one cycle less latency: %.2f%% from pair %zu\n", faster.error_pct, faster.first_pair);
    EXPECT_EQ(faster.first_pair, 3u);
    EXPECT_NE(faster.error_pct, agreement.error_pct);
}

TEST(Agreement, TwiceTheGainFailsInTheWindowInBothOrders)
{
    const auto nominal = with_reach(delayed_decay(2.51), 2.51);
    const auto doubled = with_reach(delayed_decay(2.51, 2.0), 2.51);
    const double model_doubled = measure::model_agreement(nominal, doubled).error_pct;
    const double transistor_doubled = measure::model_agreement(doubled, nominal).error_pct;
    std::printf("twice the gain in the window: %.2f%% as model, %.2f%% as transistor\n", model_doubled,
                transistor_doubled);
    EXPECT_GT(model_doubled, 20.0);
    EXPECT_GT(transistor_doubled, 20.0);
    EXPECT_NE(model_doubled, transistor_doubled);
}

TEST(Agreement, RefusesAModelWithoutReach)
{
    const auto transistor = with_reach(delayed_decay(2.51), 2.51);
    auto model = transistor;
    model.reach.reset();
    EXPECT_EQ(error_of([&] { measure::model_agreement(transistor, model); }),
              "model trajectory has no reach record, so the agreement window has no start");
    model.reach = measure::Reach{40, 39.5};
    EXPECT_EQ(error_of([&] { measure::model_agreement(transistor, model); }),
              "agreement window starts at pair 40, beyond its 40 pairs");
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
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-10\nstep 1 2e-9 3e-10\n"); }),
              "line 2: record 'step' is neither 'pair' nor 'reach'");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9\n"); }), "line 1: has 3 fields, a pair record has 4");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-1x0\n"); }), "line 1: cannot read the pair record's numbers");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 3e-10\npair 2 2e-9 3e-10\n"); }), "line 2: pair 2 where pair 1 was due");
    EXPECT_EQ(error_of([] { parse("pair 0 2e-9 3e-10\npair 1 2e-9 3e-10\n"); }), "line 2: time does not increase");
    EXPECT_EQ(error_of([] { parse("pair 0 1e-9 nan\n"); }), "line 1: cannot read the pair record's numbers");
}

TEST(Trajectory, ReadsTheReachRecord)
{
    std::istringstream input("# model\nreach 3 2.5131\npair 0 1e-9 3e-10\npair 1 2e-9 2.9e-10\n");
    const auto trajectory = measure::parse_trajectory_records(input);
    ASSERT_TRUE(trajectory.reach.has_value());
    EXPECT_EQ(trajectory.reach->first_pair, 3u);
    EXPECT_DOUBLE_EQ(trajectory.reach->latency_cycles, 2.5131);
    ASSERT_EQ(trajectory.pairs.size(), 2u);
    EXPECT_NEAR(trajectory.pairs[1].error_ps, 290.0, 1e-9);

    // The pairs alone read the same, and a file without the record has none
    EXPECT_EQ(parse("reach 3 2.5131\npair 0 1e-9 3e-10\n").size(), 1u);
    std::istringstream bare("pair 0 1e-9 3e-10\n");
    EXPECT_FALSE(measure::parse_trajectory_records(bare).reach.has_value());

    // Written and read back
    std::ostringstream output;
    measure::write_trajectory(output, with_reach(delayed_decay(2.51), 2.51), "a typed decay", "the test");
    std::istringstream again(output.str());
    const auto read = measure::parse_trajectory_records(again);
    ASSERT_TRUE(read.reach.has_value());
    EXPECT_EQ(read.reach->first_pair, 3u);
    EXPECT_NEAR(read.reach->latency_cycles, 2.51, 1e-4);
    EXPECT_EQ(read.pairs.size(), 40u);
}

TEST(Trajectory, RefusesAGarbledReachRecord)
{
    auto records = [](const std::string& text) {
        std::istringstream input(text);
        return measure::parse_trajectory_records(input);
    };
    const std::string pairs = "pair 0 1e-9 3e-10\n";
    EXPECT_EQ(error_of([&] { records("reach 3\n" + pairs); }), "line 1: has 2 fields, a reach record has 3");
    EXPECT_EQ(error_of([&] { records("reach 3 2.5 1\n" + pairs); }), "line 1: has 4 fields, a reach record has 3");
    EXPECT_EQ(error_of([&] { records("reach three 2.5\n" + pairs); }), "line 1: cannot read the reach record's numbers");
    EXPECT_EQ(error_of([&] { records("reach 3 nan\n" + pairs); }), "line 1: cannot read the reach record's numbers");
    EXPECT_EQ(error_of([&] { records("reach 2.5 3\n" + pairs); }),
              "line 1: reach needs a whole first pair of 1 or more, got 2.5");
    EXPECT_EQ(error_of([&] { records("reach 0 0.5\n" + pairs); }),
              "line 1: reach needs a whole first pair of 1 or more, got 0");
    EXPECT_EQ(error_of([&] { records("reach 2 2.5\n" + pairs); }),
              "line 1: reach gives pair 2 after a latency of 2.5 cycles, which a correction cannot reach");
    EXPECT_EQ(error_of([&] { records("reach 3 -1\n" + pairs); }),
              "line 1: reach gives pair 3 after a latency of -1 cycles, which a correction cannot reach");
    EXPECT_EQ(error_of([&] { records("reach 3 2.5\n" + pairs + "reach 4 3.5\n"); }), "line 3: a second reach record");
}

TEST(Trajectory, RefusesMissingFile)
{
    EXPECT_NE(error_of([] { measure::read_trajectory("/nonexistent/zebrel/trajectory.txt"); }).find("cannot open file"),
              std::string::npos);
}

TEST(LockEntry, EntersWhenTheLastPairsStayInside)
{
    // 300 x 0.8^k ps falls inside 100 ps from pair 5 on
    std::vector<measure::ErrorPair> pairs;
    for (int k = 0; k < 40; ++k)
        pairs.push_back({3e-9 + k * 20e-9, 300.0 * std::pow(0.8, k)});
    const auto entry = measure::lock_entry(pairs, 10, 100.0);
    EXPECT_TRUE(entry.entered);
    EXPECT_NEAR(entry.worst_ps, 300.0 * std::pow(0.8, 30), 1e-9);

    // Only the last ten count: pair 29 may lie outside, pair 30 may not
    pairs[29].error_ps = -150.0;
    EXPECT_TRUE(measure::lock_entry(pairs, 10, 100.0).entered);
    pairs[30].error_ps = -101.0;
    const auto late = measure::lock_entry(pairs, 10, 100.0);
    EXPECT_FALSE(late.entered);
    EXPECT_DOUBLE_EQ(late.worst_ps, -101.0);
    EXPECT_TRUE(measure::lock_entry(pairs, 9, 100.0).entered);
}

TEST(LockEntry, BoundIsInclusive)
{
    std::vector<measure::ErrorPair> pairs;
    for (int k = 0; k < 12; ++k)
        pairs.push_back({k * 20e-9, k == 6 ? 100.0 : 10.0});
    EXPECT_TRUE(measure::lock_entry(pairs, 10, 100.0).entered);
    pairs[6].error_ps = -100.5;
    EXPECT_FALSE(measure::lock_entry(pairs, 10, 100.0).entered);
    EXPECT_TRUE(measure::lock_entry(pairs, 10, 101.0).entered);
}

TEST(LockEntry, WorstKeepsLargerMagnitudeInBothOrders)
{
    struct Case {
        double first_ps;
        double second_ps;
        double worst_ps;
    };
    for (const auto& item : {Case{60.0, -80.0, -80.0}, Case{-80.0, 60.0, -80.0}, Case{-60.0, 80.0, 80.0},
                             Case{80.0, -60.0, 80.0}}) {
        std::vector<measure::ErrorPair> pairs;
        for (int k = 0; k < 10; ++k)
            pairs.push_back({k * 20e-9, k == 3 ? item.first_ps : k == 7 ? item.second_ps : 5.0});
        const auto entry = measure::lock_entry(pairs, 10, 100.0);
        EXPECT_TRUE(entry.entered);
        EXPECT_DOUBLE_EQ(entry.worst_ps, item.worst_ps) << item.first_ps << ", " << item.second_ps;
    }
}

TEST(LockEntry, RefusesTooFewPairsAndBadSettings)
{
    const std::vector<measure::ErrorPair> pairs(9, measure::ErrorPair{0.0, 0.0});
    EXPECT_EQ(error_of([&] { measure::lock_entry(pairs, 10, 100.0); }),
              "lock entry needs the last 10 pairs, the trajectory has 9");
    EXPECT_EQ(error_of([&] { measure::lock_entry(pairs, 0, 100.0); }), "lock entry needs at least one pair");
    EXPECT_EQ(error_of([&] { measure::lock_entry(pairs, 5, 0.0); }), "lock bound must be positive");
    auto garbled = pairs;
    garbled[8].error_ps = std::nan("");
    EXPECT_FALSE(measure::lock_entry(garbled, 5, 100.0).entered);
}

TEST(DetectorCount, ReadsEachSideOfTheThresholds)
{
    const auto typed = tables();
    EXPECT_EQ(measure::allowed_counts(typed, 115e-12, 3e-12).expected, 2);
    EXPECT_EQ(measure::allowed_counts(typed, -115e-12, 3e-12).expected, 1);
    EXPECT_EQ(measure::allowed_counts(typed, 20e-12, 3e-12).expected, 0);
    EXPECT_EQ(measure::allowed_counts(typed, -500e-12, 3e-12).expected, 8);
    EXPECT_EQ(measure::allowed_counts(typed, 300e-12, 0.0).expected, 6);
    EXPECT_EQ(measure::allowed_counts(typed, -300e-12, 0.0).expected, 5);
    ASSERT_EQ(typed.dco_points.size(), 4u);
}

TEST(DetectorCount, AllowsTheNeighbourOnlyNearAThreshold)
{
    const auto typed = tables();
    auto range = measure::allowed_counts(typed, 101e-12, 3e-12);
    EXPECT_EQ(range.lowest, 1);
    EXPECT_EQ(range.highest, 2);
    range = measure::allowed_counts(typed, 148e-12, 3e-12);
    EXPECT_EQ(range.lowest, 2);
    EXPECT_EQ(range.highest, 3);
    range = measure::allowed_counts(typed, 104e-12, 3e-12);
    EXPECT_EQ(range.lowest, 2);
    EXPECT_EQ(range.highest, 2);
    range = measure::allowed_counts(typed, -178e-12, 3e-12);
    EXPECT_EQ(range.lowest, 2);
    EXPECT_EQ(range.highest, 3);
}

TEST(DetectorCount, PassesTheRightCountsAndCatchesWrongOnes)
{
    const auto typed = tables();

    // Counts as the thresholds give them, on both sides
    std::vector<measure::TdcReading> readings{reading(-310, 5, 1), reading(-250, 4, 1), reading(-130, 2, 1),
                                              reading(40, 0, 0), reading(260, 5, 0)};
    auto check = measure::check_counts(typed, readings, 3e-12);
    EXPECT_TRUE(check.ok);
    EXPECT_EQ(check.readings, 5u);
    EXPECT_EQ(check.misses, 0u);
    EXPECT_EQ(check.bb_misses, 0u);

    // Twice the count, and the count of the other side
    auto doubled = readings;
    doubled[2].count = 4;
    check = measure::check_counts(typed, doubled, 3e-12);
    EXPECT_FALSE(check.ok);
    EXPECT_EQ(check.misses, 1u);
    auto swapped = readings;
    swapped[0].count = 6;
    EXPECT_FALSE(measure::check_counts(typed, swapped, 3e-12).ok);

    // An undecided output fails the reading, and a swapped bb counts as a bb miss alone
    auto undecided = readings;
    undecided[1].decided = false;
    EXPECT_EQ(measure::check_counts(typed, undecided, 3e-12).misses, 1u);
    auto flipped = readings;
    flipped[4].bb = 1;
    check = measure::check_counts(typed, flipped, 3e-12);
    EXPECT_TRUE(check.ok);
    EXPECT_EQ(check.bb_misses, 1u);

    EXPECT_THROW(measure::check_counts(typed, {}, 3e-12), measure::MeasureError);
}

TEST(DetectorCount, HoldsEachCountToHalfTheMeanLsb)
{
    const auto typed = tables();
    EXPECT_NEAR(measure::mean_lsb_s(typed), 55e-12, 1e-18);
    auto check = [&](double b_minus_a_ps, int count) {
        return measure::check_counts(typed, {reading(b_minus_a_ps, count, b_minus_a_ps > 0.0 ? 0 : 1)}, 3e-12);
    };
    EXPECT_NEAR(check(40, 0).margin_s, 27.5e-12, 1e-18);

    // Known answers far from every threshold, on both sides
    EXPECT_TRUE(check(-150, 2).ok);
    EXPECT_FALSE(check(-150, 1).ok);
    EXPECT_FALSE(check(-150, 3).ok);
    EXPECT_TRUE(check(-330, 5).ok);
    EXPECT_FALSE(check(-330, 6).ok);
    EXPECT_TRUE(check(20, 0).ok);
    EXPECT_FALSE(check(20, 1).ok);

    // Within half an LSB of a threshold, either count on each side of it
    EXPECT_TRUE(check(130, 2).ok);
    EXPECT_TRUE(check(130, 3).ok);
    EXPECT_FALSE(check(130, 4).ok);
    EXPECT_FALSE(check(130, 1).ok);
    EXPECT_TRUE(check(-95, 1).ok);
    EXPECT_TRUE(check(-95, 2).ok);
    EXPECT_FALSE(check(-95, 3).ok);

    // Near two thresholds at once, the counts either side of both
    auto range = measure::allowed_counts(typed, 325e-12, 27.5e-12);
    EXPECT_EQ(range.expected, 6);
    EXPECT_EQ(range.lowest, 5);
    EXPECT_EQ(range.highest, 7);

    // Twice and half the count fail from a count of 4 on
    EXPECT_FALSE(check(-250, 8).ok);
    EXPECT_FALSE(check(-250, 2).ok);
    EXPECT_FALSE(check(-310, 2).ok);
    EXPECT_FALSE(check(220, 8).ok);
    EXPECT_FALSE(check(220, 2).ok);

    // The other side's count fails where the two sides part
    EXPECT_TRUE(check(330, 6).ok);
    EXPECT_TRUE(check(330, 7).ok);
    EXPECT_FALSE(check(330, 5).ok);
    EXPECT_FALSE(check(-330, 7).ok);

    // A difference that is not a number, or a negative bb margin, is refused
    EXPECT_THROW(check(std::nan(""), 0), measure::MeasureError);
    EXPECT_THROW(measure::check_counts(typed, {reading(40, 0, 0)}, -1e-12), measure::MeasureError);
}

TEST(DetectorCount, RefusesGarbledOrIncompleteTables)
{
    EXPECT_NE(error_of([] { tables(replaced("+ 3 150e-12", "+ 3 15O-12")); }).find("line 3: cannot read"),
              std::string::npos);
    EXPECT_NE(error_of([] { tables(replaced("tdc_threshold_s - 8 480e-12\n", "")); })
                  .find("missing record 'tdc_threshold_s - 8'"),
              std::string::npos);
    EXPECT_NE(error_of([] { tables(replaced("- 8 480e-12", "- 7 480e-12")); }).find("given twice"), std::string::npos);
    EXPECT_NE(error_of([] { tables(replaced("+ 4 200e-12", "+ 4 140e-12")); }).find("does not rise at K = 4"),
              std::string::npos);
    EXPECT_NE(error_of([] { tables(replaced("arbiter_bb_when_a_leads 0", "arbiter_bb_when_a_leads 2")); })
                  .find("must be 0 or 1"),
              std::string::npos);
    EXPECT_NE(error_of([] { tables(replaced("dco_point 22 63 611e6", "dco_point 22 63")); })
                  .find("cannot read the dco_point record"),
              std::string::npos);
    EXPECT_NE(error_of([] { measure::read_detector_tables("/nonexistent/tables.txt"); }).find("cannot open file"),
              std::string::npos);
}

TEST(DetectorCount, FineSlopeFromTheBracketingPoints)
{
    const auto typed = tables();
    EXPECT_NEAR(measure::fine_slope_hz(typed, 22, 38.7), 0.5e6, 1.0);
    EXPECT_NEAR(measure::fine_slope_hz(typed, 22, 12.0), 14e6 / 32, 1.0);
    EXPECT_THROW(measure::fine_slope_hz(typed, 23, 30.0), measure::MeasureError);
    EXPECT_THROW(measure::fine_slope_hz(typed, 22, 63.0), measure::MeasureError);
}

TEST(CorrectionSign, FollowsTheErrorAndTheSlope)
{
    const double first = 100e-9;
    const double limit = 80e-9;
    const std::vector<double> early_up{first + 50e-9};
    const std::vector<double> late_down{first + 60e-9};
    const std::vector<double> early_down{first + 50e-9};
    const std::vector<double> late_up{first + 60e-9};

    // A late a needs a faster DCO, so the code rises where the slope is positive
    auto check = measure::check_sign(300e-12, 0.45e6, first, early_up, late_down, limit);
    EXPECT_TRUE(check.ok);
    EXPECT_EQ(check.wanted, 1);
    EXPECT_EQ(check.direction, 1);
    EXPECT_NEAR(check.response_s, 50e-9, 1e-15);
    check = measure::check_sign(300e-12, 0.45e6, first, late_up, early_down, limit);
    EXPECT_FALSE(check.ok);
    EXPECT_EQ(check.direction, -1);

    // An early a, or a negative slope, wants the code to fall
    EXPECT_TRUE(measure::check_sign(-300e-12, 0.45e6, first, late_up, early_down, limit).ok);
    EXPECT_FALSE(measure::check_sign(-300e-12, 0.45e6, first, early_up, late_down, limit).ok);
    EXPECT_TRUE(measure::check_sign(300e-12, -0.45e6, first, late_up, early_down, limit).ok);

    // Changes before the first pair are ignored, and none within the limit fails
    EXPECT_TRUE(measure::check_sign(300e-12, 0.45e6, first, {first - 5e-9, first + 50e-9}, {first - 1e-9}, limit).ok);
    check = measure::check_sign(300e-12, 0.45e6, first, {first + 90e-9}, {}, limit);
    EXPECT_FALSE(check.ok);
    EXPECT_EQ(check.direction, 0);

    // A zero error or slope leaves no sign to check
    EXPECT_THROW(measure::check_sign(0.0, 0.45e6, first, early_up, late_down, limit), measure::MeasureError);
    EXPECT_THROW(measure::check_sign(300e-12, 0.0, first, early_up, late_down, limit), measure::MeasureError);
}
