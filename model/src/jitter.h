// Phase noise and jitter estimate
#pragma once

#include <string>
#include <vector>

#include "loop_analysis.h"
#include "params.h"

namespace gladyn {

constexpr double kJitterLow = 10e3;
constexpr double kJitterHigh = 100e6;
constexpr double kJitterOutput = 4.8e9;

// Sources in the order they are printed; the bias path is kept apart by node
enum class NoiseSource { kRing, kBiasIvco, kBiasVt, kFilter, kPump, kDtc };
constexpr int kNoiseSources = 6;

struct JitterLoop {
  LoopPoint point;
  double lock_volts = 0.0;
  double on_share = 0.0;
};

struct JitterResult {
  JitterLoop loop;
  double source_ps[kNoiseSources] = {};
  double bias_ps = 0.0;
  double residual_ps = 0.0;
  double total_ps = 0.0;
};

std::string source_name(NoiseSource source);
JitterLoop jitter_loop(const Params& params, const std::array<int, kBands>& ip_codes);
double phase_noise(const Params& params, const JitterLoop& loop, NoiseSource source, double hertz);
double phase_noise_total(const Params& params, const JitterLoop& loop, double hertz);
double source_jitter(const Params& params, const JitterLoop& loop, NoiseSource source, double low = kJitterLow,
                     double high = kJitterHigh);
double band_rms(const std::vector<double>& phase, double sample_rate, double low, double high);
JitterResult jitter_estimate(const Params& params, const std::array<int, kBands>& ip_codes, double residual_ps);
double ssb_dbc(double phase_psd);

}  // namespace gladyn
