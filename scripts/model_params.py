#!/usr/bin/env python3
"""Loop model parameters from block runs."""

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_bench  # noqa: E402
import measure  # noqa: E402
import noise_runs  # noqa: E402
from loop_bench import ROOT, BenchError  # noqa: E402

F_REF = 250e6
BANDS = 32
CONTROL_VOLTS = (0.20, 0.2625, 0.325, 0.3875, 0.45)
MID_CONTROL = 0.325
PUMP_CODES = 16
PUMP_STATES = ("narrow_up", "narrow_dn", "wide_up", "wide_dn")
FIXED_CHARGE_CODE = 9
DTC_CODES = list(range(0, 1024, 32)) + [1023] + [1, 2, 4, 8, 16, 31]
PRESET_CODES = ((0, 0), (1, 0), (0, 1))      # (pre0, pre1) for 0.20, 0.325 and 0.45 V

# Loop filter of circuits/loop_filter.sp
FILTER_RZ = 21e3
FILTER_CL = 10e-12
FILTER_CF = 0.67e-12
SHUNT_R = 10.5e3
SHUNT_TRIM = 250.0

# Tuning-table deck: the ring of benches/vco.sp, four periods from the eleventh rise
TABLE_GROUPS = 3
TABLE_PERIODS = 4
TABLE_LAST_RISE = 15
TABLE_START = 0.3e-9
TABLE_STEPS = 50                              # a cycle, at the fastest frequency expected
TABLE_POINT_RISE = 1.08                       # next control voltage against this one
TABLE_BAND_RISE = 1.4                         # next band of the group against this band's top
TABLE_FIRST_RISE = 2.0                        # first band of a group against its estimate
# Steps of 10 ps and more stop the low bands with "timestep too small" at iref. 6 ps runs at tt and ss
# but not at ff, where 3 ps, the cap of benches/vco.sp, serves the retries.
TABLE_STEP_CAP = 6e-12
TABLE_RETRY_CAP = 3e-12
TABLE_MINUTES = 30
AC_POINTS = 20                                # a decade
AC_START = 1e3
AC_STOP = 1e11
TAIL_PHASE_FREQUENCY = 10e6                 # near the wide crossover

# DTC deck: benches/dtc_inl.sp's 500 MHz reference, the code changing 1.61 ns after each rising edge
# The chain is idle about 1.2 ns after an edge at ss and 0.4 ns after the falling edge at 1 ns.
DTC_PERIOD = 2.0e-9
DTC_FIRST_EDGE = 0.291e-9
DTC_CODE_CHANGE = 1.609e-9
DTC_STEP = 2e-12
DTC_MINUTES = 40

# Ring bias start: benches/bias.sp's start-up copy, whose filter is the one slow pole from supply to tails
BIAS_DECK = ROOT / "benches" / "bias.sp"
BIAS_LAG_FREQUENCY = 1e3
BIAS_MINUTES = 10

KEYS = ("corner", "source", "vdd", "f_ref", "filter", "band", "tail_pole_hz", "bias_relax", "pump", "pump_fixed_c",
        "dtc", "tau_ad_s", "pfd_reset_s", "bbpd_threshold_s", "bbpd_trim_s", "preset_v", "divider_delay_s")
SCALARS = ("vdd", "f_ref", "tail_pole_hz", "pump_fixed_c", "tau_ad_s", "pfd_reset_s", "divider_delay_s")
VECTORS = {"filter": 4, "bias_relax": 2, "bbpd_threshold_s": 2, "bbpd_trim_s": 2, "preset_v": 3}


class ParamsError(Exception):
    """A parameter file or a figure that does not hold."""


# Parameter file

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ParamsError(f"{where}: not a finite number: {text!r}")
    return value


