#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gladyn.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# A deck run by spice_run.py fails on any of these; ngspice can stop with exit 0.
DECK_FAULT = re.compile(r"^\s*(Error|ERROR)\b|timestep too small|simulation\(s\) aborted|trouble with node"
                        r"|meas\s.*\bfailed!|no such vector|Unable to open|cannot open|Segmentation|^\s*FAILED\b",
                        re.IGNORECASE)

# A bench of the configuration is judged by signoff sim's exit; these lines only point at the cause.
BENCH_FAULT = re.compile(r"timestep too small|simulation\(s\) aborted|trouble with node|\bfailed:|Traceback"
                         r"|timed out|time-out", re.IGNORECASE)


# signoff sim refuses an --at parameter that a deck bench's own deck never names
REFUSED = re.compile(r"SIGNOFF ERROR: the deck of bench \S+ never uses \{(\w+)\}")


class SummaryError(Exception):
    """A run folder or configuration that cannot be summarised."""


# Configuration

def load_config(path=CONFIG):
    """The configuration with its included files merged, lists added up."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SummaryError(f"{path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, load_config(ROOT / include))
    merge(merged, config)
    return merged


def merge(target, source):
    for key, value in source.items():
        if isinstance(value, list) and isinstance(target.get(key), list):
            target[key] = target[key] + value
        elif key in target and not isinstance(value, list):
            raise SummaryError(f"key {key} is set twice in the configuration")
        else:
            target[key] = value


def bench_rows(config, bench):
    """Rows whose figure is one of the bench's, in the configuration's order."""
    return [row for row in config.get("spec", []) if row.get("figure", "").split(".", 1)[0] == bench]


def bench_entry(config, bench):
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return entry
    return None


def crossing_point(config, arguments):
    """Corner name, process, temp, vdd and parameters that a crossing's signoff arguments set."""
    words = arguments.split()
    corner_name, overrides = None, {}
    for index, word in enumerate(words):
        if word == "--corner" and index + 1 < len(words):
            corner_name = words[index + 1]
        elif word == "--at" and index + 1 < len(words):
            for part in words[index + 1].split(","):
                key, equals, value = part.partition("=")
                if not equals or not NUMBER.match(value):
                    raise SummaryError(f"crossing argument --at {part!r} is not KEY=NUMBER")
                overrides[key] = float(value)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if corner_name not in corners:
        raise SummaryError(f"crossing arguments {arguments!r} name no corner of the configuration")
    corner = corners[corner_name]
    point = {"corner": corner_name, "process": corner["process"], "temp": corner["temp"],
             "vdd": corner["vdd"], **corner.get("params", {})}
    for key, value in overrides.items():
        if key not in point or key in ("corner", "process"):
            raise SummaryError(f"crossing argument --at {key} names no temp, vdd or parameter")
        point[key] = value
    return point


# Figures

def read_figures(text):
    """Every NAME = NUMBER line, values in printed order, and the lines whose value is no number."""
    figures, garbled = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        token = match[2]
        if NUMBER.match(token):
            figures.setdefault(match[1], []).append(float(token))
        elif token.lower().lstrip("+-") in ("nan", "inf", "infinity") or "$" in token:
            garbled.append(line.strip())
    return figures, garbled


def expected_figures(deck_text):
    """Names that a deck prints with print or echo, each with a pattern in which a $variable matches any word."""
    names = []
    for line in deck_text.splitlines():
        stripped = line.strip()
        printed = re.match(r"^print\s+([A-Za-z_]\w*)\s*$", stripped, re.IGNORECASE)
        echoed = re.match(r'^echo\s+"?\s*([A-Za-z_][\w${}&]*)\s*=', stripped, re.IGNORECASE)
        name = (printed or echoed)[1] if (printed or echoed) else None
        if name and name not in names:
            names.append(name)
    patterns = []
    for name in names:
        parts = re.split(r"\{?\$&?\w+\}?", name)
        patterns.append((name, re.compile("^" + r"\w+".join(re.escape(part) for part in parts) + "$")))
    return patterns


def judge(row, values, as_printed=()):
    """Verdict of one row on every value printed under its figure: (met, worst value, limit text)."""
    low, high = row.get("min"), row.get("max")
    limit = " and ".join(text for text in (f"at least {low:g}" if low is not None else "",
                                           f"at most {high:g}" if high is not None else "") if text)
    if not values:
        return None, None, limit

    # worst value: the farthest outside, or else the nearest to a limit
    def slack(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins) if margins else math.inf

    # signoff fails a value that meets a lone max only by being negative
    figure = row["figure"].split(".", 1)[1]
    if high is not None and low is None and high >= 0 and figure not in as_printed:
        negative = [value for value in values if value < 0 and -value > high]
        if negative:
            return False, min(negative), limit + ", met only by being negative"

    worst = min(values, key=slack)
    return slack(worst) >= 0, worst, limit


