// Model commands
#include "commands.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "closed_loop.h"
#include "jitter.h"
#include "logic_bench.h"
#include "loop_analysis.h"
#include "loop_runner.h"
#include "registers.h"
#include "verilated_control.h"

namespace gladyn {

namespace {

constexpr long kResetCycles = 4;
constexpr long kPresetTimeoutCycles = 100000;
constexpr int kStepBiasWait = 16;

const std::string& params_path(const Arguments& arguments) {
  if (arguments.size() < 2)
    throw CommandError(arguments.at(0) + ": parameter file missing");
  return arguments[1];
}

void release_reset(LoopRunner& runner) {
  runner.set_reset(true);
  runner.run_cycles(kResetCycles);
  runner.set_reset(false);
  runner.run_cycles(kResetCycles);
}

// Pick the band nearest the channel at the starting voltage
int nearest_band(const Params& params, double target, double volts) {
  int best = -1;
  for (int band = 0; band < kBands; ++band)
    if (params.has_band(band) && (best < 0 || std::abs(params.band_frequency(band, volts) - target) <
                                                  std::abs(params.band_frequency(best, volts) - target)))
      best = band;
  return best;
}

void print_rows(const std::vector<LoopRow>& rows) {
  std::printf("%4s %-6s %7s %7s %10s %3s %8s %8s %7s %10s %10s\n", "band", "mode", "f_ghz", "n", "kvco_ghz_v", "ip",
              "i_p_ua", "fc_mhz", "pm_deg", "zero_ratio", "pole_ratio");
  for (const LoopRow& row : rows)
    std::printf("%4d %-6s %7.3f %7.3f %10.3f %3d %8.2f %8.3f %7.2f %10.3f %10.3f\n", row.point.band,
                mode_name(row.point.wide).c_str(), row.point.frequency / 1e9, row.point.ratio, row.point.kvco / 1e9,
                row.point.ip, row.point.pump * 1e6, row.margins.crossover_hz / 1e6, row.margins.phase_margin_deg,
                row.margins.zero_ratio, row.margins.pole_ratio);
}

// Print a progress line at once
void print_progress(const std::string& line) {
  std::printf("%s\n", line.c_str());
  std::fflush(stdout);
}

void print_figure(const Params& params, const Figure& figure) {
  std::printf("%s = %.4g (model, %s, %s)\n", figure.name.c_str(), figure.value, params.corner.c_str(),
              figure.where.c_str());
}

}  // namespace

OptionList::OptionList(const Arguments& arguments, std::size_t first, const std::vector<std::string>& known) {
  for (std::size_t i = first; i < arguments.size(); i += 2) {
    const std::string& name = arguments[i];
    bool listed = false;
    for (const std::string& option : known)
      listed = listed || name == "--" + option;
    if (!listed)
      throw CommandError("unknown option " + name);
    if (i + 1 >= arguments.size())
      throw CommandError(name + " needs a value");
    values_[name.substr(2)] = arguments[i + 1];
  }
}

double OptionList::number(const std::string& name, double fallback) const {
  auto found = values_.find(name);
  if (found == values_.end())
    return fallback;
  char* end = nullptr;
  double value = std::strtod(found->second.c_str(), &end);
  if (found->second.empty() || *end != '\0' || !std::isfinite(value))
    throw CommandError("--" + name + ": '" + found->second + "' is not a number");
  return value;
}

long OptionList::integer(const std::string& name, long fallback) const {
  double value = number(name, static_cast<double>(fallback));
  if (value != std::floor(value))
    throw CommandError("--" + name + ": not an integer");
  return static_cast<long>(value);
}

// Read IP_TABLE after a reset, eight registers of four 4-bit entries
std::array<int, kBands> read_ip_table(const Params& params, Logic& logic) {
  RunnerOptions options;
  options.prescaler_events = false;
  double middle = params.preset_v[1];
  LoopRunner runner(params, logic, {middle, middle, middle}, options);
  release_reset(runner);

  std::array<int, kBands> codes{};
  for (int address = 0; address < kBands / 4; ++address) {
    int word = runner.read_register(registers::kIpTable + address);
    for (int j = 0; j < 4; ++j)
      codes[4 * address + j] = (word >> (4 * j)) & 0xF;
  }
  return codes;
}

constexpr const char* kEstimate = "estimate from simulated sensitivities and device noise";
constexpr double kCurvePerDecade = 5.0;
constexpr double kOffsets[] = {100e3, 1e6, 10e6};

// Jitter at 4.8 GHz by source, the phase noise at three offsets, and the curve of each source
void print_jitter(const Params& params, const std::array<int, kBands>& ip_codes) {
  if (!params.noise.present())
    throw std::runtime_error("the parameter file holds no noise runs");
  double residual = residual_phase_rms(params, print_progress, kJitterLow, kJitterHigh);
  double residual_ps = residual / (2.0 * M_PI * kJitterOutput) * 1e12;
  JitterResult result = jitter_estimate(params, ip_codes, residual_ps);
  const LoopPoint& point = result.loop.point;
  char where[320];
  std::snprintf(where, sizeof where,
                "%s, 4.8 GHz from 10 kHz to 100 MHz, band %d narrow at %.4f V, Kvco %.3f GHz/V, pump code %d, "
                "I_P %.2f uA, on-time share %.4f",
                kEstimate, point.band, result.loop.lock_volts, point.kvco / 1e9, point.ip, point.pump * 1e6,
                result.loop.on_share);
  print_figure(params, {"jitter_ps", result.total_ps, where});
  for (int k = 0; k < kNoiseSources; ++k) {
    NoiseSource source = static_cast<NoiseSource>(k);
    if (source == NoiseSource::kBiasIvco)
      print_figure(params, {"jitter_bias_ps", result.bias_ps,
                            std::string(kEstimate) + ", through the loop's high-pass, jitter_bias_ivco_ps and "
                                                     "jitter_bias_vt_ps by root sum of squares"});
    std::string transfer = k <= static_cast<int>(NoiseSource::kFilter) ? "the loop's high-pass"
                                                                          : "the loop's low-pass times N";
    print_figure(params, {"jitter_" + source_name(source) + "_ps", result.source_ps[k],
                          std::string(kEstimate) + ", through " + transfer});
  }
  print_figure(params, {"jitter_residual_ps", result.residual_ps,
                        "ring phase at the reference instants at N 19.2 after LMS, the fractional error's "
                        "residue, deterministic, model"});
  for (double offset : kOffsets) {
    char name[40];
    std::snprintf(name, sizeof name, "pn_%s_dbc", offset < 1e6 ? "100k" : offset < 10e6 ? "1m" : "10m");
    print_figure(params, {name, ssb_dbc(phase_noise_total(params, result.loop, offset)),
                          std::string(kEstimate) + ", single sideband at 4.8 GHz"});
  }
  print_figure(params, {"isf_rms", params.noise.isf_rms, "rad/C at the ring's outp, from charge kicks"});
  print_figure(params, {"isf_mean", params.noise.isf_mean, "rad/C at the ring's outp, from charge kicks"});

  std::printf("phase noise curve (dBc/Hz at 4.8 GHz, %s): offset total", kEstimate);
  for (int k = 0; k < kNoiseSources; ++k)
    std::printf(" %s", source_name(static_cast<NoiseSource>(k)).c_str());
  std::printf("\n");
  int points = static_cast<int>(std::lround(std::log10(kJitterHigh / kJitterLow) * kCurvePerDecade));
  for (int i = 0; i <= points; ++i) {
    double offset = kJitterLow * std::pow(10.0, i / kCurvePerDecade);
    std::printf("pn_curve %.6g %.3f", offset, ssb_dbc(phase_noise_total(params, result.loop, offset)));
    for (int k = 0; k < kNoiseSources; ++k)
      std::printf(" %.3f", ssb_dbc(phase_noise(params, result.loop, static_cast<NoiseSource>(k), offset)));
    std::printf(" (model estimate)\n");
  }
  std::fflush(stdout);
}

int rows_command(const Arguments& arguments) {
  Params params = read_params(params_path(arguments));
  require_every_band(params);
  if (arguments.size() > 2)
    throw CommandError("rows takes no options");
  VerilatedControl logic;
  std::array<int, kBands> ip_codes = read_ip_table(params, logic);
  std::vector<LoopRow> rows = loop_rows(params, ip_codes);

  std::printf("loop rows from the model, corner %s, %s parameters\n", params.corner.c_str(), params.source.c_str());
  print_rows(rows);
  for (const Figure& figure : loop_figures(rows))
    print_figure(params, figure);
  std::fflush(stdout);

  // Run the closed-loop cases, keeping on after a figure that fails
  int failed = 0;
  for (const ClosedLoopFigure& entry : closed_loop_figures(params, print_progress)) {
    try {
      Figure figure = entry.compute();
      if (!std::isfinite(figure.value))
        throw std::runtime_error("not a finite number");
      print_figure(params, figure);
    } catch (const std::exception& error) {
      std::fprintf(stderr, "gladyn_model: rows: %s cannot be computed: %s\n", entry.name.c_str(), error.what());
      std::printf("%s: not computed\n", entry.name.c_str());
      ++failed;
    }
    std::fflush(stdout);
  }
  try {
    print_jitter(params, ip_codes);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "gladyn_model: rows: jitter_ps cannot be computed: %s\n", error.what());
    std::printf("jitter_ps: not computed\n");
    ++failed;
  }
  return failed == 0 ? 0 : 1;
}