def integer(text, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise ParamsError(f"{where}: not a code: {text!r}")
    return int(text)


def format_number(value):
    return f"{float(value):.7g}"


def write_params(path, values, origin, every_band=True):
    """Write the parameter file; origin names the script, command and corner on the first line.

    A step run needs only its own band, so every_band false writes the bands given.
    """
    check_values(values, every_band=every_band)
    lines = [f"# {origin}",
             f"corner {values['corner']}",
             f"source {values['source']}",
             f"vdd {format_number(values['vdd'])}",
             f"f_ref {format_number(values['f_ref'])}",
             "filter " + " ".join(format_number(item) for item in values["filter"])]
    for band in sorted(values["band"]):
        points = values["band"][band]
        lines.append(f"band {band} " + " ".join(f"{format_number(v)}:{format_number(f)}" for v, f in points))
    lines.append(f"tail_pole_hz {format_number(values['tail_pole_hz'])}")
    lines.append("bias_relax " + " ".join(format_number(item) for item in values["bias_relax"]))
    for code in range(PUMP_CODES):
        lines.append(f"pump {code} " + " ".join(format_number(item) for item in values["pump"][code]))
    lines.append(f"pump_fixed_c {format_number(values['pump_fixed_c'])}")
    for code, delay in values["dtc"]:
        lines.append(f"dtc {code} {format_number(delay)}")
    for key in ("tau_ad_s", "pfd_reset_s"):
        lines.append(f"{key} {format_number(values[key])}")
    lines.append("bbpd_threshold_s " + " ".join(format_number(item) for item in values["bbpd_threshold_s"]))
    lines.append("bbpd_trim_s " + " ".join(format_number(item) for item in values["bbpd_trim_s"]))
    lines.append("preset_v " + " ".join(format_number(item) for item in values["preset_v"]))
    lines.append(f"divider_delay_s {format_number(values['divider_delay_s'])}")
    if "noise" in values:
        try:
            lines += noise_runs.lines(values["noise"])
        except noise_runs.NoiseError as error:
            raise ParamsError(str(error)) from None
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parse and check a parameter file; any unknown, missing, repeated or garbled item raises."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ParamsError(f"{path} is missing")
    values = {"band": {}, "pump": {}, "dtc": []}
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number_}"
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        key, items = fields[0], fields[1:]
        if key in noise_runs.KEYS:
            try:
                noise_runs.parse_line(key, items, values.setdefault("noise", {}), where)
            except noise_runs.NoiseError as error:
                raise ParamsError(str(error)) from None
            continue
        if key not in KEYS:
            raise ParamsError(f"{where}: unknown key {key!r}")
        if key in ("corner", "source"):
            if len(items) != 1:
                raise ParamsError(f"{where}: {key} takes one word, not {len(items)}")
            if key in values:
                raise ParamsError(f"{where}: {key} given twice")
            values[key] = items[0]
        elif key in SCALARS:
            if len(items) != 1:
                raise ParamsError(f"{where}: {key} takes one number, not {len(items)}")
            if key in values:
                raise ParamsError(f"{where}: {key} given twice")
            values[key] = number(items[0], where)
        elif key in VECTORS:
            if len(items) != VECTORS[key]:
                raise ParamsError(f"{where}: {key} takes {VECTORS[key]} numbers, not {len(items)}")
            if key in values:
                raise ParamsError(f"{where}: {key} given twice")
            values[key] = tuple(number(item, where) for item in items)
        elif key == "band":
            if len(items) < 3:
                raise ParamsError(f"{where}: a band line takes its number and at least two V:F points")
            band = integer(items[0], where)
            if band >= BANDS or band in values["band"]:
                raise ParamsError(f"{where}: band {band} is out of range or given twice")
            points = []
            for item in items[1:]:
                volts, colon, hertz = item.partition(":")
                if not colon:
                    raise ParamsError(f"{where}: a band point reads V:F, not {item!r}")
                points.append((number(volts, where), number(hertz, where)))
            if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise ParamsError(f"{where}: band {band} control voltages do not ascend")
            values["band"][band] = points
        elif key == "pump":
            if len(items) != 5:
                raise ParamsError(f"{where}: a pump line takes its code and four currents, not {len(items)} fields")
            code = integer(items[0], where)
            if code >= PUMP_CODES or code in values["pump"]:
                raise ParamsError(f"{where}: pump code {code} is out of range or given twice")
            values["pump"][code] = tuple(number(item, where) for item in items[1:])
        elif key == "dtc":
            if len(items) != 2:
                raise ParamsError(f"{where}: a dtc line takes a code and a delay, not {len(items)} fields")
            values["dtc"].append((integer(items[0], where), number(items[1], where)))
    check_values(values, path)
    if "noise" in values:
        try:
            noise_runs.check(values["noise"], str(path))
        except noise_runs.NoiseError as error:
            raise ParamsError(str(error)) from None
    return values


def check_values(values, where="parameters", every_band=True):
    """Every key present, 32 bands (or one or more), 16 pump codes and ascending DTC codes."""
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ParamsError(f"{where}: missing " + ", ".join(missing))
    bands = sorted(values["band"])
    if not every_band and (not bands or bands[0] < 0 or bands[-1] >= BANDS):
        raise ParamsError(f"{where}: bands {bands} given, one or more of 0 to {BANDS - 1} needed")
    if every_band and bands != list(range(BANDS)):
        raise ParamsError(f"{where}: bands {sorted(values['band'])} given, 0 to {BANDS - 1} needed")
    if sorted(values["pump"]) != list(range(PUMP_CODES)):
        raise ParamsError(f"{where}: pump codes {sorted(values['pump'])} given, 0 to {PUMP_CODES - 1} needed")
    for band, points in values["band"].items():
        if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise ParamsError(f"{where}: band {band} needs two or more points with ascending vctrl")
    for code, currents in values["pump"].items():
        if len(currents) != 4:
            raise ParamsError(f"{where}: pump code {code} needs four currents")
    codes = [code for code, _ in values["dtc"]]
    if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])) or codes[-1] > 1023:
        raise ParamsError(f"{where}: the dtc codes must be two or more, ascending, within 0 to 1023")
    for key, count in VECTORS.items():
        if len(values[key]) != count:
            raise ParamsError(f"{where}: {key} needs {count} numbers")
    share, tau = values["bias_relax"]
    if not (share > -1 and tau > 0):
        raise ParamsError(f"{where}: bias_relax needs a share above -1 and a positive time constant, "
                          f"not {share:g} and {tau:g} s")


# Figures from raw run data

