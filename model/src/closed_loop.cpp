// Closed-loop figures
#include "closed_loop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <optional>
#include <stdexcept>

#include "jitter.h"
#include "measure.h"
#include "registers.h"

namespace gladyn {

namespace {

constexpr double kHopHalf = 50e6;
constexpr double kHopStep = 100e6;
constexpr double kOutputs[] = {2.4e9, 3.6e9, 4.8e9};
constexpr double kLowestOutput = 2.4e9;
constexpr double kHighestOutput = 4.8e9;
constexpr double kMonitorRatios[] = {9.6, 14.4, 19.2};
constexpr long kMonitorWindow = 1024;
constexpr std::size_t kSpurCycles = 4096;
constexpr long kLmsSettleCycles = 8000;
constexpr long kResidualCycles = 1000;
constexpr double kGainPresetError = 0.10;

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0) {
  char text[160];
  std::snprintf(text, sizeof text, pattern, a, b, c);
  return text;
}

struct HopCase {
  int band = 0;
  Channel from;
  Channel to;

  std::string name(double f_ref) const {
    return "band " + std::to_string(band) + (from.fraction == 0 ? " from integer " : " ") +
           (to.ratio() > from.ratio() ? "up" : "down") + " " +
           format("%.4f to %.4f GHz", from.hertz(f_ref) / 1e9, to.hertz(f_ref) / 1e9);
  }
};

// Whether a band holds a frequency within the control window
bool band_holds(const Params& params, int band, double hertz) {
  return hertz >= params.band_frequency(band, params.preset_level(0)) &&
         hertz <= params.band_frequency(band, params.preset_level(2));
}

// Hop 100 MHz from the integer channel nearest an output, towards it where the range allows
// A start on an integer channel leaves the DTC's pattern unused until the hop, so it is a case of its own.
// The integer channel moves one step away from the output at a time until one band holds both channels
// within the control window, and that band is the one whose centre lies nearest their midpoint.
HopCase integer_hop_case(const Params& params, double output) {
  int lowest = static_cast<int>(std::ceil(kLowestOutput / params.f_ref));
  int highest = static_cast<int>(std::floor(kHighestOutput / params.f_ref));
  std::vector<int> wholes;
  for (int n = lowest; n <= highest; ++n)
    wholes.push_back(n);
  std::stable_sort(wholes.begin(), wholes.end(), [&](int a, int b) {
    return std::abs(a * params.f_ref - output) < std::abs(b * params.f_ref - output);
  });
  for (int n : wholes) {
    double whole = n * params.f_ref;
    double towards = output > whole ? kHopStep : -kHopStep;
    for (double step : {towards, -towards}) {
      double target = whole + step;
      if (target < kLowestOutput || target > kHighestOutput)
        continue;
      std::optional<int> chosen;
      double middle = 0.5 * (whole + target);
      for (int band = 0; band < kBands; ++band)
        if (band_holds(params, band, whole) && band_holds(params, band, target) &&
            (!chosen || std::abs(params.band_frequency(band, kCentreVolts) - middle) <
                            std::abs(params.band_frequency(*chosen, kCentreVolts) - middle)))
          chosen = band;
      if (chosen)
        return {*chosen, channel_at(whole, params.f_ref), channel_at(target, params.f_ref)};
    }
  }
  throw std::runtime_error(format("no band holds an integer channel and a channel 100 MHz from it near %.1f GHz",
                                  output / 1e9));
}

// Place each band's centre on the grid of whole 20-cycle patterns and hop 100 MHz across it
std::vector<HopCase> hop_cases(const Params& params) {
  std::vector<HopCase> cases;
  double grid = channel_grid(params);
  for (double output : kOutputs) {
    int band = band_nearest(params, output, kCentreVolts);
    double centre = std::round(params.band_frequency(band, kCentreVolts) / grid) * grid;
    Channel low = channel_at(centre - kHopHalf, params.f_ref);
    Channel high = channel_at(centre + kHopHalf, params.f_ref);
    cases.push_back({band, low, high});
    cases.push_back({band, high, low});
  }
  for (double output : kOutputs) {
    HopCase hop = integer_hop_case(params, output);
    bool listed = std::any_of(cases.begin(), cases.end(), [&hop](const HopCase& other) {
      return other.band == hop.band && other.from.ratio() == hop.from.ratio() && other.to.ratio() == hop.to.ratio();
    });
    if (!listed)
      cases.push_back(hop);
  }
  return cases;
}

// Start from reset on one channel with the forced band, lock, then time the hop to the other
// With the discriminator the loop must also hold lock over the whole record, because a DTC gain far
// off lets the frequency land and then loses lock once the detector judges again after the write.
double hop_lock_time(const Params& params, const HopCase& hop, bool dapd) {
  LoopSession session(params);
  StartSettings settings;
  settings.channel = hop.from;
  settings.band_search = false;
  settings.band = hop.band;
  start_locked(session, settings, kSettleCycles);
  if (!dapd)
    session.set_dapd(false);

  std::size_t from = session.log().size();
  long first = session.write_channel(hop.to);
  long cycles = static_cast<long>(std::ceil(kHopRecord * params.f_ref));
  session.run(cycles + 1);
  std::optional<long> lost = lock_lost_after(session, from);
  if (dapd && lost)
    throw std::runtime_error(format("lock lost %.3f us after the hop, G %.0f at the end of the record",
                                    *lost * params.t_ref() * 1e6, session.gain()));
  std::vector<double> samples = session.frequencies(first, cycles);
  return settling_time(samples, params.t_ref(), kFrequencyWindow, hop.to.hertz(params.f_ref), kFrequencyTolerance);
}

struct HopTimes {
  std::vector<HopCase> cases;
  std::vector<std::optional<double>> with_dapd;
  std::vector<std::string> failures;
};

Figure hop_lock_figure(const Params& params, const Progress& progress, HopTimes& times) {
  times.cases = hop_cases(params);
  std::vector<Labelled> locks;
  for (const HopCase& hop : times.cases) {
    std::string name = hop.name(params.f_ref);
    try {
      double seconds = hop_lock_time(params, hop, true);
      times.with_dapd.push_back(seconds);
      locks.push_back({seconds * 1e6, name});
      progress("hop: " + name + ", lock " + format("%.3f us", seconds * 1e6));
    } catch (const std::exception& error) {
      times.with_dapd.push_back(std::nullopt);
      times.failures.push_back(name + ": " + error.what());
      progress("hop: " + name + ", no lock time: " + error.what());
    }
  }
  if (!times.failures.empty())
    throw std::runtime_error(times.failures.front());
  Labelled worst = largest(locks);
  return {"hop_lock_us", worst.value, worst.where + ", sequence with the band forced and LMS"};
}

Figure hop_ratio_figure(const Params& params, const Progress& progress, const HopTimes& times) {
  if (times.cases.empty() || !times.failures.empty())
    throw std::runtime_error("the hops with the discriminator have no lock time");
  std::vector<Labelled> ratios;
  for (std::size_t i = 0; i < times.cases.size(); ++i) {
    std::string name = times.cases[i].name(params.f_ref);
    double without = hop_lock_time(params, times.cases[i], false);
    double ratio = *times.with_dapd[i] / without;
    progress("hop without the discriminator: " + name + ", lock " + format("%.3f us, ratio %.3f", without * 1e6, ratio));
    ratios.push_back({ratio, name});
  }
  Labelled worst = largest(ratios);
  return {"hop_ratio", worst.value, worst.where + ", lock time with dapd_en 1 over dapd_en 0"};
}

Figure monitor_figure(const Params& params, const Progress& progress) {
  std::vector<Labelled> errors;
  std::string shares;
  for (double ratio : kMonitorRatios) {
    LoopSession session(params);
    StartSettings settings;
    settings.channel = channel_at(ratio * params.f_ref, params.f_ref);
    start_locked(session, settings, 0);

    // Read the second window, the first one that runs wholly in lock
    std::size_t from = session.log().size();
    session.run(2 * kMonitorWindow + 8);
    for (std::size_t k = from; k < session.log().size(); ++k)
      if (((session.log()[k].status >> status::kStateShift) & 7) != state::kLocked)
        throw std::runtime_error(format("N %.1f: the sequencer left LOCKED during the monitor windows", ratio));
    int count = session.read(registers::kMonitorCount);
    int fld = session.read(registers::kMonitorFld);
    double expected = 128.0 * settings.channel.ratio();
    double error = std::abs(count - expected) / expected * 100.0;
    std::string where = format("N %.1f band %.0f", ratio, session.found_band());
    progress("monitor: " + where + format(", count %.0f against %.2f, error %.4f %%", count, expected, error) +
             format(", MONITOR_FLD %.0f", fld));
    errors.push_back({error, where});
    shares += format(", MONITOR_FLD %.0f/1024 at N %.1f", fld, ratio);
  }
  Labelled worst = largest(errors);
  return {"monitor_error_pct", worst.value, worst.where + shares};
}

Figure spur_figure(const Params& params, const Progress& progress) {
  std::vector<Channel> channels = {channel_at(9.6 * params.f_ref, params.f_ref),
                                   channel_at(14.4 * params.f_ref, params.f_ref),
                                   {19, 2048},
                                   channel_at(19.2 * params.f_ref, params.f_ref)};
  std::vector<Labelled> spurs;
  for (const Channel& channel : channels) {
    LoopSession session(params);
    StartSettings settings;
    settings.channel = channel;
    start_locked(session, settings, kLmsSettleCycles);
    long first = session.edge();
    session.run(static_cast<long>(kSpurCycles) + 1);
    for (std::size_t k = session.log().size() - kSpurCycles; k < session.log().size(); ++k)
      if (!(session.log()[k].status & status::kLocked))
        throw std::runtime_error("lock lost during the spur record at " + channel.name(params.f_ref));
    std::vector<double> phase =
        phase_deviation(session.frequencies(first, static_cast<long>(kSpurCycles)), params.f_ref, channel.ratio());
    Spur spur = largest_spur(phase);
    std::string where = "N " + format("%.5f", channel.ratio()) + format(" at %.3f MHz", spur.cycles_per_sample * params.f_ref / 1e6);
    progress("spur: " + where + format(", %.2f dBc", spur.dbc));
    spurs.push_back({spur.dbc, where});
  }
  Labelled worst = largest(spurs);
  return {"frac_spur_dbc", worst.value, worst.where + ", ring phase at the reference instants, after LMS"};
}

struct LmsRun {
  int trim = 0;
  double gain = 0.0;
  double ideal = 0.0;
  double lock_point = 0.0;
  double residual = 0.0;
  std::string where;
};

LmsRun lms_run(const Params& params, const Progress& progress, std::optional<int> band = std::nullopt) {
  Channel channel = channel_at(19.2 * params.f_ref, params.f_ref);
  LmsRun run;
  run.ideal = ideal_gain(params, 1.0 / channel.hertz(params.f_ref));
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel;
  if (band) {
    settings.band_search = false;
    settings.band = *band;
  }
  settings.gain = static_cast<int>(std::lround(run.ideal * (1.0 + kGainPresetError)));
  start_locked(session, settings, kLmsSettleCycles);
  long first = session.edge();
  session.run(kResidualCycles + 1);
  Residual residual = residual_about_mean(session.errors(first, kResidualCycles));
  run.gain = session.gain();
  run.trim = session.read(registers::kBbpdTrim) & 0xF;
  run.lock_point = residual.mean;
  run.residual = residual.largest;
  run.where = format("N 19.2 band %.0f, G preset %.0f", band ? *band : session.found_band(), *settings.gain);
  progress("lms: " + run.where + format(", G %.0f against ideal %.1f", run.gain, run.ideal) +
           format(", lock point %.3f ps", run.lock_point * 1e12));
  return run;
}

}  // namespace

