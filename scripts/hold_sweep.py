#!/usr/bin/env python3
"""FLD_HOLD sweep of the model through each loop bench's settling step."""

import argparse
import pathlib
import shlex
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_bench  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CYCLES = 200
PREFIX = "loop: model step run: "


class SweepError(Exception):
    pass


def step_arguments(log_text):
    """The model's step arguments that a loop bench logged, from its command.log."""
    found = [line[len(PREFIX):] for line in log_text.splitlines() if line.startswith(PREFIX + "step ")]
    if len(found) != 1:
        raise SweepError(f"{len(found)} model step lines in the loop bench's log, one needed")
    arguments = shlex.split(found[0])
    for option in ("--fld-hold", "--cycles"):
        if option not in arguments[:-1]:
            raise SweepError(f"the logged step run has no {option}")
    return arguments


def with_option(arguments, option, value):
    changed = list(arguments)
    changed[changed.index(option) + 1] = str(value)
    return changed


def judge_hold(errors, wide, quiet=loop_bench.QUIET_CYCLES, after=loop_bench.QUIET_CYCLES + 2,
               f_out=loop_bench.F_OUT, period=loop_bench.T_REF):
    """Where the settling run would stop (after cycles past wide's fall), the worst of the last quiet errors
    and the mean frequency error over them, as the loop bench judges its settling run."""
    errors = np.asarray(errors, dtype=float)
    wide = np.asarray(wide, dtype=bool)
    if errors.ndim != 1 or errors.shape != wide.shape or not np.all(np.isfinite(errors)):
        raise SweepError("need one finite error and one wide level a cycle")
    high = np.flatnonzero(wide)
    if high.size == 0:
        raise SweepError("wide never rose")
    stop = int(high[-1]) + 1 + after
    if stop > errors.size:
        raise SweepError(f"the record ends at cycle {errors.size}, before the stop at {stop}")
    last = errors[stop - quiet:stop]
    frequency = -(errors[stop - 1] - errors[stop - 1 - quiet]) / (quiet * period) * f_out
    worst, settled = measure.settled(last, f_out + frequency, f_out, loop_bench.LOCK_WINDOW,
                                     loop_bench.LOCK_FREQUENCY, wide[stop - quiet:stop], quiet)
    return {"stop": stop, "worst": worst, "frequency": frequency, "settled": settled}


def sweep(run, holds, model):
    folders = sorted(path.parent for path in pathlib.Path(run).glob("spec/loop/*/command.log"))
    if not folders:
        raise SweepError(f"{run} holds no loop bench run")
    print("| Corner | FLD_HOLD | Stop cycle | Last 20 errors within (ps) | Mean frequency error (kHz) | Settled |")
    print("|---|---|---|---|---|---|")
    for folder in folders:
        arguments = step_arguments((folder / "command.log").read_text(errors="replace"))
        for hold in holds:
            command = [str(model)] + with_option(with_option(arguments, "--fld-hold", hold), "--cycles", CYCLES)
            result = subprocess.run(command, capture_output=True, text=True, timeout=300)
            if result.returncode != 0:
                raise SweepError(f"{folder.name}, hold {hold}: the model exited with {result.returncode}: "
                                 f"{result.stderr.strip()}")
            errors, _, wide = loop_bench.read_model_edges(result.stdout, CYCLES)
            judged = judge_hold(errors, wide)
            print(f"| {folder.name} | {hold} | {judged['stop']} | {judged['worst'] * 1e12:.2f} | "
                  f"{judged['frequency'] / 1e3:+.1f} | {'yes' if judged['settled'] else 'no'} |", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/gladyn")
    parser.add_argument("--holds", default="34,40,44,48,52,56,64")
    parser.add_argument("--model", default=str(ROOT / "build" / "model" / "gladyn_model"))
    args = parser.parse_args()
    holds = [int(item) for item in args.holds.split(",")]
    sweep(args.run, holds, args.model)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, loop_bench.BenchError, measure.MeasureError) as error:
        print(f"hold sweep: failed: {error}", flush=True)
        sys.exit(1)
