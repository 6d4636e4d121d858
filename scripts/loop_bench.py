#!/usr/bin/env python3
"""Closed-loop bench of the synthesizer at one corner."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import measure  # noqa: E402
from spice_run import spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]

F_REF = 250e6
T_REF = 1 / F_REF
N_INT = 19
FRACTION = 13107          # 0.2 of 2^16, so N = 19.2
N_RATIO = N_INT + FRACTION / 65536
F_OUT = N_RATIO * F_REF
IP_CODE = 9               # pump code of the block runs before the band is known
REGISTERS = ROOT / "rtl" / "regs.sv"
STEP_PS = 100e-12         # reference phase step of the settling run
STEP_CYCLE = 5
SETTLE_CYCLES = 120       # ceiling: with a 52-cycle hold the run stops near cycle 85 to 100
QUIET_CYCLES = 20         # cycles with wide low before the settling run may stop
TRANSISTOR_CYCLES = 10
START_OFFSET = 4e-12      # transistor run's first errors against the lock point
TRANSISTOR_STEP = 8e-12   # later reference edges from cycle 5 of the transistor run
LOCK_WINDOW = 10e-12
LOCK_FREQUENCY = 100e3
ERROR_WINDOW = 15e-12     # half of tau_AD at ff
LOCK_POINT_CYCLES = 6     # cycles 1 to 5 of the lock-point run hold one DTC pattern at N = 19.2
SLICE_CYCLES = 10         # design-time slice of the settling deck, across the reference step
SLICE_TOLERANCE = 0.5e-12 # a slice's largest phase-error difference from the reference slice
SLICE_MINUTES = 60
FLD_HOLD = 52             # the co-simulated logic's hold, and the register's reset value
TRIM_CODE = 4             # bang-bang flop's threshold trim, held at its reset code
MODEL = ROOT / "build" / "model" / "gladyn_model"
MODEL_MINUTES = 5
# Run time-outs, within the bench's own minutes in signoff/gladyn.toml
SETTLE_MINUTES = 100
TRANSISTOR_MINUTES = 90
PRESET_TOLERANCE = 2e-4   # 1 MHz at 4.8 GHz
XTRTOL = int(os.environ.get("LOOP_XTRTOL", "1"))
TRANSISTOR_FIRST_FALL = 0.25e-9
ADC_DELAY = float(os.environ.get("LOOP_ADC_DELAY", "1e-12"))
WORKERS = int(os.environ.get("LOOP_WORKERS", "2"))
# The ff settling run is the longest (100 cycles against 84 and 83 at tt and ss in the CI run of commit
# a0a8221), so every run of the ff loop bench runs at nice 0 and takes a whole core (cores.NICE). At every
# corner the runs up to the settling run take the core pool's first priority, the lock-point run the second,
# so that it does not take the core that the settling run waits for, and the transistor and front runs
# LATER_PRIORITY, behind the other met rows' benches' runs: the loop bench's bound of 108 minutes leaves
# them time after the settling run, while the model and detectors benches must end inside 60 minutes
# (in the CI run of commit 8ba7be5 the ff model bench ended after 59.2 with the three transistor runs
# holding cores from 35 to 55 minutes in).
CRITICAL_CORNER = "ff"
LATER_PRIORITY = cores.LOOP_LATER

# Node names inside the blocks
LOOP_CAP_NODE = "xlf.zero"
RING_KICK = {"outp": 0.0, "outn": -0.3}  # against vdd, so the ring starts at once
FILTER_CF = 0.67e-12
DETECTOR_LOAD = 1.4e-15   # inputs of the PFD, discriminator and bang-bang flop, and the wire
FILTER_CL = 10e-12

# Band search and ring fit
MID_CONTROL = 0.325
KVCO_GUESS = 0.9e9
BAND_STOP = 2.6e-9
BAND_SETTLE = 1.2e-9
FIT_OFFSET = 0.02         # the fit run's distance below the estimate, for a measured slope
RING_STOP = 4.5e-9
RING_SETTLE = 3.0e-9      # from its held start the ring settles to 0.01% by 3 ns
CHECK_STOP = 5.0e-9       # the check also needs the divider's first edge, near 4.1 ns

# Transient settings
# A deck with XSPICE code models runs at trtol = xtrtol, so the decks without them set it too.
BLOCK_OPTIONS = ".options method=trap"
LOOP_OPTIONS = f".options method=trap trtol={XTRTOL}"
# A 1 Gohm shunt on every node gives the TSPC divider's dynamic nodes a DC path, without which the
# operating point of the ring with its divider gives NaN at tt and ff (and at ss with 10 Gohm). Only
# the operating points carry it, and every run that starts from one of them starts from the same kind.
OP_OPTIONS = f"{LOOP_OPTIONS} rshunt=1e9"
# Where Newton, gmin and source stepping all fail, as on the DAPD's latches at ff, the operating point
# is the end of a 2 ns transient at a 2 ps step; ngspice's own transient op steps 100 ns and stops.
# The slow nodes this leaves unsettled (the ring's bias filter, the buffer tail line and the loop
# filter's capacitor) are started from the ring's operating point and the preset instead.
OP_BY_TRANSIENT = "optran 1 1 1 2p 2n 0"
BLOCK_STEP = 2e-12
RING_STEP = 2e-12         # the ring's buffers and the prescaler need 2 ps
# The default chgtol of 1e-14 C lies far above the front end's node charges, so the truncation error
# never shortens the step at an edge, and a step across a whole gate edge left Newton a NaN iterate
# that every shorter retry started from. At chgtol 5e-16 it shortens the step at the edges. One
# setting serves every corner: on ten-cycle slices across the 100 ps step, 3 ps lands within 0.93,
# 0.67 and 0.35 ps (ff at 4 ps) of a 2 ps run at tt, ss and ff, and 2 ps itself would make the ff
# settling run too long for CI.
SETTLE_STEP = 3e-12
SETTLE_CHGTOL = 5e-16


def settle_step():
    """The settling run's maximum step, or LOOP_SETTLE_STEP while designing."""
    return float(os.environ.get("LOOP_SETTLE_STEP", SETTLE_STEP))


def settle_options():
    return chgtol_options(SETTLE_CHGTOL)


def chgtol_options(chgtol):
    return LOOP_OPTIONS if chgtol is None else f"{LOOP_OPTIONS} chgtol={chgtol:g}"


def transient(stop, step, uic=False):
    return f"tran 1p {stop:.4e} 0 {step * 1e12:g}p{' uic' if uic else ''}"


def ring_transient(stop):
    """The transient of the transistor run, which the ring's fit and preset check must share."""
    return transient(stop, RING_STEP)


TRANSISTOR_TRANSIENT = ring_transient
FIT_TRANSIENT = ring_transient


def reset_pump_codes(text):
    """The pump code of every band in the register table's reset value (IP_TABLE_RESET in rtl/regs.sv)."""
    match = re.search(r"IP_TABLE_RESET\s*=\s*\{(.*?)\};", text, re.S)
    if not match:
        raise BenchError("no IP_TABLE_RESET in the register block")
    words = re.findall(r"32'h([0-9A-Fa-f_]+)", match.group(1))
    digits = "".join(word.replace("_", "") for word in words)
    if len(words) != 4 or len(digits) != 32:
        raise BenchError(f"IP_TABLE_RESET holds {len(words)} words and {len(digits)} digits, not 4 and 32")
    return [int(digit, 16) for digit in reversed(digits)]


def pump_narrow(setup):
    return 2e-6 * (setup.ip_code + 1)


class BenchError(Exception):
    """A run that failed or a figure that could not be measured."""


def log(message):
    print(f"loop: {message}", flush=True)


# Simulation set-up

