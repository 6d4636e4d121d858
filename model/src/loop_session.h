// Loop around the Verilated logic
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "loop_runner.h"
#include "params.h"
#include "registers.h"
#include "verilated_control.h"

namespace gladyn {

constexpr double kCentreVolts = 0.325;

namespace state {
constexpr int kReset = 0;
constexpr int kBias = 1;
constexpr int kSearch = 2;
constexpr int kClosed = 3;
constexpr int kLms = 4;
constexpr int kLocked = 5;
}  // namespace state

namespace status {
constexpr int kLocked = 1 << 0;
constexpr int kLossOfLock = 1 << 1;
constexpr int kSearchFail = 1 << 2;
constexpr int kCalFail = 1 << 3;
constexpr int kMonitorFail = 1 << 4;
constexpr int kStateShift = 5;
constexpr int kLockTimeout = 1 << 8;
}  // namespace status

struct Channel {
  int n_int = 19;
  int fraction = 13107;

  double ratio() const { return n_int + fraction / 65536.0; }
  double hertz(double f_ref) const { return ratio() * f_ref; }
  std::string name(double f_ref) const;
};

Channel channel_at(double hertz, double f_ref);
int band_nearest(const Params& params, double hertz, double volts);
int prescaler_count(const Params& params, int band, double volts);

struct StartSettings {
  Channel channel;
  bool band_search = true;
  int band = 16;
  std::optional<int> gain;
  std::optional<int> bias_wait;
  bool scale_gain = true;
  bool dapd = true;
  bool lms = true;
  bool trim = true;
  bool bias_lag = true;
  bool ring_within_table = false;
};

struct CycleStatus {
  int status = 0;
  int band = 0;
  bool wide = false;
};

class LoopSession {
public:
  explicit LoopSession(const Params& params);

  void start(const StartSettings& settings);
  void run(long cycles);
  bool run_until_state(int wanted, long timeout);
  long write_channel(const Channel& channel);
  void set_dapd(bool on);
  void clear_loss_of_lock();

  int read(int address) { return runner_.read_register(address); }
  int status() { return read(registers::kStatus); }
  int sequencer_state() { return (status() >> status::kStateShift) & 7; }
  int found_band() { return (read(registers::kBand) >> 8) & 31; }
  int gain() { return read(registers::kDtcGain); }

  long edge() const { return runner_.reference_edges(); }
  const std::vector<CycleStatus>& log() const { return log_; }
  std::vector<double> frequencies(long first, long count) const;
  std::vector<double> errors(long first, long count) const;
  LoopRunner& runner() { return runner_; }
  const Params& params() const { return params_; }

private:
  void write_control();

  const Params& params_;
  VerilatedControl logic_;
  LoopRunner runner_;
  StartSettings settings_;
  int fld_hold_ = 0;
  std::vector<CycleStatus> log_;
};

}  // namespace gladyn
