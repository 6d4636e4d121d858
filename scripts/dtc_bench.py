#!/usr/bin/env python3
"""DTC sign-off bench: the deck's generator and the figures from its runs."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD = 4e-9                 # 250 MHz reference
FIRST_EDGE = 0.291e-9
CODE_CHANGE = 2.300e-9        # just after the falling reference edge
TAPS = 32
FINE = 32

# Fixed codes: the range first, then each fine bit alone and code 15 on tap 0. The taps come from the
# chain's own nodes at every edge, and codes 15 and 1023 and the sequence's codes check the composition.
FINE_BITS = [1, 2, 4, 8, 16]
FIXED_CODES = [0, 1023, 31] + FINE_BITS + [15]
# Residues of the sequence of N = 9.6, one divider edge after another
SEQUENCE = [0.4, 0.8, 0.2, 0.6, 1.0, 0.4, 0.8, 0.2, 0.6, 1.0, 0.4]
EDGES = max(len(FIXED_CODES), len(SEQUENCE))
LAST_EDGE_SPAN = 1.6e-9       # from the last input edge to the end of a run, 1.3 ns at ss
MAX_STEP = "2p"
# A 1 Gohm shunt on every node lets the operating point solve at ff with passives 1.2, where the
# fine stage's weight nodes and the bias block's mirror are otherwise singular.
OPTIONS = ".options method=trap rshunt=1e9"


def log(text):
    print(f"dtc: {text}", flush=True)


# Measurements

def edge_counts(input_rises, output_rises, stop):
    """Output rising edges in each interval between successive input rising edges.

    Returns (extra, missing): edges beyond one in an interval, output edges before the first
    input edge included, and intervals with none.
    """
    input_rises = np.asarray(input_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if input_rises.size == 0:
        raise measure.MeasureError("no input edge")
    bounds = np.append(input_rises, stop)
    counts = np.histogram(output_rises, bins=bounds)[0]
    early = int(np.count_nonzero(output_rises < input_rises[0]))
    late = int(np.count_nonzero(output_rises >= stop))
    extra = int(np.sum(np.maximum(counts - 1, 0))) + early + late
    missing = int(np.count_nonzero(counts == 0))
    return extra, missing


def edge_delays(input_rises, output_rises):
    """Delay of the first output edge after each input edge, nan where none came before the next."""
    delays = []
    for index, start in enumerate(input_rises):
        stop = input_rises[index + 1] if index + 1 < len(input_rises) else np.inf
        inside = output_rises[(output_rises >= start) & (output_rises < stop)]
        delays.append(inside[0] - start if inside.size else np.nan)
    return np.array(delays)


def fine_steps(bit_steps, full_scale):
    """Fine delay of every fine code, code 0 first, from its bits' own steps and code 31's delay.

    The bits add up to more than code 31 gives, about 0.5 ps at tt and 0.8 ps at ss, and the
    shortfall grows with the square of the load. So each code's sum of bit steps loses the share
    of its square that makes code 31 come out as measured.
    """
    bit_steps = np.asarray(bit_steps, dtype=float)
    if bit_steps.size != len(FINE_BITS):
        raise measure.MeasureError(f"{bit_steps.size} fine bits, {len(FINE_BITS)} expected")
    sums = np.array([sum(step for bit, step in enumerate(bit_steps) if code >> bit & 1) for code in range(FINE)])
    if not sums[-1] > 0:
        raise measure.MeasureError("the fine bits add up to no delay")
    curvature = (sums[-1] - full_scale) / sums[-1] ** 2
    return sums - curvature * sums ** 2


def composed_delays(code_zero, taps, fine, codes):
    """Delay of each code from tap steps (taps[k] - taps[0]) and fine steps (fine[j] - fine[0])."""
    taps = np.asarray(taps, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if taps.size != TAPS or fine.size != FINE:
        raise measure.MeasureError(f"{taps.size} taps and {fine.size} fine codes, {TAPS} and {FINE} expected")
    codes = np.asarray(codes, dtype=int)
    return code_zero + taps[codes // FINE] - taps[0] + fine[codes % FINE] - fine[0]


def inl(delays):
    """Largest distance of the delays from their least-squares line, and from the line through both ends."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 3 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("INL needs three finite delays or more")
    codes = np.arange(delays.size)
    slope, offset = np.polyfit(codes, delays, 1)
    fitted = float(np.max(np.abs(delays - (offset + slope * codes))))
    ends = delays[0] + (delays[-1] - delays[0]) * codes / codes[-1]
    return fitted, float(np.max(np.abs(delays - ends)))