class Setup:
    def __init__(self):
        self.dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop")).resolve()
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
        self.pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.dir.mkdir(parents=True, exist_ok=True)
        self.ip_code = IP_CODE
        self.priority = 1
        self.critical = False
        self.cpu = {}
        self.wall = {}
        self.lock = threading.Lock()
        self.kit = self.dir / "kit_cells.spice"
        subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_cells.py"), str(self.kit)] + KIT_CELLS,
                       check=True)
        self.compile_logic()

    def compile_logic(self):
        rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        models = [str(ROOT / "benches" / "models" / "settle_top.v")]
        for name, top, sources in (("loop_logic.vvp", "loop_logic", rtl),
                                   ("settle_top.vvp", "settle_top", models + rtl)):
            result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(self.dir / name)] + sources,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")

    def deck(self, title, body, includes=(), options=LOOP_OPTIONS):
        return "\n".join([f"* {title}",
                          f".include {self.header}",
                          f".include {self.netlist}",
                          f".include {self.kit}",
                          f".include {ROOT / 'circuits' / 'synth.sp'}"]
                         + [f".include {path}" for path in includes]
                         + [options, body, ".end", ""])

    def run(self, name, title, body, minutes=60, includes=(), files=None, options=LOOP_OPTIONS,
            complete="bench run complete", text=None, strict=True, priority=None):
        """Run one deck in its own folder and return the folder; the log must show the run completed.

        priority is the core pool's (0 first); by default the set-up's own.

        strict refuses any error line in the log; a deck that retries a failed transient itself counts
        its own failures instead.
        """
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk, [f"set xtrtol={XTRTOL}", OP_BY_TRANSIENT]))
        (folder / "deck.sp").write_text(text if text is not None else self.deck(title, body, includes, options))
        for file_name, content in (files or {}).items():
            (folder / file_name).write_text(content)
        code, cpu, wall = cores.run_ngspice(folder, name, minutes,
                                            self.priority if priority is None else priority, self.critical)
        with self.lock:
            self.cpu[name] = cpu
            self.wall[name] = wall
        log_text = (folder / "run.log").read_text(errors="replace")
        if wall >= minutes * 60:
            raise BenchError(f"{name}: ngspice ran over {minutes} minutes")
        if code != 0 or complete not in log_text:
            tail = "\n".join(log_text.splitlines()[-15:])
            raise BenchError(f"{name}: ngspice did not complete (exit {code}):\n{tail}")
        for line in log_text.splitlines() if strict else ():
            if (line.startswith("Error") or "Timestep too small" in line or "Unable to open" in line
                    or "mismatched" in line):
                raise BenchError(f"{name}: {line.strip()}")
        if "Transient op finished" in log_text:
            log(f"{name}: operating point by transient ({OP_BY_TRANSIENT})")
        log(f"{name} done: {cpu:.1f} s CPU, {wall:.0f} s wall")
        return folder

    def run_bench_deck(self, name, path, complete, minutes=30):
        """A block deck of benches/ at this corner, with the corner's header and cells under its title."""
        lines = pathlib.Path(path).read_text().splitlines()
        text = "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"] + lines[1:]) + "\n"
        return self.run(name, None, None, minutes=minutes, complete=complete, text=text, strict=False)


def static_inputs(vdd, values):
    """Logic levels held through a source resistance."""
    lines = []
    for node, level in values.items():
        lines.append(f"V{node} {node}_src 0 {vdd if level else 0}")
        lines.append(f"R{node} {node}_src {node} 200")
    return "\n".join(lines)


def bits(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def supplies_and_bias():
    return ("Vdd vdd 0 {vdd}\n"
            "Vdl vdd_logic 0 {vdd}\n"
            "Iref 0 iref 10u\n"
            "Rref_source iref 0 10Meg\n")


def pwl_clock(edges, period, vdd, rise=20e-12):
    """A reference waveform with rising edges at the given times and a 50% duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                   (edge + period / 2 - rise / 2, vdd), (edge + period / 2 + rise / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def reference_source(edges, period, first_fall=0.5e-9):
    """A digital reference for the logic and for the reference buffer, written as a d_source file.

    The reference starts high and falls once before its first rising edge, so the logic loads the
    first code. Feeding the logic from a digital source keeps an adc_bridge off its clock.
    """
    lines = ["0 1s", f"{first_fall:.6e} 0s"]
    for edge in edges:
        lines += [f"{edge:.6e} 1s", f"{edge + period / 2:.6e} 0s"]
    files = {"reference.txt": "\n".join(lines) + "\n", "run.txt": f"0 0s\n{first_fall - 0.05e-9:.4e} 1s\n"}
    return files, ("a_reference [d_ref] reference_file\n"
            '.model reference_file d_source(input_file="reference.txt")\n'
            "a_reference_drive [d_ref] [ref_src] to_reference\n"
            ".model to_reference dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 "
            "t_rise=20p t_fall=20p)\n"
            "a_run [d_run] run_file\n"
            '.model run_file d_source(input_file="run.txt")\n')


def save_only(vectors):
    """A save line for the given v() and i() vectors, so a long run keeps nothing else."""
    names = [vector[2:-1] if vector.startswith("v(") else vector[2:-1] + "#branch" for vector in vectors]
    return "save " + " ".join(names)


def wrdata(name, vectors):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {name} " + " ".join(vectors))


# Block runs at the corner

def held_bias(setup, vctrl, inputs):
    """Supplies, the bias block and vctrl held, with static logic inputs, for the block operating points."""
    return f"""{supplies_and_bias()}
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10
{static_inputs(setup.vdd, inputs)}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias"""


def ring_body(setup, band, vctrl):
    """Bias and the transistor run's own ring, buffers, divider and prescaler, vctrl held."""
    inputs = bits("l_b", band, 5)
    inputs.update(bits("l_p", N_INT, 5))
    inputs.update({"pre0": 0, "pre1": 0})
    return f"""
{held_bias(setup, vctrl, inputs)}
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xring vctrl ivco ibuf out presc div
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic 0 synth_ring
Cdiv_load div 0 {DETECTOR_LOAD:.3e}
"""


def band_body(setup, band, vctrl):
    """The ring with its bias and both buffers, the dividers left as their input loads, for the band search."""
    inputs = bits("b", band, 5)
    inputs.update({"pre0": 0, "pre1": 0})
    return f"""
{held_bias(setup, vctrl, inputs)}
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Xbuf_mmd outp outn ibuf clk vdd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd 0 cml2cmos
Cw_outp outp 0 {{1f*wire}}
Cw_outn outn 0 {{1f*wire}}
Cclk_load clk 0 {{2f + 0.6f*wire}}
Cout_load out 0 {{3f + 0.6f*wire}}
"""


def band_deck(setup, band, vctrl, state, stop=BAND_STOP):
    """A band-search run, started as the ring runs are."""
    held = dict(state)
    held.update({node: setup.vdd + offset for node, offset in RING_KICK.items()})
    return f"""{band_body(setup, band, vctrl)}
{initial_conditions(held)}
.control
{transient(stop, RING_STEP)}
{wrdata('ring.dat', ['v(outp)', 'v(outn)'])}
echo bench run complete
.endc
"""


def ring_deck(setup, band, vctrl, state, stop=RING_STOP):
    """A ring run of the fit or the preset check, on the transistor run's netlist, start and transient.

    Every node starts from the ring's operating point with the last stage kicked, as in the transistor
    run. A kick alone, with the other nodes solved around it, starts the ring 1.1% slower.
    """
    held = dict(state)
    held.update({f"xring.{node}": setup.vdd + offset for node, offset in RING_KICK.items()})
    return f"""{ring_body(setup, band, vctrl)}
{initial_conditions(held)}
.control
{FIT_TRANSIENT(stop)}
{wrdata('ring.dat', ['v(xring.outp)', 'v(xring.outn)', 'v(div)'])}
echo bench run complete
.endc
"""


def front_body(setup, code, ref_level, div_level, vctrl, div_buffer=False):
    """Reference path, detectors, pump, filter and bias with every input static."""
    if div_buffer:
        divider = (f"Vdiv div_src 0 {div_level}\nRdiv div_src div_drive 200\n"
                   "Xdiv_buffer div_drive div vdd 0 logic_pair")
    else:
        divider = f"Vdiv div_src 0 {div_level}\nRdiv div_src div 200"
    inputs = bits("l_c", code, 10)
    inputs.update(bits("l_ip", setup.ip_code, 4))
    inputs.update({"l_wide": 0, "l_wideb": 1, "l_pre0": 0, "l_pre1": 0, "l_preset": 0, "l_fast": 0})
    inputs.update(bits("l_t", TRIM_CODE, 4))
    return f"""
{supplies_and_bias()}
Vref ref_src 0 {ref_level}
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10
{divider}
{static_inputs(setup.vdd, inputs)}
Xfront ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic 0 synth_front
"""


def pump_body(setup, vctrl):
    """Bias and pump with the detectors idle and vctrl held, for the pump's own operating point."""
    inputs = bits("ip", setup.ip_code, 4)
    inputs.update({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "wide": 0, "wideb": 1, "pre0": 0, "pre1": 0})
    return f"""
{held_bias(setup, vctrl, inputs)}
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xcp up upb dn dnb wide wideb ip0 ip1 ip2 ip3 icp vctrl vdd 0 cp
"""


OP_CONTROL = """.control
op
set filetype=ascii
write op.raw
echo bench run complete
.endc
"""


def read_op(folder):
    """Node voltages of an operating point written as an ASCII raw file."""
    path = folder / "op.raw"
    if not path.exists():
        raise BenchError(f"{folder.name}: no operating point was written")
    lines = path.read_text().splitlines()
    names, values, section = [], [], None
    for line in lines:
        if line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not names or len(names) != len(values):
        raise BenchError(f"{folder.name}: the operating point has {len(names)} names and {len(values)} values")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def renamed(state, prefixes, exact=()):
    """The nodes under the given prefixes (and the named top-level nets), renamed for another deck."""
    found = {}
    for name, value in state.items():
        if name in exact:
            found[exact[name]] = value
            continue
        for old, new in prefixes.items():
            if name.startswith(old):
                found[new + name[len(old):]] = value
                break
    return found


def initial_conditions(nodes):
    pairs = [f"v({name})={value:.6g}" for name, value in nodes.items()]
    return "\n".join(".ic " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))


def operating_point(setup, pool, name, body):
    """Node voltages of an operating point; the run logs whether ngspice found it by its transient op."""
    folder = pool.submit(setup.run, name, f"operating point {name}", body + OP_CONTROL, options=OP_OPTIONS).result()
    return read_op(folder)


