// Edge finder tests
#include <gtest/gtest.h>

#include "measure/edges.hpp"
#include "synthetic.hpp"

using namespace zebrel;

TEST(Edges, FindsRisingEdgesOnly)
{
    // Give the rising edges a jitter pattern and a 30% duty so falling edges cannot pass for them
    const auto shift = [](long k, double) { return ((k % 5) - 2) * 7e-12; };
    const auto clock = test::make_clock(50e6, 0.3, 3e-9, 1e-6, shift, test::no_shift());
    const auto grid = test::spice_grid(1e-6, {&clock}, 31);
    const auto waveform = test::sample({{"v(a)", &clock}}, grid);
    const auto edges = measure::rising_edges(waveform.time, waveform.columns[0], 0.9, 0.18);

    std::vector<double> expected;
    for (const auto& edge : clock.edges)
        if (edge.rising)
            expected.push_back(edge.time);
    ASSERT_EQ(edges.size(), expected.size());
    for (std::size_t i = 0; i < edges.size(); ++i)
        EXPECT_NEAR(edges[i], expected[i], 1e-15) << "edge " << i;
}

TEST(Edges, CrossesAtGivenThreshold)
{
    // Cross at 30% of a 100 ps ramp, 20 ps before its centre
    const std::vector<double> time{0.0, 100e-12, 150e-12, 200e-12, 250e-12, 400e-12};
    const std::vector<double> value{0.0, 0.0, 0.9, 1.8, 1.8, 1.8};
    const auto edges = measure::rising_edges(time, value, 0.54, 0.1);
    ASSERT_EQ(edges.size(), 1u);
    EXPECT_NEAR(edges[0], 130e-12, 1e-16);
}

TEST(Edges, HysteresisIgnoresRecrossing)
{
    const std::vector<double> time{0.0, 1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11, 7e-11, 8e-11};
    const std::vector<double> value{0.0, 0.85, 0.95, 0.85, 0.95, 1.8, 0.0, 0.95, 1.8};
    const auto edges = measure::rising_edges(time, value, 0.9, 0.18);
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_NEAR(edges[0], 1.5e-11, 1e-18);
    EXPECT_NEAR(edges[1], 6e-11 + 1e-11 * 0.9 / 0.95, 1e-18);
}

TEST(Edges, IgnoresStartAboveThreshold)
{
    const std::vector<double> time{0.0, 1e-11, 2e-11, 3e-11};
    const std::vector<double> value{1.8, 1.8, 0.0, 1.8};
    const auto edges = measure::rising_edges(time, value, 0.9, 0.18);
    ASSERT_EQ(edges.size(), 1u);
    EXPECT_NEAR(edges[0], 2.5e-11, 1e-18);
}

TEST(Edges, SelectsWindowInclusive)
{
    const std::vector<double> edges{1.0, 2.0, 3.0, 4.0};
    EXPECT_EQ(measure::edges_in_window(edges, 2.0, 3.0), (std::vector<double>{2.0, 3.0}));
    EXPECT_TRUE(measure::edges_in_window(edges, 4.5, 5.0).empty());
}
