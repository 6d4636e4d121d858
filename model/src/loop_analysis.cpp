// Linearised loop
#include "loop_analysis.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gladyn {

namespace {

constexpr double kScanLow = 1e3;
constexpr double kScanHigh = 1e11;
constexpr int kScanPerDecade = 50;

double mean_pump(const PumpCurrents& row, bool wide) {
  return wide ? 0.5 * (row.wide_up + row.wide_dn) : 0.5 * (row.narrow_up + row.narrow_dn);
}

// Find where |G| first falls through 1, then bisect in log frequency
double crossover(const Params& params, const LoopPoint& point) {
  auto magnitude = [&](double hertz) { return std::abs(open_loop_gain(params, point, hertz)); };
  double step = std::pow(10.0, 1.0 / kScanPerDecade);
  if (!(magnitude(kScanLow) > 1.0))
    throw std::runtime_error("loop gain below 1 at " + std::to_string(kScanLow) + " Hz");
  for (double low = kScanLow; low < kScanHigh; low *= step) {
    double high = low * step;
    if (magnitude(high) > 1.0)
      continue;
    for (int i = 0; i < 100; ++i) {
      double middle = std::sqrt(low * high);
      (magnitude(middle) > 1.0 ? low : high) = middle;
    }
    return std::sqrt(low * high);
  }
  throw std::runtime_error("no crossover below " + std::to_string(kScanHigh) + " Hz");
}

}  // namespace

std::string mode_name(bool wide) {
  return wide ? "wide" : "narrow";
}

// Take every band whose window reaches into the output range
std::vector<LoopPoint> loop_points(const Params& params, const std::array<int, kBands>& ip_codes) {
  std::vector<LoopPoint> points;
  for (int band = 0; band < kBands; ++band) {
    double bottom = params.band_frequency(band, kWindowLow);
    double top = params.band_frequency(band, kWindowHigh);
    if (top < kBandLow || bottom > kBandHigh)
      continue;
    double centre = std::clamp(0.5 * (bottom + top), kBandLow, kBandHigh);
    double lock_volts = params.bands[band].inverse(centre);
    int ip = ip_codes[band];
    if (ip < 0 || ip >= kPumpCodes)
      throw std::runtime_error("band " + std::to_string(band) + ": IP code " + std::to_string(ip));
    for (bool wide : {false, true}) {
      LoopPoint point;
      point.band = band;
      point.wide = wide;
      point.ip = ip;
      point.frequency = centre;
      point.ratio = centre / params.f_ref;
      point.kvco = params.bands[band].slope(lock_volts);
      point.pump = mean_pump(params.pump[ip], wide);
      point.resistance = wide ? params.r_wide : params.r_zero;
      if (!(point.kvco > 0.0) || !(point.pump > 0.0))
        throw std::runtime_error("band " + std::to_string(band) + ": Kvco or pump current not positive");
      points.push_back(point);
    }
  }
  if (points.empty())
    throw std::runtime_error("no band reaches 2.4 to 4.8 GHz");
  return points;
}

std::complex<double> filter_impedance(const Params& params, double resistance, double hertz) {
  std::complex<double> s(0.0, 2.0 * M_PI * hertz);
  std::complex<double> series = resistance + 1.0 / (s * params.c_loop);
  return 1.0 / (s * params.c_shunt + 1.0 / series);
}

// G(s) = I_P / 2 pi * Z(s) * 2 pi Kvco / (N s) * tail pole * exp(-s T_ref / 2)
std::complex<double> open_loop_gain(const Params& params, const LoopPoint& point, double hertz) {
  std::complex<double> s(0.0, 2.0 * M_PI * hertz);
  std::complex<double> tail = 1.0;
  if (params.tail_pole_hz > 0.0)
    tail = 1.0 / (1.0 + s / (2.0 * M_PI * params.tail_pole_hz));
  std::complex<double> sampling = std::exp(-s * params.t_ref() / 2.0);
  return point.pump / (2.0 * M_PI) * filter_impedance(params, point.resistance, hertz) * 2.0 * M_PI * point.kvco /
         (point.ratio * s) * tail * sampling;
}