def pump_start(setup, pool, name, vctrl):
    """The pump's own operating point, with the detectors idle and vctrl held at the preset.

    A 2 ns transient op leaves the pump's replica loop and dummy node unsettled, and at ss they then
    drove vctrl away over the whole transistor run.
    """
    return operating_point(setup, pool, name, pump_body(setup, vctrl))


def detectors_idle(setup, prefix, state):
    """The PFDs, the DAPD's flops and fld idle, as Newton finds them at tt.

    A 2 ns transient op leaves these latches as they fell, and Newton may pick another of their DC
    states. At ff the transient left fld high, so the logic held wide from the first falling reference
    edge. At ss the DTC's first pulse set the up register of the PFD and of both DAPD detectors with div
    held high, so up stayed on until the first divider edge and the late flop then raised fld.
    """
    vdd = setup.vdd
    dapd = f"{prefix}xdapd."
    nodes = {"fld": 0.0, f"{dapd}fldb": vdd, f"{dapd}nor_mid": vdd}
    detectors = ((f"{prefix}xpfd.", [f"{prefix}{net}" for net in ("up", "upb", "dn", "dnb")],
                  f"{prefix}ref_dtc", "div"),
                 (f"{dapd}xlate.", [f"{dapd}late_{net}" for net in ("up", "upb", "dn", "dnb")],
                  f"{dapd}ref_late", "div"),
                 (f"{dapd}xearly.", [f"{dapd}early_{net}" for net in ("up", "upb", "dn", "dnb")],
                  f"{prefix}ref_dtc", f"{dapd}div_late"))
    for pfd, outputs, ref, div in detectors:
        nodes.update(pfd_idle(vdd, pfd, outputs, state[ref] > vdd / 2, state[div] > vdd / 2))

    # flops with data and clock low
    for side in ("late", "early"):
        flop = f"{dapd}x{side}_flop."
        nodes.update({f"{dapd}{side}_q": 0.0, f"{flop}qb": vdd, f"{flop}n1": vdd, f"{flop}s1": vdd,
                      f"{flop}n2": vdd, f"{flop}s2": vdd, f"{flop}clkb": vdd, f"{flop}clk_late": 0.0,
                      f"{flop}s3": 0.0, f"{flop}s4": 0.0})
    return nodes


def quiet_start(setup, pool, name, prefix, vctrl, state):
    """The front end's pump, detectors and filter shunt node, set for every start however it was solved.

    The pump's nodes come from its own operating point, the detectors start idle, and the filter's
    wide-mode shunt node starts at the preset. A 2 ns transient op leaves these nodes unsettled, and
    Newton can settle the latches in a state with a register set: at ss it left the pump pulling vctrl
    17 mV before the first reference edge, and fld rose in the first cycle.
    """
    nodes = renamed(pump_start(setup, pool, name, vctrl), {"xcp.": f"{prefix}xcp."})
    nodes.update(detectors_idle(setup, prefix, state))
    nodes[f"{prefix}xlf.shunt"] = vctrl
    return nodes


def pfd_idle(vdd, pfd, outputs, ref_high, div_high):
    """One PFD with both registers clear and its reset released.

    A register's x is precharged while its input is low and must start clear while it is high, or the
    register sets at once.
    """
    nodes = {f"{pfd}rstb": vdd, f"{pfd}nand_mid_a": 0.0, f"{pfd}nand_mid_b": 0.0,
             f"{pfd}rst_d1": 0.0, f"{pfd}rst_d2": vdd, f"{pfd}rst": 0.0}
    for register, driver, q, high in (("xref", "xup_out", "upq", ref_high), ("xdiv", "xdn_out", "dnq", div_high)):
        x = 0.0 if high else vdd
        nodes.update({f"{pfd}{register}.x": x, f"{pfd}{register}.pre": x, f"{pfd}{register}.xb": vdd - x,
                      f"{pfd}{register}.mid": vdd - x, f"{pfd}{register}.y": vdd, f"{pfd}{q}": 0.0,
                      f"{pfd}{driver}.qb": vdd, f"{pfd}{driver}.qd": 0.0})
    up, upb, dn, dnb = outputs
    nodes.update({up: 0.0, upb: vdd, dn: 0.0, dnb: vdd})
    return nodes


FRONT_NETS = ["ref", "ref_drive", "vctrl", "fld", "early", "iref"]


def band_run(setup, band):
    name = f"band{band:02d}"
    start = setup.run(f"{name}_start", f"operating point {name}", band_body(setup, band, MID_CONTROL) + OP_CONTROL,
                      options=OP_OPTIONS)
    return setup.run(name, f"ring band {band}", band_deck(setup, band, MID_CONTROL, read_op(start)))


def search_band(setup, pool):
    """Band nearest the output frequency at mid-window, by bisection over the 32 bands.

    The search runs on the ring and its buffers alone, since it only picks the band; the fit that
    follows runs on the whole ring side.
    """
    measured = {}

    def frequency(band):
        if band not in measured:
            folder = pool.submit(band_run, setup, band).result()
            data = measure.read_wrdata(folder / "ring.dat")
            measured[band] = measure.ring_frequency(data["time"], data["v(outp)"], data["v(outn)"], BAND_SETTLE,
                                                    least=3)
        return measured[band]

    band = measure.nearest_band(frequency, F_OUT, 32, MID_CONTROL)
    log(f"band frequencies at {MID_CONTROL} V (GHz, first {BAND_STOP * 1e9:.1f} ns): "
        + " ".join(f"{b}:{measured[b] / 1e9:.4f}" for b in sorted(measured)))
    return band, measured[band]


def ring_start(setup, name, band, vctrl):
    """Operating point of the ring side with vctrl held, the start of its runs."""
    folder = setup.run(f"{name}_start", f"operating point {name}", ring_body(setup, band, vctrl) + OP_CONTROL,
                       options=OP_OPTIONS)
    return read_op(folder)


def ring_run(setup, name, band, vctrl, stop=RING_STOP):
    """Frequency of the whole ring side at vctrl over the fit's window, the folder of its run and its start."""
    state = ring_start(setup, name, band, vctrl)
    folder = setup.run(name, f"ring {name} at {vctrl:.4f} V", ring_deck(setup, band, vctrl, state, stop))
    data = measure.read_wrdata(folder / "ring.dat")
    frequency = measure.ring_frequency(data["time"], data["v(xring.outp)"], data["v(xring.outn)"], RING_SETTLE,
                                       RING_STOP)
    return frequency, folder, state


def measure_ring(setup, pool):
    """Band, tuning fit and checked preset of the ring side, and the divider's delay.

    A fit run below the band's estimate gives the preset along the assumed slope, and a run there
    checks it. A check that misses becomes a fit point, and the line through the last two points
    gives the preset for one more check.
    """
    if FIT_TRANSIENT is not TRANSISTOR_TRANSIENT:
        raise BenchError("the ring fit and the transistor run must share one transient")
    band, band_frequency = search_band(setup, pool)
    volts = [MID_CONTROL + (F_OUT - band_frequency) / KVCO_GUESS - FIT_OFFSET]
    curve = [pool.submit(ring_run, setup, "ring_fit", band, volts[0]).result()[0]]
    preset = volts[0] + (F_OUT - curve[0]) / KVCO_GUESS
    for attempt in range(2):
        if not 0.05 < preset < 0.65:
            raise BenchError(f"band {band} needs {preset:.3f} V, outside the control window")
        checked, folder, state = pool.submit(ring_run, setup, f"ring_check{attempt}", band, preset,
                                             CHECK_STOP).result()
        error = checked / F_OUT - 1
        log(f"preset check: {preset:.4f} V gives {checked / 1e9:.6f} GHz, {error * 100:+.4f} % "
            f"(ring run on synth_ring, schematic)")
        volts.append(preset)
        curve.append(checked)
        if abs(error) <= PRESET_TOLERANCE:
            break
        preset, _ = measure.fit_tuning(volts[-2:], curve[-2:], F_OUT, reach=1.0)
    else:
        raise BenchError(f"the preset {volts[-1]:.4f} V gives {curve[-1] / 1e9:.6f} GHz, {error * 100:+.4f} % "
                         f"off {F_OUT / 1e9:.3f} GHz (limit {PRESET_TOLERANCE * 100:.2f} %)")
    kvco = float(np.polyfit(volts, curve, 1)[0])
    log(f"band {band} fit: " + ", ".join(f"{v:.4f} V {f / 1e9:.6f} GHz" for v, f in zip(volts, curve))
        + f", Kvco {kvco / 1e9:.4f} GHz/V")
    if kvco <= 0:
        raise BenchError("the ring's frequency does not rise with vctrl")
    data = measure.read_wrdata(folder / "ring.dat")
    delay = measure.divider_delay(data["time"], data["v(xring.outp)"], data["v(xring.outn)"], data["v(div)"],
                                  setup.vdd / 2, RING_SETTLE)
    first = measure.edge_times(data["time"], data["v(div)"], setup.vdd / 2)
    first = first[first > 0.05e-9]
    if first.size == 0:
        raise BenchError("ring_check: no divider edge")

    # the settling run's oscillator: the checked point and the fitted slope
    table = np.array([preset - 0.2, preset, preset + 0.2])
    return {"band": band, "volts": table, "curve": checked + kvco * (table - preset), "preset": preset,
            "kvco": kvco, "checked": checked, "divider_delay": delay, "first_divider": float(first[0]),
            "state": state}


