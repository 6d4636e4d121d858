#!/usr/bin/env python3
"""Noise runs of the model bench."""

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_bench  # noqa: E402
import measure  # noqa: E402
from loop_bench import ROOT, BenchError  # noqa: E402

CONTROL_VOLTS = (0.20, 0.2625, 0.325, 0.3875, 0.45)

F_TARGET = 4.8e9
WINDOW = (0.20, 0.45)
NOISE_OPTIONS = f"{loop_bench.OP_OPTIONS} sparse"

# Impulse sensitivity: charge kicks into the ring's outp, one every few cycles at stepped phases
KICKS = 20
KICK_SPACING = 3              # whole cycles between kicks, plus 1/KICKS of a cycle
KICK_FIRST_CYCLE = 20         # the ring's swing has nearly settled by then
FIT_LEAD = 3                  # periods before the first kick that the fit takes
KICK_CHARGE = 0.25e-15        # 1 fC near the falling crossing made the ring cross again at ss
KICK_HALF_WIDTH = 3e-12       # triangle of 6 ps
KICK_SKIP = 1.2               # periods after a kick left out of the fit, while the swing recovers
ISF_STEPS = 200               # a cycle, as for jitter
CYCLE_POINTS = 8              # the cell's bias points over one period
RING_CELLS = 4

# Frequency gains by short transients at the table's settings
GAIN_LAST_RISE = 15
GAIN_PERIODS = 4
GAIN_START = 0.3e-9
IVCO_STEP = 1e-3
VCTRL_STEP = 5e-3

# Noise sweeps
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_POINTS = 10             # a decade
DTC_NOISE_STOP = 1e12         # the tap's own bandwidth lies far above the reference rate
DTC_OTHER_STAGES = 5          # input stage, selector, fine stage and output, counted as taps
AC_PROBE = 1e9
NOISE_MINUTES = 20
SPOT_HZ = 100e3

KEYS = ("noise_band", "noise_vctrl", "isf_rms", "isf_mean", "noise_ring", "noise_bias_ivco", "noise_bias_vt",
        "noise_filter", "noise_cp", "noise_dtc")
TABLES = {"noise_ring": "Hz^2/Hz", "noise_bias_ivco": "Hz^2/Hz", "noise_bias_vt": "Hz^2/Hz", "noise_filter": "V^2/Hz",
          "noise_cp": "A^2/Hz", "noise_dtc": "s^2/Hz"}


class NoiseError(Exception):
    """A noise run whose result does not hold."""


def log(message):
    print(f"model: {message}", flush=True)


# Lock point of the 4.8 GHz band

