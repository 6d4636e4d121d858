#!/usr/bin/env python3
"""Band overlap under mismatch from ring transients."""

import collections
import concurrent.futures
import math
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import mismatch_bench  # noqa: E402
from mismatch_bench import Bench, parse_subcircuits, seeded_netlist  # noqa: E402
from spice_run import spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.010
BLOCKS = ("bias", "vco")
JOBS = int(os.environ.get("OVERLAP_JOBS", "3"))     # ngspice runs at once
BANDS = 32
WINDOW = (0.20, 0.45)
TARGETS = (2.4e9, 4.8e9)
# Carry types whose weakest pair each seed runs; the major carry (type 4, band 15 to 16) was the worst pair
# at tt, ss and ff in runs of all five types, and OVERLAP_CARRY_TYPES=0,1,2,3,4 runs them all
CARRY_TYPES = tuple(int(kind) for kind in os.environ.get("OVERLAP_CARRY_TYPES", "4").split(","))

# Ring runs: benches/vco.sp's kicked ring, whose period settles within about 0.3 % by 2 ns at tt
SETTLE = 2.0e-9
PERIODS = 4
STEPS = 50                  # a cycle
# 10 ps steps stop the low bands at iref, and 6 ps is the model bench's cap for the same ring.
STEP_CAP = 6e-12
STOP_MARGIN = 2             # cycles run past the measured periods at the expected frequency
SLOW_FLOOR = 1e-3           # a slow band's start is taken from this share of its bound up to the bound
RUN_MINUTES = 20
POINTS = "points.txt"
COMPLETE = "ring runs complete"


# Take cores after every other bench's runs, the mismatch bench's too: this bench's row is still open and
# missed, the met rows' benches must finish inside their bounds, and tau_ad_margin binds the loop
OPEN_ROW_PRIORITY = cores.OVERLAP


class OverlapError(Exception):
    """A run or a figure of the overlap bench that does not hold."""


# A ring run that reached its stop without the periods: the ring runs slower than bound (Hz), if at all
Slow = collections.namedtuple("Slow", "bound")


def log(text):
    print(f"overlap: {text}", flush=True)


# Overlap

def overlap(low, high):
    """Overlap of two adjacent bands as a share of the smaller span.

    low and high are (frequency at 0.20 V, frequency at 0.45 V) of band k and band k + 1. A carry
    whose upper band starts below the lower band's start gives an overlap above 1.
    """
    spans = [band[1] - band[0] for band in (low, high)]
    if not all(math.isfinite(value) and value > 0 for value in (*low, *high)):
        raise OverlapError(f"overlap: a frequency is missing or not positive ({low}, {high})")
    if min(spans) <= 0:
        raise OverlapError(f"overlap: a band does not rise across the window ({low}, {high})")
    return (low[1] - high[0]) / min(spans)


def pair_overlaps(frequency, pairs):
    """{lower band: overlap} of each pair, from {(band, vctrl): Hz}.

    A band's start at the window's low end may be Slow(bound): the ring ran slower than bound there, if
    at all, so that start lies anywhere from 0 to bound. The overlap of each pair is monotonic in that
    start, so the pair takes the lesser of its values at the two ends of the interval. A Slow point at the
    window's high end leaves the band without a span and fails.
    """
    result = {}
    for band in pairs:
        ends = []
        for member in (band, band + 1):
            keys = [(member, volts) for volts in WINDOW]
            missing = [key for key in keys if key not in frequency]
            if missing:
                raise OverlapError(f"overlap: no ring run for band {member} at {missing[0][1]:g} V")
            start, top = (frequency[key] for key in keys)
            if isinstance(top, Slow):
                raise OverlapError(f"overlap: band {member} did not run at {WINDOW[1]:g} V")
            starts = (start.bound * SLOW_FLOOR, start.bound) if isinstance(start, Slow) else (start,)
            ends.append([(low, top) for low in starts])
        result[band] = min(overlap(low, high) for low in ends[0] for high in ends[1])
    return result


