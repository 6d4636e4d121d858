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


def tone_amplitude(time, value, frequency, start, cycles):
    """Amplitude of one tone over a whole number of its cycles from start."""
    if cycles < 1:
        raise MeasureError("need at least one cycle")
    stop = start + cycles / frequency
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the waveform")
    points = 64 * cycles
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(grid, time, np.asarray(value, dtype=float))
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


def settled(errors, frequency, target, window, frequency_window):
    """Worst phase error of a run's last cycles, and whether it and the mean frequency lie in their windows."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not math.isfinite(frequency):
        raise MeasureError("need finite phase errors and a finite frequency")
    worst = float(np.max(np.abs(errors)))
    return worst, worst <= window and abs(frequency - target) <= frequency_window