// Sum the phase term by term so that it never wraps
double open_loop_phase_deg(const Params& params, const LoopPoint& point, double hertz) {
  double omega = 2.0 * M_PI * hertz;
  double r = point.resistance;
  double series_c = params.c_loop * params.c_shunt / (params.c_loop + params.c_shunt);
  double phase = -M_PI + std::atan(omega * r * params.c_loop) - std::atan(omega * r * series_c);
  if (params.tail_pole_hz > 0.0)
    phase -= std::atan(hertz / params.tail_pole_hz);
  phase -= omega * params.t_ref() / 2.0;
  return phase * 180.0 / M_PI;
}

LoopMargins loop_margins(const Params& params, const LoopPoint& point) {
  LoopMargins margins;
  double r = point.resistance;
  double series_c = params.c_loop * params.c_shunt / (params.c_loop + params.c_shunt);
  margins.crossover_hz = crossover(params, point);
  margins.phase_margin_deg = 180.0 + open_loop_phase_deg(params, point, margins.crossover_hz);
  margins.zero_hz = 1.0 / (2.0 * M_PI * r * params.c_loop);
  margins.pole_hz = 1.0 / (2.0 * M_PI * r * series_c);
  margins.zero_ratio = margins.crossover_hz / margins.zero_hz;
  margins.pole_ratio = margins.pole_hz / margins.crossover_hz;
  return margins;
}

std::vector<LoopRow> loop_rows(const Params& params, const std::array<int, kBands>& ip_codes) {
  std::vector<LoopRow> rows;
  for (const LoopPoint& point : loop_points(params, ip_codes))
    rows.push_back({point, loop_margins(params, point)});
  return rows;
}

// Worst-case picks

Labelled least(const std::vector<Labelled>& values) {
  if (values.empty())
    throw std::runtime_error("no value to pick from");
  return *std::min_element(values.begin(), values.end(),
                           [](const Labelled& a, const Labelled& b) { return a.value < b.value; });
}

Labelled largest(const std::vector<Labelled>& values) {
  if (values.empty())
    throw std::runtime_error("no value to pick from");
  return *std::max_element(values.begin(), values.end(),
                           [](const Labelled& a, const Labelled& b) { return a.value < b.value; });
}

// The value with the least room to a limit, negative room meaning outside
Labelled nearest_limit(const std::vector<Labelled>& values, double low, double high) {
  if (values.empty())
    throw std::runtime_error("no value to pick from");
  auto room = [&](const Labelled& item) { return std::min(item.value - low, high - item.value); };
  return *std::min_element(values.begin(), values.end(),
                           [&](const Labelled& a, const Labelled& b) { return room(a) < room(b); });
}

std::vector<Figure> loop_figures(const std::vector<LoopRow>& rows) {
  std::vector<Labelled> margin, narrow, wide, zero, pole;
  for (const LoopRow& row : rows) {
    std::string where = "band " + std::to_string(row.point.band) + " " + mode_name(row.point.wide);
    margin.push_back({row.margins.phase_margin_deg, where});
    (row.point.wide ? wide : narrow).push_back({row.margins.crossover_hz / 1e6, where});
    zero.push_back({row.margins.zero_ratio, where});
    pole.push_back({row.margins.pole_ratio, where});
  }

  std::vector<Figure> figures;
  auto add = [&](const std::string& name, const Labelled& pick) {
    if (!std::isfinite(pick.value))
      throw std::runtime_error(name + " is not finite");
    figures.push_back({name, pick.value, pick.where});
  };
  add("pm_deg", least(margin));
  add("fc_narrow_mhz", nearest_limit(narrow, 2.4, 3.6));
  add("fc_wide_mhz", nearest_limit(wide, 7.2, 10.8));
  add("zero_ratio", nearest_limit(zero, 3.2, 4.8));
  add("pole_ratio", nearest_limit(pole, 3.2, 4.8));
  return figures;
}

}  // namespace gladyn
