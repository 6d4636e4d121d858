#!/usr/bin/env python3
"""Closed-loop bench of the synthesizer at one corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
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
IP_CODE = 9               # 20 uA narrow, the register table's entry near 4.8 GHz
STEP_PS = 100e-12         # reference phase step of the settling run
STEP_CYCLE = 5
SETTLE_CYCLES = 150
TRANSISTOR_CYCLES = 20
START_OFFSET = 5e-12      # phase offset of the transistor run against the lock point
LOCK_WINDOW = 10e-12
LOCK_FREQUENCY = 100e3
XTRTOL = int(os.environ.get("LOOP_XTRTOL", "1"))
TRANSISTOR_FIRST_FALL = 0.25e-9
ADC_DELAY = float(os.environ.get("LOOP_ADC_DELAY", "1e-12"))
SETTLE_STEP = float(os.environ.get("LOOP_SETTLE_STEP", "4e-12"))
WORKERS = int(os.environ.get("LOOP_WORKERS", "4"))

# Node names inside the blocks
LOOP_CAP_NODE = "xlf.zero"
RING_KICK = {"outp": 0.0, "outn": -0.3}  # against vdd, so the ring starts at once
FILTER_CF = 0.67e-12
DETECTOR_LOAD = 1.4e-15   # inputs of the PFD, discriminator and bang-bang flop, and the wire
FILTER_CL = 10e-12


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

    def deck(self, title, body, includes=()):
        return "\n".join([f"* {title}",
                          f".include {self.header}",
                          f".include {self.netlist}",
                          f".include {self.kit}",
                          f".include {ROOT / 'circuits' / 'synth.sp'}"]
                         + [f".include {path}" for path in includes]
                         + [".options method=trap", body, ".end", ""])

    def run(self, name, title, body, minutes=60, includes=(), files=None):
        """Run one deck in its own folder and return the folder; the log must show the run completed."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk, [f"set xtrtol={XTRTOL}"]))
        (folder / "deck.sp").write_text(self.deck(title, body, includes))
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        started = time.process_time()
        wall = time.time()
        try:
            with open(folder / "run.log", "w") as stream:
                result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream,
                                        stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
        text = (folder / "run.log").read_text(errors="replace")
        if result.returncode != 0 or "bench run complete" not in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"{name}: ngspice did not complete (exit {result.returncode}):\n{tail}")
        for line in text.splitlines():
            if (line.startswith("Error") or "Timestep too small" in line or "Unable to open" in line
                    or "mismatched" in line):
                raise BenchError(f"{name}: {line.strip()}")
        log(f"{name} done in {time.time() - wall:.0f} s")
        return folder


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


def wrdata(name, vectors):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {name} " + " ".join(vectors))


# Block runs at the corner

def ring_body(setup, band, vctrl):
    """Bias and oscillator chain with the divider at the loop's first ratio, vctrl held."""
    inputs = bits("l_b", band, 5)
    inputs.update(bits("l_p", N_INT, 5))
    inputs.update({"pre0": 0, "pre1": 0})
    return f"""
{supplies_and_bias()}
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10
{static_inputs(setup.vdd, inputs)}
Xbias iref pre0 pre1 icp ivco ibuf idtc vpre vdd 0 bias
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xring vctrl ivco ibuf out presc div
+ l_b0 l_b1 l_b2 l_b3 l_b4 l_p0 l_p1 l_p2 l_p3 l_p4
+ vdd vdd_logic 0 synth_ring
Cdiv_load div 0 {DETECTOR_LOAD:.3e}
"""


def tune_deck(setup, band, vctrl, stop=4e-9):
    """The ring with its bias and both buffers, the dividers left as their input loads."""
    inputs = bits("b", band, 5)
    inputs.update({"pre0": 0, "pre1": 0})
    kick = " ".join(f"v({node})={setup.vdd + offset:.3f}" for node, offset in RING_KICK.items())
    return f"""
{supplies_and_bias()}
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10
{static_inputs(setup.vdd, inputs)}
Xbias iref pre0 pre1 icp ivco ibuf idtc vpre vdd 0 bias
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Xbuf_mmd outp outn ibuf clk vdd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd 0 cml2cmos
Cw_outp outp 0 {{1f*wire}}
Cw_outn outn 0 {{1f*wire}}
Cclk_load clk 0 {{2f + 0.6f*wire}}
Cout_load out 0 {{3f + 0.6f*wire}}
.ic {kick}
.control
tran 1p {stop:.4e} 0 2p
{wrdata('ring.dat', ['v(outp)', 'v(outn)'])}
echo bench run complete
.endc
"""


