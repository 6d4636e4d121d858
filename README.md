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

Every figure below comes from schematic simulation in ngspice (no layout exists on ASAP7) and names the bench that made it. The rows of the vco and dtc benches are the figures of `signoff run signoff/gladyn.toml` in CI at the three corners; the others come from the block benches run once with `scripts/spice_run.py`. Figures marked "not met" are listed in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.20 V (GHz) | 1.873 | 1.991 | 1.976 | at most 2.4 | vco bench (benches/vco.sp) |
| Highest frequency, band 31 at 0.45 V (GHz) | 6.484 | 5.532 | 7.655 | at least 4.8 | vco bench |
| Least band overlap | 0.421 | 0.460 | 0.369 | at least 0.25 | vco bench |
| Prescaler count error at band 31, 0.45 V | 0 | 0 | 0 | 0 | vco bench (benches/vco_prescaler.sp) |
| Kvco across the window (GHz/V) | 0.93 to 1.01 | 0.68 to 0.71 | 1.10 to 1.30 | 0.9 within 15 % (plan) | vco bench, not met at ss and ff |
| DTC range (ps) | 756.9 | 1047.0 | 570.1 | at least 417 | dtc bench (benches/dtc.sp) |
| DTC gain code share at 2.4 / 4.8 GHz | 0.550 / 0.275 | 0.398 / 0.199 | 0.730 / 0.365 | 0.1 to 0.9 | dtc bench |
| DTC extra edges, code sequence of N = 9.6 | 0 | 0 | 0 | 0 | dtc bench |
| tau_AD (ps) | 40.6 | 55.5 | 30.5 | 40 at tt, at least 25 at ff (plan) | benches/dapd.sp |
| Pump up/down mismatch, code 9, 0.20 to 0.45 V (%) | 0.21 to 0.28 | 0.52 to 1.34 | 0.13 to 0.19 | 2 (plan) | benches/cp.sp |
| Loop closed on behavioural blocks, last 20 phase errors (ps) | 2.0 | | | 10 | `make behavioural-loop` (behavioural blocks) |
| Settling run on the transistor front end, last 20 phase errors (ps) | 4.37 | | | 10 | loop bench settling run, outside CI |
| Settling run, mean frequency error (kHz) | -0.8 | | | 100 | loop bench settling run, outside CI |

