// Linearised loop
#pragma once

#include <array>
#include <complex>
#include <string>
#include <vector>

#include "params.h"

namespace gladyn {

constexpr double kWindowLow = 0.20;
constexpr double kWindowHigh = 0.45;
constexpr double kBandLow = 2.4e9;
constexpr double kBandHigh = 4.8e9;

struct LoopPoint {
  int band = 0;
  bool wide = false;
  int ip = 0;
  double frequency = 0.0;
  double ratio = 0.0;
  double kvco = 0.0;
  double pump = 0.0;
  double resistance = 0.0;
};

struct LoopMargins {
  double crossover_hz = 0.0;
  double phase_margin_deg = 0.0;
  double zero_hz = 0.0;
  double pole_hz = 0.0;
  double zero_ratio = 0.0;
  double pole_ratio = 0.0;
};

struct LoopRow {
  LoopPoint point;
  LoopMargins margins;
};

struct Labelled {
  double value = 0.0;
  std::string where;
};

struct Figure {
  std::string name;
  double value = 0.0;
  std::string where;
};

std::vector<LoopPoint> loop_points(const Params& params, const std::array<int, kBands>& ip_codes);
std::complex<double> filter_impedance(const Params& params, double resistance, double hertz);
std::complex<double> open_loop_gain(const Params& params, const LoopPoint& point, double hertz);
double open_loop_phase_deg(const Params& params, const LoopPoint& point, double hertz);
LoopMargins loop_margins(const Params& params, const LoopPoint& point);
std::vector<LoopRow> loop_rows(const Params& params, const std::array<int, kBands>& ip_codes);

Labelled least(const std::vector<Labelled>& values);
Labelled largest(const std::vector<Labelled>& values);
Labelled nearest_limit(const std::vector<Labelled>& values, double low, double high);
std::vector<Figure> loop_figures(const std::vector<LoopRow>& rows);

std::string mode_name(bool wide);

}  // namespace gladyn