def tune_frequency(folder, settle=1.5e-9):
    data = measure.read_wrdata(folder / "ring.dat")
    edges = measure.edge_times(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
    edges = edges[edges > settle]
    if edges.size < 5:
        raise BenchError(f"{folder.name}: the ring gave {edges.size} cycles after {settle * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_deck(setup, band, vctrl, stop=6e-9):
    kick = " ".join(f"v(xring.{node})={setup.vdd + offset:.3f}" for node, offset in RING_KICK.items())
    return f"""{ring_body(setup, band, vctrl)}
.ic {kick}
.control
tran 1p {stop:.4e} 0 2p
{wrdata('ring.dat', ['v(xring.outp)', 'v(xring.outn)', 'v(xring.clk)', 'v(div)'])}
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
    inputs.update(bits("l_ip", IP_CODE, 4))
    inputs.update({"l_wide": 0, "l_wideb": 1, "l_pre0": 0, "l_pre1": 0, "l_preset": 0})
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
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset
+ vdd vdd_logic 0 synth_front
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
    folder = pool.submit(setup.run, name, f"operating point {name}", body + OP_CONTROL).result()
    return read_op(folder)


FRONT_NETS = ["ref", "ref_drive", "vctrl", "fld", "early", "iref"]


def divider_delay(folder, vdd, settle=2e-9):
    """Delay from a ring crossing to the divider edge it raises, modulo one ring period."""
    data = measure.read_wrdata(folder / "ring.dat")
    time_axis = data["time"]
    difference = data["v(xring.outp)"] - data["v(xring.outn)"]
    edges = measure.edge_times(time_axis, difference, 0.0)
    edges = edges[edges > settle]
    if edges.size < 6:
        raise BenchError(f"{folder.name}: the ring gave {edges.size} cycles after {settle * 1e9:.1f} ns")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    divided = measure.edge_times(time_axis, data["v(div)"], vdd / 2)
    delay = None
    late = divided[divided > settle]
    if late.size:
        before = edges[edges < late[0]]
        if before.size:
            delay = math.fmod(late[0] - before[-1], 1 / frequency)
    return delay


def measure_ring(setup, pool):
    """Band nearest the output frequency at mid-window, its tuning curve and the divider's delay."""
    def scan(bands):
        jobs = {band: pool.submit(setup.run, f"ring_band{band:02d}", f"ring band {band}",
                                  tune_deck(setup, band, 0.325)) for band in bands}
        return {band: tune_frequency(job.result()) for band, job in jobs.items()}

    table = scan([0, 5, 10, 15, 20, 25, 31])
    coarse = min(table, key=lambda b: abs(table[b] - F_OUT))
    table.update(scan([b for b in range(max(0, coarse - 3), min(31, coarse + 3) + 1) if b not in table]))
    log("band frequencies at 0.325 V (GHz): " + " ".join(f"{b}:{table[b] / 1e9:.3f}" for b in sorted(table)))
    band = min(table, key=lambda b: abs(table[b] - F_OUT))
    log(f"band {band} at {table[band] / 1e9:.4f} GHz is nearest {F_OUT / 1e9:.3f} GHz")

    volts = [0.10, 0.15, 0.20, 0.25, 0.30, 0.325, 0.35, 0.40, 0.45, 0.50, 0.55]
    tunes = {v: pool.submit(setup.run, f"ring_tune{int(v * 1000):03d}", f"ring tune {v}",
                            tune_deck(setup, band, v, stop=6e-9))
             for v in volts}
    chain = pool.submit(setup.run, "ring_chain", "ring and dividers", ring_deck(setup, band, 0.325))
    curve = [tune_frequency(tunes[v].result(), settle=2e-9) for v in volts]
    if any(b <= a for a, b in zip(curve, curve[1:])):
        raise BenchError("the tuning curve is not monotonic: " + " ".join(f"{f / 1e9:.4f}" for f in curve))
    delay = divider_delay(chain.result(), setup.vdd)
    if delay is None:
        raise BenchError("no divider edge to fit the divider's delay")
    return band, np.array(volts), np.array(curve), delay


def dtc_deck(setup, codes):
    """Reference edges every 4 ns with the code changing on each falling edge."""
    edges = [1e-9 + index * T_REF for index in range(len(codes))]
    inputs = bits("l_ip", IP_CODE, 4)
    inputs.update({"l_wide": 0, "l_wideb": 1, "l_pre0": 0, "l_pre1": 0, "l_preset": 0})
    code_sources = []
    for bit in range(10):
        levels = [setup.vdd if (code >> bit) & 1 else 0.0 for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            change = edges[index] - T_REF / 2
            points += [(change, levels[index - 1]), (change + 20e-12, levels[index])]
        code_sources.append(f"Vl_c{bit} l_c{bit}_src 0 PWL(" +
                            " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")")
        code_sources.append(f"Rl_c{bit} l_c{bit}_src l_c{bit} 200")
    stop = edges[-1] + 2e-9
    return f"""
{supplies_and_bias()}
Vref ref_src 0 PWL({pwl_clock(edges, T_REF, setup.vdd)})
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
Vctrl vctrl_src 0 0.325
Rctrl vctrl_src vctrl 10
Vdiv div_src 0 0
Rdiv div_src div 200
{static_inputs(setup.vdd, inputs)}
{chr(10).join(code_sources)}
Xfront ref iref div fld early vctrl ivco ibuf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset
+ vdd vdd_logic 0 synth_front
.control
tran 1p {stop:.4e} 0 2p
{wrdata('dtc.dat', ['v(ref_src)', 'v(ref)', 'v(xfront.ref_dtc)'])}
echo bench run complete
.endc
"""


def dtc_delays(setup, pool, name, codes):
    folder = pool.submit(setup.run, name, f"dtc codes {codes}", dtc_deck(setup, codes)).result()
    data = measure.read_wrdata(folder / "dtc.dat")
    half = setup.vdd / 2
    source = measure.edge_times(data["time"], data["v(ref_src)"], half)
    buffered = measure.edge_times(data["time"], data["v(ref)"], half)
    delayed = measure.edge_times(data["time"], data["v(xfront.ref_dtc)"], half)
    if source.size != len(codes) or buffered.size != len(codes) or delayed.size != len(codes):
        raise BenchError(f"{name}: {delayed.size} DTC output edges for {len(codes)} reference edges")
    return delayed - buffered, float(np.mean(buffered - source))


def measure_dtc(setup, pool):
    """Gain code G (steps per VCO period, 10.6 bits) and the delay of the first code."""
    ends, buffer_delay = dtc_delays(setup, pool, "dtc_range", [0, 1023, 0])
    span = ends[1] - ends[0]
    if span <= 0:
        raise BenchError(f"the DTC range is {span * 1e12:.1f} ps")
    gain = (1 / F_OUT) * 1023 / span
    gain_code = int(round(gain * 64))
    if not 0 < gain_code < 65536:
        raise BenchError(f"gain code {gain_code} is out of range")
    first_code = min(1023, gain_code >> 6)
    first, _ = dtc_delays(setup, pool, "dtc_first", [first_code, 0])
    log(f"DTC range {span * 1e12:.1f} ps, G = {gain:.2f} steps a VCO period, code {first_code} "
        f"delays {first[0] * 1e12:.1f} ps, reference buffer {buffer_delay * 1e12:.1f} ps")
    return gain_code, first_code, float(first[0]), buffer_delay, float(ends[0])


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


def reference_edges(first, count, step_cycle=None):
    edges = [first + index * T_REF for index in range(count)]
    if step_cycle is not None:
        edges = [edge + (STEP_PS if index >= step_cycle else 0.0) for index, edge in enumerate(edges)]
    return edges


FIRST_DIVIDER_EDGE = 1.9e-9   # of the behavioural divider, before its delay; under half a cycle
RATIO_STEP = 10.0             # volts of the oscillator model's input between two ratios


def settle_deck(setup, curve_volts, curve_hz, vctrl, gain_code, divider_delay, first_edge, front="synth_front",
                start=None):
    """Transistor front end around a behavioural ring and divider and the co-simulated logic.

    The ring and divider are one controlled oscillator at the divided frequency: its input is vctrl
    plus RATIO_STEP volts for each unit of the ratio above N_INT, and its table holds f(vctrl) / ratio.
    Its edges are the divider's edges, so no 4.8 GHz events slow the run.
    """
    edges = reference_edges(first_edge, SETTLE_CYCLES + 1, STEP_CYCLE)
    stop = edges[-1] + 1e-9
    inputs = bits("l_ip", IP_CODE, 4)
    inputs.update({"l_pre0": 0, "l_pre1": 0, "l_preset": 0})
    start_nodes = dict(start or {})
    start_nodes.update({"vctrl": vctrl, f"xfront.{LOOP_CAP_NODE}": vctrl})

    # oscillator table over vctrl for the two ratios of the channel
    cntl, freq = [], []
    for ratio in (N_INT, N_INT + 1):
        cntl += [v + RATIO_STEP * (ratio - N_INT) for v in curve_volts]
        freq += [f / ratio for f in curve_hz]
    first_frequency = float(np.interp(vctrl, curve_volts, curve_hz)) / N_INT
    # d_osc rises where its phase crosses a whole cycle and is low over the second half
    phase = (1.0 - FIRST_DIVIDER_EDGE * first_frequency) % 1.0
    args = {"n_int": N_INT, "fraction": FRACTION, "gain": gain_code, "dapd_en": 1, "residue": 0, "quiet": 1}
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
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset
+ vdd vdd_logic 0 {front}

* behavioural ring and divider, fitted at this corner
Cvco_input vctrl 0 1f
a_ratio [{' '.join(ratio_bits)}] [ratio0 ratio1 ratio2 ratio3 ratio4] to_ratio
.model to_ratio dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=1p t_fall=1p)
{chr(10).join(f'Rratio{index} ratio{index} 0 1Meg' for index in range(5))}
Bcontrol control 0 V=v(vctrl) + {RATIO_STEP}*(v(ratio0) + 2*v(ratio1) + 4*v(ratio2) + 8*v(ratio3) + 16*v(ratio4) - {N_INT})
a_ring control d_div ring_model
.model ring_model d_osc(cntl_array=[{' '.join(f'{v:.4f}' for v in cntl)}]
+ freq_array=[{' '.join(f'{f:.6e}' for f in freq)}] duty_cycle=0.5 init_phase={phase * 360:.6f}
+ rise_delay={divider_delay:.4e} fall_delay={divider_delay:.4e})
a_to_digital [fld] [d_fld] to_digital
a_logic [{msb_first(['d_ref', 'd_fld', 'd_run', 'd_div'])}] [{msb_first(LOGIC_OUTPUTS + ratio_bits)}] settle_logic
{cosim_model('settle_logic', '../settle_top.vvp', args)}
{BRIDGES}
{logic_outputs_to_analog()}
a_div [d_div] [div_src] to_analog
Rdiv div_src div_drive 200
Xdiv_buffer div_drive div vdd 0 logic_pair
{probe_modulus()}
{initial_conditions(start_nodes)}
.control
tran 1p {stop:.4e} 0 {SETTLE_STEP * 1e12:g}p{' uic' if start else ''}
{wrdata('settle.dat', ['v(ref)', 'v(xfront.ref_dtc)', 'v(div)', 'v(vctrl)', f'v(xfront.{LOOP_CAP_NODE})',
                       'v(fld)', 'v(l_wide)'] + [f'v(probe_p{index})' for index in range(5)])}
echo bench run complete
.endc
"""


def transistor_deck(setup, band, vctrl, vcap, gain_code, first_edge, cycles, start):
    edges = reference_edges(first_edge, cycles + 1) if cycles else []
    stop = (edges[-1] + 1e-9) if edges else 8e-9
    inputs = bits("l_b", band, 5)
    inputs.update(bits("l_ip", IP_CODE, 4))
    inputs.update({"l_pre0": 0, "l_pre1": 0, "l_preset": 0})
    args = {"n_int": N_INT, "fraction": FRACTION, "gain": gain_code, "dapd_en": 1, "residue": 0, "quiet": 1}
    files, reference = reference_source(edges, T_REF, first_fall=TRANSISTOR_FIRST_FALL)
    start_nodes = dict(start)
    start_nodes.update({f"xsynth.xring.{node}": setup.vdd + offset for node, offset in RING_KICK.items()})
    start_nodes.update({"vctrl": vctrl, f"xsynth.xfront.{LOOP_CAP_NODE}": vcap})
    p_analog = " ".join(f"l_p{index}_src" for index in range(5))
    return files, f"""
{supplies_and_bias()}
{reference}
Rref ref_src ref_drive 200
Xref_buffer ref_drive ref vdd_logic 0 logic_pair
{static_inputs(setup.vdd, inputs)}
Xsynth ref iref out presc div fld early vctrl
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9
+ l_wide l_wideb l_ip0 l_ip1 l_ip2 l_ip3 l_pre0 l_pre1 l_preset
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
tran 1p {stop:.4e} 0 2p
{wrdata('loop.dat', ['v(ref)', 'v(xsynth.xfront.ref_dtc)', 'v(div)', 'v(vctrl)',
                     f'v(xsynth.xfront.{LOOP_CAP_NODE})', 'v(fld)', 'v(xsynth.xring.clk)', 'i(vdd)']
       + [f'v(probe_p{index})' for index in range(5)])}
echo bench run complete
.endc
"""


def modulus_at(data, times, vdd):
    """The logic's modulus read from its probe nodes at the given times."""
    values = []
    for moment in times:
        value = 0
        for index in range(5):
            if np.interp(moment, data["time"], data[f"v(probe_p{index})"]) > vdd / 2:
                value |= 1 << index
        values.append(value)
    return values


def loop_edges(data, vdd, prefix=""):
    half = vdd / 2
    reference = measure.edge_times(data["time"], data[f"v({prefix}ref_dtc)"], half)
    divided = measure.edge_times(data["time"], data["v(div)"], half)
    return reference, divided


def judge_settling(folder, vdd):
    data = measure.read_wrdata(folder / "settle.dat")
    reference, divided = loop_edges(data, vdd, "xfront.")
    if reference.size < SETTLE_CYCLES:
        raise BenchError(f"settling run: {reference.size} DTC edges for {SETTLE_CYCLES + 1} reference edges")
    errors = measure.phase_errors(reference, divided, T_REF / 2)
    last = errors[-20:]

    # mean frequency over the last 20 divider cycles
    tail = divided[-21:]
    ratios = modulus_at(data, tail[:-1] - 0.1e-9, vdd)
    frequency = measure.mean_frequency(tail, ratios)

    # wide mode and fld, sampled on the reference's falling edges
    falling = measure.edge_times(data["time"], data["v(ref)"], vdd / 2, rising=False)
    wide = np.interp(falling, data["time"], data["v(l_wide)"]) > vdd / 2
    fld = np.interp(falling, data["time"], data["v(fld)"]) > vdd / 2
    final = {"vctrl": float(np.mean(data["v(vctrl)"][-200:])),
             "vcap": float(data[f"v(xfront.{LOOP_CAP_NODE})"][-1])}
    worst, locked = measure.settled(last, frequency, F_OUT, LOCK_WINDOW, LOCK_FREQUENCY)
    return {"errors": errors, "worst": worst, "frequency": frequency, "ratios": ratios,
            "lock_point": float(np.mean(last)), "wide_cycles": int(np.count_nonzero(wide)),
            "fld_cycles": int(np.count_nonzero(fld)), "final": final,
            "locked": locked}


def judge_transistor(folder, setup, kvco):
    vdd = setup.vdd
    data = measure.read_wrdata(folder / "loop.dat")
    reference, divided = loop_edges(data, vdd, "xsynth.xfront.")
    if reference.size < TRANSISTOR_CYCLES:
        raise BenchError(f"transistor run: {reference.size} DTC edges for {TRANSISTOR_CYCLES + 1} reference edges")
    errors = measure.phase_errors(reference, divided, T_REF / 2)
    divided = divided[divided > reference[0] - T_REF / 2]
    clock = measure.edge_times(data["time"], data["v(xsynth.xring.clk)"], vdd / 2)
    counts = measure.cycle_counts(clock, divided)
    commanded = modulus_at(data, divided[:-1] - 0.1e-9, vdd)

    # pump charge per cycle from the filter's two capacitors, before each reference edge
    moments = reference - 0.2e-9
    charge = (FILTER_CF * setup.cscale * np.interp(moments, data["time"], data["v(vctrl)"])
              + FILTER_CL * setup.cscale * np.interp(moments, data["time"],
                                                     data[f"v(xsynth.xfront.{LOOP_CAP_NODE})"]))
    per_cycle = np.diff(charge)

    falling = measure.edge_times(data["time"], data["v(ref)"], vdd / 2, rising=False)
    falling = falling[falling > reference[0]]
    fld = np.interp(falling, data["time"], data["v(fld)"]) > vdd / 2

    start = reference[4]
    cycles = int((reference[-1] - start) / T_REF)
    ripple = measure.tone_amplitude(data["time"], data["v(vctrl)"], F_REF, start, cycles)
    power = measure.mean_power(data["time"], -data["i(vdd)"], vdd, start, start + cycles * T_REF)
    return {"errors": errors, "counts": counts, "commanded": commanded, "per_cycle": per_cycle,
            "fld_cycles": int(np.count_nonzero(fld)), "ripple": ripple,
            "spur": measure.spur_dbc(ripple, kvco, F_REF), "power": power}


def first_divider_edge(folder, vdd):
    data = measure.read_wrdata(folder / "loop.dat")
    divided = measure.edge_times(data["time"], data["v(div)"], vdd / 2)
    divided = divided[divided > 0.05e-9]
    if divided.size == 0:
        raise BenchError("calibration run: no divider edge")
    return float(divided[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--stop-after", choices=["blocks", "settle"], help="end early while designing")
    args = parser.parse_args()
    started = time.time()
    setup = Setup()
    log(f"corner {setup.corner}, vdd {setup.vdd} V, runs in {setup.dir}")

    # block runs, several ngspice runs at once
    runs = concurrent.futures.ThreadPoolExecutor(WORKERS)
    with concurrent.futures.ThreadPoolExecutor(2) as blocks:
        ring = blocks.submit(measure_ring, setup, runs)
        dtc = blocks.submit(measure_dtc, setup, runs)
        band, volts, curve, divider_delay = ring.result()
        gain_code, first_code, first_delay, buffer_delay, _ = dtc.result()

    # preset: the control voltage at which the fitted ring gives the output frequency
    vctrl = float(np.interp(F_OUT, curve, volts))
    slope = np.gradient(curve, volts)
    kvco = float(np.interp(vctrl, volts, slope))
    log(f"preset vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, divider delay {divider_delay * 1e12:.1f} ps "
        f"modulo one period, G code {gain_code}")
    if args.stop_after == "blocks":
        return

    # settling run: start from the front end's operating point with the reference high
    state = operating_point(setup, runs, "settle_start",
                            front_body(setup, first_code, setup.vdd, 0, vctrl, div_buffer=True))
    start = renamed(state, {"xfront.": "xfront.", "xref_buffer.": "xref_buffer.", "xdiv_buffer.": "xdiv_buffer."},
                    {net: net for net in FRONT_NETS + ["div", "div_drive", "ivco", "ibuf"]})
    model_delay = max(1e-12, divider_delay - 25e-12)
    first_divider = FIRST_DIVIDER_EDGE + divider_delay
    first_edge = first_divider - first_delay - buffer_delay
    files, deck = settle_deck(setup, volts, curve, vctrl, gain_code, model_delay, first_edge, start=start)
    folder = setup.run("settle", "settling run", deck, minutes=90, files=files)
    settle = judge_settling(folder, setup.vdd)
    log(f"settling run: last 20 phase errors within {settle['worst'] * 1e12:.2f} ps, "
        f"mean frequency {settle['frequency'] / 1e9:.7f} GHz, lock point {settle['lock_point'] * 1e12:.2f} ps, "
        f"wide held {settle['wide_cycles']} cycles, fld high {settle['fld_cycles']} cycles")
    log("settling run phase errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in settle["errors"]))
    if args.stop_after == "settle":
        return

    # transistor run: start from the operating points of the ring and of the front end
    final = settle["final"]
    ring_state = operating_point(setup, runs, "ring_start", ring_body(setup, band, final["vctrl"]))
    front_state = operating_point(setup, runs, "front_start",
                                  front_body(setup, first_code, setup.vdd, ring_state["div"], final["vctrl"]))
    start = renamed(front_state, {"xfront.": "xsynth.xfront.", "xref_buffer.": "xref_buffer."},
                    dict({net: net for net in FRONT_NETS}, ivco="xsynth.ivco", ibuf="xsynth.ibuf"))
    start.update(renamed(ring_state, {"xring.": "xsynth.xring."}, {"div": "div", "out": "out", "presc": "presc"}))

    # find the first divider edge, then place the reference 5 ps off the lock point
    files, deck = transistor_deck(setup, band, final["vctrl"], final["vcap"], gain_code, 0, 0, start)
    calibration = setup.run("transistor_start", "transistor run start", deck, minutes=30, files=files)
    divider_edge = first_divider_edge(calibration, setup.vdd)
    target = settle["lock_point"] + START_OFFSET
    first_edge = divider_edge - target - first_delay - buffer_delay
    if first_edge < TRANSISTOR_FIRST_FALL + 0.1e-9:
        raise BenchError(f"the first divider edge at {divider_edge * 1e9:.3f} ns leaves no room for the reference")
    files, deck = transistor_deck(setup, band, final["vctrl"], final["vcap"], gain_code, first_edge,
                                  TRANSISTOR_CYCLES, start)
    folder = setup.run("transistor", "transistor run", deck, minutes=60, files=files)
    runs.shutdown()
    transistor = judge_transistor(folder, setup, kvco)

    offsets = transistor["errors"] - settle["lock_point"]
    slope, correlation = measure.correction_slope(offsets[:-1], transistor["per_cycle"])
    first_right = transistor["per_cycle"][0] * offsets[0] > 0
    count_right = transistor["counts"] == transistor["commanded"][:len(transistor["counts"])]
    pattern = sorted(set(transistor["counts"])) == [N_INT, N_INT + 1]
    sign_right = slope > 0 and first_right
    log(f"transistor run: counts {transistor['counts']}, commanded {transistor['commanded']}")
    log("transistor run offsets from the lock point (ps): " + " ".join(f"{e * 1e12:.2f}" for e in offsets))
    log("transistor run pump charge per cycle (fC): " + " ".join(f"{q * 1e15:.2f}" for q in transistor["per_cycle"]))
    log(f"correction: charge against offset slope {slope * 1e3:.4g} fC/ps, correlation {correlation:.3f}, "
        f"first cycle {'right' if first_right else 'wrong'}")
    locked = settle["locked"] and count_right and pattern and sign_right
    log(f"settling run {'locked' if settle['locked'] else 'not locked'}; transistor run count "
        f"{'right' if count_right and pattern else 'wrong'}, correction {'right' if sign_right else 'wrong'}")

    print(f"locked = {int(locked)} (settling run and transistor run, schematic)")
    print(f"settle_worst_error_ps = {settle['worst'] * 1e12:.3f} (settling run, schematic with behavioural ring and divider)")
    print(f"settle_frequency_error_khz = {(settle['frequency'] - F_OUT) / 1e3:.3f} (settling run)")
    print(f"wide_cycles = {settle['wide_cycles']} (settling run)")
    print(f"fld_high_cycles = {transistor['fld_cycles']} (transistor run, schematic)")
    print(f"ref_spur_dbc = {transistor['spur']:.2f} (transistor run, schematic, Kvco {kvco / 1e9:.3f} GHz/V from the tuning runs)")
    print(f"power_mw = {transistor['power'] * 1e3:.3f} (transistor run, schematic, analog supply)")
    log(f"bench wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", flush=True)
        sys.exit(1)