# One run

def run_files(bench, out, through_deck=False):
    """The bench's own output: command.log of a command bench, run.log and post.log of a deck, under signoff's folder."""
    if bench.endswith(".sp") or through_deck:
        return sorted(out.glob("run.log"))
    found = []
    for folder in sorted((out / "spec" / bench).glob("*")):
        for name in ("command.log", "run.log"):
            if (folder / name).exists():
                found.append(folder / name)
                break
        # a deck bench's post script prints its figures apart
        if (folder / "post.log").exists():
            found.append(folder / "post.log")
    return found


def summarise(bench, crossing, arguments, folder, config):
    """Summary of one run folder: figures, rows, exit, CPU and verdict."""
    folder = pathlib.Path(folder)
    out = folder / "out"
    reasons = []
    summary = {"bench": bench, "crossing": crossing, "arguments": arguments, "figures": {}, "rows": [],
               "faults": [], "garbled": []}

    # exit, time and commit
    exit_text = (folder / "exit").read_text().strip() if (folder / "exit").exists() else ""
    summary["exit"] = int(exit_text) if exit_text.lstrip("-").isdigit() else None
    if summary["exit"] is None:
        reasons.append("no exit code")
    elif summary["exit"] != 0:
        reasons.append(f"exit {summary['exit']}")
    summary["commit"] = (folder / "commit").read_text().strip() if (folder / "commit").exists() else "unknown"
    summary["cpu"] = read_time(folder / "time")
    if summary["cpu"] is None:
        reasons.append("no CPU time")
    runner = json.loads((folder / "runner.json").read_text()) if (folder / "runner.json").exists() else {}
    summary["runner"] = runner
    deck_name = bench if bench.endswith(".sp") else runner.get("deck")

    # figures from the bench's own output
    files = run_files(bench, out, through_deck=bool(deck_name))
    text = "\n".join(path.read_text(errors="replace") for path in files)
    if not files:
        reasons.append("no output of the bench")
    figures, garbled = read_figures(text)
    summary["figures"], summary["garbled"] = figures, garbled
    if garbled:
        reasons.append(f"{len(garbled)} garbled figure lines")
    if not figures:
        reasons.append("no figure printed")

    # faults and missing figures
    if deck_name:
        summary["faults"] = sorted({line.strip() for line in text.splitlines() if DECK_FAULT.search(line)})
        if summary["faults"]:
            reasons.append(f"{len(summary['faults'])} fault lines in the ngspice log")
        deck = ROOT / deck_name
        if deck.exists():
            missing = [name for name, pattern in expected_figures(deck.read_text())
                       if not any(pattern.match(figure) for figure in figures)]
            if missing:
                reasons.append("missing " + ", ".join(missing))
        else:
            reasons.append(f"{deck_name} is missing")
    if not bench.endswith(".sp"):
        logs = [folder / "log"] + sorted(out.glob(f"spec/{bench}/**/*.log"))
        lines = set()
        for path in logs:
            if path.exists():
                lines.update(line.strip() for line in path.read_text(errors="replace").splitlines()
                             if BENCH_FAULT.search(line))
        summary["faults"] = sorted(set(summary["faults"]) | lines)
        if bench_entry(config, bench) is None:
            reasons.append(f"no bench {bench} in the configuration")

    # rows of the configuration on this bench
    point = crossing_point(config, arguments)
    entry = bench_entry(config, bench) or {}
    missed = []
    for row in bench_rows(config, bench):
        name = row["name"]
        corners = row.get("corners")
        if corners is not None and point["corner"] not in corners:
            summary["rows"].append({"name": name, "verdict": "not judged",
                                    "note": f"the row names {', '.join(corners)} only"})
            continue
        values = figures.get(row["figure"].split(".", 1)[1], [])
        met, worst, limit = judge(row, values, entry.get("as_printed", ()))
        stretch = bool(row.get("stretch"))
        if met is None:
            verdict = "no figure"
            reasons.append(f"row {name} has no figure")
        else:
            verdict = "met" if met else "missed"
            if not met and not stretch:
                missed.append(name)
        summary["rows"].append({"name": name, "verdict": verdict, "value": worst, "limit": limit,
                                "unit": row.get("unit", ""), "stretch": stretch, "count": len(values)})

    # signoff sim exits 1 when a row is missed: that exit is the miss, not a failed run
    signoff_log = (folder / "log").read_text(errors="replace") if (folder / "log").exists() else ""
    if (summary["exit"] == 1 and missed and not runner and not bench.endswith(".sp")
            and all(re.search(rf"^row {re.escape(name)}, missed\b", signoff_log, re.MULTILINE) for name in missed)):
        reasons.remove("exit 1")
    if reasons:
        summary["verdict"] = "failed"
    elif missed:
        summary["verdict"] = "missed"
    else:
        summary["verdict"] = "ok"
    summary["reasons"] = reasons + [f"row {name} missed" for name in missed]
    return summary


