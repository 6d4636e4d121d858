#!/usr/bin/env python3
"""Divider count across the ring's range."""

import concurrent.futures
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import measure  # noqa: E402
from spice_run import spiceinit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]

# Every ratio once, with p4 rising and falling and all bits turning at 15 to 16
RATIOS = [8, 31, 9, 30, 10, 29, 11, 28, 12, 27, 13, 26, 14, 25, 15, 16, 24, 17, 23, 18, 22, 19, 21, 20]
MARGIN = 0.05              # clock beyond each end of the ring's range
BIT_DELAY = 100e-12        # logic's clock to output, before its bridge
BIT_SOURCE = "2k"          # output resistance of the logic's bit drivers
DETECTOR_LOAD = 1.4e-15    # PFD, discriminator and bang-bang flop inputs on div
SKIPPED_CYCLES = 3         # start-up from uic, before the ratio sequence is in step
RING_SETTLE = 1.0e-9

# ngspice's default chgtol (1e-14 C) exceeds every charge a divider node swings, so the step was
# never shortened at a clock edge. A Newton failure after a step across an edge cannot be retried,
# because the kit's FinFETs restart from the failed iterate, so such runs ended with "timestep too small".
# The code models hold trtol at xtrtol (an integer, default 1). At 2 the low end's edges take a fifth
# fewer points, but the high end stopped at 1.9 ns at ff. At 4, or with a longer maximum step, the tt
# low end stopped within its first nanoseconds.
DIVIDER_OPTIONS = {"low": ".options method=trap chgtol=1e-16 xtrtol=2",
                   "high": ".options method=trap chgtol=1e-16 xtrtol=1"}
MAX_STEP = 10e-12
RING_CYCLES = 5
ENDS = {"low": (0, 0.20, 1.0e9), "high": (31, 0.45, 6.3e9)}   # band, vctrl, lowest frequency expected (band 0 runs at 1.008 GHz at ss and -40 C)
RING_VECTORS = ["v(outp)", "v(outn)", "v(ibuf)"]
DIVIDER_VECTORS = ["v(clk)", "v(div)"] + [f"v(p{bit})" for bit in range(5)]


class BenchError(Exception):
    """A run that failed or a figure that could not be measured."""


def log(text):
    print(f"mmd: {text}", flush=True)


# Measurements

