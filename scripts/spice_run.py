#!/usr/bin/env python3
"""Run one deck or one bench script outside signoff, at one corner."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAF_BLOCKS = ["bias", "dtc", "pfd", "dapd", "cp", "loop_filter", "vco",
               "cml2cmos", "mmd", "bbpd", "prescaler"]


def spiceinit(pdk, extra=()):
    """The start-up file of every ngspice run: one thread, and the kit's compiled BSIM-CMG."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *extra,
             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    return "\n".join(lines) + "\n"


def corner_table():
    with open(ROOT / "signoff" / "gladyn.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def parse_overrides(items):
    """Overrides from --at items, each one or more KEY=VALUE joined by commas."""
    overrides = {}
    for item in items:
        for part in filter(None, (text.strip() for text in item.split(","))):
            key, equals, value = part.partition("=")
            if not equals or not key.strip():
                raise ValueError(f"--at {part!r} is not KEY=VALUE")
            try:
                overrides[key.strip()] = float(value)
            except ValueError:
                raise ValueError(f"--at {part!r} has no number") from None
    return overrides


def apply_overrides(corner, overrides):
    """The corner with temp, vdd and its parameters replaced; an unknown key fails."""
    corner = dict(corner, params=dict(corner["params"]))
    for key, value in overrides.items():
        if key in ("temp", "vdd"):
            corner[key] = value
        elif key in corner["params"]:
            corner["params"][key] = value
        else:
            raise ValueError(f"--at {key}: the corner has no temp, vdd or parameter of that name")
    return corner


def write_environment(run_dir, corner, overrides=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner = apply_overrides(corner, overrides or {})
    params = corner["params"]

    # header as signoff writes it
    lines = [f"* {corner['name']}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    (run_dir / "header.spice").write_text("\n".join(lines) + "\n")

    # leaf blocks that exist so far
    cells = ["* leaf blocks"]
    for block in LEAF_BLOCKS:
        path = ROOT / "circuits" / f"{block}.sp"
        if path.exists():
            cells.append(path.read_text())
    (run_dir / "cells.spice").write_text("\n".join(cells) + "\n")

    (run_dir / ".spiceinit").write_text(spiceinit(pdk))

    env = dict(os.environ)
    env.update({"SIGNOFF_CORNER": corner["name"],
                "SIGNOFF_PROCESS": corner["process"],
                "SIGNOFF_VDD": str(corner["vdd"]),
                "SIGNOFF_TEMP": str(corner["temp"]),
                "SIGNOFF_SEED": "",
                "SIGNOFF_DIR": str(run_dir),
                "SIGNOFF_HEADER": str(run_dir / "header.spice"),
                "SIGNOFF_NETLIST": str(run_dir / "cells.spice")})
    for key, value in params.items():
        env[f"SIGNOFF_{key.upper()}"] = str(value)
    return env


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", help="a deck (.sp) or, with --command, a shell command")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/sim/NAME/CORNER)")
    parser.add_argument("--at", action="append", default=[],
                        help="temp, vdd or a parameter, as temp=-40 or wire=2,rscale=1.2; may be repeated")
    parser.add_argument("--command", action="store_true")
    args = parser.parse_args()

    corner = corner_table()[args.corner]
    try:
        overrides = parse_overrides(args.at)
        apply_overrides(corner, overrides)
    except ValueError as error:
        parser.error(str(error))

    name = "command" if args.command else pathlib.Path(args.target).stem
    run_dir = pathlib.Path(args.dir or ROOT / "build" / "sim" / name / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    env = write_environment(run_dir, corner, overrides)

    if args.command:
        sys.exit(subprocess.call(args.target, shell=True, cwd=ROOT, env=env))

    # deck with header and cells placed under its title line
    text = pathlib.Path(args.target).read_text().splitlines()
    deck = [text[0], ".include header.spice", ".include cells.spice"] + text[1:]
    (run_dir / "deck.sp").write_text("\n".join(deck) + "\n")
    with open(run_dir / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    print((run_dir / "run.log").read_text())
    print(f"run folder: {run_dir}")
    sys.exit(code)


if __name__ == "__main__":
    main()
