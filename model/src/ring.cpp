// Ring oscillator phase
#include "ring.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>

namespace gladyn {

namespace {

// The tail voltage moves with time constants of nanoseconds, so five
// Gauss-Legendre points on 50 ps pieces hold the phase to far below a femtosecond.
constexpr double kPiece = 50e-12;
constexpr double kTimeTolerance = 1e-18;
constexpr std::array<double, 5> kNodes = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831,
                                          0.9061798459386640};
constexpr std::array<double, 5> kWeights = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                                            0.4786286704993665, 0.2369268850561891};

}  // namespace

// Remember when the bypass opens
void BiasLag::set_fast(bool fast, double time) {
  if (fast_ && !fast)
    fall_time_ = time;
  fast_ = fast;
}

double BiasLag::scale(double time) const {
  if (!on_)
    return 1.0;
  if (fast_)
    return 1.0 + relax_.share;
  return 1.0 + relax_.share * std::exp(-(time - fall_time_) / relax_.tau_s);
}

// Beyond its table the ring's frequency is extrapolated, or held at the table's ends when its reach is limited
double Ring::frequency(int band, double v_tail) const {
  const LinearTable& table = params_.bands.at(static_cast<std::size_t>(band));
  double volts = v_tail;
  if (table_reach_ && !table.empty())
    volts = std::clamp(v_tail, table.x().front(), table.x().back());
  return std::max(0.0, params_.band_frequency(band, volts));
}

// Frequency at time t into a segment that starts at origin
double Ring::rate(const FilterSegment& segment, int band, double origin, double t) const {
  return frequency(band, segment.at(t).v_tail) * bias_.scale(origin + t);
}

double Ring::integrate(const FilterSegment& segment, int band, double origin, double start, double length) const {
  double sum = 0.0;
  for (std::size_t i = 0; i < kNodes.size(); ++i) {
    double t = start + 0.5 * length * (1.0 + kNodes[i]);
    sum += kWeights[i] * rate(segment, band, origin, t);
  }
  return 0.5 * length * sum;
}

double Ring::phase_advance(const FilterSegment& segment, int band, double origin, double dt) const {
  double phase = 0.0;
  for (double t = 0.0; t < dt; t += kPiece)
    phase += integrate(segment, band, origin, t, std::min(kPiece, dt - t));
  return phase;
}

// Time at which the phase has advanced by the given cycles, or infinity past the limit
double Ring::time_to_advance(const FilterSegment& segment, int band, double origin, double phase,
                             double limit) const {
  if (phase <= 0.0)
    return 0.0;
  double done = 0.0;
  for (double t = 0.0; t < limit; t += kPiece) {
    double length = std::min(kPiece, limit - t);
    double gained = integrate(segment, band, origin, t, length);
    if (done + gained >= phase)
      return t + solve_within(segment, band, origin, t, length, phase - done);
    done += gained;
  }
  return std::numeric_limits<double>::infinity();
}

// Newton's method inside one piece, kept inside a bisection bracket
double Ring::solve_within(const FilterSegment& segment, int band, double origin, double start, double length,
                          double phase) const {
  double low = 0.0;
  double high = length;
  double speed = rate(segment, band, origin, start);
  double x = speed > 0.0 ? std::clamp(phase / speed, low, high) : 0.5 * length;
  for (int iteration = 0; iteration < 60; ++iteration) {
    double error = integrate(segment, band, origin, start, x) - phase;
    if (error > 0.0)
      high = x;
    else
      low = x;
    double slope = rate(segment, band, origin, start + x);
    double next = slope > 0.0 ? x - error / slope : 0.5 * (low + high);
    if (next <= low || next >= high)
      next = 0.5 * (low + high);
    if (std::abs(next - x) < kTimeTolerance)
      return next;
    x = next;
  }
  return x;
}

}  // namespace gladyn
