#!/usr/bin/env python3
"""Loop model bench at one corner."""

import argparse
import concurrent.futures
import pathlib
import shlex
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cores  # noqa: E402
import measure  # noqa: E402
import model_params as params  # noqa: E402
import noise_runs  # noqa: E402
from loop_bench import ROOT, BenchError, Setup  # noqa: E402

# Six runs at once: the three ring tables, the DTC run and the two DAPD runs, the longest, start together, so
# the faults check, which reruns this bench alone at tt after the spec check, ends with its longest chain
# (a ring table, then the divider and noise runs); in the spec check the core pool shares the cores.
WORKERS = 6
# The three ring tables and the DTC run, the longest block runs, take the core pool's first priority: the
# divider and noise runs wait for the tables, and the bench's bound is 60 minutes, so in the CI run of
# commit a9eb91f, where they took the common priority behind a dozen other runs, the tt bench's last table
# started only 47 minutes in, too late for the bench to end inside its bound.
CHAIN_PRIORITY = cores.FIRST
MODEL = ROOT / "build" / "model" / "gladyn_model"
TAIL_BAND = 16
F_TARGET = 4.8e9
FAILURES = (BenchError, measure.MeasureError, params.ParamsError, noise_runs.NoiseError)


def log(message):
    print(f"model: {message}", flush=True)


def nearest_band(table, frequency, vctrl=params.MID_CONTROL):
    """The band whose frequency at vctrl lies nearest the target."""
    index = params.CONTROL_VOLTS.index(vctrl)
    return min(table, key=lambda band: abs(table[band][index] - frequency))