def lock_voltage(volts, hertz, target=F_TARGET):
    """Control voltage at which a band's table reaches the target, inside the window."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise NoiseError("the band's table must rise with the control voltage")
    if not hertz[0] <= target <= hertz[-1]:
        raise NoiseError(f"the band spans {hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz, "
                         f"not {target / 1e9:.3f} GHz")
    value = float(np.interp(target, hertz, volts))
    if not WINDOW[0] <= value <= WINDOW[1]:
        raise NoiseError(f"{target / 1e9:.3f} GHz lies at {value:.4f} V, outside the window")
    return value


# Impulse sensitivity function

def kick_times(first_crossing, period, kicks=KICKS, spacing=KICK_SPACING, first_cycle=KICK_FIRST_CYCLE):
    step = (spacing + 1.0 / kicks) * period
    return [first_crossing + first_cycle * period + index * step for index in range(kicks)]


def kick_source(node, times, charge=None, half=KICK_HALF_WIDTH):
    """A current source of triangular pulses into node, each carrying charge."""
    charge = KICK_CHARGE if charge is None else charge
    peak = charge / half
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + half:.6e} {peak:.6e}", f"{start + 2 * half:.6e} 0"]
    return f"Ikick 0 {node} pwl(" + " ".join(points) + ")"


def fit_isf(crossings, kicks, period_guess, charge=None, skip=KICK_SKIP):
    """Phase shift per unit charge (rad/C) of each kick, and its phase (rad) within the period.

    The crossings from FIT_LEAD periods before the first kick are fitted as a + n T + a slow drift
    (square and cube of n) + the sum of the steps of the kicks before each crossing. The ring still
    slows by about 0.1 ps a period as its swing settles, which would otherwise bias every step the
    same way. Crossings within skip periods after a kick are left out while the swing recovers. A
    step that delays the crossings is a negative phase shift.
    """
    charge = KICK_CHARGE if charge is None else charge
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 3 or crossings.size < kicks.size + 3:
        raise NoiseError(f"{crossings.size} crossings and {kicks.size} kicks are too few for a fit")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings and kicks must ascend")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1] - skip * period_guess:
        raise NoiseError("the crossings do not reach before the first kick and after the last")
    intervals = np.diff(crossings)
    if np.any(intervals < 0.75 * period_guess) or np.any(intervals > 1.25 * period_guess):
        raise NoiseError(f"crossings {intervals.min():g} to {intervals.max():g} s apart against a period of "
                         f"{period_guess:g} s, so a kick was not small")
    index = np.arange(crossings.size)
    keep = crossings > kicks[0] - FIT_LEAD * period_guess
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings < kick + skip * period_guess))
    span = (index - index[keep].mean()) / max(1.0, float(np.ptp(index[keep])))
    rows = [np.ones(crossings.size), index.astype(float), span ** 2, span ** 3]
    rows += [(crossings > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(rows)[keep]
    counts = matrix[:, 4:].sum(axis=0)
    if np.any(np.diff(np.append(counts, 0)) >= 0) or counts[-1] < 1:
        raise NoiseError("a kick has no crossing of its own after it")
    solution, *_ = np.linalg.lstsq(matrix, crossings[keep], rcond=None)
    period = solution[1]
    if not 0.5 * period_guess < period < 1.5 * period_guess:
        raise NoiseError(f"fitted period {period:g} s against {period_guess:g} s expected")
    sensitivity = -2 * math.pi * solution[4:] / period / charge
    phases = []
    for kick in kicks:
        before = crossings[crossings <= kick]
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return np.asarray(phases), sensitivity, period


def isf_summary(phases, sensitivity):
    """Rms and mean of the impulse sensitivity over one period, from kicks at any phases."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size < 8 or phases.size != sensitivity.size:
        raise NoiseError("at least 8 kicks with a phase each are needed")
    order = np.argsort(phases)
    theta, value = phases[order], sensitivity[order]
    gaps = np.diff(np.append(theta, theta[0] + 2 * math.pi))
    if gaps.max() > 2 * math.pi / 4:
        raise NoiseError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the period")
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    curve = np.interp(grid, theta, value, period=2 * math.pi)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def isf_at(phases, sensitivity, theta):
    return float(np.interp(theta % (2 * math.pi), *_sorted(phases, sensitivity), period=2 * math.pi))


def _sorted(phases, sensitivity):
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def cycle_points(time, columns, crossings, period, count=CYCLE_POINTS):
    """The named voltages at count phases of the period that starts at the second crossing."""
    start = crossings[1]
    points = []
    for index in range(count):
        at = start + index * period / count
        points.append((2 * math.pi * index / count, {name: float(np.interp(at, time, values))
                                                     for name, values in columns.items()}))
    return points


# Cyclostationary combination of the cell's noise

def cell_frequency_noise(points, phases, sensitivity, cells=RING_CELLS):
    """Frequency noise (Hz^2/Hz) of the ring's cells from the cell's noise at its cycle points.

    Each point holds the spectra of the short-circuit noise current at outp, at outn and of their
    sum (A^2/Hz). outn's sensitivity is outp's half a period later. Averaging h S h over the period
    is exact for white noise and an upper bound for flicker, which only the sensitivity's mean
    turns into phase noise.
    """
    if not points:
        raise NoiseError("no cycle point")
    frequency = None
    total = 0.0
    for theta, (hertz, positive, negative, both) in points:
        hertz = np.asarray(hertz, dtype=float)
        if frequency is None:
            frequency = hertz
        elif hertz.shape != frequency.shape or np.any(np.abs(hertz / frequency - 1) > 1e-6):
            raise NoiseError("the cycle points' spectra have different frequencies")
        h_p = isf_at(phases, sensitivity, theta)
        h_n = isf_at(phases, sensitivity, theta + math.pi)
        cross = 0.5 * (np.asarray(both) - np.asarray(positive) - np.asarray(negative))
        total = total + h_p ** 2 * np.asarray(positive) + h_n ** 2 * np.asarray(negative) + 2 * h_p * h_n * cross
    omega = cells * total / len(points)
    if np.any(omega <= 0):
        raise NoiseError("the ring's frequency noise is not positive at every frequency")
    return frequency, omega / (2 * math.pi) ** 2


