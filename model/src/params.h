// Model parameters
#pragma once

#include <array>
#include <stdexcept>
#include <string>

#include "table.h"

namespace gladyn {

constexpr int kBands = 32;
constexpr int kPumpCodes = 16;
constexpr int kTrimCodes = 16;

struct ParamsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct PumpCurrents {
  double narrow_up = 0.0;
  double narrow_dn = 0.0;
  double wide_up = 0.0;
  double wide_dn = 0.0;
};

// Noise of the loop's blocks from the model bench's noise runs, one-sided PSD tables
struct NoiseParams {
  int band = -1;
  double vctrl = 0.0;
  double isf_rms = 0.0;
  double isf_mean = 0.0;
  LinearTable ring;    // ring cells' frequency noise, Hz^2/Hz
  LinearTable bias_ivco;  // bias path's frequency noise from the ring's mirror gate ivco, Hz^2/Hz
  LinearTable bias_vt;    // bias path's frequency noise from the V-to-I's output vt, Hz^2/Hz
  LinearTable filter;  // loop filter's open-circuit voltage noise at vctrl, V^2/Hz
  LinearTable pump;    // pump's output noise current with up and down on, A^2/Hz
  LinearTable dtc;     // delay noise of the DTC's edge, s^2/Hz

  bool present() const { return band >= 0; }
};

// Ring frequency's offset when the bias filter's bypass opens, and its decay after
struct BiasRelax {
  double share = 0.0;
  double tau_s = 0.0;
};

struct Params {
  std::string corner;
  std::string source;
  double vdd = 0.0;
  double f_ref = 0.0;

  double r_zero = 0.0;
  double c_loop = 0.0;
  double c_shunt = 0.0;
  double r_wide = 0.0;

  std::array<LinearTable, kBands> bands;
  double tail_pole_hz = 0.0;
  BiasRelax bias_relax;
  std::array<PumpCurrents, kPumpCodes> pump;
  double pump_fixed_c = 0.0;
  LinearTable dtc;
  double tau_ad_s = 0.0;
  double pfd_reset_s = 0.0;
  std::array<double, 2> bbpd_threshold_s{};
  double bbpd_trim_step_s = 0.0;
  int bbpd_trim_code = 0;
  std::array<double, 3> preset_v{};
  double divider_delay_s = 0.0;
  NoiseParams noise;

  double t_ref() const { return 1.0 / f_ref; }
  double band_frequency(int band, double volts) const;
  bool has_band(int band) const;
  double dtc_delay(int code) const { return dtc.value(code); }
  double preset_level(int select) const { return preset_v[select >= 2 ? 2 : select]; }
};

Params read_params(const std::string& path);
void require_every_band(const Params& params);
Params parse_params(const std::string& text, const std::string& origin);

}  // namespace gladyn
