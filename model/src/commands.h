// Model commands
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "logic.h"
#include "params.h"

namespace gladyn {

using Arguments = std::vector<std::string>;

struct CommandError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class OptionList {
public:
  OptionList(const Arguments& arguments, std::size_t first, const std::vector<std::string>& known);

  double number(const std::string& name, double fallback) const;
  long integer(const std::string& name, long fallback) const;
  bool has(const std::string& name) const { return values_.count(name) != 0; }

private:
  std::map<std::string, std::string> values_;
};

std::array<int, kBands> read_ip_table(const Params& params, Logic& logic);

int rows_command(const Arguments& arguments);
int step_command(const Arguments& arguments);
int lms_command(const Arguments& arguments);
int ip_table_command(const Arguments& arguments);
int logic_bench_command(const Arguments& arguments);

}  // namespace gladyn