def dtc_time_noise(hertz, current, slew, capacitance, vdd, f_ref, stages):
    """Delay noise (s^2/Hz) of the DTC's edge from a tap's short-circuit noise current at its threshold.

    The tap's output integrates its noise current over the transition, tau = vdd/slew long, and a
    charge q moves the edge by q/I with I = C slew. The white floor S gives S tau / 2 of charge
    variance an edge, sampled at f_ref, and the excess above it, slow against tau, a charge of i tau.
    """
    hertz = np.asarray(hertz, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (slew > 0 and capacitance > 0 and vdd > 0 and f_ref > 0) or stages < 1:
        raise NoiseError(f"dtc: slew {slew:g} V/s, capacitance {capacitance:g} F, {stages} stages")
    if hertz.size < 2 or hertz.size != current.size or np.any(current <= 0):
        raise NoiseError("dtc: the noise spectrum needs two or more positive points")
    white = float(np.min(current))
    tau = vdd / slew
    drive = capacitance * slew
    return stages * (current - white + white / (tau * f_ref)) * (tau / drive) ** 2


def dtc_stages(code):
    """Taps an edge passes at the code, and the other stages counted as taps."""
    if not 0 <= code <= 1023:
        raise NoiseError(f"dtc code {code} outside 0 to 1023")
    return code // 32 + 1 + DTC_OTHER_STAGES


def half_period_code(dtc, period):
    """The code where the DTC's delay first exceeds code 0's by half a VCO period, G/2.

    At ff each coarse step moves the delay back about 1 ps, so the table need not rise everywhere.
    """
    codes = np.array([code for code, _ in dtc], dtype=float)
    delays = np.array([delay for _, delay in dtc], dtype=float) - dtc[0][1]
    if np.any(np.diff(codes) <= 0) or delays.max() < period / 2:
        raise NoiseError("the DTC's codes must ascend and its delay reach half a VCO period")
    above = int(np.argmax(delays >= period / 2))
    low, high = above - 1, above
    share = (period / 2 - delays[low]) / (delays[high] - delays[low])
    return int(round(codes[low] + share * (codes[high] - codes[low])))


# Parameter file items

def format_table(key, hertz, values):
    return [f"{key} {float(f):.7g} {float(v):.7g}" for f, v in zip(hertz, values)]


def lines(values):
    """The noise items of a parameter file."""
    check(values)
    out = [f"# noise tables: frequency (Hz) and one-sided PSD, " +
           ", ".join(f"{key} in {unit}" for key, unit in TABLES.items())]
    out.append(f"noise_band {int(values['noise_band'])}")
    for key in ("noise_vctrl", "isf_rms", "isf_mean"):
        out.append(f"{key} {float(values[key]):.7g}")
    for key in TABLES:
        out += format_table(key, *values[key])
    return out


def check(values, where="noise"):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise NoiseError(f"{where}: missing " + ", ".join(missing))
    for key in TABLES:
        hertz, psd = (np.asarray(column, dtype=float) for column in values[key])
        if hertz.size < 2 or hertz.size != psd.size:
            raise NoiseError(f"{where}: {key} needs two or more points")
        if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
            raise NoiseError(f"{where}: {key} frequencies must ascend from above zero")
        if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
            raise NoiseError(f"{where}: {key} values must be positive")


def parse_line(key, items, values, where):
    """One noise item of a parameter file into values; raises on a garbled field."""
    def number(text):
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{where}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{where}: not a finite number: {text!r}")
        return value

    if key in TABLES:
        if len(items) != 2:
            raise NoiseError(f"{where}: {key} takes a frequency and a value")
        hertz, psd = values.setdefault(key, ([], []))
        hertz.append(number(items[0]))
        psd.append(number(items[1]))
        return
    if len(items) != 1:
        raise NoiseError(f"{where}: {key} takes one number")
    if key in values:
        raise NoiseError(f"{where}: {key} given twice")
    if key == "noise_band":
        if not re.fullmatch(r"[0-9]+", items[0]) or int(items[0]) > 31:
            raise NoiseError(f"{where}: noise_band {items[0]!r} is not a band")
        values[key] = int(items[0])
    else:
        values[key] = number(items[0])


# Decks

def noise_sweep(output, source, name, start=NOISE_START, stop=NOISE_STOP, points=NOISE_POINTS):
    return "\n".join([f"noise {output} {source} dec {points} {start:g} {stop:g}",
                      "setplot noise1",
                      "let fr = real(frequency)",
                      "let sv = onoise_spectrum*onoise_spectrum",
                      loop_bench.wrdata(name, ["fr", "sv"]),
                      "setplot noise2",
                      f"echo total {name} $&onoise_total >> points.txt",
                      "destroy all"])


def read_spectrum(folder, name):
    data = measure.read_wrdata(folder / name)
    if "fr" not in data or "sv" not in data:
        raise NoiseError(f"{folder.name}/{name}: no spectrum")
    hertz, psd = np.asarray(data["fr"]), np.asarray(data["sv"])
    if hertz.size < 2 or np.any(np.diff(hertz) <= 0) or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError(f"{folder.name}/{name}: frequencies must ascend and every PSD be positive")
    return hertz, psd


def read_echo(folder, tag, count):
    path = folder / "points.txt"
    if not path.exists():
        raise NoiseError(f"{folder.name}: no points.txt was written")
    found = [line.split()[1:] for line in path.read_text().splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1 or len(found[0]) != count:
        raise NoiseError(f"{folder.name}: {len(found)} {tag} lines with {count} fields expected once")
    try:
        values = [float(field) for field in found[0]]
    except ValueError:
        raise NoiseError(f"{folder.name}: garbled {tag} line") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{folder.name}: {tag} is not finite")
    return values


def quiet(body):
    """The held control's 10 ohm and the logic inputs' 200 ohm are the bench's, not the IP's, so they are silent."""
    body = body.replace("Rctrl vctrl_src vctrl 10\n", "Rctrl vctrl_src vctrl 10 noisy=0\n")
    return re.sub(r"^(R\S+ \S+_src \S+ 200)$", r"\1 noisy=0", body, flags=re.M)


def run(setup, name, title, body, options=NOISE_OPTIONS, text=None):
    (setup.dir / name / "points.txt").unlink(missing_ok=True)
    return setup.run(name, title, body, minutes=NOISE_MINUTES, options=options, text=text)


def ring_state(setup, band, vctrl):
    folder = run(setup, "noise_ring_start", f"operating point band {band}",
                 loop_bench.band_body(setup, band, vctrl) + loop_bench.OP_CONTROL, options=loop_bench.OP_OPTIONS)
    return loop_bench.read_op(folder)


def run_isf(setup, band, vctrl, frequency, state):
    """Charge kicks into the ring's outp in one transient, and the cell's voltages over one period."""
    period = 1 / frequency
    first = loop_bench.BAND_SETTLE / 2
    kicks = kick_times(first, period)
    stop = kicks[-1] + 4 * period
    held = dict(state)
    held.update({node: setup.vdd + offset for node, offset in loop_bench.RING_KICK.items()})
    vectors = ["v(outp)", "v(outn)", "v(xvco.o3p)", "v(xvco.o3n)"]
    body = f"""{loop_bench.band_body(setup, band, vctrl)}
{kick_source('outp', kicks)}
{loop_bench.initial_conditions(held)}
.control
{loop_bench.save_only(vectors)}
{loop_bench.transient(stop, period / ISF_STEPS)}
{loop_bench.wrdata('isf.dat', vectors)}
echo bench run complete
.endc
"""
    folder = run(setup, "noise_isf", f"impulse sensitivity, band {band}", body, options=loop_bench.BLOCK_OPTIONS)
    data = measure.read_wrdata(folder / "isf.dat")
    time = np.asarray(data["time"])
    crossings = measure.edge_times(time, np.asarray(data["v(outp)"]) - np.asarray(data["v(outn)"]), 0.0)
    crossings = crossings[crossings > loop_bench.BAND_SETTLE / 2]
    phases, sensitivity, fitted = fit_isf(crossings, kicks, period)
    before = crossings[crossings < kicks[0]]
    columns = {name: np.asarray(data[f"v({name})"]) for name in ("outp", "outn", "xvco.o3p", "xvco.o3n")}
    points = cycle_points(time, columns, before[-4:], fitted)
    return phases, sensitivity, fitted, points


def cell_deck(setup, band, state, points):
    """The fourth cell and its tail DAC, every terminal held at the ring's voltages at each cycle point."""
    lines = ["set noaskquit"]
    for index, (_, volts) in enumerate(points):
        for source, node in (("vinp", "xvco.o3p"), ("vinn", "xvco.o3n"), ("vop", "outp"), ("von", "outn")):
            lines.append(f"alter {source} dc = {volts[node]:.6g}")
        for output, tag in (("v(hp)", "p"), ("v(hn)", "n"), ("v(hs)", "s")):
            lines.append(noise_sweep(output, "vinp", f"cell{index}{tag}.dat"))
    first = points[0][1]
    return f"""
Vdd vdd 0 {{vdd}}
Vinp inp 0 dc {first['xvco.o3p']:.6g} ac 1
Vinn inn 0 dc {first['xvco.o3n']:.6g}
Vop op_src 0 dc {first['outp']:.6g}
Von on_src 0 dc {first['outn']:.6g}
Vsp op_src outp 0
Vsn on_src outn 0
Hp hp 0 Vsp 1
Hn hn 0 Vsn 1
Hs hs 0 poly(2) Vsp Vsn 0 1 1
Vbp vbp 0 {state['xvco.vbp']:.6g}
Vivco ivco 0 {state['ivco']:.6g}
Vvt vt 0 {state['xvco.vt']:.6g}
Vband b_on 0 {{vdd}}
Xcell inp inn outp outn tail vbp vdd 0 vco_cell
Xdac tail ivco vt {' '.join(band_bits(band))} 0 vco_dac
.control
{chr(10).join(lines)}
echo bench run complete
.endc
"""


def band_bits(band):
    return ["b_on" if (band >> bit) & 1 else "0" for bit in range(5)]


def run_cells(setup, band, state, points, phases, sensitivity):
    folder = run(setup, "noise_cell", "ring cell at its cycle points", cell_deck(setup, band, state, points))
    spectra = []
    for index, (theta, _) in enumerate(points):
        parts = [read_spectrum(folder, f"cell{index}{tag}.dat") for tag in "pns"]
        spectra.append((theta, (parts[0][0], parts[0][1], parts[1][1], parts[2][1])))
    return cell_frequency_noise(spectra, phases, sensitivity)


def gain_control(setup, vctrl):
    """The ring's frequency at the bias point, with ivco raised, and with vctrl raised, by transients."""
    measures = [f"meas tran ta when v(outp)=v(outn) rise={GAIN_LAST_RISE - GAIN_PERIODS}",
                f"meas tran tb when v(outp)=v(outn) rise={GAIN_LAST_RISE}"]
    lines = ["set noaskquit"]
    for tag, ivco, control in (("base", 0, vctrl), ("ivco", IVCO_STEP, vctrl), ("vctrl", 0, vctrl + VCTRL_STEP)):
        lines += [f"alter vivco_step dc = {ivco:g}", f"alter vctrl dc = {control:g}",
                  "let ta = -1", "let tb = -1", "tran $gain_step $gain_stop 0 $gain_step", *measures,
                  f"echo gain_{tag} $&ta $&tb >> points.txt", "destroy all"]
    return "\n".join(lines)


def run_gains(setup, band, vctrl, frequency, state):
    """df/d(ivco) and df/d(vctrl) of the ring (Hz/V) at the table's step and window."""
    body = loop_bench.band_body(setup, band, vctrl)
    old = "Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias"
    if body.count(old) != 1:
        raise BenchError("noise gains: the bias instance is not where expected")
    body = body.replace(old, old.replace(" ivco ", " ivco_bias ") + "\nVivco_step ivco ivco_bias 0")
    held = {("ivco_bias" if name == "ivco" else name): value for name, value in state.items()}
    held.update({node: setup.vdd + offset for node, offset in loop_bench.RING_KICK.items()})
    step = 1 / (50 * 1.1 * frequency)
    stop = GAIN_START + (GAIN_LAST_RISE + 1) * 1.05 / frequency
    control = f"set gain_step = {step:.4e}\nset gain_stop = {stop:.4e}\n{gain_control(setup, vctrl)}"
    folder = run(setup, "noise_gain", f"ring gains, band {band}",
                 f"{body}\n{loop_bench.initial_conditions(held)}\n.control\n{control}\necho bench run complete\n.endc\n",
                 options=loop_bench.BLOCK_OPTIONS)
    found = {}
    for tag in ("base", "ivco", "vctrl"):
        start, end = read_echo(folder, f"gain_{tag}", 2)
        if start <= 0 or end <= start:
            raise NoiseError(f"noise_gain: the {tag} run measured no periods")
        found[tag] = GAIN_PERIODS / (end - start)
    return ((found["ivco"] - found["base"]) / IVCO_STEP, (found["vctrl"] - found["base"]) / VCTRL_STEP,
            found["base"])


def run_bias(setup, band, vctrl):
    """Noise voltage at the ring's mirror gate ivco and at the V-to-I's output vt, and vt over vctrl."""
    body = quiet(loop_bench.band_body(setup, band, vctrl))
    old = f"Vctrl vctrl_src 0 {vctrl}"
    if body.count(old) != 1:
        raise BenchError("noise bias: the held control source is not where expected")
    body = body.replace(old, f"Vctrl vctrl_src 0 dc {vctrl} ac 1")
    control = "\n".join(["op",
                         noise_sweep("v(ivco)", "vctrl", "ivco.dat"),
                         noise_sweep("v(xvco.vt)", "vctrl", "vt.dat"),
                         f"ac lin 1 {NOISE_START:g} {NOISE_START:g}",
                         "let gain = real(v(xvco.vt)/v(vctrl))",
                         "echo vt_gain $&gain >> points.txt"])
    folder = run(setup, "noise_bias", f"bias path noise, band {band}",
                 f"{body}\n.control\n{control}\necho bench run complete\n.endc\n")
    (gain,) = read_echo(folder, "vt_gain", 1)
    if not gain > 0:
        raise NoiseError(f"noise_bias: vt over vctrl is {gain:g}, not positive")
    return read_spectrum(folder, "ivco.dat"), read_spectrum(folder, "vt.dat"), gain


def bias_frequency_noise(ivco, vt, gain_ivco, kvco, vt_gain):
    """Frequency noise (Hz^2/Hz) of the mirror gate ivco and of the V-to-I's output vt, kept apart by node."""
    (hertz, s_ivco), (hertz_vt, s_vt) = ivco, vt
    hertz, hertz_vt = np.asarray(hertz, dtype=float), np.asarray(hertz_vt, dtype=float)
    if hertz.shape != hertz_vt.shape or np.any(np.abs(hertz / hertz_vt - 1) > 1e-6):
        raise NoiseError("the bias spectra have different frequencies")
    if not kvco > 0 or not vt_gain > 0 or not math.isfinite(gain_ivco):
        raise NoiseError(f"bias gains: Kvco {kvco:g}, vt over vctrl {vt_gain:g}, ivco {gain_ivco:g}")
    return {"noise_bias_ivco": (hertz, gain_ivco ** 2 * np.asarray(s_ivco, dtype=float)),
            "noise_bias_vt": (hertz, (kvco / vt_gain) ** 2 * np.asarray(s_vt, dtype=float))}


def run_pump(setup, code, vctrl):
    """Output noise current of the pump with up and down on (the locked reset pulse), narrow, at the code."""
    saved = setup.ip_code
    setup.ip_code = code
    try:
        body = loop_bench.pump_body(setup, vctrl)
    finally:
        setup.ip_code = saved
    body = quiet(body)
    for node, level in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0)):
        old = f"V{node} {node}_src 0 {setup.vdd if not level else 0}"
        if body.count(old) != 1:
            raise BenchError(f"noise pump: the {node} source is not where expected")
        body = body.replace(old, f"V{node} {node}_src 0 {setup.vdd if level else 0}")
    body = body.replace(f"Vctrl vctrl_src 0 {vctrl}", f"Vctrl vctrl_src 0 dc {vctrl} ac 1")
    body += "Hcp hcp 0 Vctrl 1\n"
    folder = run(setup, "noise_cp", f"pump noise, code {code}",
                 f"{body}\n.control\nop\n{noise_sweep('v(hcp)', 'vctrl', 'cp.dat')}\necho bench run complete\n.endc\n")
    return read_spectrum(folder, "cp.dat")


