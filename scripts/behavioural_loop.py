#!/usr/bin/env python3
"""Loop closed on behavioural blocks fitted to the plan's numbers, with the logic co-simulated."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import loop_bench  # noqa: E402
from loop_bench import F_OUT, F_REF, N_INT, T_REF, log  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Plan's numbers at tt
KVCO = 0.9e9
VCTRL = 0.325
DTC_OFFSET = 50e-12
DTC_STEP = 0.68e-12
DIVIDER_DELAY = 30e-12
START_ERROR = 25e-12      # the step case's start, off the lock point

# Hop inside one band, 50 MHz either side of 4.8 GHz, on the oscillator table's ratios 19 and 20
HOP_LOW = (N_INT, 0)                   # N = 19.0, 4.75 GHz
HOP_HIGH = (N_INT, 26214)              # N = 19.4, 4.85 GHz
HOP_CYCLE = 10                         # falling reference edges from run to the hop
HOP_RECORD = 1.25e-6                   # record after the hop
HOP_LIMIT = 1e-6
HOP_TOLERANCE = 100e3
HOP_WINDOW = 20                        # divider cycles, whole patterns of N = 19.0 and 19.4
SWEEP_HOLDS = [16, 24, 32, 40, 48, 56, 64, 72]


def ratio(channel):
    return channel[0] + channel[1] / 65536


def gain_for(frequency):
    """G in 1/64 DTC steps per VCO period."""
    return int(round(64 / (frequency * DTC_STEP)))


def first_reference_edge(gain_code, offset):
    """First reference edge where the DTC edge meets the first divider edge, offset late."""
    first_divider = loop_bench.FIRST_DIVIDER_EDGE + DIVIDER_DELAY + offset
    return first_divider - DTC_OFFSET - (gain_code >> 6) * DTC_STEP


def oscillator_curve():
    volts = np.array([0.0, VCTRL, 0.65])
    return volts, F_OUT + KVCO * (volts - VCTRL)


def step_case(setup, name, hold=None):
    """The settling deck's 100 ps reference step, run until 22 cycles after wide falls."""
    volts, curve = oscillator_curve()
    gain_code = gain_for(F_OUT)
    logic_args = {} if hold is None else {"fld_hold": hold}
    files, deck = loop_bench.settle_deck(setup, volts, curve, VCTRL, gain_code, DIVIDER_DELAY,
                                         first_reference_edge(gain_code, START_ERROR), front="front_model",
                                         logic_args=logic_args)
    folder = setup.run(name, "behavioural loop", deck, minutes=30, files=files,
                       includes=[ROOT / "benches" / "models" / "front_model.sp"])
    settle = loop_bench.judge_settling(folder, setup.vdd)
    log(f"{name} phase errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in settle["errors"]))
    return settle


def hop_case(setup, name, start, end, hold=None):
    """A hop from one channel to another inside the band, with G rescaled by N_old / N_new."""
    volts, curve = oscillator_curve()
    start_frequency = ratio(start) * F_REF
    target = ratio(end) * F_REF
    gain_code = gain_for(start_frequency)
    hop_gain = int(round(gain_code * ratio(start) / ratio(end)))
    logic_args = {"fraction": start[1], "hop_cycle": HOP_CYCLE, "hop_n_int": end[0], "hop_fraction": end[1],
                  "hop_gain": hop_gain}
    if hold is not None:
        logic_args["fld_hold"] = hold
    cycles = HOP_CYCLE + int(math.ceil(HOP_RECORD / T_REF))
    first_edge = first_reference_edge(gain_code, 0.0)
    vctrl = VCTRL + (start_frequency - F_OUT) / KVCO
    files, deck = loop_bench.settle_deck(setup, volts, curve, vctrl, gain_code, DIVIDER_DELAY, first_edge,
                                         front="front_model", cycles=cycles, step_cycle=None,
                                         logic_args=logic_args, stop_on_quiet=False)
    folder = setup.run(name, "behavioural loop hop", deck, minutes=30, files=files,
                       includes=[ROOT / "benches" / "models" / "front_model.sp"])

    # the hop takes effect on the falling reference edge HOP_CYCLE, counted from the first at 0.5 ns
    hop = first_edge + (HOP_CYCLE - 1) * T_REF + T_REF / 2
    data = measure.read_wrdata(folder / "settle.dat")
    vdd = setup.vdd
    divided = measure.edge_times(data["time"], data["v(div)"], vdd / 2)
    divided = divided[(divided > 0.2e-9) & (divided < data["time"][-1] - 0.2e-9)]
    ratios = measure.modulus_at(data["time"], loop_bench.probe_bits(data), divided[:-1] - 0.1e-9, vdd / 2)
    settling = measure.hop_settling(divided, ratios, hop, target, HOP_TOLERANCE, HOP_WINDOW)
    after = divided >= hop
    tail = divided[after][-(HOP_WINDOW + 1):]
    final = measure.mean_frequency(tail, ratios[-HOP_WINDOW:])
    reference = measure.edge_times(data["time"], data["v(ref)"], vdd / 2, rising=False)
    reference = reference[(reference > divided[0]) & (reference < divided[-1])]
    wide = np.interp(reference, data["time"], data["v(l_wide)"]) > vdd / 2
    hop_ratios = sorted(set(ratios[int(np.searchsorted(divided, hop)) + 2:]))
    if ratios[0] != start[0] or not set(hop_ratios) <= {end[0], end[0] + 1}:
        raise loop_bench.BenchError(f"{name}: ratios {ratios[:3]} before and {hop_ratios} after the hop")
    return {"settling": settling, "final": final, "target": target, "hop_gain": hop_gain, "gain": gain_code,
            "wide_cycles": int(np.count_nonzero(wide)), "record": float(divided[-1] - hop)}


def hop_figures(label, hop, limit=HOP_LIMIT):
    settled = hop["settling"] <= limit and hop["record"] >= limit + HOP_WINDOW * T_REF
    return (f"{label}: settling {hop['settling'] * 1e6:.3f} us, final {(hop['final'] - hop['target']) / 1e3:+.1f} kHz "
            f"over {HOP_WINDOW} cycles, G {hop['gain']} to {hop['hop_gain']}, wide {hop['wide_cycles']} cycles"), settled


CASES = ("step", "up", "down")


def submit_hold(setup, hold, pool, cases=CASES):
    """The step case and both hops for one hold, each in its own folder."""
    tag = "default" if hold is None else f"hold{hold}"
    names = {"step": f"{tag}_step", "up": f"{tag}_hop_up", "down": f"{tag}_hop_down"}
    calls = {"step": (step_case, setup, names["step"], hold),
             "up": (hop_case, setup, names["up"], HOP_LOW, HOP_HIGH, hold),
             "down": (hop_case, setup, names["down"], HOP_HIGH, HOP_LOW, hold)}
    jobs = {case: pool.submit(*calls[case]) if case in cases else None for case in CASES}
    return tag, names, jobs


def collect_hold(setup, tag, names, jobs):
    results = {}
    for case, job in jobs.items():
        if job is None:
            results[case] = "not run"
            continue
        try:
            results[case] = job.result()
        except (loop_bench.BenchError, measure.MeasureError) as error:
            log(f"{tag} {case} failed: {error}")
            results[case] = None
    return results, {case: setup.cpu.get(name) for case, name in names.items()}


def run_hold(setup, hold, pool):
    return collect_hold(setup, *submit_hold(setup, hold, pool))


def table_row(hold, results, cpu):
    step, up, down = results["step"], results["up"], results["down"]
    cells = [str(hold)]
    if step is None or step == "not run":
        cells += ["failed" if step is None else step] * 5
    else:
        cells += [str(step["cycles"]), f"{step['worst'] * 1e12:.2f}", f"{(step['frequency'] - F_OUT) / 1e3:+.1f}",
                  str(step["wide_cycles"]), "yes" if step["locked"] else "no"]
    for hop in (up, down):
        cells += ["failed" if hop is None else hop if hop == "not run" else f"{hop['settling'] * 1e6:.3f}"]
    cells += [" / ".join("-" if cpu[case] is None else f"{cpu[case]:.0f}" for case in CASES)]
    passed = (isinstance(step, dict) and step["locked"]
              and all(isinstance(hop, dict) and hop_figures("", hop)[1] for hop in (up, down)))
    cells.append("yes" if passed else "no")
    return "| " + " | ".join(cells) + " |", passed


TABLE_HEAD = ("| FLD_HOLD | step run cycles | last 20 errors (ps) | frequency error (kHz) | wide cycles | settled "
              "| hop up (us) | hop down (us) | CPU step / up / down (s) | passes |\n"
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")


def sweep(setup, holds, cases=CASES):
    workers = int(os.environ.get("LOOP_WORKERS", "2"))
    rows, chosen = [], None
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        submitted = [(hold, submit_hold(setup, hold, pool, cases)) for hold in holds]
        for hold, jobs in submitted:
            results, cpu = collect_hold(setup, *jobs)
            row, passed = table_row(hold, results, cpu)
            log(f"hold {hold}: {row}")
            rows.append(row)
            if passed and chosen is None:
                chosen = hold
    table = "\n".join([TABLE_HEAD] + rows) + "\n"
    (setup.dir / "fld_hold_sweep.md").write_text(table)
    print(table)
    if set(cases) != set(CASES):
        print("fld_hold_smallest_passing = not judged, cases " + ",".join(cases) + " only (behavioural loop, tt)")
        return 0
    if chosen is None:
        print("fld_hold_smallest_passing = none (behavioural loop, tt)")
        return 1
    print(f"fld_hold_smallest_passing = {chosen} (behavioural loop, tt)")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", type=int, help="FLD_HOLD for this run, instead of the logic's default")
    parser.add_argument("--sweep", help="comma-separated holds, each with the step case and both hops")
    parser.add_argument("--cases", default=",".join(CASES), help="the sweep's cases, of step, up and down")
    args = parser.parse_args()
    setup = loop_bench.Setup()
    if args.sweep:
        cases = args.cases.split(",")
        if not cases or not set(cases) <= set(CASES):
            print(f"loop: failed: cases must be taken from {', '.join(CASES)}", flush=True)
            return 1
        return sweep(setup, [int(hold) for hold in args.sweep.split(",")], cases)

    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("LOOP_WORKERS", "2"))) as pool:
        results, cpu = run_hold(setup, args.hold, pool)
    settle = results["step"]
    status = 0
    if settle is None:
        status = 1
    else:
        print(f"behavioural_locked = {int(settle['locked'])} (behavioural loop)")
        print(f"behavioural_worst_error_ps = {settle['worst'] * 1e12:.3f} (behavioural loop, last 20 cycles)")
        print(f"behavioural_frequency_error_khz = {(settle['frequency'] - F_OUT) / 1e3:.3f} (behavioural loop)")
        print(f"behavioural_wide_cycles = {settle['wide_cycles']} (behavioural loop)")
        print(f"behavioural_cycles = {settle['cycles']} (behavioural loop)")
        status = 0 if settle["locked"] else 1
    for case, label in (("up", "hop 4.75 to 4.85 GHz"), ("down", "hop 4.85 to 4.75 GHz")):
        hop = results[case]
        if hop is None:
            status = 1
            continue
        text, settled = hop_figures(label, hop)
        log(text)
        print(f"behavioural_hop_{case}_us = {hop['settling'] * 1e6:.3f} (behavioural loop, {label})")
        status = status or (0 if settled else 1)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop_bench.BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
