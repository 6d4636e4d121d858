// Event-driven loop
#include "loop_runner.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gladyn {

namespace {

constexpr int kDividerLowest = 8;
constexpr int kDividerHighest = 31;

}  // namespace

LoopRunner::LoopRunner(const Params& params, Logic& logic, const FilterState& start, const RunnerOptions& options)
    : params_(params),
      logic_(logic),
      ring_(params),
      filter_values_{params.c_shunt, params.c_loop, params.tail_pole_hz},
      options_(options),
      filter_(start) {
  evaluate();

  // Start the reference and the divider
  next_rise_time_ = options_.first_reference_edge;
  schedule(next_rise_time_, EventKind::reference_rise, 0);
  schedule(options_.first_reference_edge, EventKind::frequency_sample, 0);
  divider_target_ = options_.first_divider_phase;
  divider_fall_target_ = divider_target_ - 0.5 * outputs_.p;
}

// Public controls

void LoopRunner::run_until(double stop) {
  while (true) {
    double next_time = queue_.empty() ? std::numeric_limits<double>::infinity() : queue_.top().time;
    double limit = std::min(next_time, stop);
    FilterSegment present = segment();

    // Find the next ring edge before the next timed event
    auto [target, edge] = next_ring_target();
    double dt = ring_.time_to_advance(present, outputs_.band, now_, target - ring_phase_, limit - now_);
    if (dt <= limit - now_) {
      filter_ = present.at(dt);
      now_ += dt;
      ring_phase_ = target;
      handle_ring(edge);
      continue;
    }

    advance(present, limit - now_);
    if (next_time > stop)
      return;
    Event event = queue_.top();
    queue_.pop();
    handle(event);
  }
}

void LoopRunner::run_cycles(long count) {
  long last = next_edge_ + count;
  while (next_edge_ < last)
    run_until(next_rise_time_);
}

void LoopRunner::write_register(int address, int data) {
  inputs_.reg_addr = static_cast<std::uint8_t>(address);
  inputs_.reg_wdata = static_cast<std::uint16_t>(data);
  inputs_.reg_write = true;
  evaluate();
  run_until(next_rise_time_);
  inputs_.reg_write = false;
  evaluate();
}

int LoopRunner::read_register(int address) {
  inputs_.reg_addr = static_cast<std::uint8_t>(address);
  evaluate();
  return outputs_.reg_rdata;
}

void LoopRunner::set_reset(bool asserted) {
  inputs_.rst_n = !asserted;
  evaluate();
}

// The next rising edge is already queued, so an offset can start one edge later at the earliest.
void LoopRunner::set_reference_offset(double offset, long from_edge) {
  if (from_edge <= next_edge_)
    throw std::logic_error("reference offset must start after the queued edge " + std::to_string(next_edge_));
  reference_offset_ = offset;
  offset_from_edge_ = from_edge;
}

void LoopRunner::follow_bias(bool on) {
  ring_.bias().follow(on);
}

void LoopRunner::limit_ring_to_table(bool on) {
  ring_.limit_to_table(on);
}

void LoopRunner::hold_filter(std::optional<double> level) {
  hold_level_ = level;
  if (level)
    filter_ = {*level, *level, filter_.v_tail};
}

// Count the divider so that its next output edge falls at the given time
// The phase is taken from the ring's present trajectory, so the detectors are
// cleared first and the pump is off until the next edge reaches them.
void LoopRunner::place_divider_edge(double time) {
  clear_detectors();
  FilterSegment present = segment();
  double advance = ring_.phase_advance(present, outputs_.band, now_, time - params_.divider_delay_s - now_);
  if (!(advance > 0.0))
    throw std::logic_error("divider edge must lie after the present time and the divider delay");
  divider_target_ = ring_phase_ + advance;
  divider_fall_target_ = divider_target_ - 0.5 * outputs_.p;
  divider_fall_pending_ = inputs_.div;
}

// Drop the detectors' state and their queued decisions
void LoopRunner::clear_detectors() {
  up_ = dn_ = reset_pending_ = false;
  up_edge_ = -1;
  ++detector_epoch_;
  inputs_.fld = false;
  evaluate();
}

