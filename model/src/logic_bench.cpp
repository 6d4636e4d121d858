// Logic bench
#include "logic_bench.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "closed_loop.h"
#include "loop_session.h"
#include "measure.h"
#include "registers.h"

namespace gladyn {

namespace {

constexpr long kSearchTimeoutCycles = 40000;
constexpr long kLandCycles = 1000;
constexpr long kStallCycles = 200;
constexpr long kIntegerDwellCycles = 5000;
constexpr long kRescaleCycles = 100;
constexpr long kRailTimeoutCycles = 120000;
constexpr long kSearchStartCycles = 4;
constexpr double kDtcShortShare = 0.95;
constexpr double kReachMargin = 1.01;
constexpr int kShortBiasWait = 1100;
constexpr double kMovedShare = 0.045;
constexpr double kRelaxSpans = 5.0;
constexpr long kTrackCycles = 20000;
constexpr long kGainSampleCycles = 100;
constexpr double kGainTolerance = 0.05;
constexpr long kCentreRecordCycles = 1000;
constexpr double kIntegerStartTolerance = 0.03;
constexpr double kHopLimit = 1e-6;

struct Outcome {
  std::vector<std::string> misses;
  std::vector<std::string> figures;

  void expect(bool good, const std::string& what) {
    if (!good)
      misses.push_back(what);
  }
  void note(const std::string& text) { figures.push_back(text); }
};

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0) {
  char text[200];
  std::snprintf(text, sizeof text, pattern, a, b, c);
  return text;
}

std::string joined(const std::vector<std::string>& parts) {
  std::string text;
  for (const std::string& part : parts)
    text += (text.empty() ? "" : ", ") + part;
  return text;
}

int state_of(const CycleStatus& cycle) {
  return (cycle.status >> status::kStateShift) & 7;
}

bool any_cycle(const LoopSession& session, std::size_t from, const std::function<bool(const CycleStatus&)>& test) {
  const std::vector<CycleStatus>& log = session.log();
  for (std::size_t k = from; k < log.size(); ++k)
    if (test(log[k]))
      return true;
  return false;
}

int target_count(const Channel& channel) {
  return 32 * channel.n_int + (channel.fraction >> 11);
}

// Largest 20-cycle mean frequency error over the last cycles run
double landing_error(LoopSession& session, const Channel& channel, long cycles) {
  long first = session.edge() - cycles - 1;
  return largest_window_error(session.frequencies(first, cycles), kFrequencyWindow,
                              channel.hertz(session.params().f_ref));
}

// Whether a band's counts at the search's outer levels, with the ring settled, hold the target
bool band_reaches(const Params& params, int band, int target) {
  return prescaler_count(params, band, params.preset_level(0)) <= target &&
         target <= prescaler_count(params, band, params.preset_level(2));
}

// Hop and time the settling, with no judgement
double hop(LoopSession& session, const Channel& channel, Outcome& outcome) {
  const Params& params = session.params();
  long first = session.write_channel(channel);
  long cycles = static_cast<long>(std::ceil(kHopRecord * params.f_ref));
  session.run(cycles + 1);
  try {
    return settling_time(session.frequencies(first, cycles), params.t_ref(), kFrequencyWindow, channel.hertz(params.f_ref),
                         kFrequencyTolerance);
  } catch (const MeasureError& error) {
    outcome.expect(false, "frequency settles within 100 kHz after the hop (" + std::string(error.what()) + ")");
    return NAN;
  }
}

// Cases

Outcome cold_start(const Params& params, double ratio) {
  Outcome outcome;
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel_at(ratio * params.f_ref, params.f_ref);
  session.start(settings);
  int preset_gain = session.gain();
  bool reached = session.run_until_state(state::kLocked, kLockTimeoutCycles);
  outcome.expect(reached, "LOCKED reached");
  if (reached)
    session.run(kSettleCycles);

  int status_word = session.status();
  outcome.expect(!(status_word & status::kSearchFail), "search_fail low");
  outcome.expect(!(status_word & status::kCalFail), "cal_fail low");
  outcome.expect(any_cycle(session, 0, [](const CycleStatus& c) { return state_of(c) == state::kSearch; }),
                 "band search ran");

  // Band whose count at 0.325 V lies nearest the target, within one count of quantisation
  int target = target_count(settings.channel);
  int found = session.found_band();
  int best = 0;
  for (int band = 1; band < kBands; ++band)
    if (std::abs(prescaler_count(params, band, kCentreVolts) - target) <
        std::abs(prescaler_count(params, best, kCentreVolts) - target))
      best = band;
  int found_distance = std::abs(prescaler_count(params, found, kCentreVolts) - target);
  int best_distance = std::abs(prescaler_count(params, best, kCentreVolts) - target);
  outcome.expect(found_distance <= best_distance + 1, "found band nearest the target");
  outcome.note(format("target %.0f, band %.0f found, band %.0f nearest", target, found, best));

  bool locked = any_cycle(session, 0, [](const CycleStatus& c) { return c.status & status::kLocked; });
  bool lms = any_cycle(session, 0, [](const CycleStatus& c) { return state_of(c) == state::kLms; });
  int gain = session.gain();
  outcome.expect(locked, "locked rose");
  outcome.expect(lms && gain != preset_gain, "LMS ran and moved G");
  outcome.note(format("G %.0f from preset %.0f", gain, preset_gain));

  if (reached) {
    double error = landing_error(session, settings.channel, kLandCycles);
    outcome.expect(error <= kFrequencyTolerance, "frequency within 100 kHz");
    outcome.note(format("largest 20-cycle frequency error over the last %.0f cycles %.1f kHz", kLandCycles,
                        error / 1e3));
  }
  return outcome;
}

// Run a band search and judge search_fail once it ends
void search_once(const Params& params, const Channel& channel, Outcome& outcome, const std::string& label) {
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel;
  session.start(settings);
  session.run_until_state(state::kSearch, kSearchTimeoutCycles);
  bool ended = session.run_until_state(state::kClosed, kSearchTimeoutCycles);
  outcome.expect(ended, label + ": search ended");
  bool failed = session.status() & status::kSearchFail;
  outcome.expect(failed, label + ": search_fail raised");
  outcome.note(label + format(" N %.3f, band %.0f, search_fail %.0f", channel.ratio(), session.found_band(), failed) +
               format(", reach %.0f to %.0f counts", session.read(registers::kBandCountLow),
                      session.read(registers::kBandCountHigh)) +
               format(" against %.0f", target_count(channel)));
}

Outcome unreachable_search(const Params& params) {
  Outcome outcome;
  double above = params.band_frequency(kBands - 1, 0.45) * kReachMargin;
  search_once(params, channel_at(above, params.f_ref), outcome, "above band 31");

  // Try below band 0 only where the divider reaches, at N of 8 or more
  double below = params.band_frequency(0, 0.20) / kReachMargin;
  if (below / params.f_ref >= 8.0)
    search_once(params, channel_at(below, params.f_ref), outcome, "below band 0");
  else
    outcome.note(format("below band 0 needs N %.2f, under the divider's 8, so no such channel exists",
                        below / params.f_ref));
  return outcome;
}

Outcome short_dtc(const Params& params, bool preset_near_rail) {
  Outcome outcome;
  Params shortened = params;
  Channel channel = channel_at(19.2 * params.f_ref, params.f_ref);
  double period = 1.0 / channel.hertz(params.f_ref);

  // Scale the DTC so that its full scale falls short of one VCO period
  std::vector<double> codes = params.dtc.x();
  std::vector<double> delays = params.dtc.y();
  double base = params.dtc_delay(0);
  double span = params.dtc_delay(1023) - base;
  double scale = kDtcShortShare * period / span;
  for (double& delay : delays)
    delay = base + (delay - base) * scale;
  shortened.dtc = LinearTable(codes, delays);

  LoopSession session(shortened);
  StartSettings settings;
  settings.channel = channel;
  if (preset_near_rail)
    settings.gain = static_cast<int>(std::lround(64.0 * 1023.0 * kDtcShortShare));
  session.start(settings);
  int preset = session.gain();
  bool raised = false;
  long cycles = 0;
  for (; cycles < kRailTimeoutCycles && !raised; cycles += 100) {
    session.run(100);
    raised = session.status() & status::kCalFail;
  }
  int gain = session.gain();
  outcome.expect(raised, "cal_fail raised");
  outcome.note(format("DTC full scale %.1f ps against a period of %.1f ps", span * scale * 1e12, period * 1e12));
  outcome.note(format("G preset %.0f, G %.0f (integer part %.0f)", preset, gain, gain >> 6) +
               format(", state %.0f", session.sequencer_state()) +
               format(" after %.0f cycles", static_cast<double>(cycles)));
  bool locked = any_cycle(session, 0, [](const CycleStatus& c) { return c.status & status::kLocked; });
  outcome.note(std::string("locked ") + (locked ? "rose" : "never rose"));
  return outcome;
}

// Cold start with BIAS_WAIT cut short, so the search counts the ring while its bias still relaxes
// The ring's reach is held at its table, the window that the search counts, because the model
// otherwise extrapolates the table and the loop holds lock far outside the window.
Outcome ring_moved(const Params& base) {
  Outcome outcome;
  Params params = base;
  params.bias_relax.share = std::max(base.bias_relax.share, kMovedShare);
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel_at(19.2 * params.f_ref, params.f_ref);
  settings.bias_wait = kShortBiasWait;
  settings.ring_within_table = true;
  session.start(settings);
  int target = target_count(settings.channel);

  // Take the band of the first search
  bool searched = session.run_until_state(state::kSearch, kSearchTimeoutCycles) &&
                  session.run_until_state(state::kClosed, kSearchTimeoutCycles);
  outcome.expect(searched, "first search ended");
  int first = session.found_band();
  outcome.expect(!band_reaches(params, first, target), "first band out of reach once the ring has settled");

  // Run until the ring has settled, then judge
  long cycles = static_cast<long>(std::ceil(kRelaxSpans * params.bias_relax.tau_s * params.f_ref));
  std::size_t from = session.log().size();
  session.run(cycles);
  int searches = 1;
  long last_lock = -1;
  for (std::size_t k = std::max<std::size_t>(from, 1); k < session.log().size(); ++k) {
    int now = state_of(session.log()[k]);
    int before = state_of(session.log()[k - 1]);
    searches += now == state::kSearch && before != state::kSearch ? 1 : 0;
    if (now == state::kLocked && before != state::kLocked)
      last_lock = static_cast<long>(k - from);
  }
  int status_word = session.status();
  int found = session.found_band();
  outcome.expect(session.sequencer_state() == state::kLocked, "LOCKED at the end");
  outcome.expect(band_reaches(params, found, target), "band in use reaches the target");
  outcome.expect(searches >= 2, "a new band search followed");
  outcome.expect(!(status_word & status::kCalFail), "cal_fail low");
  outcome.expect(!(status_word & status::kSearchFail), "search_fail low");
  outcome.expect(!(status_word & status::kLockTimeout), "lock_timeout low");
  double error = landing_error(session, settings.channel, kLandCycles);
  outcome.expect(error <= kFrequencyTolerance, "frequency within 100 kHz");

  outcome.note(format("ring %.1f %% fast as the bypass opens, relaxing over %.1f us", 100.0 * params.bias_relax.share,
                      params.bias_relax.tau_s * 1e6));
  outcome.note(format("BIAS_WAIT %.0f, target %.0f, band %.0f first", kShortBiasWait, target, first) +
               format(" (settled reach %.0f to %.0f counts)", prescaler_count(params, first, params.preset_level(0)),
                      prescaler_count(params, first, params.preset_level(2))));
  outcome.note(format("%.0f searches, band %.0f in use", searches, found) +
               format(" (settled reach %.0f to %.0f counts)", prescaler_count(params, found, params.preset_level(0)),
                      prescaler_count(params, found, params.preset_level(2))));
  outcome.note(format("last LOCKED entry %.1f us after the first search", last_lock * params.t_ref() * 1e6) +
               format(", state %.0f, G %.0f", session.sequencer_state(), session.gain()) +
               format(", vctrl %.3f V", session.runner().filter_state().v_control));
  outcome.note(format("largest 20-cycle frequency error over the last %.0f cycles %.1f kHz", kLandCycles, error / 1e3));
  return outcome;
}

// Hop 100 MHz from a channel towards the found band's centre
Outcome hop_in_band(const Params& params) {
  Outcome outcome;
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel_at(3.6e9, params.f_ref);
  start_locked(session, settings, kSettleCycles);
  int band = session.found_band();
  double centre = params.band_frequency(band, kCentreVolts);
  double step = centre >= settings.channel.hertz(params.f_ref) ? 100e6 : -100e6;
  Channel next = channel_at(settings.channel.hertz(params.f_ref) + step, params.f_ref);
  int low = session.read(registers::kBandCountLow);
  int high = session.read(registers::kBandCountHigh);
  outcome.expect(target_count(next) >= low && target_count(next) <= high, "hop target inside the band's counted reach");

  session.clear_loss_of_lock();
  std::size_t from = session.log().size();
  double lock = hop(session, next, outcome);
  session.run(kSettleCycles);
  bool lost = session.status() & status::kLossOfLock;
  bool searched = any_cycle(session, from, [](const CycleStatus& c) { return state_of(c) == state::kSearch; });
  bool moved = any_cycle(session, from, [band](const CycleStatus& c) { return c.band != band; });
  outcome.expect(!lost, "sticky loss_of_lock stays 0");
  outcome.expect(!searched, "no band search");
  outcome.expect(!moved && session.found_band() == band, "band unchanged");
  outcome.expect(session.status() & status::kLocked, "locked at the end");
  outcome.note("band " + std::to_string(band) + ", " + settings.channel.name(params.f_ref) + " to " +
               next.name(params.f_ref));
  outcome.note(format("lock %.3f us, loss_of_lock %.0f", lock * 1e6, lost));
  return outcome;
}

Outcome stalled_divider(const Params& params) {
  Outcome outcome;
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel_at(19.2 * params.f_ref, params.f_ref);
  start_locked(session, settings, kSettleCycles);
  session.clear_loss_of_lock();
  std::size_t from = session.log().size();
  session.runner().stall_divider();
  session.run(kStallCycles);

  long dropped = -1;
  long wide = 0;
  for (std::size_t k = from; k < session.log().size(); ++k) {
    if (dropped < 0 && !(session.log()[k].status & status::kLocked))
      dropped = static_cast<long>(k - from);
    wide += session.log()[k].wide ? 1 : 0;
  }
  bool lost = session.status() & status::kLossOfLock;
  outcome.expect(dropped >= 0, "locked dropped");
  outcome.expect(lost, "sticky loss_of_lock set");
  outcome.expect(wide > 0, "wide raised by the missing divider edges");
  outcome.note(format("locked dropped after %.0f cycles, wide in %.0f of %.0f cycles", dropped, wide,
                      static_cast<double>(kStallCycles)));
  outcome.note(std::string("fld from the model ") + (session.runner().inputs().fld ? "high" : "low"));
  return outcome;
}

Outcome integer_dwell(const Params& params) {
  Outcome outcome;
  int band = band_nearest(params, 4.8e9, kCentreVolts);
  int whole = static_cast<int>(std::lround(params.band_frequency(band, kCentreVolts) / params.f_ref));
  LoopSession session(params);
  StartSettings settings;
  settings.channel = {whole, 13107};
  start_locked(session, settings, kSettleCycles);
  session.clear_loss_of_lock();

  // Dwell on the integer channel
  session.write_channel({whole, 0});
  session.run(kRescaleCycles);
  int frozen = session.gain();
  session.run(kIntegerDwellCycles);
  int after = session.gain();
  outcome.expect(after == frozen, "G frozen over the integer dwell");
  outcome.note(format("N %.0f, G %.0f then %.0f", whole, frozen, after) +
               format(" over %.0f cycles", static_cast<double>(kIntegerDwellCycles)));

  // Hop to a fractional channel
  Channel next{whole, 26214};
  std::size_t from = session.log().size();
  double lock = hop(session, next, outcome);
  session.run(kSettleCycles);
  bool lost = session.status() & status::kLossOfLock;
  bool searched = any_cycle(session, from, [](const CycleStatus& c) { return state_of(c) == state::kSearch; });
  outcome.expect(!lost, "no loss of lock over the dwell and the fractional hop");
  outcome.expect(session.status() & status::kLocked, "locked after the fractional hop");
  outcome.note(format("hop to N %.4f, lock %.3f us", next.ratio(), lock * 1e6) +
               format(", loss_of_lock %.0f, band search %.0f", lost, searched));
  return outcome;
}

// Start on an integer channel with G preset off its ideal by a share, as a corner leaves the preset,
// then hop 100 MHz to a fractional channel in the same band and judge the hop as the hop row does
Outcome integer_start(const Params& params, double share) {
  Outcome outcome;
  Channel channel{10, 0};
  Channel next = channel_at(channel.hertz(params.f_ref) - 100e6, params.f_ref);
  double ideal = ideal_gain(params, 1.0 / channel.hertz(params.f_ref));
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel;
  settings.gain = static_cast<int>(std::lround(ideal * (1.0 + share)));
  start_locked(session, settings, 0);
  int calibrated = session.gain();
  double error = (calibrated - ideal) / ideal;
  outcome.expect(std::abs(error) <= kIntegerStartTolerance, "G within 3 % of its ideal at LOCKED");
  bool lms = any_cycle(session, 0, [](const CycleStatus& c) { return state_of(c) == state::kLms; });
  outcome.expect(lms, "LMS state on the integer channel");
  session.run(kSettleCycles);

  std::size_t from = session.log().size();
  double lock = hop(session, next, outcome);
  bool held = !lock_lost_after(session, from);
  outcome.expect(lock <= kHopLimit, "hop lock within 1 us");
  outcome.expect(held, "locked throughout the hop's record");

  outcome.note(format("band %.0f, G preset %.0f against ideal %.1f", session.found_band(), *settings.gain, ideal));
  outcome.note(format("G %.0f at LOCKED (%.2f %%)", calibrated, 100.0 * error));
  outcome.note("hop to " + next.name(params.f_ref) + format(", lock %.3f us, locked held %.0f", lock * 1e6, held));
  return outcome;
}

Outcome out_of_reach(const Params& params) {
  Outcome outcome;
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel_at(3.6e9, params.f_ref);
  start_locked(session, settings, kSettleCycles);
  int band = session.found_band();
  int high = session.read(registers::kBandCountHigh);

  // Write a channel 100 MHz beyond the counted reach
  double beyond = (high + 0.5) / 32.0 * params.f_ref + 100e6;
  Channel next = channel_at(std::round(beyond / channel_grid(params)) * channel_grid(params), params.f_ref);
  std::size_t from = session.log().size();
  session.write_channel(next);
  session.run(kSearchStartCycles);
  bool started = any_cycle(session, from, [](const CycleStatus& c) { return state_of(c) == state::kSearch; });
  outcome.expect(started, "band search started within 4 cycles of the write");
  bool relocked = session.run_until_state(state::kLocked, kLockTimeoutCycles);
  outcome.expect(relocked, "LOCKED again");
  int found = session.found_band();
  outcome.expect(found != band && !(session.status() & status::kSearchFail), "a new band found");
  if (relocked) {
    session.run(kSettleCycles);
    double error = landing_error(session, next, kLandCycles);
    outcome.expect(error <= kFrequencyTolerance, "frequency within 100 kHz");
    outcome.note(format("largest 20-cycle frequency error %.1f kHz", error / 1e3));
  }
  outcome.note(format("band %.0f reach up to %.0f counts, target %.0f", band, high, target_count(next)) +
               format(", band %.0f found", found));
  return outcome;
}

// Lock near an integer ratio and follow G and the lock for 20,000 cycles from LOCKED
Outcome near_integer(const Params& params, const Channel& channel) {
  Outcome outcome;
  double ideal = ideal_gain(params, 1.0 / channel.hertz(params.f_ref));
  LoopSession session(params);
  StartSettings settings;
  settings.channel = channel;
  start_locked(session, settings, 0);
  int trim = session.read(registers::kBbpdTrim) & 0xF;
  int first_gain = session.gain();
  std::size_t from = session.log().size();

  // Sample G every 100 cycles and keep the one furthest from its ideal
  int worst_gain = first_gain;
  for (long done = 0; done < kTrackCycles; done += kGainSampleCycles) {
    session.run(kGainSampleCycles);
    int gain = session.gain();
    if (std::abs(gain - ideal) > std::abs(worst_gain - ideal))
      worst_gain = gain;
  }
  double worst_share = (worst_gain - ideal) / ideal;
  bool lost = any_cycle(session, 0, [](const CycleStatus& c) { return c.status & status::kLossOfLock; });
  long unlocked = 0;
  for (std::size_t k = from; k < session.log().size(); ++k)
    unlocked += session.log()[k].status & status::kLocked ? 0 : 1;
  outcome.expect(std::abs(worst_share) <= kGainTolerance, "G within 5 % of its ideal");
  outcome.expect(!lost, "loss_of_lock never rose");

  outcome.note(channel.name(params.f_ref) + format(", band %.0f", session.found_band()));
  outcome.note(format("G %.0f at LOCKED and %.0f after %.0f cycles", first_gain, session.gain(),
                      static_cast<double>(kTrackCycles)) +
               format(" against ideal %.1f, furthest %.2f %%", ideal, 100.0 * worst_share));
  outcome.note(format("trim %.0f at LOCKED and %.0f at the end", trim, session.read(registers::kBbpdTrim) & 0xF));
  outcome.note(format("loss_of_lock %.0f, locked low in %.0f cycles, state %.0f", lost, unlocked,
                      session.sequencer_state()));
  return outcome;
}

// Lock at N 9.6 and judge the trim after 20,000 cycles in LOCKED
// The centring code is the one whose threshold, the mean of the flop's two, lies nearest the mean
// PFD error over the last 1,000 cycles. The trim's band of 112 to 144 early cycles a window lets
// it rest one code to either side.
Outcome trim_moves(const Params& params) {
  Outcome outcome;
  Channel channel = channel_at(9.6 * params.f_ref, params.f_ref);
  double ideal = ideal_gain(params, 1.0 / channel.hertz(params.f_ref));
  StartSettings settings;
  settings.channel = channel;

  // Read the trim's reset code from a session of its own
  LoopSession probe(params);
  probe.start(settings);
  int reset = probe.read(registers::kBbpdTrim) & 0xF;

  LoopSession session(params);
  start_locked(session, settings, kTrackCycles - kCentreRecordCycles);
  long first = session.edge();
  session.run(kCentreRecordCycles + 1);
  std::vector<double> errors = session.errors(first, kCentreRecordCycles);
  Residual residual = residual_about_mean(errors);
  auto [low, high] = std::minmax_element(errors.begin(), errors.end());
  int trim = session.read(registers::kBbpdTrim) & 0xF;
  double threshold = 0.5 * (params.bbpd_threshold_s[0] + params.bbpd_threshold_s[1]);
  double centring = (residual.mean - threshold) / params.bbpd_trim_step_s + params.bbpd_trim_code;
  int centre = static_cast<int>(std::clamp(std::lround(centring), 0L, static_cast<long>(kTrimCodes - 1)));
  outcome.expect(trim != reset, "trim moved from its reset code");
  outcome.expect(std::abs(trim - centre) <= 1, "trim within one code of the centring code");
  outcome.expect(session.sequencer_state() == state::kLocked, "LOCKED at the end");

  outcome.note(channel.name(params.f_ref) + format(", band %.0f", session.found_band()));
  outcome.note(format("trim %.0f from reset %.0f, centring code %.0f", trim, reset, centre) +
               format(" (%.2f)", centring));
  outcome.note(format("errors %.2f to %.2f ps about a mean of %.2f ps", *low * 1e12, *high * 1e12,
                      residual.mean * 1e12) +
               format(" over the last %.0f cycles", static_cast<double>(kCentreRecordCycles)));
  outcome.note(format("G %.0f against ideal %.1f (%.2f %%)", session.gain(), ideal,
                      100.0 * (session.gain() - ideal) / ideal));
  return outcome;
}

}  // namespace

