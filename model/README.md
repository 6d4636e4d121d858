# Loop model

The model is an event-driven simulator of the synthesizer loop around the Verilated `gladyn_ctrl`. Events are the reference edges, the DTC's delayed edges, the divider and prescaler edges, the PFD reset, the DAPD and bang-bang decisions and every change of the logic's outputs. Between two events the pump current is constant, so the filter is advanced in closed form, and the ring's phase is the integral of f(band, v_tail) over the tail voltage's exact trajectory.

## Building

You build the model from the repository root with CMake and run its tests with ctest:

```
cmake -S model -B build/model
cmake --build build/model -j2
ctest --test-dir build/model --output-on-failure
```

The logic is taken from `rtl/` (`GLADYN_RTL_DIR`), and the build stops when `rtl/gladyn_ctrl.sv` is missing. Verilator is found through its own CMake package.

## Commands

| Command | Prints |
|---|---|
| `gladyn_model rows PARAMS` | The linearised loop of every band whose window of 0.20 to 0.45 V reaches into 2.4 to 4.8 GHz, in narrow and wide mode, then `pm_deg`, `fc_narrow_mhz`, `fc_wide_mhz`, `zero_ratio` and `pole_ratio`, then the closed-loop figures and the jitter estimate (below) |
| `gladyn_model step PARAMS [options]` | `edge K ERROR_S FLD WIDE` for each reference edge after the loop closes |
| `gladyn_model lms PARAMS --band B` | The LMS case of `rows` (N = 19.2, G preset 10 % high) in the forced band B, for a file that holds only that band: `bbpd_offset_ps`, `bbpd_trim_code`, `bbpd_trimmed_offset_ps`, `lms_gain_error_pct` and `lms_residual_ps` |
| `gladyn_model ip-table PARAMS` | The pump code table's reset value for `rtl/regs.sv`: each band whose window reaches into 2.4 to 4.8 GHz takes the code whose narrow crossover lies nearest 3 MHz, and every other band its nearest such neighbour's code |
| `gladyn_model logic-bench PARAMS` | `case NAME: pass` or `case NAME: FAIL` with its figures for each case, then `failures = N` |

Every command exits non-zero on any error, and a figure that cannot be computed is an error. `rows` still prints the figures it could compute, names the missing one as `not computed` and gives the reason on stderr. `logic-bench` exits non-zero when a case fails.

`rows` places each band at the centre of its window, clipped into 2.4 to 4.8 GHz, and takes Kvco from the band's table there. I_P is the mean of the pump's up and down currents at the band's code in IP_TABLE, read from the logic after reset. The open-loop gain contains the filter, the ring's tail pole and half a reference period of delay. Of the phase margins the least is printed, and of the crossovers and ratios the one nearest a limit or furthest outside it (crossover 2.4 to 3.6 MHz narrow and 7.2 to 10.8 MHz wide, ratios 3.2 to 4.8). Each figure names the band and mode that gave it.

`step` resets the logic, writes CTRL for a preset start with a forced band, then BAND, DTC_GAIN, CHANNEL and a BIAS_WAIT of 16 cycles, and starts the sequence. The filter is held at `--vctrl` until the sequencer releases the preset, and the detectors stay idle meanwhile. On the next falling reference edge the divider is placed so that its first edge follows the first delayed reference edge by `--first-error`.

| Option | Meaning | Default |
|---|---|---|
| `--band` | forced band | the band nearest the channel at `--vctrl` |
| `--vctrl` | starting vctrl and C_L voltage (V) | the middle preset level |
| `--gain` | DTC_GAIN, 10.6 fixed point | 19232 |
| `--n-int`, `--fraction` | channel | 19, 13107 |
| `--fld-hold` | FLD_HOLD (cycles) | 34 |
| `--first-error` | first divider edge less the first delayed reference edge (s) | 0 |
| `--step`, `--step-cycle` | reference phase step (s) and the edge it starts at | 100e-12, 5 |
| `--cycles` | reference edges printed | 100 |

## Closed-loop figures

The closed-loop figures of `rows` run the Verilated logic around the loop. Every run starts from a reset, writes CHANNEL and a G preset and starts the sequence, with the ring's bias taken as settled (no `bias_relax` lag). The G preset is the reset value of DTC_GAIN scaled by the reset channel's N over the new N, because a start loads the preset without the rescale that a channel write applies. A frequency is judged as the mean over a sliding window of 20 reference cycles, and a lock time ends with the first window after which every window of the record stays within 100 kHz of the channel.

