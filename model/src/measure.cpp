// Closed-loop measures
#include "measure.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace gladyn {

namespace {

constexpr std::size_t kShortestSpectrum = 64;
constexpr std::size_t kSpectrumGuard = 6;

// Flat-top window, whose tones read within 0.01 dB between the bins
constexpr double kFlatTop[] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};

void require_samples(const std::vector<double>& values, std::size_t least, const std::string& what) {
  if (values.size() < least)
    throw MeasureError(what + ": " + std::to_string(values.size()) + " samples, at least " + std::to_string(least) +
                       " needed");
  for (std::size_t i = 0; i < values.size(); ++i)
    if (!std::isfinite(values[i]))
      throw MeasureError(what + ": sample " + std::to_string(i) + " is not a finite number");
}

}  // namespace

std::vector<double> sliding_means(const std::vector<double>& samples, std::size_t window) {
  if (window == 0)
    throw MeasureError("sliding mean: the window is empty");
  require_samples(samples, window, "sliding mean");
  std::vector<double> means;
  double sum = 0.0;
  for (std::size_t i = 0; i < samples.size(); ++i) {
    sum += samples[i];
    if (i >= window)
      sum -= samples[i - window];
    if (i + 1 >= window)
      means.push_back(sum / static_cast<double>(window));
  }
  return means;
}

// Time from the first sample to the end of the first window after which every window mean stays inside
double settling_time(const std::vector<double>& samples, double period, std::size_t window, double target,
                     double tolerance) {
  if (!(period > 0.0) || !(tolerance > 0.0) || !std::isfinite(target))
    throw MeasureError("settling time: period and tolerance must be positive and the target finite");
  std::vector<double> means = sliding_means(samples, window);
  std::size_t first_inside = 0;
  for (std::size_t j = 0; j < means.size(); ++j)
    if (!(std::abs(means[j] - target) <= tolerance))
      first_inside = j + 1;
  if (first_inside == means.size())
    throw MeasureError("settling time: the last window mean lies outside the tolerance");
  return static_cast<double>(first_inside + window) * period;
}

double largest_window_error(const std::vector<double>& samples, std::size_t window, double target) {
  double largest = 0.0;
  for (double mean : sliding_means(samples, window))
    largest = std::max(largest, std::abs(mean - target));
  return largest;
}

// Phase in radians at each sampling instant, less the ideal ratio's, starting at 0
std::vector<double> phase_deviation(const std::vector<double>& frequencies, double f_ref, double ratio) {
  if (!(f_ref > 0.0) || !std::isfinite(ratio))
    throw MeasureError("phase deviation: f_ref must be positive and the ratio finite");
  require_samples(frequencies, 1, "phase deviation");
  std::vector<double> phase{0.0};
  double cycles = 0.0;
  for (double frequency : frequencies) {
    cycles += frequency / f_ref - ratio;
    phase.push_back(2.0 * M_PI * cycles);
  }
  return phase;
}

// Largest sinusoidal component of a phase sequence, as 20 log10(A / 2) dBc
Spur largest_spur(const std::vector<double>& phase) {
  require_samples(phase, kShortestSpectrum, "spur");
  std::size_t n = phase.size();
  double count = static_cast<double>(n);

  // Remove the straight line through the samples
  double middle = 0.5 * (count - 1.0);
  double mean = 0.0;
  for (double value : phase)
    mean += value / count;
  double numerator = 0.0;
  double denominator = 0.0;
  for (std::size_t k = 0; k < n; ++k) {
    numerator += (static_cast<double>(k) - middle) * (phase[k] - mean);
    denominator += (static_cast<double>(k) - middle) * (static_cast<double>(k) - middle);
  }
  double slope = numerator / denominator;

  // Apply the window
  std::vector<double> weighted(n);
  double gain = 0.0;
  for (std::size_t k = 0; k < n; ++k) {
    double x = 2.0 * M_PI * static_cast<double>(k) / (count - 1.0);
    double w = 0.0;
    for (int term = 0; term < 5; ++term)
      w += (term % 2 == 0 ? 1.0 : -1.0) * kFlatTop[term] * std::cos(term * x);
    gain += w;
    weighted[k] = w * (phase[k] - mean - slope * (static_cast<double>(k) - middle));
  }

  // Scan the bins clear of the window's main lobe at zero
  std::vector<std::complex<double>> twiddle(n);
  for (std::size_t k = 0; k < n; ++k)
    twiddle[k] = std::polar(1.0, -2.0 * M_PI * static_cast<double>(k) / count);
  Spur best;
  double best_amplitude = 0.0;
  for (std::size_t bin = kSpectrumGuard; bin < n / 2; ++bin) {
    std::complex<double> sum = 0.0;
    std::size_t index = 0;
    for (std::size_t k = 0; k < n; ++k) {
      sum += weighted[k] * twiddle[index];
      index += bin;
      if (index >= n)
        index -= n;
    }
    double amplitude = 2.0 * std::abs(sum) / gain;
    if (amplitude > best_amplitude) {
      best_amplitude = amplitude;
      best.cycles_per_sample = static_cast<double>(bin) / count;
    }
  }
  if (!(best_amplitude > 0.0))
    throw MeasureError("spur: the phase sequence holds no component above zero");
  best.dbc = 20.0 * std::log10(best_amplitude / 2.0);
  return best;
}

Residual residual_about_mean(const std::vector<double>& values) {
  require_samples(values, 1, "residual");
  Residual result;
  for (double value : values)
    result.mean += value / static_cast<double>(values.size());
  for (double value : values)
    result.largest = std::max(result.largest, std::abs(value - result.mean));
  return result;
}

}  // namespace gladyn
