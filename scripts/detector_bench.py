#!/usr/bin/env python3
"""Detector bench: PFD reset pulse, discriminator window and flag, bang-bang thresholds."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "detectors.sp"
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]
VECTORS = ["v(ref_dtc)", "v(div)", "v(up)", "v(dn)", "v(fld)", "v(early)"]

ROLES = {0: "start", 1: "step", 2: "dapd_early", 3: "bbpd_after_early", 4: "dapd_late", 5: "bbpd_after_late",
         6: "tail"}
PAIR_WINDOW = 2e-9        # a divider edge this close to a ref_dtc edge belongs to its cycle
VALID_FROM = 1.5e-9       # fld and early are read from here after the ref_dtc edge to the next edge
VALID_GUARD = 50e-12
PULSE_WINDOW = 1.5e-9     # up and dn of a cycle lie this close to its ref_dtc edge
# Widest brackets accepted. The offsets land within about 1 ps of their targets, because the edges
# of ref_dtc and div move a little with the state the detectors were left in.
EDGE_RESOLUTION = 3.5e-12
THRESHOLD_RESOLUTION = 1.5e-12
OFFSET_AGREEMENT = 0.5e-12
CYCLE_LINE = re.compile(r"^cycle (\d+) role (\d+) target_ps (\S+) offset_ps (\S+) fld (\d) early (\d)\s*$")


class BenchError(Exception):
    """A run that failed."""


def log(text):
    print(f"detectors: {text}", flush=True)


# Measurements

def parse_cycles(text):
    """The control section's line for each cycle: role, target and offset (s) in cycle order."""
    cycles = []
    for line in text.splitlines():
        if not line.startswith("cycle "):
            continue
        match = CYCLE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable cycle line: {line.strip()}")
        number, role = int(match[1]), int(match[2])
        if number != len(cycles) or role not in ROLES:
            raise MeasureError(f"cycle line out of order or of unknown role: {line.strip()}")
        try:
            target, offset = float(match[3]) * 1e-12, float(match[4]) * 1e-12
        except ValueError:
            raise MeasureError(f"unreadable number in: {line.strip()}") from None
        cycles.append({"role": ROLES[role], "target": target, "offset": offset})
    if not cycles:
        raise MeasureError("the log holds no cycle line")
    return cycles


def pair_offsets(reference, divided, window=PAIR_WINDOW):
    """div less ref_dtc for each ref_dtc edge, from the nearest divider edge; nan where none lies within window."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if divided.size == 0:
        raise MeasureError("no divider edge")
    offsets = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) <= window:
            offsets[index] = nearest - edge
    return offsets


def high_intervals(time, value, threshold):
    """Intervals in which value lies above threshold, an open end closed at the first or last sample."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = list(measure.edge_times(time, value, threshold, rising=True))
    falls = list(measure.edge_times(time, value, threshold, rising=False))
    if value[0] >= threshold:
        rises.insert(0, time[0])
    if value[-1] >= threshold:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise MeasureError("rising and falling crossings do not pair")
    return list(zip(rises, falls))


def overlap(first, second, start, stop):
    """Time inside [start, stop] in which both interval lists are high."""
    total = 0.0
    for a_start, a_stop in first:
        for b_start, b_stop in second:
            low = max(a_start, b_start, start)
            high = min(a_stop, b_stop, stop)
            if high > low:
                total += high - low
    return total


def reset_pulses(time, up, dn, vdd, reference, window=PULSE_WINDOW):
    """Time with up and dn both high around each ref_dtc edge: the PFD's reset pulse of each cycle."""
    up_high = high_intervals(time, up, vdd / 2)
    dn_high = high_intervals(time, dn, vdd / 2)
    return np.array([overlap(up_high, dn_high, edge - window, edge + window) for edge in reference])