// G whose code delays by one VCO period more than code 0, 64 times that code
double ideal_gain(const Params& params, double period) {
  double base = params.dtc_delay(0);
  const std::vector<double>& codes = params.dtc.x();
  double top = codes.back();
  if (!(params.dtc_delay(static_cast<int>(top)) - base >= period))
    throw std::runtime_error("the DTC's full scale is shorter than one VCO period");
  double low = 0.0;
  double high = top;
  for (int i = 0; i < 60; ++i) {
    double middle = 0.5 * (low + high);
    (params.dtc.value(middle) - base < period ? low : high) = middle;
  }
  return 64.0 * 0.5 * (low + high);
}

// 20 reference cycles hold whole patterns of the channels on this grid
double channel_grid(const Params& params) {
  return params.f_ref / static_cast<double>(kFrequencyWindow);
}

// Start with the ring's bias settled, so the figures taken in lock see no relaxation after the bypass opens
void start_locked(LoopSession& session, const StartSettings& settings, long settle) {
  StartSettings settled = settings;
  settled.bias_lag = false;
  session.start(settled);
  if (!session.run_until_state(state::kLocked, kLockTimeoutCycles))
    throw std::runtime_error("no LOCKED state within " + std::to_string(kLockTimeoutCycles) + " cycles at " +
                             settings.channel.name(session.params().f_ref) + ", state " +
                             std::to_string(session.sequencer_state()) + ", STATUS " + std::to_string(session.status()));
  session.run(settle);
  if (session.sequencer_state() != state::kLocked)
    throw std::runtime_error("the sequencer left LOCKED while settling at " +
                             settings.channel.name(session.params().f_ref));
}