def carry_near(frequency, target, bands=BANDS):
    """Lower band of the pair whose overlap holds target, or whose overlap's middle lies nearest it."""
    best = None
    for band in range(bands - 1):
        top, bottom = frequency[(band, WINDOW[1])], frequency[(band + 1, WINDOW[0])]
        held = bottom <= target <= top
        distance = abs((top + bottom) / 2 - target)
        key = (not held, distance, band)
        if best is None or key < best:
            best = key
    if best is None:
        raise OverlapError("carry: no pair of bands")
    return best[2]


def least(per_seed):
    """(overlap, seed, lower band) of the least overlap over seeds and pairs; ties go to the first."""
    found = [(value, seed, band) for seed, pairs in per_seed.items() for band, value in pairs.items()]
    if not found:
        raise OverlapError("no overlap was measured")
    return min(found)


def carry_type(band):
    """Number of band bits that turn off as the next bit turns on, from band to band + 1.

    Every carry of one type switches the same DAC units, in the cells and in the replica, so it
    carries the same step error under mismatch.
    """
    ones = 0
    while band >> ones & 1:
        ones += 1
    return ones


def select_pairs(nominal, bands=BANDS, kinds=None):
    """Pairs each seed runs, each named by its lower band: the carries near 2.4 and 4.8 GHz, and the
    pair of least nominal overlap of each carry type in kinds (CARRY_TYPES by default)."""
    kinds = CARRY_TYPES if kinds is None else kinds
    carries = {target: carry_near(nominal, target, bands) for target in TARGETS}
    every = pair_overlaps(nominal, range(bands - 1))
    weakest = {}
    for band, value in sorted(every.items()):
        kind = carry_type(band)
        if kind not in kinds:
            continue
        if kind not in weakest or value < every[weakest[kind]]:
            weakest[kind] = band
    return carries, weakest, sorted({*carries.values(), *weakest.values()})


def bands_of(pairs):
    return sorted({band for pair in pairs for band in (pair, pair + 1)})


# Decks

def ring_body():
    """benches/vco.sp's bias, ring, buffers and starting state, without its control block."""
    lines = (ROOT / "benches" / "vco.sp").read_text().splitlines()
    if ".control" not in lines:
        raise OverlapError("benches/vco.sp has no control block")
    return lines[1:lines.index(".control")]