int run_logic_bench(const Params& params) {
  struct Case {
    std::string name;
    std::string checked;
    std::function<Outcome()> run;
  };
  std::vector<Case> cases = {
      {"cold_start_2g4", "cold start at N 9.6", [&] { return cold_start(params, 9.6); }},
      {"cold_start_3g6", "cold start at N 14.4", [&] { return cold_start(params, 14.4); }},
      {"cold_start_4g8", "cold start at N 19.2", [&] { return cold_start(params, 19.2); }},
      {"ring_moved_search",
       "cold start at N 19.2 with BIAS_WAIT 1,100 and the ring's reach held at its table, the ring relaxing after "
       "the search",
       [&] { return ring_moved(params); }},
      {"search_unreachable", "search_fail for channels beyond every band's reach", [&] { return unreachable_search(params); }},
      {"dtc_short", "cal_fail with a DTC shorter than one VCO period, G preset from reset",
       [&] { return short_dtc(params, false); }},
      {"dtc_short_preset_high", "cal_fail with a DTC shorter than one VCO period, G preset 5 % under the rail",
       [&] { return short_dtc(params, true); }},
      {"hop_no_false_loss", "100 MHz hop inside the band", [&] { return hop_in_band(params); }},
      {"stalled_divider", "divider held low in lock", [&] { return stalled_divider(params); }},
      {"integer_dwell", "G frozen on an integer channel, then a fractional hop", [&] { return integer_dwell(params); }},
      {"out_of_reach_search", "CHANNEL write beyond the band's counted reach", [&] { return out_of_reach(params); }},
      {"integer_start_gain_high", "start at N 10 with G preset 48 % above its ideal, hop to N 9.6",
       [&] { return integer_start(params, 0.48); }},
      {"integer_start_gain_low", "start at N 10 with G preset 58 % below its ideal, hop to N 9.6",
       [&] { return integer_start(params, -0.58); }},
      {"near_integer_above_14", "20,000 cycles from LOCKED at N 14 + 256/65536",
       [&] { return near_integer(params, {14, 256}); }},
      {"near_integer_below_15", "20,000 cycles from LOCKED at N 14 + 65280/65536",
       [&] { return near_integer(params, {14, 65280}); }},
      {"trim_moves_2g4", "trim after 20,000 cycles in LOCKED at N 9.6", [&] { return trim_moves(params); }},
  };

  int failures = 0;
  for (const Case& item : cases) {
    Outcome outcome;
    try {
      outcome = item.run();
    } catch (const std::exception& error) {
      outcome.misses.push_back(std::string("stopped: ") + error.what());
    }
    bool pass = outcome.misses.empty();
    failures += pass ? 0 : 1;
    std::string detail = item.checked;
    if (!outcome.figures.empty())
      detail += ", " + joined(outcome.figures);
    if (!pass)
      detail += ", missed: " + joined(outcome.misses);
    std::printf("case %s: %s (%s)\n", item.name.c_str(), pass ? "pass" : "FAIL", detail.c_str());
    std::fflush(stdout);
  }
  std::printf("failures = %d\n", failures);
  return failures == 0 ? 0 : 1;
}

}  // namespace gladyn
