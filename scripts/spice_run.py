#!/usr/bin/env python3
"""Run one deck or one bench script outside signoff, at one corner."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit_cells  # noqa: E402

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

    # top levels with the kit cells of their logic pairs, for a deck that includes levels.spice
    levels = (ROOT / "circuits" / "synth.sp").read_text()
    kit = sorted(set(re.findall(r"\b\w+_ASAP7_\w+", levels)))
    blocks = kit_cells.read_subcircuits(pathlib.Path(pdk) / kit_cells.KIT_NETLIST)
    (run_dir / "levels.spice").write_text("\n".join([levels] + [kit_cells.cell_text(blocks, cell) for cell in kit])
                                          + "\n")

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


def parse_params(items):
    """Deck parameters from --param items, each NAME=VALUE; a value must be a number."""
    params = {}
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", key.strip()):
            raise ValueError(f"--param {item!r} is not NAME=VALUE")
        try:
            float(value)
        except ValueError:
            raise ValueError(f"--param {item!r} has no number") from None
        params[key.strip()] = value.strip()
    return params


def compose_deck(path, params=None):
    """The deck with the header and cells under its title, and the given parameters placed after its
    own, so they replace them."""
    lines = pathlib.Path(path).read_text().splitlines()
    body = lines[1:]
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    if extra:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        at = ends[-1] if ends else len(body)
        body[at:at] = extra
    return [lines[0], ".include header.spice", ".include cells.spice"] + body


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", help="a deck (.sp) or, with --command, a shell command")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/sim/NAME/CORNER)")
    parser.add_argument("--at", action="append", default=[],
                        help="temp, vdd or a parameter, as temp=-40 or wire=2,rscale=1.2; may be repeated")
    parser.add_argument("--param", action="append", default=[],
                        help="a deck parameter as NAME=VALUE, in place of the deck's own; may be repeated")
    parser.add_argument("--command", action="store_true")
    args = parser.parse_args()

    corner = corner_table()[args.corner]
    try:
        overrides = parse_overrides(args.at)
        apply_overrides(corner, overrides)
        params = parse_params(args.param)
        if params and args.command:
            raise ValueError("--param sets a deck's parameters, not a command's")
        deck = None if args.command else compose_deck(args.target, params)
    except ValueError as error:
        parser.error(str(error))

    name = "command" if args.command else pathlib.Path(args.target).stem
    run_dir = pathlib.Path(args.dir or ROOT / "build" / "sim" / name / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    env = write_environment(run_dir, corner, overrides)

    if args.command:
        sys.exit(subprocess.call(args.target, shell=True, cwd=ROOT, env=env))

    (run_dir / "deck.sp").write_text("\n".join(deck) + "\n")
    with open(run_dir / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                               stdout=log, stderr=subprocess.STDOUT)
    print((run_dir / "run.log").read_text())
    print(f"run folder: {run_dir}")
    sys.exit(code)


if __name__ == "__main__":
    main()