def run_lines(step, stop, vdd, band, volts):
    """One ring run, echoing its band, control voltage and the crossing times that bound the periods.

    A run that misses a crossing is run again to three times the stop, and at half the step where the
    step control stopped it short. The line ends with the last attempt's end time and stop, so a ring
    that did not run can be told from a transient that stopped.
    """
    measures = ["let ta = -1", "let tb = -1",
                f"meas tran ta when v(outp)=v(outn) rise=1 td={SETTLE:.4e}",
                f"meas tran tb when v(outp)=v(outn) rise={1 + PERIODS} td={SETTLE:.4e}"]
    return ([f"alter vb{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(5)]
            + [f"alter vctrl dc = {volts:g}",
               f"set point_step = \"{step}\"", f"set point_stop = \"{stop}\"",
               "tran $point_step $point_stop 0 $point_step", *measures,
               "let t_end = time[length(time)-1]",
               "if (ta < 0) or (tb < 0)",
               "  let rs = $point_step", "  let rp = 3*$point_stop",
               "  if t_end < 0.999*$point_stop", "    let rs = $point_step/2", "  end",
               "  set point_step = \"$&rs\"", "  set point_stop = \"$&rp\"",
               "  destroy",
               "  tran $point_step $point_stop 0 $point_step", *[f"  {line}" for line in measures],
               "  let t_end = time[length(time)-1]",
               "end",
               f"echo ring_point {band} {volts:g} $&ta $&tb $point_step $&t_end $point_stop >> {POINTS}",
               "destroy all"])


def ring_text(header, netlist, vdd, points):
    """A deck of ring runs, one for each (band, vctrl, expected Hz).

    A seed moves every band by a similar factor, so each run's expected frequency is scaled by the
    ratio of measured to expected frequency of the run before it.
    """
    control = [".control", "set noaskquit", "let scale = 1"]
    for band, volts, expected in points:
        control += [f"let f_exp = {expected:.6e}*scale",
                    f"let sz = 1/({STEPS}*f_exp)", f"if sz > {STEP_CAP:.4e}", f"  let sz = {STEP_CAP:.4e}", "end",
                    f"let pz = {SETTLE:.4e} + {PERIODS + STOP_MARGIN}/f_exp"]
        lines = run_lines("$&sz", "$&pz", vdd, band, volts)
        control += lines[:-1] + [
            "if (ta > 0) and (tb > ta)",
            f"  let scale = {PERIODS}/(tb - ta)/{expected:.6e}",
            "end",
            lines[-1]]
    control += [f"echo {COMPLETE}", ".endc", ".end"]
    return "\n".join(["* Ring frequency at bands and ends of the window", f".include {header}",
                      f".include {netlist}", *ring_body(), *control]) + "\n"


def sweep_text(header, netlist, vdd, volts, bands=BANDS):
    """A deck of every band at one control voltage, each run's step and stop set from the band below.

    A band is assumed up to 1.1 times faster than the band below it; band 0 starts from 1 GHz at the
    step cap.
    """
    control = [".control", "set noaskquit", "let f_prev = 1e9", "let f_fast = 1e9"]
    for band in range(bands):
        control += [f"let sz = 1/({STEPS}*f_fast)", f"if sz > {STEP_CAP:.4e}", f"  let sz = {STEP_CAP:.4e}", "end",
                    f"let pz = {SETTLE:.4e} + {PERIODS + STOP_MARGIN}/f_prev"]
        lines = run_lines("$&sz", "$&pz", vdd, band, volts)
        control += lines[:-1] + [
            "if (ta > 0) and (tb > ta)",
            f"  let f_prev = {PERIODS}/(tb - ta)",
            "  let f_fast = 1.1*f_prev",
            "end",
            lines[-1]]
    control += [f"echo {COMPLETE}", ".endc", ".end"]
    return "\n".join(["* Ring frequency of every band at one end of the window", f".include {header}",
                      f".include {netlist}", *ring_body(), *control]) + "\n"


def subcircuit_text(name, header, body):
    return "\n".join([f".subckt {name} {' '.join(header)}", *body, f".ends {name}"])


def seed_netlist(text, seed, blocks=BLOCKS):
    """The corner's cells with delvtrand drawn on every FinFET of the bias and vco blocks.

    The draws are those of scripts/mismatch_bench.py for the same seed; the other cells stay nominal.
    """
    drawn, count = seeded_netlist(text, seed, blocks=blocks, sigma=SIGMA_V)
    others = [subcircuit_text(name, *cell) for name, cell in parse_subcircuits(text).items() if name not in blocks]
    return drawn + "\n" + "\n\n".join(others) + "\n", count


# Runs

def read_points(path, expected):
    """{(band, vctrl): Hz} of a deck's points file; every expected point must be there once.

    A run that reached its stop without the periods measured is a ring slower than PERIODS + 1 rising
    crossings after SETTLE in the time it ran, and reads Slow(that frequency). A run whose transient
    stopped short fails.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise OverlapError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] != "ring_point" or len(words) != 8:
            raise OverlapError(f"{path.parent.name}: garbled line {line.strip()!r}")
        try:
            band, volts, first, last = int(words[1]), float(words[2]), float(words[3]), float(words[4])
            end, stop = float(words[6]), float(words[7])
        except ValueError:
            raise OverlapError(f"{path.parent.name}: garbled line {line.strip()!r}") from None
        key = (band, round(volts, 4))
        if key in found:
            raise OverlapError(f"{path.parent.name}: band {band} at {volts:g} V is reported twice")
        if first > 0 and last > first and math.isfinite(last):
            found[key] = PERIODS / (last - first)
        elif (last == -1 and (first == -1 or 0 < first < end) and stop > 0 and end >= 0.999 * stop
              and end > SETTLE):
            found[key] = Slow((PERIODS + 1) / (end - SETTLE))
        else:
            raise OverlapError(f"{path.parent.name}: band {band} at {volts:g} V gave no frequency "
                               f"(crossings {first:g} and {last:g} s, run to {end:g} of {stop:g} s)")
    missing = [key for key in expected if (key[0], round(key[1], 4)) not in found]
    if missing:
        raise OverlapError(f"{path.parent.name}: no ring run for band {missing[0][0]} at {missing[0][1]:g} V")
    return found


def run_deck(bench, name, text, expected):
    """Run one deck in its own folder and return its frequencies.

    A transient stopped by the step control makes ngspice exit 1 even where the rerun measured the
    point, so a run is judged by its completion line and its points.
    """
    folder = bench.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / POINTS).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(bench.pdk))
    (folder / "deck.sp").write_text(text)
    code, cpu, _ = cores.run_ngspice(folder, name, RUN_MINUTES, OPEN_ROW_PRIORITY)
    with bench.lock:
        bench.cpu[name] = cpu
    output = (folder / "run.log").read_text(errors="replace")
    if code not in (0, 1) or COMPLETE not in output:
        raise OverlapError(f"{name}: ngspice did not complete (exit {code}), see {folder / 'run.log'}")
    return read_points(folder / POINTS, expected)


def nominal_sweep(bench):
    """Every band at both ends on the corner's own cells, one deck for each end side by side."""
    frequency = {}
    with concurrent.futures.ThreadPoolExecutor(min(JOBS, len(WINDOW))) as pool:
        futures = [pool.submit(run_deck, bench, f"nominal_{volts * 1000:.0f}mv",
                               sweep_text(bench.header, bench.netlist, bench.vdd, volts),
                               [(band, volts) for band in range(BANDS)]) for volts in WINDOW]
        for future in futures:
            frequency.update(future.result())
    stalled = sorted(key for key, value in frequency.items() if isinstance(value, Slow))
    if stalled:
        raise OverlapError(f"nominal ring: band {stalled[0][0]} at {stalled[0][1]:g} V did not run")
    return {(band, volts): frequency[(band, round(volts, 4))] for band in range(BANDS) for volts in WINDOW}


def seed_run(bench, seed, pairs, nominal):
    """Overlap of each pair under one seed, each run's step and stop set from the nominal ring."""
    path = bench.dir / f"ring_seed{seed}.spice"
    text, count = seed_netlist(pathlib.Path(bench.netlist).read_text(), seed)
    path.write_text(text)
    points = [(band, volts, nominal[(band, volts)]) for band in bands_of(pairs) for volts in reversed(WINDOW)]
    found = run_deck(bench, f"seed{seed}", ring_text(bench.header, path, bench.vdd, points),
                     [(band, volts) for band, volts, _ in points])
    frequency = {(band, volts): found[(band, round(volts, 4))] for band, volts, _ in points}
    stalled = sorted(key for key, value in frequency.items() if isinstance(value, Slow))
    dead = {key[0] for key in stalled if key[1] != WINDOW[0]}
    measured = [pair for pair in pairs if not dead & {pair, pair + 1}]
    return count, pair_overlaps(frequency, measured), {key: frequency[key].bound for key in stalled}


# Bench

def main():
    seeds = SEEDS[:int(sys.argv[1])] if len(sys.argv) > 1 else SEEDS
    started = time.time()
    bench = Bench()
    log(f"corner {bench.corner}, {len(seeds)} seeds of {SIGMA_V * 1e3:g} mV on the {' and '.join(BLOCKS)} "
        f"blocks, {JOBS} runs at once")

    # Nominal ring, every band at both ends
    nominal = nominal_sweep(bench)
    for band in range(BANDS):
        log(f"nominal band {band:2d}: {nominal[(band, WINDOW[0])] / 1e9:.4f} to "
            f"{nominal[(band, WINDOW[1])] / 1e9:.4f} GHz")
    carries, weakest, pairs = select_pairs(nominal)
    every = pair_overlaps(nominal, range(BANDS - 1))
    nominal_pairs = {band: every[band] for band in pairs}
    log(f"pairs: {', '.join(f'{band}-{band + 1}' for band in pairs)} (near 2.4 GHz {carries[TARGETS[0]]}, "
        f"near 4.8 GHz {carries[TARGETS[1]]}, least nominal overlap of each carry type "
        f"{', '.join(f'{kind}: {band}' for kind, band in sorted(weakest.items()))})")

    # Every seed, the first failure stops the rest
    pool = concurrent.futures.ThreadPoolExecutor(JOBS)
    futures = {pool.submit(seed_run, bench, seed, pairs, nominal): seed for seed in seeds}
    per_seed, stalled = {}, {}
    try:
        for future in concurrent.futures.as_completed(futures):
            seed = futures[future]
            count, per_seed[seed], stalled[seed] = future.result()
            values = per_seed[seed]
            log(f"seed {seed:2d} ({count} FinFETs drawn): "
                + "  ".join(f"{band}-{band + 1} {values[band]:.3f}" if band in values else f"{band}-{band + 1} none"
                            for band in pairs))
            for (band, volts), bound in sorted(stalled[seed].items()):
                log(f"seed {seed:2d}: the ring did not run four periods at band {band}, {volts:g} V, so it runs "
                    f"below {bound / 1e9:.4f} GHz there if at all"
                    + (", and its pairs take the worse end of 0 to that" if volts == WINDOW[0] else ""))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    per_seed = {seed: per_seed[seed] for seed in sorted(per_seed)}

    # Figures
    value, seed, band = least(per_seed)
    log("pair   nominal  least  seed")
    for pair in pairs:
        measured = {key: {pair: values[pair]} for key, values in per_seed.items() if pair in values}
        low = least(measured) if measured else (math.nan, 0, pair)
        log(f"{pair:2d}-{pair + 1:<2d} {nominal_pairs[pair]:8.3f} {low[0]:6.3f}  {low[1]:4d}")
    print(f"overlap_min = {value:.4f}")
    print(f"overlap_worst_seed = {seed}")
    print(f"overlap_worst_pair = {band}")
    print(f"overlap_nominal_min = {min(nominal_pairs.values()):.4f}")
    print(f"overlap_nominal_worst_pair = {nominal_pairs[band]:.4f}")
    print(f"overlap_nominal_all = {min(every.values()):.4f}")
    print(f"carry_2g4 = {carries[TARGETS[0]]}")
    print(f"carry_4g8 = {carries[TARGETS[1]]}")
    runs = sum(len(keys) for keys in stalled.values())
    print(f"overlap_stalled_runs = {runs}")
    dead = sorted((seed, key) for seed, keys in stalled.items() for key in keys if key[1] != WINDOW[0])
    cpu = sum(bench.cpu.values())
    print(f"overlap_cpu_s = {cpu:.1f}")
    log(f"{len(bench.cpu)} ngspice runs, {cpu:.0f} s of CPU, {time.time() - started:.0f} s wall")

    # A ring that does not run at the window's high end leaves its pairs without a figure, so the row can't
    # pass; one slow at the low end bounds its pairs' figures.
    if dead:
        seed, (band, volts) = dead[0]
        raise OverlapError(f"{len(dead)} ring runs did not run four periods at {WINDOW[1]:g} V, the first at seed "
                           f"{seed}, band {band}; overlap_min covers the other pairs")
    log("bench done")


if __name__ == "__main__":
    try:
        main()
    except (OverlapError, mismatch_bench.MismatchError, OSError) as error:
        print(f"overlap: failed: {error}", flush=True)
        sys.exit(1)
