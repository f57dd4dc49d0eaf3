// zebrel_logic through Verilator
#pragma once

#include <memory>

#include "model/logic.hpp"

class Vzebrel_logic;
class VerilatedContext;

namespace zebrel::model {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic();
    ~VerilatedLogic() override;
    void evaluate(const LogicInputs& inputs, LogicOutputs& outputs) override;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vzebrel_logic> top_;
};

inline LogicFactory verilated_logic() {
    return [] { return std::make_unique<VerilatedLogic>(); };
}

}  // namespace zebrel::model
