#!/usr/bin/env python3
"""Loop closed on behavioural blocks fitted to the plan's numbers, with the logic co-simulated."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import loop_bench  # noqa: E402
from loop_bench import F_OUT, N_INT, log  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Plan's numbers at tt
KVCO = 0.9e9
VCTRL = 0.325
DTC_OFFSET = 50e-12
DTC_STEP = 0.68e-12
DIVIDER_DELAY = 30e-12


def main():
    setup = loop_bench.Setup()
    volts = np.array([0.0, VCTRL, 0.65])
    curve = F_OUT + KVCO * (volts - VCTRL)

    # G from the DTC step, first reference edge where DTC and divider edges meet
    gain_code = int(round(64 / (F_OUT * DTC_STEP)))
    first_code = gain_code >> 6
    first_divider = loop_bench.FIRST_DIVIDER_EDGE + DIVIDER_DELAY + 25e-12
    first_edge = first_divider - DTC_OFFSET - first_code * DTC_STEP

    files, deck = loop_bench.settle_deck(setup, volts, curve, VCTRL, gain_code, DIVIDER_DELAY, first_edge,
                                  front="front_model")
    folder = setup.run("behavioural", "behavioural loop", deck, minutes=30, files=files,
                       includes=[ROOT / "benches" / "models" / "front_model.sp"])
    settle = loop_bench.judge_settling(folder, setup.vdd)
    log("phase errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in settle["errors"]))
    print(f"behavioural_locked = {int(settle['locked'])} (behavioural loop)")
    print(f"behavioural_worst_error_ps = {settle['worst'] * 1e12:.3f} (behavioural loop, last 20 cycles)")
    print(f"behavioural_frequency_error_khz = {(settle['frequency'] - F_OUT) / 1e3:.3f} (behavioural loop)")
    print(f"behavioural_wide_cycles = {settle['wide_cycles']} (behavioural loop)")
    return 0 if settle["locked"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop_bench.BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
