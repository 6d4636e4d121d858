// Ring oscillator phase
#pragma once

#include "filter.h"
#include "params.h"

namespace gladyn {

class Ring {
public:
  explicit Ring(const Params& params) : params_(params) {}

  double frequency(int band, double v_tail) const;
  double phase_advance(const FilterSegment& segment, int band, double dt) const;
  double time_to_advance(const FilterSegment& segment, int band, double phase, double limit) const;

private:
  double integrate(const FilterSegment& segment, int band, double start, double length) const;
  double solve_within(const FilterSegment& segment, int band, double start, double length, double phase) const;

  const Params& params_;
};

}  // namespace gladyn
