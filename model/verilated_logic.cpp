// zebrel_logic through Verilator
#include "model/verilated_logic.hpp"

#include "Vzebrel_logic.h"
#include "verilated.h"

namespace zebrel::model {

VerilatedLogic::VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
    context_->fatalOnError(true);
    top_ = std::make_unique<Vzebrel_logic>(context_.get(), "zebrel_logic");
}

VerilatedLogic::~VerilatedLogic() {
    top_->final();
}

void VerilatedLogic::evaluate(const LogicInputs& inputs, LogicOutputs& outputs) {
    Vzebrel_logic& top = *top_;
    top.ref_clk = inputs.ref_clk;
    top.clk_fb = inputs.clk_fb;
    top.clk_half = inputs.clk_half;
    top.rst_n = inputs.rst_n;
    top.bb = inputs.bb & 0xfu;
    top.toggle = inputs.toggle & 0xfu;
    top.tdc_n = inputs.tdc[north];
    top.tdc_w = inputs.tdc[west];
    top.tdc_s = inputs.tdc[south];
    top.tdc_e = inputs.tdc[east];
    top.mesh_locked = inputs.mesh_locked;
    top.addr = inputs.addr & 0xfu;
    top.wdata = inputs.wdata & 0xffffu;
    top.we = inputs.we;

    top.eval();

    outputs.rdata = top.rdata;
    outputs.coarse_en = top.coarse_en;
    outputs.coarse_enb = top.coarse_enb;
    outputs.fine_en = top.fine_en;
    outputs.fine_enb = top.fine_enb;
    outputs.div_p = top.div_p;
    outputs.dco_en = top.dco_en;
    outputs.ref_node = top.ref_node;
    outputs.locked = top.locked;
    outputs.lol = top.lol;
    outputs.cal_fail = top.cal_fail;
    outputs.bad_write = top.bad_write;
    outputs.link_en = top.link_en;
}

}  // namespace zebrel::model
