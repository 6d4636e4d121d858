// Logic seen by the loop
#pragma once

#include <cstdint>

namespace gladyn {

struct LogicInputs {
  bool clk_ref = false;
  bool rst_n = false;
  bool div = false;
  bool presc = false;
  bool fld = false;
  bool early = false;
  std::uint8_t reg_addr = 0;
  std::uint16_t reg_wdata = 0;
  bool reg_write = false;
};

struct LogicOutputs {
  int p = 0;
  int code = 0;
  bool wide = false;
  int ip = 0;
  int band = 0;
  bool preset = false;
  int preset_sel = 0;
  bool fast = false;
  bool locked = false;
  int trim = 0;
  std::uint16_t reg_rdata = 0;
};

class Logic {
public:
  virtual ~Logic() = default;
  virtual LogicOutputs eval(const LogicInputs& inputs) = 0;
};

}  // namespace gladyn
