// DCO curve tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>

#include "model/dco.hpp"

namespace zebrel::model {
namespace {

const std::string typed = std::string(ZEBREL_MODEL_CASES) + "/typed_tt.table";

TEST(DcoCurve, ReproducesTheMeasuredPoints) {
    const DcoCurve curve(read_table(typed));
    std::printf("dco curve: measured points\n");
    EXPECT_EQ(curve.swept_band(), 22);
    EXPECT_NEAR(curve.frequency(0, 0), 285.2881e6, 1.0);
    EXPECT_NEAR(curve.frequency(63, 63), 1124.1563e6, 1.0);
    EXPECT_NEAR(curve.frequency(22, 40), 601.0316e6, 1.0);
    EXPECT_NEAR(curve.frequency(21, 63), 598.0067e6, 1.0);
}

TEST(DcoCurve, InterpolatesBandEndsAndShapesTheFineCode) {
    const DcoCurve curve(read_table(typed));
    std::printf("dco curve: coarse 20 fine 0 between coarse 18 and 21, coarse 23 between 22 and 24\n");
    EXPECT_NEAR(curve.low_end(20), 530.6447e6 + (571.2471e6 - 530.6447e6) * 2.0 / 3.0, 1.0);
    EXPECT_NEAR(curve.low_end(23), 0.5 * (584.0999e6 + 610.6870e6), 1.0);

    std::printf("dco curve: coarse 21 fine 8 from the shape of band 22\n");
    const double shape = (587.3839 - 584.0999) / (610.9071 - 584.0999);
    EXPECT_NEAR(curve.frequency(21, 8), 571.2471e6 + (598.0067e6 - 571.2471e6) * shape, 1.0);

    std::printf("dco curve: fine 4 halfway between 0 and 8, fraction 0.25 of a code\n");
    EXPECT_NEAR(curve.frequency(22, 4), 0.5 * (584.0999e6 + 587.3839e6), 1.0);
    const double step = curve.frequency(22, 5) - curve.frequency(22, 4);
    EXPECT_NEAR(curve.frequency(22, 4.25), curve.frequency(22, 4) + 0.25 * step, 1e-3);
}

TEST(DcoCurve, SolvesForCodes) {
    const DcoCurve curve(read_table(typed));
    std::printf("dco curve: codes for 600 MHz\n");
    const int coarse = curve.coarse_for(600e6);
    ASSERT_GE(coarse, 0);
    const double fine = curve.fine_for(coarse, 600e6);
    EXPECT_NEAR(curve.frequency(coarse, fine), 600e6, 1.0);
    EXPECT_LT(curve.fine_for(coarse, 100e6), 0.0);
    EXPECT_GT(curve.fine_for(coarse, 2e9), 63.0);
    EXPECT_EQ(curve.coarse_for(2e9), -1);

    std::printf("dco curve: fine codes per coarse step near band 22\n");
    const double expected = (curve.frequency(23, 32) - curve.frequency(22, 32)) / curve.fine_slope(22, 32);
    EXPECT_NEAR(curve.fine_per_coarse(22, 32), expected, 1e-9);
    EXPECT_GT(expected, 25.0);
    EXPECT_LT(expected, 40.0);
}

TEST(DcoCurve, ShapesFromASweepWithoutItsOwnEnds) {
    Table table = read_table(typed);
    std::printf("dco curve: band 22 sweep without fine 0 and 63, ends interpolated from 21 and 24\n");
    table.dco_points.erase(std::remove_if(table.dco_points.begin(), table.dco_points.end(),
                                          [](const DcoPoint& point) {
                                              return point.coarse == 22 && (point.fine == 0 || point.fine == 63);
                                          }),
                           table.dco_points.end());
    const DcoCurve curve(table);
    EXPECT_EQ(curve.swept_band(), 22);
    const double low = 571.2471e6 + (610.6870e6 - 571.2471e6) / 3.0;
    const double high = 598.0067e6 + (637.6412e6 - 598.0067e6) / 3.0;
    EXPECT_NEAR(curve.frequency(22, 0), low, 1.0);
    EXPECT_NEAR(curve.frequency(22, 63), high, 1.0);
    EXPECT_NEAR(curve.frequency(22, 32), 597.5893e6, 1.0);
}

}  // namespace
}  // namespace zebrel::model