def run_filter(setup, vctrl):
    """Open-circuit noise voltage of the loop filter at vctrl in narrow mode."""
    inputs = {"wide": 0, "wideb": 1, "preset": 0}
    body = f"""
Vdd vdd 0 {{vdd}}
Vpre vpre 0 {vctrl}
Vhold hold 0 dc {vctrl} ac 1
Rhold hold vctrl 1e12 noisy=0
{quiet(loop_bench.static_inputs(setup.vdd, inputs))}
Xlf vctrl wide wideb preset vpre vdd 0 loop_filter
Cw_vctrl vctrl 0 {{0.6f*wire}}
"""
    folder = run(setup, "noise_filter", "loop filter noise",
                 f"{body}\n.control\nop\n{noise_sweep('v(vctrl)', 'vhold', 'filter.dat')}\necho bench run complete\n.endc\n")
    return read_spectrum(folder, "filter.dat")


def run_dtc(setup):
    """A tap's output slew in its chain, and its noise current and load at its threshold.

    The held tap drives its output, held at mid-rail through a sense source, with the load of a tap
    in the chain; its input sits where the sense current is zero.
    """
    half = setup.vdd / 2
    body = f"""
Vdd vdd 0 {{vdd}}
Vin in_src 0 pulse(0 {{vdd}} 0.2n 18p 18p 0.5n 1.2n)
Rin in_src in_r {{300*rscale}}
Xdrv1 in_r d1 vdd 0 dtc_inverter
Xdrv2 d1 d2 vdd 0 dtc_inverter
Xt1 d2 t1 vdd 0 dtc_tap
Xt2 t1 t2 vdd 0 dtc_tap
Xt3 t2 t3 vdd 0 dtc_tap
Xi1 t1 u1 vdd 0 dtc_inverter
Xi2 t2 u2 vdd 0 dtc_inverter
Xi3 t3 u3 vdd 0 dtc_inverter
Cw_d1 d1 0 {{0.15f*wire}}
Cw_d2 d2 0 {{0.15f*wire}}
Cw_t1 t1 0 {{0.15f*wire}}
Cw_t2 t2 0 {{0.15f*wire}}
Cw_t3 t3 0 {{0.15f*wire}}
Cw_u1 u1 0 {{0.15f*wire}}
Cw_u2 u2 0 {{0.15f*wire}}
Cw_u3 u3 0 {{0.15f*wire}}
Vth th 0 dc {half:.4g}
Xhold th hy vdd 0 dtc_tap
Vsense hy hy_src 0
Vhy hy_src 0 dc {half:.4g} ac 1
Hdtc hdtc 0 Vsense 1
Xhold_next hy hz vdd 0 dtc_tap
Xhold_iso hy hu vdd 0 dtc_inverter
Cw_hy hy 0 {{0.15f*wire}}
Cw_hz hz 0 {{0.15f*wire}}
Cw_hu hu 0 {{0.15f*wire}}
"""
    control = "\n".join([
        "set noaskquit",
        "tran 1p 2.4n 0 1p",
        "let slope = deriv(v(t2))",
        f"meas tran t_fall when v(t2)={half:.4g} fall=1",
        f"meas tran t_rise when v(t2)={half:.4g} rise=1",
        "meas tran s_fall find slope at=t_fall",
        "meas tran s_rise find slope at=t_rise",
        "echo dtc_slew $&s_rise $&s_fall >> points.txt",
        "destroy all",
        f"dc vth 0 {setup.vdd:g} 1m",
        "meas dc v_m when i(vsense)=0",
        "echo dtc_threshold $&v_m >> points.txt",
        "set threshold = \"$&v_m\"",
        "destroy all",
        "alter vth dc = $threshold",
        "op",
        noise_sweep("v(hdtc)", "vhy", "dtc.dat", stop=DTC_NOISE_STOP),
        f"ac lin 1 {AC_PROBE:g} {AC_PROBE:g}",
        "let cy = imag(i(vsense))",
        "echo dtc_admittance $&cy >> points.txt"])
    folder = run(setup, "noise_dtc", "DTC tap noise", f"{body}\n.control\n{control}\necho bench run complete\n.endc\n")
    rise, fall = read_echo(folder, "dtc_slew", 2)
    if not (rise > 0 and fall < 0):
        raise NoiseError(f"noise_dtc: slews {rise:g} and {fall:g} V/s have the wrong signs")
    (threshold,) = read_echo(folder, "dtc_threshold", 1)
    if not 0 < threshold < setup.vdd:
        raise NoiseError(f"noise_dtc: threshold {threshold:g} V outside the rails")
    (susceptance,) = read_echo(folder, "dtc_admittance", 1)
    capacitance = abs(susceptance) / (2 * math.pi * AC_PROBE)
    return read_spectrum(folder, "dtc.dat"), 0.5 * (rise - fall), capacitance


