#!/usr/bin/env python3
"""Buffer output swing before every edge."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

RAIL_SHARE = 0.1        # a level must come within this share of vdd of its rail
SETTLE = 2e-9           # start-up from the operating point


def swing(time, value, vdd, frequency, start=SETTLE, share=RAIL_SHARE):
    """Edges after start, the short ones among them, and the worst high and low levels.

    An edge is a crossing of mid-rail. It is short when the level since the previous edge
    stayed more than share * vdd from the rail it left. Edges missing against two a cycle
    of frequency count as short too, so a stuck or slow output can't pass.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 3:
        raise measure.MeasureError("swing needs two arrays of equal length")
    if not vdd > 0 or not frequency > 0:
        raise measure.MeasureError(f"vdd {vdd} and frequency {frequency} must be positive")
    if time[-1] <= start:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before {start:g} s")

    # find every mid-rail crossing after start, in time order
    rises = measure.edge_times(time, value, vdd / 2, rising=True)
    falls = measure.edge_times(time, value, vdd / 2, rising=False)
    edges = sorted([(moment, True) for moment in rises if moment > start]
                   + [(moment, False) for moment in falls if moment > start])

    # judge the level held before each edge
    short = 0
    highs, lows = [], []
    for (before, _), (moment, rising) in zip(edges, edges[1:]):
        inside = (time > before) & (time < moment)
        if not np.any(inside):
            short += 1
            continue
        if rising:
            level = float(value[inside].min())
            lows.append(level)
            short += level > share * vdd
        else:
            level = float(value[inside].max())
            highs.append(level)
            short += level < (1 - share) * vdd

    # share of each whole cycle spent high
    duties = []
    for (first, rising), (middle, _), (last, _) in zip(edges, edges[1:], edges[2:]):
        if rising:
            duties.append((middle - first) / (last - first))

    expected = round(2 * frequency * (time[-1] - start))
    missing = max(0, expected - 1 - len(edges))
    return {"edges": len(edges), "short": short + missing,
            "high_v": min(highs) if highs else float("nan"),
            "low_v": max(lows) if lows else float("nan"),
            "duty_min": min(duties) if duties else float("nan"),
            "duty_max": max(duties) if duties else float("nan")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outputs", nargs="+", help="VECTOR:FREQUENCY_HZ, one for each buffer output")
    parser.add_argument("--inner", nargs="*", default=[], help="VECTOR:FREQUENCY_HZ of inner nodes, counted apart")
    parser.add_argument("--data", default="buffer.dat")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / args.data)
    print(f"short_edges = {judge(data, args.outputs, vdd)}")
    if args.inner:
        print(f"inner_short_edges = {judge(data, args.inner, vdd)}")


def judge(data, items, vdd):
    """Print each node's figures and return its short edges, summed."""
    total = 0
    for item in items:
        name, _, frequency = item.partition(":")
        vector = f"v({name})"
        if vector not in data:
            raise measure.MeasureError(f"the data hold no {vector}")
        found = swing(data["time"], data[vector], vdd, float(frequency))
        print(f"buffer: {name} at {float(frequency) / 1e9:.3f} GHz, {found['edges']} edges, "
              f"{found['short']} short, highs down to {found['high_v']:.3f} V, lows up to {found['low_v']:.3f} V, "
              f"duty {found['duty_min']:.3f} to {found['duty_max']:.3f}",
              flush=True)
        name = name.replace(".", "_")
        print(f"edges_{name} = {found['edges']}")
        print(f"high_v_{name} = {found['high_v']:.4f}")
        print(f"low_v_{name} = {found['low_v']:.4f}")
        print(f"duty_min_{name} = {found['duty_min']:.4f}")
        print(f"duty_max_{name} = {found['duty_max']:.4f}")
        total += found["short"]
    return total


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"buffer: failed: {error}", flush=True)
        sys.exit(1)