def table_from_log(text, bands, volts, periods=TABLE_PERIODS):
    """Ring frequency per band and control voltage from the table deck's point lines.

    Each line reads `point BAND VCTRL T_A T_B`, the times of the crossings that start and end the
    measured periods; a failed measure leaves -1.
    """
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 5:
            raise ParamsError(f"table: garbled line {line.strip()!r}")
        band = int(number(fields[1], "table"))
        vctrl = number(fields[2], "table")
        start, stop = number(fields[3], "table"), number(fields[4], "table")
        if start <= 0 or stop <= start:
            raise ParamsError(f"table: band {band} at {vctrl} V has no measured periods ({start:g}, {stop:g})")
        found[(band, round(vctrl, 6))] = periods / (stop - start)
    table = {}
    for band in bands:
        row = []
        for vctrl in volts:
            key = (band, round(vctrl, 6))
            if key not in found:
                raise ParamsError(f"table: no point for band {band} at {vctrl} V")
            row.append(found[key])
        table[band] = row
    return table


def phase_pole(frequency, response, at):
    """The single pole whose phase lag at the frequency at equals the transfer's, against its lowest frequency.

    The tail's transfer peaks above 1 GHz, so its -3 dB point says little about the lag near the loop's
    crossovers, which is what the model's pole must carry.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size or not np.all(np.isfinite(response)):
        raise ParamsError("the ac sweep holds too few points or a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ParamsError("the ac sweep's frequencies do not ascend from above zero")
    if not frequency[0] < at <= frequency[-1]:
        raise ParamsError(f"the ac sweep does not reach from below {at:g} Hz to it")
    if abs(response[0]) <= 0:
        raise ParamsError("the ac transfer is zero at its lowest frequency")
    lag = -np.unwrap(np.angle(response / response[0]))
    lag_at = float(np.interp(math.log(at), np.log(frequency), lag))
    if not 0 < lag_at < math.pi / 2:
        raise ParamsError(f"the ac transfer lags {math.degrees(lag_at):.2f} degrees at {at:g} Hz, not a low-pass")
    return at / math.tan(lag_at)


def pump_currents(points):
    """Pump table from the operating points' vctrl source currents.

    points maps (code, state) to the current into the vctrl source, which is positive while the
    pump sources current into vctrl. Up states must source and down states sink; the table gives
    magnitudes in amperes.
    """
    table = {}
    for code in range(PUMP_CODES):
        row = []
        for state in PUMP_STATES:
            if (code, state) not in points:
                raise ParamsError(f"pump: no operating point for code {code} {state}")
            current = float(points[(code, state)])
            if not math.isfinite(current):
                raise ParamsError(f"pump: code {code} {state} is not finite")
            sign = 1 if state.endswith("up") else -1
            if current * sign <= 0:
                raise ParamsError(f"pump: code {code} {state} gives {current:+.4g} A, the wrong way")
            row.append(abs(current))
        table[code] = tuple(row)
    return table


def pump_points_from_log(text):
    """(code, state) to current from `pump_point CODE STATE AMPERES` lines."""
    points = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "pump_point":
            continue
        if len(fields) != 4 or fields[2] not in PUMP_STATES:
            raise ParamsError(f"pump: garbled line {line.strip()!r}")
        points[(integer(fields[1], "pump"), fields[2])] = number(fields[3], "pump")
    return points


def dtc_delays(codes, inputs, outputs):
    """Delay from each reference input edge to the DTC output edge that follows it, by code.

    Every input edge must raise exactly one output edge before the next input edge.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size != len(codes):
        raise ParamsError(f"dtc: {inputs.size} reference edges for {len(codes)} codes")
    if outputs.size != inputs.size:
        raise ParamsError(f"dtc: {outputs.size} output edges for {inputs.size} reference edges")
    bounds = np.append(inputs[1:], math.inf)
    if np.any(outputs <= inputs) or np.any(outputs >= bounds):
        raise ParamsError("dtc: an output edge lies outside its reference cycle")
    delays = {}
    for code, delay in zip(codes, outputs - inputs):
        if code in delays:
            raise ParamsError(f"dtc: code {code} measured twice")
        delays[int(code)] = float(delay)
    return sorted(delays.items())


def smaller_magnitude(early, late):
    """tau_AD from both edges of the DAPD window: early below zero, late above, the smaller magnitude."""
    if not (early < 0 < late):
        raise ParamsError(f"dapd: window edges {early:g} and {late:g} s do not lie either side of zero")
    return min(-early, late)


def parallel(first, second):
    return first * second / (first + second)


def filter_values(rscale, cscale, switch_resistance):
    """R_Z, C_L, C_F and R_WIDE of circuits/loop_filter.sp at the corner's passives."""
    if rscale <= 0 or cscale <= 0 or switch_resistance < 0:
        raise ParamsError(f"filter: rscale {rscale}, cscale {cscale} and switch {switch_resistance} ohm")
    r_z = FILTER_RZ * rscale
    shunt = SHUNT_R * rscale - SHUNT_TRIM + switch_resistance
    return (r_z, FILTER_CL * cscale, FILTER_CF * cscale, parallel(r_z, shunt))


def front_values(setup, results):
    """The front end's items of a parameter file from its runs: filter, pump, DAPD, PFD, trim, preset and
    the ring's bias start."""
    r_z, c_l, c_f, _ = filter_values(setup.rscale, setup.cscale, 0.0)
    return {"filter": (r_z, c_l, c_f, results["filter"][1]),
            "pump": results["pump"],
            "tau_ad_s": smaller_magnitude(results["dapd_early"], results["dapd_late"]),
            "pfd_reset_s": results["pfd"],
            "bbpd_trim_s": (results["bbpd_trim"], loop_bench.TRIM_CODE),
            "preset_v": results["preset"],
            "bias_relax": results["bias_relax"]}


