"""Waveform measurements for the loop benches."""

import math
import pathlib

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def edge_times(time, value, threshold, rising=True):
    """Crossing times of threshold, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("edge_times needs two arrays of equal length, at least 2 samples")
    before, after = value[:-1], value[1:]
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def phase_errors(reference, divided, window):
    """Divider edge less the reference edge for every reference edge with a divider edge within window."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if divided.size == 0:
        raise MeasureError("no divider edge")
    errors = []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) <= window:
            errors.append(nearest - edge)
        else:
            raise MeasureError(f"no divider edge within {window:g} s of the reference edge at {edge:.6g} s")
    return np.array(errors)


def cycle_counts(clock_edges, divided_edges):
    """Clock edges in each interval between successive divider edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if clock_edges.size == 0 or clock_edges[0] > divided_edges[0] or clock_edges[-1] < divided_edges[-1]:
        raise MeasureError("the clock does not span the divider edges")
    counts = []
    for start, stop in zip(divided_edges[:-1], divided_edges[1:]):
        counts.append(int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop))))
    return counts


def mean_frequency(divided_edges, ratios):
    """Mean output frequency from divider edges and the ratio of each interval between them."""
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2 or len(ratios) != divided_edges.size - 1:
        raise MeasureError("need one ratio for each interval between divider edges")
    span = divided_edges[-1] - divided_edges[0]
    if span <= 0:
        raise MeasureError("divider edges do not advance")
    return float(sum(ratios)) / span


def tone_amplitude(time, value, frequency, start, cycles, detrend=False):
    """Amplitude of one tone over a whole number of its cycles from start, less the window's straight-line
    trend if asked, so a drifting waveform does not leak into the tone."""
    if cycles < 1:
        raise MeasureError("need at least one cycle")
    stop = start + cycles / frequency
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(grid, time, np.asarray(value, dtype=float))
    if detrend:
        # fit the line and the tone together, since a line alone takes part of the tone with it
        angle = 2 * math.pi * frequency * grid
        columns = np.column_stack([np.ones_like(grid), (grid - start) / (stop - start), np.cos(angle), np.sin(angle)])
        solution = np.linalg.lstsq(columns, sampled, rcond=None)[0]
        return float(math.hypot(solution[2], solution[3]))
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return float(2 * abs(np.mean(sampled * phasor)))


def spur_dbc(ripple_volts, kvco_hz_per_volt, offset_hz):
    """Sideband of a narrow-band FM tone: ripple A at offset f gives beta = Kvco A / f, sideband beta / 2."""
    if ripple_volts <= 0 or kvco_hz_per_volt <= 0 or offset_hz <= 0:
        raise MeasureError("ripple, Kvco and offset must be positive")
    return 20 * math.log10(kvco_hz_per_volt * ripple_volts / (2 * offset_hz))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn over [start, stop] from a supply whose current flows out of its positive node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = np.interp(grid, time, current)
    return float(volts * np.trapezoid(drawn, grid) / (stop - start))


def correction_slope(errors, charges):
    """Least-squares slope of pump charge per cycle against phase error, and its correlation."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < 3:
        raise MeasureError("need at least three cycles of error and charge")
    if np.ptp(errors) == 0 or np.ptp(charges) == 0:
        raise MeasureError("error or charge does not vary")
    slope = np.polyfit(errors, charges, 1)[0]
    correlation = float(np.corrcoef(errors, charges)[0, 1])
    return float(slope), correlation