def sequence_codes(gain):
    return [min(1023, int(np.floor(residue * gain))) for residue in SEQUENCE]


def tap_steps(data, input_rises, threshold):
    """Mean rising crossing of each tap after each input edge, less that of tap 0."""
    crossings = []
    for tap in range(TAPS):
        vector = f"v(xdtc.t{tap})"
        if vector not in data:
            raise measure.MeasureError(f"the fixed-code run holds no {vector}")
        edges = measure.edge_times(data["time"], data[vector], threshold)
        crossings.append(edge_delays(input_rises, edges))
    crossings = np.array(crossings)
    if not np.all(np.isfinite(crossings)):
        raise measure.MeasureError("a tap gave no edge after an input edge")
    return np.mean(crossings - crossings[0], axis=1)


def figures(fixed, sequence, gain, vdd, found=None):
    """Every figure of the bench from the two runs' waveforms and the gain code that the deck used.

    found, when given, receives the figures as they are made, so the edge counts survive a failure.
    """
    half = vdd / 2
    found = {} if found is None else found
    extra = missing = 0
    delays = {}
    for name, data, codes in (("fixed", fixed, FIXED_CODES), ("sequence", sequence, sequence_codes(gain))):
        for vector in ("v(in)", "v(out)"):
            if vector not in data:
                raise measure.MeasureError(f"the {name} run holds no {vector}")
        input_rises = measure.edge_times(data["time"], data["v(in)"], half)
        output_rises = measure.edge_times(data["time"], data["v(out)"], half)
        if input_rises.size != len(codes):
            raise measure.MeasureError(f"the {name} run gave {input_rises.size} input edges, {len(codes)} expected")
        more, fewer = edge_counts(input_rises, output_rises, data["time"][-1])
        log(f"{name} run: {input_rises.size} input edges, {output_rises.size} output edges, "
            f"{more} extra, {fewer} missing")
        extra, missing = extra + more, missing + fewer
        for code, delay in zip(codes, edge_delays(input_rises, output_rises)):
            delays.setdefault(code, []).append(delay)
        if name == "fixed":
            taps = tap_steps(data, input_rises, half)
    found["extra_edges"] = extra
    found["missing_edges"] = missing
    if missing:
        raise measure.MeasureError(f"{missing} input edges gave no output edge, so no INL can be composed")
    delays = {code: float(np.mean(values)) for code, values in delays.items()}

    # compose every code from the taps, the fine bits and code 31 on tap 0
    fine = fine_steps([delays[bit] - delays[0] for bit in FINE_BITS], delays[FINE - 1] - delays[0])
    checks = {code: delay - composed_delays(delays[0], taps, fine, [code])[0]
              for code, delay in delays.items() if code not in FINE_BITS + [0, FINE - 1]}
    top = int(np.floor(gain))
    fitted, ends = inl(composed_delays(delays[0], taps, fine, range(top + 1)))
    tap_step = np.diff(taps)
    found["inl_ps"] = fitted * 1e12
    found["inl_endpoint_ps"] = ends * 1e12
    found["inl_codes"] = top
    found["composition_error_ps"] = max(abs(error) for error in checks.values()) * 1e12
    found["tap_step_min_ps"] = float(tap_step.min()) * 1e12
    found["tap_step_max_ps"] = float(tap_step.max()) * 1e12
    found["fine_scale_share"] = float(fine[-1] * FINE / (FINE - 1) / tap_step.mean())
    for code, error in sorted(checks.items()):
        log(f"code {code}: measured {delays[code] * 1e12:.2f} ps, composed less measured {-error * 1e12:+.2f} ps")
    return found