def read_time(path):
    """User, system and wall seconds from /usr/bin/time -f '%U %S %e', or None."""
    if not path.exists():
        return None
    for line in reversed(path.read_text().splitlines()):
        fields = line.split()
        if len(fields) == 3 and all(NUMBER.match(field) for field in fields):
            user, system, wall = (float(field) for field in fields)
            return {"user": user, "system": system, "wall": wall, "core_seconds": user + system}
    return None


def bench_command(bench, arguments, out, python=sys.executable):
    """The command that runs a bench at a crossing: signoff sim, or spice_run.py for a deck."""
    if bench.endswith(".sp"):
        return [python, "scripts/spice_run.py", bench, *shlex.split(arguments), "--dir", str(out)]
    return ["signoff", "sim", "signoff/gladyn.toml", bench, *shlex.split(arguments), "-j", "1", "--out", str(out)]


def commit_text():
    """Short commit of the worktree, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def run_post(post, arguments, out, config):
    """Run a deck bench's post script on a spice_run.py run, as signoff sim would, and add its figures to run.log."""
    point = crossing_point(config, arguments)
    environment = dict(os.environ, SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=str(point["vdd"]),
                       SIGNOFF_TEMP=str(point["temp"]), SIGNOFF_CORNER=point["corner"])
    result = subprocess.run(shlex.split(post), cwd=ROOT, env=environment, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "run.log", "a") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    return result.returncode


def run_bench(bench, arguments, folder, config, python=sys.executable, command=None):
    """Run one bench at one crossing into folder; returns the exit code, also written to folder/exit.

    signoff sim refuses an --at parameter that a deck bench's deck does not name itself, even where its
    cells use it (cscale on the dtc and cp decks). Such a run is repeated through spice_run.py with the
    bench's deck and the whole crossing, and runner.json says so."""
    folder = pathlib.Path(folder)
    out = folder / "out"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text(commit_text() + "\n")
    command = command or bench_command(bench, arguments, out, python)
    with open(folder / "log", "w") as log:
        code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "log").read_text(errors="replace")
    refused = REFUSED.search(text)
    entry = bench_entry(config, bench) if not bench.endswith(".sp") else None
    if code != 0 and refused and entry and entry.get("deck"):
        shutil.rmtree(out, ignore_errors=True)
        command = bench_command(entry["deck"], arguments, out, python)
        (folder / "runner.json").write_text(json.dumps({
            "command": " ".join(["scripts/spice_run.py", *command[2:]]), "deck": entry["deck"],
            "reason": f"signoff sim refuses {{{refused[1]}}}, which the deck does not name"}) + "\n")
        with open(folder / "log", "a") as log:
            log.write(f"crossings: signoff sim refused {{{refused[1]}}}; running {entry['deck']} "
                      f"through scripts/spice_run.py\n")
            log.flush()
            code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if code == 0 and entry.get("post"):
            code = run_post(entry["post"], arguments, out, config)
    (folder / "exit").write_text(f"{code}\n")
    return code


def format_value(value):
    return f"{value:.6g}"


def render(summary):
    """The run's summary as text."""
    lines = [f"{summary['bench']} at {summary['crossing']} ({summary['arguments']}), schematic, "
             f"commit {summary['commit']}"]
    cpu = summary["cpu"]
    cpu_text = (f"CPU {cpu['core_seconds']:.1f} core-seconds (user {cpu['user']:.1f}, system {cpu['system']:.1f}), "
                f"wall {cpu['wall']:.0f} s" if cpu else "CPU unknown")
    lines.append(f"  exit {summary['exit']}, {cpu_text}")
    if summary.get("runner"):
        lines.append(f"  run as {summary['runner']['command']}, because {summary['runner']['reason']}")
    for name, values in summary["figures"].items():
        lines.append(f"  {name} = {', '.join(format_value(value) for value in values)}")
    for line in summary["garbled"]:
        lines.append(f"  garbled: {line}")
    for row in summary["rows"]:
        if row["verdict"] == "not judged":
            lines.append(f"  row {row['name']}: not judged, {row['note']}")
        elif row["verdict"] == "no figure":
            lines.append(f"  row {row['name']}: no figure ({row['limit']})")
        else:
            unit = f" {row['unit']}" if row["unit"] else ""
            stretch = ", stretch" if row["stretch"] else ""
            lines.append(f"  row {row['name']}: {row['verdict']}, {format_value(row['value'])}{unit} "
                         f"({row['limit']}{stretch})")
    if not summary["rows"]:
        lines.append("  rows: none on this bench in signoff/gladyn.toml")
    for fault in summary["faults"][:8]:
        lines.append(f"  fault: {fault}")
    if len(summary["faults"]) > 8:
        lines.append(f"  fault: {len(summary['faults']) - 8} more lines")
    lines.append(f"  verdict: {summary['verdict']}" + (f" ({'; '.join(summary['reasons'])})"
                                                        if summary["reasons"] else ""))
    return "\n".join(lines) + "\n"


