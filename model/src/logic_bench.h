// Logic bench
#pragma once

#include "params.h"

namespace gladyn {

int run_logic_bench(const Params& params);

}  // namespace gladyn
