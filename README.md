# GLADYN

GLADYN is a fractional-N charge-pump frequency synthesizer IP for a frequency-hopping radio. It covers 2.4 to 4.8 GHz from a 250 MHz reference on ASAP7 low-threshold FinFETs at 0.7 V. A digital-to-time converter (DTC) delays each reference edge by the accumulator's residue, so the phase detector sees almost no quantization error. A discriminator-aided phase detector (DAPD) raises FLD while the phase error exceeds tau_AD, and while FLD is held the pump current rises nine times and the filter resistor falls three times, which triples the loop bandwidth at the same phase margin.

This is a pre-layout design on the kit's predictive models. Every block is a hand-written SPICE subcircuit in `circuits/`, and the logic that acts during the closed-loop runs is SystemVerilog in `rtl/`.

```
 ref 250 MHz                                          wide = FLD held (I_P x9, R_Z/3)
   |                                       +----------------- logic <-------------+
   v                                       v                                      |
 [dtc] --ref_dtc--+--> [pfd] --up/dn--> [cp] --vctrl--> [loop_filter] --> [vco] --> [cml2cmos] x2 --> out
   ^ code         +--> [dapd] --fld--> logic                                ^ band    |      |
   |              +--> [bbpd] --early--> logic                              |         |      +--> [prescaler] /8 --> logic
   |                        ^                                               |         v
   +---- logic <--div-------+----------------------- [mmd] 8..31 <----------------------+
```

## Results

