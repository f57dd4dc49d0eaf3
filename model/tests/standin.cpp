// Proportional stand-in for the logic, for engine tests
#include "standin.hpp"

#include <algorithm>

namespace zebrel::model::testing {

namespace {

constexpr std::uint64_t mask = (std::uint64_t(1) << 63) - 1;

std::uint64_t code_bits(int code) { return (std::uint64_t(1) << code) - 1; }

}  // namespace

ProportionalLogic::ProportionalLogic(int coarse, int fine, int gain, int divide)
    : coarse_(coarse), fine0_(fine), gain_(gain), divide_(divide), fine_(fine) {}

int ProportionalLogic::error(unsigned bb, unsigned tdc) {
    const int count = __builtin_popcount(tdc & 0xffu);
    const int magnitude = 2 * std::min(count, 7) + 1;
    return bb ? magnitude : -magnitude;
}

void ProportionalLogic::evaluate(const LogicInputs& inputs, LogicOutputs& outputs) {
    // Reset, then act on the falling edge of clk_fb
    if (!inputs.rst_n) {
        fine_ = fine0_;
    } else if (clk_fb_ && !inputs.clk_fb) {
        const int e = error(inputs.bb & 1u, inputs.tdc[0]);
        fine_ = std::clamp(fine0_ + gain_ * e, 0, 63);
    }
    clk_fb_ = inputs.clk_fb;

    outputs.coarse_en = code_bits(coarse_);
    outputs.coarse_enb = ~outputs.coarse_en & mask;
    outputs.fine_en = code_bits(fine_);
    outputs.fine_enb = ~outputs.fine_en & mask;
    outputs.div_p = unsigned(divide_ - 8);
    outputs.dco_en = true;
    outputs.ref_node = true;
    outputs.locked = false;
    outputs.lol = false;
    outputs.cal_fail = false;
    outputs.bad_write = false;
    outputs.rdata = 0;
}

}  // namespace zebrel::model::testing
