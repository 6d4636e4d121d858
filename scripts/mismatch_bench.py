#!/usr/bin/env python3
"""Mismatch bench over fixed seeds."""

import argparse
import concurrent.futures
import os
import pathlib
import random
import re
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
JOBS = int(os.environ.get("MISMATCH_JOBS", "3"))   # ngspice runs at once
BLOCKS = ("bias", "dtc", "pfd", "dapd", "cp", "vco", "bbpd")
PUMP_BLOCKS = ("pfd", "cp")


# Take cores after every other bench's runs but the overlap bench's, because this bench's rows are still
# open and the met rows' benches must finish inside their bounds
OPEN_ROW_PRIORITY = cores.MISMATCH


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

    def netlist_for(self, seed, blocks=BLOCKS):
        """The seed's netlist file of the given blocks; seed 0 is the corner's own netlist."""
        if seed == 0:
            return self.netlist
        path = self.dir / (f"seed{seed}.spice" if blocks == BLOCKS else f"seed{seed}_{'_'.join(blocks)}.spice")
        if not path.exists():
            text, count = seeded_netlist(pathlib.Path(self.netlist).read_text(), seed, blocks)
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
        code, cpu, _ = cores.run_ngspice(folder, name, minutes, OPEN_ROW_PRIORITY)
        with self.lock:
            self.cpu[name] = cpu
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
# 4 ps moves the window's edges by 0.3 to 0.6 ps against 1 ps at tt, at a quarter of the cost. At ff
# every run at 4 ps (and at 3 ps, or at 4 ps with chgtol 5e-16) stops at the priming edge, and its rerun
# at 1 ps tripled the DAPD's cost, so a run that stops is rerun at 2 ps and the later steps keep 2 ps.
# At 2 ps the nominal ff edges lie within 0.01 ps of a 1 ps run, at 55 % of its cost.
DAPD_TMAX = 4e-12
DAPD_RETRY = 2e-12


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
let dt = {DAPD_TMAX:.4e}
while k < {steps}
  let xe = (e_in + e_out)/2
  let xl = (l_in + l_out)/2
  alterparam oe = $&xe
  alterparam ol = $&xl
  reset
  tran 1p {DAPD_STOP:.4e} 0 $&dt
  let t_end = time[length(time)-1]
  if t_end < {DAPD_STOP * 0.995:.4e}
    let dt = {DAPD_RETRY:.4e}
    let xe = xe + 0.013p
    let xl = xl + 0.013p
    alterparam oe = $&xe
    alterparam ol = $&xl
    reset
    tran 1p {DAPD_STOP:.4e} 0 $&dt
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


# Bang-bang flop: threshold after an early and after a late decision, at the trim's reset code, and the
# trim's reach from its ends on the nominal netlist

# A step that lands within about 0.05 ps of the threshold leaves the flop unsettled in the deck's
# window, and a stopped step can fail its measures, which the deck counts as failures, so such a run
# is repeated on the next bracket, whose steps fall elsewhere.
BBPD_BRACKETS = ("10p", "10.7p", "11.3p")
BBPD_STEPS = 5
# 4 ps moves the threshold after a late decision by 0.5 ps against 2 ps at tt, and 2 ps by 0.02 ps against 1 ps.
BBPD_TMAX = "2p"
TRIM_RESET = 4
TRIM_ENDS = (0, 15)
# The ends' thresholds lie near -4 and +13 ps at tt, so their bracket is wider.
TRIM_BRACKETS = ("20p", "20.7p", "21.3p")
TRIM_STEPS = 6


def bbpd_text(header, netlist, steps=BBPD_STEPS, bracket=BBPD_BRACKETS[0], trim=TRIM_RESET):
    """benches/bbpd_threshold.sp at a trim code, with fewer bisection steps and the bench's step cap."""
    if not 0 <= trim <= 15:
        raise MismatchError(f"bbpd: trim code {trim} is not a 4-bit code")
    lines = (ROOT / "benches" / "bbpd_threshold.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    for old, new, count in ((f".param trim={TRIM_RESET}", f".param trim={trim}", 1),
                            ("let nstep = 8", f"let nstep = {steps}", 1),
                            ("let bracket = 16p", f"let bracket = {bracket}", 1),
                            ("tran 1p 4.2n 0 1p", f"tran 1p 4.2n 0 {BBPD_TMAX}", 2)):
        if text.count(old) != count:
            raise MismatchError(f"bbpd_threshold.sp: {old!r} found {text.count(old)} times, {count} expected")
        # The deck's rerun after a stopped run keeps its own 1 ps step.
        text = text.replace(old, new, 1)
    return text


