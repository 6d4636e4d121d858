// Loop filter and ring tail
#include "filter.h"

#include <cmath>

namespace gladyn {

FilterSegment::FilterSegment(const FilterValues& values, const FilterState& start, double current,
                             double resistance, std::optional<double> forced_level)
    : values_(values), start_(start), current_(current), resistance_(resistance), forced_level_(forced_level) {}

// Solve the filter exactly for a constant current
// The total charge ramps as I t, and the voltage across R_Z decays to its
// steady value with the series time constant of C_F and C_L. So vctrl is
// a + b t + c exp(-lambda t).
FilterState FilterSegment::at(double dt) const {
  if (forced_level_) {
    double level = *forced_level_;
    return {level, level, tail_at(dt, level, 0.0, 0.0, 0.0)};
  }

  double c_f = values_.c_shunt;
  double c_l = values_.c_loop;
  double c_total = c_f + c_l;
  double lambda = (1.0 / c_f + 1.0 / c_l) / resistance_;

  double charge = c_f * start_.v_control + c_l * start_.v_cap;
  double across_start = start_.v_control - start_.v_cap;
  double across_final = current_ / (c_f * lambda);
  double across = across_final + (across_start - across_final) * std::exp(-lambda * dt);

  double charge_now = charge + current_ * dt;
  FilterState state;
  state.v_control = (charge_now + c_l * across) / c_total;
  state.v_cap = (charge_now - c_f * across) / c_total;

  double a = (charge + c_l * across_final) / c_total;
  double b = current_ / c_total;
  double c = c_l * (across_start - across_final) / c_total;
  state.v_tail = tail_at(dt, a, b, c, lambda);
  return state;
}

// Pass vctrl = a + b t + c exp(-lambda t) through the tail pole
double FilterSegment::tail_at(double dt, double a, double b, double c, double lambda) const {
  if (values_.tail_pole_hz <= 0.0)
    return a + b * dt + c * std::exp(-lambda * dt);

  double omega = 2.0 * M_PI * values_.tail_pole_hz;
  double decay = std::exp(-omega * dt);
  double gap = omega - lambda;
  double mixed = gap == 0.0 ? dt * std::exp(-lambda * dt)
                            : std::exp(-lambda * dt) * -std::expm1(-gap * dt) / gap;
  return a + b * dt - (b / omega) * (1.0 - decay) + (start_.v_tail - a) * decay + c * omega * mixed;
}

}  // namespace gladyn
