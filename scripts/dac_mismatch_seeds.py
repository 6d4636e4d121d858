#!/usr/bin/env python3
"""Write seeded copies of the band DAC mismatch deck."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "vco_dac_mismatch.sp"
SIGMA = 0.010
PARAMETER = re.compile(r"\b(cell\d_\w+)=0\b")


def seeded(text, seed):
    """The deck with every unit's threshold shift drawn from a Gaussian of SIGMA, in the order written."""
    names = [match[1] for match in PARAMETER.finditer(text.split(".subckt")[0])]
    draws = np.random.default_rng(seed).normal(0.0, SIGMA, size=len(names))
    values = iter(draws)

    def replace(match):
        return f"{match[1]}={next(values):.6g}"

    head, rest = text.split(".subckt", 1)
    return PARAMETER.sub(replace, head) + ".subckt" + rest


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: dac_mismatch_seeds.py FOLDER SEED [SEED ...]")
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    text = BENCH.read_text()
    for seed in map(int, sys.argv[2:]):
        path = folder / f"seed{seed}.sp"
        path.write_text(seeded(text, seed))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