// Hold the divider output low from now on while the ring runs
void LoopRunner::stall_divider() {
  divider_stalled_ = true;
  divider_target_ = std::numeric_limits<double>::infinity();
  divider_fall_pending_ = false;
  if (inputs_.div)
    schedule(now_ + params_.divider_delay_s, EventKind::divider_fall);
}

double LoopRunner::next_delayed_reference_time() const {
  return next_rise_time_ + params_.dtc_delay(held_code_);
}

double LoopRunner::pump_current() const {
  const PumpCurrents& row = params_.pump.at(static_cast<std::size_t>(std::clamp(outputs_.ip, 0, kPumpCodes - 1)));
  double source = outputs_.wide ? row.wide_up : row.narrow_up;
  double sink = outputs_.wide ? row.wide_dn : row.narrow_dn;
  return (up_ ? source : 0.0) - (dn_ ? sink : 0.0);
}

// Filter and ring state

std::optional<double> LoopRunner::forced_level() const {
  if (hold_level_)
    return hold_level_;
  if (outputs_.preset)
    return params_.preset_level(outputs_.preset_sel);
  return std::nullopt;
}

FilterSegment LoopRunner::segment() const {
  double resistance = outputs_.wide ? params_.r_wide : params_.r_zero;
  return FilterSegment(filter_values_, filter_, pump_current(), resistance, forced_level());
}

void LoopRunner::advance(const FilterSegment& present, double dt) {
  if (dt <= 0.0)
    return;
  ring_phase_ += ring_.phase_advance(present, outputs_.band, now_, dt);
  filter_ = present.at(dt);
  now_ += dt;
}

std::pair<double, LoopRunner::RingEdge> LoopRunner::next_ring_target() const {
  std::pair<double, RingEdge> next{divider_target_, RingEdge::divider_rise};
  if (divider_fall_pending_ && divider_fall_target_ < next.first)
    next = {divider_fall_target_, RingEdge::divider_fall};
  if (options_.prescaler_events && prescaler_target_ < next.first)
    next = {prescaler_target_, RingEdge::prescaler};
  return next;
}

void LoopRunner::handle_ring(RingEdge edge) {
  switch (edge) {
    case RingEdge::divider_rise:
      divider_ring_edge();
      break;
    case RingEdge::divider_fall:
      divider_fall_pending_ = false;
      schedule(now_ + params_.divider_delay_s, EventKind::divider_fall);
      break;
    case RingEdge::prescaler:
      prescaler_target_ += 4.0;
      inputs_.presc = !inputs_.presc;
      evaluate();
      break;
  }
}

// Take the modulus held at this edge for the next divider cycle
void LoopRunner::divider_ring_edge() {
  int modulus = outputs_.p;
  if (modulus < kDividerLowest || modulus > kDividerHighest)
    throw std::runtime_error("divider modulus " + std::to_string(modulus) + " from the logic, outside 8 to 31");
  divider_target_ = ring_phase_ + modulus;
  divider_fall_target_ = ring_phase_ + 0.5 * modulus;
  divider_fall_pending_ = true;
  schedule(now_ + params_.divider_delay_s, EventKind::divider_rise);
}

// Timed events

void LoopRunner::schedule(double time, EventKind kind, long edge, bool flag) {
  queue_.push({time, sequence_++, kind, edge, flag});
}

void LoopRunner::handle(const Event& event) {
  switch (event.kind) {
    case EventKind::reference_rise:
      on_reference_rise(event.edge);
      break;
    case EventKind::reference_fall:
      on_reference_fall(event.edge);
      break;
    case EventKind::delayed_reference:
      on_delayed_reference(event.edge);
      break;
    case EventKind::divider_rise:
      on_divider(true);
      break;
    case EventKind::divider_fall:
      on_divider(false);
      break;
    case EventKind::pfd_reset:
      if (event.edge == detector_epoch_)
        on_pfd_reset();
      break;
    case EventKind::dapd_update:
      if (event.edge == detector_epoch_) {
        inputs_.fld = event.flag;
        evaluate();
      }
      break;
    case EventKind::frequency_sample:
      on_frequency_sample(event.edge);
      break;
  }
}