def level(time, value, vdd, start, stop):
    """1 or 0 when value stays within 10 % of a rail over [start, stop], None when it does not."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    values = np.asarray(value, dtype=float)[inside]
    if values.min() > 0.9 * vdd:
        return 1
    if values.max() < 0.1 * vdd:
        return 0
    return None


def cycle_levels(time, value, vdd, reference):
    """Level of each cycle but the last, from VALID_FROM after its ref_dtc edge to just before the next."""
    return [level(time, value, vdd, edge + VALID_FROM, following - VALID_GUARD)
            for edge, following in zip(reference[:-1], reference[1:])]


def split(offsets, decisions, outer_high):
    """Edge between decision 1 and 0 over offsets: midpoint and bracket.

    With outer_high the decision is 1 on the low side of the edge. Offsets with an undecided level are
    left out. Data on the wrong side of each other mean the decision is not monotonic, which fails.
    """
    ones = [offset for offset, decision in zip(offsets, decisions) if decision == 1]
    zeros = [offset for offset, decision in zip(offsets, decisions) if decision == 0]
    if not ones or not zeros:
        raise MeasureError(f"an edge needs both decisions ({len(ones)} high, {len(zeros)} low)")
    low, high = (max(ones), min(zeros)) if outer_high else (max(zeros), min(ones))
    if low >= high:
        raise MeasureError(f"the decision is not monotonic: {low * 1e12:.2f} ps and {high * 1e12:.2f} ps cross")
    return (low + high) / 2, high - low


def window_edges(offsets, flags, previous):
    """Discriminator window from cycles after a cycle with fld low: early edge, its bracket, late edge, bracket."""
    sides = {"early": ([], []), "late": ([], [])}
    for offset, flag, before in zip(offsets, flags, previous):
        if before != 0 or flag is None:
            continue
        side = "early" if offset < 0 else "late"
        sides[side][0].append(offset)
        sides[side][1].append(flag)
    early, early_bracket = split(*sides["early"], outer_high=True)
    late, late_bracket = split(*sides["late"], outer_high=False)
    return early, early_bracket, late, late_bracket


def thresholds(offsets, early):
    """Bang-bang threshold after an early and after a late decision: each with its bracket."""
    after = {1: ([], []), 0: ([], [])}
    for index in range(1, len(offsets)):
        if early[index - 1] is None or early[index] is None:
            continue
        after[early[index - 1]][0].append(offsets[index])
        after[early[index - 1]][1].append(early[index])
    after_early, early_bracket = split(*after[1], outer_high=True)
    after_late, late_bracket = split(*after[0], outer_high=True)
    return after_early, early_bracket, after_late, late_bracket


def fld_errors(offsets, flags, peaks, judged, window, vdd):
    """Judged cycles whose fld is wrong for their offset against the measured window.

    A cycle is wrong when fld is not at a rail over its valid time, differs from the flag its offset
    asks for, or lies within an edge's bracket. A cycle that should be low after a low cycle is also
    wrong when fld rises above half the supply at any time in it (peaks holds each cycle's highest fld).
    """
    early, early_bracket, late, late_bracket = window

    def expected(offset):
        if abs(offset - early) <= early_bracket / 2 or abs(offset - late) <= late_bracket / 2:
            return None
        return int(offset < early or offset > late)

    errors = 0
    for index in judged:
        want = expected(offsets[index])
        wrong = want is None or flags[index] is None or flags[index] != want
        if not wrong and want == 0 and index > 0 and expected(offsets[index - 1]) == 0:
            wrong = peaks[index] > vdd / 2
        errors += wrong
    return errors


def cycle_peaks(time, value, reference):
    """Highest value of each cycle but the last, from its ref_dtc edge to the next."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    peaks = []
    for edge, following in zip(reference[:-1], reference[1:]):
        inside = (time >= edge) & (time < following)
        if not np.any(inside):
            raise MeasureError(f"no sample in the cycle at {edge:.4g} s")
        peaks.append(float(value[inside].max()))
    return peaks


def analyse(data, cycles, vdd):
    """Every figure of the run from its waveforms and its cycle lines."""
    missing = [name for name in ["time"] + VECTORS if name not in data]
    if missing:
        raise MeasureError(f"the run wrote no {', '.join(missing)}")
    time = data["time"]
    reference = measure.edge_times(time, data["v(ref_dtc)"], vdd / 2)
    divided = measure.edge_times(time, data["v(div)"], vdd / 2)
    if reference.size != len(cycles):
        raise MeasureError(f"{reference.size} ref_dtc edges for {len(cycles)} cycle lines")
    if cycles[-1]["role"] != "tail":
        raise MeasureError("the run stopped before its tail cycle")
    offsets = pair_offsets(reference, divided)
    judged = [index for index, cycle in enumerate(cycles) if cycle["role"] not in ("start", "tail")]
    if not any(cycles[index]["role"] == "step" for index in judged):
        raise MeasureError("the run holds no step cycle")
    for index in judged:
        if not np.isfinite(offsets[index]):
            raise MeasureError(f"cycle {index} has no divider edge")
        if abs(offsets[index] - cycles[index]["offset"]) > OFFSET_AGREEMENT:
            raise MeasureError(f"cycle {index}: offset {offsets[index] * 1e12:.2f} ps against the deck's "
                               f"{cycles[index]['offset'] * 1e12:.2f} ps")

    # levels of every cycle that has a following edge
    flags = cycle_levels(time, data["v(fld)"], vdd, reference)
    early = cycle_levels(time, data["v(early)"], vdd, reference)
    peaks = cycle_peaks(time, data["v(fld)"], reference)
    pulses = reset_pulses(time, data["v(up)"], data["v(dn)"], vdd, reference)

    # window from the discriminator's trials, thresholds from every judged cycle
    trials = [index for index in judged if cycles[index]["role"].startswith("dapd")]
    window = window_edges([offsets[index] for index in trials], [flags[index] for index in trials],
                          [flags[index - 1] for index in trials])
    if max(window[1], window[3]) > EDGE_RESOLUTION:
        raise MeasureError(f"a discriminator edge is bracketed only to {max(window[1], window[3]) * 1e12:.2f} ps")
    chosen = [judged[0] - 1] + judged
    levels = thresholds([offsets[index] for index in chosen], [early[index] for index in chosen])
    if max(levels[1], levels[3]) > THRESHOLD_RESOLUTION:
        raise MeasureError(f"a bang-bang threshold is bracketed only to {max(levels[1], levels[3]) * 1e12:.2f} ps")
    steps = [index for index in judged if cycles[index]["role"] == "step"]
    errors = fld_errors(offsets, flags, peaks, steps, window, vdd)
    return {"pfd_reset_min_ps": float(pulses[judged].min()) * 1e12,
            "fld_errors": errors,
            "fld_step_cycles": len(steps),
            "tau_ad_early_ps": -window[0] * 1e12,
            "tau_ad_late_ps": window[2] * 1e12,
            "tau_ad_bracket_ps": max(window[1], window[3]) * 1e12,
            "bbpd_threshold_after_early_ps": levels[0] * 1e12,
            "bbpd_threshold_after_late_ps": levels[2] * 1e12,
            "bbpd_hysteresis_ps": abs(levels[0] - levels[2]) * 1e12,
            "bbpd_bracket_ps": max(levels[1], levels[3]) * 1e12,
            "step_offsets_ps": [offsets[index] * 1e12 for index in steps],
            "step_flags": [flags[index] for index in steps],
            "cycles": len(cycles)}


# Run

def run_deck(folder, header, netlist, kit, deck=DECK):
    """The deck with its includes, in its own folder; the log must show that the run completed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk")))
    text = deck.read_text().splitlines()
    body = [text[0], f".include {header}", f".include {netlist}", f".include {kit}",
            f".include {ROOT / 'circuits' / 'synth.sp'}"] + text[1:]
    (folder / "deck.sp").write_text("\n".join(body) + "\n")
    with cores.claim(folder.name), open(folder / "run.log", "w") as stream:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        code = subprocess.call(cores.ngspice(), cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, code)
    return text, cpu


def check_log(text, code):
    """A run that did not complete, failed a step or logged an error fails."""
    for line in text.splitlines():
        if (line.startswith("Error") or "Timestep too small" in line or "Unable to open" in line
                or "mismatched" in line or "aborted" in line):
            raise BenchError(f"ngspice: {line.strip()}")
    if code != 0 or "detectors run complete" not in text:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"ngspice did not complete (exit {code}):\n{tail}")
    failures = re.findall(r"(?m)^deck_failures (\S+)\s*$", text)
    if len(failures) != 1 or failures[0] not in ("0", "0.00000e+00"):
        raise BenchError(f"the deck reports failures: {failures or 'no count'}")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "detectors")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = folder / "kit_cells.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_cells.py"), str(kit)] + KIT_CELLS, check=True)

    deck = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else DECK
    if not deck.exists():
        raise BenchError(f"{deck} is missing")
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, one run of {deck.name}")
    text, cpu = run_deck(folder / "run", header, netlist, kit, deck)
    cycles = parse_cycles(text)
    data = measure.read_wrdata(folder / "run" / "detectors.dat")
    figures = analyse(data, cycles, vdd)
    log(f"{figures['cycles']} reference cycles, ngspice CPU {cpu:.0f} s")
    log("step offsets (ps) and fld: " + ", ".join(
        f"{offset:.1f} {flag}" for offset, flag in zip(figures["step_offsets_ps"], figures["step_flags"])))
    for name in ("pfd_reset_min_ps", "fld_errors", "fld_step_cycles", "tau_ad_early_ps", "tau_ad_late_ps",
                 "tau_ad_bracket_ps", "bbpd_threshold_after_early_ps", "bbpd_threshold_after_late_ps",
                 "bbpd_hysteresis_ps", "bbpd_bracket_ps"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.CalledProcessError) as error:
        print(f"detectors: failed: {error}", flush=True)
        sys.exit(1)