def ring_frequency(time_axis, outp, outn, settle=RING_SETTLE):
    """Mean frequency of the differential output after settle, from its rising zero crossings."""
    edges = measure.edge_times(time_axis, np.asarray(outp) - np.asarray(outn), 0.0)
    edges = edges[edges > settle]
    if edges.size < 4:
        raise measure.MeasureError(f"the ring gave {edges.size} rising crossings after {settle:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def output_levels(time_axis, outp, outn, settle=RING_SETTLE):
    """Common mode and single-ended amplitude of the ring's output after settle."""
    time_axis = np.asarray(time_axis)
    late = time_axis > settle
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("too few samples after the settling time")
    outp, outn = np.asarray(outp)[late], np.asarray(outn)[late]
    amplitude = (outp.max() - outp.min() + outn.max() - outn.min()) / 4
    if amplitude < 0.02:
        raise measure.MeasureError(f"the ring's swing is {2 * amplitude:.3f} V")
    return float(np.mean(outp + outn) / 2), float(amplitude)


def commanded_ratios(time_axis, bits, edges, vdd):
    """Ratio on the program bits at each divider edge, p0 first; a bit between the rails fails."""
    ratios = []
    for edge in edges:
        ratio = 0
        for weight, bit in enumerate(bits):
            level = float(np.interp(edge, time_axis, bit))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise measure.MeasureError(f"p{weight} is at {level:.3f} V at the divider edge at {edge:.4g} s")
            ratio += (level > vdd / 2) << weight
        ratios.append(ratio)
    return ratios


def count_errors(time_axis, clock, divided, bits, vdd, skip=SKIPPED_CYCLES):
    """Cycles whose clock count differs from the ratio held at the edge that starts them.

    Returns the error count, the cycles judged, and the set of ratios judged.
    """
    if len(bits) != 5:
        raise measure.MeasureError("five program bits are needed")
    clock_edges = measure.edge_times(time_axis, clock, vdd / 2)
    divider_edges = measure.edge_times(time_axis, divided, vdd / 2)[skip:]

    # Drop a divider edge that the run ends on before the next clock edge, because it follows its own
    # clock edge by the divider's delay and the clock can't be shown to span it.
    if clock_edges.size and divider_edges.size and divider_edges[-1] > clock_edges[-1]:
        divider_edges = divider_edges[:-1]
    if divider_edges.size < 2:
        raise measure.MeasureError("fewer than two divider edges after start-up")
    counts = measure.cycle_counts(clock_edges, divider_edges)
    ratios = commanded_ratios(time_axis, bits, divider_edges[:-1], vdd)
    errors = sum(count != ratio for count, ratio in zip(counts, ratios))
    return errors, len(counts), set(ratios)


# Decks

class Setup:
    def __init__(self):
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "mmd")).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.kit = self.dir / "kit_cells.spice"
        self.cpu = {}
        subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_cells.py"), str(self.kit)] + KIT_CELLS,
                       check=True)

    def run(self, name, body, options=".options method=trap"):
        """One deck in its own folder; the log must show that the run completed."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit(self.pdk))
        deck = [f"* {name}", f".include {self.header}", f".include {self.netlist}", f".include {self.kit}",
                f".include {ROOT / 'circuits' / 'synth.sp'}", options, body, ".end", ""]
        (folder / "deck.sp").write_text("\n".join(deck))
        with cores.claim(name), open(folder / "run.log", "w") as stream:
            started = time.time()
            code = subprocess.call(cores.ngspice(), cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text(errors="replace")
        for line in text.splitlines():
            if (line.startswith("Error") or "Timestep too small" in line or "Unable to open" in line
                    or "mismatched" in line or "aborted" in line):
                raise BenchError(f"{name}: {line.strip()}")
        if code != 0 or "mmd run complete" not in text:
            tail = "\n".join(text.splitlines()[-10:])
            raise BenchError(f"{name}: ngspice did not complete (exit {code}):\n{tail}")
        cpu = [float(line.split("=")[-1]) for line in text.splitlines() if "Total analysis time" in line]
        if not cpu:
            raise BenchError(f"{name}: the log gives no analysis time")
        self.cpu[name] = cpu[-1]
        log(f"{name} done in {time.time() - started:.0f} s, analysis CPU {cpu[-1]:.0f} s")
        return folder


def saved(vectors):
    """Keep only the vectors the bench reads, which saves memory."""
    return ".save " + " ".join(vectors)


def wrdata(name, vectors):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"wrdata {name} " + " ".join(vectors))


def ring_deck(vdd, band, vctrl, frequency):
    stop = RING_SETTLE + RING_CYCLES / frequency
    bits = "\n".join(f"Vb{k} b{k}_src 0 {vdd if band >> k & 1 else 0}\nRb{k} b{k}_src b{k} 200"
                     for k in range(5))
    return f"""