// Give the bands that a one-band file leaves out that band's table
// The logic drives its reset band until BAND is written, while the filter is held, and the loop
// closes only on the band asked for.
void fill_absent_bands(Params& params, int band) {
  for (int other = 0; other < kBands; ++other)
    if (!params.has_band(other))
      params.bands[static_cast<std::size_t>(other)] = params.bands[static_cast<std::size_t>(band)];
}

// LMS at N = 19.2 from a G preset 10 % high, in the band given
int lms_command(const Arguments& arguments) {
  Params params = read_params(params_path(arguments));
  OptionList options(arguments, 2, {"band"});
  long band = options.integer("band", -1);
  if (band < 0 || band >= kBands || !params.has_band(static_cast<int>(band)))
    throw CommandError("lms: --band must name a band of the parameter file");
  fill_absent_bands(params, static_cast<int>(band));
  for (const Figure& figure : lms_figures(params, print_progress, static_cast<int>(band))) {
    if (!std::isfinite(figure.value))
      throw CommandError("lms: " + figure.name + " is not a finite number");
    print_figure(params, figure);
  }
  return 0;
}

// Run from a held preset through a reference phase step
int step_command(const Arguments& arguments) {
  Params params = read_params(params_path(arguments));
  OptionList options(arguments, 2,
                     {"band", "vctrl", "gain", "n-int", "fraction", "fld-hold", "first-error", "step", "step-cycle",
                      "cycles"});
  double vctrl = options.number("vctrl", params.preset_v[1]);
  long n_int = options.integer("n-int", 19);
  long fraction = options.integer("fraction", 13107);
  long gain = options.integer("gain", 19232);
  long fld_hold = options.integer("fld-hold", 52);
  double first_error = options.number("first-error", 0.0);
  double step = options.number("step", 100e-12);
  long step_cycle = options.integer("step-cycle", 5);
  long cycles = options.integer("cycles", 100);
  double channel = (n_int + fraction / 65536.0) * params.f_ref;
  long band = options.integer("band", nearest_band(params, channel, vctrl));
  if (band < 0 || band >= kBands || !params.has_band(band) || n_int < 8 || n_int > 31 || fraction < 0 || fraction > 0xFFFF || gain < 0 ||
      gain > 0xFFFF || fld_hold < 0 || fld_hold > 127 || step_cycle < 1 || cycles < 1)
    throw CommandError("step: an option lies outside its range");

  fill_absent_bands(params, static_cast<int>(band));

  VerilatedControl logic;
  LoopRunner runner(params, logic, {vctrl, vctrl, vctrl});
  runner.hold_filter(vctrl);
  release_reset(runner);

  // Configure the preset start
  using namespace registers;
  int control = kCtrlEnable | kCtrlDapdEnable | kCtrlForceBand | kCtrlPreset |
                static_cast<int>(fld_hold << kCtrlFldHoldShift);
  runner.write_register(kCtrl, control);
  runner.write_register(kBand, static_cast<int>(band));
  runner.write_register(kDtcGain, static_cast<int>(gain));
  runner.write_register(kChannelInt, static_cast<int>(n_int));
  runner.write_register(kChannelFrac, static_cast<int>(fraction));
  runner.write_register(kBiasWait, kStepBiasWait);
  runner.write_register(kCtrl, control | kCtrlStart);

  // Wait for the sequencer to release the preset
  long waited = 0;
  while (runner.outputs().preset) {
    if (++waited > kPresetTimeoutCycles)
      throw CommandError("step: the logic kept the filter preset");
    runner.run_cycles(1);
  }

  if (runner.outputs().band != band)
    throw CommandError("step: the logic drives band " + std::to_string(runner.outputs().band) + ", not " +
                       std::to_string(band));

  // Close the loop once the falling edge has loaded the first code
  runner.run_until(runner.next_reference_time() - 0.5 * params.t_ref());
  long first = runner.reference_edges();
  runner.set_reference_offset(step, first + step_cycle);
  runner.hold_filter(std::nullopt);
  runner.place_divider_edge(runner.next_delayed_reference_time() + first_error);
  runner.run_cycles(cycles + 1);

  const std::vector<CycleRecord>& records = runner.records();
  for (long k = 0; k < cycles; ++k) {
    const CycleRecord& cycle = records.at(static_cast<std::size_t>(first + k));
    if (std::isnan(cycle.error))
      throw CommandError("step: reference edge " + std::to_string(k) + " met no divider edge at the PFD");
    std::printf("edge %ld %.6e %d %d\n", k, cycle.error, cycle.fld ? 1 : 0, cycle.wide ? 1 : 0);
  }
  return 0;
}

}  // namespace gladyn

namespace gladyn {

int logic_bench_command(const Arguments& arguments) {
  Params params = read_params(params_path(arguments));
  if (arguments.size() > 2)
    throw CommandError("logic-bench takes no options");
  std::printf("logic bench on the model, corner %s, %s parameters\n", params.corner.c_str(), params.source.c_str());
  std::fflush(stdout);
  return run_logic_bench(params);
}

}  // namespace gladyn
