// Unit tests of the loop model
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "filter.h"
#include "jitter.h"
#include "logic.h"
#include "loop_analysis.h"
#include "loop_runner.h"
#include "measure.h"
#include "params.h"

using namespace gladyn;

namespace {

int failures = 0;

void check(bool good, const std::string& what) {
  std::printf("  %s %s\n", good ? "ok  " : "FAIL", what.c_str());
  if (!good)
    ++failures;
}

void check_near(double actual, double expected, double tolerance, const std::string& what) {
  bool good = std::abs(actual - expected) <= tolerance;
  char line[256];
  std::snprintf(line, sizeof line, "%s: %.9g, expected %.9g within %.3g", what.c_str(), actual, expected, tolerance);
  check(good, line);
}

std::string cases_dir() {
  return GLADYN_CASES_DIR;
}

Params synthetic() {
  return read_params(cases_dir() + "/model_synthetic.params");
}

// Stub logic with fixed outputs and a modulus list
class StubLogic : public Logic {
public:
  LogicOutputs fixed;
  std::vector<int> moduli;
  std::function<double()> clock;
  std::vector<double> divider_rises;
  std::vector<double> divider_falls;
  std::vector<double> prescaler_edges;
  std::vector<int> modulus_before_rise;

  LogicOutputs eval(const LogicInputs& inputs) override {
    double now = clock ? clock() : 0.0;
    if (inputs.div && !last_.div) {
      divider_rises.push_back(now);
      modulus_before_rise.push_back(fixed.p);
      if (!moduli.empty())
        fixed.p = moduli[next_++ % moduli.size()];
    }
    if (!inputs.div && last_.div)
      divider_falls.push_back(now);
    if (inputs.presc != last_.presc)
      prescaler_edges.push_back(now);
    last_ = inputs;
    return fixed;
  }

private:
  LogicInputs last_;
  std::size_t next_ = 0;
};

StubLogic stub_at(int band, int ip) {
  StubLogic logic;
  logic.fixed.p = 19;
  logic.fixed.band = band;
  logic.fixed.ip = ip;
  return logic;
}

double total_charge(const Params& params, const FilterState& state) {
  return params.c_shunt * state.v_control + params.c_loop * state.v_cap;
}

// Control voltage at which band 21 runs at exactly 19 f_ref
double exact_ratio_volts(const Params& params) {
  return params.bands[21].inverse(19.0 * params.f_ref);
}

std::string synthetic_text() {
  std::ifstream file(cases_dir() + "/model_synthetic.params");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// The synthetic file with every line of a key dropped, or one line replaced
std::string edited(const std::string& drop, const std::string& old_line = "", const std::string& new_line = "") {
  std::istringstream stream(synthetic_text());
  std::ostringstream out;
  for (std::string line; std::getline(stream, line);) {
    if (!drop.empty() && line.rfind(drop + " ", 0) == 0)
      continue;
    out << (!old_line.empty() && line == old_line ? new_line : line) << "\n";
  }
  return out.str();
}

void expect_text_refused(const std::string& text, const std::string& what) {
  try {
    parse_params(text, "edited");
    check(false, what + " was accepted");
  } catch (const ParamsError& error) {
    check(true, what + " refused: " + error.what());
  }
}

void expect_text_error(const std::string& text, const std::string& needle, const std::string& what) {
  try {
    parse_params(text, "edited");
    check(false, what + " was accepted");
  } catch (const ParamsError& error) {
    std::string message = error.what();
    check(message.find(needle) != std::string::npos, what + " refused: " + message);
  }
}

void expect_params_error(const std::string& file, const std::string& needle) {
  try {
    read_params(cases_dir() + "/" + file);
    check(false, file + " was accepted");
  } catch (const ParamsError& error) {
    std::string message = error.what();
    check(message.find(needle) != std::string::npos, file + " refused: " + message);
  }
}

// Parameter files

void test_params_good() {
  Params params = synthetic();
  check(params.corner == "tt" && params.source == "schematic", "corner and source");
  check_near(params.r_zero, 21e3, 0.0, "R_Z");
  check_near(params.c_loop, 10e-12, 0.0, "C_L");
  check_near(params.c_shunt, 0.67e-12, 0.0, "C_F");
  check_near(params.r_wide, 7e3, 0.0, "R_WIDE");
  check_near(params.band_frequency(21, 0.325), 1.48e9 + 0.155e9 * 21, 1.0, "band 21 at 0.325 V");
  check_near(params.band_frequency(3, 0.6), 1.48e9 + 0.155e9 * 3 + 0.9e9 * 0.275, 1.0, "band 3 beyond its end");
  check_near(params.pump[9].narrow_up, 20e-6, 1e-12, "narrow up current at code 9");
  check_near(params.pump[9].wide_dn, 180e-6, 1e-12, "wide down current at code 9");
  check_near(params.bbpd_threshold_s[1], -2.4e-12, 0.0, "bbpd threshold after late");
  check_near(params.preset_level(3), 0.45, 0.0, "preset level for 11");
  check_near(params.bias_relax.share, 0.05, 0.0, "bias relaxation share");
  check_near(params.bias_relax.tau_s, 40e-6, 0.0, "bias relaxation time constant");
}

void test_params_bias_relax() {
  expect_text_error(edited("bias_relax"), "missing key bias_relax", "a file without bias_relax");
  expect_text_error(edited("", "bias_relax 0.05 40e-6", "bias_relax 0.05 4e-5x"), "'4e-5x' is not a number", "a garbled time constant");
  expect_text_error(edited("", "bias_relax 0.05 40e-6", "bias_relax 0.05"), "expected 2 fields", "bias_relax with one field");
  expect_text_error(edited("", "bias_relax 0.05 40e-6", "bias_relax 0.05 40e-6 1"), "expected 2 fields", "bias_relax with three fields");
  expect_text_error(edited("", "bias_relax 0.05 40e-6", "bias_relax -1 40e-6"), "share must lie above -1", "a share of -1");
  expect_text_error(edited("", "bias_relax 0.05 40e-6", "bias_relax 0.05 0"), "time constant must be positive", "a zero time constant");
  expect_text_error(synthetic_text() + "bias_relax 0.05 40e-6\n", "given twice", "bias_relax given twice");
  Params negative = parse_params(edited("", "bias_relax 0.05 40e-6", "bias_relax -0.02 1e-6"), "edited");
  check_near(negative.bias_relax.share, -0.02, 0.0, "a ring slow at the bypass's opening is read");
}

void test_params_bad() {
  expect_params_error("model_missing_key.params", "missing key tau_ad_s");
  expect_params_error("model_unknown_key.params", "unknown key");
  expect_params_error("model_garbled_number.params", "55e-1x2");
  expect_params_error("model_absent.params", "cannot be read");
  std::string one_band;
  std::ifstream file(cases_dir() + "/model_synthetic.params");
  std::stringstream text;
  text << file.rdbuf();
  std::istringstream lines(text.str());
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("band ", 0) != 0 || line.rfind("band 21 ", 0) == 0)
      one_band += line + "\n";
  Params single = parse_params(one_band, "one band");
  check(single.has_band(21) && !single.has_band(20), "a file with band 21 alone is read");
  try {
    require_every_band(single);
    check(false, "a file with one band passed the rows' check");
  } catch (const ParamsError& error) {
    check(std::string(error.what()).find("band 0") != std::string::npos,
          std::string("the rows refuse one band: ") + error.what());
  }
  try {
    single.band_frequency(20, 0.325);
    check(false, "an absent band gave a frequency");
  } catch (const ParamsError& error) {
    check(true, std::string("an absent band is refused: ") + error.what());
  }
  try {
    parse_params("corner tt\nband 0 0.2:1e9\n", "inline");
    check(false, "one-point band accepted");
  } catch (const ParamsError& error) {
    check(true, std::string("one-point band refused: ") + error.what());
  }
}

// Filter and tail

void test_filter_constant_current() {
  Params params = synthetic();
  FilterValues values{params.c_shunt, params.c_loop, params.tail_pole_hz};
  FilterState start{0.30, 0.28, 0.31};
  double current = 20e-6;
  double dt = 5e-9;
  FilterState exact = FilterSegment(values, start, current, params.r_zero, std::nullopt).at(dt);

  // Integrate the same equations with RK4
  double r = params.r_zero;
  double omega = 2 * M_PI * params.tail_pole_hz;
  auto slope = [&](const std::array<double, 3>& x) {
    double through_r = (x[0] - x[1]) / r;
    return std::array<double, 3>{(current - through_r) / params.c_shunt, through_r / params.c_loop,
                                 omega * (x[0] - x[2])};
  };
  std::array<double, 3> x{start.v_control, start.v_cap, start.v_tail};
  int steps = 50000;
  double h = dt / steps;
  for (int i = 0; i < steps; ++i) {
    auto k1 = slope(x);
    std::array<double, 3> y;
    for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * h * k1[j];
    auto k2 = slope(y);
    for (int j = 0; j < 3; ++j) y[j] = x[j] + 0.5 * h * k2[j];
    auto k3 = slope(y);
    for (int j = 0; j < 3; ++j) y[j] = x[j] + h * k3[j];
    auto k4 = slope(y);
    for (int j = 0; j < 3; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
  }
  check_near(exact.v_control, x[0], 1e-9, "vctrl after 5 ns at 20 uA against RK4");
  check_near(exact.v_cap, x[1], 1e-9, "C_L node after 5 ns against RK4");
  check_near(exact.v_tail, x[2], 1e-9, "tail after 5 ns against RK4");

  // Charge and the steady drop across R_Z
  check_near(total_charge(params, exact) - total_charge(params, start), current * dt, 1e-22, "charge I t");
  FilterState late = FilterSegment(values, start, current, params.r_zero, std::nullopt).at(1e-6);
  double drop = current * params.r_zero * params.c_loop / (params.c_loop + params.c_shunt);
  check_near(late.v_control - late.v_cap, drop, 1e-9, "steady drop I R C_L / (C_L + C_F)");
}

void test_tail_pole() {
  Params params = synthetic();
  StubLogic logic = stub_at(21, 9);
  logic.fixed.preset = true;
  logic.fixed.preset_sel = 2;
  LoopRunner runner(params, logic, {0.30, 0.30, 0.30});
  double tau = 1.0 / (2 * M_PI * params.tail_pole_hz);
  runner.run_until(tau);
  check_near(runner.filter_state().v_tail, 0.45 - 0.15 / std::exp(1.0), 1e-12, "tail one time constant after a step");

  double t = 3e-9;
  runner.run_until(t);
  double kvco = 0.9e9;
  double expected = params.band_frequency(21, 0.45) * t - kvco * 0.15 * tau * (1 - std::exp(-t / tau));
  check_near(runner.ring_phase(), expected, 1e-6, "ring cycles through the tail pole after 3 ns");
}

// Ring and dividers

void test_ring_constant_vctrl() {
  Params params = synthetic();
  StubLogic logic = stub_at(21, 9);
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  logic.clock = [&] { return runner.now(); };
  runner.hold_filter(0.325);
  runner.run_until(40e-9);

  double f = params.band_frequency(21, 0.325);
  const auto& rises = logic.divider_rises;
  check(rises.size() > 5, "divider edges seen: " + std::to_string(rises.size()));
  check_near(rises[3] - rises[2], 19 / f, 1e-16, "divider period 19 / f");
  check_near(logic.divider_falls[3] - rises[3], 9.5 / f, 1e-16, "divider high for half a period");
  check_near(logic.prescaler_edges[5] - logic.prescaler_edges[4], 4 / f, 1e-16, "prescaler toggles every 4 cycles");
  check_near(rises[0], 10 / f + params.divider_delay_s, 1e-16, "first edge after 10 cycles and the divider delay");
  check_near(runner.records()[4].mean_frequency, f, 10.0, "mean frequency of reference cycle 4");
}

// Ring cycles with fast high, then after it falls, against the closed form
void test_bias_lag() {
  Params params = synthetic();
  params.bias_relax = {0.05, 50e-9};
  double f = params.band_frequency(21, 0.325);
  double share = params.bias_relax.share;
  double tau = params.bias_relax.tau_s;

  StubLogic logic = stub_at(21, 9);
  logic.fixed.fast = true;
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  runner.hold_filter(0.325);
  runner.follow_bias(true);
  double opened = 20e-9;
  runner.run_until(opened);
  check_near(runner.ring_phase(), f * (1 + share) * opened, 1e-6, "cycles in 20 ns with fast high, 5 % fast");

  // Open the bypass
  logic.fixed.fast = false;
  runner.read_register(0);
  double start = runner.ring_phase();
  double dt = 100e-9;
  runner.run_until(opened + dt);
  double expected = f * (dt + share * tau * -std::expm1(-dt / tau));
  check_near(runner.ring_phase() - start, expected, 1e-6, "cycles in 100 ns after fast falls, relaxing over 50 ns");
  double from = 84e-9 - opened;
  double mean = f * (1 + share * tau / 4e-9 * (std::exp(-from / tau) - std::exp(-(from + 4e-9) / tau)));
  check_near(runner.records()[20].mean_frequency, mean, f * 1e-9, "mean frequency of reference cycle 20, 64 ns after fast falls");

  // A second bypass sets the offset again
  logic.fixed.fast = true;
  runner.read_register(0);
  start = runner.ring_phase();
  runner.run_until(opened + dt + 10e-9);
  check_near(runner.ring_phase() - start, f * (1 + share) * 10e-9, 1e-6, "cycles in 10 ns of a second bypass");

  // Without the lag the table's frequency holds whatever fast does
  StubLogic plain = stub_at(21, 9);
  plain.fixed.fast = true;
  LoopRunner settled(params, plain, {0.325, 0.325, 0.325});
  settled.hold_filter(0.325);
  settled.run_until(opened);
  plain.fixed.fast = false;
  settled.read_register(0);
  settled.run_until(opened + dt);
  check_near(settled.ring_phase(), f * (opened + dt), 1e-6, "cycles in 120 ns with the lag off");
}

// The table's end holds the ring when its reach is limited
void test_table_reach() {
  Params params = synthetic();
  for (bool limited : {false, true}) {
    StubLogic logic = stub_at(21, 9);
    LoopRunner runner(params, logic, {0.6, 0.6, 0.6});
    runner.hold_filter(0.6);
    runner.limit_ring_to_table(limited);
    runner.run_until(40e-9);
    double f = params.band_frequency(21, limited ? 0.5 : 0.6);
    check_near(runner.ring_phase(), f * 40e-9, 1e-6,
               std::string("cycles in 40 ns at 0.6 V, ") + (limited ? "held at 0.5 V" : "extrapolated"));
  }
}

void test_divider_modulus_ahead() {
  Params params = synthetic();
  StubLogic logic = stub_at(21, 9);
  logic.moduli = {20, 9, 31, 19, 12};
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  logic.clock = [&] { return runner.now(); };
  runner.hold_filter(0.325);
  runner.run_until(60e-9);

  double f = params.band_frequency(21, 0.325);
  const auto& rises = logic.divider_rises;
  check(rises.size() > 6, "divider edges seen: " + std::to_string(rises.size()));
  for (std::size_t j = 0; j + 1 < 6; ++j)
    check_near((rises[j + 1] - rises[j]) * f, logic.modulus_before_rise[j], 1e-6,
               "cycles after edge " + std::to_string(j) + " = p held at that edge");
}

// Phase detectors and pump

double pulse_charge(Params params, double offset, bool wide) {
  StubLogic logic = stub_at(21, 9);
  logic.fixed.wide = wide;
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  runner.place_divider_edge(runner.next_delayed_reference_time() + offset);
  runner.run_until(3.9e-9);
  double before = total_charge(params, runner.filter_state());
  runner.run_until(4.4e-9);
  return total_charge(params, runner.filter_state()) - before;
}

void test_pfd_charge() {
  Params params = synthetic();
  params.pump[9].narrow_dn = 15e-6;
  double fixed = params.pump_fixed_c;
  double late = 20e-6 * 30e-12 + 5e-6 * 55e-12 + fixed;
  double early = -15e-6 * 30e-12 + 5e-6 * 55e-12 + fixed;
  check_near(pulse_charge(params, 30e-12, false), late, 1e-19, "divider 30 ps late: up, reset overlap, fixed charge");
  check_near(pulse_charge(params, -30e-12, false), early, 1e-19, "divider 30 ps early: dn, reset overlap, fixed charge");
}

void test_wide_mode() {
  Params params = synthetic();
  double expected = 180e-6 * 30e-12 + params.pump_fixed_c;
  check_near(pulse_charge(params, 30e-12, true), expected, 1e-19, "wide: 9 I_P from the wide columns");

  // Decay of the drop across R_WIDE after the pulse
  StubLogic logic = stub_at(21, 9);
  logic.fixed.wide = true;
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  runner.place_divider_edge(runner.next_delayed_reference_time() + 30e-12);
  runner.run_until(4.5e-9);
  double first = runner.filter_state().v_control - runner.filter_state().v_cap;
  runner.run_until(5.5e-9);
  double second = runner.filter_state().v_control - runner.filter_state().v_cap;
  double lambda = (1 / params.c_shunt + 1 / params.c_loop) / params.r_wide;
  check_near(std::log(first / second) / 1e-9, lambda, lambda * 1e-6, "drop decays through R_WIDE");
}

// Preset at the voltage where the divider edges repeat every reference period
Params exact_ratio_params() {
  Params params = synthetic();
  params.preset_v[1] = exact_ratio_volts(params);
  return params;
}

StubLogic preset_stub() {
  StubLogic logic = stub_at(21, 9);
  logic.fixed.preset = true;
  logic.fixed.preset_sel = 1;
  return logic;
}

struct DetectorRun {
  Params params = exact_ratio_params();
  StubLogic logic = preset_stub();
  LoopRunner runner;

  explicit DetectorRun(double first_error, int trim_offset = 0)
      : logic(trimmed_stub(params.bbpd_trim_code + trim_offset)),
        runner(params, logic, {params.preset_v[1], params.preset_v[1], params.preset_v[1]}) {
    runner.place_divider_edge(runner.next_delayed_reference_time() + first_error);
  }

  static StubLogic trimmed_stub(int trim) {
    StubLogic stub = preset_stub();
    stub.fixed.trim = trim;
    return stub;
  }
};

void test_dapd() {
  for (double error : {50e-12, -50e-12, 41e-12, -41e-12, 39e-12, -39e-12}) {
    DetectorRun run(error);
    bool expected = std::abs(error) > 40e-12;
    double later = 4.05e-9 + std::max(error, 0.0);
    run.runner.run_until(later + 40e-12 - 1e-13);
    check(!run.runner.inputs().fld, "fld still low 0.1 ps before later edge + tau_AD, error " +
                                        std::to_string(error * 1e12) + " ps");
    run.runner.run_until(later + 40e-12 + 1e-13);
    check(run.runner.inputs().fld == expected,
          "fld " + std::to_string(expected) + " after later edge + tau_AD, error " + std::to_string(error * 1e12) + " ps");
  }

  // Set, then cleared in a cycle within tau_AD
  DetectorRun run(50e-12);
  run.runner.set_reference_offset(45e-12, 1);
  run.runner.run_cycles(3);
  const auto& records = run.runner.records();
  check_near(records[0].error, 50e-12, 1e-16, "cycle 0 error");
  check_near(records[1].error, 5e-12, 1e-16, "cycle 1 error after the 45 ps step");
  check(records[0].fld && !records[1].fld, "fld set in cycle 0 and cleared in cycle 1");
}

void test_detectors_idle_while_held() {
  Params params = synthetic();
  StubLogic logic = stub_at(21, 9);
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  runner.hold_filter(0.325);
  runner.place_divider_edge(runner.next_delayed_reference_time() + 100e-12);
  runner.run_cycles(3);
  check(!runner.inputs().fld && !runner.inputs().early, "fld and early stay low while the bench holds the filter");
  check_near(runner.records()[0].error, 100e-12, 1e-16, "the error is still recorded");
}

void test_bbpd() {
  // Errors -1, -3, -1, +1, -1 ps give late, early, early (hysteresis), late, late (hysteresis)
  std::vector<double> errors = {-1e-12, -3e-12, -1e-12, 1e-12, -1e-12};
  std::vector<bool> expected = {false, true, true, false, false};
  DetectorRun run(errors[0]);
  run.runner.set_reference_offset(errors[0] - errors[1], 1);
  for (std::size_t k = 0; k < errors.size(); ++k) {
    run.runner.run_cycles(1);
    if (k + 2 < errors.size())
      run.runner.set_reference_offset(errors[0] - errors[k + 2], static_cast<long>(k) + 2);
    run.runner.run_until(run.runner.next_reference_time() - 1e-9);
    double error = run.runner.records()[k].error;
    check(std::abs(error - errors[k]) < 1e-16 && run.runner.inputs().early == expected[k],
          "cycle " + std::to_string(k) + ": error " + std::to_string(error * 1e12) + " ps, early " +
              std::to_string(run.runner.inputs().early));
  }
}

void run_bbpd_sequence(const std::vector<double>& errors, const std::vector<bool>& expected, int trim_offset) {
  DetectorRun run(errors[0], trim_offset);
  if (errors.size() > 1)
    run.runner.set_reference_offset(errors[0] - errors[1], 1);
  for (std::size_t k = 0; k < errors.size(); ++k) {
    run.runner.run_cycles(1);
    if (k + 2 < errors.size())
      run.runner.set_reference_offset(errors[0] - errors[k + 2], static_cast<long>(k) + 2);
    run.runner.run_until(run.runner.next_reference_time() - 1e-9);
    double error = run.runner.records()[k].error;
    check(std::abs(error - errors[k]) < 1e-16 && run.runner.inputs().early == expected[k],
          "trim " + std::to_string(trim_offset) + " codes from the measured one, cycle " + std::to_string(k) +
              ": error " + std::to_string(error * 1e12) + " ps, early " + std::to_string(run.runner.inputs().early));
  }
}

void test_bbpd_trim() {
  // Three codes up raise both thresholds by 3 ps (to +0.6 after late, +3 after early)
  run_bbpd_sequence({0.5e-12, 2e-12, 3.5e-12}, {true, true, false}, 3);
  // Two codes down lower them to -4.4 and -2 ps, so -3 ps reads late
  run_bbpd_sequence({-3e-12, -5e-12}, {false, true}, -2);
}

void test_dtc_code() {
  Params params = synthetic();
  check_near(params.dtc_delay(0), 50e-12, 1e-18, "code 0");
  check_near(params.dtc_delay(128), 145e-12, 1e-18, "code 128 between measured codes 0 and 256");
  check_near(params.dtc_delay(384), 0.5 * (240e-12 + 428.88e-12), 1e-18, "code 384");

  StubLogic logic = stub_at(21, 9);
  logic.fixed.code = 128;
  LoopRunner runner(params, logic, {0.325, 0.325, 0.325});
  runner.run_cycles(3);
  const auto& records = runner.records();
  check_near(records[0].delayed_time - records[0].reference_time, 50e-12, 1e-16, "edge 0 uses the code held at reset");
  check_near(records[1].delayed_time - records[1].reference_time, 145e-12, 1e-16,
             "edge 1 uses the code held from the falling edge");
}

void test_preset() {
  Params params = synthetic();
  for (int select = 0; select < 4; ++select) {
    StubLogic logic = stub_at(21, 9);
    logic.fixed.preset = true;
    logic.fixed.preset_sel = select;
    LoopRunner runner(params, logic, {0.30, 0.27, 0.30});
    runner.run_until(12e-9);
    const FilterState& state = runner.filter_state();
    double level = params.preset_v[select >= 2 ? 2 : select];
    check(state.v_control == level && state.v_cap == level,
          "preset_sel " + std::to_string(select) + " holds both nodes at " + std::to_string(level) + " V");
  }
}

// Linearised loop and worst-case picks

void test_loop_gain() {
  Params params = synthetic();
  std::array<int, kBands> codes;
  codes.fill(9);
  std::vector<LoopRow> rows = loop_rows(params, codes);
  check(rows.size() == 34, "bands 6 to 22 in both modes: " + std::to_string(rows.size()) + " rows");
  check(rows.front().point.band == 6 && rows.back().point.band == 22, "first band 6, last band 22");
  check_near(rows.back().point.frequency, 4.8e9, 1.0, "band 22 centre clipped to 4.8 GHz");

  const LoopRow* band21 = nullptr;
  for (const LoopRow& row : rows)
    if (row.point.band == 21 && !row.point.wide)
      band21 = &row;
  check_near(band21->margins.crossover_hz, 2978629.43, 3.0, "band 21 narrow crossover");
  check_near(band21->margins.phase_margin_deg, 56.874984, 1e-4, "band 21 narrow phase margin");
  double at = band21->margins.crossover_hz;
  check_near(std::abs(open_loop_gain(params, band21->point, at)), 1.0, 1e-9, "|G| = 1 at crossover");
  check_near(std::arg(open_loop_gain(params, band21->point, at)) * 180 / M_PI,
             open_loop_phase_deg(params, band21->point, at), 1e-9, "phase sum matches arg G");
  check_near(band21->margins.zero_ratio, at * 2 * M_PI * 21e3 * 10e-12, 1e-9, "zero ratio");
}

void test_picks() {
  Labelled a{5.0, "a"}, b{3.0, "b"};
  check(least({a, b}).where == "b" && least({b, a}).where == "b", "least in both orders");
  Labelled inside_near{3.4, "near"}, inside_far{4.0, "far"};
  check(nearest_limit({inside_near, inside_far}, 3.2, 4.8).where == "near" &&
            nearest_limit({inside_far, inside_near}, 3.2, 4.8).where == "near",
        "nearest a limit in both orders");
  Labelled outside{5.0, "outside"}, close{3.3, "close"};
  check(nearest_limit({outside, close}, 3.2, 4.8).where == "outside" &&
            nearest_limit({close, outside}, 3.2, 4.8).where == "outside",
        "furthest outside in both orders");
  Labelled low{2.0, "low"}, high{4.9, "high"};
  check(nearest_limit({low, high}, 3.2, 4.8).where == "low" && nearest_limit({high, low}, 3.2, 4.8).where == "low",
        "the one further outside, below against above");
}

// Closed-loop measures

template <typename Call>
void expect_measure_error(Call call, const std::string& what) {
  try {
    call();
    check(false, what + " was accepted");
  } catch (const MeasureError& error) {
    check(true, what + " refused: " + error.what());
  }
}

void test_settling_time() {
  // Ten samples at 1 then thirty at 0: the last window touching a 1 starts at sample 9
  std::vector<double> falling(10, 1.0);
  falling.resize(40, 0.0);
  check_near(settling_time(falling, 2.0, 4, 0.0, 0.1), 28.0, 1e-12, "settles at the end of window 10, period 2");

  // The same approach from below, and towards a target of 1 from above
  std::vector<double> rising(10, -1.0);
  rising.resize(40, 0.0);
  check_near(settling_time(rising, 2.0, 4, 0.0, 0.1), 28.0, 1e-12, "approach from below");
  std::vector<double> above(10, 3.0);
  above.resize(40, 1.0);
  check_near(settling_time(above, 1.0, 4, 1.0, 0.1), 14.0, 1e-12, "target 1 approached from above");

  // A window leaving the tolerance late sets the time
  std::vector<double> late(40, 0.0);
  late[25] = 1.0;
  check_near(settling_time(late, 1.0, 5, 0.0, 0.1), 31.0, 1e-12, "a late excursion counts");
  check_near(settling_time(std::vector<double>(40, 0.05), 1.0, 5, 0.0, 0.1), 5.0, 1e-12,
             "inside from the start: one window");
  check_near(largest_window_error({0.0, 0.0, 4.0, 0.0, 0.0, -8.0}, 2, 0.0), 4.0, 1e-12,
             "largest window error, negative excursion larger");
  check_near(largest_window_error({0.0, 0.0, -8.0, 0.0, 0.0, 4.0}, 2, 0.0), 4.0, 1e-12,
             "largest window error, the other order");

  expect_measure_error([] { settling_time({}, 1.0, 4, 0.0, 0.1); }, "empty record");
  expect_measure_error([] { settling_time({1.0, 0.0, 0.0}, 1.0, 4, 0.0, 0.1); }, "record shorter than the window");
  expect_measure_error([] { settling_time({0.0, NAN, 0.0, 0.0, 0.0}, 1.0, 2, 0.0, 0.1); }, "NaN sample");
  expect_measure_error([] { settling_time(std::vector<double>(10, 1.0), 1.0, 2, 0.0, 0.1); }, "never settles");
  expect_measure_error([] { settling_time(std::vector<double>(10, 0.0), 1.0, 0, 0.0, 0.1); }, "empty window");
}

std::vector<double> tones(std::size_t count, const std::vector<std::pair<double, double>>& parts) {
  std::vector<double> phase(count, 0.0);
  for (std::size_t k = 0; k < count; ++k)
    for (const auto& [amplitude, frequency] : parts)
      phase[k] += amplitude * std::sin(2 * M_PI * frequency * static_cast<double>(k) + 0.3);
  return phase;
}

void test_phase_deviation() {
  std::vector<double> phase = phase_deviation({19.2e9 / 4, 4.8e9 + 250e3, 4.8e9}, 250e6, 19.2);
  check(phase.size() == 4, "one phase more than frequencies");
  check_near(phase[1], 0.0, 1e-12, "on channel: no phase");
  check_near(phase[2], 2 * M_PI * 1e-3, 1e-12, "250 kHz high for one cycle: 1e-3 cycle");
  check_near(phase[3], 2 * M_PI * 1e-3, 1e-12, "then held");
  check_near(phase_deviation({4.8e9 - 250e3}, 250e6, 19.2)[1], -2 * M_PI * 1e-3, 1e-12, "low frequency, negative");
  expect_measure_error([] { phase_deviation({}, 250e6, 19.2); }, "no frequencies");
  expect_measure_error([] { phase_deviation({4.8e9, NAN}, 250e6, 19.2); }, "NaN frequency");
}

void test_spur() {
  // A = 0.01 rad between two bins gives 20 log10(0.005) = -46.02 dBc
  Spur spur = largest_spur(tones(4096, {{0.01, 0.1237}}));
  check_near(spur.dbc, 20 * std::log10(0.005), 0.02, "single tone between bins");
  check_near(spur.cycles_per_sample, 0.1237, 2.0 / 4096, "single tone frequency");

  // A ramp and an offset change nothing
  std::vector<double> tilted = tones(4096, {{0.01, 0.1237}});
  for (std::size_t k = 0; k < tilted.size(); ++k)
    tilted[k] += 3.0 + 0.002 * static_cast<double>(k);
  check_near(largest_spur(tilted).dbc, 20 * std::log10(0.005), 0.02, "tone on a ramp");

  // The larger of two tones in both orders
  Spur first = largest_spur(tones(2048, {{0.004, 0.05}, {0.001, 0.31}}));
  Spur second = largest_spur(tones(2048, {{0.001, 0.05}, {0.004, 0.31}}));
  check_near(first.cycles_per_sample, 0.05, 2.0 / 2048, "larger tone at 0.05 picked");
  check_near(second.cycles_per_sample, 0.31, 2.0 / 2048, "larger tone at 0.31 picked");
  check_near(first.dbc, 20 * std::log10(0.002), 0.02, "larger tone's level, first order");
  check_near(second.dbc, 20 * std::log10(0.002), 0.02, "larger tone's level, second order");

  expect_measure_error([] { largest_spur({}); }, "empty phase");
  expect_measure_error([] { largest_spur(std::vector<double>(32, 0.0)); }, "too short a phase");
  expect_measure_error([] {
    std::vector<double> phase = tones(1024, {{0.01, 0.1}});
    phase[500] = NAN;
    largest_spur(phase);
  }, "NaN phase");
  expect_measure_error([] { largest_spur(std::vector<double>(1024, 0.5)); }, "flat phase with no spur");
}

void test_residual() {
  Residual above = residual_about_mean({1.0, 3.0, 2.0, 2.0});
  check_near(above.mean, 2.0, 1e-15, "mean of 1, 3, 2, 2");
  check_near(above.largest, 1.0, 1e-15, "largest residual 1");
  Residual below = residual_about_mean({-1.0, -1.0, -1.0, -5.0});
  check_near(below.mean, -2.0, 1e-15, "mean of a negative set");
  check_near(below.largest, 3.0, 1e-15, "largest residual below the mean");
  check_near(residual_about_mean({-5.0, -1.0, -1.0, -1.0}).largest, 3.0, 1e-15, "the other order");
  check_near(residual_about_mean({0.0, 4.0, 0.0, 0.0}).largest, 3.0, 1e-15, "largest residual above the mean");
  expect_measure_error([] { residual_about_mean({}); }, "empty residual");
  expect_measure_error([] { residual_about_mean({1.0, INFINITY}); }, "infinite residual");
}

void test_largest_pick() {
  Labelled a{0.4, "a"}, b{0.9, "b"};
  check(largest({a, b}).where == "b" && largest({b, a}).where == "b", "largest in both orders");
  Labelled low{-52.0, "low"}, high{-48.0, "high"};
  check(largest({low, high}).where == "high" && largest({high, low}).where == "high",
        "largest of two negative levels in both orders");
  try {
    largest({});
    check(false, "largest of nothing accepted");
  } catch (const std::runtime_error&) {
    check(true, "largest of nothing refused");
  }
}

}  // namespace

// Noise and jitter

// A loop whose gain is set by the pump current alone, tail pole and shunt capacitor removed
Params jitter_params(double pump) {
  Params params = synthetic();
  params.tail_pole_hz = 0.0;
  params.c_shunt = 1e-18;
  for (PumpCurrents& currents : params.pump)
    currents = {pump, pump, 9 * pump, 9 * pump};
  return params;
}

// A flat table of value over the whole sweep, in the model's log-log form
LinearTable flat(double value) {
  return LinearTable({3.0, 9.0}, {std::log10(value), std::log10(value)});
}

// A table rising as f^2 from value at 1 Hz
LinearTable rising(double value) {
  return LinearTable({3.0, 9.0}, {std::log10(value) + 6.0, std::log10(value) + 18.0});
}

void silence(Params& params) {
  for (LinearTable* table : {&params.noise.ring, &params.noise.bias_ivco, &params.noise.bias_vt, &params.noise.filter,
                             &params.noise.pump, &params.noise.dtc})
    *table = flat(1e-60);
}

void test_noise_params() {
  Params params = synthetic();
  check(params.noise.present() && params.noise.band == 22, "noise items read, band 22");
  check_near(std::pow(10.0, params.noise.ring.value(std::log10(1e6))), 100.0, 1e-9, "ring table at 1 MHz");
  check_near(std::pow(10.0, params.noise.ring.value(std::log10(1e4))), 1e4, 1e-6, "ring table log-log between points");
  check_near(std::pow(10.0, params.noise.pump.value(std::log10(1e7))), 1e-23, 1e-32, "pump table");
  check_near(std::pow(10.0, params.noise.bias_ivco.value(std::log10(1e3))), 1e4, 1e-6, "ivco's bias table");
  check_near(std::pow(10.0, params.noise.bias_vt.value(std::log10(1e3))), 2.5e3, 1e-6, "vt's bias table");
  check_near(std::pow(10.0, params.noise.bias_vt.value(std::log10(1e8))), 0.4, 1e-9, "vt's bias table, flat part");
  expect_text_refused(edited("noise_dtc"), "a file without its DTC noise table");
  expect_text_refused(edited("noise_bias_ivco"), "a file without ivco's bias table");
  expect_text_refused(edited("noise_bias_vt"), "a file without vt's bias table");
  expect_text_refused(edited("", "noise_bias_vt 1e3 2.5e3", "noise_bias 1e3 2.5e3"), "the single bias table");
  expect_text_refused(edited("", "noise_bias_vt 1e6 4e-1", "noise_bias_vt 1e6 4e-1 1"), "a bias line with three fields");
  expect_text_refused(edited("isf_rms"), "a file without isf_rms");
  expect_text_refused(edited("", "noise_cp 1e6 1e-23", "noise_cp 1e6 1e-2x"), "a garbled noise value");
  expect_text_refused(edited("", "noise_cp 1e6 1e-23", "noise_cp 1e6"), "a noise line with one field");
  expect_text_refused(edited("", "noise_cp 1e6 1e-23", "noise_cp 1e2 1e-23"), "noise frequencies that do not ascend");
  expect_text_refused(edited("", "noise_cp 1e6 1e-23", "noise_cp 1e6 0"), "a zero PSD");
  std::string without = edited("noise_band");
  for (const char* key : {"noise_vctrl", "isf_rms", "isf_mean", "noise_ring", "noise_bias_ivco", "noise_bias_vt",
                          "noise_filter", "noise_cp", "noise_dtc"}) {
    std::istringstream stream(without);
    std::ostringstream out;
    for (std::string line; std::getline(stream, line);)
      if (line.rfind(std::string(key) + " ", 0) != 0)
        out << line << "\n";
    without = out.str();
  }
  Params none = parse_params(without, "without noise");
  check(!none.noise.present(), "a file without any noise item reads, and holds no noise");
  std::array<int, kBands> codes{};
  codes.fill(9);
  try {
    jitter_estimate(none, codes, 0.0);
    check(false, "jitter computed without noise runs");
  } catch (const std::runtime_error& error) {
    check(true, std::string("jitter refused without noise runs: ") + error.what());
  }
}

void test_jitter_known() {
  std::array<int, kBands> codes{};
  codes.fill(9);
  double band = kJitterHigh - kJitterLow;
  double output = 2.0 * M_PI * kJitterOutput;

  // A very fast loop passes reference-side noise whole over the band
  Params fast = jitter_params(1.0);
  silence(fast);
  fast.noise.dtc = flat(1e-28);
  JitterResult dtc = jitter_estimate(fast, codes, 0.0);
  double expected = std::sqrt(1e-28 * band) * 1e12;
  check_near(dtc.source_ps[static_cast<int>(NoiseSource::kDtc)], expected, 0.01 * expected, "flat DTC delay noise");
  check_near(dtc.total_ps, expected, 0.01 * expected, "total of the DTC alone");
  fast.noise.dtc = flat(2e-28);
  double doubled = jitter_estimate(fast, codes, 0.0).total_ps;
  check(doubled > 1.3 * expected, "twice the DTC's PSD raises the jitter by the root of 2");

  // Pump noise over its on-time share, referred to the PFD and multiplied by N
  silence(fast);
  fast.noise.pump = flat(1e-20);
  JitterResult pump = jitter_estimate(fast, codes, 0.0);
  double share = fast.pfd_reset_s * fast.f_ref;
  double ratio = kJitterOutput / fast.f_ref;
  double pump_ps = std::sqrt(1e-20 * share * band) * 2.0 * M_PI / 1.0 * ratio / output * 1e12;
  check_near(pump.source_ps[static_cast<int>(NoiseSource::kPump)], pump_ps, 0.01 * pump_ps, "flat pump noise");

  // A very slow loop passes ring noise whole; S_f rising as f^2 gives a flat phase PSD
  Params slow = jitter_params(1e-15);
  silence(slow);
  slow.noise.ring = rising(1e-10);
  JitterResult ring = jitter_estimate(slow, codes, 0.0);
  double ring_ps = std::sqrt(1e-10 * band) / output * 1e12;
  check_near(ring.source_ps[static_cast<int>(NoiseSource::kRing)], ring_ps, 0.01 * ring_ps, "ring noise, open loop");
  // The bias path's two nodes, unequal so that a factor of 2 or a swap shows
  slow.noise.ring = flat(1e-60);
  slow.noise.bias_ivco = rising(2e-10);
  slow.noise.bias_vt = rising(8e-10);
  double ivco_ps = std::sqrt(2e-10 * band) / output * 1e12;
  double vt_ps = std::sqrt(8e-10 * band) / output * 1e12;
  double bias_ps = std::sqrt(ivco_ps * ivco_ps + vt_ps * vt_ps);
  JitterResult bias = jitter_estimate(slow, codes, 0.0);
  check_near(bias.source_ps[static_cast<int>(NoiseSource::kBiasIvco)], ivco_ps, 0.01 * ivco_ps,
             "bias noise at ivco, open loop");
  check_near(bias.source_ps[static_cast<int>(NoiseSource::kBiasVt)], vt_ps, 0.01 * vt_ps, "bias noise at vt, open loop");
  check_near(bias.bias_ps, bias_ps, 0.01 * bias_ps, "bias path by root sum of squares of its two nodes");
  check_near(bias.total_ps, bias_ps, 0.01 * bias_ps, "total of the bias path alone");
  double ivco_pn = phase_noise(slow, bias.loop, NoiseSource::kBiasIvco, 1e6);
  double vt_pn = phase_noise(slow, bias.loop, NoiseSource::kBiasVt, 1e6);
  check_near(vt_pn / ivco_pn, 4.0, 0.01, "vt's phase noise four times ivco's at 1 MHz");
  check_near(phase_noise_total(slow, bias.loop, 1e6), ivco_pn + vt_pn, 1e-3 * (ivco_pn + vt_pn),
             "both bias nodes in the total phase noise");
  check(source_name(NoiseSource::kBiasIvco) == "bias_ivco" && source_name(NoiseSource::kBiasVt) == "bias_vt",
        "bias sources named by their nodes");

  // Sources and the residual add by their squares
  slow.noise.ring = rising(1e-10);
  JitterResult both = jitter_estimate(slow, codes, 0.3);
  check_near(both.total_ps, std::sqrt(ring_ps * ring_ps + bias_ps * bias_ps + 0.09), 0.01 * both.total_ps,
             "ring, bias and residual by root sum of squares");

  // The loop's high-pass removes ring noise well inside the crossover
  Params locked = jitter_params(20e-6);
  JitterLoop loop = jitter_loop(locked, codes);
  double inside = phase_noise(locked, loop, NoiseSource::kRing, 10e3) * 10e3 * 10e3;
  double open = std::pow(10.0, locked.noise.ring.value(std::log10(10e3)));
  check(inside < 0.01 * open, "the loop suppresses ring noise at 10 kHz");
  double outside = phase_noise(locked, loop, NoiseSource::kRing, 90e6) * 90e6 * 90e6;
  double open_far = std::pow(10.0, locked.noise.ring.value(std::log10(90e6)));
  check_near(outside / open_far, 1.0, 0.1, "ring noise passes far above the crossover");
}

void test_band_rms() {
  // A sine of amplitude A at a known bin has rms A / sqrt(2) inside the band and none outside
  std::vector<double> phase(1024);
  double rate = 250e6;
  for (std::size_t i = 0; i < phase.size(); ++i)
    phase[i] = 0.02 * std::sin(2.0 * M_PI * 40.0 * i / 1024.0) + 1e-3 * i;
  double in_band = band_rms(phase, rate, 1e6, 100e6);
  check_near(in_band, 0.02 / std::sqrt(2.0), 1e-4, "sine inside the band, ramp removed");
  check_near(band_rms(phase, rate, 20e6, 100e6), 0.0, 1e-4, "sine below the band");
  try {
    band_rms(std::vector<double>(4, 0.0), rate, 1e6, 100e6);
    check(false, "a short record gave a band rms");
  } catch (const std::runtime_error&) {
    check(true, "a short record is refused");
  }
}

int main() {
  const std::vector<std::pair<const char*, void (*)()>> tests = {
      {"params_good", test_params_good},
      {"params_bad", test_params_bad},
      {"params_bias_relax", test_params_bias_relax},
      {"filter_constant_current", test_filter_constant_current},
      {"tail_pole", test_tail_pole},
      {"ring_constant_vctrl", test_ring_constant_vctrl},
      {"bias_lag", test_bias_lag},
      {"table_reach", test_table_reach},
      {"divider_modulus_ahead", test_divider_modulus_ahead},
      {"pfd_charge", test_pfd_charge},
      {"wide_mode", test_wide_mode},
      {"dapd", test_dapd},
      {"detectors_idle_while_held", test_detectors_idle_while_held},
      {"bbpd", test_bbpd},
      {"bbpd trim", test_bbpd_trim},
      {"dtc_code", test_dtc_code},
      {"preset", test_preset},
      {"loop_gain", test_loop_gain},
      {"picks", test_picks},
      {"settling_time", test_settling_time},
      {"phase_deviation", test_phase_deviation},
      {"spur", test_spur},
      {"residual", test_residual},
      {"largest_pick", test_largest_pick},
      {"noise_params", test_noise_params},
      {"jitter_known", test_jitter_known},
      {"band_rms", test_band_rms},
  };
  for (const auto& [name, run] : tests) {
    std::printf("%s\n", name);
    try {
      run();
    } catch (const std::exception& error) {
      std::printf("  FAIL %s threw: %s\n", name, error.what());
      ++failures;
    }
  }
  std::printf("failures = %d\n", failures);
  return failures == 0 ? 0 : 1;
}