// Cycles from a log entry to the first with locked low, if any
std::optional<long> lock_lost_after(const LoopSession& session, std::size_t from) {
  for (std::size_t k = from; k < session.log().size(); ++k)
    if (!(session.log()[k].status & status::kLocked))
      return static_cast<long>(k - from);
  return std::nullopt;
}

// The LMS case's figures, from one run
std::vector<Figure> lms_run_figures(const Params& params, const LmsRun& run) {
  double threshold = 0.5 * (params.bbpd_threshold_s[0] + params.bbpd_threshold_s[1]);
  double trimmed = threshold + (run.trim - params.bbpd_trim_code) * params.bbpd_trim_step_s;
  return {{"bbpd_offset_ps", (run.lock_point - threshold) * 1e12,
           run.where + format(", mean error %.3f ps less the threshold %.3f ps at the untrimmed code",
                              run.lock_point * 1e12, threshold * 1e12)},
          {"bbpd_trim_code", static_cast<double>(run.trim), run.where + ", BBPD_TRIM after LMS"},
          {"bbpd_trimmed_offset_ps", (run.lock_point - trimmed) * 1e12,
           run.where + format(", mean error less the threshold %.3f ps at trim code %.0f", trimmed * 1e12, run.trim)},
          {"lms_gain_error_pct", (run.gain - run.ideal) / run.ideal * 100.0,
           run.where + format(", G %.0f against ideal %.1f", run.gain, run.ideal)},
          {"lms_residual_ps", run.residual * 1e12,
           run.where + ", largest error about the lock point over the last 1000 cycles"}};
}

