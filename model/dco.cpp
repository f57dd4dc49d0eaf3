// DCO frequency against code
#include "model/dco.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace zebrel::model {

DcoCurve::DcoCurve(const Table& table) {
    std::map<int, std::map<int, double>> bands;
    for (const auto& point : table.dco_points) {
        bands[point.coarse][point.fine] = point.hz;
    }

    // Collect the band ends
    for (const auto& [coarse, fines] : bands) {
        if (fines.count(0) && fines.count(63)) {
            low_ends_.push_back({double(coarse), fines.at(0)});
            high_ends_.push_back({double(coarse), fines.at(63)});
        }
    }
    if (low_ends_.size() < 2) {
        throw std::runtime_error(table.source + ": dco_point needs fine 0 and 63 at two coarse codes or more");
    }

    // Take the fine shape from the band with the most points, against its own ends where it has
    // them and against the interpolated ends where it does not
    std::size_t most = 0;
    for (const auto& [coarse, fines] : bands) {
        if (fines.size() > most) {
            most = fines.size();
            swept_band_ = coarse;
        }
    }
    const auto& sweep = bands.at(swept_band_);
    const double low = sweep.count(0) ? sweep.at(0) : interpolate(low_ends_, swept_band_);
    const double high = sweep.count(63) ? sweep.at(63) : interpolate(high_ends_, swept_band_);
    const double span = high - low;
    if (!(span > 0.0)) {
        throw std::runtime_error(table.source + ": the fine sweep of band " + std::to_string(swept_band_) +
                                 " does not rise from fine 0 to 63");
    }
    shape_.push_back({0.0, 0.0});
    for (const auto& [fine, hz] : sweep) {
        if (fine != 0 && fine != 63) {
            shape_.push_back({double(fine), (hz - low) / span});
        }
    }
    shape_.push_back({63.0, 1.0});
}

double DcoCurve::interpolate(const std::vector<Knot>& knots, double code) {
    // Extend the end segments beyond the measured codes
    auto upper = std::upper_bound(knots.begin(), knots.end(), code,
                                  [](double value, const Knot& knot) { return value < knot.code; });
    if (upper == knots.begin()) {
        ++upper;
    }
    if (upper == knots.end()) {
        --upper;
    }
    const Knot& right = *upper;
    const Knot& left = *(upper - 1);
    return left.value + (right.value - left.value) * (code - left.code) / (right.code - left.code);
}

double DcoCurve::shape(double fine) const { return interpolate(shape_, fine); }

double DcoCurve::frequency(int coarse, int fine) const {
    return frequency(coarse, double(fine));
}

double DcoCurve::frequency(int coarse, double fine) const {
    // Interpolate between integer codes, as the dither does
    const double below = std::floor(fine);
    const double fraction = fine - below;
    const double low = low_end(coarse);
    const double span = high_end(coarse) - low;
    const double at_below = low + span * shape(below);
    if (fraction == 0.0) {
        return at_below;
    }
    const double at_above = low + span * shape(below + 1.0);
    return at_below + fraction * (at_above - at_below);
}

double DcoCurve::fine_slope(int coarse, double fine) const {
    const double below = std::clamp(std::floor(fine), 0.0, 62.0);
    return frequency(coarse, below + 1.0) - frequency(coarse, below);
}

double DcoCurve::fine_for(int coarse, double hz) const {
    const double low = frequency(coarse, 0);
    const double high = frequency(coarse, 63);
    if (hz < low) {
        return -1.0;
    }
    if (hz > high) {
        return 64.0;
    }

    // Walk the integer codes, then interpolate inside the code
    int below = 0;
    while (below < 62 && frequency(coarse, below + 1) <= hz) {
        ++below;
    }
    const double at_below = frequency(coarse, below);
    const double step = frequency(coarse, below + 1) - at_below;
    return below + std::clamp((hz - at_below) / step, 0.0, 1.0);
}

int DcoCurve::coarse_for(double hz) const {
    int best = -1;
    double distance = 1e9;
    for (int coarse = 0; coarse < 64; ++coarse) {
        const double fine = fine_for(coarse, hz);
        if (fine >= 0.0 && fine <= 63.0 && std::abs(fine - 31.5) < distance) {
            distance = std::abs(fine - 31.5);
            best = coarse;
        }
    }
    return best;
}

double DcoCurve::fine_per_coarse(int coarse, double fine) const {
    const int next = std::min(coarse + 1, 63);
    const int base = next - 1;
    return (frequency(next, fine) - frequency(base, fine)) / fine_slope(base, fine);
}

}  // namespace zebrel::model