def dtc_deck(setup, codes, spacing=T_REF / 2, first=0.6e-9):
    """Reference edges every spacing, with the code changing a quarter spacing before each; the run ends
    0.8 ns after the last edge, so the longest code leads. The operating point is solved at code 0,
    since at ff it fails with every code bit high.

    The code changes halfway through the reference's low phase, away from both of its edges: at ss a
    change on the falling edge made two extra output pulses.
    """
    edges = [first + index * spacing for index in range(len(codes))]
    inputs = bits("l_ip", IP_CODE, 4)
    inputs.update({"l_wide": 0, "l_wideb": 1, "l_pre0": 0, "l_pre1": 0, "l_preset": 0, "l_fast": 0})
    inputs.update(bits("l_t", TRIM_CODE, 4))
    code_sources = []
    for bit in range(10):
        levels = [0.0] + [setup.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = [(0.0, 0.0)]
        for index in range(len(codes)):
            change = edges[index] - spacing / 4
            points += [(change, levels[index]), (change + 20e-12, levels[index + 1])]
        code_sources.append(f"Vl_c{bit} l_c{bit}_src 0 PWL(" +
                            " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")")
        code_sources.append(f"Rl_c{bit} l_c{bit}_src l_c{bit} 200")
    stop = edges[-1] + 0.8e-9
    return f"""
{supplies_and_bias()}
Vref ref_src 0 PWL({pwl_clock(edges, spacing, setup.vdd)})
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
Vctrl vctrl_src 0 {MID_CONTROL}
Rctrl vctrl_src vctrl 10
Vdiv div_src 0 0
Rdiv div_src div 200
{static_inputs(setup.vdd, inputs)}
{chr(10).join(code_sources)}
Xfront ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic 0 synth_front
.control
{transient(stop, BLOCK_STEP)}
{wrdata('dtc.dat', ['v(ref_src)', 'v(ref)', 'v(xfront.ref_dtc)'])}
echo bench run complete
.endc
"""


def measure_dtc(setup, pool):
    """Gain code G (steps per VCO period, 10.6 bits), the first code and an estimate of its delay.

    The estimate places the settling run's first edge only; the transistor run is placed from the
    delay that the settling run's first cycle shows.
    """
    codes = [1023, 0]
    folder = pool.submit(setup.run, "dtc_range", f"dtc codes {codes}", dtc_deck(setup, codes),
                         options=BLOCK_OPTIONS).result()
    data = measure.read_wrdata(folder / "dtc.dat")
    half = setup.vdd / 2
    source = measure.edge_times(data["time"], data["v(ref_src)"], half)
    buffered = measure.edge_times(data["time"], data["v(ref)"], half)
    delayed = measure.edge_times(data["time"], data["v(xfront.ref_dtc)"], half)
    if source.size != len(codes) or buffered.size != len(codes) or delayed.size != len(codes):
        raise BenchError(f"dtc_range: {delayed.size} DTC output edges for {len(codes)} reference edges")
    longest, shortest = delayed - buffered
    buffer_delay = float(np.mean(buffered - source))
    span = longest - shortest
    if span <= 0:
        raise BenchError(f"the DTC range is {span * 1e12:.1f} ps")
    gain = (1 / F_OUT) * 1023 / span
    gain_code = int(round(gain * 64))
    if not 0 < gain_code < 65536:
        raise BenchError(f"gain code {gain_code} is out of range")
    first_code = min(1023, gain_code >> 6)
    first_delay = float(shortest + span * first_code / 1023)
    log(f"DTC range {span * 1e12:.1f} ps, G = {gain:.2f} steps a VCO period, code 0 delays {shortest * 1e12:.1f} ps, "
        f"code {first_code} about {first_delay * 1e12:.1f} ps, reference buffer {buffer_delay * 1e12:.1f} ps")
    return {"gain_code": gain_code, "first_code": first_code, "first_delay": first_delay,
            "buffer_delay": buffer_delay, "shortest": float(shortest), "longest": float(longest)}


def read_figures(folder, names):
    """Figures printed as name = value in a run's log; every name must appear once, as a number."""
    figures = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"{folder.name}: unreadable figure {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{folder.name}: no figure for " + ", ".join(missing))
    return figures


def measure_bbpd(setup, pool):
    """The bang-bang flop's threshold (div less ref_dtc) after an early and after a late decision."""
    folder = pool.submit(setup.run_bench_deck, "bbpd_threshold", ROOT / "benches" / "bbpd_threshold.sp",
                         "bbpd threshold done").result()
    figures = read_figures(folder, ["threshold_after_early_ps", "threshold_after_late_ps",
                                    "threshold_resolution_ps", "threshold_failures"])
    if figures["threshold_failures"]:
        raise BenchError(f"bbpd_threshold: {figures['threshold_failures']:.0f} failed runs or unsettled outputs")
    return {"after_early": figures["threshold_after_early_ps"] * 1e-12,
            "after_late": figures["threshold_after_late_ps"] * 1e-12,
            "resolution": figures["threshold_resolution_ps"] * 1e-12}


# Closed-loop runs

def cosim_model(name, vvp, args, delay=20e-12):
    """The logic in Icarus; every output leaves delay after the input event that caused it.

    ngspice lowercases the model line, so the path is relative to the run folder and lowercase.
    """
    plusargs = " ".join(f'"+{key}={value}"' for key, value in args.items())
    return f'.model {name} d_cosim delay={delay:.4e} simulation="ivlng" sim_args=["{vvp}" {plusargs}]'


BRIDGES = f"""
.model to_digital adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={ADC_DELAY:.3e} fall_delay={ADC_DELAY:.3e})
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=15p t_fall=15p)
"""

def msb_first(names):
    """d_cosim maps the first node of a vector port to its most significant bit."""
    return " ".join(reversed(list(names)))


LOGIC_OUTPUTS = ([f"d_p{index}" for index in range(5)] + [f"d_c{index}" for index in range(10)]
                 + ["d_wide", "d_wideb"])


def logic_outputs_to_analog(extra=()):
    digital = LOGIC_OUTPUTS[5:] + list(extra)
    analog = [name.replace("d_", "l_") + "_src" for name in digital]
    lines = [f"a_to_analog [{' '.join(digital)}] [{' '.join(analog)}] to_analog"]
    for node in analog:
        lines.append(f"R{node} {node} {node[:-4]} 200")
    return "\n".join(lines)


def probe_modulus():
    """The logic's modulus, brought out for measurement only."""
    digital = LOGIC_OUTPUTS[:5]
    analog = [f"probe_p{index}" for index in range(5)]
    lines = [f"a_probe_p [{' '.join(digital)}] [{' '.join(analog)}] to_analog"]
    lines += [f"Rprobe_p{index} probe_p{index} 0 1Meg" for index in range(5)]
    return "\n".join(lines)


def reference_edges(first, count, step_cycle=None, step=STEP_PS):
    edges = [first + index * T_REF for index in range(count)]
    if step_cycle is not None:
        edges = [edge + (step if index >= step_cycle else 0.0) for index, edge in enumerate(edges)]
    return edges


SETTLE_VECTORS = (["v(ref)", "v(xfront.ref_dtc)", "v(div)", "v(vctrl)", f"v(xfront.{LOOP_CAP_NODE})",
                   "v(fld)", "v(early)", "v(l_wide)", "v(quiet)"] + [f"v(probe_p{index})" for index in range(5)])
LOOP_VECTORS = (["v(ref)", "v(xsynth.xfront.ref_dtc)", "v(div)", "v(vctrl)", f"v(xsynth.xfront.{LOOP_CAP_NODE})",
                 "v(fld)", "v(xsynth.xring.clk)", "i(vdd)"] + [f"v(probe_p{index})" for index in range(5)])
# PFD and detector nodes, kept by the design-time transistor run only
PFD_VECTORS = ["v(xsynth.xfront.up)", "v(xsynth.xfront.dn)", "v(xsynth.xfront.xpfd.upq)",
               "v(xsynth.xfront.xpfd.dnq)", "v(xsynth.xfront.xpfd.rst)", "v(early)"]
FIRST_DIVIDER_EDGE = 1.9e-9   # of the behavioural divider, before its delay; under half a cycle
RATIO_STEP = 10.0             # volts of the oscillator model's input between two ratios


