// Phase noise and jitter estimate
#include "jitter.h"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace gladyn {

namespace {

constexpr int kPointsPerDecade = 200;

double table_psd(const LinearTable& table, double hertz) {
  return std::pow(10.0, table.value(std::log10(hertz)));
}

}  // namespace

std::string source_name(NoiseSource source) {
  switch (source) {
    case NoiseSource::kRing: return "ring";
    case NoiseSource::kBiasIvco: return "bias_ivco";
    case NoiseSource::kBiasVt: return "bias_vt";
    case NoiseSource::kFilter: return "filter";
    case NoiseSource::kPump: return "cp";
    case NoiseSource::kDtc: return "dtc";
  }
  throw std::logic_error("unknown noise source");
}

// Narrow loop of the noise runs' band, locked at 4.8 GHz, at its pump code after reset
JitterLoop jitter_loop(const Params& params, const std::array<int, kBands>& ip_codes) {
  const NoiseParams& noise = params.noise;
  if (!noise.present())
    throw std::runtime_error("the parameter file holds no noise runs");
  if (!params.has_band(noise.band))
    throw std::runtime_error("noise band " + std::to_string(noise.band) + " has no tuning table");
  JitterLoop loop;
  LoopPoint& point = loop.point;
  point.band = noise.band;
  point.wide = false;
  point.ip = ip_codes[static_cast<std::size_t>(noise.band)];
  if (point.ip < 0 || point.ip >= kPumpCodes)
    throw std::runtime_error("pump code " + std::to_string(point.ip) + " outside the table");
  point.frequency = kJitterOutput;
  point.ratio = kJitterOutput / params.f_ref;
  loop.lock_volts = params.bands[static_cast<std::size_t>(noise.band)].inverse(kJitterOutput);
  if (loop.lock_volts < kWindowLow || loop.lock_volts > kWindowHigh)
    throw std::runtime_error("band " + std::to_string(noise.band) + " reaches 4.8 GHz outside the window");
  point.kvco = params.bands[static_cast<std::size_t>(noise.band)].slope(loop.lock_volts);
  const PumpCurrents& pump = params.pump[static_cast<std::size_t>(point.ip)];
  point.pump = 0.5 * (pump.narrow_up + pump.narrow_dn);
  point.resistance = params.r_zero;
  if (!(point.kvco > 0.0) || !(point.pump > 0.0))
    throw std::runtime_error("Kvco or pump current not positive at the lock point");
  // Up and down are both on for the reset pulse in a locked cycle
  loop.on_share = params.pfd_reset_s * params.f_ref;
  return loop;
}

// One-sided output phase noise (rad^2/Hz) of one source through its own transfer
double phase_noise(const Params& params, const JitterLoop& loop, NoiseSource source, double hertz) {
  const NoiseParams& noise = params.noise;
  const LoopPoint& point = loop.point;
  std::complex<double> gain = open_loop_gain(params, point, hertz);
  double low_pass = std::norm(gain / (1.0 + gain));
  double high_pass = std::norm(1.0 / (1.0 + gain));
  double tail = 1.0;
  if (params.tail_pole_hz > 0.0)
    tail = 1.0 / (1.0 + std::pow(hertz / params.tail_pole_hz, 2));
  switch (source) {
    // Frequency noise S_f gives phase noise S_f / f^2
    case NoiseSource::kRing:
      return table_psd(noise.ring, hertz) / (hertz * hertz) * high_pass;
    case NoiseSource::kBiasIvco:
      return table_psd(noise.bias_ivco, hertz) / (hertz * hertz) * high_pass;
    case NoiseSource::kBiasVt:
      return table_psd(noise.bias_vt, hertz) / (hertz * hertz) * high_pass;
    case NoiseSource::kFilter:
      return point.kvco * point.kvco * tail * table_psd(noise.filter, hertz) / (hertz * hertz) * high_pass;
    // Reference-side sources, referred to the PFD and multiplied by N
    case NoiseSource::kPump: {
      double input = table_psd(noise.pump, hertz) * loop.on_share * std::pow(2.0 * M_PI / point.pump, 2);
      return input * point.ratio * point.ratio * low_pass;
    }
    case NoiseSource::kDtc:
      return table_psd(noise.dtc, hertz) * std::pow(2.0 * M_PI * point.frequency, 2) * low_pass;
  }
  throw std::logic_error("unknown noise source");
}

