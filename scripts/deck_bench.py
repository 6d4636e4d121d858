#!/usr/bin/env python3
"""Run several block decks as one bench at the corner, side by side."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
from spice_run import spiceinit  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|Unable to open|mismatched")


def run(deck, base):
    """One deck in its own folder; returns its figure lines, or raises on a failed run."""
    folder = base / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(spiceinit(pdk))
    text = deck.read_text().splitlines()
    body = [text[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    (folder / "deck.sp").write_text("\n".join(body + text[1:]) + "\n")
    with cores.claim(deck.stem), open(folder / "run.log", "w") as stream:
        code = subprocess.call(cores.ngspice(), cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if code != 0 or bad or "bench done" not in log:
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {code}): {'; '.join(bad[:3]) or 'no completion line'}")
    printed = set(re.findall(r"(?m)^\s*print\s+(\w+)\s*$", deck.read_text()))
    return [line.strip() for line in log.splitlines()
            if (match := FIGURE.match(line)) and match[1] in printed]


def main():
    decks = [pathlib.Path(name) for name in sys.argv[1:]]
    if not decks or not all(deck.exists() for deck in decks):
        sys.exit("usage: deck_bench.py DECK [DECK ...], each an existing file")
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/decks"))
    print(f"decks: {', '.join(deck.name for deck in decks)} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        results = list(pool.map(lambda deck: run(deck, base), decks))
    for deck, lines in zip(decks, results):
        print(f"decks: {deck.name}", flush=True)
        for line in lines:
            print(line)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"decks: failed: {error}")
        sys.exit(1)