# All runs

def table(summaries):
    """Markdown tables: one line a run, then each bench's figures by crossing."""
    lines = ["| Bench | Crossing | Exit | CPU (core-s) | Rows | Verdict | Commit |", "|---|---|---|---|---|---|---|"]
    for summary in summaries:
        rows = "; ".join(f"{row['name']} {row['verdict']}" + (f" {format_value(row['value'])}"
                                                               if row.get("value") is not None else "")
                         for row in summary["rows"]) or "none"
        cpu = f"{summary['cpu']['core_seconds']:.0f}" if summary["cpu"] else "unknown"
        lines.append(f"| {summary['bench']} | {summary['crossing']} | {summary['exit']} | {cpu} | {rows} | "
                     f"{summary['verdict']} | {summary['commit']} |")
    benches = list(dict.fromkeys(summary["bench"] for summary in summaries))
    for bench in benches:
        runs = [summary for summary in summaries if summary["bench"] == bench]
        names = list(dict.fromkeys(name for run in runs for name in run["figures"]))
        lines += ["", f"{bench}:", "", "| Figure | " + " | ".join(run["crossing"] for run in runs) + " |",
                  "|---|" + "---|" * len(runs)]
        for name in names:
            cells = [", ".join(format_value(value) for value in run["figures"].get(name, [])) or "missing"
                     for run in runs]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("run", help="run one bench at one crossing into a folder")
    start.add_argument("folder")
    start.add_argument("--bench", required=True)
    start.add_argument("--arguments", required=True, help="the crossing's signoff arguments")
    one = commands.add_parser("summary", help="summarise one run folder")
    one.add_argument("folder")
    one.add_argument("--bench", required=True)
    one.add_argument("--crossing", required=True)
    one.add_argument("--arguments", required=True, help="the crossing's signoff arguments")
    every = commands.add_parser("table", help="collect the summaries of every bench and crossing")
    every.add_argument("directory")
    every.add_argument("--benches", required=True)
    every.add_argument("--crossings", required=True)
    every.add_argument("--write", help="markdown file for the tables")
    args = parser.parse_args()

    try:
        if args.command == "run":
            crossing_point(load_config(), args.arguments)
            return run_bench(args.bench, args.arguments, args.folder, load_config())

        if args.command == "summary":
            summary = summarise(args.bench, args.crossing, args.arguments, args.folder, load_config())
            if not pathlib.Path(args.folder).is_dir():
                summary["reasons"].insert(0, "no run folder")
                pathlib.Path(args.folder).mkdir(parents=True)
            (pathlib.Path(args.folder) / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
            text = render(summary)
            (pathlib.Path(args.folder) / "summary").write_text(text)
            print(text, end="")
            return 0

        summaries, absent = [], []
        for bench in args.benches.split():
            for crossing in args.crossings.split():
                path = pathlib.Path(args.directory) / bench_id(bench) / crossing / "summary.json"
                if path.exists():
                    summaries.append(json.loads(path.read_text()))
                else:
                    absent.append(f"{bench} at {crossing}")
        text = table(summaries)
        if absent:
            text += "\nNo summary: " + ", ".join(absent) + "\n"
        if args.write:
            pathlib.Path(args.write).write_text(text)
        print(text, end="")
        bad = [f"{summary['bench']} at {summary['crossing']} ({summary['verdict']})"
               for summary in summaries if summary["verdict"] != "ok"] + absent
        if bad:
            print("crossings: failed or missed a row: " + ", ".join(bad))
            return 1
        print(f"crossings: every run of {len(summaries)} ran and met its rows")
        return 0
    except SummaryError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2


def bench_id(bench):
    """Folder name of a bench: the configuration's bench name, or the deck's file name."""
    return pathlib.PurePath(bench).name


if __name__ == "__main__":
    sys.exit(main())