def settle_deck(setup, curve_volts, curve_hz, vctrl, gain_code, divider_delay, first_edge, front="synth_front",
                start=None, cycles=SETTLE_CYCLES, step_cycle=STEP_CYCLE, logic_args=None, stop_on_quiet=True,
                step=None):
    """Transistor front end around a behavioural ring and divider and the co-simulated logic.

    The ring and divider are one controlled oscillator at the divided frequency: its input is vctrl
    plus RATIO_STEP volts for each unit of the ratio above N_INT, and its table holds f(vctrl) / ratio.
    Its edges are the divider's edges, so no 4.8 GHz events slow the run. The run stops two reference
    cycles after the bench model has seen wide low for QUIET_CYCLES cycles, so the last of them is
    complete in the data, or after SETTLE_CYCLES. logic_args adds or replaces the logic's plusargs
    (fld_hold, a channel hop), and a run with stop_on_quiet false lasts all its cycles.
    """
    edges = reference_edges(first_edge, cycles + 1, step_cycle)
    stop = edges[-1] + 1e-9
    inputs = bits("l_ip", setup.ip_code, 4)
    inputs.update({"l_pre0": 0, "l_pre1": 0, "l_preset": 0, "l_fast": 0})
    inputs.update(bits("l_t", TRIM_CODE, 4))
    start_nodes = dict(start or {})
    start_nodes.update({"vctrl": vctrl, f"xfront.{LOOP_CAP_NODE}": vctrl})

    # oscillator table over vctrl for the two ratios of the channel
    cntl, freq = [], []
    for ratio in (N_INT, N_INT + 1):
        cntl += [v + RATIO_STEP * (ratio - N_INT) for v in curve_volts]
        freq += [f / ratio for f in curve_hz]
    first_frequency = float(np.interp(vctrl, curve_volts, curve_hz)) / N_INT
    # d_osc rises where its phase passes one half and is high over the second half.
    # It ignores its rise and fall delays, so the divider's delay is taken into the starting phase.
    phase = (0.5 - (FIRST_DIVIDER_EDGE + divider_delay) * first_frequency) % 1.0
    args = {"n_int": N_INT, "fraction": FRACTION, "gain": gain_code, "dapd_en": 1, "residue": 0, "quiet": 1,
            "settle_cycles": QUIET_CYCLES + 2}
    args.update(logic_args or {})
    ratio_bits = [f"d_r{index}" for index in range(5)]
    files, reference = reference_source(edges, T_REF)
    return files, f"""
{supplies_and_bias()}
{reference}
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
{static_inputs(setup.vdd, inputs)}
Xfront ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ vdd vdd_logic 0 {front}

* behavioural ring and divider, fitted at this corner
* Clamp the ratio term at 0, because the ratio bits read 0 until the logic's first output.
* Unclamped, the control sat near -190 V and the model toggled at every time point.
Cvco_input vctrl 0 1f
a_ratio [{' '.join(ratio_bits)}] [ratio0 ratio1 ratio2 ratio3 ratio4] to_ratio
.model to_ratio dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=1p t_fall=1p)
{chr(10).join(f'Rratio{index} ratio{index} 0 1Meg' for index in range(5))}
Bcontrol control 0 V=v(vctrl) + {RATIO_STEP}*max(0, v(ratio0) + 2*v(ratio1) + 4*v(ratio2) + 8*v(ratio3) + 16*v(ratio4) - {N_INT})
a_ring control d_div ring_model
.model ring_model d_osc(cntl_array=[{' '.join(f'{v:.4f}' for v in cntl)}]
+ freq_array=[{' '.join(f'{f:.6e}' for f in freq)}] duty_cycle=0.5 init_phase={phase * 360:.6f}
+ rise_delay=1e-12 fall_delay=1e-12)
a_to_digital [fld] [d_fld] to_digital
a_logic [{msb_first(['d_ref', 'd_fld', 'd_run', 'd_div'])}] [{msb_first(LOGIC_OUTPUTS + ratio_bits + ['d_quiet'])}] settle_logic
{cosim_model('settle_logic', '../settle_top.vvp', args)}
{BRIDGES}
{logic_outputs_to_analog()}
a_div [d_div] [div_src] to_analog
Rdiv div_src div_drive 200
Xdiv_buffer div_drive div vdd 0 logic_pair
{probe_modulus()}
a_quiet [d_quiet] [quiet] to_analog
Rquiet quiet 0 1Meg
{initial_conditions(start_nodes)}
.control
{save_only(SETTLE_VECTORS)}
{f"stop when v(quiet) > {0.8 * setup.vdd:.3f}" if stop_on_quiet else ""}
{transient(stop, step or settle_step(), uic=bool(start))}
{wrdata('settle.dat', SETTLE_VECTORS)}
echo bench run complete
.endc
"""


def transistor_deck(setup, band, vctrl, gain_code, edges, stop, start, vectors=LOOP_VECTORS):
    """Every analog block on transistors with the co-simulated logic, started from held operating points."""
    inputs = bits("l_b", band, 5)
    inputs.update(bits("l_ip", setup.ip_code, 4))
    inputs.update({"l_pre0": 0, "l_pre1": 0, "l_preset": 0, "l_fast": 0})
    inputs.update(bits("l_t", TRIM_CODE, 4))
    args = {"n_int": N_INT, "fraction": FRACTION, "gain": gain_code, "dapd_en": 1, "residue": 0, "quiet": 1}
    files, reference = reference_source(edges, T_REF, first_fall=TRANSISTOR_FIRST_FALL)
    start_nodes = dict(start)
    start_nodes.update({f"xsynth.xring.{node}": setup.vdd + offset for node, offset in RING_KICK.items()})
    start_nodes.update({"vctrl": vctrl, f"xsynth.xfront.{LOOP_CAP_NODE}": vctrl})
    p_analog = " ".join(f"l_p{index}_src" for index in range(5))
    return files, f"""
{supplies_and_bias()}
{reference}
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
{static_inputs(setup.vdd, inputs)}
Xsynth ref iref out presc div fld early vctrl
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset l_t0 l_t1 l_t2 l_t3 l_fast
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic 0 synth
a_to_digital [div fld] [d_div d_fld] to_digital
a_logic [{msb_first(['d_ref', 'd_div', 'd_fld', 'd_run'])}] [{msb_first(LOGIC_OUTPUTS)}] loop_logic
{cosim_model('loop_logic', '../loop_logic.vvp', args)}
{BRIDGES}
{logic_outputs_to_analog()}
a_to_analog_p [{' '.join(LOGIC_OUTPUTS[:5])}] [{p_analog}] to_analog
{chr(10).join(f"Rl_p{index}_src l_p{index}_src l_p{index} 200" for index in range(5))}
{probe_modulus()}
{initial_conditions(start_nodes)}
.control
{save_only(vectors)}
{TRANSISTOR_TRANSIENT(stop)}
{wrdata('loop.dat', vectors)}
echo bench run complete
.endc
"""


def probe_bits(data):
    return [data[f"v(probe_p{index})"] for index in range(5)]


def loop_edges(data, vdd, prefix="", margin=T_REF / 2):
    """Reference edges after the DTC with at least margin of data after them, and divider edges."""
    half = vdd / 2
    reference = measure.edge_times(data["time"], data[f"v({prefix}ref_dtc)"], half)
    reference = reference[reference < data["time"][-1] - margin]
    divided = measure.edge_times(data["time"], data["v(div)"], half)
    return reference, divided


def cycle_levels(data, node, reference, vdd):
    """A logic level sampled at each reference cycle's falling edge, between the first and last reference edge."""
    falling = measure.edge_times(data["time"], data["v(ref)"], vdd / 2, rising=False)
    falling = falling[(falling > reference[0]) & (falling < reference[-1])]
    return np.interp(falling, data["time"], data[node]) > vdd / 2


def judge_settling(folder, vdd):
    data = measure.read_wrdata(folder / "settle.dat")
    reference, divided = loop_edges(data, vdd, "xfront.")
    if reference.size < QUIET_CYCLES + 1:
        raise BenchError(f"settling run: {reference.size} DTC edges, at least {QUIET_CYCLES + 1} needed")
    errors = measure.phase_errors(reference, divided, T_REF / 2)
    last = errors[-QUIET_CYCLES:]

    # mean frequency over the last 20 divider cycles
    tail = divided[divided <= reference[-1] + T_REF / 2][-(QUIET_CYCLES + 1):]
    ratios = measure.modulus_at(data["time"], probe_bits(data), tail[:-1] - 0.1e-9, vdd / 2)
    frequency = measure.mean_frequency(tail, ratios)

    wide = cycle_levels(data, "v(l_wide)", reference, vdd)
    fld = cycle_levels(data, "v(fld)", reference, vdd)
    early = cycle_levels(data, "v(early)", reference, vdd)
    worst, settled = measure.settled(last, frequency, F_OUT, LOCK_WINDOW, LOCK_FREQUENCY, wide, QUIET_CYCLES)
    return {"errors": errors, "worst": worst, "frequency": frequency, "ratios": ratios,
            "lock_point": float(np.mean(last)), "wide_cycles": int(np.count_nonzero(wide)),
            "fld_cycles": int(np.count_nonzero(fld)), "cycles": int(reference.size),
            "early_share": measure.early_share(early[-QUIET_CYCLES:]),
            "stopped": bool(data["v(quiet)"][-1] > vdd / 2) if "v(quiet)" in data else False,
            "locked": settled}


def cycles_near_lock(data, setup, prefix, cycles, run):
    """Reference and divider edges, phase errors and pump charge per cycle of a run of a known length."""
    reference, divided = loop_edges(data, setup.vdd, prefix, margin=0.1e-9)
    if reference.size != cycles + 1:
        raise BenchError(f"{run}: {reference.size} DTC edges for {cycles + 1} reference edges")
    errors = measure.phase_errors(reference, divided, T_REF / 2)

    # pump charge per cycle from the filter's two capacitors, before each reference edge
    charges = measure.pump_charge(data["time"], [data["v(vctrl)"], data[f"v({prefix}{LOOP_CAP_NODE})"]],
                                  [FILTER_CF * setup.cscale, FILTER_CL * setup.cscale], reference - 0.2e-9)
    return reference, divided, errors, charges


