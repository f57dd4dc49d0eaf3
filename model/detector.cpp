// Detector channel: arbiter latch, strobe and TDC
#include "model/detector.hpp"

#include <cmath>

namespace zebrel::model {

DetectorTransfer::DetectorTransfer(const Table& table)
    : switch_s_(table.arbiter_switch_s),
      bb_when_a_leads_(unsigned(table.arbiter_bb_when_a_leads)),
      plus_(table.tdc_threshold_plus_s),
      minus_(table.tdc_threshold_minus_s) {
    lsb_ = ((plus_[7] - plus_[0]) + (minus_[7] - minus_[0])) / 14.0;
}

Decision DetectorTransfer::decide(double b_minus_a, double offset) const {
    Decision decision;

    // Arbiter: a leads when b comes later than the switching point
    const bool a_leads = b_minus_a > switch_s_ + offset;
    decision.bb = a_leads ? bb_when_a_leads_ : 1u - bb_when_a_leads_;

    // TDC: thresholds passed on the side of the measured interval
    const auto& thresholds = b_minus_a >= 0.0 ? plus_ : minus_;
    const double magnitude = std::abs(b_minus_a);
    for (double threshold : thresholds) {
        if (magnitude >= threshold) {
            ++decision.count;
        }
    }
    return decision;
}

}  // namespace zebrel::model