# Deck

def pwl(bit_weight):
    points = [f"0 {{vdd*bit(code0, {bit_weight})}}"]
    for edge in range(1, EDGES):
        moment = CODE_CHANGE + (edge - 1) * PERIOD
        points.append(f"{moment * 1e9:.3f}n {{vdd*bit(code{edge - 1}, {bit_weight})}}")
        points.append(f"{(moment + 20e-12) * 1e9:.3f}n {{vdd*bit(code{edge}, {bit_weight})}}")
    return "pwl(" + " ".join(points) + ")"


def stop(edges):
    return f"{(FIRST_EDGE + (edges - 1) * PERIOD + LAST_EDGE_SPAN) * 1e9:.1f}n"


def deck(template):
    """The bench deck: the template with its code lines filled in."""
    codes = [".param phase=1 gcode=500"]
    codes.append(".func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}")
    for edge in range(EDGES):
        residue = SEQUENCE[edge] if edge < len(SEQUENCE) else 0
        fixed = FIXED_CODES[edge] if edge < len(FIXED_CODES) else 0
        codes.append(f".param code{edge}={{phase == 1 ? {fixed} : min(1023, floor({residue}*gcode))}}")
    sources = []
    for bit in range(10):
        sources += [f"Vc{bit} c{bit}_src 0 {pwl(1 << bit)}",
                    f"Rc{bit} c{bit}_src c{bit}_r {{300*rscale}}",
                    f"Np_c{bit}a c{bit}_b c{bit}_r vdd vdd pmos_lvt l=20n nfin=2",
                    f"Nn_c{bit}a c{bit}_b c{bit}_r 0 0 nmos_lvt l=20n nfin=2",
                    f"Np_c{bit}b c{bit} c{bit}_b vdd vdd pmos_lvt l=20n nfin=2",
                    f"Nn_c{bit}b c{bit} c{bit}_b 0 0 nmos_lvt l=20n nfin=2",
                    f"Cw_c{bit}_b c{bit}_b 0 {{0.15f*wire}}",
                    f"Cw_c{bit} c{bit} 0 {{0.6f*wire}}"]
    taps = " ".join(f"v(xdtc.t{tap})" for tap in range(TAPS))
    filled = {"CODES": "\n".join(codes), "SOURCES": "\n".join(sources), "TAPS": taps,
              "FIXED_STOP": stop(len(FIXED_CODES)), "SEQUENCE_STOP": stop(len(SEQUENCE)),
              "MAX_STEP": MAX_STEP, "OPTIONS": OPTIONS}
    text = template
    for key, value in filled.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise SystemExit(f"the template keeps the fields {', '.join(left)}")
    return text


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="mode", required=True)
    make = sub.add_parser("deck", help="write the bench deck from its template")
    make.add_argument("template", type=pathlib.Path)
    make.add_argument("output", type=pathlib.Path)
    sub.add_parser("figures", help="print the figures of a run in $SIGNOFF_DIR")
    args = parser.parse_args()

    if args.mode == "deck":
        args.output.write_text(deck(args.template.read_text()))
        return

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log_text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    gains = re.findall(r"(?m)^sequence_gain_code\s*=\s*(\S+)", log_text)
    if not gains:
        raise measure.MeasureError(f"{folder / 'run.log'} gives no sequence_gain_code")
    found = {}
    try:
        figures(measure.read_wrdata(folder / "dtc_fixed.dat"), measure.read_wrdata(folder / "dtc_sequence.dat"),
                float(gains[-1]), vdd, found)
    finally:
        for name, value in found.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"dtc: failed: {error}", flush=True)
        sys.exit(1)