| Figure | Run | Reported |
|---|---|---|
| `hop_lock_us` | In the bands nearest 2.4, 3.6 and 4.8 GHz at 0.325 V, the sequence with the band forced and LMS locks 50 MHz below (above) the band's frequency at 0.325 V, rounded to a multiple of f_ref/20. CHANNEL is then written 100 MHz up (down) and 20 us are recorded. Three more cases start on an integer channel, the one nearest each of those outputs for which a band holds it and a channel 100 MHz from it (towards the output where 2.4 to 4.8 GHz allows) between 0.20 and 0.45 V, in the band of those whose centre lies nearest the two channels' midpoint. A case that repeats one of the six is run once. | The longest lock time from the CHANNEL write, each printed as it is measured. A hop fails when locked falls in any cycle of its record |
| `hop_ratio` | The same hops with CTRL.dapd_en cleared just before the write | The largest ratio of the lock time with the discriminator to the time without |
| `monitor_error_pct` | Cold start with band search at N = 9.6, 14.4 and 19.2, then two whole monitor windows in LOCKED | The largest abs(MONITOR_COUNT - 128 N) / 128 N in percent, with MONITOR_FLD of each case |
| `frac_spur_dbc` | Cold start at N = 9.6, 14.4, 19 + 1/32 and 19.2, 8,000 cycles after LOCKED, then 4,096 cycles recorded | The largest spur of the ring's phase at the ideal reference instants less N cycles per reference cycle, with a flat-top window and a straight line removed, as 20 log10(A/2) for a phase modulation of A rad |
| `bbpd_offset_ps` | Cold start at N = 19.2 with G preset 10 % above its ideal and the trim adapting, 8,000 cycles after LOCKED, then 1,000 cycles recorded | The mean PFD error (divider edge less delayed reference edge) less the mean of the bang-bang flop's two thresholds at the untrimmed code |
| `bbpd_trim_code`, `bbpd_trimmed_offset_ps` | The same run | BBPD_TRIM at the end, and the mean PFD error less the threshold at that code |
| `lms_gain_error_pct` | The same run | G in use against 64 times the DTC code whose delay exceeds code 0's by one VCO period, in percent |
| `lms_residual_ps` | The same run | The largest PFD error about its mean over the last 1,000 cycles |

The spur search skips the six lowest bins, which the window's main lobe at zero covers, so tones below 1.5/1,024 of f_ref are not seen.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so `rows` estimates the jitter from the noise runs' sensitivities and device noise, and every line it prints says so. The loop is the narrow loop of `noise_band` locked at 4.8 GHz (N = 19.2), with Kvco from the band's table at its lock voltage and I_P the mean narrow current at the band's IP_TABLE code. G(f) is the open-loop gain of the phase margin rows.

| Source | Output phase noise (one-sided, rad^2/Hz) |
|---|---|
| ring, bias_ivco, bias_vt | S_f / f^2 / abs(1 + G)^2 |
| filter | Kvco^2 S_v / f^2 times the tail pole's response / abs(1 + G)^2 |
| cp | S_i (pfd_reset_s f_ref) (2 pi / I_P)^2 N^2 abs(G / (1 + G))^2 |
| dtc | S_t (2 pi 4.8 GHz)^2 abs(G / (1 + G))^2 |

Each source is integrated from 10 kHz to 100 MHz and printed as `jitter_ring_ps`, `jitter_bias_ivco_ps`, `jitter_bias_vt_ps`, `jitter_filter_ps`, `jitter_cp_ps` and `jitter_dtc_ps`. `jitter_bias_ps` is the root sum of squares of the bias path's two nodes. `jitter_residual_ps` is the ring's phase at the reference instants over the same band, from a cold start at N = 19.2 after LMS (8,000 cycles after LOCKED, 4,096 cycles recorded, a straight line removed). `jitter_ps` is the root sum of squares of the six sources and the residual. `pn_100k_dbc`, `pn_1m_dbc` and `pn_10m_dbc` give the total single-sideband phase noise at three offsets, and the `pn_curve` lines give it five points a decade, in total and by source, for `scripts/plots.py`.

