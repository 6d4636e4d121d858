#!/usr/bin/env python3
"""Plots of a sign-off run: tuning curves, the settling run's lock transient and phase noise."""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
BAND_LINE = re.compile(rf"^band\s+(\d+)\s+vctrl\s+{NUMBER}\s+f_GHz\s+{NUMBER}\s*$")
T_REF = 4e-9
PLOTS = ("tuning", "lock", "phase_noise")
CURVE_HEADER = "phase noise curve"
SOURCES = ("ring", "bias_ivco", "bias_vt", "filter", "cp", "dtc")
LABELS = {"ring": "ring cells", "bias_ivco": "bias, ivco", "bias_vt": "bias, vt", "filter": "loop filter",
          "cp": "pump", "dtc": "DTC"}


def log(message):
    print(f"plots: {message}", flush=True)


def corner_folder(run, bench, corner):
    """The folder of one bench at one corner in a sign-off output folder."""
    found = sorted(path for path in (run / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise measure.MeasureError(f"{run}/spec/{bench}: {len(found)} folders for corner {corner}, one needed")
    return found[0]


def read_tuning(path):
    """{band: [(vctrl, GHz), ...]} by vctrl from the vco deck's log, every band at both ends of the window.

    The band nearest 4.8 GHz also holds the points of the Kvco runs inside the window.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    bands = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("band ") and " f_GHz " in line:
            match = BAND_LINE.match(line.strip())
            if not match:
                raise measure.MeasureError(f"{path}: unreadable band line: {line.strip()}")
            frequency = float(match[3])
            if not frequency > 0:
                raise measure.MeasureError(f"{path}: band {match[1]} has no frequency at {match[2]} V")
            bands.setdefault(int(match[1]), []).append((float(match[2]), frequency))
    ends = {0.2, 0.45}
    short = [band for band in range(32) if not ends <= {vctrl for vctrl, _ in bands.get(band, [])}]
    if short or len(bands) != 32:
        raise measure.MeasureError(f"{path}: bands {short} lack a point at 0.20 or 0.45 V, {len(bands)} bands found")
    return {band: sorted(points) for band, points in bands.items()}


def lock_transient(path, vdd):
    """Phase error, vctrl, fld and wide by reference cycle of a settling run's data."""
    data = measure.read_wrdata(path)
    reference = measure.edge_times(data["time"], data["v(xfront.ref_dtc)"], vdd / 2)
    reference = reference[reference < data["time"][-1] - T_REF / 2]
    divided = measure.edge_times(data["time"], data["v(div)"], vdd / 2)
    errors = measure.phase_errors(reference, divided, T_REF / 2)
    falling = measure.edge_times(data["time"], data["v(ref)"], vdd / 2, rising=False)
    falling = falling[(falling > reference[0]) & (falling < reference[-1])]
    levels = {name: np.interp(falling, data["time"], data[f"v({name})"]) > vdd / 2 for name in ("fld", "l_wide")}
    return {"errors": errors, "vctrl": np.interp(reference, data["time"], data["v(vctrl)"]),
            "fld": levels["fld"], "wide": levels["l_wide"]}


def plot_tuning(run, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        bands = read_tuning(corner_folder(run, "vco", corner) / "vco" / "run.log")
        log(f"tuning curves at {corner}: band 0 from {bands[0][0][1]:.3f} GHz, band 31 to {bands[31][-1][1]:.3f} GHz")
        for band, points in sorted(bands.items()):
            volts, ghz = zip(*points)
            axis.plot(volts, ghz, color="tab:blue" if band % 2 else "tab:orange", linewidth=0.8)
        axis.axhspan(2.4, 4.8, color="0.9", zorder=0)
        axis.set_title(f"{corner}", fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("f (GHz)", fontsize=8)
    figure.suptitle(f"Ring tuning, 32 bands at 0.20 and 0.45 V (schematic, vco bench, {label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_lock(run, output, vdd, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = corner_folder(run, "loop", "tt")
    transient = lock_transient(folder / "settle" / "settle.dat", vdd)
    cycles = np.arange(transient["errors"].size)
    log(f"lock transient at tt: {cycles.size} cycles, wide high in {int(np.count_nonzero(transient['wide']))}")
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(cycles, transient["errors"] * 1e12, marker=".", linewidth=0.8)
    axes[0].set_ylabel("phase error (ps)", fontsize=8)
    axes[1].plot(cycles, transient["vctrl"] * 1e3, linewidth=0.8)
    axes[1].set_ylabel("vctrl (mV)", fontsize=8)
    steps = np.arange(transient["fld"].size) + 0.5
    axes[2].step(steps, transient["fld"].astype(int) + 1.5, where="mid", label="fld + 1.5")
    axes[2].step(steps, transient["wide"].astype(int), where="mid", label="wide")
    axes[2].set_yticks([])
    axes[2].legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("reference cycle", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Settling run at tt, 100 ps reference step\n"
                    f"(schematic front end, behavioural ring and divider, {label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_phase_noise(path):
    """Offsets and the single-sideband phase noise (dBc/Hz) in total and by source from the model's curve lines."""
    path = pathlib.Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    header, rows = None, []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(CURVE_HEADER):
            header = line.split(":", 1)[1].split()
        elif line.startswith("pn_curve "):
            fields = line.split()
            if len(fields) != len(SOURCES) + 5 or fields[-2:] != ["(model", "estimate)"]:
                raise measure.MeasureError(f"{path}: unreadable curve line: {line.strip()}")
            try:
                rows.append([float(field) for field in fields[1:-2]])
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable curve line: {line.strip()}") from None
    if header != ["offset", "total", *SOURCES]:
        raise measure.MeasureError(f"{path}: no phase noise curve header naming {', '.join(SOURCES)}")
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: {len(rows)} curve lines, at least 3 needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: the curve's offsets do not ascend or a value is not finite")
    curves = {name: table[:, index + 1] for index, name in enumerate(["total", *SOURCES])}
    return table[:, 0], curves


def plot_phase_noise(run, output, label, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, curves = read_phase_noise(corner_folder(run, "model", corner) / "command.log")
    log(f"phase noise at {corner}: {curves['total'][0]:.1f} dBc/Hz at {offsets[0] / 1e3:.0f} kHz, "
        f"{curves['total'][-1]:.1f} dBc/Hz at {offsets[-1] / 1e6:.0f} MHz")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.semilogx(offsets, curves["total"], color="black", linewidth=1.6, label="total")
    for name in SOURCES:
        axis.semilogx(offsets, curves[name], linewidth=0.9, label=LABELS[name])
    axis.set_xlabel("offset from 4.8 GHz (Hz)", fontsize=8)
    axis.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axis.set_ylim(max(-180.0, float(np.min(curves["total"])) - 60.0), float(np.max(curves["total"])) + 10.0)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    axis.tick_params(labelsize=7)
    axis.set_title(f"Phase noise at 4.8 GHz by source, {corner}, narrow loop after LMS\n"
                   f"model estimate from simulated sensitivities and device noise\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path, help="a sign-off output folder, such as build/signoff/gladyn")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--vdd", type=float, default=0.7, help="supply of the tt corner")
    parser.add_argument("--label", default=None, help="the run named on the plots, such as 'CI run of commit 61bd19a'")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS), help="the plots to draw")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    label = args.label or str(args.run)
    outputs = {"tuning": "tuning_curves.png", "lock": "lock_transient.png", "phase_noise": "phase_noise.png"}
    for name in args.plots:
        if name == "tuning":
            plot_tuning(args.run, args.out / outputs[name], label)
        elif name == "lock":
            plot_lock(args.run, args.out / outputs[name], args.vdd, label)
        else:
            plot_phase_noise(args.run, args.out / outputs[name], label)
        log(f"wrote {args.out / outputs[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"plots: failed: {error}", flush=True)
        sys.exit(1)