def block_runs(setup):
    """Every block run at the corner, WORKERS at once, the longest first; any failure raises after all end."""
    groups = [list(range(start, params.BANDS, params.TABLE_GROUPS)) for start in range(params.TABLE_GROUPS)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {f"table{index}": pool.submit(params.run_table, setup, group, f"table{index}", CHAIN_PRIORITY)
                for index, group in enumerate(groups)}
        jobs["dtc"] = pool.submit(params.run_dtc, setup, params.DTC_CODES, "dtc", CHAIN_PRIORITY)
        for side in ("early", "late"):
            jobs[f"dapd_{side}"] = pool.submit(params.run_dapd_side, setup, side)
        jobs["pump"] = pool.submit(params.run_pump, setup)
        jobs["pump_charge"] = pool.submit(params.run_fixed_charge, setup)
        jobs["pfd"] = pool.submit(params.run_pfd, setup)
        jobs["bbpd"] = pool.submit(params.run_bbpd, setup)
        # trim ends after the reset code's run, whose folder they would share otherwise
        jobs["bbpd_trim"] = pool.submit(lambda: params.run_bbpd_trim(setup, reset=jobs["bbpd"].result()))
        jobs["tail_pole"] = pool.submit(params.run_tail_pole, setup, TAIL_BAND)
        jobs["filter"] = pool.submit(params.run_filter, setup)
        jobs["preset"] = pool.submit(params.run_preset, setup)
        jobs["bias_relax"] = pool.submit(params.run_bias_relax, setup)

        # divider delay in the band of 4.8 GHz, once the table has found it
        table, failed = {}, []
        for index in range(params.TABLE_GROUPS):
            try:
                table.update(jobs[f"table{index}"].result())
            except FAILURES as error:
                failed.append(f"table{index}: {error}")
        if not failed:
            band = nearest_band(table, F_TARGET)
            jobs["divider"] = pool.submit(params.run_divider, setup, band)
            try:
                jobs.update(noise_runs.submit(pool, setup, table, band))
            except FAILURES as error:
                failed.append(f"noise runs: {error}")

        results = {}
        for name, job in jobs.items():
            if name.startswith("table"):
                continue
            try:
                results[name] = job.result()
            except FAILURES as error:
                failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            log(f"block run failed: {line}")
        raise BenchError(f"{len(failed)} block runs or measures failed")
    results["table"] = table
    return results


def parameter_values(setup, results):
    table = results["table"]
    values = {"corner": setup.corner,
              "source": "schematic",
              "vdd": setup.vdd,
              "f_ref": params.F_REF,
              "band": {band: list(zip(params.CONTROL_VOLTS, table[band])) for band in range(params.BANDS)},
              "tail_pole_hz": results["tail_pole"],
              "pump_fixed_c": results["pump_charge"],
              "dtc": results["dtc"],
              "bbpd_threshold_s": results["bbpd"],
              "divider_delay_s": results["divider"]}
    values.update(params.front_values(setup, results))
    values["noise"] = noise_runs.values(setup, results, results["dtc"])
    return values, results["filter"][0]


def report(values, results, narrow):
    """The key parameters as progress lines, each naming its run."""
    table = results["table"]
    band = nearest_band(table, F_TARGET)
    volts = params.CONTROL_VOLTS
    index = volts.index(params.MID_CONTROL)
    kvco = (table[band][index + 1] - table[band][index - 1]) / (volts[index + 1] - volts[index - 1])
    log(f"tuning table (schematic, table runs): band 0 at {volts[0]} V {table[0][0] / 1e9:.4f} GHz, "
        f"band 31 at {volts[-1]} V {table[31][-1] / 1e9:.4f} GHz, band {band} at {volts[index]} V "
        f"{table[band][index] / 1e9:.4f} GHz with Kvco {kvco / 1e9:.3f} GHz/V")
    log(f"tail pole (schematic, tail_pole run, band {TAIL_BAND}): {values['tail_pole_hz'] / 1e6:.1f} MHz")
    r_z, c_l, c_f, r_wide = values["filter"]
    log(f"filter (schematic, filter runs at {params.MID_CONTROL} V): R_Z {r_z / 1e3:.2f} k (measured "
        f"{narrow / 1e3:.2f} k), C_L {c_l * 1e12:.2f} p, C_F {c_f * 1e12:.3f} p, R_WIDE {r_wide / 1e3:.3f} k")
    pump = values["pump"]
    log("pump at code 0, 9 and 15 (schematic, pump run, uA narrow up/down, wide up/down): "
        + "; ".join(f"{code}: " + " ".join(f"{current * 1e6:.2f}" for current in pump[code]) for code in (0, 9, 15)))
    log(f"pump fixed charge (schematic, pump_charge run, code {params.FIXED_CHARGE_CODE}): "
        f"{values['pump_fixed_c'] * 1e15:.4f} fC")
    delays = values["dtc"]
    log(f"dtc (schematic, dtc run): code 0 {delays[0][1] * 1e12:.1f} ps, code 1023 {delays[-1][1] * 1e12:.1f} ps, "
        f"range {(delays[-1][1] - delays[0][1]) * 1e12:.1f} ps over {len(delays)} codes")
    log(f"tau_AD (schematic, dapd runs): early edge {results['dapd_early'] * 1e12:.2f} ps, late edge "
        f"{results['dapd_late'] * 1e12:.2f} ps, tau_ad_s {values['tau_ad_s'] * 1e12:.2f} ps")
    log(f"pfd reset (schematic, pfd run): {values['pfd_reset_s'] * 1e12:.2f} ps")
    after_early, after_late = values["bbpd_threshold_s"]
    log(f"bbpd threshold (schematic, bbpd_threshold run): {after_early * 1e12:.2f} ps after early, "
        f"{after_late * 1e12:.2f} ps after late")
    log(f"bbpd trim (schematic, bbpd_trim runs): {values['bbpd_trim_s'][0] * 1e12:.3f} ps a code about code "
        f"{values['bbpd_trim_s'][1]}")
    log("preset levels (schematic, preset run): " + " ".join(f"{level:.4f}" for level in values["preset_v"]) + " V")
    share, tau = values["bias_relax"]
    log(f"bias start (schematic, bias_relax run): ring's tail current {100 * share:+.3f} % off its settled value "
        f"as fast falls, relaxing with {tau * 1e6:.1f} us")
    log(f"divider delay (schematic, divider run, band {band}): {values['divider_delay_s'] * 1e12:.2f} ps")


def run_model(path):
    """The model's rows on the parameter file, relayed line by line; a missing model fails the bench."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing, so the model rows cannot run; build the model first")
    process = subprocess.Popen([str(MODEL), "rows", str(path)], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        print(line.rstrip("\n"), flush=True)
    if process.wait() != 0:
        raise BenchError(f"{MODEL.name} rows exited with {process.returncode}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params-only", action="store_true", help="stop after writing the parameter file")
    parser.add_argument("--write", metavar="PATH", help="also copy the parameter file to PATH")
    parser.add_argument("--origin", help="the command to name in the file's first line, such as a make target")
    args = parser.parse_args()
    started = time.time()
    setup = Setup()
    log(f"corner {setup.corner}, vdd {setup.vdd} V, runs in {setup.dir}, {WORKERS} ngspice runs at once")
    try:
        results = block_runs(setup)
    finally:
        log("CPU by run (s): " + " ".join(f"{name} {cpu:.1f}" for name, cpu in setup.cpu.items()))
        noise = sum(cpu for name, cpu in setup.cpu.items() if name.startswith("noise_"))
        log(f"block runs: {sum(setup.cpu.values()):.0f} core-seconds, of which the noise runs {noise:.0f}, "
            f"wall {time.time() - started:.0f} s")
    values, narrow = parameter_values(setup, results)
    report(values, results, narrow)

    command = args.origin or " ".join(["python3 scripts/model_bench.py"] + [shlex.quote(arg) for arg in sys.argv[1:]])
    path = setup.dir / "model.params"
    params.write_params(path, values, f"written by scripts/model_bench.py at corner {setup.corner} from schematic "
                                      f"block runs ({command})")
    params.read_params(path)
    log(f"parameters written to {path}")
    if args.write:
        target = pathlib.Path(args.write)
        if not target.is_absolute():
            target = ROOT / target
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
        log(f"parameters copied to {target}")
    if args.params_only:
        return 0
    run_model(path)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FAILURES as error:
        print(f"model: failed: {error}", flush=True)
        sys.exit(1)
