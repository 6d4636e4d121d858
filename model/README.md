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
| `gladyn_model rows PARAMS` | The linearised loop of every band whose window of 0.20 to 0.45 V reaches into 2.4 to 4.8 GHz, in narrow and wide mode, then `pm_deg`, `fc_narrow_mhz`, `fc_wide_mhz`, `zero_ratio` and `pole_ratio` |
| `gladyn_model step PARAMS [options]` | `edge K ERROR_S FLD WIDE` for each reference edge after the loop closes |

Both commands exit non-zero on any error, and a figure that cannot be computed is an error.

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

## Parameter file

One item a line in SI units, with `#` starting a comment. Every key is required, and an unknown key, a repeated key or a field that is not a number stops the model.

| Key | Fields |
|---|---|
| `corner`, `source` | names |
| `vdd`, `f_ref` | volts, hertz |
| `filter` | R_Z, C_L, C_F, R_WIDE |
| `band` | band number, then V:F pairs with V ascending (32 lines) |
| `tail_pole_hz` | bandwidth from vctrl to the tail current, 0 for none |
| `pump` | code, narrow up, narrow down, wide up, wide down (16 lines) |
| `pump_fixed_c` | charge left on vctrl at each PFD reset (C) |
| `dtc` | code and delay from the reference input, two or more lines |
| `tau_ad_s`, `pfd_reset_s`, `divider_delay_s` | seconds |
| `bbpd_threshold_s` | threshold after an early decision, after a late one |
| `preset_v` | preset levels for preset_sel 00, 01 and 1x |

The band and DTC tables are interpolated linearly and extended with their end slopes. `tests/cases/model_synthetic.params` is a synthetic set for the tests.

## Loop rules

The DTC delays each reference edge by the delay of the code held since the previous falling reference edge. The divider counts p ring cycles after each of its edges, p being the logic's output at that edge, and its output follows by the divider delay and stays high for half the count. The prescaler output toggles every four ring cycles.

The PFD sets up at the delayed reference edge and dn at the divider edge, and clears both a reset pulse after the later one. The pump sources the up current, sinks the down current, and gives their difference while both are on, from the wide columns while wide is high. Each reset adds `pump_fixed_c` to vctrl. At the later edge the bang-bang flop decides early when the divider edge less the delayed reference edge lies below the threshold for its previous decision, and one tau_AD later fld shows whether the error exceeded tau_AD. While preset is asserted vctrl and the C_L node are forced to the level of preset_sel.