def judge_transistor(folder, setup, kvco):
    vdd = setup.vdd
    data = measure.read_wrdata(folder / "loop.dat")
    reference, divided, errors, charges = cycles_near_lock(data, setup, "xsynth.xfront.", TRANSISTOR_CYCLES,
                                                           "transistor run")

    # divider edges that meet the reference edges, and the ring cycles between them
    divided = np.array([divided[np.argmin(np.abs(divided - edge))] for edge in reference])
    clock = measure.edge_times(data["time"], data["v(xsynth.xring.clk)"], vdd / 2)
    counts = measure.cycle_counts(clock, divided)
    commanded = measure.modulus_at(data["time"], probe_bits(data), divided[:-1] - 0.1e-9, vdd / 2)
    fld = cycle_levels(data, "v(fld)", reference, vdd)

    start = reference[0]
    ripple = measure.tone_amplitude(data["time"], data["v(vctrl)"], F_REF, start, TRANSISTOR_CYCLES, detrend=True)
    power = measure.mean_power(data["time"], -data["i(vdd)"], vdd, start, start + TRANSISTOR_CYCLES * T_REF)
    return {"errors": errors, "counts": counts,
            "commanded": commanded, "charges": charges, "fld": fld,
            "ripple": ripple, "spur": measure.spur_dbc(ripple, kvco, F_REF), "power": power}


def first_divider_edge(folder, vdd):
    data = measure.read_wrdata(folder / "loop.dat")
    divided = measure.edge_times(data["time"], data["v(div)"], vdd / 2)
    divided = divided[divided > 0.05e-9]
    if divided.size == 0:
        raise BenchError("transistor run: no divider edge")
    return float(divided[0])


def block_runs(setup, runs):
    """Ring, DTC and bang-bang flop at the corner, the ring's chain on one worker and the rest beside it."""
    def report(future):
        if future.exception() is not None:
            log(f"block run failed: {future.exception()}")

    with concurrent.futures.ThreadPoolExecutor(3) as blocks:
        ring = blocks.submit(measure_ring, setup, runs)
        dtc = blocks.submit(measure_dtc, setup, runs)
        bbpd = blocks.submit(measure_bbpd, setup, runs)
        for future in (ring, dtc, bbpd):
            future.add_done_callback(report)
        return ring.result(), dtc.result(), bbpd.result()


# Design-time slices of the settling deck

def slice_setting(text):
    """A slice's maximum step and chgtol from 8p or 8p@5e-16; without @ the slice keeps ngspice's chgtol."""
    step, at, chgtol = text.partition("@")
    try:
        if not step.endswith("p"):
            raise ValueError
        seconds = float(step[:-1]) * 1e-12
        charge = float(chgtol) if at else None
    except ValueError:
        raise argparse.ArgumentTypeError(f"a slice setting reads STEPp or STEPp@CHGTOL, not {text!r}") from None
    if seconds <= 0 or (charge is not None and charge <= 0):
        raise argparse.ArgumentTypeError(f"a slice setting needs a positive step and chgtol, not {text!r}")
    return {"name": text, "step": seconds, "chgtol": charge}


def judge_slice(folder, setup, name):
    """Phase errors, and fld and wide at each cycle's falling reference edge, of a slice."""
    data = measure.read_wrdata(folder / "settle.dat")
    reference, _, errors, _ = cycles_near_lock(data, setup, "xfront.", SLICE_CYCLES, name)
    return {"errors": errors, "fld": cycle_levels(data, "v(fld)", reference, setup.vdd),
            "wide": cycle_levels(data, "v(l_wide)", reference, setup.vdd)}


def compare_slices(reference, other, tolerance=SLICE_TOLERANCE):
    """Largest phase-error difference of a slice from the reference slice, and whether fld and wide agree."""
    for key in ("errors", "fld", "wide"):
        if len(reference[key]) != len(other[key]) or len(reference[key]) == 0:
            raise BenchError(f"the slices hold {len(reference[key])} and {len(other[key])} cycles of {key}")
    largest = float(np.max(np.abs(np.asarray(other["errors"]) - np.asarray(reference["errors"]))))
    levels = bool(np.array_equal(reference["fld"], other["fld"]) and np.array_equal(reference["wide"], other["wide"]))
    return {"largest": largest, "levels": levels, "held": largest <= tolerance and levels}


def settle_slices(setup, runs, settings, deck):
    """One slice a setting, side by side, each compared with the slice of the smallest step."""
    def one(setting):
        name = f"slice_{setting['name'].replace('@', '_')}"
        files, text = deck(setting["step"])
        folder = setup.run(name, f"settling slice at {setting['name']}", text, minutes=SLICE_MINUTES, files=files,
                           options=chgtol_options(setting["chgtol"]))
        return dict(judge_slice(folder, setup, name), cpu=setup.cpu[name], wall=setup.wall[name])

    futures = [runs.submit(one, setting) for setting in settings]
    results = []
    for setting, future in zip(settings, futures):
        try:
            results.append(future.result())
        except (BenchError, measure.MeasureError) as error:
            log(f"slice {setting['name']} failed: {error}")
            results.append(None)

    # per-cycle table
    log(f"slices at {setup.corner}, {SLICE_CYCLES} cycles with the {STEP_PS * 1e12:.0f} ps step at cycle "
        f"{STEP_CYCLE}; phase error (ps), fld, wide per setting")
    ran = [(setting, result) for setting, result in zip(settings, results) if result is not None]
    log("cycle " + " ".join(f"{setting['name']:>22}" for setting, _ in ran))
    for cycle in range(SLICE_CYCLES + 1):
        cells = []
        for _, result in ran:
            if cycle < SLICE_CYCLES:
                cells.append(f"{result['errors'][cycle] * 1e12:8.2f} {int(result['fld'][cycle])} "
                             f"{int(result['wide'][cycle])}")
            else:
                cells.append(f"{result['errors'][cycle] * 1e12:8.2f}    ")
        log(f"{cycle:5d} " + " ".join(f"{cell:>22}" for cell in cells))

    # each against the smallest step
    first = min(range(len(settings)), key=lambda index: settings[index]["step"])
    reference = results[first]
    for setting, result in zip(settings, results):
        if result is None:
            log(f"slice {setting['name']}: failed")
            continue
        line = f"slice {setting['name']}: {result['cpu']:.0f} s CPU, {result['wall']:.0f} s wall"
        if reference is not None and result is not reference:
            compared = compare_slices(reference, result)
            line += (f", largest error difference {compared['largest'] * 1e12:.2f} ps from {settings[first]['name']}, "
                     f"fld and wide {'agree' if compared['levels'] else 'differ'}, "
                     f"{'holds' if compared['held'] else 'does not hold'}")
        log(line)
    return 0 if all(result is not None for result in results) else 1


# Model against the settling run

def model_params_module():
    """scripts/model_params.py, imported late because it builds on this bench's decks."""
    import model_params
    return model_params


def model_front_runs(setup, bbpd):
    """The front end's parameters that the model needs beyond the block runs, one run after another.

    model_params raises its own copy of this bench's errors, so each becomes a BenchError here.
    """
    params = model_params_module()
    runs = {"pump": lambda: params.run_pump(setup),
            "filter": lambda: params.run_filter(setup),
            "preset": lambda: params.run_preset(setup),
            "bias_relax": lambda: params.run_bias_relax(setup),
            "pfd": lambda: params.run_pfd(setup),
            "dapd_early": lambda: params.run_dapd_side(setup, "early"),
            "dapd_late": lambda: params.run_dapd_side(setup, "late"),
            "bbpd_trim": lambda: params.run_bbpd_trim(setup, reset=(bbpd["after_early"], bbpd["after_late"]))}
    results = {}
    for name, run in runs.items():
        try:
            results[name] = run()
        except Exception as error:
            raise BenchError(f"model block run {name}: {error}") from error
    return results


def model_values(setup, ring, dtc, bbpd, front, lock_point):
    """The settling run's parameters: its fitted ring and the front end's block runs.

    The behavioural ring follows vctrl at once, so the tail has no pole, and the pump's fixed charge
    places the model's lock point where the lock-point run predicts it.
    """
    narrow_up, narrow_down = front["pump"][setup.ip_code][:2]
    values = {"corner": setup.corner, "source": "schematic", "vdd": setup.vdd, "f_ref": F_REF,
              "band": {ring["band"]: [(float(v), float(f)) for v, f in zip(ring["volts"], ring["curve"])]},
              "tail_pole_hz": 0.0,
              "pump_fixed_c": -lock_point * 0.5 * (narrow_up + narrow_down),
              "dtc": [(0, dtc["shortest"]), (1023, dtc["longest"])],
              "bbpd_threshold_s": (bbpd["after_early"], bbpd["after_late"]),
              "divider_delay_s": ring["divider_delay"]}
    values.update(model_params_module().front_values(setup, front))
    return values


