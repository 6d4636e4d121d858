// Loop filter and ring tail
#pragma once

#include <optional>

namespace gladyn {

struct FilterState {
  double v_control = 0.0;
  double v_cap = 0.0;
  double v_tail = 0.0;
};

struct FilterValues {
  double c_shunt = 0.0;
  double c_loop = 0.0;
  double tail_pole_hz = 0.0;
};

// Filter under one constant pump current, or held at a preset level
class FilterSegment {
public:
  FilterSegment(const FilterValues& values, const FilterState& start, double current, double resistance,
                std::optional<double> forced_level);

  FilterState at(double dt) const;

private:
  double tail_at(double dt, double a, double b, double c, double lambda) const;

  FilterValues values_;
  FilterState start_;
  double current_;
  double resistance_;
  std::optional<double> forced_level_;
};

}  // namespace gladyn
