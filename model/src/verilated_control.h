// Verilated gladyn_ctrl
#pragma once

#include <memory>

#include "logic.h"

class VerilatedContext;
class Vgladyn_ctrl;

namespace gladyn {

class VerilatedControl : public Logic {
public:
  VerilatedControl();
  ~VerilatedControl() override;
  LogicOutputs eval(const LogicInputs& inputs) override;

private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vgladyn_ctrl> top_;
};

}  // namespace gladyn