Vdd vdd 0 {{vdd}}
Iref 0 iref 10u
Rref_source iref 0 10Meg
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10
Vpre0 pre0 0 0
Vpre1 pre1 0 0
{bits}
Xbias iref pre0 pre1 0 icp ivco ibuf idtc vpre vdd 0 bias
Nicp_load icp icp vdd vdd pmos_lvt l=100n nfin=10
Nidtc_load idtc idtc vdd vdd pmos_lvt l=44n nfin=2
Xvco vctrl b0 b1 b2 b3 b4 ivco outp outn vdd 0 vco
Xbuf_mmd outp outn ibuf clk vdd 0 cml2cmos
Xbuf_out outp outn ibuf out vdd 0 cml2cmos
Cw_outp outp 0 {{1f*wire}}
Cw_outn outn 0 {{1f*wire}}
Cw_ibuf ibuf 0 {{0.6f*wire}}
Cclk_load clk 0 {{2f + 0.6f*wire}}
Cout_load out 0 {{3f + 0.6f*wire}}
* Start every cell of the ring from one state of its cycle, as the vco bench does.
.ic v(outp)={vdd:.3f} v(outn)={vdd - 0.3:.3f} v(xvco.o1p)={vdd - 0.3:.3f} v(xvco.o1n)={vdd:.3f}
+ v(xvco.o2p)={vdd - 0.3:.3f} v(xvco.o2n)={vdd:.3f} v(xvco.o3p)={vdd - 0.3:.3f} v(xvco.o3n)={vdd:.3f}
{saved(RING_VECTORS)}
.control
tran 1p {stop:.4e} 0 2p
{wrdata('ring.dat', RING_VECTORS)}
rusage time
echo mmd run complete
.endc
"""


def sequence_logic(vdd):
    """One-hot ring of states clocked by div, each setting the ratio after it."""
    lines = ["Adiv [div] [d_div] to_digital",
             f".model to_digital adc_bridge(in_low={vdd / 2 - 0.01:.3f} in_high={vdd / 2 + 0.01:.3f} "
             "rise_delay=1e-12 fall_delay=1e-12)"]
    count = len(RATIOS)
    for index in range(count):
        model = "state_first" if index == 0 else "state"
        lines.append(f"Ast{index} st{(index - 1) % count} d_div NULL NULL st{index} NULL {model}")
    lines.append(f".model state_first d_dff(clk_delay={BIT_DELAY:.3e} set_delay=1p reset_delay=1p "
                 "rise_delay=1p fall_delay=1p ic=1)")
    lines.append(f".model state d_dff(clk_delay={BIT_DELAY:.3e} set_delay=1p reset_delay=1p "
                 "rise_delay=1p fall_delay=1p ic=0)")
    for bit in range(5):
        states = [f"st{index}" for index, ratio in enumerate(RATIOS) if ratio >> bit & 1]
        lines.append(f"Abit{bit} [{' '.join(states)}] d_p{bit} any_state")
    lines.append(".model any_state d_or(rise_delay=1p fall_delay=1p)")
    lines.append("Abridge [d_p0 d_p1 d_p2 d_p3 d_p4] [l_p0 l_p1 l_p2 l_p3 l_p4] to_analog")
    lines.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd:.3f} out_undef={vdd / 2:.3f} "
                 "t_rise=20p t_fall=20p)")
    for bit in range(5):
        lines.append(f"Rl_p{bit} l_p{bit} p{bit} {{{BIT_SOURCE}*rscale}}")
        lines.append(f"Cw_p{bit} p{bit} 0 {{0.6f*wire}}")
    return "\n".join(lines)


def divider_stop(frequency):
    """End of a divider run: the skipped start-up cycles, every ratio once, two clocks for the last edge."""
    return (max(RATIOS) * SKIPPED_CYCLES + sum(RATIOS) + 2) / frequency


def divider_deck(vdd, frequency, common_mode, amplitude, ibuf):
    stop = divider_stop(frequency)
    return f"""
Vdd vdd 0 {{vdd}}
Vdl vdd_logic 0 {{vdd}}

* ring output, as measured at this corner, through the ring's load impedance
Vcp outp_src 0 sin({common_mode:.4f} {amplitude:.4f} {frequency:.6e} 0 0 0)
Vcn outn_src 0 sin({common_mode:.4f} {amplitude:.4f} {frequency:.6e} 0 0 180)
Rcp outp_src outp {{300*rscale}}
Rcn outn_src outn {{300*rscale}}
Cw_outp outp 0 {{1f*wire}}
Cw_outn outn 0 {{1f*wire}}

