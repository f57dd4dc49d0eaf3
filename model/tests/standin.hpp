// Proportional stand-in for the logic, for engine tests
#pragma once

#include "model/logic.hpp"

namespace zebrel::model::testing {

// Holds coarse and fine0 from reset. At every falling clk_fb edge it reads channel N and sets
// fine = fine0 + gain e at once, with e = s (2 min(m, 7) + 1).
class ProportionalLogic : public Logic {
public:
    ProportionalLogic(int coarse, int fine, int gain, int divide);
    void evaluate(const LogicInputs& inputs, LogicOutputs& outputs) override;

    static int error(unsigned bb, unsigned tdc);

private:
    int coarse_;
    int fine0_;
    int gain_;
    int divide_;
    int fine_;
    bool clk_fb_ = false;
};

}  // namespace zebrel::model::testing
