// Loop around the Verilated logic
#include "loop_session.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "registers.h"

namespace gladyn {

namespace {

constexpr long kResetCycles = 4;
constexpr double kPrescalerWindow = 256.0 / 8.0;

}  // namespace

std::string Channel::name(double f_ref) const {
  char text[64];
  std::snprintf(text, sizeof text, "%.4f GHz (N %.5f)", hertz(f_ref) / 1e9, ratio());
  return text;
}

// Round to the 16-bit fraction and keep the divider's range of 8 to 31
Channel channel_at(double hertz, double f_ref) {
  double ratio = hertz / f_ref;
  long steps = std::lround(ratio * 65536.0);
  Channel channel{static_cast<int>(steps / 65536), static_cast<int>(steps % 65536)};
  if (channel.n_int < 8 || channel.n_int > 30)
    throw std::runtime_error("channel at " + std::to_string(hertz / 1e9) + " GHz needs N " + std::to_string(ratio) +
                             ", outside the divider's 8 to 31");
  return channel;
}

int band_nearest(const Params& params, double hertz, double volts) {
  int best = 0;
  for (int band = 1; band < kBands; ++band)
    if (std::abs(params.band_frequency(band, volts) - hertz) < std::abs(params.band_frequency(best, volts) - hertz))
      best = band;
  return best;
}

// Prescaler count of a band over the search's 256-cycle window
int prescaler_count(const Params& params, int band, double volts) {
  return static_cast<int>(std::floor(params.band_frequency(band, volts) / params.f_ref * kPrescalerWindow));
}

LoopSession::LoopSession(const Params& params)
    : params_(params),
      runner_(params, logic_, {params.preset_v[1], params.preset_v[1], params.preset_v[1]}) {}

// Reset the logic, configure it and start the sequence
void LoopSession::start(const StartSettings& settings) {
  using namespace registers;
  settings_ = settings;
  runner_.follow_bias(settings.bias_lag);
  runner_.limit_ring_to_table(settings.ring_within_table);
  runner_.set_reset(true);
  runner_.run_cycles(kResetCycles);
  runner_.set_reset(false);
  runner_.run_cycles(kResetCycles);
  fld_hold_ = (read(kCtrl) >> kCtrlFldHoldShift) & 0x7F;

  write_control();
  if (!settings.band_search)
    runner_.write_register(kBand, settings.band);

  // Preset G from the reset value scaled to the channel, as a channel write rescales it
  // The reset G belongs to the reset channel, and a start loads the preset without a rescale.
  if (settings.gain) {
    runner_.write_register(kDtcGain, *settings.gain);
  } else if (settings.scale_gain) {
    double reset_ratio = read(kChannelInt) + read(kChannelFrac) / 65536.0;
    long scaled = std::lround(read(kDtcGain) * reset_ratio / settings.channel.ratio());
    runner_.write_register(kDtcGain, static_cast<int>(std::min(scaled, 0xFFFFL)));
  }
  if (settings.bias_wait)
    runner_.write_register(kBiasWait, *settings.bias_wait);
  runner_.write_register(kChannelInt, settings.channel.n_int);
  runner_.write_register(kChannelFrac, settings.channel.fraction);
  int control = read(kCtrl);
  runner_.write_register(kCtrl, control | kCtrlStart);
}

void LoopSession::write_control() {
  using namespace registers;
  int control = kCtrlEnable | (fld_hold_ << kCtrlFldHoldShift);
  if (settings_.dapd)
    control |= kCtrlDapdEnable;
  if (settings_.lms)
    control |= kCtrlLmsEnable;
  if (!settings_.band_search)
    control |= kCtrlForceBand;
  if (settings_.trim)
    control |= kCtrlTrimEnable;
  runner_.write_register(kCtrl, control);
}

// Run whole reference cycles and log the status after each
void LoopSession::run(long cycles) {
  for (long k = 0; k < cycles; ++k) {
    runner_.run_cycles(1);
    log_.push_back({status(), runner_.outputs().band, runner_.outputs().wide});
  }
}

bool LoopSession::run_until_state(int wanted, long timeout) {
  for (long k = 0; k < timeout; ++k) {
    if (sequencer_state() == wanted)
      return true;
    run(1);
  }
  return sequencer_state() == wanted;
}

// Write CHANNEL and return the reference edge that takes it
long LoopSession::write_channel(const Channel& channel) {
  runner_.write_register(registers::kChannelInt, channel.n_int);
  runner_.write_register(registers::kChannelFrac, channel.fraction);
  settings_.channel = channel;
  return runner_.reference_edges() - 1;
}

void LoopSession::set_dapd(bool on) {
  settings_.dapd = on;
  write_control();
}

void LoopSession::clear_loss_of_lock() {
  runner_.write_register(registers::kStatus, status::kLossOfLock);
}

std::vector<double> LoopSession::frequencies(long first, long count) const {
  const std::vector<CycleRecord>& records = runner_.records();
  if (first < 0 || first + count > static_cast<long>(records.size()))
    throw std::runtime_error("frequency record shorter than asked");
  std::vector<double> values;
  for (long k = first; k < first + count; ++k)
    values.push_back(records[static_cast<std::size_t>(k)].mean_frequency);
  return values;
}

std::vector<double> LoopSession::errors(long first, long count) const {
  const std::vector<CycleRecord>& records = runner_.records();
  if (first < 0 || first + count > static_cast<long>(records.size()))
    throw std::runtime_error("error record shorter than asked");
  std::vector<double> values;
  for (long k = first; k < first + count; ++k)
    values.push_back(records[static_cast<std::size_t>(k)].error);
  return values;
}

}  // namespace gladyn
