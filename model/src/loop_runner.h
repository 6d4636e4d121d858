// Event-driven loop
#pragma once

#include <limits>
#include <optional>
#include <queue>
#include <vector>

#include "filter.h"
#include "logic.h"
#include "params.h"
#include "ring.h"

namespace gladyn {

constexpr double kNotSeen = std::numeric_limits<double>::quiet_NaN();

struct RunnerOptions {
  double first_reference_edge = 4e-9;
  double first_divider_phase = 10.0;
  bool prescaler_events = true;
};

struct CycleRecord {
  double reference_time = kNotSeen;
  double delayed_time = kNotSeen;
  double divider_time = kNotSeen;
  double error = kNotSeen;
  bool fld = false;
  bool wide = false;
  double mean_frequency = kNotSeen;
};

class LoopRunner {
public:
  LoopRunner(const Params& params, Logic& logic, const FilterState& start, const RunnerOptions& options = {});

  void run_until(double stop);
  void run_cycles(long count);
  void write_register(int address, int data);
  int read_register(int address);
  void set_reset(bool asserted);
  void set_reference_offset(double offset, long from_edge);
  void follow_bias(bool on);
  void limit_ring_to_table(bool on);
  void hold_filter(std::optional<double> level);
  void place_divider_edge(double time);
  void clear_detectors();
  void stall_divider();

  double now() const { return now_; }
  long reference_edges() const { return next_edge_; }
  double next_reference_time() const { return next_rise_time_; }
  double next_delayed_reference_time() const;
  int held_code() const { return held_code_; }
  double ring_phase() const { return ring_phase_; }
  const FilterState& filter_state() const { return filter_; }
  const LogicOutputs& outputs() const { return outputs_; }
  const LogicInputs& inputs() const { return inputs_; }
  const std::vector<CycleRecord>& records() const { return records_; }
  double pump_current() const;

private:
  enum class EventKind {
    reference_rise,
    reference_fall,
    delayed_reference,
    divider_rise,
    divider_fall,
    pfd_reset,
    dapd_update,
    frequency_sample,
  };

  struct Event {
    double time;
    long sequence;
    EventKind kind;
    long edge;
    bool flag;
    bool operator>(const Event& other) const {
      return time != other.time ? time > other.time : sequence > other.sequence;
    }
  };

  enum class RingEdge { divider_rise, divider_fall, prescaler };

  void schedule(double time, EventKind kind, long edge = 0, bool flag = false);
  void handle(const Event& event);
  void handle_ring(RingEdge edge);
  void advance(const FilterSegment& segment, double dt);
  FilterSegment segment() const;
  std::optional<double> forced_level() const;
  std::pair<double, RingEdge> next_ring_target() const;
  void evaluate();
  CycleRecord& record(long edge);

  void on_reference_rise(long edge);
  void on_reference_fall(long edge);
  void on_delayed_reference(long edge);
  void on_divider(bool level);
  void on_pfd_pair();
  void on_pfd_reset();
  void on_frequency_sample(long edge);
  void divider_ring_edge();

  const Params& params_;
  Logic& logic_;
  Ring ring_;
  FilterValues filter_values_;
  RunnerOptions options_;
  LogicInputs inputs_;
  LogicOutputs outputs_;

  double now_ = 0.0;
  FilterState filter_;
  std::optional<double> hold_level_;
  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
  long sequence_ = 0;

  // Reference and DTC
  long next_edge_ = 0;
  double next_rise_time_ = 0.0;
  double reference_offset_ = 0.0;
  long offset_from_edge_ = 0;
  int held_code_ = 0;

  // Ring and dividers
  double ring_phase_ = 0.0;
  double divider_target_ = 0.0;
  double divider_fall_target_ = 0.0;
  bool divider_fall_pending_ = false;
  bool divider_stalled_ = false;
  double prescaler_target_ = 4.0;
  std::vector<double> sampled_phase_;

  // Phase detectors
  bool up_ = false;
  bool dn_ = false;
  bool reset_pending_ = false;
  double up_time_ = 0.0;
  double dn_time_ = 0.0;
  long up_edge_ = -1;
  bool last_early_ = false;
  long detector_epoch_ = 0;

  std::vector<CycleRecord> records_;
};

}  // namespace gladyn