## Logic bench

`logic-bench` closes the logic's loops around the model and judges each case from the registers, the logic's outputs and the model's records. A case that cannot be set up fails with the reason.

| Case | Run | Pass |
|---|---|---|
| `cold_start_2g4`, `cold_start_3g6`, `cold_start_4g8` | Cold start with band search at N = 9.6, 14.4 and 19.2, the reset BIAS_WAIT and the ring's bias lag | search_fail and cal_fail low, the found band's count at 0.325 V within one count of the band nearest the target, locked and the LMS state seen, G moved from its preset, every 20-cycle mean frequency over the last 1,000 cycles within 100 kHz |
| `ring_moved_search` | Cold start at N = 19.2 with BIAS_WAIT written to 1,100 cycles, so the search counts the ring just after fast falls, a share of at least 0.045 and the ring held at its table's ends. The case runs five time constants of the lag after the first search | The first band's counts at the 0.20 and 0.45 V presets, with the ring settled, miss the target. At the end the sequencer is in LOCKED after two or more searches in a band whose settled counts hold the target, with cal_fail, search_fail and lock_timeout low and the frequency within 100 kHz |
| `search_unreachable` | Cold start with a band search for 1 % above band 31 at 0.45 V, and 1 % below band 0 at 0.20 V when that needs N of 8 or more | search_fail raised for each channel run |
| `dtc_short` | DTC table scaled to 95 % of one VCO period at N = 19.2, G preset from reset | cal_fail raised within 120,000 cycles |
| `dtc_short_preset_high` | The same DTC with G preset 5 % under the rail | cal_fail raised within 120,000 cycles |
| `hop_no_false_loss` | Cold start at 3.6 GHz, then a 100 MHz hop towards the found band's centre, which must lie inside the band's counted reach, with 20 us recorded | Sticky loss_of_lock 0, no SEARCH state, band unchanged, locked at the end, the frequency settled |
| `stalled_divider` | Lock at N = 19.2, then the divider held low for 200 cycles | locked drops, sticky loss_of_lock set, wide raised |
| `integer_dwell` | Lock at N_int + 0.2 in the band nearest 4.8 GHz, then 5,100 cycles at N_int, then a hop to N_int + 0.4 | G unchanged over the last 5,000 cycles of the dwell, no loss of lock, locked at the end, the frequency settled |
| `out_of_reach_search` | Lock at 3.6 GHz, then a channel 100 MHz beyond BAND_COUNT_HIGH | SEARCH within 4 cycles of the write, a new band without search_fail, LOCKED again and the frequency within 100 kHz |
| `integer_start_gain_high`, `integer_start_gain_low` | Cold start with band search at N = 10 with G preset 48 % above and 58 % below its ideal, as the reset preset lies at ss and ff, then 2,000 cycles in LOCKED and a hop to N = 9.6 with 20 us recorded | The LMS state seen, G within 3 % of its ideal at LOCKED, the hop's lock time within 1 us and locked high in every cycle of the record |
| `near_integer_above_14`, `near_integer_below_15` | Lock with band search at N = 14 + 256/65536 and 14 + 65280/65536, where the trim holds, then 20,000 cycles from the first cycle in LOCKED with G read every 100 cycles | G within 5 % of its ideal at LOCKED and at every reading, and sticky loss_of_lock never set from the start |
| `trim_moves_2g4` | Lock with band search at N = 9.6, then 20,000 cycles in LOCKED, the last 1,000 recorded | BBPD_TRIM differs from its reset code and lies within one code of the centring code, the code whose threshold (the mean of the flop's two) lies nearest the mean PFD error of the record. The trim's band of 112 to 144 early cycles a window lets it rest one code from the centre |

G's ideal is 64 times the DTC code whose delay exceeds code 0's by one VCO period, as in `lms_gain_error_pct`. The cases near an integer ratio start from the reset G scaled to the channel, like every start, and so enter LOCKED with whatever error the LMS state has left.

`scripts/logic_bench.py` runs `logic-bench` on `tests/cases/model_tt.params` (or `--params`) and the Icarus reset test of `gladyn_ctrl`, and closes with one `failures = N` and one `reset_unknowns = N` line. It builds nothing, so you build the model first. The tools' own count lines are relayed without their equals sign.

## Parameter file

One item a line in SI units, with `#` starting a comment. Every key is required (bands as below), and an unknown key, a repeated key or a field that is not a number stops the model.

| Key | Fields |
|---|---|
| `corner`, `source` | names |
| `vdd`, `f_ref` | volts, hertz |
| `filter` | R_Z, C_L, C_F, R_WIDE |
| `band` | band number, then V:F pairs with V ascending (32 lines; a file for `step` may hold only its band, and `rows` needs all 32) |
| `tail_pole_hz` | the single pole from vctrl to the tail current with the transfer's phase lag at 10 MHz, 0 for none |
| `bias_relax` | the ring frequency's offset from its settled value as the bias filter's bypass opens, as a share (positive when the ring runs fast and then falls, above -1), and the time constant of its decay (s) |
| `pump` | code, narrow up, narrow down, wide up, wide down (16 lines) |
| `pump_fixed_c` | charge left on vctrl at each PFD reset (C) |
| `dtc` | code and delay from the reference input, two or more lines |
| `tau_ad_s`, `pfd_reset_s`, `divider_delay_s` | seconds |
| `bbpd_threshold_s` | threshold after an early decision, after a late one |
| `bbpd_trim_s` | threshold step per trim code (s) and the trim code at which `bbpd_threshold_s` was measured |
| `preset_v` | preset levels for preset_sel 00, 01 and 1x |
| `noise_band`, `noise_vctrl` | band and control voltage of the noise runs, where the ring serves 4.8 GHz |
| `isf_rms`, `isf_mean` | rms and mean of the ring's impulse sensitivity at outp (rad/C) |
| `noise_ring` | frequency and the ring cells' frequency noise (Hz, Hz^2/Hz), two or more lines |
| `noise_bias_ivco` | frequency and the frequency noise of the ring's mirror gate ivco, df/d(ivco) squared times its noise voltage (Hz, Hz^2/Hz) |
| `noise_bias_vt` | frequency and the frequency noise of the V-to-I's output vt, (Kvco over dvt/dvctrl) squared times its noise voltage (Hz, Hz^2/Hz) |
| `noise_filter` | frequency and the loop filter's open-circuit noise voltage at vctrl (Hz, V^2/Hz) |
| `noise_cp` | frequency and the pump's output noise current with up and down on (Hz, A^2/Hz) |
| `noise_dtc` | frequency and the delay noise of the DTC's output edge (Hz, s^2/Hz) |

The noise items are optional but come all together, and `rows` fails without them. Every PSD is one-sided and positive, with frequencies ascending. The band and DTC tables are interpolated linearly and extended with their end slopes. The noise tables are interpolated the same way in log frequency and log PSD. `tests/cases/model_synthetic.params` is a synthetic set for the tests. `tests/cases/model_tt.params` holds `bias_relax 0.045 5.0e-05` set by hand until the model bench measures it.

## Loop rules

In a cold start the ring's frequency is the band table's times (1 + SHARE) while the logic's fast output is high, and times (1 + SHARE exp(-(t - t_fall) / TAU_S)) after it falls at t_fall, from `bias_relax SHARE TAU_S`. Before the first start the factor is 1. The runs of `rows`, the logic bench's cases that start in lock and `step` take the bias as settled. A case can also hold the ring's frequency at its table's ends, so that no band reaches beyond the window that the band search counts. Without that hold the model extrapolates the table, and a loop can hold lock far outside the window.

The DTC delays each reference edge by the delay of the code held since the previous falling reference edge. The divider counts p ring cycles after each of its edges, p being the logic's output at that edge, and its output follows by the divider delay and stays high for half the count. The prescaler output toggles every four ring cycles. The bang-bang flop's threshold moves by one trim step for each code that the logic's trim output lies above the code at which its thresholds were measured.

The PFD sets up at the delayed reference edge and dn at the divider edge, and clears both a reset pulse after the later one. The pump sources the up current, sinks the down current, and gives their difference while both are on, from the wide columns while wide is high. Each reset adds `pump_fixed_c` to vctrl. At the later edge the bang-bang flop decides early when the divider edge less the delayed reference edge lies below the threshold for its previous decision, and one tau_AD later fld shows whether the error exceeded tau_AD. While preset is asserted vctrl and the C_L node are forced to the level of preset_sel. A bench can stall the divider, which then holds its output low while the ring runs on.