# Every noise run of the corner

def ring_job(setup, band, vctrl):
    """Impulse sensitivity, the cell's noise over its cycle and the ring's frequency gains."""
    state = ring_state(setup, band, vctrl)
    gain_ivco, kvco, frequency = run_gains(setup, band, vctrl, F_TARGET, state)
    phases, sensitivity, period, points = run_isf(setup, band, vctrl, frequency, state)
    ring = run_cells(setup, band, state, points, phases, sensitivity)
    rms, mean = isf_summary(phases, sensitivity)
    return {"phases": phases, "sensitivity": sensitivity, "period": period, "ring": ring, "isf_rms": rms,
            "isf_mean": mean, "gain_ivco": gain_ivco, "kvco": kvco, "frequency": frequency}


def submit(pool, setup, table, band):
    """Start the noise runs in the pool for the band nearest 4.8 GHz; returns the jobs by name."""
    vctrl = lock_voltage(CONTROL_VOLTS, table[band])
    code = loop_bench.reset_pump_codes(loop_bench.REGISTERS.read_text())[band]
    return {"noise_ring": pool.submit(ring_job, setup, band, vctrl),
            "noise_bias": pool.submit(run_bias, setup, band, vctrl),
            "noise_cp": pool.submit(run_pump, setup, code, vctrl),
            "noise_filter": pool.submit(run_filter, setup, vctrl),
            "noise_dtc": pool.submit(run_dtc, setup),
            "noise_point": pool.submit(lambda: (band, vctrl, code))}


