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

double Ring::frequency(int band, double v_tail) const {
  return std::max(0.0, params_.band_frequency(band, v_tail));
}

double Ring::integrate(const FilterSegment& segment, int band, double start, double length) const {
  double sum = 0.0;
  for (std::size_t i = 0; i < kNodes.size(); ++i) {
    double t = start + 0.5 * length * (1.0 + kNodes[i]);
    sum += kWeights[i] * frequency(band, segment.at(t).v_tail);
  }
  return 0.5 * length * sum;
}

double Ring::phase_advance(const FilterSegment& segment, int band, double dt) const {
  double phase = 0.0;
  for (double t = 0.0; t < dt; t += kPiece)
    phase += integrate(segment, band, t, std::min(kPiece, dt - t));
  return phase;
}

// Time at which the phase has advanced by the given cycles, or infinity past the limit
double Ring::time_to_advance(const FilterSegment& segment, int band, double phase, double limit) const {
  if (phase <= 0.0)
    return 0.0;
  double done = 0.0;
  for (double t = 0.0; t < limit; t += kPiece) {
    double length = std::min(kPiece, limit - t);
    double gained = integrate(segment, band, t, length);
    if (done + gained >= phase)
      return t + solve_within(segment, band, t, length, phase - done);
    done += gained;
  }
  return std::numeric_limits<double>::infinity();
}

// Newton's method inside one piece, kept inside a bisection bracket
double Ring::solve_within(const FilterSegment& segment, int band, double start, double length, double phase) const {
  double low = 0.0;
  double high = length;
  double rate = frequency(band, segment.at(start).v_tail);
  double x = rate > 0.0 ? std::clamp(phase / rate, low, high) : 0.5 * length;
  for (int iteration = 0; iteration < 60; ++iteration) {
    double error = integrate(segment, band, start, x) - phase;
    if (error > 0.0)
      high = x;
    else
      low = x;
    double slope = frequency(band, segment.at(start + x).v_tail);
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
