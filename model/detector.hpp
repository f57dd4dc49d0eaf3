// Detector channel: arbiter latch, strobe and TDC
#pragma once

#include <limits>

#include "model/table.hpp"

namespace zebrel::model {

enum Side { side_a = 0, side_b = 1 };

struct Decision {
    unsigned bb = 0;
    int count = 0;
};

// Transfer of the arbiter and TDC as the table gives them, signs included.
class DetectorTransfer {
public:
    explicit DetectorTransfer(const Table& table);

    // b_minus_a is t_b - t_a; offset moves the arbiter's switching point.
    Decision decide(double b_minus_a, double offset) const;

    double lsb() const { return lsb_; }

private:
    double switch_s_;
    unsigned bb_when_a_leads_;
    std::array<double, 8> plus_;
    std::array<double, 8> minus_;
    double lsb_;
};

// The NAND latch holds whichever input rose first while both were low, and lets go when that
// input falls before the other rises. The strobe is the rising edge of a AND b, so the pair it
// compares is always the last rising edge of each input. The toggle follows b alone: it flips at
// every rising edge of b, so that a b input held at either level stops it, while a b held high
// still strobes a comparison at every rising edge of a.
class DetectorChannel {
public:
    // Whether this edge is a rising edge of b, which flips the toggle
    bool flips_toggle(Side side, bool level) const { return side == side_b && level && !b_; }

    // Returns true when this edge strobes a comparison.
    bool input(Side side, bool level, double time) {
        const bool both_before = a_ && b_;
        if (side == side_a) {
            if (level && !a_) {
                rise_a_ = time;
            }
            a_ = level;
        } else {
            if (level && !b_) {
                rise_b_ = time;
            }
            b_ = level;
        }
        return !both_before && a_ && b_;
    }

    double rise_a() const { return rise_a_; }
    double rise_b() const { return rise_b_; }

private:
    bool a_ = false;
    bool b_ = false;
    double rise_a_ = -std::numeric_limits<double>::infinity();
    double rise_b_ = -std::numeric_limits<double>::infinity();
};

}  // namespace zebrel::model