# Pump: net charge of a locked cycle in narrow mode at the loop's codes, with the real PFD

# 3 ps moves the charge by 0.006 fC against 1 ps at tt, 2 ps by 0.0006 fC. The cycle around the edge at
# 3 ns gives the charge of the one at 5 ns within 0.0004 fC (tt, nominal and seeds 1 to 3, codes 3 and 10).
PUMP_TMAX = "2p"
PUMP_STOP = 4e-9
UNIT_CURRENT = 2e-6               # I_P = 2 uA (code + 1)


def table_codes(text):
    """The pump code of every band, band 0 first, from the register table's reset value in rtl/regs.sv."""
    match = re.search(r"IP_TABLE_RESET\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise MismatchError("regs.sv: no IP_TABLE_RESET")
    words = re.findall(r"32'h([0-9a-fA-F_]+)", match[1])
    digits = "".join(words).replace("_", "")
    if len(words) != 4 or len(digits) != 32:
        raise MismatchError(f"regs.sv: IP_TABLE_RESET holds {len(words)} words and {len(digits)} codes, 4 and 32 expected")
    return [int(digit, 16) for digit in reversed(digits)]


def narrow_current(code):
    return UNIT_CURRENT * (code + 1)


def pump_text(header, netlist, codes):
    """benches/cp_charge.sp's PFD and pump in narrow mode at 0.325 V, with cycles of 2 ns, one run a code.

    Each run echoes its code, its end and the net charge into vctrl over the last cycle.
    """
    lines = (ROOT / "benches" / "cp_charge.sp").read_text().splitlines()
    body = lines[1:lines.index(".control")]
    old = "PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)"
    if sum(line.count(old) for line in body) != 2:
        raise MismatchError(f"cp_charge.sp: {old!r} is not found twice")
    body = [line.replace(old, "PULSE(0 {vdd} 1n 20p 20p 0.98n 2n)") for line in body]
    control = [".control", "set noaskquit", "let vdd_level = @vdd[dc]"]
    for code in codes:
        if not 0 <= code <= 15:
            raise MismatchError(f"pump: code {code} is not a 4-bit code")
        control += [f"alter vip{bit} dc = " + ("$&vdd_level" if code >> bit & 1 else "0") for bit in range(4)]
        control += [f"tran 1p {PUMP_STOP:.4e} 0 {PUMP_TMAX}",
                    "let t_end = time[length(time)-1]",
                    f"if t_end < {PUMP_STOP * 0.998:.4e}",
                    f"  tran 1p {PUMP_STOP:.4e} 0 1p",
                    "  let t_end = time[length(time)-1]",
                    "end",
                    "let q = 1",
                    f"meas tran q integ i(vctrl) from={PUMP_STOP - 2e-9:.4e} to={PUMP_STOP:.4e}",
                    f"echo pump_charge {code} $&t_end $&q >> {model_params.POINTS}",
                    "destroy all"]
    control += ["echo pump charge runs complete", ".endc", ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + control) + "\n"


def lock_shift(charge, code):
    """The lock point's shift (s) from a locked cycle's net charge into vctrl: the loop settles where the
    phase error's charge cancels it, at -charge / I_P."""
    return -charge / narrow_current(code)


# Bands: the one nearest each channel at mid-window, as the loop bench finds it

BANDS = 32
MID_CONTROL = 0.325
CHANNELS = (2.4e9, 4.8e9)


def vco_body():
    """benches/vco.sp's bias, ring and buffers, with the band bits and vctrl set by its sources."""
    lines = (ROOT / "benches" / "vco.sp").read_text().splitlines()
    return lines[1:lines.index(".control")]


def band_bits(band):
    return [f"alter vb{bit} dc = {0.7 * ((band >> bit) & 1):g}" for bit in range(5)]


def ring_text(header, netlist, band, volts=MID_CONTROL):
    """benches/vco.sp's ring run at one band and control voltage, echoing its second and fifth crossings."""
    estimate = 1.0e9 + 0.16e9 * band
    step = min(1 / (50 * estimate), 3e-12)
    control = [".control", "set noaskquit"] + band_bits(band) + [
        f"alter vctrl dc = {volts:g}",
        f"tran {step:.4e} {0.3e-9 + 6 / estimate:.4e} 0 {step:.4e}",
        "let ta = -1", "let tb = -1",
        "meas tran ta when v(outp)=v(outn) rise=2",
        "meas tran tb when v(outp)=v(outn) rise=5",
        f"echo ring_point {band} $&ta $&tb >> {model_params.POINTS}",
        "echo ring run complete", ".endc", ".end"]
    return "\n".join(["* Ring frequency at one band", f".include {header}", f".include {netlist}"]
                     + vco_body() + control) + "\n"


# DTC: delay by code, and G, INL and quantization at each channel

# 4 ps moves the INL at the fine stage's full scale by about 0.4 ps against 2 ps at tt, at 60 % of the cost.
DTC_TMAX = "4p"
DTC_RANGE_CODES = (0, 1023)


def gain_codes(range_delays, cycle):
    """Codes measured on every seed for one channel: 0, the tap boundary nearest mid-way to G (both sides),
    and the code nearest G, with G estimated from the nominal range."""
    span = range_delays[DTC_RANGE_CODES[1]] - range_delays[DTC_RANGE_CODES[0]]
    if span <= cycle:
        raise MismatchError(f"dtc: the range {span * 1e12:.1f} ps does not cover a cycle of {cycle * 1e12:.1f} ps")
    gain = DTC_RANGE_CODES[1] * cycle / span
    middle = 32 * max(1, round(gain / 64))
    return (0, middle - 1, middle, int(round(gain)))


def inl_parts(delays, cycle, gain_code):
    """DTC figures of one channel from {code: delay}: the gain G for one cycle, the largest negative and
    largest positive distance of a delay from the line through code 0 and G (codes up to gain_code), and
    half the mean step, T/(2G).

    gain_code is the measured code nearest G; G is found from it with the mean step from code 0.
    """
    if 0 not in delays or gain_code not in delays or gain_code <= 0:
        raise MismatchError(f"dtc: codes 0 and {gain_code} are both needed, got {sorted(delays)}")
    span = delays[gain_code] - delays[0]
    if span <= 0:
        raise MismatchError(f"dtc: code {gain_code} is not later than code 0")
    step = span / gain_code
    gain = gain_code + (cycle - span) / step
    distances = [delay - delays[0] - code * cycle / gain for code, delay in delays.items() if code <= gain_code]
    return gain, min(distances), max(distances), cycle / gain / 2


# Signed statistics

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


def unreached(distance, reaches):
    """The part of distance that no trim takes out, signed (s).

    distance is the lock point less the flop's threshold. Each reach is the (low, high) range of
    distance that one trim can take out from its reset code: the flop's trim moves the threshold
    by its own range, and a balance trim on the pump, moving the lock point by (low, high), enters as
    (-high, -low). The reaches add.
    """
    low = sum(reach[0] for reach in reaches)
    high = sum(reach[1] for reach in reaches)
    if not low <= 0 <= high:
        raise MismatchError(f"trim: a reach of {low * 1e12:.2f} to {high * 1e12:.2f} ps leaves out the reset code")
    return distance - min(max(distance, low), high)


def seed_sides(parts, channel, reaches):
    """Every signed term of one seed at one channel, toward the early and toward the late edge (s).

    Phase error is div less ref_dtc throughout, so the DAPD window's early edge is negative (div before
    ref_dtc) and its late edge positive, and a bang-bang threshold, like the DAPD's, is read as that
    offset of div from the reference edge at the block's pins. The pump's locked cycle with both edges
    together leaves a net charge q into vctrl, and a late div adds up charge, so the loop locks at
    -q / I_P. A DTC delay above the line through code 0 and G holds ref_dtc late, so the INL's largest
    positive distance moves the error toward the early edge and its largest negative distance toward
    the late edge. Quantization adds -T/(2G) and +T/(2G). The flop's threshold enters with the lower of
    its two sides (after an early and after a late decision) on the early side and the higher on the
    late side, and the part of the lock point's distance from the threshold's middle that the trims
    can't take out is an LMS dead band on its own side.
    """
    shift = parts["shift"][channel]
    thresholds = (parts["after_early"], parts["after_late"])
    inl_low, inl_high = parts["inl"][channel]
    quantization = parts["quantization"][channel]
    dead = unreached(shift - sum(thresholds) / 2, reaches)
    early = {"pump": shift, "bbpd": min(thresholds), "inl": -inl_high, "quantization": -quantization,
             "dead_band": min(dead, 0.0)}
    late = {"pump": shift, "bbpd": max(thresholds), "inl": -inl_low, "quantization": quantization,
            "dead_band": max(dead, 0.0)}
    return early, late


TERMS = ("pump", "bbpd", "inl", "quantization", "dead_band")


def channel_name(channel):
    return f"{channel / 1e6:.0f}mhz"


def figures_from(seeds, reaches, channels=CHANNELS):
    """The bench's figures (ps) from every seed's parts (seconds).

    On each side the offset toward that edge at its own 3-sigma edge (early: mean less three sample
    sigma, late: mean plus) is judged against the edge's 3-sigma edge toward zero, and
    tau_ad_margin_ps is the least of both sides at both channels.
    """
    if len(seeds) < 2:
        raise MismatchError(f"{len(seeds)} seeds, at least 2 needed")
    ps = 1e12
    values = list(seeds.values())
    window = {"early": [parts["early"] for parts in values], "late": [parts["late"] for parts in values]}
    if not all(early < 0 < late for early, late in zip(window["early"], window["late"])):
        raise MismatchError("a seed's DAPD window does not lie either side of zero")
    figures = {}
    for side in ("early", "late"):
        figures[f"window_{side}_mean_ps"] = float(np.mean(window[side])) * ps
        figures[f"window_{side}_3sigma_low_ps"] = three_sigma(window[side], "low") * ps
        figures[f"window_{side}_3sigma_high_ps"] = three_sigma(window[side], "high") * ps
    edge = {"early": three_sigma(window["early"], "high"), "late": three_sigma(window["late"], "low")}
    margins = {}
    for channel in channels:
        sides = [seed_sides(parts, channel, reaches) for parts in values]
        name = channel_name(channel)
        for index, side in enumerate(("early", "late")):
            terms = [sided[index] for sided in sides]
            for term in TERMS:
                series = [entry[term] for entry in terms]
                figures[f"{side}_{term}_{name}_mean_ps"] = float(np.mean(series)) * ps
                figures[f"{side}_{term}_{name}_3sigma_low_ps"] = three_sigma(series, "low") * ps
                figures[f"{side}_{term}_{name}_3sigma_high_ps"] = three_sigma(series, "high") * ps
            offsets = [sum(entry.values()) for entry in terms]
            figures[f"{side}_offset_{name}_mean_ps"] = float(np.mean(offsets)) * ps
            if side == "early":
                reach = three_sigma(offsets, "low")
                margin = reach - edge["early"]
            else:
                reach = three_sigma(offsets, "high")
                margin = edge["late"] - reach
            figures[f"{side}_offset_{name}_3sigma_ps"] = reach * ps
            figures[f"margin_{side}_{name}_ps"] = margin * ps
            margins[(side, channel)] = margin
    for side in ("early", "late"):
        figures[f"tau_ad_margin_{side}_ps"] = min(margins[(side, channel)] for channel in channels) * ps
    figures["tau_ad_margin_ps"] = min(margins.values()) * ps
    return figures


def worst_margin(figures, channels=CHANNELS):
    """The side and channel of the least margin; the first in order wins a tie."""
    keys = [(side, channel) for channel in channels for side in ("early", "late")]
    return min(keys, key=lambda key: figures[f"margin_{key[0]}_{channel_name(key[1])}_ps"])


# Runs of one seed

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
        try:
            figures[key] = float(match[1])
        except ValueError:
            raise MismatchError(f"{name}: {key} reads {match[1]!r}") from None
    if figures["threshold_failures"]:
        return None
    return figures["threshold_after_early_ps"] * 1e-12, figures["threshold_after_late_ps"] * 1e-12


def bbpd_thresholds(bench, name, netlist, brackets=BBPD_BRACKETS, steps=BBPD_STEPS, trim=TRIM_RESET):
    for attempt, bracket in enumerate(brackets):
        run = name if attempt == 0 else f"{name}_{bracket}"
        text = bbpd_text(bench.header, netlist, steps=steps, bracket=bracket, trim=trim)
        folder = bench.run(run, text, "bbpd threshold done")
        thresholds = bbpd_figures((folder / "run.log").read_text(errors="replace"), run)
        if thresholds is not None:
            return thresholds
        log(f"{run}: a step failed or left the flop unsettled, so the bracket of {bracket} is left for the next")
    raise MismatchError(f"{name}: a step failed on every bracket {', '.join(brackets)}")


def trim_reach(thresholds):
    """The flop trim's reach about its reset code (s, low and high) from {code: (after early, after late)}
    at the reset code and both ends, each code by the middle of its two sides."""
    middles = {code: sum(sides) / 2 for code, sides in thresholds.items()}
    if set(middles) != {TRIM_RESET, *TRIM_ENDS}:
        raise MismatchError(f"trim: codes {sorted(middles)} measured, {sorted({TRIM_RESET, *TRIM_ENDS})} needed")
    ends = [middles[code] - middles[TRIM_RESET] for code in TRIM_ENDS]
    if not min(ends) < 0 < max(ends):
        raise MismatchError(f"trim: the ends move the threshold by {ends[0] * 1e12:.2f} and "
                            f"{ends[1] * 1e12:.2f} ps, not to both sides of the reset code")
    return min(ends), max(ends)


def pump_charges(bench, name, netlist, codes):
    """Net charge of a locked cycle into vctrl (C) at each code."""
    folder = bench.run(name, pump_text(bench.header, netlist, codes), "pump charge runs complete")
    charges = {}
    for code, end, charge in points_of(folder, "pump_charge", 3):
        if end < PUMP_STOP * 0.998 or not abs(charge) < 1e-13:
            raise MismatchError(f"{name}: the run at code {code:g} stopped at {end:g} s or gave no charge")
        charges[int(code)] = charge
    if sorted(charges) != sorted(codes):
        raise MismatchError(f"{name}: charges at codes {sorted(charges)}, {sorted(codes)} expected")
    return charges


# Some seeds leave the DTC's operating point to fail through gmin and source stepping (singular at the
# fine stage's weights, tt seed 10), so such a run is started again from an operating point by transient,
# first at the bench's step and then at the model bench's own. The failure is the operating point, and
# the rerun at 2 ps cost tt seed 10 twice its other seeds' DTC time.
OP_BY_TRANSIENT = "optran 1 1 1 2p 2n 0"


def dtc_delays(bench, name, netlist, codes):
    """Delay by code; a run that stops is run again from an operating point found by transient."""
    setup = type("Setup", (), {"header": bench.header, "netlist": netlist})
    text = model_params.dtc_text(setup, list(codes))
    step = f" 0 {model_params.DTC_STEP * 1e12:g}p\n"
    if text.count(step) != 1:
        raise MismatchError(f"{name}: the DTC deck's step {step.strip()!r} is not found once")
    attempts = [(name, DTC_TMAX, ()), (f"{name}_again", DTC_TMAX, [OP_BY_TRANSIENT]),
                (f"{name}_again2p", step.strip()[2:], [OP_BY_TRANSIENT])]
    for index, (run, tmax, init) in enumerate(attempts):
        try:
            folder = bench.run(run, text.replace(step, f" 0 {tmax}\n"), "bench run complete", strict=True, init=init)
            break
        except MismatchError:
            if index == len(attempts) - 1:
                raise
            # The log must not quote ngspice's failure, which would void the bench's run.
            next_tmax = attempts[index + 1][1]
            log(f"{run} stopped, so it runs again with {OP_BY_TRANSIENT} at {next_tmax}")
    time_, inputs, outputs, supply = model_params.read_columns(folder / "dtc.dat",
                                                               ["time", "v(in)", "v(out)", "v(vdd)"])
    half = float(np.mean(supply)) / 2
    try:
        return dict(model_params.dtc_delays(list(codes), measure.edge_times(time_, inputs, half),
                                            measure.edge_times(time_, outputs, half)))
    except model_params.ParamsError as error:
        raise MismatchError(f"{name}: {error}") from None


def ring_frequency(bench, band):
    folder = bench.run(f"nominal_band{band:02d}", ring_text(bench.header, bench.netlist, band), "ring run complete")
    rows = points_of(folder, "ring_point", 3)
    if len(rows) != 1 or rows[0][1] <= 0 or rows[0][2] <= rows[0][1]:
        raise MismatchError(f"nominal_band{band:02d}: the ring gave no frequency")
    return 3 / (rows[0][2] - rows[0][1])


def channel_bands(bench, channels):
    """{channel: (band, frequency)} from nominal ring runs at mid-window, each band run once."""
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = ring_frequency(bench, band)
        return measured[band]

    found = {}
    for channel in channels:
        band = measure.nearest_band(frequency, channel, BANDS, MID_CONTROL)
        found[channel] = (band, measured[band])
    log("band frequencies at 0.325 V (GHz): " + " ".join(f"{b}:{measured[b] / 1e9:.4f}" for b in sorted(measured)))
    return found


def seed_parts(bench, seed, plan):
    """Every measured part of one seed (s and C)."""
    netlist = bench.netlist_for(seed)
    tag = f"seed{seed}"
    try:
        early, late = dapd_window(bench, f"{tag}_dapd", netlist, plan["dapd_brackets"], DAPD_SEED_STEPS)
    except MismatchError as error:
        if "at an end of the bracket" not in str(error):
            raise
        log(f"{tag}_dapd: an edge lies outside {DAPD_SEED_REACH * 1e12:g} ps of the nominal window, "
            f"so both are bisected within {DAPD_WIDE_REACH * 1e12:g} ps")
        early, late = dapd_window(bench, f"{tag}_dapd_wide", netlist,
                                  seed_brackets(*plan["nominal_window"], DAPD_WIDE_REACH), DAPD_WIDE_STEPS)
    after_early, after_late = bbpd_thresholds(bench, f"{tag}_bbpd", netlist)
    charges = pump_charges(bench, f"{tag}_pump", netlist, plan["pump_codes"])
    delays = dtc_delays(bench, f"{tag}_dtc", netlist, plan["dtc_codes"])
    parts = {"early": early, "late": late, "after_early": after_early, "after_late": after_late,
             "charge": {}, "shift": {}, "gain": {}, "inl": {}, "quantization": {}}
    for channel, setting in plan["channels"].items():
        code = setting["code"]
        parts["charge"][channel] = charges[code]
        parts["shift"][channel] = lock_shift(charges[code], code)
        gain, inl_low, inl_high, quantization = inl_parts(delays, 1 / channel, setting["gain_code"])
        parts["gain"][channel] = gain
        parts["inl"][channel] = (inl_low, inl_high)
        parts["quantization"][channel] = quantization
    return parts


def seed_brackets(early, late, reach=DAPD_SEED_REACH):
    return ((early + reach, early - reach), (late - reach, late + reach))


# Report

def cpu_by_part(cpu):
    """{part: [CPU of each seed]} from the runs' names (seedN_part...), and the nominal runs' CPU."""
    parts, nominal = {}, {}
    for name, seconds in cpu.items():
        match = re.match(r"seed(\d+)_([a-z]+)", name)
        if match:
            parts.setdefault(match[2], {}).setdefault(int(match[1]), 0.0)
            parts[match[2]][int(match[1])] += seconds
        else:
            nominal[name] = seconds
    return parts, nominal


def report(seeds, plan, reaches):
    """Print the plan, the per-seed table and the figures."""
    ps = 1e12
    log(f"seeds: {len(seeds)} of {SIGMA_V * 1e3:g} mV")
    for channel, setting in plan["channels"].items():
        log(f"{channel / 1e9:g} GHz: band {setting['band']} ({setting['frequency'] / 1e9:.4f} GHz at "
            f"{MID_CONTROL} V), pump code {setting['code']} ({narrow_current(setting['code']) * 1e6:g} uA), "
            f"DTC codes {' '.join(map(str, setting['codes']))}")
    log(f"nominal window {plan['nominal_window'][0] * ps:.2f} to {plan['nominal_window'][1] * ps:.2f} ps")
    log("trim reach about the reset code (ps): " + ", ".join(
        f"{name} {low * ps:.2f} to {high * ps:.2f}" for name, (low, high) in reaches.items()))
    header = "seed  early_ps  late_ps  bbpd_e_ps  bbpd_l_ps"
    for channel in plan["channels"]:
        name = f"{channel / 1e9:g}G"
        header += f"  shift_{name}  inl-_{name}  inl+_{name}  G_{name}"
    log(header)
    for seed, parts in seeds.items():
        line = (f"{seed:>4}  {parts['early'] * ps:8.2f}  {parts['late'] * ps:7.2f}  "
                f"{parts['after_early'] * ps:9.2f}  {parts['after_late'] * ps:9.2f}")
        for channel in plan["channels"]:
            inl_low, inl_high = parts["inl"][channel]
            line += (f"  {parts['shift'][channel] * ps:10.2f}  {inl_low * ps:8.2f}  {inl_high * ps:8.2f}  "
                     f"{parts['gain'][channel]:6.1f}")
        log(line)
    figures = figures_from(seeds, list(reaches.values()), tuple(plan["channels"]))
    side, channel = worst_margin(figures, tuple(plan["channels"]))
    log(f"least margin on the {side} side at {channel / 1e9:g} GHz")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return figures


def report_cpu(bench, started):
    parts, nominal = cpu_by_part(bench.cpu)
    for name, seconds in sorted(nominal.items()):
        log(f"cpu {name}: {seconds:.1f} s")
    for part, by_seed in sorted(parts.items()):
        values = list(by_seed.values())
        worst = max(by_seed, key=lambda seed: (by_seed[seed], -seed))
        log(f"cpu {part}: {sum(values):.1f} s over {len(values)} seeds, {np.mean(values):.1f} s a seed, "
            f"most {by_seed[worst]:.1f} s (seed {worst})")
    cpu = sum(bench.cpu.values())
    print(f"mismatch_cpu_s = {cpu:.1f}")
    log(f"{len(bench.cpu)} ngspice runs, {cpu:.0f} s of CPU, {time.time() - started:.0f} s wall")


# Bench

def plan_channels(bands, codes, range_delays):
    """Each channel's band, pump code and measured DTC codes."""
    channels = {}
    for channel, (band, frequency) in bands.items():
        codes_here = gain_codes(range_delays, 1 / channel)
        channels[channel] = {"band": band, "frequency": frequency, "code": codes[band], "codes": codes_here,
                             "gain_code": codes_here[-1]}
    return channels


def run_bench(seeds):
    started = time.time()
    bench = Bench()
    log(f"corner {bench.corner}, {len(seeds)} seeds of {SIGMA_V * 1e3:g} mV, {JOBS} runs at once")
    table = table_codes((ROOT / "rtl" / "regs.sv").read_text())

    # Nominal runs: the window, the DTC's range, the channels' bands and the flop trim's reach
    low, high, steps = DAPD_NOMINAL
    pool = concurrent.futures.ThreadPoolExecutor(JOBS)
    try:
        bands = pool.submit(channel_bands, bench, CHANNELS)
        window = pool.submit(dapd_window, bench, "nominal_dapd", bench.netlist, ((-low, -high), (low, high)), steps)
        ranged = pool.submit(dtc_delays, bench, "nominal_range", bench.netlist, DTC_RANGE_CODES)
        trims = {code: pool.submit(bbpd_thresholds, bench, f"nominal_trim{code}", bench.netlist,
                                   TRIM_BRACKETS, TRIM_STEPS, code) for code in (TRIM_RESET, *TRIM_ENDS)}
        early, late = window.result()
        plan = {"channels": plan_channels(bands.result(), table, ranged.result()),
                "nominal_window": (early, late), "dapd_brackets": seed_brackets(early, late)}
        plan["pump_codes"] = sorted({setting["code"] for setting in plan["channels"].values()})
        plan["dtc_codes"] = sorted({code for setting in plan["channels"].values() for code in setting["codes"]})
        log(f"nominal window {early * 1e12:.2f} to {late * 1e12:.2f} ps, pump codes {plan['pump_codes']}, "
            f"DTC codes {plan['dtc_codes']}")

        # Every seed; the first failure stops the rest
        futures = {pool.submit(seed_parts, bench, seed, plan): seed for seed in seeds}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            log(f"seed {futures[future]} done")
        reaches = {"bbpd trim": trim_reach({code: future.result() for code, future in trims.items()})}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    report({seed: results[seed] for seed in sorted(results)}, plan, reaches)
    report_cpu(bench, started)
    log("bench done")


def run_pump_population(count):
    """The pump deck alone over seeds 1 to count at the loop's 4.8 GHz code, with the lock point's shift."""
    started = time.time()
    bench = Bench()
    channel = CHANNELS[-1]
    table = table_codes((ROOT / "rtl" / "regs.sv").read_text())
    band, frequency = channel_bands(bench, (channel,))[channel]
    code = table[band]
    log(f"corner {bench.corner}, pump alone over seeds 1 to {count}: {channel / 1e9:g} GHz in band {band} "
        f"({frequency / 1e9:.4f} GHz at {MID_CONTROL} V), code {code} ({narrow_current(code) * 1e6:g} uA)")

    def one(seed):
        netlist = bench.netlist_for(seed, PUMP_BLOCKS)
        return pump_charges(bench, f"seed{seed}_pump", netlist, [code])[code]

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        charges = dict(zip(range(1, count + 1), pool.map(one, range(1, count + 1))))
    shifts = [lock_shift(charge, code) * 1e12 for charge in charges.values()]
    for seed, charge in charges.items():
        log(f"seed {seed}: {charge * 1e15:.4f} fC, shift {lock_shift(charge, code) * 1e12:.2f} ps")
    figures = {"pump_seeds": count, "pump_band": band, "pump_code": code,
               "pump_shift_mean_ps": float(np.mean(shifts)), "pump_shift_sigma_ps": float(np.std(shifts, ddof=1)),
               "pump_shift_3sigma_low_ps": three_sigma(shifts, "low"),
               "pump_shift_3sigma_high_ps": three_sigma(shifts, "high")}
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    report_cpu(bench, started)
    log("pump population done")


def main(argv):
    parser = argparse.ArgumentParser(description="Mismatch bench over fixed seeds")
    parser.add_argument("seeds", nargs="?", type=int, default=len(SEEDS), help="number of seeds from seed 1")
    parser.add_argument("--pump-seeds", type=int, help="run the pump deck alone over this many seeds")
    args = parser.parse_args(argv)
    if args.pump_seeds is not None:
        if args.pump_seeds < 2:
            raise MismatchError("--pump-seeds needs at least 2 seeds")
        run_pump_population(args.pump_seeds)
    else:
        if not 2 <= args.seeds <= len(SEEDS):
            raise MismatchError(f"seeds: {args.seeds}, 2 to {len(SEEDS)} expected")
        run_bench(SEEDS[:args.seeds])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MismatchError, model_params.ParamsError, measure.MeasureError, OSError) as error:
        print(f"mismatch: failed: {error}", flush=True)
        sys.exit(1)
