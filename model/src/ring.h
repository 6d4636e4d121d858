// Ring oscillator phase
#pragma once

#include <limits>

#include "filter.h"
#include "params.h"

namespace gladyn {

// Ring's bias behind its filter, offset while fast is high and relaxing after it falls
class BiasLag {
public:
  explicit BiasLag(const BiasRelax& relax) : relax_(relax) {}

  void follow(bool on) { on_ = on; }
  void set_fast(bool fast, double time);
  double scale(double time) const;

private:
  BiasRelax relax_;
  bool on_ = false;
  bool fast_ = false;
  double fall_time_ = -std::numeric_limits<double>::infinity();
};

class Ring {
public:
  explicit Ring(const Params& params) : params_(params), bias_(params.bias_relax) {}

  double frequency(int band, double v_tail) const;
  double phase_advance(const FilterSegment& segment, int band, double origin, double dt) const;
  double time_to_advance(const FilterSegment& segment, int band, double origin, double phase, double limit) const;
  BiasLag& bias() { return bias_; }
  void limit_to_table(bool on) { table_reach_ = on; }

private:
  double rate(const FilterSegment& segment, int band, double origin, double t) const;
  double integrate(const FilterSegment& segment, int band, double origin, double start, double length) const;
  double solve_within(const FilterSegment& segment, int band, double origin, double start, double length,
                      double phase) const;

  const Params& params_;
  BiasLag bias_;
  bool table_reach_ = false;
};

}  // namespace gladyn