def values(setup, results, dtc):
    """The noise items of the parameter file from the jobs' results."""
    band, vctrl, code = results["noise_point"]
    ring = results["noise_ring"]
    ivco, vt, vt_gain = results["noise_bias"]
    bias = bias_frequency_noise(ivco, vt, ring["gain_ivco"], ring["kvco"], vt_gain)
    (hertz, current), slew, capacitance = results["noise_dtc"]
    stages = dtc_stages(half_period_code(dtc, 1 / F_TARGET))
    delay = dtc_time_noise(hertz, current, slew, capacitance, setup.vdd, loop_bench.F_REF, stages)
    kept = hertz <= NOISE_STOP * 1.001
    delay = (hertz[kept], delay[kept])
    found = {"noise_band": band, "noise_vctrl": vctrl, "isf_rms": ring["isf_rms"], "isf_mean": ring["isf_mean"],
             "noise_ring": ring["ring"], **bias, "noise_filter": results["noise_filter"],
             "noise_cp": results["noise_cp"], "noise_dtc": delay}
    check(found)
    log(f"noise runs (schematic, band {band} at {vctrl:.4f} V, pump code {code}): ring {ring['frequency'] / 1e9:.4f} "
        f"GHz, Kvco {ring['kvco'] / 1e9:.3f} GHz/V, df/d(ivco) {ring['gain_ivco'] / 1e9:.3f} GHz/V, vt over vctrl "
        f"{vt_gain:.3f}; ISF rms {ring['isf_rms']:.4g} rad/C, mean {ring['isf_mean']:.4g} rad/C over "
        f"{len(ring['phases'])} kicks; DTC tap slew {slew / 1e9:.2f} V/ns, load {capacitance * 1e15:.2f} fF, "
        f"{stages} stages")
    log(f"bias noise at {SPOT_HZ / 1e3:.0f} kHz (schematic, noise_bias run): ivco {spot(ivco) * 1e9:.1f} nV/rtHz, "
        f"vt {spot(vt) * 1e9:.1f} nV/rtHz")
    return found


def spot(spectrum, hertz=None):
    """The rms density (per root hertz) of a one-sided PSD at one frequency, interpolated in log-log."""
    hertz = SPOT_HZ if hertz is None else hertz
    frequency, psd = (np.asarray(column, dtype=float) for column in spectrum)
    if not frequency[0] <= hertz <= frequency[-1]:
        raise NoiseError(f"{hertz:g} Hz lies outside the spectrum's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.sqrt(10 ** np.interp(math.log10(hertz), np.log10(frequency), np.log10(psd))))