double phase_noise_total(const Params& params, const JitterLoop& loop, double hertz) {
  double total = 0.0;
  for (int k = 0; k < kNoiseSources; ++k)
    total += phase_noise(params, loop, static_cast<NoiseSource>(k), hertz);
  return total;
}

// Integrate in log frequency by the trapezoid rule, then turn phase into time at the output
double source_jitter(const Params& params, const JitterLoop& loop, NoiseSource source, double low, double high) {
  if (!(low > 0.0) || !(high > low))
    throw std::runtime_error("jitter band must ascend from above zero");
  int steps = static_cast<int>(std::ceil(std::log10(high / low) * kPointsPerDecade));
  double ratio = std::pow(high / low, 1.0 / steps);
  double variance = 0.0;
  double hertz = low;
  double last = phase_noise(params, loop, source, hertz) * hertz;
  for (int i = 0; i < steps; ++i) {
    hertz *= ratio;
    double next = phase_noise(params, loop, source, hertz) * hertz;
    variance += 0.5 * (last + next) * std::log(ratio);
    last = next;
  }
  if (!std::isfinite(variance) || variance < 0.0)
    throw std::runtime_error(source_name(source) + ": phase noise does not integrate");
  return std::sqrt(variance) / (2.0 * M_PI * loop.point.frequency);
}

// Rms of a phase sequence over a band, its straight line removed, from its discrete Fourier transform
double band_rms(const std::vector<double>& phase, double sample_rate, double low, double high) {
  std::size_t n = phase.size();
  if (n < 16 || !(sample_rate > 0.0))
    throw std::runtime_error("band rms needs 16 or more samples and a positive rate");
  double count = static_cast<double>(n);
  double middle = 0.5 * (count - 1.0);
  double mean = 0.0, slope_num = 0.0, slope_den = 0.0;
  for (std::size_t i = 0; i < n; ++i)
    mean += phase[i] / count;
  for (std::size_t i = 0; i < n; ++i) {
    slope_num += (i - middle) * (phase[i] - mean);
    slope_den += (i - middle) * (i - middle);
  }
  double slope = slope_num / slope_den;
  double power = 0.0;
  for (std::size_t k = 1; 2 * k < n; ++k) {
    double hertz = sample_rate * static_cast<double>(k) / count;
    if (hertz < low || hertz > high)
      continue;
    std::complex<double> sum = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
      double value = phase[i] - mean - slope * (i - middle);
      sum += value * std::polar(1.0, -2.0 * M_PI * static_cast<double>(k * i % n) / count);
    }
    power += 2.0 * std::norm(sum) / (count * count);
  }
  return std::sqrt(power);
}

JitterResult jitter_estimate(const Params& params, const std::array<int, kBands>& ip_codes, double residual_ps) {
  JitterResult result;
  result.loop = jitter_loop(params, ip_codes);
  double sum = residual_ps * residual_ps;
  for (int k = 0; k < kNoiseSources; ++k) {
    result.source_ps[k] = source_jitter(params, result.loop, static_cast<NoiseSource>(k)) * 1e12;
    sum += result.source_ps[k] * result.source_ps[k];
  }
  double ivco_ps = result.source_ps[static_cast<int>(NoiseSource::kBiasIvco)];
  double vt_ps = result.source_ps[static_cast<int>(NoiseSource::kBiasVt)];
  result.bias_ps = std::sqrt(ivco_ps * ivco_ps + vt_ps * vt_ps);
  result.residual_ps = residual_ps;
  result.total_ps = std::sqrt(sum);
  return result;
}

// Single-sideband phase noise of a one-sided phase PSD
double ssb_dbc(double phase_psd) {
  return 10.0 * std::log10(0.5 * phase_psd);
}

}  // namespace gladyn