void LoopRunner::evaluate() {
  outputs_ = logic_.eval(inputs_);
  ring_.bias().set_fast(outputs_.fast, now_);
}

CycleRecord& LoopRunner::record(long edge) {
  if (edge >= static_cast<long>(records_.size()))
    records_.resize(static_cast<std::size_t>(edge) + 1);
  return records_[static_cast<std::size_t>(edge)];
}

void LoopRunner::on_reference_rise(long edge) {
  inputs_.clk_ref = true;
  evaluate();
  record(edge).reference_time = now_;
  schedule(now_ + params_.dtc_delay(held_code_), EventKind::delayed_reference, edge);
  schedule(now_ + 0.5 * params_.t_ref(), EventKind::reference_fall, edge);

  // Queue the next edge with its phase offset
  next_edge_ = edge + 1;
  double offset = next_edge_ >= offset_from_edge_ ? reference_offset_ : 0.0;
  next_rise_time_ = options_.first_reference_edge + next_edge_ * params_.t_ref() + offset;
  schedule(next_rise_time_, EventKind::reference_rise, next_edge_);
}

// Hold the code for the next delayed edge and log the cycle's flags
void LoopRunner::on_reference_fall(long edge) {
  inputs_.clk_ref = false;
  evaluate();
  held_code_ = outputs_.code;
  CycleRecord& cycle = record(edge);
  cycle.fld = inputs_.fld;
  cycle.wide = outputs_.wide;
}

void LoopRunner::on_delayed_reference(long edge) {
  record(edge).delayed_time = now_;
  if (!up_) {
    up_ = true;
    up_time_ = now_;
    up_edge_ = edge;
  }
  if (up_ && dn_ && !reset_pending_)
    on_pfd_pair();
}

void LoopRunner::on_divider(bool level) {
  if (level && divider_stalled_)
    return;
  inputs_.div = level;
  evaluate();
  if (!level)
    return;
  if (!dn_) {
    dn_ = true;
    dn_time_ = now_;
  }
  if (up_ && dn_ && !reset_pending_)
    on_pfd_pair();
}

// Decide the detectors at the later of the two edges
void LoopRunner::on_pfd_pair() {
  reset_pending_ = true;
  double error = dn_time_ - up_time_;
  if (up_edge_ >= 0) {
    CycleRecord& cycle = record(up_edge_);
    cycle.divider_time = dn_time_;
    cycle.error = error;
  }

  // Keep the detectors idle while the bench holds the filter
  // A held start then begins like the transistor runs, with fld low and no
  // wide-mode hold left over from the unaligned edges of the wait.
  if (hold_level_) {
    schedule(now_ + params_.pfd_reset_s, EventKind::pfd_reset, detector_epoch_);
    return;
  }

  // Bang-bang flop with its hysteresis and trim
  double threshold = (last_early_ ? params_.bbpd_threshold_s[0] : params_.bbpd_threshold_s[1]) +
                     (outputs_.trim - params_.bbpd_trim_code) * params_.bbpd_trim_step_s;
  last_early_ = error < threshold;
  inputs_.early = last_early_;
  evaluate();

  schedule(now_ + params_.tau_ad_s, EventKind::dapd_update, detector_epoch_, std::abs(error) > params_.tau_ad_s);
  schedule(now_ + params_.pfd_reset_s, EventKind::pfd_reset, detector_epoch_);
}

void LoopRunner::on_pfd_reset() {
  up_ = dn_ = reset_pending_ = false;
  if (!forced_level())
    filter_.v_control += params_.pump_fixed_c / params_.c_shunt;
}

void LoopRunner::on_frequency_sample(long edge) {
  sampled_phase_.push_back(ring_phase_);
  if (edge > 0)
    record(edge - 1).mean_frequency = (ring_phase_ - sampled_phase_[edge - 1]) * params_.f_ref;
  schedule(options_.first_reference_edge + (edge + 1) * params_.t_ref(), EventKind::frequency_sample, edge + 1);
}

}  // namespace gladyn