def series_resistance(frequency, admittance, c_f, c_l):
    """Series resistance of the zero branch from the filter's admittance at vctrl at one frequency.

    The filter is C_F across R in series with C_L, so R = Re(1 / (Y - jwC_F)).
    """
    omega = 2 * math.pi * frequency
    branch = complex(admittance) - 1j * omega * c_f
    if abs(branch) == 0:
        raise ParamsError("filter: the zero branch carries no current")
    impedance = 1 / branch
    if abs(impedance.imag + 1 / (omega * c_l)) > 0.05 / (omega * c_l):
        raise ParamsError(f"filter: the branch reactance {impedance.imag:.4g} ohm is not that of C_L")
    return impedance.real


def preset_levels(levels):
    """The three preset levels, which must ascend."""
    levels = tuple(float(level) for level in levels)
    if len(levels) != 3 or not (0 < levels[0] < levels[1] < levels[2]):
        raise ParamsError(f"preset: levels {levels} do not ascend")
    return levels


def bias_relax(time, tail, settled, fall, frequency, response):
    """SHARE and TAU_S of the bias_relax line from the start-up run, its settled point and its ac sweep.

    The replica holds the ring's swing, so its frequency goes with its tail current, and SHARE is the
    tail current's offset from its settled value as fast falls. TAU_S is the pole whose lag at
    BIAS_LAG_FREQUENCY equals the tails' lag behind the supply, because the filter's R and C on ivco
    are the only slow pole on that path and set ivco's decay whatever its offset. The tail current
    follows that decay closely for shares of a few percent.
    """
    time = np.asarray(time, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if time.size < 2 or time.size != tail.size or not (np.all(np.isfinite(time)) and np.all(np.isfinite(tail))):
        raise ParamsError("bias: the start-up run holds too few points or a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ParamsError("bias: the start-up run's times do not ascend")
    if not (math.isfinite(settled) and settled > 0):
        raise ParamsError(f"bias: settled tail current {settled:g} A is not positive")
    if not time[0] < fall <= time[-1]:
        raise ParamsError(f"bias: the start-up run from {time[0]:g} to {time[-1]:g} s misses the fall of fast "
                          f"at {fall:g} s")
    share = float(np.interp(fall, time, tail)) / settled - 1
    if not share > -1:
        raise ParamsError(f"bias: the tails carry no current as fast falls (share {share:g})")
    tau = 1 / (2 * math.pi * phase_pole(frequency, response, BIAS_LAG_FREQUENCY))
    return share, tau


def bias_points_from_log(text):
    """Settled tail current and the time fast falls, from `bias_settled AMPERES` and `bias_fall SECONDS`."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("bias_settled", "bias_fall"):
            continue
        if len(fields) != 2 or fields[0] in found:
            raise ParamsError(f"bias: garbled or repeated line {line.strip()!r}")
        found[fields[0]] = number(fields[1], "bias")
    missing = [key for key in ("bias_settled", "bias_fall") if key not in found]
    if missing:
        raise ParamsError("bias: no " + " or ".join(missing) + " line")
    return found["bias_settled"], found["bias_fall"]


# Block runs

# ngspice's notes on stderr can split a line echoed to the log, so the points go to a file of their own.
POINTS = "points.txt"


def run_deck(setup, name, *args, **kwargs):
    """Setup.run with any points file of an earlier run removed first."""
    (setup.dir / name / POINTS).unlink(missing_ok=True)
    return setup.run(name, *args, **kwargs)


def read_points(folder):
    path = folder / POINTS
    if not path.exists():
        raise ParamsError(f"{folder.name}: no {POINTS} was written")
    return path.read_text()


def bench_text(setup, path, control):
    """A deck of benches/ with the corner's header and cells, its control block replaced."""
    lines = pathlib.Path(path).read_text().splitlines()
    body = "\n".join(lines[1:lines.index(".control")])
    return "\n".join([lines[0], f".include {setup.header}", f".include {setup.netlist}", body,
                      ".control", control, ".endc", ".end", ""])


def table_control(setup, bands, volts=CONTROL_VOLTS):
    """Every band and control voltage of a group, with the step and stop taken from the point before.

    The ring starts from the kick of benches/vco.sp and slows over about ten cycles as its swing
    builds, so the periods measured are cycles 11 to 15, within about 0.06 % of the settled ring.
    Each point's step gives TABLE_STEPS a cycle at its expected frequency, at most the step cap, and
    a new band is assumed up to TABLE_BAND_RISE times faster than the last point of the band before it.
    A point whose transient stops short is rerun at half its step, and the cap falls to TABLE_RETRY_CAP
    for the rest of the group.
    """
    first = (1.0 + 0.16 * bands[0]) * 1e9
    measures = ["let ta = -1",
                "let tb = -1",
                f"meas tran ta when v(outp)=v(outn) rise={TABLE_LAST_RISE - TABLE_PERIODS}",
                f"meas tran tb when v(outp)=v(outn) rise={TABLE_LAST_RISE}"]
    lines = ["set noaskquit",
             f"set step_cap = {TABLE_STEP_CAP:.4e}",
             f"set point_step = {min(TABLE_STEP_CAP, 1 / (TABLE_STEPS * TABLE_FIRST_RISE * first)):.4e}",
             f"set point_stop = {TABLE_START + (TABLE_LAST_RISE + 1) / first:.4e}"]
    for band in bands:
        for bit in range(5):
            lines.append(f"alter vb{bit} dc = {setup.vdd * ((band >> bit) & 1):g}")
        for index, vctrl in enumerate(volts):
            rise = TABLE_POINT_RISE if index + 1 < len(volts) else TABLE_BAND_RISE
            lines += [f"alter vctrl dc = {vctrl:g}",
                      "tran $point_step $point_stop 0 $point_step",
                      *measures,
                      "if (ta < 0) or (tb < 0)",
                      "  let rs = $point_step/2",
                      "  set retry_step = \"$&rs\"",
                      f"  set step_cap = {TABLE_RETRY_CAP:.4e}",
                      "  destroy",
                      "  tran $retry_step $point_stop 0 $retry_step",
                      *[f"  {line}" for line in measures],
                      "end",
                      f"echo point {band} {vctrl:g} $&ta $&tb >> {POINTS}",
                      "if ta > 0",
                      "  if tb > ta",
                      f"    let fz = {TABLE_PERIODS}/(tb - ta)",
                      f"    let sz = 1/({TABLE_STEPS * rise:g}*fz)",
                      "    if sz > $step_cap",
                      "      let sz = $step_cap",
                      "    end",
                      f"    let pz = {TABLE_START:.4e} + {TABLE_LAST_RISE + 1}/fz",
                      "    set point_step = \"$&sz\"",
                      "    set point_stop = \"$&pz\"",
                      "  end",
                      "end",
                      "destroy"]
    lines.append("echo table run complete")
    return "\n".join(lines)


def run_table(setup, bands, name, priority=None):
    text = bench_text(setup, ROOT / "benches" / "vco.sp", table_control(setup, bands))
    try:
        folder = run_deck(setup, name, None, None, minutes=TABLE_MINUTES, complete="table run complete", text=text,
                          strict=False, priority=priority)
    except BenchError as error:
        # A transient stopped by the step control makes ngspice exit 1 even where its rerun measured the
        # point, so a completed run is judged by its points alone.
        folder = setup.dir / name
        if "(exit 1)" not in str(error) or "table run complete" not in (folder / "run.log").read_text(errors="replace"):
            raise
        print(f"model: {name}: ngspice exited 1 after a stopped transient, so each point is judged alone", flush=True)
    return table_from_log(read_points(folder), bands, CONTROL_VOLTS)


def variant_text(setup, path, replace):
    """A deck of benches/ at the corner with some of its lines replaced, each found exactly once."""
    lines = pathlib.Path(path).read_text().splitlines()
    text = "\n".join([lines[0], f".include {setup.header}", f".include {setup.netlist}"] + lines[1:]) + "\n"
    for old, new in replace:
        if text.count(old) != 1:
            raise BenchError(f"{pathlib.Path(path).name}: {old!r} found {text.count(old)} times, once expected")
        text = text.replace(old, new)
    return text


AC_CONTROL = f""".control
ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}
let fr = real(frequency)
let hr = real(v(xvco.vt)/v(vctrl))
let hi = imag(v(xvco.vt)/v(vctrl))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.dat hr hi fr
echo bench run complete
.endc
"""


def read_columns(path, names):
    """Named columns of a wrdata file, each of which must be present."""
    data = measure.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ParamsError(f"{path}: no column " + ", ".join(missing))
    return [data[name] for name in names]


def run_tail_pole(setup, band):
    """Pole from vctrl to the tail DAC's gate vt, whose devices turn it into tail current, by its lag at 10 MHz."""
    body = loop_bench.band_body(setup, band, MID_CONTROL)
    old = f"Vctrl vctrl_src 0 {MID_CONTROL}"
    if body.count(old) != 1:
        raise BenchError("tail pole: the held control source is not where expected")
    body = body.replace(old, f"Vctrl vctrl_src 0 dc {MID_CONTROL} ac 1")
    folder = run_deck(setup, "tail_pole", f"vctrl to tail, band {band}", body + AC_CONTROL, options=loop_bench.OP_OPTIONS)
    real, imaginary, frequency = read_columns(folder / "ac.dat", ["hr", "hi", "fr"])
    return phase_pole(frequency, real + 1j * imaginary, TAIL_PHASE_FREQUENCY)


def filter_body(setup, wide):
    inputs = {"wide": wide, "wideb": 1 - wide, "preset": 0}
    return f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 dc {MID_CONTROL} ac 1
Vpre vpre 0 {MID_CONTROL}
{loop_bench.static_inputs(setup.vdd, inputs)}
Xlf vctrl wide wideb preset vpre vdd 0 loop_filter
"""


FILTER_FREQUENCY = 1e6


def run_filter(setup):
    """Series resistance of the filter's zero branch at 0.325 V, narrow and wide, from its admittance."""
    control = f"""
.control
ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}
let yr = real(-i(vctrl))
let yi = imag(-i(vctrl))
echo filter_admittance $&yr $&yi >> {POINTS}
echo bench run complete
.endc
"""
    resistances = []
    for wide in (0, 1):
        folder = run_deck(setup, f"filter_{'wide' if wide else 'narrow'}", "loop filter admittance",
                           filter_body(setup, wide) + control, options=loop_bench.BLOCK_OPTIONS)
        real, imaginary = admittance_from_log(read_points(folder))
        resistances.append(series_resistance(FILTER_FREQUENCY, complex(real, imaginary),
                                             FILTER_CF * setup.cscale, FILTER_CL * setup.cscale))
    return resistances


def admittance_from_log(text):
    found = [line.split() for line in text.splitlines() if line.startswith("filter_admittance")]
    if len(found) != 1 or len(found[0]) != 3:
        raise ParamsError("filter: no single admittance line in the log")
    return number(found[0][1], "filter"), number(found[0][2], "filter")


def run_preset(setup):
    """Preset levels at vctrl with the filter's preset switches on, for each preset_sel code."""
    lines = ["set noaskquit"]
    for pre0, pre1 in PRESET_CODES:
        lines += [f"alter vpre0 dc = {setup.vdd * pre0:g}", f"alter vpre1 dc = {setup.vdd * pre1:g}", "op",
                  "let level = v(vctrl)", f"echo preset_point {pre0}{pre1} $&level >> {POINTS}", "destroy"]
    inputs = {"pre0": 0, "pre1": 0, "preset": 1, "wide": 0, "wideb": 1}
    body = f"""
{loop_bench.supplies_and_bias()}
{loop_bench.static_inputs(setup.vdd, inputs)}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xlf vctrl wide wideb preset vpre vdd 0 loop_filter
Cw_vpre vpre 0 {{0.6f*wire}}
Cw_vctrl vctrl 0 {{0.6f*wire}}
.control
{chr(10).join(lines)}
echo bench run complete
.endc
"""
    folder = run_deck(setup, "preset", "preset levels", body, options=loop_bench.BLOCK_OPTIONS)
    found = {}
    for line in read_points(folder).splitlines():
        fields = line.split()
        if fields and fields[0] == "preset_point" and len(fields) == 3:
            found[fields[1]] = number(fields[2], "preset")
    codes = [f"{pre0}{pre1}" for pre0, pre1 in PRESET_CODES]
    if sorted(found) != sorted(codes):
        raise ParamsError(f"preset: operating points for {sorted(found)}, {codes} needed")
    return preset_levels([found[code] for code in codes])


TAIL_CURRENT = "-(i(vtail1) + i(vtail2) + i(vtail3) + i(vtail4))"


def bias_control():
    """The settled point, the ac sweep and the start-up to just past the fall of fast, as benches/bias.sp
    runs them."""
    return f"""option reltol=1e-5
op
let settled = {TAIL_CURRENT}
echo bias_settled $&settled >> {POINTS}
ac dec 10 1 10k
let hr = real({TAIL_CURRENT})
let hi = imag({TAIL_CURRENT})
let fr = real(frequency)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bias_ac.dat hr hi fr
option reltol=1e-4
let stop = const.t_fast + 1u
tran 2n $&stop 0 50n
let tail = {TAIL_CURRENT}
wrdata bias_tran.dat tail
echo bias_fall $&const.t_fast >> {POINTS}
echo bench run complete"""


def run_bias_relax(setup):
    """The ring's offset as its bias filter's bypass opens, and the time constant of its decay."""
    text = bench_text(setup, BIAS_DECK, bias_control())
    folder = run_deck(setup, "bias_relax", None, None, minutes=BIAS_MINUTES, text=text)
    settled, fall = bias_points_from_log(read_points(folder))
    time, tail = read_columns(folder / "bias_tran.dat", ["time", "tail"])
    real, imaginary, frequency = read_columns(folder / "bias_ac.dat", ["hr", "hi", "fr"])
    return bias_relax(time, tail, settled, fall, frequency, real + 1j * imaginary)


def pump_control(setup):
    levels = {"narrow_up": (0, 1, 0), "narrow_dn": (0, 0, 1), "wide_up": (1, 1, 0), "wide_dn": (1, 0, 1)}
    lines = ["set noaskquit"]
    for code in range(PUMP_CODES):
        for bit in range(4):
            lines.append(f"alter vip{bit} dc = {setup.vdd * ((code >> bit) & 1):g}")
        for state in PUMP_STATES:
            wide, up, down = levels[state]
            for node, level in (("wide", wide), ("wideb", 1 - wide), ("up", up), ("upb", 1 - up),
                                ("dn", down), ("dnb", 1 - down)):
                lines.append(f"alter v{node} dc = {setup.vdd * level:g}")
            lines += ["op", "let current = i(vctrl)", f"echo pump_point {code} {state} $&current >> {POINTS}", "destroy"]
    return "\n".join(lines)


def run_pump(setup):
    """Pump current into vctrl held at 0.325 V, each code, mode and direction, by operating points."""
    body = loop_bench.pump_body(setup, MID_CONTROL) + f".control\n{pump_control(setup)}\necho bench run complete\n.endc\n"
    folder = run_deck(setup, "pump", "pump currents", body, options=loop_bench.OP_OPTIONS)
    return pump_currents(pump_points_from_log(read_points(folder)))


def run_fixed_charge(setup):
    """Narrow net charge of a locked cycle at code 9 and 0.325 V, from benches/cp_charge.sp's deck."""
    text = variant_text(setup, ROOT / "benches" / "cp_charge.sp", [
        ("compose vset values 0.2 0.325 0.45 0.2 0.325 0.45", "compose vset values 0.325 0.325"),
        ("compose wmode values 0 0 0 1 1 1", "compose wmode values 0 0"),
        ("while k < 6", "while k < 1")])
    folder = run_deck(setup, "pump_charge", None, None, complete="pump charge bench done", text=text, strict=False)
    figures = loop_bench.read_figures(folder, ["q_n_fc_vctrl325", "failed_runs"])
    if figures["failed_runs"]:
        raise BenchError("pump_charge: the locked-cycle run failed")
    return figures["q_n_fc_vctrl325"] * 1e-15


def run_pfd(setup):
    """PFD reset pulse from benches/pfd.sp at the offsets around lock only."""
    text = variant_text(setup, ROOT / "benches" / "pfd.sp", [
        ("foreach offset -3n -2n -1n -200p -100p -50p -20p -10p -5p 0 5p 10p 20p 50p 100p 200p 1n 2n 3n",
         "foreach offset -5p 0 5p")])
    folder = run_deck(setup, "pfd", None, None, complete="pfd bench done", text=text, strict=False)
    return loop_bench.read_figures(folder, ["min_pulse_ps"])["min_pulse_ps"] * 1e-12


def bbpd_figures(folder):
    figures = loop_bench.read_figures(folder, ["threshold_after_early_ps", "threshold_after_late_ps",
                                               "threshold_failures"])
    if figures["threshold_failures"]:
        raise BenchError(f"{folder.name}: {figures['threshold_failures']:.0f} failed runs or unsettled outputs")
    return (figures["threshold_after_early_ps"] * 1e-12, figures["threshold_after_late_ps"] * 1e-12)


def run_bbpd(setup):
    """Threshold after an early and after a late decision, at the trim's reset code."""
    folder = setup.run_bench_deck("bbpd_threshold", ROOT / "benches" / "bbpd_threshold.sp", "bbpd threshold done")
    return bbpd_figures(folder)


# Trim codes measured besides the reset code
TRIM_ENDS = (0, 15)


def trim_step(thresholds):
    """Trim step in seconds a code from {code: (after early, after late)}, positive when the threshold rises.

    The step is the mean slope of the mean of both sides from the lowest to the highest code. Every
    code between them must lie strictly between their thresholds, so a trim that folds back fails.
    """
    if len(thresholds) < 2:
        raise ParamsError(f"bbpd trim: {len(thresholds)} codes measured, at least 2 needed")
    means = {}
    for code, sides in thresholds.items():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise ParamsError(f"bbpd trim: code {code!r} is not a 4-bit code")
        if not isinstance(sides, (tuple, list)) or len(sides) != 2:
            raise ParamsError(f"bbpd trim: code {code} has {sides!r}, not the thresholds of both sides")
        early, late = (number(str(side), f"bbpd trim code {code}") for side in sides)
        means[code] = (early + late) / 2
    codes = sorted(means)
    low, high = means[codes[0]], means[codes[-1]]
    if low == high:
        raise ParamsError(f"bbpd trim: codes {codes[0]} and {codes[-1]} give the same threshold")
    for code in codes[1:-1]:
        if not min(low, high) < means[code] < max(low, high):
            raise ParamsError(f"bbpd trim: code {code} at {means[code]:g} s lies outside the ends "
                              f"{low:g} and {high:g} s")
    return (high - low) / (codes[-1] - codes[0])


def run_bbpd_trim(setup, reset=None):
    """Trim step of the bang-bang flop from its thresholds at codes 0 and 15 and at the reset code.

    reset is run_bbpd's result at the reset code, or None to run it here.
    """
    default = f".param trim={loop_bench.TRIM_CODE}"
    thresholds = {loop_bench.TRIM_CODE: reset if reset is not None else run_bbpd(setup)}
    for code in TRIM_ENDS:
        text = variant_text(setup, ROOT / "benches" / "bbpd_threshold.sp", [(default, f".param trim={code}")])
        folder = run_deck(setup, f"bbpd_trim{code}", None, None, complete="bbpd threshold done", text=text,
                          strict=False)
        thresholds[code] = bbpd_figures(folder)
    return trim_step(thresholds)


# DAPD window by bisection from a bracket on each side
DAPD_INNER = 20e-12
DAPD_OUTER = 70e-12
DAPD_STEPS = 5
DAPD_NUDGE = 0.1e-12          # largest distance of a rerun step from its bracket's middle


def dapd_control(side):
    """Bisect one edge of the window with benches/dapd.sp's runs; each step echoes its offset and flag.

    A run whose step control gives up early is rerun 0.013 ps later, as benches/dapd.sp does.
    """
    sign = -1 if side == "early" else 1
    return f"""set noaskquit
let inner = {sign * DAPD_INNER:.4e}
let outer = {sign * DAPD_OUTER:.4e}
let k = 0
while k < {DAPD_STEPS}
  let x = (inner + outer)/2
  alterparam offset = $&x
  reset
  tran 1p 10n 0 1p
  let t_end = time[length(time)-1]
  if t_end < 9.9n
    let x = x + 0.013p
    alterparam offset = $&x
    reset
    tran 1p 10n 0 1p
    let t_end = time[length(time)-1]
  end
  let half = v(vdd)[length(time)-1]/2
  let t_ref = 0
  let t_div = 0
  meas tran t_ref when v(ref)=$&half rise=1 td=5.5n > meas.txt
  meas tran t_div when v(div)=$&half rise=1 td=5.5n > meas.txt
  meas tran fld_sample find v(fld) at=8n > meas.txt
  let high = 0
  if fld_sample > half
    let high = 1
  end
  if high = 1
    let outer = x
  else
    let inner = x
  end
  let shift = (t_div - t_ref) - x
  echo dapd_step $&x $&high $&t_ref $&t_div $&t_end $&shift >> {POINTS}
  let k = k + 1
end
echo dapd side complete
"""


def bisect_threshold(inner, outer, steps, stop):
    """Threshold from a bisection's (offset, flag, shift) steps, flag high toward outer.

    Each step must halve the bracket it was given, and both ends must have moved, or the
    threshold may lie outside the starting bracket. shift moves the source offset to the block's pins.
    """
    if not steps:
        raise ParamsError("dapd: no bisection step")
    low, high = inner, outer
    shifts = []
    for offset, flag, shift, end in steps:
        if abs(offset - (low + high) / 2) > DAPD_NUDGE:
            raise ParamsError(f"dapd: step at {offset:g} s is not the middle of its bracket")
        if end < stop:
            raise ParamsError(f"dapd: a run stopped at {end:g} s")
        if flag:
            high = offset
        else:
            low = offset
        shifts.append(shift)
    if low == inner or high == outer:
        raise ParamsError(f"dapd: the threshold lies at an end of the bracket {inner:g} to {outer:g} s")
    return (low + high) / 2 + float(np.mean(shifts))


def dapd_steps_from_log(text):
    steps = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "dapd_step":
            continue
        if len(fields) != 7:
            raise ParamsError(f"dapd: garbled line {line.strip()!r}")
        offset, flag, t_ref, t_div, end, shift = (number(field, "dapd") for field in fields[1:])
        if t_ref <= 0 or t_div <= 0:
            raise ParamsError(f"dapd: an edge measure failed at offset {offset:g} s")
        steps.append((offset, flag > 0.5, shift, end))
    return steps


def run_dapd_side(setup, side):
    text = bench_text(setup, ROOT / "benches" / "dapd.sp", dapd_control(side))
    folder = run_deck(setup, f"dapd_{side}", None, None, complete="dapd side complete", text=text, strict=False)
    sign = -1 if side == "early" else 1
    return bisect_threshold(sign * DAPD_INNER, sign * DAPD_OUTER,
                            dapd_steps_from_log(read_points(folder)), 9.9e-9)


# DTC delays through the deck of benches/dtc_inl.sp at the reference rate chosen above

def dtc_text(setup, codes):
    """benches/dtc_inl.sp's DTC, bias and load with its reference and code sources rewritten for codes."""
    lines = pathlib.Path(ROOT / "benches" / "dtc_inl.sp").read_text().splitlines()
    kept = []
    for line in lines[1:lines.index(".control")]:
        if re.match(r"Vc\d ", line) or line.startswith("Vref "):
            continue
        kept.append(line)
    count = len(codes)
    high = DTC_PERIOD / 2 - 18e-12
    sources = [f"Vref ref_src 0 pulse(0 {{vdd}} {DTC_FIRST_EDGE:.4e} 18p 18p {high:.4e} {DTC_PERIOD:.4e})"]
    for bit in range(10):
        points = [f"0 {{vdd*{(codes[0] >> bit) & 1}}}"]
        for index in range(1, count):
            change = DTC_FIRST_EDGE + (index - 1) * DTC_PERIOD + DTC_CODE_CHANGE
            points += [f"{change:.4e} {{vdd*{(codes[index - 1] >> bit) & 1}}}",
                       f"{change + 20e-12:.4e} {{vdd*{(codes[index] >> bit) & 1}}}"]
        sources.append(f"Vc{bit} c{bit}_src 0 pwl(" + " ".join(points) + ")")
    stop = DTC_FIRST_EDGE + count * DTC_PERIOD - 0.3e-9
    control = f""".control
tran 1p {stop:.4e} 0 {DTC_STEP * 1e12:g}p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dtc.dat v(in) v(out) v(vdd)
echo bench run complete
.endc
.end
"""
    return "\n".join([lines[0], f".include {setup.header}", f".include {setup.netlist}"] + sources + kept) + "\n" + control


def run_dtc(setup, codes, name="dtc", priority=None):
    folder = run_deck(setup, name, None, None, minutes=DTC_MINUTES, text=dtc_text(setup, codes), priority=priority)
    time, inputs, outputs, supply = read_columns(folder / "dtc.dat", ["time", "v(in)", "v(out)", "v(vdd)"])
    half = float(np.mean(supply)) / 2
    return dtc_delays(codes, measure.edge_times(time, inputs, half), measure.edge_times(time, outputs, half))


def run_divider(setup, band):
    """Ring edge to divider edge from one ring run on the transistor run's netlist at 0.325 V."""
    state = loop_bench.ring_start(setup, "divider", band, MID_CONTROL)
    folder = setup.run("divider", f"ring band {band} with its divider", loop_bench.ring_deck(
        setup, band, MID_CONTROL, state, loop_bench.CHECK_STOP))
    data = measure.read_wrdata(folder / "ring.dat")
    return measure.divider_delay(data["time"], data["v(xring.outp)"], data["v(xring.outn)"], data["v(div)"],
                                 setup.vdd / 2, loop_bench.RING_SETTLE)
