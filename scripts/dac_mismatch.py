#!/usr/bin/env python3
"""Band overlap of the ring under band DAC mismatch."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "vco_dac_mismatch.sp"
SIGMA = 0.010
BANDS = 32
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)
POINT = re.compile(r"^point band (\d+) vctrl ([0-9.eE+-]+) f_GHz ([0-9.eE+-]+)\s*$", re.MULTILINE)
DONE = "vco dac mismatch done"


class MismatchError(Exception):
    pass


def subcircuits(text):
    """Map each subcircuit's name to its whole text."""
    return {match[1].lower(): match[0] for match in SUBCKT.finditer(text)}


def joined(text):
    """Lines of a subcircuit with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def replace_subcircuits(netlist, replacement):
    """The netlist with every subcircuit defined in the replacement text swapped in."""
    for name, text in subcircuits(replacement).items():
        old = subcircuits(netlist).get(name)
        if old is None:
            raise MismatchError(f"subcircuit {name} is not in the netlist")
        netlist = netlist.replace(old, text)
    return netlist


def dac_instances(vco_text, prefix="vco_dac"):
    """(instance, subcircuit) pairs of the ring's DACs, in the order written."""
    found = []
    for line in joined(vco_text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model.startswith(prefix):
            found.append((words[0].lower(), model))
    return found


def shifted_copy(dac_text, name, shifts):
    """A DAC subcircuit renamed, with one threshold shift on each FinFET line."""
    lines = []
    count = 0
    for line in joined(dac_text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = name
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0].lower().startswith("x"):
            raise MismatchError(f"{name}: nested subcircuit {words[0]} is not shifted")
        elif words and words[0][0] in "nN" and not words[0].startswith("*"):
            body = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
            if "delvtrand" in body.lower():
                raise MismatchError(f"{name}: {words[0]} already has a threshold shift")
            if count >= len(shifts):
                raise MismatchError(f"{name}: more FinFETs than shifts")
            line = f"{body} delvtrand={shifts[count]:.6g}"
            count += 1
        lines.append(line)
    if count != len(shifts):
        raise MismatchError(f"{name}: {count} FinFETs against {len(shifts)} shifts")
    return "\n".join(lines) + "\n"


def finfet_count(dac_text):
    return sum(1 for line in joined(dac_text) if line.split() and line.split()[0][0] in "nN")


def mismatch_ring(netlist, seed, sigma=SIGMA):
    """Subcircuits of a ring whose DACs each carry their own seeded threshold shifts.

    Shifts are drawn in the order of the DAC instances in the ring and of the FinFETs in each DAC,
    from a Gaussian of the given sigma.
    """
    circuits = subcircuits(netlist)
    if "vco" not in circuits:
        raise MismatchError("the netlist has no vco subcircuit")
    vco_text = circuits["vco"]
    instances = dac_instances(vco_text)
    if not instances:
        raise MismatchError("the vco subcircuit has no DAC instance")
    rng = np.random.default_rng(seed)
    copies = []
    ring = vco_text
    total = 0
    for instance, model in instances:
        if model not in circuits:
            raise MismatchError(f"DAC subcircuit {model} is not in the netlist")
        count = finfet_count(circuits[model])
        shifts = rng.normal(0.0, sigma, size=count) if sigma > 0 else np.zeros(count)
        name = f"{model}_{instance}"
        copies.append(shifted_copy(circuits[model], name, list(shifts)))
        pattern = re.compile(rf"^({re.escape(instance)}\b.*?)\b{re.escape(model)}\b", re.IGNORECASE | re.MULTILINE)
        ring, replaced = pattern.subn(rf"\g<1>{name}", ring, count=1)
        if replaced != 1:
            raise MismatchError(f"instance {instance} not found in the vco subcircuit")
        total += count
    ring = re.sub(r"^\.subckt\s+vco\b", ".subckt vco_mm", ring, count=1, flags=re.IGNORECASE | re.MULTILINE)
    ring = re.sub(r"^\.ends\b.*$", ".ends vco_mm", ring, flags=re.IGNORECASE | re.MULTILINE)
    return "".join(copies) + ring, total


def control(bands):
    """Control section measuring each band at both ends of the window."""
    lines = [".control", "let fails = 0"]
    for band in bands:
        for volts in (0.2, 0.45):
            estimate = 1.0 + 0.16 * band
            stop = 0.3 + 19.0 / estimate
            lines.append(f"* band {band} at {volts} V")
            for bit in range(5):
                lines.append(f"alter vb{bit} dc = {0.7 * ((band >> bit) & 1):g}")
            lines.append(f"alter vctrl dc = {volts:g}")
            # Count cycles 10 to 18, because the kicked ring runs about 2 % fast over its first cycles.
            lines += [f"tran 2p {stop:.2f}n 0 2p",
                      "let ta = -1", "let tb = -1",
                      "meas tran ta when v(outp)=v(outn) rise=10",
                      "meas tran tb when v(outp)=v(outn) rise=18",
                      "let f = 0",
                      "if ta > 0", "if tb > ta", "let f = 8/(tb - ta)/1e9", "end", "end",
                      "if f = 0", "let fails = fails + 1", "end",
                      f"echo point band {band} vctrl {volts:g} f_GHz $&f",
                      "destroy"]
    lines += ["print fails", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(bench, header, netlist, seed, bands, sigma=SIGMA):
    """A whole seeded deck: the bench's circuit, the shifted ring and the measurement."""
    title, *rest = bench.splitlines()
    body = "\n".join(line for line in rest if line.strip().lower() != ".end")
    ring, total = mismatch_ring(netlist, seed, sigma)
    text = "\n".join([title, header.rstrip(), netlist.rstrip(), f"* shifted ring, {total} DAC FinFETs, seed {seed}",
                      ring.rstrip(), body.rstrip()]) + "\n" + control(bands)
    return text, total


def parse(log):
    """Frequencies by (band, side) from a run's log, with side 0 at 0.20 V and 1 at 0.45 V."""
    if DONE not in log:
        raise MismatchError("the run did not complete")
    points = {}
    for band, volts, frequency in POINT.findall(log):
        value = float(frequency)
        if not value > 0:
            raise MismatchError(f"band {band} at {volts} V: no frequency")
        points[(int(band), 0 if float(volts) < 0.3 else 1)] = value
    return points


def overlaps(points):
    """Overlap of each adjacent pair of bands measured at both ends, keyed by the lower band."""
    result = {}
    for band in range(BANDS - 1):
        keys = [(band, 0), (band, 1), (band + 1, 0), (band + 1, 1)]
        if not all(key in points for key in keys):
            continue
        low_lo, low_hi, high_lo, high_hi = (points[key] for key in keys)
        span = min(low_hi - low_lo, high_hi - high_lo)
        if not span > 0:
            raise MismatchError(f"bands {band} and {band + 1}: a band with no span")
        result[band] = (low_hi - high_lo) / span
    if not result:
        raise MismatchError("no adjacent pair of bands was measured")
    return result


def least(per_seed):
    """(overlap, seed, band) of the least overlap over seeds and pairs."""
    if not per_seed:
        raise MismatchError("no seed was run")
    return min((value, seed, band) for seed, pairs in per_seed.items() for band, value in pairs.items())


def bands_of(pairs):
    return sorted({band for pair in pairs for band in (pair, pair + 1)})


def seed_list(text):
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        seeds += list(range(int(first), int(last or first) + 1))
    return seeds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", default="1-20", help="as 1-20 or 5,7")
    parser.add_argument("--pairs", default="15", help="lower band of each pair, as 7,15,23 or all")
    parser.add_argument("--circuit", help="a file of subcircuits that replace those of the netlist")
    parser.add_argument("--sigma", type=float, default=SIGMA)
    args = parser.parse_args()

    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            sys.exit(f"dac_mismatch: {key} is not set; run through scripts/spice_run.py --command")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if args.circuit:
        netlist = replace_subcircuits(netlist, pathlib.Path(args.circuit).read_text())
    pairs = list(range(BANDS - 1)) if args.pairs == "all" else [int(word) for word in args.pairs.split(",")]
    bands = bands_of(pairs)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    per_seed = {}
    for seed in seed_list(args.seeds):
        text, total = deck(BENCH.read_text(), header, netlist, seed, bands, args.sigma)
        path = folder / f"seed{seed}.sp"
        path.write_text(text)
        log_path = folder / f"seed{seed}.log"
        with open(log_path, "w") as log:
            subprocess.call(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            found = overlaps(parse(log_path.read_text()))
        except MismatchError as error:
            sys.exit(f"dac_mismatch: seed {seed}: {error} ({log_path})")
        per_seed[seed] = found
        worst = min(found, key=found.get)
        print(f"seed {seed} ({total} FinFETs shifted, corner {corner}): "
              + " ".join(f"{band}/{band + 1} {value:.3f}" for band, value in sorted(found.items()))
              + f"; least {found[worst]:.3f} at {worst}/{worst + 1}", flush=True)

    value, seed, band = least(per_seed)
    print(f"least_overlap {value:.3f} seed {seed} bands {band}/{band + 1} over {len(per_seed)} seeds at {corner}")


if __name__ == "__main__":
    main()