Every figure below comes from schematic simulation in ngspice (no layout exists on ASAP7) and names the bench that made it. Unless a row says otherwise, the figures are those of `signoff run signoff/gladyn.toml` in the CI run of commit 8ae35e6 (`.ci/run` in a fresh clone with an empty HOME), the last one in which every bench ended, with the ring, its DAC, replica and V-to-I ten times wider and the bias filter at 56 pF. Its dtc, cp and detector figures repeat those of the CI run of commit 64e9edb exactly. The loop bench's rows come from the later CI run of commit 3e9eac1 with FLD_HOLD 52, in which the model, mismatch and overlap benches' runs shared the core pool and the model benches ran over their 60 minutes (doc/failures.rst). Figures marked "not met" are listed in `signoff/pending`. The CI run of commit a0a8221 (62 minutes, SIGNOFF OPEN), the first in which every bench ended inside its bound, gave again the loop bench's lock, settling, spur, power, offset and agreement figures and the model bench's phase margin, hop, jitter and fractional spur figures that the table gives, and the mismatch and overlap benches' figures at all three corners.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.20 V (GHz) | 1.514 | 1.698 | 1.542 | at most 2.4 | vco bench (benches/vco.sp) |
| Highest frequency, band 31 at 0.45 V (GHz) | 6.378 | 5.454 | 7.493 | at least 4.8 | vco bench |
| Least band overlap | 0.440 | 0.466 | 0.393 | at least 0.25 | vco bench |
| Least band overlap over 20 mismatch seeds of 10 mV (seed, pair) | -5.859 (5, 15-16) | -2.692 (5, 15-16) | -10.501 (5, 15-16) | at least 0.25, not met | overlap bench (scripts/ring_overlap.py), CI run of commit a0a8221, see [Band overlap under mismatch](#band-overlap-under-mismatch) |
| tau_AD less the residual phase error, each at its 3-sigma edge over 20 mismatch seeds, least side (ps) | -63.09 | -33.07 | -55.76 | at least 0, not met | mismatch bench (scripts/mismatch_bench.py), CI run of commit a0a8221 (the same figures as `signoff sim` on commits 286e74d and ed37624), see [Mismatch](#mismatch) |
| Prescaler count error at band 31, 0.45 V | 0 | 0 | 0 | 0 | vco bench (benches/vco_prescaler.sp) |
| Kvco across the window (GHz/V) | 0.94 to 1.01 | 0.68 to 0.72 | 1.14 to 1.34 | 0.9 within 15 % (plan) | vco bench, not met at ss and ff |
| DTC range (ps) | 756.8 | 1047.2 | 570.1 | at least 417 | dtc bench (benches/dtc.sp, fed by the bias block) |
| DTC gain code share at 2.4 / 4.8 GHz | 0.550 / 0.275 | 0.398 / 0.199 | 0.730 / 0.365 | 0.1 to 0.9 | dtc bench |
| DTC extra edges, code sequence of N = 9.6 | 0 | 0 | 0 | 0 | dtc bench |
| DTC missing edges, fixed codes and code sequence of N = 9.6 | 0 | 0 | 0 | 0 | dtc bench (scripts/dtc_bench.py), `signoff sim` on commit 6efb592 |
| DTC INL over codes 0 to G of 2.4 GHz at 250 MHz, from the least-squares line (ps) | 0.261 | 1.682 | 0.923 | at most 3.0 | dtc bench, `signoff sim` on commit 6efb592 |
| Buffer output edges short of a rail or missing, 0.95 and 2.4 GHz | 0 | 0 | 0 | 0 | cml2cmos bench (benches/cml2cmos.sp), `signoff sim` on commit 6efb592 |
| Buffer first-inverter edges short of a rail or missing, 0.95 and 2.4 GHz | 0 | 0 | 0 | 0 | cml2cmos bench, `signoff sim` on commit 6efb592 |
| Divider count errors, every ratio 8 to 31, 5 % below band 0 at 0.20 V (clock GHz) | 0 (1.433) | 0 (1.610) | 0 (1.460) | 0 | mmd bench (scripts/mmd_bench.py) |
| Divider count errors, every ratio 8 to 31, 5 % above band 31 at 0.45 V (clock GHz) | 0 (6.524) | 0 (5.632) | 0 (7.565) | 0 | mmd bench |
| Pump charge step, largest abs(q_n - q_w/9) over vctrl 0.20 to 0.45 V (fC) | 0.0097 | 0.0143 | 0.0191 | at most 0.025 | cp bench (benches/cp_charge.sp, the real PFD, code 9) |
| Pump up/down mismatch, code 9, 0.20 to 0.45 V (%) | 0.23 to 0.32 | 0.55 to 1.38 | 0.16 to 0.22 | 2 (plan) | benches/cp.sp, `scripts/spice_run.py` on commit 329201c |
| PFD reset pulse, least over offsets of -100 to +100 ps (ps) | 55.1 | 73.5 | 43.3 | at least 30 | detectors bench (benches/detectors.sp, ref_dtc from the DTC and div from the divider), `signoff sim signoff/gladyn.toml detectors --corner C` on commit 1ea2d79 (tt, ss) and e4c6f1c (ff) |
| Cycles with fld wrong as the offset steps -100, 0, +100, 0, +20, -20 ps, two cycles each | 0 | 0 | 0 | 0 | detectors bench, judged against the window of the same run |
| tau_AD, window edge with div early / late (ps) | 42.5 / 36.4 | 60.5 / 51.5 | 30.6 / 27.4 | at least 25 | detectors bench, bisected within the run to 3.5 ps |
| Bang-bang threshold at the reset trim code, after early / after late, div less ref_dtc (ps) | -1.50 / -4.40 | -1.40 / -5.43 | -1.41 / -3.25 | -7.5 to 0.8 | detectors bench, bisected within the run to 1.5 ps |
| Bang-bang hysteresis at the reset trim code (ps) | 2.89 | 4.04 | 1.84 | at most 6 | detectors bench |
| Ring's tail current off its settled value as fast falls after 2,048 cycles / at the end of BIAS_WAIT, 24,576 cycles (%) | +0.113 / +0.031 | +0.140 / +0.044 | +0.079 / -0.000 | at most 0.5 at the end (plan) | bias bench (benches/bias.sp), `scripts/spice_run.py` on commit 85803e9 |
| Ring's tail current within 0.5 % of its settled value from (us after power-up) | 4.12 | 5.95 | 2.53 | | bias bench |
| Ring's bias relaxation, time constant (us) / drop across the filter resistor (mV) | 57.1 / 0.039 | 81.6 / 0.084 | 36.8 / 0.022 | | bias bench |
| Loop locked (settling run and transistor run) | 1 | 1 | 1 | 1 | loop bench, FLD_HOLD 52, CI run of commit 3e9eac1 (0 at ss with FLD_HOLD 34 in the CI run of commit 8ae35e6) |
| Pump code of the band at 4.8 GHz (register table) | 10 (band 20) | 10 (band 26) | 7 (band 15) | | loop bench |
| Settling run, last 20 phase errors (ps) / mean frequency error (kHz) | 1.01 / +35.2 | 4.42 / -22.2 | 0.72 / +7.4 | 10 / 100 | loop bench settling run (behavioural ring and divider), FLD_HOLD 52, CI run of commit 3e9eac1: 84, 83 and 100 cycles |
| Transistor run, cycles with fld high | 0 | 0 | 0 | 0 | loop bench transistor run |
| Reference spur at 4.8 GHz (dBc) | -85.7 | -100.3 | -105.2 | at most -32 | loop bench transistor run, Kvco from the ring fit (0.936, 0.668 and 1.220 GHz/V) |
| Power of the analog blocks at 4.8 GHz (mW) | 4.825 | 4.691 | 5.339 | at most 30 (tt) | loop bench transistor run, analog supply; by block in [Power by block](#power-by-block) |
| Bang-bang offset at the reset trim code, lock point less flop threshold (ps) | 3.10 | 6.56 | 2.34 | | loop bench, CI run of commit 3e9eac1 |
| Model against the settling run over the 100 ps step (%) | 8.30 | 6.19 | 11.01 | at most 20 | loop bench (model with the settling run's ring fit) |
| Phase margin, least over every band and mode (deg) | 53.28 | 50.68 | 51.03 | at least 45 | model bench (model) |
| Narrow / wide crossover nearest a limit (MHz) | 3.356 / 10.06 | | | 2.4 to 3.6 / 7.2 to 10.8 (tt) | model bench (model) |
| Crossover over zero / pole over crossover, nearest a limit | 4.428 / 4.405 | | | 3.2 to 4.8 (tt) | model bench (model) |
| Lock after a 100 MHz hop, worst of the six fractional starts and the integer starts (us) | 0.364 | 0.724 | 0.424 | at most 1 | model bench of the CI run of commit 8ba7be5 (model with the Verilated logic, FLD_HOLD 52). The worst of the six fractional starts is that of the CI run of commit a0a8221 at every corner (0.700 us at ss); the ss figure is an integer start (band 23, 4.5 to 4.6 GHz) |
| Monitor error at 2.4, 3.6 and 4.8 GHz, worst (%) | 0.0163 | 0.0244 | 0.0163 | at most 0.2 | model bench (model with the Verilated logic) |
| Integrated jitter at 4.8 GHz, 10 kHz to 100 MHz, after LMS (ps) | 2.175 | 2.407 | 2.232 | at most 5 | model bench (estimate from simulated sensitivities and device noise, see [Jitter estimate](#jitter-estimate)) |
| Fractional spur after LMS, largest (dBc) | -52.57 | -51.58 | -50.02 | at most -35 (stretch) | model bench (model with the Verilated logic) |
| Hop lock time with the discriminator over without | 0.368 | 0.496 | 0.489 | at most 0.5 (stretch) | as the row above (model) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | | | 0 / 0 | logic bench (model at tt, Icarus) |
| Loop closed on behavioural blocks, last 20 phase errors (ps) / frequency error (kHz), FLD_HOLD 34 | 4.38 / -43.5 | | | 10 / 100 | `make behavioural-loop` on commit 5b4fe30, 3 ps step (behavioural blocks) |

The buffer's coupling changed to 5 ns before the ring was widened, and every vco and mmd figure above comes from the widened ring with it.

The dtc bench composes each code's delay from the 32 tap steps, which it reads at the tap chain's own nodes on every edge, and from the fine stage's five bits and code 31 on tap 0, all at 250 MHz (scripts/dtc_bench.py, the bench's post). Codes 15 and 1023 and the five codes of the N = 9.6 sequence check the composition every run, within 0.44, 0.48 and 0.18 ps at tt, ss and ff. The fine stage's full scale is 1.003, 0.910 and 1.096 of a tap, and that sets the INL at ss and ff. The row's 3.0 ps is under half the 6.5 ps that the residual-phase budget gives the DTC at 3 sigma, because the nominal INL adds to the share of mismatch rather than in quadrature, and the mismatch bench will show whether a fine-stage trim or a second LMS coefficient is needed. benches/dtc.sp is generated from benches/dtc.sp.in by `python3 scripts/dtc_bench.py deck benches/dtc.sp.in benches/dtc.sp`.

The cml2cmos bench drives both buffers from a ring-like differential source through the ring's output impedance at 0.95 GHz, below band 0 at every corner and crossing, and at 2.4 GHz, fed by the bias block and loaded by the divider and the prescaler as in synth_ring. Every output edge came after a level within 10 % of the rail it left: the high levels reached at least 0.716, 0.679 and 0.751 V and the low levels at most -0.009 V at tt, ss and ff, with a duty of 0.491 to 0.510. The output alone can't show a coupling that droops, because the inverter chain restores the rails whatever the first inverter does, so the bench judges the first self-biased inverter as well. It reached at least 0.670, 0.622 and 0.708 V and at most 0.025, 0.038 and 0.022 V. The buffer before the change (10 fF and 50 k) also gave full output levels at ff, but its first inverter stayed between 0.089 and 0.617 V at 0.95 GHz, and 15 of its 16 edges there were short.

The loop's rows and its status are described in [Closed loop](#closed-loop) below. `make plots RUN=build/signoff/gladyn` drew the ring's tuning curves (doc/tuning_curves.png), the tt settling run (doc/lock_transient.png) and the tt phase noise by source (doc/phase_noise.png) from the outputs of the CI run of commit 8ae35e6.

![Tuning curves of every band at tt, ss and ff](doc/tuning_curves.png)

![Settling run at tt](doc/lock_transient.png)

## Corner crossings

`make crossings` runs each block's shortest bench once at each crossing of the specification's ranges, outside CI: slow and cold (ss, -40 C), fast and hot at low supply (ff, 125 C, 0.665 V), and the passives 20 % against the transistors (ss with rscale and cscale 0.8, ff with both 1.2). `CROSSING_BENCHES` lists the benches, each either a bench of `signoff/gladyn.toml` by name, run by `signoff sim`, or a deck, run by `scripts/spice_run.py` with the crossing's temperature, supply and parameters. At most `CROSSING_JOBS` runs (2 by default) go at once, and the vco bench starts two ngspice runs of its own. `scripts/crossings.py` writes a summary of every run to `build/crossings/BENCH/CROSSING/summary` and a table of all runs to `build/crossings/summary.md`: every figure the bench printed, each row of the configuration on that bench judged against its limit at the crossing, the exit, the CPU time and the commit. A run that fails, prints no figure, lacks a figure that its deck prints, or logs an ngspice error is reported as failed, and the target then fails. This is the project's own reading of the runs, not a sign-off. `make crossings-summary` summarises the runs already made, and `make vco-crossings` runs the vco bench alone.

Note that `signoff sim` refuses `--at cscale` for the dtc, cp and cml2cmos benches, because their decks do not name cscale although their cells do. At the passive crossings those decks therefore run through `scripts/spice_run.py` with the same header, followed by the bench's post script where it has one, and the summary names that command. benches/mmd.sp stands in for the mmd bench, because it costs about 480 core-seconds a crossing against about 1,300 a corner. It counts ratios 19/20 and 9/10 with the program bits 150 and 400 ps after the divider edge, and the fixed ratios 8 and 31, at a 4.8 and 2.4 GHz clock only, so the rows mmd_count_low and mmd_count_high (every ratio 5 % beyond the ring's range) are not judged by the default list. Add `mmd` to `CROSSING_BENCHES` to run them. The mmd bench was also run alone at each crossing (`make crossing-run/mmd/CROSSING CROSSING_BENCHES=mmd`), and its rows appear in the table below.

These figures come from `make crossings` and `make crossing-run/BENCH/CROSSING` run in parts (schematic, `build/crossings/summary.md` names each run's commit). The buffer, the vco deck's shunt, the dtc bench and the divider bench changed while the crossings ran, so each run that a change touched was made again on a later commit: the vco bench with the widened ring by `make vco-crossings CROSSING_JOBS=1` on commits bbda1bc (ss, -40 C) and ea5e019 (the other three), the dtc bench on 34341ca and be96829, the cml2cmos bench on acdbe99, the detectors bench on acdbe99, and the mmd bench on f66e37d, b9ca03a and 5c2365b. The cp bench and the decks ran on commits 0a3b3dd to 5e3ae55, whose pump, bias block, filter and prescaler are those of today, except the bias deck, which ran with its new start on commit 742dbdb. CPU is each run's user and system time on a machine loaded by other runs.

| Bench | Figure | ss, -40 C | ff, 125 C, 0.665 V | ss, passives 0.8 | ff, passives 1.2 | Limit |
|---|---|---|---|---|---|---|
| vco | Band 0 at 0.20 V (GHz) | 1.037 | 2.232 | 2.126 | 1.140 | at most 2.4 |
| vco | Band 31 at 0.45 V (GHz) | 5.363 | 6.626 | 6.616 | 5.805 | at least 4.8 |
| vco | Least band overlap | 0.468 | 0.447 | 0.468 | 0.403 | at least 0.25 |
| vco | Kvco (GHz/V) | 0.71 to 0.97 | 0.92 to 0.95 | 0.93 to 0.98 | 0.78 to 0.94 | |
| vco | Prescaler count error at band 31, 0.45 V | 0 | 0 | 0 | 0 | 0 |
| vco | CPU (core-s), verdict | 308, met | 284, met | 294, met | 319, met | |
| dtc | Range (ps) | 798.7 | 828.4 | 1046.9 | 570.2 | at least 417 |
| dtc | Gain code share at 2.4 / 4.8 GHz | 0.521 / 0.261 | 0.502 / 0.251 | 0.398 / 0.199 | 0.730 / 0.365 | 0.1 to 0.9 |
| dtc | Extra / missing edges | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dtc | INL over codes 0 to G (ps) | 1.86 | 1.11 | 1.76 | 0.97 | at most 3.0 |
| dtc | CPU (core-s), verdict | 268, met | 249, met | 250, met | 215, met | |
| cp | Charge step (fC) | 0.0181 | 0.0288 | 0.0140 | 0.0194 | at most 0.025 |
| cp | CPU (core-s), verdict | 97, met | 92, missed | 96, met | 96, met | |
| cml2cmos | Output high / low level at 0.95 GHz (V) | 0.687 / -0.018 | 0.678 / -0.009 | 0.678 / -0.008 | 0.754 / -0.017 | within 10 % of each rail |
| cml2cmos | First inverter high / low level at 0.95 GHz (V) | 0.640 / 0.018 | 0.614 / 0.046 | 0.586 / 0.068 | 0.720 / 0.012 | within 10 % of each rail |
| cml2cmos | Short output / first-inverter edges | 0 / 0 | 0 / 0 | 0 / 60 | 0 / 0 | 0 / 0 |
| cml2cmos | CPU (core-s), verdict | 52, met | 50, met | 49, missed | 52, met | |
| detectors | PFD reset pulse, least (ps) | 62.8 | 53.0 | 71.7 | 43.3 | at least 30 |
| detectors | Cycles with fld wrong | 0 | 0 | 0 | 0 | 0 |
| detectors | tau_AD, early / late edge (ps) | 48.4 / 42.5 | 42.5 / 36.5 | 60.5 / 51.5 | 30.6 / 27.3 | at least 25 |
| detectors | Bang-bang threshold after early / after late (ps) | -1.57 / -5.52 | -1.51 / -4.48 | -1.45 / -5.43 | -1.41 / -3.31 | -7.5 to 0.8 |
| detectors | Bang-bang hysteresis (ps) | 3.95 | 2.97 | 3.98 | 1.89 | at most 6 |
| detectors | CPU (core-s), verdict | 1,429, met | 1,276, met | 1,329, met | 1,342, met | |
| mmd bench | Count errors, every ratio, low end (clock GHz) | 0 (0.949) | 0 (2.074) | 0 (1.966) | 0 (1.051) | 0 |
| mmd bench | Count errors, every ratio, high end (clock GHz) | 0 (5.380) | 0 (6.760) | 0 (6.750) | failed | 0 |
| mmd bench | CPU (core-s), verdict | 587, met | 503, met | 430, met | 375, failed: timestep too small | |
| mmd (benches/mmd.sp) | Count errors in the next cycle, all four cases | 0 | 0 | 0 | 0 | |
| mmd (benches/mmd.sp) | CPU (core-s), verdict | 464, ran | 472, ran | 503, ran | 502, ran | |
| bias | Pump and DTC reference (uA) | 9.46 | 9.98 | 9.69 | 9.86 | |
| bias | Ring unit current (uA) | 4.50 | 7.50 | 7.11 | 5.30 | |
| bias | Ring's tail current off its settled value as fast falls / at the end of BIAS_WAIT (%) | +0.160 / +0.069 | +0.033 / +0.005 | +0.233 / +0.027 | +0.040 / +0.015 | at most 0.5 at the end |
| bias | Ring's tail current within 0.5 % from (us after power-up) | 6.65 | 2.60 | 3.09 | 5.06 | |
| bias | Relaxation time constant (us) / drop across the filter resistor (mV) | 81.8 / 0.055 | 36.6 / 0.018 | 36.6 / 0.117 | 82.0 / 0.010 | |
| bias | CPU (core-s), verdict | 50, ran | 45, ran | 49, ran | 44, ran | |
| loop_filter | R_Z (kohm) and zero (MHz), narrow, 0.325 V | 25.2, 0.526 | 16.8, 1.18 | 16.8, 1.18 | 25.2, 0.526 | |
| loop_filter | Preset switch leakage, larger (pA) | 61 | 367 | 199 | 121 | |
| loop_filter | Preset to 0.45 V within 1 % (ns) | 415 | 244 | 274 | 348 | |
| loop_filter | CPU (core-s), verdict | 0.5, ran | 0.5, ran | 0.5, ran | 0.5, ran | |
| prescaler | Count errors at 1.3, 4.8, 7.04 and 9.7 GHz | 0 | 0 | 0 | 0 | |
| prescaler | CPU (core-s), verdict | 120, ran | 119, ran | 116, ran | 126, ran | |

"ran" means that the deck completed with every figure it prints and no ngspice error; it has no row in the configuration. Three cases fall short, and each is listed in `signoff/pending` and in doc/failures.rst:

- cp at ff, 125 C, 0.665 V misses cp_charge_step. The wide mode's net charge of a locked cycle at vctrl 0.45 V is 0.273 fC, against 0.165 fC at ss and -40 C, while the pump's static up/down mismatch there is 0.48 % (benches/cp.sp through `scripts/spice_run.py` at the crossing, commit 5e3ae55). At the low supply the wide up sources most likely work at the edge of saturation, so the charge comes from the switching transient at their drain (up_wide).
- cml2cmos at ss with passives 0.8 misses cml2cmos_inner_swing. Its output reaches both rails, but the first inverter swings from 0.068 to 0.586 V, short of 10 % of each rail at 0.665 V.
- The mmd bench at ff with passives 1.2 counts the low end without error, but its high-end divider run (5.789 GHz) stops with "timestep too small" (at 3.19 ns on commit b9ca03a, at 56.75 ns with the earlier buffer).

The vco deck's operating point at ss and -40 C, which failed with the first ring and the 5 ns buffer coupling, solves with the widened ring at every band with no shunt, and every vco row is met at all four crossings. The bias filter rose from 40 to 56 pF after these runs, which the vco deck does not see, because its runs start from an operating point and ivco is static. Three more failures were mended and their crossings run again: the dtc bench's operating point at ff with passives 1.2 (a 1 Gohm shunt on every node), the mmd bench at ss and -40 C (its band-0 ring run was sized for 1.4 GHz, and band 0 runs at 1.0 GHz there), and the mmd bench at ff, 125 C, 0.665 V, whose high-end run ended between a divider edge and the next clock edge, so the count refused the run (the last divider edge is now left out when no clock edge follows it).

The bias block sets the ring's unit current as V/R, so every band runs faster at the hot crossings with low resistors. With seven fixed units band 0 reached 2.594 GHz at ff, 125 C, 0.665 V and 2.492 GHz at ss with passives 0.8, and five fixed units bring it to 2.208 GHz there. Band 31 at 0.45 V stays 3.6 % above 5.04 GHz (4.8 GHz with 5 % to spare) at ss and -40 C, the slowest case. The ring's bias reached 99 % of its current 25.1 us after power-up at ss and -40 C with the earlier 2.5 pF filter.

The bias deck starts a second copy of the bias block as the sequencer does. The supply ramps in 100 ns with fast high, fast falls after 2,048 reference cycles (8.192 us) through the logic's source impedance, and ivco drives the ring's four tail DACs and its replica DAC at band 20. Their tails are held at the ring's operating point at band 20 and 0.325 V at tt (0.297 V, the replica's 0.375 V and vt 0.205 V), while the oscillating ring's tail averages 0.367 V there. The deck compares the tails' current with its settled value from an operating point with fast low, and the run fails when its last point, 800 us after power-up, lies more than 0.05 % from that value (at most 0.016 % in these runs). It takes 44 to 50 core-seconds a run.

The tails' gate leakage is small. It drops 0.010 to 0.117 mV across the filter resistor and moves the ring's current by at most 0.23 %. What takes long is the filter's charge, because the generator charges the 56 pF through the bypass with its own unit current. With fast high for the first 1,024 cycles that charge was not done when fast fell at ss: the current was 8.1 % low then and 2.6 % low after 24,576 cycles, and at ss and -40 C 44.7 % and 16.5 % low, settling within 0.5 % only from 386.5 us, because the rest followed through 1 Mohm with R C of 82 us (`scripts/spice_run.py` on commit 1c53559). The bypass therefore holds for 2,048 cycles (8.2 us). The current is then within 0.5 % from 6.65 us at ss and -40 C, the slowest of the three corners and four crossings, and within 0.23 % as fast falls at every one of them (commit c43d711). The band search counts the ring to a fraction of one count (0.16 % at 4.8 GHz), and with a wait of 4,096 cycles the ring's 0.1 % step after the bypass opened made the logic bench's cold start at 4.8 GHz count band 19 in place of band 20. BIAS_WAIT therefore resets to 24,576 cycles (98.3 us), about 1.5 R C past the bypass, where the current lies within 0.07 % at every corner and crossing (commit 85803e9, the figures in the tables). The bias bench stays outside sign-off, because its deck holds the ring's tail DACs without the ring, and sign-off requires a deck to instantiate every cell it names.

## Tools

You need the machine's tools on the PATH: ngspice 45 with its XSPICE code models and the Icarus Verilog co-simulation library (ivlng), Icarus Verilog (iverilog and vvp), Yosys with read_slang, Verilator 5 with its CMake package, CMake and g++ for the loop model, Python 3 with the venv module, and `signoff`, the sign-off command of this machine. `signoff` is a tool that the project needs but does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is on the open list in `signoff/pending`. The ASAP7 kit is read from `$PDK_ROOT` (default `/opt/pdk`). A missing tool fails the build, the tests and CI. `make plots` installs numpy and matplotlib into a virtual environment of its own under `build/`.

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: compiles the logic and the loop model, runs the model's tests, the measurement and netlist tests, the logic testbenches and the co-simulation check, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make model` | The model bench at one corner (`signoff sim signoff/gladyn.toml model --corner tt`): block runs, then the model's rows; `CORNER=ss` picks another corner |
| `make model-build`, `make model-test` | Build the loop model around the Verilated logic into `build/model`, and run its own tests (ctest) |
| `make model-params CORNER=tt` | The model bench's block runs alone, written to `tests/cases/model_tt.params` (the logic bench's parameters) |
| `make model-hold-sweep RUN=build/signoff/gladyn` | The model through each loop bench's settling step at FLD_HOLD of 34 to 64 cycles, judged as the settling run is, outside CI |
| `make rtl-test`, `make rtl-reset-test` | The logic's testbenches and the co-simulation check, or the Icarus reset test alone |
| `make loop` | The closed-loop bench at one corner (`signoff sim signoff/gladyn.toml loop --corner tt`), with its figures; `CORNER=ss` picks another corner |
| `make crossings` | Each block's shortest bench at the four corner crossings, outside CI, summarised in `build/crossings/summary.md` (`CROSSING_BENCHES` lists the benches, `CROSSING_JOBS` runs at once, 2 by default); `make vco-crossings` runs the vco bench alone, and `make crossings-summary` summarises the runs already made |
| `make mismatch` | The mismatch bench at one corner (`signoff sim signoff/gladyn.toml mismatch --corner tt -j 1`): 20 seeds, and the tau_AD margin on each side of the DAPD window at 2.4 and 4.8 GHz; `CORNER=ss` picks another corner |
| `make pump-mismatch CORNER=tt` | The pump deck alone over seeds 1 to 100 (`PUMP_SEEDS`) at the loop's 4.8 GHz code, with the lock point's shift, outside sign-off, in `build/pump_mismatch_tt` |
| `make overlap` | The overlap bench at one corner (`signoff sim signoff/gladyn.toml overlap --corner tt`): 20 seeds of ring transients at the carries near 2.4 and 4.8 GHz and the major carry (band 15 to 16); `OVERLAP_CARRY_TYPES=0,1,2,3,4` adds the weakest pair of every carry type, and `CORNER=ss` picks another corner |
| `make wire2 RUN=build/signoff/gladyn` | Every bench with corners at tt, ss and ff with doubled wire loads (`--at wire=2`), outside CI, all at once in a core pool, and the table of every row's figure and margin at wire = 1 (the signoff run in `RUN`) and wire = 2 in `build/wire2/table.md` ([Doubled wire loads](#doubled-wire-loads)) |
| `make fld-hold-sweep` | The behavioural loop's 100 ps step and 100 MHz hops for a list of FLD_HOLD values, outside CI, written to `fld_hold_sweep.md` |
| `make plots RUN=build/signoff/gladyn` | The tuning curves of every band at tt, ss and ff, the tt settling run's lock transient and the model's tt phase noise by source, from a sign-off run's outputs, into `doc/`; `PLOTS=phase_noise` draws only the last |
| `make behavioural-loop` | The loop closed on behavioural blocks fitted to the plan's numbers, with the co-simulated logic |
| `make benches CORNER=ss` | Every block deck at one corner, outside sign-off |
| `make power` | The supply power of each analog block at 4.8 GHz near lock (`benches/power.sp` through `scripts/spice_run.py`), outside CI; `CORNER=ss` picks another corner, with that corner's band, control voltage, pump code and DTC code step from `POWER_PARAMS_ss` |

CI (`.ci/run`) installs numpy and pytest into a fresh virtual environment of the `python3` on the PATH (so it works with an empty HOME), checks that the machine's tools are present, and runs `make test`. `.ci/run build unit rtl-test` runs only those targets. `make test` runs `signoff run -j 12`, because sign-off starts its runs in the order of the rows and the vco, dtc and model rows come first: twelve slots start the loop bench at all three corners at once with them, and the ff settling run sets the length of CI.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | 10 uA reference mirrors for the pump and the DTC, the buffer tail line, the ring's unit current as V/R on the V-to-I's resistor type behind a 1 Mohm, 56 pF filter with a bypass for the start, and the preset levels 0.20, 0.325 and 0.45 V |
| dtc | circuits/dtc.sp | Pulse-forming input stage, 32 buffer taps with a 32:1 selector and a 5-bit capacitive fine stage (0.74 ps step at tt) |
| pfd | circuits/pfd.sp | Two half-transparent registers with a NAND reset, rising edges, 55 ps minimum pulse at tt |
| dapd | circuits/dapd.sp | Two more PFDs behind inverter delay cells that set tau_AD, and flops that pass only the order of the edges to fld |
| bbpd | circuits/bbpd.sp | Retiming flop, early = div before ref_dtc, with a 4-bit threshold trim (t0 to t3) of binary-weighted PMOS varactors on its clock |
| cp | circuits/cp.sp | Steered current sources with a dummy branch held at vctrl and a replica loop that matches up and down, 2 uA (code + 1), nine times in wide mode; every steering switch has its own gate, and the wide branch stays on the dummy side while wide is low |
| loop_filter | circuits/loop_filter.sp | R_Z in series with C_L, C_F in parallel, a transmission gate that puts R_Z/2 across R_Z in wide mode, and the preset switches |
| vco | circuits/vco.sp | Four CML cells with symmetric replica-biased loads, a tail DAC of five fixed units and a 5-bit binary array of equal units, and a degenerated V-to-I, every device ten times the first cut (the DAC 9.25 times) for about 4.7 mW at 4.8 GHz |
| cml2cmos | circuits/cml2cmos.sp | Differential stage, 5 ns AC coupling (50 fF, 100 k) into self-biased inverters, and inverters to rail-to-rail |
| mmd | circuits/mmd.sp | Four TSPC 2/3 cells with the extension for ratios 8 to 31, weak keepers on the cells clocked by slower cells (232 FinFETs); the ratio held at a divider edge sets the cycle after that edge |
| prescaler | circuits/prescaler.sp | Divide by 8 with static toggle flip-flops |
| top level | circuits/synth.sp | Every block, the wire loads between blocks, and a pair of kit inverters on every input from the logic |

Every net of every subcircuit carries a wire load of at least 0.15 fF, which `tests/test_netlists.py` checks. Because the divider takes the ratio one cycle ahead, the accumulator presents the carry that the next divider edge will take (`rtl/accumulator.sv`).

### Bang-bang threshold trim

The flop's clock node carries 15 units of PMOS varactor (l = 100 nm, two fins a unit) in binary groups. Each group's source and drain form a plate at its trim bit's level, so a high bit keeps the channel inverted through the lower half of the clock's rise and delays clk, which raises the threshold (div less ref_dtc at which early flips) by about 1 ps a code. A fixed varactor of 1.5 units on the data path puts the reset code 4 near the untrimmed threshold. The delay of an inverted varactor grows at the fast corner as the channel inverts earlier in the edge, so the step moves only from 0.96 ps (ff) to 1.13 ps (ss). synth_front and synth take the code as l_t0 to l_t3, and the loop bench holds it at the reset code (TRIM_CODE in `scripts/loop_bench.py`).

`benches/bbpd_threshold.sp` takes the code as its parameter trim. These thresholds (ps) come from that deck's runs at codes 4, 0 and 15 in the model bench of the CI run of commit 64e9edb (`run_bbpd` and `run_bbpd_trim` in `scripts/model_params.py`, schematic); the largest single steps come from a design-time sweep of all 16 codes on commit 950153a (`scripts/spice_run.py` on copies of the deck). The untrimmed flop gave -0.06 / -2.43 ps at tt, -0.29 / -3.43 ps at ss and 0.19 / -1.68 ps at ff.

| Code | tt after early / late | ss after early / late | ff after early / late |
|---|---|---|---|
| 0 | -3.80 / -6.68 | -4.05 / -7.80 | -3.80 / -6.05 |
| 4 (reset) | 0.32 / -2.55 | 0.44 / -3.43 | -0.06 / -2.30 |
| 15 | 11.69 / 8.57 | 13.07 / 8.95 | 10.69 / 8.19 |
| Mean step, code 0 to 15 | 1.025 | 1.129 | 0.958 |
| Largest step over all 16 codes | 1.12 | 1.25 | 1.00 |

Every code from 0 to 15 raised the threshold on both sides at every corner in the same runs. The range reaches 4.0 to 4.2 ps below and 10.2 ps (ff) to 12.9 ps (ss) above the untrimmed threshold, taken as the mean of both sides. At ss the flop resolves an input 0.04 ps from its threshold only after about 0.4 to 0.6 ns (a design-time scan of the second edge in steps of 0.02 ps at code 4, schematic), so a bisection step that lands that close leaves early unsettled in the deck's window and counts as a failure. Codes 1, 6, 7, 12 and 13 met this at ss, and the untrimmed flop resolves no faster there.

### Detector bench

`scripts/detector_bench.py` (bench `detectors`) runs `benches/detectors.sp` once at the corner. A DTC at code 140, fed by the bias block and by a 250 MHz reference through its source resistance, drives ref_dtc, and the divider at ratio 8 on a 2 GHz clock drives div. Both nets carry the PFD (into the pump at code 9), the DAPD and the bang-bang flop (at its reset trim code), and fld, early and div each load a pair of kit inverters as the logic's inputs. The reference waits for the divider's first edge. The control section then pauses the transient after every cycle and moves the next reference edge, so the offset (div less ref_dtc at the pins) steps through -100, 0, +100, 0, +20 and -20 ps for two cycles each. Four bisections follow in the same transient: each discriminator edge from a cycle with fld low, and the flop's threshold after an early and after a late decision, each right after a discriminator trial on the same side. The script reads every edge from the waveforms and judges fld from 1.5 ns after each edge to the next against the window found in the run. It fails when a window edge stays bracketed wider than 3.5 ps or a threshold wider than 1.5 ps, when a decision is not monotonic in the offset, or when the log shows a failed step or measure (tests in `tests/test_detector_bench.py`).

## Closed loop

The loop bench (`scripts/loop_bench.py`, bench `loop` of `signoff/gladyn.toml`) runs at 4.8 GHz (N = 19.2) at each corner. The logic (accumulator, DTC code path and fld hold) runs in Icarus inside ngspice through d_cosim. Its runs are these:

1. Block runs. A bisection finds the band nearest 4.8 GHz at 0.325 V. The ring is fitted on synth_ring, the netlist that the transistor run instantiates (ring, bias, both buffers, divider and prescaler), and the preset is checked by a second ring run, which must land within 0.02 % of 4.8 GHz. The fit, the check and the transistor run share one .tran line and start from the same held operating point, because the ring settles into one of two oscillation states 1.13 % apart depending on its start (doc/failures.rst). One DTC run gives the gain code G, and a bisection deck (benches/bbpd_threshold.sp) gives the bang-bang flop's threshold on both sides of its hysteresis.
2. Settling run. The DTC, detectors, pump, filter and bias are transistors, and a behavioural ring and divider are fitted at the corner. The reference steps by 100 ps at cycle 5, the logic holds wide for FLD_HOLD = 52 cycles after the last cycle with fld high, and the run stops 22 cycles after wide falls, or at cycle 120, and is judged there. It runs at a 3 ps maximum step with chgtol 5e-16 at every corner, so the truncation error shortens the step at the front end's edges (doc/failures.rst, signoff/pending). It has settled when the last 20 phase errors lie within 10 ps with wide low and the mean frequency lies within 100 kHz of 4.8 GHz. Its lock point is the mean of those 20 errors.
3. Lock-point run and transistor run. Beside the settling run, a six-cycle run of the same front end predicts the lock point (each cycle's error less its pump charge over the narrow pump current), and the transistor run starts from the checked preset with every analog block on transistors, 4 ps late of that predicted lock point. Its reference steps 8 ps the other way after five cycles, and it lasts ten reference cycles.
4. Model runs. Beside the transistor run the bench measures the model's front-end parameters, and after the settling run it runs the loop model through the same step and through its LMS case ([Loop model](#loop-model)).

locked is 1 when the settling run has settled, the transistor run counts as the logic commanded in every cycle, every transistor-run error lies within 15 ps of the settling run's lock point, fld stays low, and the mean pump charge of cycles 5 to 9 less that of cycles 0 to 4 opposes the step (`measure.locked`, with tests in `tests/test_measure.py`). fld_high_cycles, ref_spur_dbc (the 250 MHz component of vctrl with the fitted Kvco) and power_mw (the analog supply) come from the transistor run. bbpd_offset_ps is the settling run's lock point less the flop's threshold.

Where Newton, gmin and source stepping all fail on an operating point (the front end at ff, where the DAPD's latches stop them), ngspice finds it by a 2 ns transient at a 2 ps step. The ring's bias filter then starts from the ring's own operating point and the loop filter's capacitor from the preset. Every lock-point, settling and transistor run, however its front end was solved, starts the pump from the pump's own operating point, the filter's wide-mode shunt node at the preset, and the PFD and the DAPD idle, with both registers of each detector clear and the DAPD's flops and fld low, because the latches have several DC states and Newton found one with a register set at ss (doc/failures.rst).

While designing, `--stop-after blocks` or `--stop-after settle` ends the bench after its block runs or its settling run, and `--stop-after transistor` leaves out the settling run, so the transistor run is judged against the predicted lock point and no lock decision is printed. `--slice 2p 3p@5e-16` runs, after the block runs, a ten-cycle slice of the settling deck across the 100 ps step at each maximum step and chgtol given, and compares each with the slice of the smallest step.

In the CI run of commit 3e9eac1 (schematic, FLD_HOLD 52, the bang-bang trim held at its reset code 4) the loop locked at every corner. The settling runs stopped 22 cycles after wide fell, at cycles 84, 83 and 100 at tt, ss and ff, with the last 20 errors within 1.01, 4.42 and 0.72 ps and the mean frequency +35.2, -22.2 and +7.4 kHz from 4.8 GHz. Wide was held 57, 56 and 73 cycles, and fld was high 6, 5 and 14 cycles. The lock points lay 3.10, 6.56 and 2.34 ps from the flop's threshold on its farther side. The transistor runs' reference spur, power and the model's agreement repeat the figures below. The settling runs took 2,739, 2,525 and 3,632 s of CPU, and the loop benches 4,499, 4,210 and 5,532 core-seconds in 4,565, 4,564 and 5,019 s of wall time.

In the CI run of commit 8ae35e6, with the widened ring and the pump table regenerated from it (schematic, FLD_HOLD 34, the bang-bang trim held at its reset code 4):

- tt: band 20 (pump code 10, 22 uA), Kvco 0.936 GHz/V, preset 0.3197 V checked at +0.0138 %. The settling run stopped at cycle 66 with wide held 39 cycles, its last 20 errors within 3.40 ps and the mean frequency 7.3 kHz below 4.8 GHz. The transistor run counted as commanded, kept fld low and opposed the step. locked = 1, spur -85.7 dBc, 4.825 mW.
- ss: band 26 (pump code 10), Kvco 0.668 GHz/V, preset 0.3409 V checked at -0.0005 % after refits. The settling run stopped at cycle 65 with wide held 38 cycles, its last 20 errors within 10.44 ps and the mean frequency 153.8 kHz below 4.8 GHz, so it is judged unsettled. locked = 0, spur -100.3 dBc, 4.691 mW.
- ff: band 15 (pump code 7, 16 uA), Kvco 1.220 GHz/V, preset 0.3368 V checked at -0.0011 %. The settling run stopped at cycle 82 with wide held 55 cycles, its last 20 errors within 1.76 ps and the mean frequency 29.7 kHz below 4.8 GHz. locked = 1, spur -105.2 dBc, 5.339 mW.

The figures below are those of the CI run of commit 64e9edb, on the first ring, and are kept for the detail of each run.

Figures of the CI run of commit 64e9edb (schematic, parked pump, FLD_HOLD 34, the pump at the register table's code for the band found, the bang-bang trim held at its reset code 4, settling and lock-point runs at chgtol 5e-16 and 3 ps):

- tt, block runs (180 core-seconds): band 20 (pump code 9), Kvco 0.923 GHz/V, preset 0.3204 V checked at +0.0091 %, divider delay 44.5 ps modulo one ring period, G = 281.64 steps a VCO period, bbpd threshold 0.32 ps after an early and -2.55 ps after a late decision.
- tt, settling run: it stopped 22 cycles after wide fell, at cycle 66. After the 100 ps step fld was high in 6 cycles and wide held 39 cycles, the last 20 phase errors lie within 3.45 ps and the mean frequency is 15.7 kHz above 4.8 GHz. Its lock point is 2.93 ps.
- tt, lock-point and transistor runs: the lock-point run predicted -0.30 ps. The divider counted 19, 19, 19, 19, 19, 20, 19, 19, 19, 19, exactly as the logic commanded. The errors against the settling run's lock point were 2.25 to 0.05 ps before the 8 ps reference step and -8.69 to -10.43 ps after it, fld stayed low, and the mean pump charge fell by 0.224 fC a cycle across the step, against it. locked = 1, spur -102.6 dBc, 0.907 mW.
- ss: band 26 (pump code 9), Kvco 0.680 GHz/V, preset 0.3796 V checked at +0.0016 % after one refit. The settling run stopped at cycle 66 with wide held 39 cycles. After wide fell its errors first fell to about 5 ps and then walked up to about 10 ps, so the last 20 lie within 9.98 ps and the mean frequency is 163.1 kHz below 4.8 GHz, and the run is judged unsettled (doc/failures.rst). The transistor run counted as commanded, fld stayed low in every cycle and the charge opposed the step (-0.187 fC), but against the unsettled lock point of 7.34 ps its errors reached -15.09 ps. locked = 0, spur -100.4 dBc, 0.835 mW.
- ff: band 15 (pump code 7, 16 uA), Kvco 1.165 GHz/V, preset 0.2997 V checked at -0.0034 % after one refit. The front end's operating points came from the transient op. The settling run stopped at cycle 83 with fld high in 15 cycles and wide held 56 cycles, the last 20 errors within 1.65 ps and the mean frequency 36.3 kHz below 4.8 GHz. The transistor run counted as commanded with errors of +6.44 to -2.17 ps against the settling lock point of -0.66 ps, fld low and -0.117 fC across the step. locked = 1, spur -84.7 dBc, 1.033 mW.

At ss the narrow loop is slower than at tt (Kvco 0.68 GHz/V at the same pump code, resistors 1.2 times), and the hold of 34 cycles, chosen with the behavioural loop at tt, left it still walking when the run was judged in these runs. The model's hold sweep below confirms this, and the hold of 52 cycles that it chose locks ss in the CI run of commit 3e9eac1. At ff the band that serves 4.8 GHz takes code 7 from the table chosen at tt, so the loop there is slower than with code 9 in earlier runs, and fld stays high longer after the step.

The logic alone closes the loop on behavioural blocks (`make behavioural-loop`, commit 5b4fe30, at the settling run's 3 ps step): from a start 25 ps off and the 100 ps step, it stops after 66 cycles with the last 20 phase errors within 4.38 ps, the mean frequency 43.5 kHz below 4.8 GHz, and wide held 39 cycles. Both 100 MHz hops (4.75 to 4.85 GHz and back) settle to 100 kHz in 0.286 and 0.302 us (201 s of CPU for the three runs). `make fld-hold-sweep` chose the hold on commit 58fd42a, at the deck's earlier 4 ps step: 34 cycles is the smallest of at most 72 with which the step settles (32 cycles: 9.64 ps and -108.5 kHz), and the hops settle within 1 us from 24 cycles on (doc/failures.rst).

## Power by block

`benches/power.sp` measures the supply power of each analog block at 4.8 GHz near lock. The blocks are connected as synth_front and synth_ring connect them, with the same wire loads, but each block has its own supply source of vdd, so its power is that source's mean current times vdd. The logic's input pairs, and the pairs that load div, fld, early and presc as the logic's inputs, sit on a separate logic supply, which the deck reports apart and leaves out of the total. Every input comes through 200 ohm and a logic pair, the reference and the DTC code bits with 20 ps edges.

The ring runs in band 20 with vctrl started at 0.3365 V, the divider at ratio 19, the pump in narrow mode at code 9 and the bang-bang trim at its reset code. At ratio 19 the divider edge moves 0.2 of a ring period earlier each reference cycle, so the DTC code steps down by code_step (56 at tt, 0.2 of G) halfway through each low reference phase, from 196 to 140 and 84, as the residue does in lock. The control section starts the reference at the divider's first edge and then places two more reference edges so that each DTC edge meets a divider edge, the second of them from a divider cycle of the full length. From that edge the reference runs at 250 MHz, and the powers are the means over the next two reference cycles. The run lasts about 17 ns at a 2 ps maximum step.

The deck fails (exit 1) when a measure fails, when the ring runs more than 1 % off 4.8 GHz, when the divider does not count 19 or the prescaler 8 ring cycles, when a divider edge lies more than 25 ps (tau_AD's lower limit) from its DTC edge, when fld is high after a window cycle, or when a supply takes power in. `tests/test_power_deck.py` checks the deck's netlist against synth_front and synth_ring and runs its power measure on known loads.

Note that the operating point of the whole front end and ring does not solve on its own. The deck therefore holds the DTC idle and the PFD clear by .ic, and the DAPD and the bang-bang flop power up in the first 20 ps of the run. The pump runs at code 0 until 1.2 ns after the first reference edge, because the divider's first edge comes before any reference edge and the pump sinks until the DTC's edge answers it.

Figures of `make power` on commit 68b1132 at tt (schematic, 436 core-seconds): ring 4.7997 GHz with vctrl at 0.3356 to 0.3360 V over the window, divider edges 2.1 to 2.6 ps ahead of their DTC edges, fld low. The ss column comes from `scripts/spice_run.py benches/power.sp --corner ss` with the settings of POWER_PARAMS_ss (band 26, vctrl started at 0.340 V, code step 41, pump code 9) on commit cbb216d, which `make power CORNER=ss` runs (schematic, 525 core-seconds): ring 4.8031 GHz, divider edges 3.2 to 10.0 ps ahead, fld low. The ff column comes the same way from POWER_PARAMS_ff (band 15, vctrl started at 0.375 V, code step 75, pump code 7) on commit cbb216d (schematic, 496 core-seconds): ring 4.8030 GHz, divider edges 0.6 to 4.5 ps ahead, fld low. A first ff run at 0.300 V put the ring 1.8 % low, and the deck failed on it.

| Block | tt (mW) | ss (mW) | ff (mW) | Budget at tt (mW) |
|---|---|---|---|---|
| vco: ring, tail DACs, replica and V-to-I | 4.408 | 4.338 | 4.861 | 8, with its bias |
| bias | 0.104 | 0.089 | 0.129 | |
| cml2cmos to the divider | 0.110 | 0.091 | 0.128 | 2, both buffers |
| cml2cmos to the output and the prescaler | 0.108 | 0.090 | 0.125 | |
| mmd | 0.018 | 0.015 | 0.022 | 1.5 |
| prescaler | 0.008 | 0.007 | 0.010 | 0.8 |
| dtc | 0.024 | 0.021 | 0.027 | 0.5 |
| pfd | 0.003 | 0.003 | 0.004 | 0.3, with the dapd and the bbpd |
| dapd | 0.006 | 0.006 | 0.008 | |
| bbpd | 0.002 | 0.001 | 0.002 | |
| cp | 0.035 | 0.033 | 0.033 | 0.4, with the filter |
| loop_filter | 0.000 | 0.000 | 0.000 | |
| Total of the analog blocks | 4.825 | 4.695 | 5.347 | 13.5 (30 limit) |
| Logic input pairs, not in the total | 0.003 | 0.004 | 0.004 | |

The ring and its bias draw 4.51 mW, and every other block lies far inside its budget. The loop bench's power_mw of 0.907 mW in the results above comes from the ring before it was widened ten times.

## Logic

The logic is SystemVerilog in `rtl/`, one module a file, with `gladyn_ctrl` at the top. It runs on the 250 MHz reference (rising edge, with the falling edge for the DTC code, fld, early and wide), the accumulator on the divider output and the counters on the prescaler's output. Counts cross from the prescaler's domain in Gray code through two flops, and every reset is released through a synchroniser. `make build` compiles it with Icarus and synthesises it with Yosys, and the loop model Verilates it.

| Module | Function |
|---|---|
| gladyn_ctrl | Top, with the ports below |
| regs | Register block behind an 8-bit address and 16-bit data port |
| sequencer | Reset, bias wait (fast high for its first 2,048 cycles), band search, loop closed, LMS and locked. The LMS state lasts 4,096 cycles on every channel, and on an integer channel it has the accumulator insert dither pairs. A loss of lock returns to loop closed and keeps band, G and vctrl. A failed monitor count, or a CHANNEL write outside the band's counted reach, starts a band search. So does a loop that has stayed closed for 4,096 cycles without lock, unless the band is forced or search_fail is set, because the ring may have moved since the search counted it. Such a search keeps G. At most three of them follow each other without LOCKED (the count restarts with a start, a CHANNEL write, a monitor's search and LOCKED). After the third the sequencer stays in loop closed and sets lock_timeout. The DTC gain also adapts when the loop has stayed unlocked for 1,024 cycles, so a DTC too short to calibrate still walks G to its rail |
| band_search | Five-step binary search at 0.325 V, 256 reference cycles a count, keeps the band nearest the target, then counts it at 0.20 and 0.45 V and sets search_fail when the target lies outside. The band holds a channel only near the temperature and supply of its search. A later move of either can take the channel out of the band's reach, and the loop then loses lock and searches again after 4,096 cycles, which interrupts the output |
| accumulator | First-order, 16-bit fraction, modulus presented one divider cycle ahead. On an integer channel in the LMS state it shortens one divider cycle by a VCO period and lengthens the next every 16 cycles (a dither pair), so the edge between comes one period early, its residue is one whole period and its DTC code 0, and the ratio stays exact. The residue is held at 0 while the loop is open on an integer channel, so the pairs can start |
| dtc_code | code = min(1023, floor((1 - r) G)) with a 17-bit residue, loaded on the falling reference edge |
| dtc_lms | Sign-sign LMS of G from early, with the residue that set each code, one LSB a cycle on a fractional channel. On an integer channel G moves only on the edges of dither pairs, by a step that starts at 1,024 LSB (16 codes) after a start or a DTC_GAIN write and halves after every 16 pairs down to one LSB, so the LMS state reaches about 512 codes either side of the preset. Outside the pairs G is frozen on an integer channel. Rescaled by N_old/N_new on a channel write, cal_fail after 256 cycles at a rail |
| fld_hold | wide for FLD_HOLD cycles after the last cycle with fld high |
| bbpd_trim | Counts early over windows of 256 locked cycles and moves the flop's trim code one step down above 144 and one step up below 112, so early is high in about half the cycles and sign-sign LMS sees the gain error's sign. It holds its code on channels near an integer ratio (see BBPD_TRIM) |
| lock_detect | locked after 64 cycles with fld low, lost when fld is high in 8 of 64, not judged for 250 cycles after a CHANNEL write. A reference cycle with no divider edge counts as fld high |
| monitor | Prescaler count over 1,024 reference cycles against 128 N, monitor_fail beyond 1/512 of it, and the cycles with fld high |
| loop_logic | The accumulator, DTC code and fld hold alone, for the co-simulation inside ngspice |

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| div, presc | in | 1, 1 | divider output, prescaler output (divide by 8) |
| fld, early | in | 1, 1 | DAPD flag, bang-bang decision (divider edge first) |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 8, 16, 1, 16 | register port, written on the rising reference edge |
| p | out | 5 | divider modulus |
| code | out | 10 | DTC code |
| wide, wideb | out | 1, 1 | wide mode and its complement |
| ip | out | 4 | pump code, IP_TABLE of the band in use |
| band | out | 5 | ring tail DAC |
| preset, preset_sel | out | 1, 2 | filter preset and its level (00: 0.20 V, 01: 0.325 V, 1x: 0.45 V) |
| fast | out | 1 | bypass of the ring's bias filter, high for the first 2,048 cycles (8.2 us) of the bias wait |
| locked | out | 1 | lock indication |
| trim | out | 4 | bang-bang flop's threshold trim |

| Address | Register | Fields (reset) |
|---|---|---|
| 0x00 | CTRL | [0] enable, [1] start (self-clearing), [2] dapd_en (1), [3] lms_en (1), [4] force_band, [5] preset, [6] trim_en (1), [14:8] FLD_HOLD (52) |
| 0x01 | CHANNEL_INT | [4:0] N_int (19), taken when CHANNEL_FRAC is written |
| 0x02 | CHANNEL_FRAC | [15:0] fraction (13107); a write commits the channel |
| 0x03 | BAND | [4:0] forced band (16); read [12:8] found band |
| 0x04, 0x05 | BAND_COUNT_LOW, BAND_COUNT_HIGH | counts of the found band over 256 cycles at 0.20 and 0.45 V |
| 0x06 | DTC_GAIN | G preset, 10.6 fixed point (19232, for the reset channel); read G in use. A start loads the preset as written, without the rescale that a channel write applies, and the LMS state calibrates G from it: one LSB a cycle on a fractional channel, and through dither pairs on an integer channel, which reach about 512 codes either side of the preset. Before a start on a channel N other than the reset one, write 19232 x 19.2 / N, so that G starts near its value there |
| 0x07 | STATUS | [0] locked, [1] loss_of_lock (sticky, write 1 to clear), [2] search_fail, [3] cal_fail, [4] monitor_fail, [7:5] sequencer state, [8] lock_timeout (no lock after the last search allowed, cleared by a start, a search or lock) |
| 0x08, 0x09 | MONITOR_COUNT, MONITOR_FLD | prescaler count and cycles with fld high in the last 1,024-cycle window |
| 0x0A | BIAS_WAIT | cycles of bias settling before the first count (24576, 98.3 us). The bias bench finds the ring's bias within 0.5 % from 6.65 us and within 0.07 % at the end of the wait at every corner and crossing (see [Corner crossings](#corner-crossings)) |
| 0x0B | BBPD_TRIM | [3:0] trim code (4); a write sets it, and it adapts while trim_en is set and the loop is locked outside the 250 cycles after a CHANNEL write. Within 1/128 of an integer ratio (CHANNEL_FRAC bits 15 to 9 all 0 or all 1, an integer channel included) the code holds and the 256-cycle window restarts, because there the residue's sawtooth spans many windows and a trim that centres early would place the threshold between its two halves, where both raise G. A write still sets the code on such a channel |
| 0x10 to 0x17 | IP_TABLE | 32 pump codes of 4 bits, band 4k+j at address 0x10+k bits [4j+3:4j] |

IP_TABLE's reset value gives every band whose window reaches into 2.4 to 4.8 GHz the code whose narrow crossover lies nearest 3 MHz at tt, from `gladyn_model ip-table tests/cases/model_tt.params` (codes 2 in band 3 to 10 in band 20). The loop bench runs the pump at the code of the band it finds.

`tests/rtl/run.sh` runs a self-checking Icarus testbench of each module and of gladyn_ctrl around a behavioural loop, the co-simulation check in ngspice, and the reset test, which holds rst_n low with known inputs, releases it and counts every output bit and every register bit that is still unknown (`make rtl-reset-test`).

## Loop model

The loop model (`model/`, see model/README.md) is an event-driven C++ simulator of the loop around the Verilated `gladyn_ctrl`. Its events are the reference and delayed reference edges, the divider and prescaler edges, the PFD's pulses and reset, the DAPD and bang-bang decisions and every change of the logic's outputs. Between two events the pump current is constant, so the filter and the ring's tail pole are advanced in closed form and the ring's phase is integrated over the tail voltage. Every figure it prints says that it comes from the model. The prescaler in the model is an exact divide by 8, which the vco bench's prescaler_count_error row backs at the ring's top.

The model bench (`scripts/model_bench.py`, bench `model` of `signoff/gladyn.toml`, `make model CORNER=tt`) measures the model's parameters at its corner through the corner's netlists (`scripts/model_params.py`, schematic), writes them to `model.params` in its run folder and runs `gladyn_model rows` on them. `make model-params CORNER=tt` stops after the parameter file and writes it to `tests/cases/model_tt.params`, which the logic bench uses.

| Parameter | Block run |
|---|---|
| Tuning table, every band at 0.20, 0.2625, 0.325, 0.3875 and 0.45 V | The ring with its bias, buffers and dividers as in the vco bench, periods 11 to 15 of each point |
| Tail pole | .ac from vctrl to the tail DAC's gate at band 16 and 0.325 V, as the single pole with the same phase lag at 10 MHz, because the transfer peaks above 1 GHz (doc/failures.rst) |
| Pump currents, narrow and wide, up and down, every code | Operating points of the pump at 0.325 V with its steering held |
| Pump's fixed charge | The pump charge deck (benches/cp_charge.sp) at code 9, narrow mode, 0.325 V |
| DTC delay per code | The DTC fed by the bias block at codes 0, 32, ..., 992, 1023 and the fine codes 1, 2, 4, 8, 16 and 31, at 500 MHz |
| tau_AD | Both edges of the DAPD's window by bisection on benches/dapd.sp's runs, the smaller magnitude |
| PFD reset pulse, bang-bang thresholds | benches/pfd.sp near lock, benches/bbpd_threshold.sp on both sides of the hysteresis |
| Filter, preset levels, divider delay | R_WIDE from the filter's admittance at 1 MHz, the preset levels at vctrl by operating point, the divider's delay from one ring run |
| Ring's bias lag (bias_relax) | The bias bench's start-up copy (benches/bias.sp): the ring's tail current as fast falls against its settled operating point, and the time constant of the single pole with the tails' lag behind the supply at 1 kHz |

Figures of the model bench in the CI run of commit 8ae35e6 (model, with schematic block runs):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Least phase margin over bands and modes (deg) | 53.28 (band 4 wide) | 50.68 (band 20 wide) | 51.03 (band 9 wide) | at least 45 |
| Narrow crossover nearest a limit (MHz) | 3.356 (band 4) | 2.534 (band 3) | 2.564 (band 9) | 2.4 to 3.6, tt |
| Wide crossover nearest a limit (MHz) | 10.06 (band 4) | 7.613 (band 3) | 7.653 (band 9) | 7.2 to 10.8, tt |
| Crossover over zero, nearest a limit | 4.428 (band 4 narrow) | 6.286 (band 20 wide) | 2.136 (band 9 wide) | 3.2 to 4.8, tt |
| Pole over crossover, nearest a limit | 4.405 (band 3 wide) | 2.534 (band 20 wide) | 7.454 (band 9 wide) | 3.2 to 4.8, tt |
| Lock after a 100 MHz hop, worst of six (us) | 0.404 | 0.848 | 0.300 | at most 1 |
| Hop lock time with the discriminator over without, largest (stretch) | 0.409 | 0.584 | 0.351 | at most 0.5 |
| Monitor error, worst of 2.4, 3.6 and 4.8 GHz (%) | 0.0163 | 0.0244 | 0.0163 | at most 0.2 |
| Largest fractional spur after LMS (dBc, stretch) | -52.57 (N = 19 + 1/32) | -51.58 (N = 19 + 1/32) | -50.02 (N = 19 + 1/32) | at most -35 |
| Bang-bang offset at the reset trim code, model's lock point less the flop's threshold (ps) | 1.79 | 1.37 | 2.60 | |
| Trim code after LMS, and the offset left against its threshold (ps) | 7, -1.29 | 5, 0.24 | 7, -0.27 | |
| G after LMS against its ideal (%) | +1.00 | +0.82 | +1.31 | |
| LMS residual, largest error about the lock point over 1,000 cycles (ps) | 0.93 | 2.35 | 1.34 | |
| Tail pole (MHz) | 473.8 | 346.9 | 591.8 | |
| Trim step (ps a code, about code 4) | 1.025 | 1.129 | 0.958 | |
| Block runs (core-seconds, wall in the loaded CI run) | 1,833 (2,699 s) | 1,716 (2,829 s) | 2,064 (3,330 s) | |

The crossover and ratio rows are judged at tt only. The pump code table is chosen at tt, so at ss the loop is slower (Kvco 0.668 against 0.936 GHz/V in the band of 4.8 GHz, loop bench ring fits of the same run) and at ff faster, and the phase margin holds at every corner. The jitter row is met at every corner (see the jitter estimate below). The model's pump and flop place its lock point 1.4 to 2.6 ps after the flop's threshold at the reset trim code. The trim that the logic adapts takes that out to about one trim step, and sign-sign LMS then leaves G within 1.4 % of its ideal with a residual of 0.9 to 2.4 ps.

### Jitter estimate

The model bench also runs the noise runs of `scripts/noise_runs.py` at its corner, in the band that serves 4.8 GHz and at the control voltage where it does, and writes each source into `model.params` as a PSD table. ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter and phase noise figure below is an estimate from simulated sensitivities and device noise. The kit's BSIM-CMG FinFETs do give thermal and flicker noise in .noise. Every .noise deck selects the sparse solver.

| Source | Noise run (schematic) | Transfer in the model |
|---|---|---|
| Ring cells | 20 kicks of 0.25 fC into outp in one transient at 200 steps a cycle (the ring with both buffers and their loads), fitted as steps of the crossings for the impulse sensitivity; .noise of the fourth cell and its tail DAC held at eight points of its cycle, weighted by the sensitivity at outp and outn | Frequency noise through the narrow loop's high-pass |
| Bias path | .noise at the mirror gate ivco and the V-to-I's output vt, turned into frequency noise by df/d(ivco) and df/d(vctrl) from short ring transients and vt over vctrl by .ac, one table for each node | High-pass |
| Loop filter | .noise of the filter at vctrl in narrow mode | Kvco and the tail pole, high-pass |
| Pump | .noise of the pump's output current with up and down on, at the band's code | Share of the PFD reset pulse in the reference period, low-pass times N |
| DTC | A tap's slew in its chain, and its noise current and load at its threshold, for the taps passed at code G/2 and five more stages | Delay noise, low-pass times N |
| Residual | The model's ring phase at the reference instants after LMS at N = 19.2 | Added by squares |

The ring cells' flicker is weighted by the sensitivity's rms, not its mean, so their figure is an upper bound below the flicker corner. The bias path's two nodes are kept apart in `model.params` (`noise_bias_ivco`, `noise_bias_vt`), and the model prints them as `jitter_bias_ivco_ps` and `jitter_bias_vt_ps`, with `jitter_bias_ps` their root sum of squares. The phase noise plot draws both nodes. Figures of the model bench in the CI run of commit 8ae35e6 (model, from schematic noise runs), with the widened ring, the 56 pF bias filter and the V-to-I at a tenth of its first resistors. The first cut gave 12.47, 11.93 and 16.42 ps at tt, ss and ff, the bias path 11.33 ps of it at tt (signoff/pending until then).

| Figure, 4.8 GHz, 10 kHz to 100 MHz | tt | ss | ff | Limit |
|---|---|---|---|---|
| Jitter (ps) | 2.175 | 2.407 | 2.232 | at most 5 |
| Ring cells (ps) | 1.770 | 2.033 | 1.669 | |
| Bias path, both nodes (ps) | 1.073 | 1.047 | 1.321 | |
| Bias path, mirror gate ivco (ps) | 0.548 | 0.422 | 0.888 | |
| Bias path, V-to-I output vt (ps) | 0.923 | 0.958 | 0.979 | |
| Loop filter (ps) | 0.371 | 0.386 | 0.452 | |
| Pump (ps) | 0.530 | 0.588 | 0.459 | |
| DTC (ps) | 0.101 | 0.105 | 0.071 | |
| Residual fractional error after LMS (ps) | 0.123 | 0.248 | 0.172 | |
| Phase noise at 100 kHz (dBc/Hz) | -98.8 | -98.5 | -97.6 | |
| Phase noise at 1 MHz (dBc/Hz) | -94.6 | -93.1 | -93.9 | |
| Phase noise at 10 MHz (dBc/Hz) | -104.2 | -104.1 | -105.0 | |
| Impulse sensitivity at outp, rms / mean (rad/C) | 8.27e+12 / 2.44e+12 | 8.14e+12 / 5.84e+11 | 7.33e+12 / 1.01e+12 | |
| df/d(ivco) (GHz/V), vt over vctrl | 88.6, 0.193 | 59.4, 0.150 | 116.8, 0.177 | |
| Band, pump code | 20, 10 | 26, 10 | 15, 7 | |
| Noise runs / block runs (core-seconds) | 91 / 1,833 | 82 / 1,716 | 89 / 2,064 | |

The kit's model cards (`7nm_TT.pm`, `7nm_SS.pm` and `7nm_FF.pm`) set no noise parameter, and their noise sections are empty for every device. Every FinFET's flicker and thermal noise therefore comes from the defaults of the kit's BSIM-CMG 111 model (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EM 4.1e7 V/m, EF 1, TNOIMOD 0), the same for n and p devices at every corner, so the flicker in these figures is not calibrated to a process.

The jitter row is met at every corner. The ring's cells lead. Their share fell by about the square root of their current, ten times the first cut's, and the bias path's two nodes now lie within the plan's 1.0 and 1.2 ps: the mirror gate carries the filter resistor's thermal noise through 56 pF (C sqrt(R / 1 Mohm) of 40 pF with ff's passives, where ivco gives 0.89 ps), and the V-to-I's floor fell from about 3.6 ps to 0.92 to 0.98 ps. The noise runs add 82 to 91 core-seconds a corner to the model bench.

![Phase noise at 4.8 GHz by source at tt](doc/phase_noise.png)

The loop bench runs the model through its settling run's 100 ps step. It measures the pump, filter, preset levels, PFD, DAPD and trim step of its own corner beside the transistor run, takes the ring fit, the DTC's two ends and the bang-bang thresholds of its block runs, places the model's lock point at the lock-point run's prediction, and starts the model at the settling run's first phase error. agreement_pct is the largest difference of the two runs' phase errors from the step on, as a share of the step. The bench also prints bbpd_early_share, the share of early decisions over the settling run's last 20 cycles, and runs the model's LMS case in its own band with the model's lock point at the settling run's, so that the flop sees the loop's own offset.

| Loop bench figure | tt | ss | ff |
|---|---|---|---|
| Model against the settling run, largest phase-error difference over the step (% of 100 ps) | 8.30 (cycle 10) | 6.19 (cycle 10) | 11.01 (cycle 10) |
| Cycles with fld high and wide, model / settling run | 5 and 38 / 6 and 39 | 5 and 38 / 5 and 38 | 6 and 39 / 14 and 55 |
| Share of early over the settling run's last 20 cycles (trim held at code 4) | 0.00 | 0.00 | 1.00 |
| Settling run's lock point less the flop's threshold, larger side (ps) | 5.39 | 11.16 (unsettled run) | 1.29 |
| Model's LMS with the settling run's lock point: trim code, offset left (ps) | 7, 0.75 | 12, -0.56 | 5, -0.87 |
| G after LMS against its ideal (%) / residual (ps) | +0.81 / 1.75 | +2.15 / 2.44 | +1.06 / 1.27 |

The figures are those of the CI run of commit 8ae35e6 (limit 20 % for the agreement). The rest of this paragraph reads the earlier CI run of commit 64e9edb. At tt and ss the flop read late in every one of the last 20 cycles at its reset trim code, because the loop's lock point lies 3 to 10 ps after its threshold, and untrimmed that left the model's G 6.2 % low with a residual of 5.9 ps (doc/failures.rst). The transistor runs hold the trim at its reset code, since they are shorter than one trim window.

The logic bench (`scripts/logic_bench.py`, bench `logic`, no corners) runs `gladyn_model logic-bench` on `tests/cases/model_tt.params` and the Icarus reset test. Its sixteen cases are described in model/README.md: cold starts with band search at 2.4, 3.6 and 4.8 GHz with the ring's bias lag, a cold start whose search counts the ring before its bias has relaxed, band searches for unreachable frequencies, a DTC too short to calibrate from two G presets, a 100 MHz hop without a false loss of lock, a stalled divider, an integer dwell followed by a fractional hop, a channel beyond the band's counted reach, two starts at N = 10 with G preset 48 % above and 58 % below its value, each followed by a hop to N = 9.6, 20,000 cycles in LOCKED at N = 14 + 256/65536 and 14 + 65280/65536, where the trim holds, and the trim's adaptation over 20,000 cycles in LOCKED at N = 9.6. In the CI run of commit 64e9edb the ten cases of that time passed (failures = 0) and no output was unknown after reset (reset_unknowns = 0), and the model's cases took about 10 s of CPU. On commit 6a75a40 (`signoff sim signoff/gladyn.toml logic`, model at tt) all eleven pass with reset_unknowns = 0, and the model's cases take 21.7 s of CPU, most of it in the longer bias wait and the 250 us of `ring_moved_search`. There the first search, 76 cycles after fast falls, takes band 18, whose settled reach ends at 597 counts against a target of 614. The loop locks while the ring is still fast and, with the ring held at its table's ends, loses lock as it slows. Two more searches, each 4,096 cycles after a loss, take band 19 and then band 20 (599 to 628 counts), where the loop stays in LOCKED.

On commit daa1a6b (`signoff sim signoff/gladyn.toml logic`, model at tt) thirteen of the fourteen cases pass with reset_unknowns = 0, and the bench takes 25.8 s of CPU. A case that fails stays in the bench as a listed miss: `scripts/logic_bench.py` names it in LISTED_MISSES with its reason, prints it apart as `listed_misses`, and leaves it out of `failures`, while a listed case that passes counts as a failure until it is taken off the list. signoff/pending carries each listed miss with its figures. The earlier cases give the same figures as before the trim's hold. The cases added with the hold give these figures (model):

| Case | G at LOCKED, after 20,000 cycles, ideal | Furthest from ideal | Trim code | loss_of_lock | Result |
|---|---|---|---|---|---|
| `near_integer_above_14` | 25,742, 25,150, 24,717 | 4.15 % | 4 held | 0 | pass |
| `near_integer_below_15` | 24,623, 24,591, 23,078 | 6.97 % | 4 held | 0 | fail |
| `trim_moves_2g4` | 36,171 after 20,000 cycles, ideal 36,053 | | 8 from 4, centring code 7 (7.05) | | pass |

In the CI run of commit 8ba7be5 (logic bench, model at tt) fifteen of the sixteen cases pass with near_integer_below_15 the listed miss, and reset_unknowns = 0. The two integer starts calibrate G from 51,217 and 14,534 to 34,240 and 34,239 against an ideal of 34,606 (1.06 % below) in the LMS state, and their hops to 2.4 GHz lock in 0.356 us with locked high through the 20 us record. The same model built on the logic of commit bddfbcd (`gladyn_model logic-bench tests/cases/model_tt.params`, model at tt) enters LOCKED in both cases with G at its preset, 48 % above and 58 % below its ideal, and neither hop's frequency settles within 100 kHz in its 20 us record.

At N = 9.6 the PFD errors of the last 1,000 cycles span 1.40 to 3.11 ps about a mean of 2.01 ps. At N = 14 + 65280/65536 G enters LOCKED with the reset G scaled to the channel, 6.7 % above its ideal, and keeps that error, because the held trim leaves the flop's threshold at the reset code and sign-sign LMS then has a dead band. The loop still holds lock. The same bench built on the RTL of commit ed4c44f, before the hold, lets the trim adapt on both channels, and G runs to 30,910 (25.5 % above its ideal) and 39,423 (70.8 %) within the 20,000 cycles.

`make model-hold-sweep RUN=build/signoff/gladyn` reruns the model through each loop bench's settling step at several values of FLD_HOLD and judges each as the settling run is judged, outside CI. FLD_HOLD's reset value is the smallest hold with which the step settles at tt, ss and ff.

Run on the CI run of commit 8ae35e6 (`make model-hold-sweep RUN=<that run> HOLDS=34,40,44,48,52,56,64` on commit ed4c44f, model with each corner's schematic block runs, 200 cycles a run, about 1 s of CPU in all):

| FLD_HOLD | tt: stop cycle, last 20 errors (ps), frequency (kHz) | ss | ff |
|---|---|---|---|
| 34 | 65, 5.61, -141.0 (unsettled) | 65, 10.06, -275.4 (unsettled) | 66, 2.80, +165.5 (unsettled) |
| 40 | 71, 3.40, -81.7 | 71, 7.37, -191.6 (unsettled) | 72, 2.59, +88.2 |
| 44 | 75, 2.54, -58.0 | 75, 5.82, -149.6 (unsettled) | 76, 1.89, +50.4 |
| 48 | 79, 1.77, -39.1 | 79, 4.63, -110.6 (unsettled) | 80, 1.32, +26.2 |
| 52 | 83, 1.32, -26.7 | 83, 3.82, -88.0 | 84, 0.92, +13.1 |
| 56 | 87, 0.92, -15.4 | 87, 2.70, -58.7 | 88, 0.69, +8.2 |
| 64 | 95, 0.56, -3.8 | 95, 1.71, -27.7 | 96, 0.48, +9.1 |

FLD_HOLD therefore resets to 52 cycles. With it the model's rows on the same parameters (`gladyn_model rows` on each corner's model.params of that run, commit ed4c44f) keep every hop within 1 us: hop_lock_us is 0.364, 0.700 and 0.424 at tt, ss and ff (0.404, 0.848 and 0.300 with 34), and hop_ratio is 0.360, 0.481 and 0.489 (0.409, 0.584 and 0.351). The logic bench's cases all pass with it (`gladyn_model logic-bench tests/cases/model_tt.params`). In the earlier CI run of commit 64e9edb the same sweep settled every corner from 48 cycles. At ff the transistor front end holds fld high for about 14 cycles against the model's 6, so its settling run stops near cycle 100, and the run's ceiling is 120 cycles so that such a run is judged on its own figures.

## Mismatch

The mismatch bench (`scripts/mismatch_bench.py`, bench `mismatch` of `signoff/gladyn.toml`, `make mismatch CORNER=tt`) runs the blocks at one corner under 20 fixed seeds of threshold mismatch. The kit has no mismatch models, so each seed's netlist sets the BSIM-CMG instance parameter delvtrand on every FinFET of the bias, dtc, pfd, dapd, cp, vco and bbpd blocks (1,287 devices) from a Gaussian of 10 mV sigma. Every placement of a subcircuit gets its own copy, so the ring's four cells, the DAPD's two detectors and the DTC's 33 taps draw apart. A device's draw is seeded by the seed and the device's path inside its block (for example `dtc/xtap3/np_1`), so a seed gives a device the same draw in every run and in every bench that draws its block. The benches' own drivers and loads are not drawn. The band overlap under mismatch is measured by its own bench from ring transients (`scripts/ring_overlap.py`).

### Method

Phase error is div less ref_dtc throughout. The DAPD window's early edge is negative (div before ref_dtc) and its late edge positive. In lock the phase error sits at the lock point plus the excursions that the DTC leaves, and the bench takes every term with its sign:

| Term | Toward the early edge | Toward the late edge |
|---|---|---|
| Pump's lock-point shift, -q / I_P | the shift | the shift |
| Bang-bang flop's threshold at the trim's reset code | the lower of the thresholds after an early and after a late decision | the higher |
| DTC INL against the line through code 0 and G | less the largest positive distance (a late ref_dtc) | less the largest negative distance |
| Quantization | -T/(2G) | +T/(2G) |
| LMS dead band | the unreached part, when negative | the unreached part, when positive |

q is the net charge into vctrl of a locked cycle with both edges together. A late div adds up charge, so the loop locks where the error's charge cancels q, at -q / I_P. The bang-bang threshold is the offset of div from the reference at the flop's pins, as the DAPD's edges are. The flop's trim (codes 0 to 15 about its reset code 4) moves its threshold to follow the lock point. Its reach is the middle of the two thresholds at codes 0 and 15 less that at code 4, on the nominal netlist at the corner, and a seed's lock point that lies further from the middle of its own thresholds than that reach leaves the unreached part to the sign-sign LMS as a dead band. A later balance trim on the pump adds its own reach (`unreached` in the script takes a list).

For each seed and channel the bench sums the terms of each side. The early side's sum at its 3-sigma low edge (mean less three sample standard deviations over the seeds) is judged against the early edge's 3-sigma high edge (toward zero), and the late side's sum at its 3-sigma high edge against the late edge's 3-sigma low edge. tau_ad_margin_ps is the least of both sides at both channels. The bench prints each term's signed mean and both 3-sigma edges per side and channel, both sides' margins and a table of the seeds.

Each term is taken at the band and pump code that the loop runs. The bench finds the band nearest 2.4 and 4.8 GHz at 0.325 V by bisection on nominal ring runs (benches/vco.sp's deck, about 9 runs of 3 to 7 s), as the loop bench finds its band, and reads the band's pump code from IP_TABLE_RESET in rtl/regs.sv. G at 2.4 GHz is twice that at 4.8 GHz, so the DTC is measured at both channels' codes.

The ring runs read cycles 2 to 5 of a run started from benches/vco.sp's initial conditions, and these run about 2.5 % faster than cycles 10 to 13 of the same run (tt, bands 19 and 20: 4.856 and 4.988 GHz against 4.738 and 4.864 GHz, design-time runs on commit 8ea41b1). At tt and ff the bench therefore takes the band below the one that the loop bench settles in (band 19, code 8 at tt and band 14, code 6 at ff, against band 20, code 10 and band 15, code 7 in the CI run of commit 8ae35e6), while at ss both take code 10. The pump's terms at 4.8 GHz at tt and ff come from a code below the loop's until the band search reads a settled ring as the loop bench does.

| Part | Deck | Figure of the seed |
|---|---|---|
| DAPD window | benches/dapd.sp's DAPD and drivers with a priming edge, then one early-side and one late-side edge a run (2 ns apart), both bisected in 4 steps within 6 ps of the nominal window (4 ps maximum step, 2 ps once a run stops) | both edges, signed |
| Pump | benches/cp_charge.sp's PFD and pump in narrow mode at 0.325 V, cycles of 2 ns, one run at each channel's code (2 ps step) | the net charge of the cycle around the edge at 3 ns |
| Bang-bang flop | benches/bbpd_threshold.sp at trim code 4, 5 bisection steps within 10 ps (2 ps step) | thresholds after an early and after a late decision |
| DTC | the model bench's DTC deck (benches/dtc_inl.sp at 500 MHz) at code 0, the tap boundary nearest G/2 on both sides and the code nearest G of each channel, seven codes in one run (4 ps step) | G, the largest positive and negative INL, and T/(2G), at each channel |
| Trim reach (nominal netlist only) | benches/bbpd_threshold.sp at codes 0, 4 and 15, 6 steps within 20 ps | the reach about code 4 |

A run whose transient stops is repeated: a DAPD step at 2 ps and then 1 ps, a bang-bang bisection with a failed step on a bracket of 10.7 and then 11.3 ps, a pump run at 1 ps, and a DTC run whose operating point fails from an operating point found by transient, at 4 ps and then 2 ps. A seed whose DAPD edge lies outside 6 ps of the nominal window is bisected again in 6 steps within 24 ps.

The steps were chosen against finer runs of the same decks (design-time runs, schematic). At tt the DAPD's edges move by 0.26 ps (early) and 0.6 ps (late) at 4 ps against 1 ps, the DTC's INL at the fine stage's full scale by 0.37 ps at 4 ps against 2 ps, the bang-bang thresholds by 0.02 ps at 2 ps against 1 ps, and the pump's charge by 0.0006 fC at 2 ps against 1 ps. At ff every DAPD run at 4 ps, at 3 ps and at 4 ps with chgtol 5e-16 stopped at the priming edge, and 2 ps placed the nominal edges within 0.01 ps of a 1 ps run at 55 % of its cost. The pump's cycle around the edge at 3 ns gives the charge of the edge at 5 ns within 0.0004 fC (tt, nominal and seeds 1 to 3, codes 3 and 10), so the pump runs stop at 4 ns. Two cuts were tried on the tt run's own data and left out: three DAPD steps in place of four place the edges within 0.38 ps but leave 2 of the 20 seeds' early edges at an end of the bracket, and dropping the tap boundary nearest G/2 at 2.4 GHz (codes 287 and 288) loses up to 1.77 ps of INL (seed 5).

### Figures

Figures of `signoff sim signoff/gladyn.toml mismatch --corner C --out build/sim_mm_C` (schematic), one corner at a time with two runs at once in a pool of two cores (`GLADYN_CORES_DIR=... GLADYN_CORES=2 MISMATCH_JOBS=2`): tt on commit 286e74d, ss and ff on commit ed37624 (the bench's code is the same). A first tt run on commit 08afa0c, before a DTC run whose operating point fails and a DAPD step that stops were repeated at 4 and 2 ps, gave tau_ad_margin_ps -63.21 at 1,873 core-seconds. The row mismatch_band_overlap gives no value in these runs, because its figure now comes from the overlap bench. The CI run of commit a0a8221 (`.ci/run` in a fresh clone, three runs at once at the core pool's third priority, schematic) gave every figure of the table again at tt, ss and ff, with 1,109, 1,125 and 1,625 core-seconds in 2,708, 2,801 and 2,862 s of wall time.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, pump code at 2.4 GHz | 4, code 3 (8 uA) | 4, code 3 (8 uA) | 3, code 2 (6 uA) |
| Band, pump code at 4.8 GHz | 19, code 8 (18 uA) | 24, code 10 (22 uA) | 14, code 6 (14 uA) |
| DAPD early edge, mean / 3-sigma high edge (ps) | -39.38 / -33.53 | -54.52 / -46.34 | -29.44 / -24.74 |
| DAPD late edge, mean / 3-sigma low edge (ps) | 40.52 / 36.11 | 56.47 / 49.70 | 30.13 / 26.98 |
| Pump's lock-point shift at 2.4 GHz, mean / 3-sigma low / high (ps) | 3.47 / -27.85 / 34.78 | 2.72 / -26.93 / 32.37 | 4.70 / -32.78 / 42.18 |
| Pump's lock-point shift at 4.8 GHz, mean / 3-sigma low / high (ps) | 1.81 / -58.95 / 62.56 | 2.07 / -48.21 / 52.36 | 4.17 / -47.08 / 55.42 |
| Bang-bang threshold, early side 3-sigma low / late side 3-sigma high (ps) | -4.23 / 2.31 | -5.55 / 3.16 | -3.56 / 1.61 |
| Trim reach about code 4, nominal (ps) | -3.74 to 11.25 | -4.37 to 12.50 | -3.73 to 10.92 |
| INL at 2.4 GHz, early side 3-sigma low / late side 3-sigma high (ps) | -3.56 / 4.54 | -5.78 / 8.34 | -3.95 / 2.77 |
| Quantization at 2.4 GHz (ps) | 0.37 | 0.51 | 0.28 |
| Dead band at 2.4 GHz, early 3-sigma low / late 3-sigma high (ps) | -12.87 / 14.01 | -11.93 / 9.42 | -14.25 / 18.72 |
| Sum at 2.4 GHz, early 3-sigma low / late 3-sigma high (ps) | -42.07 / 49.87 | -42.46 / 44.23 | -48.57 / 60.65 |
| Margin at 2.4 GHz, early / late (ps) | -8.55 / -13.75 | 3.87 / 5.47 | -23.83 / -33.67 |
| INL at 4.8 GHz, early side 3-sigma low / late side 3-sigma high (ps) | -3.57 / 2.96 | -4.14 / 8.20 | -3.86 / 2.60 |
| Quantization at 4.8 GHz (ps) | 0.37 | 0.51 | 0.28 |
| Dead band at 4.8 GHz, early 3-sigma low / late 3-sigma high (ps) | -36.20 / 25.68 | -28.22 / 17.84 | -21.50 / 28.92 |
| Sum at 4.8 GHz, early 3-sigma low / late 3-sigma high (ps) | -96.61 / 85.83 | -79.41 / 72.31 | -68.53 / 82.74 |
| Margin at 4.8 GHz, early / late (ps) | -63.09 / -49.72 | -33.07 / -22.61 | -43.79 / -55.76 |
| tau_ad_margin_ps (at least 0) | -63.09 | -33.07 | -55.76 |
| CPU, core-seconds (two runs at once) | 1,649 (844 s wall) | 1,625 (890 s wall) | 2,415 (1,238 s wall) |
| CPU of the dapd runs, a seed (s) | 15 (most 29, seed 17) | 16 (most 34, seed 18) | 40 (most 64, seed 7) |
| CPU of the bbpd runs, a seed (s) | 12 (most 22, seed 12) | 12 (most 21, seed 4) | 15 (most 26, seed 11) |
| CPU of the pump runs, a seed (s) | 14 (most 19, seed 16) | 14 (most 17, seed 12) | 14 (most 17, seed 6) |
| CPU of the dtc runs, a seed (s) | 35 (most 50, seed 10) | 34 (most 43, seed 9) | 42 (most 64, seed 6) |

The margin is missed at every corner, on both sides at 4.8 GHz, and the pump sets it. At 4.8 GHz its lock-point shift reaches -47 to -59 ps and +52 to +63 ps at the 3-sigma edges, and the flop's trim, which reaches only -3.7 to +11 ps about its reset code, leaves most of that shift as a dead band on the same side, so the pump counts nearly twice. The other terms stay smaller: the flop's threshold within -5.6 and +3.2 ps and the INL within -5.8 and +8.3 ps at the 3-sigma edges (both at ss), and the quantization at 0.5 ps or less. Only ss, whose window is widest, meets the margin at 2.4 GHz. The pump's shift at 2.4 GHz (codes 2 and 3) is about half that at 4.8 GHz (codes 6 to 10), so a larger pump current does not shrink the shift. The pump's up and down currents must match by design (repeated source instances), or a balance trim must hold the lock point near the flop's threshold, before the margin can be met (signoff/pending, review_r6_4). Such a trim enters the bench as one more reach.

The pump deck alone over seeds 1 to 100 at the 4.8 GHz code that the bench's band search finds (one code below the loop's at tt and ff, above) gives the population's figure beside the row's 20 seeds (`make pump-mismatch CORNER=C` on commit ed37624, schematic, the same pump deck as the bench's):

| Corner | Band, pump code | Lock-point shift, mean / sample sigma (ps) | 3-sigma low / high edge (ps) | CPU, core-seconds |
|---|---|---|---|---|
| tt | 19, code 8 (18 uA) | 0.29 / 21.88 | -65.34 / 65.92 | 696 (585 s wall, beside the ss bench for its first 7 minutes) |
| ss | 24, code 10 (22 uA) | 0.73 / 18.01 | -53.31 / 54.78 | 674 (348 s wall) |
| ff | 14, code 6 (14 uA) | 0.70 / 18.48 | -54.74 / 56.15 | 668 (347 s wall) |

At the same codes the bench's 20 seeds place the 3-sigma edges at -58.95 / 62.56 ps (tt), -48.21 / 52.36 ps (ss) and -47.08 / 55.42 ps (ff), within 5.1 to 7.7 ps of the population's low edge and 0.7 to 3.4 ps of its high edge.

In these design-time runs the bench's CPU lies above the aim of 25 core-minutes a corner; in the CI run of commit a0a8221 only ff does (27 core-minutes, against 18 and 19 at tt and ss). The DTC run of seven codes takes 34 to 42 s a seed, and a DTC run whose operating point fails (1 of 20 seeds at tt, none at ss, 10 at ff) spends about 10 s on the failed operating point and 10 s more on the transient start. At ff every DAPD step at 4 ps stops at the priming edge and some steps stop again at 2 ps near the late edge and run at 1 ps, so the DAPD takes 40 s a seed against 15 to 16 at tt and ss. The nominal runs (window, DTC range, about nine ring runs and three trim codes) take about 150 to 250 s.

### Band overlap under mismatch

The overlap bench (`scripts/ring_overlap.py`, bench `overlap` of `signoff/gladyn.toml`, `make overlap CORNER=tt`) gives the row mismatch_band_overlap its figure from ring transients. Each of the 20 seeds sets delvtrand on every FinFET of the bias and vco blocks (286 devices: the band DACs' units and switches, the replica, the V-to-I and the unit generator) with the mismatch bench's seeds and device keys, so a seed gives a device the same draw in both benches. The buffers stay nominal.

Every ring run is the circuit of benches/vco.sp: the bias block, the ring and both buffers, started from the transient's operating point with every cell held by .ic to one state of the ring's cycle. The kicked ring's period settles as its swing builds, to within 0.3 % of the settled period after 2 ns at tt (bands 3 and 31), and the error is common to both ends of a pair, so the bench measures four periods from the first rising crossing after 2 ns. The step is 1/50 of the expected period and at most 6 ps. A seed's expected frequency is the nominal ring's times the ratio measured in the run before, and a run that misses its periods runs again to three times its stop (at half the step if the step control stopped it).

The bench first runs the nominal ring at every band at 0.20 and 0.45 V, then runs each seed at both ends of both bands of these pairs:

| Pair | Chosen from the nominal runs as |
|---|---|
| Carry near 2.4 GHz | the pair whose overlap holds 2.4 GHz, or whose overlap's middle lies nearest it |
| Carry near 4.8 GHz | the same for 4.8 GHz |
| Major carry | band 15 to 16, where every bit turns over (carry type 4) |

Every carry of one type (the count of band bits that turn off at it, 0 to 4) switches the same DAC units in the four cells and in the replica, so under one seed it has the same step error in current, and the nominal overlap varies little along the bands (0.442 to 0.500 at tt, 0.468 to 0.521 at ss). With `OVERLAP_CARRY_TYPES=0,1,2,3,4` each seed also runs the pair of least nominal overlap of every type. In those runs at tt and ss (and ff over seeds 1 to 7) the worst pair was the major carry under seed 5 at every corner, so CI runs the two carries and the major carry alone, which keeps the bench near 20 core-minutes a corner. This is an estimate: a seed's weakest pair of another type is not run in CI (at tt seed 1 gave 0.28 at band 12 to 13 in an earlier design-time run), and the ring's gain and span vary with the band, so a seed's worst pair of a type may lie elsewhere in that type.

The overlap of bands k and k + 1 is the top of band k at 0.45 V less the bottom of band k + 1 at 0.20 V, over the smaller of the two spans, as in the vco bench. A carry whose upper band starts below the lower one gives an overlap above 1. The bench prints:

| Figure | Meaning |
|---|---|
| overlap_min | least overlap over seeds and pairs, the row's figure |
| overlap_worst_seed, overlap_worst_pair | the seed and the lower band of overlap_min |
| overlap_nominal_min, overlap_nominal_worst_pair | the nominal ring's least overlap over the same pairs, and its overlap at the worst pair |
| overlap_nominal_all | the nominal ring's least overlap over all 31 pairs |
| carry_2g4, carry_4g8 | lower bands of the carries near 2.4 and 4.8 GHz |
| overlap_stalled_runs | ring runs that did not run four periods within three times their stop |
| overlap_cpu_s | CPU of the bench's ngspice runs (core-seconds) |

A run that does not give four periods within three times its stop reads as a ring slower than five rising crossings in the time after its settling: its frequency lies between 0 and that bound. At the window's low end (0.20 V) that bounds the band's start, and each pair's overlap is monotonic in it (the pair below it gains as the start falls, the pair above it loses as the band's span grows), so a pair takes the lesser of its overlaps at the interval's two ends. A ring that does not run at the window's high end leaves its pairs without a figure, so the bench then exits with an error after printing the figures of the other pairs.

Figures of `signoff sim signoff/gladyn.toml overlap --corner C --out build/sim_overlap_C` on commit 4092fff with every carry type (schematic), two ngspice runs at once in a core pool of two:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Carries near 2.4 / 4.8 GHz (lower band) | 3 / 19 | 3 / 25 | 2 / 14 | |
| Weakest pair of carry types 0 to 4 (lower band) | 8, 9, 11, 7, 15 | 22, 25, 27, 23, 15 | 6, 5, 11, 7, 15 | |
| Nominal least overlap, over those pairs / over all 31 | 0.442 / 0.442 | 0.468 / 0.468 | 0.391 / 0.391 | |
| overlap_min over 20 seeds (seed, pair) | -5.864 (5, 15-16) | -2.692 (5, 15-16) | -10.498 (5, 15-16) over seeds 1 to 7, stopped | at least 0.25, not met |
| Least overlap at the carry near 2.4 / 4.8 GHz (seed) | -1.651 (5) / -1.508 (19) | -0.981 (19) / -2.132 (5) | -3.389 (5) / -2.622 (5), seeds 1 to 7 | |
| Seeds with a pair below 0.25 | 10 of 20 | 9 of 20 | 4 of 7 | |
| Ring runs that did not run | 0 | 0 | 6 (seed 6, bands 2 to 7) | |
| CPU (core-seconds, wall) | 2,762 (1,412 s wall) | 2,059 (1,038 s wall) | stopped after 1,450 s wall | |

The seeds that miss move the whole ring, not one carry. At tt seed 5 runs band 15 at 5.84 to 5.91 GHz against 4.09 to 4.34 GHz nominal, 1.43 times faster with a quarter of the span, and seeds 4, 16 and 19 run 1.3 to 1.6 times faster with 0.46 to 0.79 of the span. The bias block's unit current sets the band step and the V-to-I sets the span, and under mismatch they move apart, which takes every pair's overlap down together. Seed 6 runs its bands at 0.13 to 0.16 times the nominal frequency (band 15 at 0.54 to 0.98 GHz) with overlaps near 1, so the overlap row alone does not catch a ring that leaves the 2.4 to 4.8 GHz range under mismatch. Over the 20 seeds the DC sweep of the mismatch bench gave the same worst seed (5) at tt.

The ff run above was stopped after seeds 1 to 7 (about 24 minutes of wall time), because seed 6 ran bands 2 to 7 so slowly that six of its runs did not give four periods within three times their stop, which then failed the bench. With the slow start bounded as above, the CI run of commit a0a8221 (schematic, three pairs a seed) gave overlap_min -5.859, -2.692 and -10.501 at tt, ss and ff, every one seed 5 at band 15 to 16, with 1,116, 890 and 1,818 core-seconds in 2,485, 2,180 and 2,557 s of wall time. At ff seed 6 runs below 0.122 and 0.129 GHz at 0.20 V in bands 2 and 3 (the two stalled runs), and its pairs take 0.957, 0.985 and 0.981.

## Doubled wire loads

On ASAP7 nothing analog is drawn, so the wire loads of the netlists (0.15 fF on a local net, `{0.15f*wire}`) stand in for a layout. `make wire2 RUN=<a signoff run>` runs every bench with corners at tt, ss and ff with every wire load doubled (`--at wire=2`, all thirty runs at once in a core pool as in sign-off) and `scripts/wire_table.py` writes the table below from their summaries and the signoff run's own logs at wire = 1. A row's margin is its worst value's distance inside its limit, negative outside.

The table comes from `make wire2` on commit 2470b4d (schematic, model for the model's rows) against the CI run of commit a0a8221 at wire = 1, whose benches and circuits are the same. It took 63 minutes of wall time and 23,785 core-seconds (396 core-minutes), beside a faults run of `signoff run --only faults` for its first 48 minutes and a CI run for its last 7, so its CPU reads high. The target exits 2, because some runs failed, as listed after the table.

| Row | Corner | Limit | wire = 1 | Margin | wire = 2 | Margin | Change of margin |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 2.4 GHz | 1.514 | 0.8864 | 1.501 | 0.8993 | 0.01294 |
| range_high | tt | at least 4.8 GHz | 6.378 | 1.578 | 6.34 | 1.54 | -0.03747 |
| band_overlap | tt | at least 0.25 | 0.44 | 0.19 | 0.4385 | 0.1885 | -0.001578 |
| prescaler_top | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| range_low | ss | at most 2.4 GHz | 1.698 | 0.7018 | 1.685 | 0.7146 | 0.01279 |
| range_high | ss | at least 4.8 GHz | 5.454 | 0.6542 | 5.425 | 0.6253 | -0.02895 |
| band_overlap | ss | at least 0.25 | 0.4658 | 0.2158 | 0.4646 | 0.2146 | -0.001148 |
| prescaler_top | ss | at most 0 | 0 | 0 | 0 | 0 | 0 |
| range_low | ff | at most 2.4 GHz | 1.542 | 0.8577 | 1.529 | 0.8708 | 0.0131 |
| range_high | ff | at least 4.8 GHz | 7.493 | 2.693 | 7.451 | 2.651 | -0.04195 |
| band_overlap | ff | at least 0.25 | 0.3933 | 0.1433 | 0.3913 | 0.1413 | -0.002067 |
| prescaler_top | ff | at most 0 | 0 | 0 | 0 | 0 | 0 |
| dtc_range | tt | at least 417 ps | 756.8 | 339.8 | 886.4 | 469.4 | 129.5 |
| dtc_gain_code | tt | at least 0.1 and at most 0.9 | 0.275 | 0.175 | 0.2348 | 0.1348 | -0.04019 |
| dtc_clean_edges | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| dtc_missing_edges | tt | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| dtc_inl | tt | at most 3 ps | 0.2583 | 2.742 | 2.176 | 0.8242 | -1.917 |
| dtc_range | ss | at least 417 ps | 1047 | 630.1 | 1251 | 833.6 | 203.4 |
| dtc_gain_code | ss | at least 0.1 and at most 0.9 | 0.1988 | 0.09876 | 0.1664 | 0.06643 | -0.03233 |
| dtc_clean_edges | ss | at most 0 | 0 | 0 | 0 | 0 | 0 |
| dtc_missing_edges | ss | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| dtc_inl | ss | at most 3 ps | 1.683 | 1.317 | 4.93 (missed) | -1.93 | -3.248 |
| dtc_range | ff | at least 417 ps | 570.1 | 153.1 | 651.2 | 234.2 | 81.04 |
| dtc_gain_code | ff | at least 0.1 and at most 0.9 | 0.7301 | 0.1699 | 0.3196 | 0.2196 | 0.04972 |
| dtc_clean_edges | ff | at most 0 | 0 | 0 | 0 | 0 | 0 |
| dtc_missing_edges | ff | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| dtc_inl | ff | at most 3 ps | 0.9222 | 2.078 | 0.5613 | 2.439 | 0.3609 |
| cml2cmos_swing | tt | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_inner_swing | tt | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_swing | ss | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_inner_swing | ss | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_swing | ff | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| cml2cmos_inner_swing | ff | at most 0 edges | 0 | 0 | 0 | 0 | 0 |
| lock_typical | tt | at least 1 | 1 | 0 | 1 | 0 | 0 |
| lock | tt | at least 1 | 1 | 0 | 1 | 0 | 0 |
| fld_low | tt | at most 0 | 0 | 0 | 0 | 0 | 0 |
| ref_spur | tt | at most -32 dBc | -85.66 | 53.66 | -89.02 | 57.02 | 3.36 |
| power | tt | at most 30 mW | 4.825 | 25.18 | 4.897 | 25.1 | -0.072 |
| model_agreement | tt | at most 20 % | 8.3 | 11.7 | 11.65 | 8.35 | -3.35 |
| lock | ss | at least 1 | 1 | 0 | no figure |  |  |
| fld_low | ss | at most 0 | 0 | 0 | no figure |  |  |
| ref_spur | ss | at most -32 dBc | -100.3 | 68.26 | no figure |  |  |
| model_agreement | ss | at most 20 % | 6.19 | 13.81 | no figure |  |  |
| lock | ff | at least 1 | 1 | 0 | 1 | 0 | 0 |
| fld_low | ff | at most 0 | 0 | 0 | 0 | 0 | 0 |
| ref_spur | ff | at most -32 dBc | -105.2 | 73.15 | -88.18 | 56.18 | -16.97 |
| model_agreement | ff | at most 20 % | 11.01 | 8.99 | 11.29 | 8.71 | -0.28 |
| cp_charge_step | tt | at most 0.025 fC | 0.009704 | 0.0153 | 0.01852 | 0.006485 | -0.008811 |
| cp_charge_step | ss | at most 0.025 fC | 0.01432 | 0.01068 | 0.01847 | 0.006526 | -0.004151 |
| cp_charge_step | ff | at most 0.025 fC | 0.01914 | 0.005861 | 0.03863 (missed) | -0.01363 | -0.01949 |
| mmd_count_low | tt | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| mmd_count_high | tt | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| mmd_count_low | ss | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| mmd_count_high | ss | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| mmd_count_low | ff | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| mmd_count_high | ff | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| pfd_reset | tt | at least 30 ps | 55.07 | 25.07 | 71.7 | 41.7 | 16.63 |
| fld_steps | tt | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| tau_ad_early | tt | at least 25 ps | 42.53 | 17.53 | 57.51 | 32.51 | 14.99 |
| tau_ad_late | tt | at least 25 ps | 36.41 | 11.41 | 51.65 | 26.65 | 15.24 |
| bbpd_threshold_early | tt | at least -7.5 and at most 0.8 ps | -1.505 | 2.305 | -2.536 | 3.336 | 1.031 |
| bbpd_threshold_late | tt | at least -7.5 and at most 0.8 ps | -4.398 | 3.102 | -5.561 | 1.939 | -1.163 |
| bbpd_hysteresis | tt | at most 6 ps | 2.893 | 3.107 | 3.026 | 2.974 | -0.133 |
| pfd_reset | ss | at least 30 ps | 73.53 | 43.53 | no figure |  |  |
| fld_steps | ss | at most 0 cycles | 0 | 0 | no figure |  |  |
| tau_ad_early | ss | at least 25 ps | 60.52 | 35.52 | no figure |  |  |
| tau_ad_late | ss | at least 25 ps | 51.46 | 26.46 | no figure |  |  |
| bbpd_threshold_early | ss | at least -7.5 and at most 0.8 ps | -1.396 | 2.196 | no figure |  |  |
| bbpd_threshold_late | ss | at least -7.5 and at most 0.8 ps | -5.433 | 2.067 | no figure |  |  |
| bbpd_hysteresis | ss | at most 6 ps | 4.037 | 1.963 | no figure |  |  |
| pfd_reset | ff | at least 30 ps | 43.34 | 13.34 | 54.79 | 24.79 | 11.45 |
| fld_steps | ff | at most 0 cycles | 0 | 0 | 0 | 0 | 0 |
| tau_ad_early | ff | at least 25 ps | 30.57 | 5.569 | 42.54 | 17.54 | 11.97 |
| tau_ad_late | ff | at least 25 ps | 27.34 | 2.339 | 36.38 | 11.38 | 9.038 |
| bbpd_threshold_early | ff | at least -7.5 and at most 0.8 ps | -1.356 | 2.156 | -1.415 | 2.215 | 0.059 |
| bbpd_threshold_late | ff | at least -7.5 and at most 0.8 ps | -3.282 | 4.082 | -4.436 | 3.064 | -1.018 |
| bbpd_hysteresis | ff | at most 6 ps | 1.926 | 4.074 | 3.021 | 2.979 | -1.095 |
| tau_ad_margin | tt | at least 0 ps | -63.09 (missed) | -63.09 | no figure |  |  |
| tau_ad_margin | ss | at least 0 ps | -33.07 (missed) | -33.07 | -40.51 (missed) | -40.51 | -7.437 |
| tau_ad_margin | ff | at least 0 ps | -55.76 (missed) | -55.76 | -67.42 (missed) | -67.42 | -11.66 |
| mismatch_band_overlap | tt | at least 0.25 | -5.859 (missed) | -6.109 | -5.869 (missed) | -6.119 | -0.0104 |
| mismatch_band_overlap | ss | at least 0.25 | -2.692 (missed) | -2.942 | -2.668 (missed) | -2.918 | 0.0238 |
| mismatch_band_overlap | ff | at least 0.25 | -10.5 (missed) | -10.75 | -10.46 (missed) | -10.71 | 0.0364 |
| phase_margin | tt | at least 45 deg | 53.28 | 8.28 | 53.28 | 8.28 | 0 |
| crossover_narrow | tt | at least 2.4 and at most 3.6 MHz | 3.356 | 0.244 | 3.359 | 0.241 | -0.003 |
| crossover_wide | tt | at least 7.2 and at most 10.8 MHz | 10.06 | 0.74 | 10.07 | 0.73 | -0.01 |
| zero_ratio | tt | at least 3.2 and at most 4.8 | 4.428 | 0.372 | 4.433 | 0.367 | -0.005 |
| pole_ratio | tt | at least 3.2 and at most 4.8 | 4.405 | 0.395 | 4.431 | 0.369 | -0.026 |
| hop_lock | tt | at most 1 us | 0.364 | 0.636 | 0.496 | 0.504 | -0.132 |
| jitter | tt | at most 5 ps | 2.175 | 2.825 | 2.181 | 2.819 | -0.006 |
| monitor | tt | at most 0.2 % | 0.01629 | 0.1837 | 0.01629 | 0.1837 | 0 |
| frac_spur (stretch) | tt | at most -35 dBc | -52.57 | 17.57 | -47.69 | 12.69 | -4.88 |
| hop_speedup (stretch) | tt | at most 0.5 | 0.3603 | 0.1397 | 0.496 | 0.004 | -0.1357 |
| phase_margin | ss | at least 45 deg | 50.68 | 5.68 | no figure |  |  |
| hop_lock | ss | at most 1 us | 0.7 | 0.3 | no figure |  |  |
| jitter | ss | at most 5 ps | 2.407 | 2.593 | no figure |  |  |
| monitor | ss | at most 0.2 % | 0.0244 | 0.1756 | no figure |  |  |
| frac_spur (stretch) | ss | at most -35 dBc | -51.58 | 16.58 | no figure |  |  |
| hop_speedup (stretch) | ss | at most 0.5 | 0.4808 | 0.0192 | no figure |  |  |
| phase_margin | ff | at least 45 deg | 51.03 | 6.03 | 51.01 | 6.01 | -0.02 |
| hop_lock | ff | at most 1 us | 0.424 | 0.576 | 0.32 | 0.68 | 0.104 |
| jitter | ff | at most 5 ps | 2.232 | 2.768 | 2.214 | 2.786 | 0.018 |
| monitor | ff | at most 0.2 % | 0.01629 | 0.1837 | 0.01629 | 0.1837 | 0 |
| frac_spur (stretch) | ff | at most -35 dBc | -50.02 | 15.02 | -53.89 | 18.89 | 3.87 |
| hop_speedup (stretch) | ff | at most 0.5 | 0.4885 | 0.0115 | 0.3636 | 0.1364 | 0.1249 |

Missed at wire = 2: dtc_inl at ss, 4.93 ps (at most 3); cp_charge_step at ff, 0.03863 fC (at most 0.025); tau_ad_margin at ss, -40.51 ps (at least 0); tau_ad_margin at ff, -67.42 ps (at least 0); mismatch_band_overlap at tt, -5.869 (at least 0.25); mismatch_band_overlap at ss, -2.668 (at least 0.25); mismatch_band_overlap at ff, -10.46 (at least 0.25).

Not measured at wire = 2, each a bench that stopped on its own range check rather than a row's figure:

- ss, detectors bench: its bang-bang bisection read low at all four steps ("an edge needs both decisions (0 high, 4 low)"), so none of its seven rows has a figure at ss.
- ss, model and loop benches: the DAPD's early edge lies at an end of the model's bracket of -20 to -70 ps (it lies at -60.5 ps at wire = 1, and tau_AD grows with the load: at tt from 42.5 to 57.5 ps early), so the model's rows and the loop's lock, fld_low, spur, power and agreement have no figure at ss.
- tt, mismatch bench: seed 3's bang-bang bisection failed on all three brackets, so tau_ad_margin has no figure at tt.

Doubled wire loads widen tau_AD (tt early 42.5 to 57.5 ps, ff late 27.3 to 36.4 ps) and the PFD's reset pulse, lengthen the DTC's range and raise its INL (tt 0.26 to 2.18 ps, ss 1.68 to 4.93 ps, missed), move the wide mode's pump charge at ff past its limit (cp_charge_step 0.019 to 0.039 fC, missed), and take tau_ad_margin at ss and ff 7 and 12 ps further below zero. The ring's range and overlap, the divider, the buffers, the phase margin and the jitter move little, while the model's hop time at tt grows from 0.364 to 0.496 us and its hop ratio from 0.360 to 0.496, against the stretch row's 0.5. The misses stay listed in signoff/pending (wire_table).

## Planted faults

Two [[fault]] entries of `signoff/gladyn.toml` plant a slip in the pump's circuit, each a patch under `tests/faults/` whose first lines say that it is a deliberate test bug. The faults check of `signoff run` applies each to a copy of the project and reruns the row it names, which must then fail.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| cp_wide_unit | the wide up source of code bit 0 drawn with 8 fins in place of 16 | cp_charge_step, cp bench at every corner | 0.153 to 0.171 fC against at most 0.025 |
| cp_narrow_bit1 | the narrow up and down sources of code bit 1 drawn with 8 fins in place of 4 (34.64 uA at code 15 against 31.85) | crossover_narrow, model bench at tt (a row of the model, from the pump's block run) | 4.388 MHz against 2.4 to 3.6 |

The figures come from `signoff run signoff/gladyn.toml --only faults` on commit d32f3c9 (schematic, model), whose faulted runs took 248 s (cp bench, three corners) and 1,237 s (model bench at tt) of wall time; that command also runs a whole clean spec check to compare with, which was stopped. In the CI run of commit 8c859bd the faults check caught both with the same figures (PASS, 2 of 2 items) in 623 s after the spec check, the faulted cp runs taking 70 s and the faulted model run 622 s. The logic's fault and the layout stand-in's fault are not planted yet (signoff/pending, faults).

## Run time

CPU time is each run's own user and system time (core-seconds), on this machine with 8 cores shared by every bench of the run. The figures come from the CI run of commit 8ae35e6 (`.ci/run` in a fresh clone with an empty HOME), unless a row says otherwise. During its first half hour two design-time ngspice runs of the power deck ran beside it, so its loaded figures read a little high.

Sign-off runs with fifteen slots, so the loop bench starts at all three corners at once with the vco, dtc, mismatch and model benches, whose rows come first. Every command bench takes its ngspice runs from one pool of ten runs at once (scripts/cores.py, two more than the cores, because a bench works between its runs) in five priorities: the loop benches' runs up to and including their settling runs and the model benches' ring tables and DTC runs first, then every other met row's bench's runs with the loop benches' lock-point runs, then the loop benches' transistor and front runs, whose bench's bound of 108 minutes leaves them time after the settling run, then the mismatch bench's and last the overlap bench's, whose rows are still open. The loop benches' transistor runs wait behind the other met rows' benches' runs because in the CI run of commit 8ba7be5 they held three cores from about 35 to 55 minutes into sign-off, while the ff model bench, bound at 60 minutes, ended after 59.2. Within a priority the bench that holds the fewest of the shared cores goes first (a core kept for the first priority does not count), then first come first served, so a bench of one long run, such as the detectors bench, starts it as soon as a core frees rather than behind the model benches' runs, which queue first. The pool's runs also differ in weight: the ff loop bench's runs run at nice 0, every other run of the pool at nice 4 and the open rows' runs at nice 8, so that while more runs than cores are alive the ff settling run, the longest, holds about a whole core: in the CI run of commit 8ba7be5 it took 3,561 s of CPU in 3,593 s of wall time, while the tt and ss settling runs, at nice 4, took 2,628 and 2,507 s in 3,487 and 3,392 s. The model bench's three ring tables and its DTC run, its longest runs, take the first priority too, because its divider and noise runs wait for the tables and its bound is 60 minutes: in a CI run of commit a9eb91f, stopped 55 minutes into sign-off, they took the common priority, the tt bench's last table started only 47 minutes in and had not ended when the run was stopped, so its divider and noise runs could not end inside the bench's bound. In the CI run of commit 3f8f0b5 the tables and DTC runs had all ended 24 minutes into sign-off and the three model benches ended 43.0 to 45.0 minutes after their start against 54.9 to 59.2 in the CI run of commit 8ba7be5, with the same figures, while the loop benches' settling runs, whose earlier runs now share the kept cores with them, started 17 to 20 minutes in against about 6; that run had not ended when these figures were read. The model bench runs six block runs at once, so that the faults check, which reruns it alone at tt after the spec check, ends with its longest chain (the faults check took 636 s in the CI run of commit 8ba7be5). Priority orders only the queue, and a run that holds a core keeps it until it ends, so three of the ten cores serve the first priority alone (`GLADYN_CORES_FIRST`, set by `make signoff`): without them the ff loop bench's ring check waited 19 minutes behind the detector, divider, model and overlap benches' runs in a CI run of commit 9a716fc (doc/failures.rst). The mismatch and overlap benches take the cores that the met rows' benches leave, so their bounds are 90 and 85 minutes, inside the ff loop bench's 108; in the CI run of commit a0a8221 they ended 46 to 49 and 51 to 62 minutes in. The short deck benches (dtc, cml2cmos, cp) run outside the pool. The load then stayed at 10 to 15 on 8 cores, against 20 to 27 before the pool.

| Run | tt | ss | ff |
|---|---|---|---|
| vco bench (both decks side by side, `signoff sim` on commit 0cafd34 and 5c9cd69, outside CI) | about 470 s | about 400 s | about 540 s |
| mmd bench (ngspice analysis time that the bench prints) | 901 s | 795 s | 797 s |
| detectors bench | 1,477 s | 1,462 s | 1,375 s |
| Model bench block runs with the noise runs (two runs at once) | 1,833 s (2,699 s wall) | 1,716 s (2,829 s wall) | 2,064 s (3,330 s wall) |
| Noise runs, inside the model bench | 91 s | 82 s | 89 s |
| Bias bench (`scripts/spice_run.py`, outside CI) | 45 s | 52 s | 43 s |
| Power deck (`make power`, outside CI) | 436 s | 525 s | 496 s |
| Logic bench (model's cases and the Icarus reset test) | about 25 s | | |
| Mismatch bench, 20 seeds | timed out at 60 minutes with 12 seeds done | timed out with 19 seeds | timed out with 10 seeds |
| Mismatch bench, 20 seeds, per side at both channels (`signoff sim` with two runs at once in a pool of two cores, outside CI, commit 286e74d at tt and ed37624 at ss and ff) | 1,649 s (27 core-minutes, 844 s wall) | 1,625 s (27 core-minutes, 890 s wall) | 2,415 s (40 core-minutes, 1,238 s wall) |
| Overlap bench, 20 seeds (`signoff sim` on commit 4092fff, outside CI, two runs at once) | 2,762 s (1,412 s wall) | 2,059 s (1,038 s wall) | stopped after 1,450 s wall, 7 seeds |
| Loop bench lock-point run, six cycles (3 ps, chgtol 5e-16) | 173 s | 183 s | 212 s |
| Loop bench transistor run, ten cycles at 2 ps | 887 s | 767 s | 903 s |
| Loop bench settling run (3 ps, chgtol 5e-16) | 1,897 s, 66 cycles | 1,625 s, 65 cycles | 2,653 s, 82 cycles |
| Loop bench, whole | 3,560 s (59 core-minutes, 4,055 s wall) | 3,145 s (52 core-minutes, 5,012 s wall) | 4,485 s (75 core-minutes, 4,668 s wall) |
| Whole CI run (`.ci/run`, all corners), commit 8ae35e6 | 29,455 s of user time (491 core-minutes), 5,107 s (85 minutes) wall | | |
| Loop bench settling run, FLD_HOLD 52, CI run of commit 3e9eac1 | 2,739 s, 84 cycles | 2,525 s, 83 cycles | 3,632 s, 100 cycles |
| Loop bench, whole, CI run of commit 3e9eac1 | 4,499 s (75 core-minutes, 4,565 s wall) | 4,210 s (70 core-minutes, 4,564 s wall) | 5,532 s (92 core-minutes, 5,019 s wall) |
| Overlap bench, three pairs a seed, CI run of commit 3e9eac1 | 1,762 s | 1,372 s | 2,802 s (fails: seed 6's ring stops) |
| Mismatch and model benches, CI run of commit 3e9eac1 | ran over their 60 minutes (mismatch: 5 seeds done) | ran over (0 seeds) | ran over (3 seeds) |
| Whole CI run, commit 3e9eac1 | 36,362 s of user and system time (606 core-minutes), 5,105 s (85 minutes) wall, SIGNOFF FAIL | | |
| CI run of commit a0a8221: loop bench, whole | 2,602 s (43 core-minutes, 2,289 s wall) | 2,439 s (41 core-minutes, 2,567 s wall) | 3,298 s (55 core-minutes, 2,892 s wall) |
| CI run of commit a0a8221: loop bench settling run / transistor run / lock-point run | 1,520 s (2,097 s wall, 84 cycles) / 594 s / 112 s | 1,422 s (1,941 s wall, 83 cycles) / 526 s / 102 s | 2,103 s (2,655 s wall, 100 cycles) / 600 s / 133 s |
| CI run of commit a0a8221: model bench block runs with the noise runs | 1,174 s (20 core-minutes, 1,893 s wall) | 1,108 s (18 core-minutes, 1,787 s wall) | 1,394 s (23 core-minutes, 1,752 s wall) |
| CI run of commit a0a8221: mismatch bench, 20 seeds (third priority, three runs at once) | 1,109 s (18 core-minutes, 2,708 s wall) | 1,125 s (19 core-minutes, 2,801 s wall) | 1,625 s (27 core-minutes, 2,862 s wall) |
| CI run of commit a0a8221: overlap bench, 20 seeds, three pairs a seed (last priority) | 1,116 s (19 core-minutes, 2,485 s wall) | 890 s (15 core-minutes, 2,180 s wall) | 1,818 s (30 core-minutes, 2,557 s wall) |
| CI run of commit a0a8221: detectors bench (ngspice CPU that it prints) | 977 s (16 core-minutes) | 1,003 s (17 core-minutes) | 908 s (15 core-minutes) |
| CI run of commit a0a8221: mmd bench (ngspice analysis CPU that it prints; the plan's 10 core-minutes a corner met at this load) | 443 s (7.4 core-minutes) | 355 s (5.9 core-minutes) | 512 s (8.5 core-minutes) |
| CI run of commit a0a8221: dtc / cml2cmos decks (ngspice's total analysis time) | 134 s / 48 s | 141 s / 50 s | 137 s / 41 s |
| CI run of commit a0a8221: vco, cp and logic benches | not printed by the benches | | |
| Whole CI run, commit a0a8221 | 25,299 s of user and system time (422 core-minutes), 3,732 s (62 minutes) wall, SIGNOFF OPEN | | |
| CI run of commit 8c859bd: loop bench, whole / settling run | 2,659 s (44 core-minutes, 2,330 s wall) / 1,580 s (2,106 s wall) | 2,485 s (41 core-minutes, 2,212 s wall) / 1,465 s (2,036 s wall) | 3,333 s (56 core-minutes, 2,914 s wall) / 2,141 s (2,698 s wall) |
| CI run of commit 8c859bd: model bench block runs with the noise runs | 1,235 s (21 core-minutes, 1,556 s wall) | 1,112 s (19 core-minutes, 1,720 s wall) | 1,426 s (24 core-minutes, 1,888 s wall) |
| CI run of commit 8c859bd: mismatch bench, 20 seeds (third priority, three runs at once) | 1,111 s (19 core-minutes, 2,937 s wall) | 1,156 s (19 core-minutes, 3,085 s wall) | 1,645 s (27 core-minutes, 3,260 s wall) |
| CI run of commit 8c859bd: overlap bench, 20 seeds (last priority, three runs at once) | 1,130 s (19 core-minutes, 2,404 s wall) | 890 s (15 core-minutes, 2,248 s wall) | 1,814 s (30 core-minutes, 1,754 s wall) |
| CI run of commit 8c859bd: detectors bench / mmd bench (ngspice CPU that each prints) | 1,001 s / 448 s | 977 s / 414 s | 930 s / 530 s |
| CI run of commit 8c859bd: dtc / cml2cmos decks (ngspice's total analysis time) | 148 s / 70 s | 150 s / 51 s | 158 s / 59 s |
| CI run of commit 8c859bd: faults check after the spec check, faulted cp bench (three corners) / faulted model bench (tt) | 70 s / 622 s of wall time | | |
| Whole CI run, commit 8c859bd, with the two circuit faults | 27,050 s of user and system time (451 core-minutes), 4,026 s (67 minutes) wall, SIGNOFF OPEN: the spec check 3,340 s, then the faults check 623 s; its first 7 minutes ran beside the last runs of `make wire2` | | |
| CI run of commit 8ba7be5: loop bench, whole / settling run / transistor run / lock-point run | 4,497 s (75 core-minutes, 4,467 s wall) / 2,628 s (3,487 s wall) / 980 s / 234 s | 4,259 s (71 core-minutes, 3,790 s wall) / 2,507 s (3,392 s wall) / 881 s / 221 s | 5,484 s (91 core-minutes, 3,931 s wall) / 3,561 s (3,593 s wall, 100 cycles) / 941 s / 237 s |
| CI run of commit 8ba7be5: model bench block runs with the noise runs (six runs at once in the pool) / bench ended after its start | 1,952 s (33 core-minutes, 3,247 s wall) / 54.9 minutes | 1,811 s (30 core-minutes, 3,264 s wall) / 55.2 minutes | 2,235 s (37 core-minutes, 3,502 s wall) / 59.2 minutes, against its bound of 60 |
| CI run of commit 8ba7be5: detectors bench / mmd bench (ngspice CPU that each prints) | 1,642 s / 803 s | 1,634 s / 761 s | 1,525 s / 884 s |
| CI run of commit 8ba7be5: mismatch bench, 20 seeds / overlap bench, 20 seeds | 1,987 s (33 core-minutes, 5,271 s wall) / 1,900 s (32 core-minutes, 4,100 s wall) | ran past its 90 minutes in seed 20, so tau_ad_margin had no value at ss / 1,536 s (26 core-minutes, 3,742 s wall) | 2,829 s (47 core-minutes, 5,267 s wall) / 3,137 s (52 core-minutes, 3,905 s wall) |
| CI run of commit 8ba7be5: dtc / cml2cmos decks (ngspice's total analysis time) | 150 s / 53 s | 143 s / 56 s | 148 s / 56 s |
| Whole CI run, commit 8ba7be5, with the two circuit faults | 46,108 s of user and system time (768 core-minutes), 6,620 s (110 minutes) wall, SIGNOFF OPEN: the build and tests 4.5 minutes, the spec check 5,870 s, then the faults check 636 s | | |

The CI run of commit 8ba7be5 ran on a machine on which the large decks take about 1.7 times the CPU of the CI run of commit a0a8221 (the settling runs 2,628, 2,507 and 3,561 s against 1,520, 1,422 and 2,103 s for the same cycles, the detectors benches 1,525 to 1,642 s against 908 to 1,003 s, the mmd benches 761 to 884 s against 355 to 512 s), while the small ones take about the same (the dtc deck 143 to 150 s against 134 to 141 s, and the bias deck, `scripts/spice_run.py benches/bias.sp` at tt on the code of commit 8ba7be5, 50 s alone before that run, and its deck 48 to 57 s each with eight at once and 52 to 63 s each with twelve at once after it). Alone, the ff lock-point run of that CI run (its deck rerun by hand) took 303 s of CPU against 237 s inside it, so the load does not explain the difference. There the whole CI took 110 minutes and 768 core-minutes, under the 120 but not the 100 that the plan holds: the met rows' benches need about 500 core-minutes in their first hour, about what the eight cores give, so the ff model bench ended 59.2 minutes after its start against its bound of 60, the tt mismatch bench 87.9 minutes after against 90, and the ss mismatch bench ran past its 90 minutes in its last seed. The spec check ended with the ff overlap bench, 98 minutes in. On a machine where those decks cost more than this, this CI can't end inside 120 minutes: it needs a cheaper set of runs, most of all in the loop, mismatch, overlap, model and detectors benches (signoff/pending, ci_time).

The CI run of commit a0a8221 took 62 minutes and 422 core-minutes, with three cores of the pool kept for the loop benches' runs up to their settling runs: the tt, ss and ff settling runs started 4, 5 and 5 minutes in (at ss 18 minutes in, and at ff not yet after 32 minutes, in an earlier run of commit 9a716fc without them, stopped then), every bench ended inside its bound, the mismatch benches 46 to 49 minutes in, and the ff overlap bench, which sign-off started about 19 minutes in and which took the pool's cores last, ended last at 62 minutes, after the ff loop bench (49 minutes). Each run's CPU fell with the load: the settling runs took 1,520, 1,422 and 2,103 s against 2,739, 2,525 and 3,632 s in the CI run of commit 3e9eac1, for the same cycles and figures, so core-minutes of CI runs compare only at a like load. The 62 minutes still miss the specification's aim of 30 (signoff/pending, ci_time). The CI run of commit 8c859bd, which adds the two circuit faults and runs the overlap bench's seeds three at a time, took 67 minutes: its faults check runs after the spec check and takes about 10 minutes, most of it the faulted model bench at tt, and it gave the same figures of every row that the table above names for the CI run of commit a0a8221. The whole CI run of commit 8ae35e6 took 85 minutes, under the 100 that the plan holds. The CI run of commit 3e9eac1 took 85 minutes too, but ended SIGNOFF FAIL: the overlap bench and the reworked mismatch bench added about 20 runs to the pool's first-come queue, and the model benches ran over their 60 minutes. The runs up to each loop bench's settling run now take the pool's first priority, which started the ff settling run about 10 minutes into that run against about 21 before, and the mismatch and overlap benches, whose rows are still open, take its last; that order has not yet run through the whole CI. The ss loop bench ended last: in the pool its block runs waited behind the mismatch and model benches' runs, so its settling run started 46 minutes in. The three mismatch benches ran to their 60-minute bound without finishing, which spent about 180 core-minutes on figures that the run could not judge, and the loop benches' block runs then took a large share of their wall time waiting. The settling runs, which had the pool's priority, ran at about 80 % of a core (the ff run had 2,559 s of CPU after 3,287 s of wall time), against about 40 % before the pool. A machine of 2 cores can't run this CI inside 120 minutes (signoff/pending, ci_two_cores).

These levers were measured on ten-cycle slices (schematic, outside sign-off):

| Lever | Effect |
|---|---|
| `save` of only the vectors the bench reads | about 9 % less CPU, memory from 418 to 33 MB, edges unchanged |
| KLU in place of the sparse solver | about 5 % less CPU, edges unchanged, but it fails the runs that hold nodes by .ic, so it is not used |
| chgtol 5e-16 at 3, 4, 6 and 8 ps against 2 ps (settling slice) | 451 to 500 s against 680 to 712 s at 3 ps, within 0.93 ps (tt) and 0.67 ps (ss); 1.46 to 1.51 ps at 4 ps (0.35 ps at ff); 1.7 to 3.7 ps at 6 and 8 ps, and 8 ps stopped at ff |
| chgtol 2e-16 at 6 ps | within 0.54, 1.09 and 0.86 ps at tt, ss and ff, at 1.2 to 1.4 times the cost of 5e-16 |
| a 5, 10 or 20 ps maximum step at the default chgtol, xmu 0.3, 1 fF or 50 fF on iref | timestep too small |
| a step window (4 ps from each edge, 20 ps between) | no CPU saved, a quarter of the points rejected |
| transistor run at 2.5 ps | 15 % faster, edges moved 2.8 ps, not kept |
| FLD_HOLD of 34 in place of 64 cycles | settling runs of 66 to 78 cycles in place of 96 to 108 |
| ten transistor cycles in place of 20, block runs from about 1,350 s to about 400 s, the transistor run beside the settling run | kept |

The whole CI takes about as long as the slowest loop bench, because each loop bench runs its settling run beside its transistor run and its model block runs, and the other benches beside them. A machine of 2 cores can't run it inside 120 minutes (signoff/pending, ci_two_cores).

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews and of the review of the first loop, with the test or run that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `model/README.md`: the loop model's commands, parameter file, closed-loop figures and logic bench cases.
- `signoff/pending`: every row, cell and fault of the specification that is not met or not built yet.