def ring_frequency(time, positive, negative, start, stop=math.inf, least=5):
    """Mean frequency of a differential oscillator over its whole cycles between start and stop."""
    edges = edge_times(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0)
    edges = edges[(edges > start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"{edges.size} oscillator edges after {start:g} s, at least {least} needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def fit_tuning(volts, frequencies, target, reach=0.0):
    """Control voltage at which a tuning curve gives target, and the curve's slope there.

    Two points are joined by a line, which may reach past them by reach times their span; three or
    more take a quadratic inside their span.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.size < 2 or volts.size != frequencies.size:
        raise MeasureError("need at least two points of equal count")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tuning curve must rise with the control voltage")
    margin = reach * (frequencies[-1] - frequencies[0]) if volts.size == 2 else 0.0
    if not frequencies[0] - margin <= target <= frequencies[-1] + margin:
        raise MeasureError(f"{target:g} Hz lies outside the fitted span "
                           f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    # fit in scaled units, so a near-straight curve keeps its root
    centre, scale = float(np.mean(volts)), float(np.ptp(frequencies))
    curve = np.poly1d(np.polyfit(volts - centre, (frequencies - target) / scale, min(2, volts.size - 1)))
    extra = reach * (volts[-1] - volts[0]) if volts.size == 2 else 0.0
    roots = [root.real + centre for root in np.atleast_1d(curve.roots)
             if abs(root.imag) < 1e-12 and volts[0] - extra <= root.real + centre <= volts[-1] + extra]
    if len(roots) != 1:
        raise MeasureError(f"the fitted curve crosses {target:g} Hz {len(roots)} times inside its span")
    control = float(roots[0])
    return control, float(curve.deriv()(control - centre) * scale)


def divider_delay(time, positive, negative, divided, threshold, start):
    """Delay from an oscillator crossing to the divider edge it raises, modulo one oscillator period."""
    edges = edge_times(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0)
    edges = edges[edges > start]
    if edges.size < 5:
        raise MeasureError(f"{edges.size} oscillator cycles after {start:g} s, at least 5 needed")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    late = edge_times(time, divided, threshold)
    late = late[(late > edges[0]) & (late <= edges[-1])]
    if late.size == 0:
        raise MeasureError("no divider edge among the oscillator's cycles")
    before = edges[edges < late[0]]
    return float(math.fmod(late[0] - before[-1], period))


def modulus_at(time, bits, moments, threshold):
    """Modulus read from its bit waveforms (least significant first) at the given moments."""
    if len(bits) == 0:
        raise MeasureError("no modulus bits")
    time = np.asarray(time, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a read-back moment lies outside the waveform")
    values = np.zeros(moments.size, dtype=int)
    for weight, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape:
            raise MeasureError("a modulus bit does not match the time axis")
        values |= (np.interp(moments, time, bit) > threshold).astype(int) << weight
    return [int(value) for value in values]


def pump_charge(time, voltages, capacitances, moments):
    """Charge the pump leaves on the filter's capacitors between successive moments."""
    if len(voltages) == 0 or len(voltages) != len(capacitances):
        raise MeasureError("need one capacitance for each node voltage")
    time = np.asarray(time, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.size < 2 or np.any(np.diff(moments) <= 0):
        raise MeasureError("need at least two rising moments")
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError("a charge moment lies outside the waveform")
    stored = sum(capacitance * np.interp(moments, time, np.asarray(voltage, dtype=float))
                 for voltage, capacitance in zip(voltages, capacitances))
    return np.diff(stored)


def count_check(counts, commanded, ratio):
    """Whether every cycle counted its commanded ratio and the counts form a fractional pattern of ratio.

    In a right pattern every run of L cycles holds floor or ceil of L times the fraction of cycles at
    the upper count, so five cycles at N = 19.2 hold one 20 or, where the 16-bit fraction (0.2 less
    1.5e-5) slips, none.
    """
    counts = list(counts)
    commanded = list(commanded)
    if not counts or len(counts) != len(commanded):
        raise MeasureError(f"{len(counts)} counts against {len(commanded)} commanded ratios")
    lower = math.floor(ratio)
    fraction = ratio - lower
    if not set(counts) <= {lower, lower + 1}:
        return False
    upper = np.concatenate(([0], np.cumsum([count - lower for count in counts])))
    for length in range(1, len(counts) + 1):
        held = upper[length:] - upper[:-length]
        if held.min() < math.floor(length * fraction) or held.max() > math.ceil(length * fraction):
            return False
    return counts == commanded


def correction_sign(charges, step, half=5):
    """Mean pump charge of the second half of a run less that of the first, and whether it opposes
    a reference edge step (positive when the reference moves later).

    Positive charge raises the control voltage and the frequency, so a later reference needs less.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 * half or not np.all(np.isfinite(charges)):
        raise MeasureError(f"need {2 * half} finite cycles of pump charge, got {charges.size}")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("the reference step must be finite and not zero")
    change = float(np.mean(charges[half:2 * half]) - np.mean(charges[:half]))
    return change, change * step < 0


def settled(errors, frequency, target, window, frequency_window, wide, quiet_cycles=20):
    """Worst of a run's last phase errors, and whether the run has settled: wide low over its last
    quiet_cycles reference cycles, every one of the last errors within window and the mean frequency
    within frequency_window of target."""
    errors = np.asarray(errors, dtype=float)
    wide = np.asarray(wide, dtype=bool)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not math.isfinite(frequency):
        raise MeasureError("need finite phase errors and a finite frequency")
    if wide.size < quiet_cycles:
        raise MeasureError(f"wide is known for {wide.size} cycles, {quiet_cycles} needed")
    worst = float(np.max(np.abs(errors)))
    quiet = not np.any(wide[-quiet_cycles:])
    return worst, bool(quiet and worst <= window and abs(frequency - target) <= frequency_window)


def locked(settled_run, run, lock_point, ratio, window, step, half=5):
    """The lock decision, and each part of it by name.

    run holds the transistor run's counts, commanded ratios, phase errors, fld levels and pump charges
    per cycle. The settling run must have settled, and the transistor run must count as commanded,
    keep every phase error within window of the settling run's lock point, hold fld low and answer
    the reference step with charge against it.
    """
    missing = [key for key in ("counts", "commanded", "errors", "fld", "charges") if key not in run]
    if missing:
        raise MeasureError("the transistor run lacks " + ", ".join(missing))
    errors = np.asarray(run["errors"], dtype=float)
    fld = np.asarray(run["fld"], dtype=bool)
    if errors.size < 2 * half or fld.size < 2 * half:
        raise MeasureError(f"need {2 * half} cycles of phase error and fld")
    if not np.all(np.isfinite(errors)) or not math.isfinite(lock_point):
        raise MeasureError("phase errors and the lock point must be finite")
    _, opposes = correction_sign(run["charges"], step, half)
    parts = {"settled": bool(settled_run),
             "count": count_check(run["counts"], run["commanded"], ratio),
             "errors": bool(np.max(np.abs(errors - lock_point)) <= window),
             "fld": not bool(np.any(fld)),
             "sign": opposes}
    return int(all(parts.values())), parts


def bbpd_offset(lock_point, thresholds):
    """The lock point less the bang-bang flop's threshold on each side of its hysteresis, and the larger."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)) or not math.isfinite(lock_point):
        raise MeasureError("need a finite lock point and finite thresholds")
    sides = lock_point - thresholds
    return float(sides[np.argmax(np.abs(sides))]), [float(side) for side in sides]


def predicted_lock_point(errors, charges, slope):
    """The phase error at which the pump would leave no charge, from cycles near lock.

    Each cycle's charge is taken as slope times its error less the lock point, so every cycle gives
    error - charge / slope, and the cycles are averaged (one whole DTC pattern cancels its own shape).
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.size != charges.size:
        raise MeasureError(f"{errors.size} phase errors against {charges.size} charges")
    if not slope > 0 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("need finite errors and charges and a positive slope")
    return float(np.mean(errors - charges / slope))


def hop_settling(divided_edges, ratios, hop, target, tolerance, window):
    """Time from a hop until the output frequency stays within tolerance of target.

    The frequency is the mean over window divider cycles, a whole number of the new ratio's fractional
    patterns, for every window that starts at a divider edge after the hop. The result is the end of the
    last window outside the band less the hop, 0 when no window lies outside, and inf when the record's
    last window still does.
    """
    edges = np.asarray(divided_edges, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if window < 1 or int(window) != window:
        raise MeasureError(f"the averaging window must be a whole number of cycles, not {window}")
    if edges.ndim != 1 or ratios.ndim != 1 or ratios.size != edges.size - 1:
        raise MeasureError("need one ratio for each interval between divider edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(ratios)) and math.isfinite(hop)
            and math.isfinite(target) and target > 0 and tolerance > 0):
        raise MeasureError("need finite edges, ratios, hop, target and tolerance")
    if np.any(np.diff(edges) <= 0) or np.any(ratios <= 0):
        raise MeasureError("divider edges do not advance")
    window = int(window)

    # mean frequency over each window from the hop on
    first = int(np.searchsorted(edges, hop, side="left"))
    starts = np.arange(first, edges.size - window)
    if starts.size == 0:
        raise MeasureError(f"fewer than {window + 1} divider edges after the hop")
    counts = np.concatenate([[0.0], np.cumsum(ratios)])
    frequency = (counts[starts + window] - counts[starts]) / (edges[starts + window] - edges[starts])
    outside = np.flatnonzero(np.abs(frequency - target) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == starts.size - 1:
        return math.inf
    return float(edges[starts[outside[-1]] + window] - hop)


def agreement(model_errors, run_errors, step, first):
    """Largest difference of the model's phase error from the run's at each reference edge from first on,
    as a percentage of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != run_errors.shape:
        raise MeasureError(f"{model_errors.size} model errors against {run_errors.size} run errors")
    if not 0 <= first < run_errors.size:
        raise MeasureError(f"no reference edge from {first} on in {run_errors.size}")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(run_errors)) and math.isfinite(step)
            and step != 0):
        raise MeasureError("need finite phase errors and a nonzero step")
    difference = np.abs(model_errors[first:] - run_errors[first:])
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(step) * 100), first + worst


def early_share(early):
    """Share of reference cycles with early high."""
    early = np.asarray(early)
    if early.ndim != 1 or early.size == 0 or early.dtype != bool:
        raise MeasureError("need one early decision a cycle")
    return float(np.count_nonzero(early) / early.size)


def nearest_band(frequency, target, bands, control):
    """The band whose frequency at the control voltage lies nearest target, by bisection over the bands.

    frequency(band) gives a band's frequency, which must rise with the band; a target outside the bands
    raises.
    """
    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) < target:
            low = middle
        else:
            high = middle
    if frequency(low) > target or frequency(high) < target:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz at {control} V: band {low} "
                           f"{frequency(low) / 1e9:.4f} GHz, band {high} {frequency(high) / 1e9:.4f} GHz")
    return min((low, high), key=lambda band: (abs(frequency(band) - target), band))
