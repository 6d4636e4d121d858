#!/usr/bin/env python3
"""Mismatch bench over fixed seeds."""

import concurrent.futures
import math
import os
import pathlib
import random
import re
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
from spice_run import spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.010
JOBS = int(os.environ.get("MISMATCH_JOBS", "2"))   # ngspice runs at once
BLOCKS = ("bias", "dtc", "pfd", "dapd", "cp", "vco", "bbpd")


class MismatchError(Exception):
    """A run or a figure of the mismatch bench that does not hold."""


def log(text):
    print(f"mismatch: {text}", flush=True)


# Netlist

def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"netlist: a continuation line opens the file: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """{name: (header tokens, body lines)} of every .subckt; a repeated name must repeat its body."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"netlist: .subckt {words[1]} opens inside {current[0]}")
            if len(words) < 2:
                raise MismatchError("netlist: a .subckt line has no name")
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError("netlist: .ends outside a subcircuit")
            name, header, body = current
            if name in cells and cells[name] != (header, body):
                raise MismatchError(f"netlist: subcircuit {name} is defined twice, differently")
            cells[name] = (header, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MismatchError(f"netlist: subcircuit {current[0]} has no .ends")
    return cells


def instance_cell(words, cells):
    """The subcircuit an X line places: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2 or names[-1].lower() not in cells:
        raise MismatchError(f"netlist: instance {words[0]} places no known subcircuit")
    return names[-1].lower()


def draw(seed, key, sigma=SIGMA_V):
    """Threshold shift of one device: a Gaussian seeded by the seed and the device's own name."""
    return random.Random(f"{seed}:{key}").gauss(0.0, sigma)


def seeded_cell(cells, cell, seed, sigma, definitions, path=""):
    """Write a copy of cell for one placement into definitions and return its name.

    Every placement gets its own copy, so no two devices share a draw. A device's draw is keyed by
    its block and its path of instance names inside the block (dtc/xtap3/np_1), whatever the bench.
    """
    header, body = cells[cell]
    name = cell if not path else f"{cell}__{path.replace('/', '__')}"
    lines = [f".subckt {name} {' '.join(header)}"]
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            if any(word.lower().startswith("delvtrand=") for word in words):
                raise MismatchError(f"netlist: {cell} {words[0]} already sets delvtrand")
            line = f"{line} delvtrand={draw(seed, f'{path or cell}/{words[0].lower()}', sigma):.6e}"
        elif kind == "x":
            inner = instance_cell(words, cells)
            inner_path = f"{path or cell}/{words[0].lower()}"
            copy = seeded_cell(cells, inner, seed, sigma, definitions, inner_path)
            index = max(i for i, word in enumerate(words) if word.lower() == inner)
            words[index] = copy
            line = " ".join(words)
        elif kind == "m":
            raise MismatchError(f"netlist: {cell} {words[0]} is an M device; the kit's FinFETs are N lines")
        lines.append(line)
    lines.append(f".ends {name}")
    definitions.append("\n".join(lines))
    return name


def seeded_netlist(text, seed, blocks=BLOCKS, sigma=SIGMA_V):
    """The blocks of a netlist with a threshold shift drawn on every FinFET of every placement.

    Returns the netlist text and the number of devices drawn.
    """
    cells = parse_subcircuits(text)
    definitions = []
    for block in blocks:
        if block not in cells:
            raise MismatchError(f"netlist: block {block} is missing")
        seeded_cell(cells, block, seed, sigma, definitions)
    netlist = "\n\n".join(definitions) + "\n"
    return netlist, netlist.count(" delvtrand=")


# Runs

class Bench:
    """The corner's header and netlist, a run folder, and the CPU of every ngspice run."""

    def __init__(self):
        self.dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "mismatch")).resolve()
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise MismatchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.lock = threading.Lock()

    def netlist_for(self, seed):
        """The seed's netlist file; seed 0 is the corner's own netlist."""
        if seed == 0:
            return self.netlist
        path = self.dir / f"seed{seed}.spice"
        if not path.exists():
            text, count = seeded_netlist(pathlib.Path(self.netlist).read_text(), seed)
            path.write_text(text)
            log(f"seed {seed}: {count} FinFETs drawn")
        return str(path)

    def run(self, name, text, complete, minutes=20, strict=False, init=()):
        """Run one deck in its own folder; the log must show the completion line and no error.

        strict also refuses a stopped transient, for decks that do not rerun one themselves.
        """
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / model_params.POINTS).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk, init))
        (folder / "deck.sp").write_text(text)
        with cores.claim(name), open(folder / "run.log", "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            timer = threading.Timer(minutes * 60, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        code = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text(errors="replace")
        if code != 0 or complete not in text:
            tail = "\n".join(text.splitlines()[-12:])
            raise MismatchError(f"{name}: ngspice did not complete (exit {code}):\n{tail}")
        for line in text.splitlines():
            if (line.startswith("Error") or "Unable to open" in line or "mismatched" in line
                    or strict and ("Timestep too small" in line or "simulation(s) aborted" in line)):
                raise MismatchError(f"{name}: {line.strip()}")
        return folder


# DAPD window: a priming edge, then one edge on the early side and one on the late side a run

DAPD_EDGES = (0.8e-9, 2.8e-9, 4.8e-9)
DAPD_HIGH = 1e-9
DAPD_SAMPLE = 1.5e-9               # fld read this long after each tested edge
DAPD_STOP = 6.4e-9
DAPD_NOMINAL = (10e-12, 100e-12, 8)   # inner and outer bracket of each side, and steps, for the nominal run
DAPD_SEED_REACH = 6e-12            # a seed's bracket about the nominal threshold
DAPD_SEED_STEPS = 4
DAPD_WIDE_REACH = 24e-12           # and the bracket of a seed whose edge lies outside that one
DAPD_WIDE_STEPS = 6
# 4 ps moves the window's edges by 0.3 to 0.6 ps against 1 ps at tt, at a quarter of the cost.
DAPD_TMAX = "4p"


def falling_pwl(edges, offsets, high, vdd_expr="{vdd}", edge="{edge}"):
    """A source that falls at each edge plus its offset and rises high later, so its driver gives rising edges."""
    points = ["0 " + vdd_expr]
    for moment, offset in zip(edges, offsets):
        start = f"{moment:.4e}" if offset is None else f"{{{moment:.4e}+{offset}}}"
        fall = f"{{{moment:.4e}+{offset or 0}+{edge.strip('{}')}}}"
        back = f"{{{moment + high:.4e}+{offset or 0}}}"
        rise = f"{{{moment + high:.4e}+{offset or 0}+{edge.strip('{}')}}}"
        points += [f"{start} {vdd_expr}", f"{fall} 0", f"{back} 0", f"{rise} {vdd_expr}"]
    return "pwl(" + " ".join(points) + ")"


def dapd_text(header, netlist, brackets, steps):
    """benches/dapd.sp's DAPD, drivers and load, bisecting both window edges at once.

    brackets is ((inner, outer) early, (inner, outer) late), each flag high toward outer.
    """
    lines = (ROOT / "benches" / "dapd.sp").read_text().splitlines()
    body = []
    for line in lines[1:lines.index(".control")]:
        if line.startswith("Vref_src "):
            line = "Vref_src ref_src 0 " + falling_pwl(DAPD_EDGES, (None, None, None), DAPD_HIGH)
        elif line.startswith("Vdiv_src "):
            line = "Vdiv_src div_src 0 " + falling_pwl(DAPD_EDGES, (None, "oe", "ol"), DAPD_HIGH)
        elif line.startswith(".param offset"):
            line = ".param oe=0 ol=0 edge=18p"
        body.append(line)
    (early_inner, early_outer), (late_inner, late_outer) = brackets
    first, second = DAPD_EDGES[1], DAPD_EDGES[2]
    control = f"""
.control
set noaskquit
let e_in = {early_inner:.4e}
let e_out = {early_outer:.4e}
let l_in = {late_inner:.4e}
let l_out = {late_outer:.4e}
let k = 0
while k < {steps}
  let xe = (e_in + e_out)/2
  let xl = (l_in + l_out)/2
  alterparam oe = $&xe
  alterparam ol = $&xl
  reset
  tran 1p {DAPD_STOP:.4e} 0 {DAPD_TMAX}
  let t_end = time[length(time)-1]
  if t_end < {DAPD_STOP * 0.995:.4e}
    let xe = xe + 0.013p
    let xl = xl + 0.013p
    alterparam oe = $&xe
    alterparam ol = $&xl
    reset
    tran 1p {DAPD_STOP:.4e} 0 1p
    let t_end = time[length(time)-1]
  end
  let half = v(vdd)[length(time)-1]/2
  let re = 0
  let de = 0
  let rl = 0
  let dl = 0
  let fe = -1
  let fl = -1
  meas tran re when v(ref)=$&half rise=1 td={first - 0.5e-9:.4e} > meas.txt
  meas tran de when v(div)=$&half rise=1 td={first - 0.5e-9:.4e} > meas.txt
  meas tran rl when v(ref)=$&half rise=1 td={second - 0.5e-9:.4e} > meas.txt
  meas tran dl when v(div)=$&half rise=1 td={second - 0.5e-9:.4e} > meas.txt
  meas tran fe find v(fld) at={first + DAPD_SAMPLE:.4e} > meas.txt
  meas tran fl find v(fld) at={second + DAPD_SAMPLE:.4e} > meas.txt
  let he = 0
  let hl = 0
  if fe > half
    let he = 1
    let e_out = xe
  else
    let e_in = xe
  end
  if fl > half
    let hl = 1
    let l_out = xl
  else
    let l_in = xl
  end
  let se = (de - re) - xe
  let sl = (dl - rl) - xl
  echo dapd_step early $&xe $&he $&re $&de $&t_end $&se $&fe >> {model_params.POINTS}
  echo dapd_step late $&xl $&hl $&rl $&dl $&t_end $&sl $&fl >> {model_params.POINTS}
  let k = k + 1
end
echo dapd window complete
.endc
.end
"""
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + control


# Bang-bang flop: threshold after an early and after a late decision, at the trim's reset code

# A step that lands within about 0.05 ps of the threshold leaves the flop unsettled in the deck's
# window, and a stopped step can fail its measures, which the deck counts as failures, so such a run
# is repeated on the next bracket, whose steps fall elsewhere.
BBPD_BRACKETS = ("10p", "10.7p", "11.3p")
BBPD_STEPS = 5
# 4 ps moves the threshold after a late decision by 0.5 ps against 2 ps at tt, and 2 ps by 0.02 ps against 1 ps.
BBPD_TMAX = "2p"


def bbpd_text(header, netlist, steps=BBPD_STEPS, bracket=BBPD_BRACKETS[0]):
    """benches/bbpd_threshold.sp with fewer bisection steps and the bench's step cap."""
    lines = (ROOT / "benches" / "bbpd_threshold.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    for old, new, count in (("let nstep = 8", f"let nstep = {steps}", 1),
                            ("let bracket = 16p", f"let bracket = {bracket}", 1),
                            ("tran 1p 4.2n 0 1p", f"tran 1p 4.2n 0 {BBPD_TMAX}", 2)):
        if text.count(old) != count:
            raise MismatchError(f"bbpd_threshold.sp: {old!r} found {text.count(old)} times, {count} expected")
        # The deck's rerun after a stopped run keeps its own 1 ps step.
        text = text.replace(old, new, 1)
    return text


# Pump: net charge of a locked cycle in narrow mode at the table's smallest code, with the real PFD

# 3 ps moves the charge by 0.006 fC against 1 ps at tt, 2 ps by 0.0006 fC.
PUMP_TMAX = "2p"
UNIT_CURRENT = 2e-6               # I_P = 2 uA (code + 1)


def smallest_table_code(text):
    """The smallest pump code of the register table's reset value in rtl/regs.sv."""
    match = re.search(r"IP_TABLE_RESET\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise MismatchError("regs.sv: no IP_TABLE_RESET")
    digits = "".join(re.findall(r"32'h([0-9a-fA-F_]+)", match[1])).replace("_", "")
    if len(digits) != 32:
        raise MismatchError(f"regs.sv: IP_TABLE_RESET holds {len(digits)} codes, 32 expected")
    return min(int(digit, 16) for digit in digits)


def pump_text(header, netlist, code):
    """benches/cp_charge.sp at one code, narrow mode and 0.325 V, with its cycles shortened to 2 ns."""
    lines = (ROOT / "benches" / "cp_charge.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    levels = {bit: "{vdd}" if (code >> bit) & 1 else "0" for bit in range(4)}
    replace = [("Vip0 ip0_src 0 {vdd}", f"Vip0 ip0_src 0 {levels[0]}"),
               ("Vip1 ip1_src 0 0", f"Vip1 ip1_src 0 {levels[1]}"),
               ("Vip2 ip2_src 0 0", f"Vip2 ip2_src 0 {levels[2]}"),
               ("Vip3 ip3_src 0 {vdd}", f"Vip3 ip3_src 0 {levels[3]}"),
               ("PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)", "PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)"),
               ("compose vset values 0.2 0.325 0.45 0.2 0.325 0.45", "compose vset values 0.325 0.325"),
               ("compose wmode values 0 0 0 1 1 1", "compose wmode values 0 0"),
               ("while k < 6", "while k < 1"),
               ("tran 1p 11n 0 2p", f"tran 1p 6n 0 {PUMP_TMAX}"),
               ("if t_end < 10.99n", "if t_end < 5.99n"),
               ("integ i(vctrl) from=3n to=7n", "integ i(vctrl) from=2n to=4n"),
               ("integ i(vctrl) from=7n to=11n", "integ i(vctrl) from=4n to=6n")]
    for old, new in replace:
        count = 2 if old.startswith("PULSE") else 1
        if text.count(old) != count:
            raise MismatchError(f"cp_charge.sp: {old!r} found {text.count(old)} times, {count} expected")
        text = text.replace(old, new)
    return text


# Band overlap: each cell's tail current by operating points, turned into frequency by the ring's tuning

BANDS = 32
WINDOW = (0.20, 0.45)
TUNING_POINTS = ((0, 0.20), (0, 0.45), (10, 0.20), (10, 0.45), (21, 0.20), (21, 0.45), (31, 0.20), (31, 0.45))


def tail_devices(text):
    """Paths of the devices that carry the ring's tail currents, from the vco subcircuit of the netlist.

    They are the FinFETs whose source is the port named tail, in every cell that the vco places.
    """
    cells = parse_subcircuits(text)
    if "vco" not in cells:
        raise MismatchError("netlist: no vco subcircuit")
    paths = []
    for line in cells["vco"][1]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        inner = instance_cell(words, cells)
        ports = [port.lower() for port in cells[inner][0] if "=" not in port]
        if "tail" not in ports:
            continue
        for device in cells[inner][1]:
            fields = device.split()
            if fields[0][0].lower() == "n" and len(fields) > 4 and fields[3].lower() == "tail":
                paths.append(f"xvco.{words[0].lower()}.{fields[0].lower()}")
    if not paths:
        raise MismatchError("netlist: no ring cell of the vco has a device with its source on tail")
    return paths


def vco_body(buffers=True):
    """benches/vco.sp's bias, ring and buffers, with the band bits and vctrl set by its sources.

    The operating points leave the buffers out, since their coupled inputs have no DC path and they
    draw no DC current from the ring.
    """
    lines = (ROOT / "benches" / "vco.sp").read_text().splitlines()
    body = []
    for line in lines[1:lines.index(".control")]:
        if not buffers and (line.startswith((".ic", ".save")) or re.search(r"\b(xbuf_\w+|clk_mmd|clk_pre)\b", line, re.I)):
            continue
        body.append(line)
    return body


def band_bits(band):
    return [f"alter vb{bit} dc = {0.7 * ((band >> bit) & 1):g}" for bit in range(5)]


def band_order(bands=BANDS):
    """Every band once, in runs along which bits only turn on.

    A DC point that turns a tail bit off needs gmin stepping, one that turns a bit on starts from
    the point before, so the sweep follows chains of the code lattice (10 for 5 bits).
    """
    width = max(1, (bands - 1).bit_length())
    used, order = set(), []
    while len(used) < bands:
        code = min(set(range(bands)) - used)
        while True:
            order.append(code)
            used.add(code)
            higher = [code | 1 << bit for bit in range(width)
                      if not code >> bit & 1 and (code | 1 << bit) < bands and (code | 1 << bit) not in used]
            if not higher:
                break
            code = min(higher)
    return order


def tail_text(header, netlist, devices):
    """A DC sweep of every band at both ends of the window, writing the sum of the ring's tail currents.

    The band bits follow one swept index through band_order, so each point starts from the one before.
    """
    order = band_order()
    body = []
    for line in vco_body(buffers=False):
        match = re.match(r"Vb(\d) b\d_src 0 ", line)
        if match:
            bit = int(match[1])
            table = ", ".join(f"{index}, {band >> bit & 1}" for index, band in enumerate(order))
            line = f"Bb{bit} b{bit}_src 0 v={{vdd}}*pwl(v(index), {table})"
        body.append(line)
    body += ["Vindex index 0 0",
             "* A point that fails its Newton iterations goes to gmin stepping sooner.",
             ".options itl2=12"]
    total = " + ".join(f"@n.{path}[ids]" for path in devices)
    control = [".control", "set noaskquit"] + [f"save @n.{path}[ids]" for path in devices] + [
        f"dc vindex 0 {len(order) - 1} 1 vctrl {WINDOW[0]:g} {WINDOW[1]:g} {WINDOW[1] - WINDOW[0]:g}",
        f"let tail = {total}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata tail.dat tail", "echo tail currents complete", ".endc", ".end"]
    return "\n".join(["* Ring tail currents by band", f".include {header}", f".include {netlist}"]
                     + body + control) + "\n"


def tuning_text(header, netlist, points=TUNING_POINTS):
    """benches/vco.sp's ring run at a few bands and control voltages; each run echoes its frequency."""
    control = [".control", "set noaskquit"]
    for band, volts in points:
        estimate = 1.0e9 + 0.16e9 * band
        step = min(1 / (50 * estimate), 3e-12)
        control += band_bits(band) + [
            f"alter vctrl dc = {volts:g}",
            f"tran {step:.4e} {0.3e-9 + 6 / estimate:.4e} 0 {step:.4e}",
            "let ta = -1", "let tb = -1",
            "meas tran ta when v(outp)=v(outn) rise=2",
            "meas tran tb when v(outp)=v(outn) rise=5",
            f"echo tuning_point {band} {volts:g} $&ta $&tb >> {model_params.POINTS}",
            "destroy all"]
    control += ["echo tuning runs complete", ".endc", ".end"]
    return "\n".join(["* Ring frequency at a few points", f".include {header}", f".include {netlist}"]
                     + vco_body() + control) + "\n"


# Figures

def tail_table(data, order, window=WINDOW):
    """{(band, vctrl): tail current} from the sweep's rows, vctrl outer and the band index inner."""
    index, current = data
    expected = len(order) * len(window)
    if len(index) != expected or len(current) != expected:
        raise MismatchError(f"tail sweep: {len(index)} points, {expected} expected")
    table = {}
    for row, (position, value) in enumerate(zip(index, current)):
        if abs(position - row % len(order)) > 1e-6:
            raise MismatchError(f"tail sweep: row {row} is index {position:g}, {row % len(order)} expected")
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"tail sweep: row {row} carries {value!r} A")
        table[(order[row % len(order)], window[row // len(order)])] = float(value)
    return table


def tuning_fit(currents, frequencies):
    """Ring frequency against total tail current, a quadratic through the nominal runs.

    Returns the fit and its largest residual as a share of the frequency; frequency must rise with current.
    """
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 4 or currents.size != frequencies.size:
        raise MismatchError(f"tuning: {currents.size} currents for {frequencies.size} frequencies, at least 4")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MismatchError("tuning: a ring run gave no frequency")
    fit = np.polynomial.Polynomial.fit(currents, frequencies, 2)
    span = np.linspace(currents.min(), currents.max(), 50)
    if np.any(fit.deriv()(span) <= 0):
        raise MismatchError("tuning: the fitted frequency does not rise with the tail current")
    residual = float(np.max(np.abs(fit(currents) - frequencies) / frequencies))
    return fit, residual


def least_overlap(frequency, bands=BANDS, window=WINDOW):
    """Least overlap of adjacent bands as a share of the smaller span, and the lower band of that carry.

    frequency maps (band, vctrl) to Hz; every band's span must be positive.
    """
    low, high = window
    worst = (math.inf, None)
    for band in range(bands - 1):
        spans = [frequency[(b, high)] - frequency[(b, low)] for b in (band, band + 1)]
        if min(spans) <= 0:
            raise MismatchError(f"overlap: band {band} or {band + 1} has no span")
        overlap = (frequency[(band, high)] - frequency[(band + 1, low)]) / min(spans)
        if overlap < worst[0]:
            worst = (overlap, band)
    return worst


def inl_parts(delays, cycle, gain_code):
    """DTC figures of one seed from {code: delay}: the gain G for one cycle, the largest INL against the
    line from code 0 through G, and half the mean step.

    gain_code is the measured code nearest G; G is found from it with the mean step from code 0.
    """
    if 0 not in delays or gain_code not in delays or gain_code <= 0:
        raise MismatchError(f"dtc: codes 0 and {gain_code} are both needed, got {sorted(delays)}")
    span = delays[gain_code] - delays[0]
    if span <= 0:
        raise MismatchError(f"dtc: code {gain_code} is not later than code 0")
    step = span / gain_code
    gain = gain_code + (cycle - span) / step
    inl = max(abs(delay - delays[0] - code * cycle / gain) for code, delay in delays.items())
    return gain, inl, cycle / gain / 2


def three_sigma(values, side):
    """Mean less (side 'low') or plus (side 'high') three sample standard deviations."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"statistics: {values.size} values, at least 2 finite ones needed")
    sigma = float(np.std(values, ddof=1))
    if side == "low":
        return float(np.mean(values)) - 3 * sigma
    if side == "high":
        return float(np.mean(values)) + 3 * sigma
    raise MismatchError(f"statistics: side {side!r}")


def read_sweep(path, name):
    """The sweep index and one named column of a wrdata file of a nested DC sweep."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MismatchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or name not in lines[0]:
        raise MismatchError(f"{path}: no column {name}")
    column = lines[0].index(name)
    try:
        rows = [(float(fields[0]), float(fields[column])) for fields in lines[1:]]
    except (ValueError, IndexError):
        raise MismatchError(f"{path}: a row is garbled") from None
    return [row[0] for row in rows], [row[1] for row in rows]


# Bench

CYCLE = 1 / 4.8e9
# 4 ps moves the INL at the fine stage's full scale by about 0.4 ps against 2 ps at tt, at 60 % of the cost.
DTC_TMAX = "4p"
DTC_RANGE_CODES = (0, 1023)


def points_of(folder, tag, fields):
    """Rows of the points file that start with tag, each with the given number of numbers."""
    rows = []
    for line in model_params.read_points(folder).splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise MismatchError(f"{folder.name}: garbled line {line.strip()!r}")
        try:
            first = words[1] if re.match(r"^[a-z]+$", words[1]) else float(words[1])
            rows.append([first] + [float(word) for word in words[2:]])
        except ValueError:
            raise MismatchError(f"{folder.name}: garbled line {line.strip()!r}") from None
    if not rows:
        raise MismatchError(f"{folder.name}: no {tag} line")
    return rows


def dapd_window(bench, name, netlist, brackets, steps):
    """Both edges of the DAPD window (s), early below zero and late above."""
    folder = bench.run(name, dapd_text(bench.header, netlist, brackets, steps), "dapd window complete")
    edges = []
    for side, (inner, outer) in zip(("early", "late"), brackets):
        rows = [row for row in points_of(folder, "dapd_step", 8) if row[0] == side]
        steps_taken = []
        for _, offset, flag, t_ref, t_div, end, shift, level in rows:
            if t_ref <= 0 or t_div <= 0 or level < 0:
                raise MismatchError(f"{name}: a measure failed at {side} offset {offset:g} s")
            steps_taken.append((offset, flag > 0.5, shift, end))
        try:
            edges.append(model_params.bisect_threshold(inner, outer, steps_taken, DAPD_STOP * 0.99))
        except model_params.ParamsError as error:
            raise MismatchError(f"{name}: {error}") from None
    return tuple(edges)


def bbpd_figures(text, name):
    """Thresholds after an early and after a late decision (s) from the deck's log, or None when the
    deck counted a failed step."""
    figures = {}
    for key in ("threshold_after_early_ps", "threshold_after_late_ps", "threshold_failures"):
        match = re.search(rf"^{key} = (\S+)", text, re.M)
        if not match:
            raise MismatchError(f"{name}: no {key}")
        figures[key] = float(match[1])
    if figures["threshold_failures"]:
        return None
    return figures["threshold_after_early_ps"] * 1e-12, figures["threshold_after_late_ps"] * 1e-12


def bbpd_thresholds(bench, name, netlist):
    for attempt, bracket in enumerate(BBPD_BRACKETS):
        run = name if attempt == 0 else f"{name}_{bracket}"
        folder = bench.run(run, bbpd_text(bench.header, netlist, bracket=bracket), "bbpd threshold done")
        thresholds = bbpd_figures((folder / "run.log").read_text(errors="replace"), run)
        if thresholds is not None:
            return thresholds
        log(f"{run}: a step failed or left the flop unsettled, so the bracket of {bracket} is left for the next")
    raise MismatchError(f"{name}: a step failed on every bracket {', '.join(BBPD_BRACKETS)}")


def pump_charge(bench, name, netlist, code):
    folder = bench.run(name, pump_text(bench.header, netlist, code), "pump charge bench done")
    text = (folder / "run.log").read_text(errors="replace")
    charge = re.search(r"^q_n_fc_vctrl325 = (\S+)", text, re.M)
    failed = re.search(r"^failed_runs = (\S+)", text, re.M)
    if not charge or not failed or float(failed[1]) != 0:
        raise MismatchError(f"{name}: the locked-cycle run failed or printed no charge")
    return float(charge[1]) * 1e-15


# Some seeds leave the DTC's operating point to fail through gmin and source stepping (singular at the
# fine stage's weights, tt seed 10), so such a run is started again from an operating point by transient.
OP_BY_TRANSIENT = "optran 1 1 1 2p 2n 0"


def dtc_delays(bench, name, netlist, codes):
    """Delay by code; a run that stops is run again from an operating point found by transient, at the
    model bench's own step."""
    setup = type("Setup", (), {"header": bench.header, "netlist": netlist})
    text = model_params.dtc_text(setup, list(codes))
    step = f" 0 {model_params.DTC_STEP * 1e12:g}p\n"
    if text.count(step) != 1:
        raise MismatchError(f"{name}: the DTC deck's step {step.strip()!r} is not found once")
    try:
        folder = bench.run(name, text.replace(step, f" 0 {DTC_TMAX}\n"), "bench run complete", strict=True)
    except MismatchError as error:
        # The log must not quote ngspice's failure, which would void the bench's run.
        log(f"{name} stopped, so it runs again with {OP_BY_TRANSIENT} at {step.strip()[2:]}")
        name += "_again"
        folder = bench.run(name, text, "bench run complete", strict=True, init=[OP_BY_TRANSIENT])
    time_, inputs, outputs, supply = model_params.read_columns(folder / "dtc.dat",
                                                               ["time", "v(in)", "v(out)", "v(vdd)"])
    half = float(np.mean(supply)) / 2
    try:
        return dict(model_params.dtc_delays(list(codes), measure.edge_times(time_, inputs, half),
                                            measure.edge_times(time_, outputs, half)))
    except model_params.ParamsError as error:
        raise MismatchError(f"{name}: {error}") from None


def tail_currents(bench, name, netlist, devices):
    folder = bench.run(name, tail_text(bench.header, netlist, devices), "tail currents complete")
    return tail_table(read_sweep(folder / "tail.dat", "tail"), band_order())


def tuning(bench, name):
    folder = bench.run(name, tuning_text(bench.header, bench.netlist), "tuning runs complete")
    frequency = {}
    for band, volts, first, last in points_of(folder, "tuning_point", 4):
        if first <= 0 or last <= first:
            raise MismatchError(f"{name}: band {band:g} at {volts:g} V gave no frequency")
        frequency[(int(band), round(volts, 4))] = 3 / (last - first)
    return frequency


def band_frequencies(currents, nominal_currents, tuned):
    """Every band's frequency at both ends of the window from its tail current, through a quadratic of
    frequency against tail current at each end, fitted on the nominal ring runs."""
    frequency = {}
    for volts in WINDOW:
        runs = [(nominal_currents[(band, volts)], value) for (band, at), value in tuned.items() if at == round(volts, 4)]
        fit, residual = tuning_fit(*zip(*runs))
        if residual > 0.01:
            raise MismatchError(f"tuning: the fit at {volts:g} V misses a run by {residual:.2%}")
        for band in range(BANDS):
            frequency[(band, volts)] = float(fit(currents[(band, volts)]))
    return frequency


def gain_codes(range_delays, cycle=CYCLE):
    """Codes measured on every seed: 0, the tap boundary nearest mid-way to G (both sides), and the code
    nearest G, with G estimated from the nominal range."""
    span = range_delays[DTC_RANGE_CODES[1]] - range_delays[DTC_RANGE_CODES[0]]
    if span <= cycle:
        raise MismatchError(f"dtc: the range {span * 1e12:.1f} ps does not cover one cycle")
    gain = DTC_RANGE_CODES[1] * cycle / span
    middle = 32 * max(1, round(gain / 64))
    return (0, middle - 1, middle, int(round(gain)))


def seed_figures(bench, seed, plan):
    """Every figure of one seed; seed 0, the nominal netlist, runs the tail sweep only."""
    netlist = bench.netlist_for(seed)
    tag = f"seed{seed}"
    if seed == 0:
        return {"currents": tail_currents(bench, f"{tag}_tail", netlist, plan["tail_devices"])}
    try:
        early, late = dapd_window(bench, f"{tag}_dapd", netlist, plan["dapd_brackets"], plan["dapd_steps"])
    except MismatchError as error:
        if "at an end of the bracket" not in str(error):
            raise
        log(f"{tag}_dapd: an edge lies outside {DAPD_SEED_REACH * 1e12:g} ps of the nominal window, "
            f"so both are bisected within {DAPD_WIDE_REACH * 1e12:g} ps")
        early, late = dapd_window(bench, f"{tag}_dapd_wide", netlist,
                                  seed_brackets(*plan["nominal_window"], DAPD_WIDE_REACH), DAPD_WIDE_STEPS)
    bbpd = bbpd_thresholds(bench, f"{tag}_bbpd", netlist)
    charge = pump_charge(bench, f"{tag}_pump", netlist, plan["pump_code"])
    delays = dtc_delays(bench, f"{tag}_dtc", netlist, plan["dtc_codes"])
    currents = tail_currents(bench, f"{tag}_tail", netlist, plan["tail_devices"])
    gain, inl, quantization = inl_parts(delays, CYCLE, plan["dtc_codes"][-1])
    current = UNIT_CURRENT * (plan["pump_code"] + 1)
    parts = {"tau_ad": model_params.smaller_magnitude(early, late), "early": early, "late": late,
             "inl": inl, "bbpd": max(abs(side) for side in bbpd), "pump": abs(charge) / current,
             "quantization": quantization, "gain": gain, "charge": charge, "currents": currents}
    return parts


def seed_brackets(early, late, reach=DAPD_SEED_REACH):
    return ((early + reach, early - reach), (late - reach, late + reach))


PARTS = ("inl", "bbpd", "pump", "quantization")


def residual(parts):
    """The locked loop's residual phase error of one seed, the worst-case sum of its parts."""
    return sum(parts[part] for part in PARTS)


def figures_from(nominal, seeds):
    """The bench's figures from the nominal window and overlap and from every seed's parts (seconds).

    The margin is tau_AD at its 3-sigma low edge less the residual at its 3-sigma high edge.
    """
    if len(seeds) < 2:
        raise MismatchError(f"{len(seeds)} seeds, at least 2 needed")
    ps = 1e12
    values = list(seeds.values())
    tau_low = three_sigma([parts["tau_ad"] for parts in values], "low")
    residual_high = three_sigma([residual(parts) for parts in values], "high")
    figures = {"tau_ad_nominal_ps": nominal["tau_ad"] * ps,
               "tau_ad_mean_ps": float(np.mean([parts["tau_ad"] for parts in values])) * ps,
               "tau_ad_3sigma_low_ps": tau_low * ps}
    for part in PARTS:
        figures[f"{part}_mean_ps"] = float(np.mean([parts[part] for parts in values])) * ps
        figures[f"{part}_3sigma_high_ps"] = three_sigma([parts[part] for parts in values], "high") * ps
    figures["residual_mean_ps"] = float(np.mean([residual(parts) for parts in values])) * ps
    figures["residual_3sigma_high_ps"] = residual_high * ps
    figures["tau_ad_margin_ps"] = (tau_low - residual_high) * ps
    worst = min(seeds, key=lambda seed: (seeds[seed]["overlap"], seed))
    figures["overlap_nominal"] = nominal["overlap"]
    figures["overlap_worst_seed"] = worst
    figures["overlap_worst_carry"] = seeds[worst]["carry"]
    figures["overlap_min"] = seeds[worst]["overlap"]
    return figures


def report(nominal, seeds, plan):
    """Print the per-seed table and the figures."""
    ps = 1e12
    for name, value in (("seeds", len(seeds)), ("sigma_mv", SIGMA_V * 1e3), ("pump_code", plan["pump_code"]),
                        ("dtc_codes", " ".join(map(str, plan["dtc_codes"])))):
        log(f"{name}: {value}")
    log(f"nominal: tau_AD {nominal['tau_ad'] * ps:.2f} ps (window {nominal['early'] * ps:.2f} to "
        f"{nominal['late'] * ps:.2f} ps), least overlap {nominal['overlap']:.3f} at band "
        f"{nominal['carry']} to {nominal['carry'] + 1}")
    log("seed  tau_ad_ps  early_ps  late_ps  inl_ps  bbpd_ps  pump_ps  quant_ps  residual_ps      G  overlap  carry")
    for seed, parts in seeds.items():
        log(f"{seed:>4}  {parts['tau_ad'] * ps:9.2f}  {parts['early'] * ps:8.2f}  {parts['late'] * ps:7.2f}  "
            f"{parts['inl'] * ps:6.2f}  {parts['bbpd'] * ps:7.2f}  {parts['pump'] * ps:7.2f}  "
            f"{parts['quantization'] * ps:8.2f}  {residual(parts) * ps:11.2f}  {parts['gain']:6.1f}  "
            f"{parts['overlap']:7.3f}  {parts['carry']}-{parts['carry'] + 1}")
    figures = figures_from(nominal, seeds)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return figures


def main():
    seeds = SEEDS[:int(sys.argv[1])] if len(sys.argv) > 1 else SEEDS
    started = time.time()
    bench = Bench()
    log(f"corner {bench.corner}, {len(seeds)} seeds of {SIGMA_V * 1e3:g} mV, {JOBS} runs at once")
    text = pathlib.Path(bench.netlist).read_text()
    plan = {"pump_code": smallest_table_code((ROOT / "rtl" / "regs.sv").read_text()),
            "tail_devices": tail_devices(text)}

    # Nominal runs that place the seeds' brackets and codes
    low, high, steps = DAPD_NOMINAL
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        window = pool.submit(dapd_window, bench, "nominal_dapd", bench.netlist, ((-low, -high), (low, high)), steps)
        ranged = pool.submit(dtc_delays, bench, "nominal_range", bench.netlist, DTC_RANGE_CODES)
        tuned = pool.submit(tuning, bench, "nominal_tuning")
        early, late = window.result()
        plan["dtc_codes"] = gain_codes(ranged.result())
        tuned = tuned.result()
    plan["dapd_brackets"] = seed_brackets(early, late)
    plan["nominal_window"] = (early, late)
    plan["dapd_steps"] = DAPD_SEED_STEPS
    log(f"nominal window {early * 1e12:.2f} to {late * 1e12:.2f} ps, DTC codes {plan['dtc_codes']}")

    # Every seed, and the nominal netlist through the same runs; the first failure stops the rest
    pool = concurrent.futures.ThreadPoolExecutor(JOBS)
    futures = {pool.submit(seed_figures, bench, seed, plan): seed for seed in (0,) + seeds}
    results = {}
    try:
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            log(f"seed {futures[future]} done")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    results = {seed: results[seed] for seed in sorted(results)}
    nominal = results.pop(0)
    nominal.update({"tau_ad": model_params.smaller_magnitude(early, late), "early": early, "late": late})
    for parts in [nominal] + list(results.values()):
        frequency = band_frequencies(parts["currents"], nominal["currents"], tuned)
        parts["overlap"], parts["carry"] = least_overlap(frequency)
    report(nominal, results, plan)
    cpu = sum(bench.cpu.values())
    print(f"mismatch_cpu_s = {cpu:.1f}")
    log(f"{len(bench.cpu)} ngspice runs, {cpu:.0f} s of CPU, {time.time() - started:.0f} s wall")
    log("bench done")


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, model_params.ParamsError, measure.MeasureError, OSError) as error:
        print(f"mismatch: failed: {error}", flush=True)
        sys.exit(1)
