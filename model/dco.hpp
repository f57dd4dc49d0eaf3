// DCO frequency against code
#pragma once

#include <vector>

#include "model/table.hpp"

namespace zebrel::model {

// Band ends are interpolated linearly between the measured coarse codes, and the fine code
// follows the shape of the best-swept band. A fractional fine code gives the time-weighted
// mean of its two neighbours, which is what the sigma-delta dither delivers.
class DcoCurve {
public:
    explicit DcoCurve(const Table& table);

    double frequency(int coarse, int fine) const;
    double frequency(int coarse, double fine) const;
    double low_end(int coarse) const { return interpolate(low_ends_, coarse); }
    double high_end(int coarse) const { return interpolate(high_ends_, coarse); }
    double mean_fine_step(int coarse) const { return (high_end(coarse) - low_end(coarse)) / 63.0; }
    double fine_slope(int coarse, double fine) const;

    // Fine code (with fraction) that gives hz at this coarse code, or a value outside 0..63.
    double fine_for(int coarse, double hz) const;

    // Coarse code whose fine range holds hz nearest mid-scale, or -1.
    int coarse_for(double hz) const;

    // Fine codes that one coarse step up is worth at (coarse, fine).
    double fine_per_coarse(int coarse, double fine) const;

    int swept_band() const { return swept_band_; }

private:
    struct Knot {
        double code;
        double value;
    };
    static double interpolate(const std::vector<Knot>& knots, double code);
    double shape(double fine) const;

    std::vector<Knot> low_ends_;
    std::vector<Knot> high_ends_;
    std::vector<Knot> shape_;
    int swept_band_ = -1;
};

}  // namespace zebrel::model