* The ring's output node carries gates of its next cell (20 fF stands in). With 1 fF alone the
* node is far stiffer than the ring's, and the step collapsed in mid-run at ff.
Cring_p outp 0 20f
Cring_n outn 0 20f

* buffer tail gate, at the bias block's level and through its output resistor
Vibuf ibuf_src 0 {ibuf:.4f}
Ribuf ibuf_src ibuf {{20k*rscale}}
Cibuf ibuf 0 {{2p*cscale}}

Xbuf outp outn ibuf clk vdd 0 cml2cmos
Cw_clk clk 0 {{0.6f*wire}}
Xmmd clk p0 p1 p2 p3 p4 div vdd 0 mmd

* div into the detectors and the logic
Cdiv_load div 0 {DETECTOR_LOAD:.3e}
Cw_div div 0 {{0.6f*wire}}
Xdiv_logic div div_logic vdd_logic 0 logic_pair

{sequence_logic(vdd)}

.ic v(ibuf)={ibuf:.4f}
{saved(DIVIDER_VECTORS)}
.control
tran 1p {stop:.4e} 0 {MAX_STEP:.3e} uic
{wrdata('divider.dat', DIVIDER_VECTORS)}
rusage time
echo mmd run complete
.endc
"""


# Bench

def ring_end(setup, end):
    band, vctrl, rough = ENDS[end]
    folder = setup.run(f"ring_{end}", ring_deck(setup.vdd, band, vctrl, rough))
    data = measure.read_wrdata(folder / "ring.dat")
    frequency = ring_frequency(data["time"], data["v(outp)"], data["v(outn)"])
    common_mode, amplitude = output_levels(data["time"], data["v(outp)"], data["v(outn)"])
    return frequency, common_mode, amplitude, float(data["v(ibuf)"][-1])


def divider_end(setup, end, ring):
    frequency, common_mode, amplitude, ibuf = ring
    clock = frequency * (1 - MARGIN if end == "low" else 1 + MARGIN)
    folder = setup.run(f"divider_{end}", divider_deck(setup.vdd, clock, common_mode, amplitude, ibuf),
                       DIVIDER_OPTIONS[end])
    data = measure.read_wrdata(folder / "divider.dat")
    bits = [data[f"v(p{bit})"] for bit in range(5)]
    errors, cycles, ratios = count_errors(data["time"], data["v(clk)"], data["v(div)"], bits, setup.vdd)
    missing = sorted(set(RATIOS) - ratios)
    if missing:
        raise BenchError(f"divider_{end}: ratios {missing} were never judged ({cycles} cycles)")
    return clock, errors, cycles


def main():
    setup = Setup()
    log(f"corner {setup.corner}, ratios 8 to 31 at {MARGIN:.0%} beyond each end of the ring")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rings = dict(zip(ENDS, pool.map(lambda end: ring_end(setup, end), ENDS)))
        for end, (frequency, common_mode, amplitude, ibuf) in rings.items():
            log(f"ring {end}: {frequency / 1e9:.4f} GHz, common mode {common_mode:.3f} V, "
                f"amplitude {amplitude:.3f} V, ibuf {ibuf:.3f} V")
        runs = {end: pool.submit(divider_end, setup, end, rings[end]) for end in ENDS}

    # report both ends, then fail if either run did
    failures = []
    for end, run in runs.items():
        try:
            clock, errors, cycles = run.result()
        except (BenchError, measure.MeasureError) as error:
            log(f"failed at the {end} end: {error}")
            failures.append(end)
            continue
        print(f"ring_{end}_ghz = {rings[end][0] / 1e9:.4f}")
        print(f"clock_{end}_ghz = {clock / 1e9:.4f}")
        print(f"cycles_{end} = {cycles}")
        print(f"count_errors_{end} = {errors}")
    log("analysis CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in setup.cpu.items())
        + f", {sum(setup.cpu.values()):.0f} s in all")
    if failures:
        raise BenchError(f"the divider run failed at the {' and '.join(failures)} end")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"mmd: failed: {error}", flush=True)
        sys.exit(1)