std::vector<Figure> lms_figures(const Params& params, const Progress& progress, std::optional<int> band) {
  return lms_run_figures(params, lms_run(params, progress, band));
}

// The ring's phase at the reference instants at N = 19.2 after LMS, over the jitter's band
double residual_phase_rms(const Params& params, const Progress& progress, double low, double high) {
  Channel channel = channel_at(19.2 * params.f_ref, params.f_ref);
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel;
  start_locked(session, settings, kLmsSettleCycles);
  long first = session.edge();
  session.run(static_cast<long>(kSpurCycles) + 1);
  for (std::size_t k = session.log().size() - kSpurCycles; k < session.log().size(); ++k)
    if (!(session.log()[k].status & status::kLocked))
      throw std::runtime_error("lock lost during the residual record at " + channel.name(params.f_ref));
  std::vector<double> phase =
      phase_deviation(session.frequencies(first, static_cast<long>(kSpurCycles)), params.f_ref, channel.ratio());
  double rms = band_rms(phase, params.f_ref, low, high);
  progress("residual: N 19.2 band " + format("%.0f", session.found_band()) +
           format(", ring phase after LMS %.4g rad rms over %.0f kHz", rms, low / 1e3) +
           format(" to %.0f MHz (model estimate)", high / 1e6));
  return rms;
}

std::vector<ClosedLoopFigure> closed_loop_figures(const Params& params, const Progress& progress) {
  auto hops = std::make_shared<HopTimes>();
  auto lms = std::make_shared<std::optional<LmsRun>>();
  auto lms_failure = std::make_shared<std::string>();

  // Run the LMS case once for its three figures
  auto lms_once = [params_ptr = &params, progress, lms, lms_failure]() -> const LmsRun& {
    if (!lms_failure->empty())
      throw std::runtime_error(*lms_failure);
    if (!*lms) {
      try {
        *lms = lms_run(*params_ptr, progress);
      } catch (const std::exception& error) {
        *lms_failure = error.what();
        throw;
      }
    }
    return **lms;
  };
  const Params* p = &params;
  std::vector<ClosedLoopFigure> figures = {
      {"hop_lock_us", [p, progress, hops] { return hop_lock_figure(*p, progress, *hops); }},
      {"hop_ratio", [p, progress, hops] { return hop_ratio_figure(*p, progress, *hops); }},
      {"monitor_error_pct", [p, progress] { return monitor_figure(*p, progress); }},
      {"frac_spur_dbc", [p, progress] { return spur_figure(*p, progress); }},
  };

  // Take each LMS figure from the one run
  for (const char* name : {"bbpd_offset_ps", "bbpd_trim_code", "bbpd_trimmed_offset_ps", "lms_gain_error_pct",
                           "lms_residual_ps"})
    figures.push_back({name, [p, lms_once, wanted = std::string(name)] {
                         for (Figure& figure : lms_run_figures(*p, lms_once()))
                           if (figure.name == wanted)
                             return figure;
                         throw std::logic_error("no LMS figure " + wanted);
                       }});
  return figures;
}

}  // namespace gladyn
