// Mesh modes and margin tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "model/margins.hpp"
#include "model/weights.hpp"

namespace zebrel::model {
namespace {

constexpr double pi = 3.141592653589793;

TEST(Weights, EveryPositionSumsToFour) {
    for (int size : {2, 4}) {
        std::printf("weights: %dx%d\n", size, size);
        for (int row = 0; row < size; ++row) {
            for (int column = 0; column < size; ++column) {
                const NodeWeights weights = plan_weights(size, size, row, column);
                int uni = 0;
                int bi = 0;
                for (int channel = 0; channel < 4; ++channel) {
                    uni += weights.unidirectional[std::size_t(channel)];
                    bi += weights.bidirectional[std::size_t(channel)];
                }
                EXPECT_EQ(uni, 4) << row << "," << column;
                EXPECT_EQ(bi, 4) << row << "," << column;
                EXPECT_EQ(weights.reference, row == 0 && column == 0);
            }
        }
    }
    EXPECT_EQ(weight_code({4, 0, 0, 0}), 0x03u);
    EXPECT_EQ(weight_code({0, 2, 1, 1}), 0x58u);
    EXPECT_EQ(weight_code({2, 2, 0, 0}), 0x0Au);
    EXPECT_THROW(weight_code({3, 1, 0, 0}), std::invalid_argument);
}

TEST(Modes, TwoByTwoBidirectional) {
    std::printf("modes: 2x2 bidirectional set\n");
    const auto values = eigenvalues(coupling_matrix(2, 2, WeightSet::bidirectional));
    ASSERT_EQ(values.size(), 4u);
    const double expected[] = {1.0 - std::sqrt(0.5), 1.0, 1.0, 1.0 + std::sqrt(0.5)};
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_NEAR(values[k].real(), expected[k], 1e-9);
        EXPECT_NEAR(values[k].imag(), 0.0, 1e-9);
    }

    std::printf("modes: 2x2 and 4x4 unidirectional sets\n");
    for (int size : {2, 4}) {
        for (const auto& value : eigenvalues(coupling_matrix(size, size, WeightSet::unidirectional))) {
            EXPECT_DOUBLE_EQ(value.real(), 1.0);
            EXPECT_DOUBLE_EQ(value.imag(), 0.0);
        }
    }
}

TEST(Modes, RingOfSix) {
    std::printf("modes: ring of six nodes, weight 2 each side\n");
    const int size = 6;
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Identity(size, size);
    for (int k = 0; k < size; ++k) {
        matrix(k, (k + 1) % size) -= 0.5;
        matrix(k, (k + size - 1) % size) -= 0.5;
    }
    const auto values = eigenvalues(matrix);
    const double expected[] = {0.0, 0.5, 0.5, 1.5, 1.5, 2.0};
    ASSERT_EQ(values.size(), 6u);
    for (std::size_t k = 0; k < 6; ++k) {
        EXPECT_NEAR(values[k].real(), expected[k], 1e-9);
    }
}

TEST(Modes, FourByFourBidirectionalSpread) {
    const auto values = eigenvalues(coupling_matrix(4, 4, WeightSet::bidirectional));
    double trace = 0.0;
    for (const auto& value : values) {
        trace += value.real();
        EXPECT_GT(value.real(), 0.0);
        EXPECT_LT(value.real(), 2.0);
    }
    std::printf("modes: 4x4 bidirectional from %.4f to %.4f\n", values.front().real(), values.back().real());
    EXPECT_NEAR(trace, 16.0, 1e-9);
}

LoopGains integrator(double gain, double latency) {
    LoopGains gains;
    gains.detector_per_s = 1.0;
    gains.edge_s_per_code = gain;
    gains.kp = 1.0;
    gains.ki = 0.0;
    gains.latency_cycles = latency;
    return gains;
}

TEST(Margins, IntegratorLoopsWithKnownAnswers) {
    std::printf("margins: K/(z-1), no latency\n");
    double omega = 2.0 * std::asin(0.25);
    Margin margin = phase_margin(integrator(0.5, 0.0), 1.0);
    ASSERT_TRUE(margin.found);
    EXPECT_NEAR(margin.crossover, omega, 1e-6);
    EXPECT_NEAR(margin.phase_margin_deg, 90.0 - omega / 2.0 * 180.0 / pi, 1e-4);

    std::printf("margins: one cycle of latency\n");
    margin = phase_margin(integrator(0.5, 1.0), 1.0);
    EXPECT_NEAR(margin.phase_margin_deg, 90.0 - 1.5 * omega * 180.0 / pi, 1e-4);

    std::printf("margins: half a cycle of latency, split over two cycles\n");
    omega = 2.0 * std::atan(0.25);
    margin = phase_margin(integrator(0.5, 0.5), 1.0);
    EXPECT_NEAR(margin.crossover, omega, 1e-6);
    EXPECT_NEAR(margin.phase_margin_deg, 90.0 - omega * 180.0 / pi, 1e-4);

    std::printf("margins: a mode of eigenvalue 2 is the loop at twice the gain\n");
    const Margin doubled = phase_margin(integrator(1.0, 1.0), 1.0);
    const Margin mode = phase_margin(integrator(0.5, 1.0), 2.0);
    EXPECT_NEAR(doubled.phase_margin_deg, mode.phase_margin_deg, 1e-9);
    EXPECT_LT(doubled.phase_margin_deg, phase_margin(integrator(0.5, 1.0), 1.0).phase_margin_deg);
}

TEST(Margins, RefusesALoopWithoutLatency) {
    std::printf("margins: a loop whose latency was never set\n");
    LoopGains gains = integrator(0.5, 1.0);
    gains.latency_cycles = LoopGains{}.latency_cycles;
    EXPECT_THROW(phase_margin(gains, 1.0), std::invalid_argument);
}

TEST(Margins, PlanLoopAtTypical) {
    // Plan figures: 12.7 ps a code-cycle, 25 ps a detector unit, Kp 2^-2, Ki 2^-7, and the latency
    // that the model probes at N = 12, 2.51 cycles
    LoopGains gains;
    gains.detector_per_s = 1.0 / 25e-12;
    gains.edge_s_per_code = 12.7e-12;
    gains.kp = 0.25;
    gains.ki = 1.0 / 128.0;
    gains.latency_cycles = 2.51;
    const Margin margin = phase_margin(gains, 1.0);
    const double bandwidth = margin.crossover / (2.0 * pi) * 50e6;
    std::printf("margins: plan loop %.1f degrees at %.2f MHz\n", margin.phase_margin_deg, bandwidth / 1e6);
    ASSERT_TRUE(margin.found);
    EXPECT_GT(bandwidth, 0.7e6);
    EXPECT_LT(bandwidth, 1.5e6);
    EXPECT_GT(margin.phase_margin_deg, 40.0);
    EXPECT_LT(margin.phase_margin_deg, 70.0);
}

}  // namespace
}  // namespace zebrel::model