def read_model_edges(text, count):
    """Phase error, fld and wide of each reference edge from the model's step output, edges 0 to count - 1."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "edge":
            continue
        if len(fields) != 5:
            raise BenchError(f"model: unreadable line {line.strip()!r}")
        try:
            index, error, fld, wide = int(fields[1]), float(fields[2]), int(fields[3]), int(fields[4])
        except ValueError:
            raise BenchError(f"model: unreadable line {line.strip()!r}") from None
        if index != len(rows) or fld not in (0, 1) or wide not in (0, 1) or not np.isfinite(error):
            raise BenchError(f"model: line {line.strip()!r} out of order or out of range")
        rows.append((error, fld, wide))
    if len(rows) != count:
        raise BenchError(f"model: {len(rows)} reference edges, {count} expected")
    errors, fld, wide = (np.array(column) for column in zip(*rows))
    return errors, fld.astype(bool), wide.astype(bool)


LMS_FIGURES = ("bbpd_offset_ps", "bbpd_trim_code", "bbpd_trimmed_offset_ps", "lms_gain_error_pct", "lms_residual_ps")


def read_model_figures(text, names):
    """Figures printed by the model as name = value (model, ...); each name exactly once, as a number."""
    figures = {}
    for line in text.splitlines():
        name, equals, rest = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in figures:
            raise BenchError(f"model: {name} printed twice")
        try:
            figures[name] = float(rest.split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"model: unreadable line {line.strip()!r}") from None
        if not np.isfinite(figures[name]):
            raise BenchError(f"model: {name} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("model: no figure for " + ", ".join(missing))
    return figures


def run_model(setup, name, arguments):
    """One run of the model on the bench's own parameter file; its output is kept beside the file."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing; build the model first (make model-build)")
    log(f"model {name} run: " + " ".join(arguments))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(MODEL)] + arguments, capture_output=True, text=True, timeout=MODEL_MINUTES * 60)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (setup.dir / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model {name} run exited with {result.returncode}: {result.stderr.strip()}")
    log(f"model {name} run done: {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s CPU")
    return result.stdout


def write_model_params(setup, name, values):
    path = setup.dir / f"model_{name}.params"
    try:
        model_params_module().write_params(
            path, values, f"written by scripts/loop_bench.py at corner {setup.corner} for the model's {name} run",
            every_band=False)
    except Exception as error:
        raise BenchError(f"model parameters: {error}") from error
    return path


def model_lms(setup, ring, dtc, bbpd, front, lock_point):
    """The model's LMS at 4.8 GHz with its lock point placed at the settling run's, so the bang-bang flop
    sees the loop's own offset (R3-9)."""
    path = write_model_params(setup, "lms", model_values(setup, ring, dtc, bbpd, front, lock_point))
    text = run_model(setup, "lms", ["lms", str(path), "--band", str(ring["band"])])
    for line in text.splitlines():
        if line.startswith("lms: "):
            log(f"model {line}")
    return read_model_figures(text, LMS_FIGURES)


def model_step(setup, ring, dtc, bbpd, front, lock_point, settle):
    """The model from the settling run's preset through its 100 ps step, started at its first error."""
    path = write_model_params(setup, "step", model_values(setup, ring, dtc, bbpd, front, lock_point))
    errors = settle["errors"]
    text = run_model(setup, "step", [
        "step", str(path), "--band", str(ring["band"]), "--vctrl", f"{ring['preset']:.6f}",
        "--gain", str(dtc["gain_code"]), "--n-int", str(N_INT), "--fraction", str(FRACTION),
        "--fld-hold", str(FLD_HOLD), "--first-error", f"{errors[0]:.6e}", "--step", f"{STEP_PS:.6e}",
        "--step-cycle", str(STEP_CYCLE), "--cycles", str(errors.size)])
    return read_model_edges(text, errors.size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--stop-after", choices=["blocks", "settle", "transistor"],
                        help="end early while designing; transistor leaves out the settling run")
    parser.add_argument("--slice", nargs="+", type=slice_setting, metavar="SETTING",
                        help="after the block runs, one settling slice a setting (8p or 8p@5e-16), each "
                             "compared with the slice of the smallest step")
    args = parser.parse_args()
    started = time.time()
    setup = Setup()
    log(f"corner {setup.corner}, vdd {setup.vdd} V, runs in {setup.dir}, {WORKERS} ngspice runs at once")
    runs = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        status = closed_loop(setup, runs, args.stop_after, args.slice)
    finally:
        runs.shutdown(cancel_futures=True)
        log("CPU by run (s): " + " ".join(f"{name} {cpu:.1f}" for name, cpu in setup.cpu.items()))
        log(f"total CPU {sum(setup.cpu.values()):.0f} core-seconds, wall {time.time() - started:.0f} s")
    return status


def judge_lock_point(folder, setup, first_edge):
    """Lock point predicted from a short run near lock: each cycle's error less its charge over I_P."""
    vdd = setup.vdd
    data = measure.read_wrdata(folder / "settle.dat")
    reference, _, errors, charges = cycles_near_lock(data, setup, "xfront.", LOCK_POINT_CYCLES, "lock-point run")
    wide = cycle_levels(data, "v(l_wide)", reference, vdd)
    if np.any(wide):
        raise BenchError("lock-point run: wide mode engaged, so the narrow pump current does not hold")
    lock_point = measure.predicted_lock_point(errors[1:-1], charges[1:], pump_narrow(setup))
    delayed = reference[reference > first_edge]
    if delayed.size == 0 or delayed[0] > first_edge + T_REF / 2:
        raise BenchError("lock-point run: no DTC edge within half a cycle of the first reference edge")
    return {"errors": errors, "charges": charges, "lock_point": lock_point,
            "source_delay": float(delayed[0] - first_edge)}


def log_settling(settle):
    log(f"settling run: {settle['cycles']} reference cycles "
        f"({'stopped on wide low' if settle['stopped'] else 'to its end'}), last 20 phase errors within "
        f"{settle['worst'] * 1e12:.2f} ps, mean frequency {settle['frequency'] / 1e9:.7f} GHz, "
        f"lock point {settle['lock_point'] * 1e12:.2f} ps, wide held {settle['wide_cycles']} cycles, "
        f"fld high {settle['fld_cycles']} cycles")
    log("settling run phase errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in settle["errors"]))


def transistor_run(setup, runs, ring, dtc, predicted, vectors=LOOP_VECTORS):
    """Every block on transistors for ten cycles, placed about 4 ps late of the predicted lock point."""
    preset = ring["preset"]
    ring_state = ring["state"]
    front_state = operating_point(
        setup, runs, "front_start", front_body(setup, dtc["first_code"], setup.vdd, ring_state["div"], preset))
    start = renamed(front_state, {"xfront.": "xsynth.xfront.", "xref_buffer.": "xref_buffer."},
                    dict({net: net for net in FRONT_NETS}, ivco="xsynth.ivco", ibuf="xsynth.ibuf"))
    start.update(renamed(ring_state, {"xring.": "xsynth.xring."},
                         {"div": "div", "out": "out", "presc": "presc", "ivco": "xsynth.ivco", "ibuf": "xsynth.ibuf"}))

    start.update(quiet_start(setup, runs, "front_pump_start", "xsynth.xfront.", preset, start))

    # The ring check starts from the same state, so its first divider edge stands for this run's (0.9 ps apart at tt).
    divider_edge = ring["first_divider"]
    target = predicted["lock_point"] + START_OFFSET
    first_edge = divider_edge - target - predicted["source_delay"]
    if first_edge < TRANSISTOR_FIRST_FALL + 0.1e-9:
        raise BenchError(f"the first divider edge at {divider_edge * 1e9:.3f} ns leaves no room for the reference")
    edges = reference_edges(first_edge, TRANSISTOR_CYCLES + 1, TRANSISTOR_CYCLES // 2, TRANSISTOR_STEP)
    files, deck = transistor_deck(setup, ring["band"], preset, dtc["gain_code"], edges, edges[-1] + 1e-9, start,
                                  vectors)
    folder = setup.run("transistor", "transistor run", deck, minutes=TRANSISTOR_MINUTES, files=files)
    log(f"transistor run: first divider edge {first_divider_edge(folder, setup.vdd) * 1e9:.5f} ns, "
        f"placed for {divider_edge * 1e9:.5f} ns")
    return folder


def log_lock_point(predicted):
    log("lock-point run: errors (ps) " + " ".join(f"{e * 1e12:.2f}" for e in predicted["errors"])
        + f", predicted lock point {predicted['lock_point'] * 1e12:.2f} ps, reference source to DTC output "
        f"{predicted['source_delay'] * 1e12:.1f} ps")


def log_transistor(transistor, lock_point, against):
    change, _ = measure.correction_sign(transistor["charges"], TRANSISTOR_STEP, TRANSISTOR_CYCLES // 2)
    offsets = transistor["errors"] - lock_point
    log(f"transistor run: counts {transistor['counts']}, commanded {transistor['commanded']}")
    log(f"transistor run errors against {against} (ps): " + " ".join(f"{e * 1e12:.2f}" for e in offsets))
    log("transistor run pump charge per cycle (fC): " + " ".join(f"{q * 1e15:.3f}" for q in transistor["charges"]))
    log("transistor run fld by cycle: " + " ".join(str(int(level)) for level in transistor["fld"]))
    log(f"transistor run: mean charge of cycles 5 to 9 less cycles 0 to 4 {change * 1e15:+.4f} fC "
        f"for a reference step of {TRANSISTOR_STEP * 1e12:+.0f} ps")


def transistor_only(setup, runs, ring, dtc, lock_point_run):
    """The lock-point run and the transistor run without the settling run, judged against the predicted lock point."""
    predicted = lock_point_run()
    log_lock_point(predicted)
    folder = transistor_run(setup, runs, ring, dtc, predicted, LOOP_VECTORS + PFD_VECTORS)
    transistor = judge_transistor(folder, setup, ring["kvco"])
    log_transistor(transistor, predicted["lock_point"], "the predicted lock point")
    log("no lock decision, since the settling run did not run")
    return 0


def closed_loop(setup, runs, stop_after, slices=None):
    # Take cores first for every run that leads to the settling run, which sets the length of CI
    setup.priority = 0
    setup.critical = setup.corner == CRITICAL_CORNER
    block_start = len(setup.cpu)
    ring, dtc, bbpd = block_runs(setup, runs)
    block_cpu = sum(list(setup.cpu.values())[block_start:])
    setup.ip_code = reset_pump_codes(REGISTERS.read_text())[ring["band"]]
    log(f"pump code {setup.ip_code} ({pump_narrow(setup) * 1e6:.0f} uA narrow), the register table's reset value "
        f"for band {ring['band']}")
    log(f"preset vctrl {ring['preset']:.4f} V (checked {(ring['checked'] / F_OUT - 1) * 100:+.4f} %), "
        f"Kvco {ring['kvco'] / 1e9:.3f} GHz/V, divider delay {ring['divider_delay'] * 1e12:.1f} ps "
        f"modulo one period, G code {dtc['gain_code']}, bbpd threshold {bbpd['after_early'] * 1e12:.2f} ps after "
        f"early and {bbpd['after_late'] * 1e12:.2f} ps after late")
    log(f"block runs: {block_cpu:.0f} core-seconds")
    if stop_after == "blocks":
        return 0

    # settling run and lock-point run: start from the front end's operating point with the reference high
    body = front_body(setup, dtc["first_code"], setup.vdd, 0, ring["preset"], div_buffer=True)
    state = operating_point(setup, runs, "settle_start", body)
    start = renamed(state,
                    {"xfront.": "xfront.", "xref_buffer.": "xref_buffer.", "xdiv_buffer.": "xdiv_buffer."},
                    {net: net for net in FRONT_NETS + ["div", "div_drive", "ivco", "ibuf"]})
    start.update(quiet_start(setup, runs, "settle_pump_start", "xfront.", ring["preset"], start))
    setup.priority = 1
    model_delay = max(1e-12, ring["divider_delay"] - 25e-12)
    first_divider = FIRST_DIVIDER_EDGE + ring["divider_delay"]
    first_edge = first_divider - dtc["first_delay"] - dtc["buffer_delay"]

    if slices:
        return settle_slices(setup, runs, slices, lambda step: settle_deck(
            setup, ring["volts"], ring["curve"], ring["preset"], dtc["gain_code"], model_delay, first_edge,
            start=start, cycles=SLICE_CYCLES, step=step))

    def settling_run():
        files, deck = settle_deck(setup, ring["volts"], ring["curve"], ring["preset"], dtc["gain_code"],
                                  model_delay, first_edge, start=start)
        minutes = SETTLE_MINUTES
        # Take a core before the other benches' runs, because the ff settling run sets the length of CI.
        folder = setup.run("settle", "settling run", deck, minutes=minutes, files=files,
                           options=settle_options(), priority=0)
        return judge_settling(folder, setup.vdd)

    def lock_point_run():
        files, deck = settle_deck(setup, ring["volts"], ring["curve"], ring["preset"], dtc["gain_code"],
                                  model_delay, first_edge, start=start, cycles=LOCK_POINT_CYCLES, step_cycle=None)
        folder = setup.run("lock_point", "lock-point run", deck, minutes=30, files=files,
                           options=settle_options())
        return judge_lock_point(folder, setup, first_edge)

    if stop_after == "transistor":
        return transistor_only(setup, runs, ring, dtc, lock_point_run)

    # The transistor run starts beside the settling run, placed against the lock point that a short
    # run of the same front end predicts, so the bench's wall time is the settling run's alone.
    with concurrent.futures.ThreadPoolExecutor(2) as closed:
        settling = closed.submit(settling_run)
        if stop_after == "settle":
            settle = settling.result()
            log_settling(settle)
            log(f"settling run {'settled' if settle['locked'] else 'not settled'}")
            return 0
        predicted = lock_point_run()
        log_lock_point(predicted)
        setup.priority = LATER_PRIORITY

        def transistor_then_front():
            folder = transistor_run(setup, runs, ring, dtc, predicted)
            return folder, model_front_runs(setup, bbpd)

        transistor_folder = closed.submit(transistor_then_front)
        settle = settling.result()
        log_settling(settle)
        folder, front = transistor_folder.result()
    transistor = judge_transistor(folder, setup, ring["kvco"])

    value, parts = measure.locked(settle["locked"], transistor, settle["lock_point"], N_RATIO, ERROR_WINDOW,
                                  TRANSISTOR_STEP, TRANSISTOR_CYCLES // 2)
    log_transistor(transistor, settle["lock_point"], "the lock point")
    log("lock decision parts: " + ", ".join(f"{name} {'right' if right else 'wrong'}" for name, right in parts.items()))

    offset, sides = measure.bbpd_offset(settle["lock_point"], [bbpd["after_early"], bbpd["after_late"]])
    print(f"locked = {value} (settling run and transistor run, schematic)")
    print(f"settle_worst_error_ps = {settle['worst'] * 1e12:.3f} (settling run, schematic with behavioural ring and divider)")
    print(f"settle_frequency_error_khz = {(settle['frequency'] - F_OUT) / 1e3:.3f} (settling run, schematic with behavioural ring and divider)")
    print(f"wide_cycles = {settle['wide_cycles']} (settling run, schematic with behavioural ring and divider)")
    print(f"bbpd_offset_ps = {offset * 1e12:.2f} (settling run's lock point "
          f"{settle['lock_point'] * 1e12:.2f} ps less the bbpd threshold run's threshold, the larger of "
          f"{sides[0] * 1e12:.2f} ps after an early and {sides[1] * 1e12:.2f} ps after a late decision, "
          f"within {bbpd['resolution'] * 1e12:.2f} ps, schematic)")
    print(f"bbpd_early_share = {settle['early_share']:.2f} (settling run's last {QUIET_CYCLES} cycles, schematic "
          f"with behavioural ring and divider)")
    print(f"lock_point_ps = {settle['lock_point'] * 1e12:.2f} (settling run, schematic with behavioural ring and "
          f"divider; the transistor run was placed against {predicted['lock_point'] * 1e12:.2f} ps from the "
          f"lock-point run)")
    print(f"fld_high_cycles = {int(np.count_nonzero(transistor['fld']))} (transistor run, schematic)")
    print(f"ref_spur_dbc = {transistor['spur']:.2f} (transistor run, schematic, Kvco {ring['kvco'] / 1e9:.3f} GHz/V "
          f"from the ring fit)")
    print(f"power_mw = {transistor['power'] * 1e3:.3f} (transistor run, schematic, analog supply)")

    # model against the settling run over the step
    model_errors, model_fld, model_wide = model_step(setup, ring, dtc, bbpd, front, predicted["lock_point"], settle)
    log("model phase errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in model_errors))
    log(f"model: fld high {int(np.count_nonzero(model_fld))} cycles, wide {int(np.count_nonzero(model_wide))} "
        f"cycles; settling run: fld {settle['fld_cycles']}, wide {settle['wide_cycles']}")
    share, worst = measure.agreement(model_errors, settle["errors"], STEP_PS, STEP_CYCLE)
    print(f"agreement_pct = {share:.2f} (model against the settling run, largest phase-error difference "
          f"{abs(model_errors[worst] - settle['errors'][worst]) * 1e12:.2f} ps at cycle {worst} over cycles "
          f"{STEP_CYCLE} to {settle['errors'].size - 1}, as a share of the {STEP_PS * 1e12:.0f} ps step; model with "
          f"the settling run's ring fit and schematic block runs)")

    # LMS with the loop's own bang-bang offset
    lms = model_lms(setup, ring, dtc, bbpd, front, settle["lock_point"])
    where = (f"model at N = 19.2 in band {ring['band']} with its lock point at the settling run's "
             f"{settle['lock_point'] * 1e12:.2f} ps, G preset 10 % high, schematic block runs")
    print(f"model_bbpd_offset_ps = {lms['bbpd_offset_ps']:.2f} ({where}; lock point less the mean of the flop's "
          f"two thresholds)")
    print(f"bbpd_trim_code = {lms['bbpd_trim_code']:.0f} ({where}; the trim code that LMS left)")
    print(f"model_bbpd_trimmed_offset_ps = {lms['bbpd_trimmed_offset_ps']:.2f} ({where}; lock point less the "
          f"flop's threshold at that code)")
    print(f"lms_gain_error_pct = {lms['lms_gain_error_pct']:.2f} ({where}; G after LMS against its ideal)")
    print(f"lms_residual_ps = {lms['lms_residual_ps']:.2f} ({where}; largest error about the lock point over "
          f"1,000 cycles)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