The closed loop with transistor blocks (rows lock_typical and lock) is not signed off yet. Its status is in [Closed loop](#closed-loop) below.

## Tools

You need the machine's tools on the PATH: ngspice 45 with its XSPICE code models and the Icarus Verilog co-simulation library (ivlng), Icarus Verilog, Yosys with read_slang, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. `signoff` is a tool that the project needs but does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is on the open list in `signoff/pending`. The ASAP7 kit is read from `$PDK_ROOT` (default `/opt/pdk`).

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: compiles the logic, runs the measurement tests and the logic testbenches, then `signoff run` on every configuration in `signoff/`, and prints the open items |
| `make loop` | The closed-loop bench at tt (`signoff sim signoff/gladyn.toml loop --corner tt`): block runs, settling run and transistor run, with their figures |
| `make behavioural-loop` | The loop closed on behavioural blocks fitted to the plan's numbers, with the co-simulated logic |
| `make benches CORNER=ss` | Every block deck at one corner, outside sign-off |

CI (`.ci/run`) installs numpy and pytest, checks that the machine's tools are present, and runs `make test`.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | 10 uA reference mirrors for the pump and the DTC, the buffer tail line, the ring's unit current as V/R on the V-to-I's resistor type behind a 64 kHz RC filter, and the preset levels 0.20, 0.325 and 0.45 V |
| dtc | circuits/dtc.sp | Pulse-forming input stage, 32 buffer taps with a 32:1 selector and a 5-bit capacitive fine stage (0.74 ps step at tt) |
| pfd | circuits/pfd.sp | Two half-transparent registers with a NAND reset, rising edges, 55 ps minimum pulse at tt |
| dapd | circuits/dapd.sp | Two more PFDs behind inverter delay cells that set tau_AD, and flops that pass only the order of the edges to fld |
| bbpd | circuits/bbpd.sp | Retiming flop, early = div before ref_dtc |
| cp | circuits/cp.sp | Steered current sources with a dummy branch held at vctrl and a replica loop that matches up and down, 2 uA (code + 1), nine times in wide mode |
| loop_filter | circuits/loop_filter.sp | R_Z in series with C_L, C_F in parallel, a transmission gate that puts R_Z/2 across R_Z in wide mode, and the preset switches |
| vco | circuits/vco.sp | Four CML cells with symmetric replica-biased loads, a 5-bit tail DAC of equal units and a degenerated V-to-I |
| cml2cmos | circuits/cml2cmos.sp | Differential stage, AC coupling and inverters to rail-to-rail |
| mmd | circuits/mmd.sp | Four 2/3 cells with the extension for ratios 8 to 31, static flip-flops; the ratio held at a divider edge sets the cycle after that edge |
| prescaler | circuits/prescaler.sp | Divide by 8 with static toggle flip-flops |
| top level | circuits/synth.sp | Every block, the wire loads between blocks, and a pair of kit inverters on every input from the logic |

Because the divider takes the ratio one cycle ahead, the accumulator presents the carry that the next divider edge will take (`rtl/accumulator.sv`).

## Closed loop

The loop bench (`scripts/loop_bench.py`) measures the blocks it needs at the corner, fits a behavioural ring and divider to them, and runs the two closed-loop decks of the plan: a 150-cycle settling run at 4.8 GHz (N = 19.2) with a 100 ps reference phase step at cycle 5, on the transistor DTC, detectors, pump, filter and bias, and a 20-cycle run with every analog block on transistors, started 5 ps off the lock point. The logic (accumulator, DTC code path and fld hold) runs in Icarus inside ngspice through d_cosim.

Status at tt, from the runs of this version (schematic):

- The logic closes the loop on behavioural blocks (`make behavioural-loop`): it pulls in from a 1.9 ns start error and the 100 ps step, the last 20 phase errors lie within 2.0 ps and the mean frequency is 0.7 kHz off 4.8 GHz, with wide mode held 105 cycles.
- The block runs of the loop bench (schematic) pick band 18 (4.767 GHz at 0.325 V), fit the ring at 0.94 GHz/V, preset vctrl to 0.364 V and G to 281.6 steps a VCO period (DTC range 756.8 ps).
- The 150-cycle settling run on the transistor front end (DTC, detectors, pump, filter and bias, with the behavioural ring and divider fitted at tt and the co-simulated logic) locks: after the 100 ps step, fld was high in 8 cycles and wide held 73 cycles, the last 20 phase errors lie within 4.37 ps (a repeating pattern of -3.2 to -4.4 ps over the five DTC codes) and the mean frequency is 0.8 kHz below 4.8 GHz. It took 4,895 s of CPU (154,697 time points) with a 4 ps maximum step. This run was made outside sign-off with this version's decks (schematic, behavioural ring and divider).
- A 20-cycle transistor run (schematic) was made with every analog block on transistors, started from the fitted preset (vctrl 0.3637 V, G code 18024) rather than from a finished settling run, with the reference placed to start 5 ps off (it started at -5.0 ps). The divider counted 19, 19, 19, 19, 19, 20, ... exactly as the logic commanded in all 20 cycles. The ring ran at 4.853 GHz instead of 4.8 GHz, 1.1 % above its fitted tuning curve, so the phase error walked to -181 ps by cycle 8 with fld high in 19 cycles. The pump answered with the right sign in every cycle (net charge against phase error: slope 0.19 fC/ps, correlation 0.987), pulled vctrl to 0.276 V and turned the error back to -89 ps at cycle 20, with the ring at 4.790 GHz. The analog supply drew 1.02 mW. The tuning runs load the buffers with capacitors in place of the dividers, which is the likely cause of the fit error.

Because the bench takes about 2.5 hours a corner, it runs outside CI through `benches/loop.toml` (`make loop`), and the rows lock_typical, lock, fld_low, ref_spur and power stay open in `signoff/pending`.

## Run time

CPU times on this machine (8 cores, schematic runs at tt; the whole CI figure is recorded after each CI run):

| Run | CPU time |
|---|---|
| vco bench, one corner | 465 to 604 s |
| dtc bench, one corner | about 450 s |
| Loop bench block runs (band scan, tuning, DTC, divider delay) | about 8 minutes wall with 7 runs at once |
| Settling run, 150 reference cycles (154,697 time points) | 4,895 s |
| Transistor run, first 8 ns | 321 s |
| Transistor run, 20 reference cycles (42,611 time points) | 2,917 s |
| Whole CI run (`.ci/run` in a fresh clone, vco and dtc benches at three corners) | 405 s wall |

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the test or run that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification that is not met or not built yet.
