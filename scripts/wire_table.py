#!/usr/bin/env python3
"""Every row's figure and margin at wire = 1 and wire = 2.

The wire = 1 figures are read from a signoff run's folder (spec/BENCH/CORNER), the wire = 2 figures
from the summaries of `make wire2`'s runs (scripts/crossings.py, one bench at one corner with
--at wire=2). A row's margin is its worst value's distance inside its limit, negative outside.
"""

import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from crossings import SummaryError, bench_entry, bench_rows, judge, load_config, read_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def corner_figures(run, bench, corner):
    """Figures that a bench printed at one corner of a signoff run, or None where it left no output."""
    folder = pathlib.Path(run) / "spec" / bench / corner
    files = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
    if not files:
        return None
    figures, garbled = read_figures("\n".join(path.read_text(errors="replace") for path in files))
    if garbled:
        raise SummaryError(f"{folder}: garbled figure lines: {garbled[0]}")
    return figures


def wire_run(directory, bench, corner):
    """The summary of make wire2's run of a bench at a corner, or None where there is none."""
    path = pathlib.Path(directory) / bench / f"wire2_{corner}" / "summary.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SummaryError(f"{path}: {error}") from None


def margin(row, value):
    """Distance of value inside the row's limits (the nearer one), negative outside."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise SummaryError(f"row {row['name']} has no limit")
    return min(sides)


def row_figure(row, figures, as_printed):
    """(worst value, margin, met) of a row on a run's figures, or None where it printed none."""
    if figures is None:
        return None
    met, worst, _ = judge(row, figures.get(row["figure"].split(".", 1)[1], []), as_printed)
    if met is None:
        return None
    return worst, margin(row, worst), met


def collect(config, baseline, directory, corners=CORNERS):
    """One entry a row and corner: the figure and margin at wire = 1 and 2, what failed, and the wire = 2
    runs' core-seconds."""
    entries, failures, cpu = [], [], 0.0
    for bench in [entry["name"] for entry in config.get("bench", [])]:
        entry = bench_entry(config, bench)
        if entry.get("no_corners"):
            continue
        as_printed = entry.get("as_printed", ())
        for corner in corners:
            first = corner_figures(baseline, bench, corner)
            run = wire_run(directory, bench, corner)
            if first is None:
                failures.append(f"{bench} at {corner}: no output in {baseline}")
            if run is None:
                failures.append(f"{bench} at {corner}: no wire = 2 run in {directory}")
            elif run.get("exit") not in (0, 1) or run.get("verdict") == "failed":
                failures.append(f"{bench} at {corner}, wire = 2: {run.get('verdict')} "
                                f"({'; '.join(run.get('reasons', [])) or 'exit ' + str(run.get('exit'))})")
            second = run["figures"] if run is not None else None
            if run is not None and run.get("cpu"):
                cpu += run["cpu"]["core_seconds"]
            for row in bench_rows(config, bench):
                if row.get("corners") is not None and corner not in row["corners"]:
                    continue
                entries.append({"row": row["name"], "corner": corner, "unit": row.get("unit", ""),
                                "stretch": bool(row.get("stretch")), "limit": judge(row, [], as_printed)[2],
                                "wire1": row_figure(row, first, as_printed),
                                "wire2": row_figure(row, second, as_printed)})
    return entries, failures, cpu


def number(value):
    return "none" if value is None else f"{value:.4g}"


def cell(found):
    if found is None:
        return "no figure", ""
    value, slack, met = found
    return number(value) + ("" if met else " (missed)"), number(slack)


def table(entries):
    """Markdown: one line a row and corner, then the rows missed at wire = 2."""
    lines = ["| Row | Corner | Limit | wire = 1 | Margin | wire = 2 | Margin | Change of margin |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        first, first_margin = cell(entry["wire1"])
        second, second_margin = cell(entry["wire2"])
        change = (number(entry["wire2"][1] - entry["wire1"][1])
                  if entry["wire1"] is not None and entry["wire2"] is not None else "")
        name = entry["row"] + (" (stretch)" if entry["stretch"] else "")
        unit = f" {entry['unit']}" if entry["unit"] else ""
        lines.append(f"| {name} | {entry['corner']} | {entry['limit']}{unit} | {first} | {first_margin} | "
                     f"{second} | {second_margin} | {change} |")
    missed = [entry for entry in entries if entry["wire2"] is not None and not entry["wire2"][2]]
    if missed:
        lines += ["", "Missed at wire = 2: " + "; ".join(
            f"{entry['row']} at {entry['corner']}, {number(entry['wire2'][0])}{' ' + entry['unit'] if entry['unit'] else ''} "
            f"({entry['limit']})" for entry in missed) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("baseline", help="a signoff run's folder at wire = 1, such as build/signoff/gladyn")
    parser.add_argument("directory", help="make wire2's folder of runs")
    parser.add_argument("--write", help="markdown file for the table")
    args = parser.parse_args(argv)
    try:
        entries, failures, cpu = collect(load_config(), args.baseline, args.directory)
    except SummaryError as error:
        print(f"wire: {error}", file=sys.stderr)
        return 2
    text = table(entries) + f"\nThe wire = 2 runs took {cpu:,.0f} core-seconds ({cpu / 60:,.0f} core-minutes).\n"
    absent = [entry for entry in entries if entry["wire1"] is None or entry["wire2"] is None]
    if failures or absent:
        text += "\nNot measured: " + "; ".join(failures + [
            f"{entry['row']} at {entry['corner']} has no figure at wire = {1 if entry['wire1'] is None else 2}"
            for entry in absent]) + ".\n"
    if args.write:
        pathlib.Path(args.write).write_text(text)
    print(text, end="")
    return 1 if failures or absent else 0


if __name__ == "__main__":
    sys.exit(main())
