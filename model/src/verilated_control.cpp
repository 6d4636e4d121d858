// Verilated gladyn_ctrl
#include "verilated_control.h"

#include "Vgladyn_ctrl.h"
#include "verilated.h"

namespace gladyn {

VerilatedControl::VerilatedControl()
    : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vgladyn_ctrl>(context_.get())) {
  // Power on with the clocks running, then assert the reset
  // Verilated registers start at zero, and an asynchronous reset acts only on
  // its falling edge. The logic's synchronised resets therefore must first be
  // clocked high, so that asserting rst_n gives every domain its reset edge.
  LogicInputs inputs;
  inputs.rst_n = true;
  for (int i = 0; i < 8; ++i) {
    inputs.clk_ref = inputs.div = inputs.presc = !inputs.clk_ref;
    eval(inputs);
  }
  inputs.rst_n = false;
  eval(inputs);
  inputs.clk_ref = inputs.div = inputs.presc = false;
  eval(inputs);
}

VerilatedControl::~VerilatedControl() {
  top_->final();
}

LogicOutputs VerilatedControl::eval(const LogicInputs& inputs) {
  top_->clk_ref = inputs.clk_ref;
  top_->rst_n = inputs.rst_n;
  top_->div = inputs.div;
  top_->presc = inputs.presc;
  top_->fld = inputs.fld;
  top_->early = inputs.early;
  top_->reg_addr = inputs.reg_addr;
  top_->reg_wdata = inputs.reg_wdata;
  top_->reg_write = inputs.reg_write;
  top_->eval();

  LogicOutputs outputs;
  outputs.p = top_->p;
  outputs.code = top_->code;
  outputs.wide = top_->wide;
  outputs.ip = top_->ip;
  outputs.band = top_->band;
  outputs.preset = top_->preset;
  outputs.preset_sel = top_->preset_sel;
  outputs.fast = top_->fast;
  outputs.locked = top_->locked;
  outputs.trim = top_->trim;
  outputs.reg_rdata = top_->reg_rdata;
  return outputs;
}

}  // namespace gladyn
