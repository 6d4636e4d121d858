// GLADYN loop model
#include <cstdio>
#include <exception>
#include <functional>
#include <map>

#include "commands.h"

namespace {

using Command = std::function<int(const gladyn::Arguments&)>;

const std::map<std::string, Command>& commands() {
  static const std::map<std::string, Command> table = {
      {"rows", gladyn::rows_command},
      {"step", gladyn::step_command},
      {"lms", gladyn::lms_command},
      {"ip-table", gladyn::ip_table_command},
      {"logic-bench", gladyn::logic_bench_command},
  };
  return table;
}

int usage() {
  std::fprintf(stderr, "usage: gladyn_model COMMAND PARAMS [options]\ncommands:");
  for (const auto& entry : commands())
    std::fprintf(stderr, " %s", entry.first.c_str());
  std::fprintf(stderr, "\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  gladyn::Arguments arguments(argv + 1, argv + argc);
  if (arguments.empty())
    return usage();
  auto command = commands().find(arguments[0]);
  if (command == commands().end())
    return usage();
  try {
    return command->second(arguments);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "gladyn_model: %s: %s\n", arguments[0].c_str(), error.what());
    return 1;
  }
}
