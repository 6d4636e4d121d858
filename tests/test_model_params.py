"""Known-answer tests of the model parameter file and the block runs' measurements."""

import cmath
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_params as params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def sample_values():
    volts = params.CONTROL_VOLTS
    return {"corner": "tt",
            "source": "schematic",
            "vdd": 0.7,
            "f_ref": 250e6,
            "filter": (21000.0, 1e-11, 6.7e-13, 6989.5),
            "band": {band: [(v, 1.5e9 + 0.15e9 * band + 0.9e9 * (v - 0.2)) for v in volts]
                     for band in range(params.BANDS)},
            "tail_pole_hz": 3.5e9,
            "bias_relax": (-0.0054, 5.7e-5),
            "pump": {code: (2e-6 * (code + 1), 1.99e-6 * (code + 1), 1.8e-5 * (code + 1), 1.79e-5 * (code + 1))
                     for code in range(params.PUMP_CODES)},
            "pump_fixed_c": -1.75e-17,
            "dtc": [(0, 3.1e-10), (1, 3.11e-10), (32, 3.35e-10), (1023, 1.07e-9)],
            "tau_ad_s": 4.06e-11,
            "pfd_reset_s": 5.5e-11,
            "bbpd_threshold_s": (-6e-14, -2.43e-12),
            "bbpd_trim_s": (1.1e-12, 4),
            "preset_v": (0.2, 0.325, 0.45),
            "divider_delay_s": 4.45e-11}


def written(tmp_path, values=None):
    path = tmp_path / "model.params"
    params.write_params(path, values or sample_values(), "written by a test at corner tt")
    return path


# Parameter file

def test_round_trip(tmp_path):
    values = sample_values()
    path = written(tmp_path, values)
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test at corner tt"
    assert sum(line.startswith("band ") for line in lines) == 32
    assert sum(line.startswith("pump ") for line in lines) == 16
    read = params.read_params(path)
    for key in params.KEYS:
        if key in ("band", "pump"):
            for index, row in values[key].items():
                assert np.allclose(np.array(read[key][index], dtype=float), np.array(row, dtype=float), rtol=1e-7)
        elif key == "dtc":
            assert [code for code, _ in read[key]] == [code for code, _ in values[key]]
            assert np.allclose([d for _, d in read[key]], [d for _, d in values[key]], rtol=1e-7)
        elif key in ("corner", "source"):
            assert read[key] == values[key]
        else:
            assert np.allclose(read[key], values[key], rtol=1e-7)
    again = tmp_path / "again.params"
    params.write_params(again, read, "written by a test at corner tt")
    assert again.read_text() == path.read_text()


def test_interface_lines(tmp_path):
    text = written(tmp_path).read_text()
    assert "\nband 0 0.2:1.5e+09 0.2625:1.55625e+09 " in text
    assert "\npump 9 2e-05 1.99e-05 0.00018 0.000179\n" in text
    assert "\npreset_v 0.2 0.325 0.45\n" in text
    assert "\nbbpd_threshold_s -6e-14 -2.43e-12\n" in text
    assert "\nbias_relax -0.0054 5.7e-05\n" in text


def edited(tmp_path, old, new):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("tau_ad_s 4.06e-11\n", ""),                               # missing key
    ("pump 15 ", "pump 16 "),                                  # missing pump code
    ("band 31 ", "band 30 "),                                  # band twice
    ("divider_delay_s", "bbpd_offset_s"),                      # unknown key
    ("pfd_reset_s 5.5e-11", "pfd_reset_s 5.5e-1l"),            # garbled number
    ("pfd_reset_s 5.5e-11", "pfd_reset_s nan"),                # not finite
    ("preset_v 0.2 0.325 0.45", "preset_v 0.2 0.325"),         # wrong count
    ("filter 21000 1e-11 6.7e-13 6989.5", "filter 21000 1e-11 6.7e-13"),
    ("band 3 0.2:", "band 3 0.2;"),                            # garbled point
    ("dtc 32 ", "dtc 0 "),                                     # codes not ascending
    ("\ncorner tt\n", "\ncorner tt ss\n"),
    ("bias_relax -0.0054 5.7e-05\n", ""),                      # no bias lag
    ("bias_relax -0.0054 5.7e-05", "bias_relax -0.0054"),      # time constant missing
    ("bias_relax -0.0054 5.7e-05", "bias_relax -0.0054 5.7e-5s"),
    ("bias_relax -0.0054 5.7e-05", "bias_relax -1 5.7e-05"),   # ring stopped
    ("bias_relax -0.0054 5.7e-05", "bias_relax -0.0054 0"),
])
def test_bad_file_fails(tmp_path, old, new):
    with pytest.raises(params.ParamsError):
        params.read_params(edited(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_params(tmp_path / "none.params")


def test_write_refuses_incomplete(tmp_path):
    values = sample_values()
    del values["preset_v"]
    with pytest.raises(params.ParamsError):
        params.write_params(tmp_path / "model.params", values, "test")


def test_comment_and_blank_lines(tmp_path):
    path = edited(tmp_path, "tail_pole_hz 3.5e+09\n", "\n# bandwidth\ntail_pole_hz 3.5e+09   # ac run\n")
    assert params.read_params(path)["tail_pole_hz"] == pytest.approx(3.5e9)


# Tuning table

def test_table_known_answer():
    text = "\n".join(f"point {band} {v:g} {1e-9:.6E} {1e-9 + 4 / (2e9 + band * 1e8 + v * 1e9):.6E}"
                     for band in (0, 3) for v in params.CONTROL_VOLTS)
    table = params.table_from_log(text, [0, 3], params.CONTROL_VOLTS)
    assert table[0][0] == pytest.approx(2.2e9, rel=1e-5)
    assert table[3][-1] == pytest.approx(2.75e9, rel=1e-5)


def test_table_failed_or_missing_point():
    good = [f"point 0 {v:g} 1E-09 3E-09" for v in params.CONTROL_VOLTS]
    assert params.table_from_log("\n".join(good), [0], params.CONTROL_VOLTS)[0][0] == pytest.approx(2e9)
    with pytest.raises(params.ParamsError):
        params.table_from_log("\n".join(good[:-1]), [0], params.CONTROL_VOLTS)
    with pytest.raises(params.ParamsError):
        params.table_from_log("\n".join(good[:-1] + ["point 0 0.45 -1 -1"]), [0], params.CONTROL_VOLTS)
    with pytest.raises(params.ParamsError):
        params.table_from_log("\n".join(good[:-1] + ["point 0 0.45 1E-09 x"]), [0], params.CONTROL_VOLTS)
    with pytest.raises(params.ParamsError):
        params.table_from_log("\n".join(good[:-1] + ["point 0 0.45 1E-09"]), [0], params.CONTROL_VOLTS)


def test_table_control_measures_four_periods():
    class Corner:
        vdd = 0.7
    text = params.table_control(Corner(), [0, 3])
    assert text.count("\ntran ") == 10
    assert "rise=11" in text and "rise=15" in text
    assert "alter vb0 dc = 0.7" in text and "alter vb1 dc = 0.7" in text


# Tail pole

def test_phase_pole_single_pole():
    frequency = np.logspace(3, 11, 161)
    for pole in (4.6e8, 5e7):
        response = 0.14 / (1 + 1j * frequency / pole)
        assert params.phase_pole(frequency, response, 10e6) == pytest.approx(pole, rel=0.01)


def test_phase_pole_two_poles_and_a_delay():
    frequency = np.logspace(3, 11, 161)
    response = 1 / ((1 + 1j * frequency / 1e9) * (1 + 1j * frequency / 5e8))
    # lags add at 10 MHz, so the pole is near their parallel value
    assert params.phase_pole(frequency, response, 10e6) == pytest.approx(1 / (1 / 1e9 + 1 / 5e8), rel=0.01)
    inverted = -response
    assert params.phase_pole(frequency, inverted, 10e6) == pytest.approx(1 / (1 / 1e9 + 1 / 5e8), rel=0.01)


def test_phase_pole_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(params.ParamsError):
        params.phase_pole(frequency, 1 / (1 + 1j * frequency / 1e4), 10e6)          # sweep ends below
    with pytest.raises(params.ParamsError):
        params.phase_pole(frequency[::-1], 1 / (1 + 1j * frequency / 1e4), 1e5)     # descending
    with pytest.raises(params.ParamsError):
        params.phase_pole(frequency, 1 + 1j * frequency / 1e4, 1e5)                 # a zero leads
    broken = 1 / (1 + 1j * frequency / 1e4)
    broken[5] = np.nan
    with pytest.raises(params.ParamsError):
        params.phase_pole(frequency, broken, 1e5)


# Pump

def pump_points(scale=1.0):
    points = {}
    for code in range(params.PUMP_CODES):
        unit = 2e-6 * (code + 1) * scale
        points.update({(code, "narrow_up"): unit, (code, "narrow_dn"): -unit,
                       (code, "wide_up"): 9 * unit, (code, "wide_dn"): -9 * unit})
    return points


def test_pump_known_answer():
    table = params.pump_currents(pump_points())
    assert table[0] == pytest.approx((2e-6, 2e-6, 18e-6, 18e-6))
    assert table[9] == pytest.approx((20e-6, 20e-6, 180e-6, 180e-6))


def test_pump_wrong_sign_or_missing():
    points = pump_points()
    points[(4, "narrow_dn")] = 10e-6
    with pytest.raises(params.ParamsError):
        params.pump_currents(points)
    points = pump_points()
    points[(4, "wide_up")] = -90e-6
    with pytest.raises(params.ParamsError):
        params.pump_currents(points)
    points = pump_points()
    del points[(15, "wide_dn")]
    with pytest.raises(params.ParamsError):
        params.pump_currents(points)


def test_pump_log():
    text = "pump_point 9 narrow_up 1.9982E-05\nnoise\npump_point 9 narrow_dn -1.99319E-05\n"
    assert params.pump_points_from_log(text) == {(9, "narrow_up"): pytest.approx(1.9982e-5),
                                                 (9, "narrow_dn"): pytest.approx(-1.99319e-5)}
    with pytest.raises(params.ParamsError):
        params.pump_points_from_log("pump_point 9 narrow_up 1.99E-05Note: gmin")
    with pytest.raises(params.ParamsError):
        params.pump_points_from_log("pump_point 9 sideways 1e-5")


# DTC

def test_dtc_known_answer():
    codes = [0, 1023, 31, 32]
    inputs = 0.3e-9 + 2e-9 * np.arange(4)
    delays = [300e-12, 1057e-12, 323e-12, 324e-12]
    result = params.dtc_delays(codes, inputs, inputs + np.array(delays))
    assert [code for code, _ in result] == [0, 31, 32, 1023]
    assert [delay for _, delay in result] == pytest.approx([300e-12, 323e-12, 324e-12, 1057e-12])


def test_dtc_extra_missing_or_late_edge():
    codes = [0, 1023]
    inputs = np.array([0.3e-9, 2.3e-9])
    with pytest.raises(params.ParamsError):
        params.dtc_delays(codes, inputs, inputs[:1] + 0.3e-9)
    with pytest.raises(params.ParamsError):
        params.dtc_delays(codes, inputs, [0.6e-9, 0.7e-9, 2.6e-9])
    with pytest.raises(params.ParamsError):
        params.dtc_delays(codes, inputs, [2.4e-9, 2.6e-9])
    with pytest.raises(params.ParamsError):
        params.dtc_delays([0, 0], inputs, inputs + 0.3e-9)
    with pytest.raises(params.ParamsError):
        params.dtc_delays([0, 1, 2], inputs, inputs + 0.3e-9)


def test_dtc_deck_codes():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
    text = params.dtc_text(Corner(), [0, 1023, 1])
    source = next(line for line in text.splitlines() if line.startswith("Vc0 "))
    levels = [field.rstrip(")") for field in source.split()[4:] if field.startswith("{")]
    assert levels[0] == "{vdd*0}" and levels[1:3] == ["{vdd*0}", "{vdd*1}"] and levels[-1] == "{vdd*1}"
    assert text.count("\nVc") == 10 and text.count("\nVref ") == 1


# DAPD

def test_smaller_magnitude_both_orders():
    assert params.smaller_magnitude(-40e-12, 45e-12) == pytest.approx(40e-12)
    assert params.smaller_magnitude(-45e-12, 40e-12) == pytest.approx(40e-12)
    with pytest.raises(params.ParamsError):
        params.smaller_magnitude(40e-12, 45e-12)
    with pytest.raises(params.ParamsError):
        params.smaller_magnitude(-40e-12, -45e-12)


def bisection(threshold, inner, outer, count, shift=0.0):
    low, high, steps = inner, outer, []
    for _ in range(count):
        x = (low + high) / 2
        flag = abs(x) > abs(threshold)
        steps.append((x, flag, shift, 10e-9))
        if flag:
            high = x
        else:
            low = x
    return steps


@pytest.mark.parametrize("sign", [1, -1])
def test_bisect_threshold_known_answer(sign):
    inner, outer = sign * 20e-12, sign * 70e-12
    steps = bisection(sign * 41e-12, inner, outer, 5, shift=1e-12)
    assert params.bisect_threshold(inner, outer, steps, 9.9e-9) == pytest.approx(sign * 41e-12 + 1e-12, abs=1e-12)


def test_bisect_threshold_accepts_a_rerun_step():
    steps = bisection(41e-12, 20e-12, 70e-12, 5)
    steps[0] = (steps[0][0] + 0.013e-12,) + steps[0][1:]
    assert params.bisect_threshold(20e-12, 70e-12, steps, 9.9e-9) == pytest.approx(41e-12, abs=1.6e-12)


def test_bisect_threshold_outside_bracket_or_broken():
    steps = bisection(80e-12, 20e-12, 70e-12, 5)
    with pytest.raises(params.ParamsError):
        params.bisect_threshold(20e-12, 70e-12, steps, 9.9e-9)
    steps = bisection(10e-12, 20e-12, 70e-12, 5)
    with pytest.raises(params.ParamsError):
        params.bisect_threshold(20e-12, 70e-12, steps, 9.9e-9)
    steps = bisection(41e-12, 20e-12, 70e-12, 5)
    steps[2] = (steps[2][0], steps[2][1], 0.0, 5e-9)
    with pytest.raises(params.ParamsError):
        params.bisect_threshold(20e-12, 70e-12, steps, 9.9e-9)
    with pytest.raises(params.ParamsError):
        params.bisect_threshold(20e-12, 70e-12, [], 9.9e-9)
    steps = bisection(41e-12, 20e-12, 70e-12, 5)
    steps[1] = (steps[1][0] + 1e-12,) + steps[1][1:]
    with pytest.raises(params.ParamsError):
        params.bisect_threshold(20e-12, 70e-12, steps, 9.9e-9)


def test_dapd_log():
    text = "dapd_step 4.5E-11 1 6.01E-09 6.056E-09 1E-08 1E-12\n"
    assert params.dapd_steps_from_log(text) == [(pytest.approx(45e-12), True, pytest.approx(1e-12),
                                                 pytest.approx(10e-9))]
    with pytest.raises(params.ParamsError):
        params.dapd_steps_from_log("dapd_step 4.5E-11 1 0 6.056E-09 1E-08 1E-12")
    with pytest.raises(params.ParamsError):
        params.dapd_steps_from_log("dapd_step 4.5E-11 1 6.01E-09")


# Filter and presets

def test_filter_values():
    r_z, c_l, c_f, r_wide = params.filter_values(1.2, 0.8, 250.0)
    assert r_z == pytest.approx(25200)
    assert c_l == pytest.approx(8e-12) and c_f == pytest.approx(0.536e-12)
    assert r_wide == pytest.approx(25200 * 12600 / 37800)
    with pytest.raises(params.ParamsError):
        params.filter_values(0, 1, 250)


def test_series_resistance_known_answer():
    frequency, c_f, c_l = 1e6, 0.67e-12, 10e-12
    for resistance in (21000.0, 7000.0):
        omega = 2 * math.pi * frequency
        admittance = 1j * omega * c_f + 1 / (resistance + 1 / (1j * omega * c_l))
        assert params.series_resistance(frequency, admittance, c_f, c_l) == pytest.approx(resistance, rel=1e-9)
    with pytest.raises(params.ParamsError):
        params.series_resistance(frequency, 1j * omega * c_f + 1 / (7000 + 1 / (1j * omega * 2 * c_l)), c_f, c_l)
    with pytest.raises(params.ParamsError):
        params.series_resistance(frequency, 1j * omega * c_f, c_f, c_l)


def test_admittance_log():
    assert params.admittance_from_log("filter_admittance 4.1E-05 -6.5E-06\n") == (pytest.approx(4.1e-5),
                                                                                  pytest.approx(-6.5e-6))
    with pytest.raises(params.ParamsError):
        params.admittance_from_log("")
    with pytest.raises(params.ParamsError):
        params.admittance_from_log("filter_admittance 4.1E-05 x\n")


def test_preset_levels():
    assert params.preset_levels([0.2, 0.325, 0.45]) == (0.2, 0.325, 0.45)
    for levels in ([0.325, 0.2, 0.45], [0.2, 0.45, 0.325], [0.2, 0.325], [0, 0.325, 0.45]):
        with pytest.raises(params.ParamsError):
            params.preset_levels(levels)


def test_parallel():
    assert params.parallel(21000, 10500) == pytest.approx(7000)
    assert cmath.isclose(params.parallel(2, 2), 1)


# Bench

def test_model_missing_fails(tmp_path, monkeypatch):
    import model_bench
    monkeypatch.setattr(model_bench, "MODEL", model_bench.ROOT / "build" / "model" / "no_such_model")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.run_model(written(tmp_path))


# Bang-bang trim step

TRIM_THRESHOLDS = {0: (-4.2e-12, -6.2e-12), 4: (0.1e-12, -2.3e-12), 15: (10.8e-12, 8.8e-12)}


def test_trim_step_known_answer():
    assert params.trim_step(TRIM_THRESHOLDS) == pytest.approx(1e-12, rel=1e-9)
    assert params.trim_step({0: [-4e-12, -6e-12], 15: [26e-12, 24e-12]}) == pytest.approx(2e-12, rel=1e-9)


def test_trim_step_swapped_sign():
    swapped = {code: tuple(-side for side in sides) for code, sides in TRIM_THRESHOLDS.items()}
    assert params.trim_step(swapped) == pytest.approx(-1e-12, rel=1e-9)


LOW, RESET, HIGH = (TRIM_THRESHOLDS[code] for code in (0, 4, 15))


@pytest.mark.parametrize("thresholds", [
    {0: LOW},                                               # one code
    {0: LOW, 15: (10.8e-12,)},                              # one side
    {0: LOW, 15: 10.8e-12},                                 # no pair
    {0: LOW, 15: (10.8e-12, "8.8e-l2")},                    # garbled number
    {0: LOW, 15: (10.8e-12, None)},
    {0: LOW, 15: (10.8e-12, float("nan"))},                 # not finite
    {0: LOW, 4: (12e-12, 10e-12), 15: HIGH},                # folds back
    {0: LOW, 15: LOW},                                      # no slope
    {0: LOW, 4: RESET, 16: HIGH},                           # not a 4-bit code
    {0: LOW, 4: RESET, "15": HIGH},
])
def test_trim_step_bad_input_fails(thresholds):
    with pytest.raises(params.ParamsError):
        params.trim_step(thresholds)

def test_nearest_band_both_orders():
    import model_bench
    index = params.CONTROL_VOLTS.index(params.MID_CONTROL)
    row = [0.0] * len(params.CONTROL_VOLTS)
    low, high = list(row), list(row)
    low[index], high[index] = 4.79e9, 4.82e9
    assert model_bench.nearest_band({3: low, 4: high}, 4.8e9) == 3
    assert model_bench.nearest_band({3: high, 4: low}, 4.8e9) == 4


def test_tt_case_reads():
    path = ROOT / "tests" / "cases" / "model_tt.params"
    assert path.read_text().startswith("# written by scripts/model_bench.py at corner tt")
    values = params.read_params(path)
    assert values["corner"] == "tt" and values["source"] == "schematic"
    assert values["pump"][9][0] == pytest.approx(20e-6, rel=0.02)


def test_write_one_band_for_a_step_run(tmp_path):
    values = sample_values()
    values["band"] = {20: values["band"][20]}
    path = tmp_path / "step.params"
    with pytest.raises(params.ParamsError):
        params.write_params(path, values, "test")
    params.write_params(path, values, "test", every_band=False)
    lines = path.read_text().splitlines()
    assert [line.split()[1] for line in lines if line.startswith("band ")] == ["20"]
    values["band"] = {}
    with pytest.raises(params.ParamsError):
        params.write_params(path, values, "test", every_band=False)
    values["band"] = {32: [(0.2, 1e9), (0.45, 1.2e9)]}
    with pytest.raises(params.ParamsError):
        params.write_params(path, values, "test", every_band=False)


def test_table_control_reruns_a_stopped_point():
    class Corner:
        vdd = 0.7
    text = params.table_control(Corner(), [5])
    assert text.count("\n  tran $retry_step $point_stop 0 $retry_step") == 5
    assert f"set step_cap = {params.TABLE_RETRY_CAP:.4e}" in text
    assert text.index("  tran $retry_step") < text.index("echo point 5 0.2 ")


def test_front_values_from_runs():
    class Corner:
        rscale, cscale = 1.2, 0.8
    results = {"filter": [25200.0, 8440.0], "pump": {0: (1e-6, 1e-6, 9e-6, 9e-6)}, "dapd_early": -54e-12,
               "dapd_late": 56e-12, "pfd": 74e-12, "bbpd_trim": 1.13e-12, "preset": (0.19, 0.31, 0.43),
               "bias_relax": (-0.081, 8.2e-5)}
    values = params.front_values(Corner(), results)
    assert values["filter"] == pytest.approx((25200.0, 8e-12, 0.536e-12, 8440.0))
    assert values["tau_ad_s"] == pytest.approx(54e-12)
    assert values["bbpd_trim_s"] == (1.13e-12, params.loop_bench.TRIM_CODE)
    assert values["pfd_reset_s"] == 74e-12 and values["preset_v"] == (0.19, 0.31, 0.43)
    assert values["bias_relax"] == (-0.081, 8.2e-5)
    results["dapd_early"], results["dapd_late"] = 56e-12, -54e-12
    with pytest.raises(params.ParamsError):
        params.front_values(Corner(), results)


# Ring bias start

def bias_start(share, tau, settled=5.9e-3, fall=4.096e-6):
    """A start-up run whose tails reach settled * (1 + share) by the fall of fast and then relax, and the
    tails' ac response to the supply with the filter's pole and a fast one."""
    time = np.linspace(0, fall + 1e-6, 5001)
    tail = np.where(time <= fall, settled * (1 + share) * (1 - np.exp(-time / 0.2e-6)),
                    settled * (1 + share * np.exp(-(time - fall) / tau)))
    frequency = np.logspace(0, 4, 41)
    response = -2e-5 / ((1 + 2j * math.pi * frequency * tau) * (1 + 1j * frequency / 2e6))
    return time, tail, settled, fall, frequency, response


@pytest.mark.parametrize("share, tau", [(0.045, 50e-6), (-0.081, 82e-6), (-0.0054, 57e-6)])
def test_bias_relax_known_answer(share, tau):
    print(f"ring {100 * share:+.2f} % off as fast falls, relaxing with {tau * 1e6:.0f} us")
    measured_share, measured_tau = params.bias_relax(*bias_start(share, tau))
    assert measured_share == pytest.approx(share, rel=1e-3)
    assert measured_tau == pytest.approx(tau, rel=0.01)


def test_bias_relax_takes_the_value_as_fast_falls():
    time, tail, settled, fall, frequency, response = bias_start(0.045, 50e-6)
    # the same waveform read 1 us later would give 0.045 exp(-1/50), not the share at the fall
    late = params.bias_relax(time, tail, settled, fall + 1e-6, frequency, response)[0]
    assert late == pytest.approx(0.045 * math.exp(-1 / 50), rel=1e-3)
    assert params.bias_relax(time, tail, settled, fall, frequency, response)[0] == pytest.approx(0.045, rel=1e-3)


def test_bias_relax_fails():
    time, tail, settled, fall, frequency, response = bias_start(0.045, 50e-6)
    with pytest.raises(params.ParamsError):
        params.bias_relax([], [], settled, fall, frequency, response)
    broken = tail.copy()
    broken[10] = np.nan
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, broken, settled, fall, frequency, response)
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, tail, settled, time[-1] + 1e-6, frequency, response)    # run ends before the fall
    with pytest.raises(params.ParamsError):
        params.bias_relax(time[::-1], tail, settled, fall, frequency, response)
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, tail, 0.0, fall, frequency, response)
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, tail * 0, settled, fall, frequency, response)           # no current
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, tail, settled, fall, frequency[:20], response[:20])    # sweep ends below 1 kHz
    with pytest.raises(params.ParamsError):
        params.bias_relax(time, tail, settled, fall, frequency, 1 + 1j * frequency / 1e3)   # a zero leads


def test_bias_points_log():
    text = "noise\nbias_settled 5.869e-03\nbias_fall 4.096e-06\n"
    assert params.bias_points_from_log(text) == pytest.approx((5.869e-3, 4.096e-6))
    for bad in ("bias_settled 5.869e-03\n",                                  # no fall
                "bias_settled 5.869e-03\nbias_fall 4.096e-06x\n",
                "bias_settled 5.869e-03 1\nbias_fall 4.096e-06\n",
                "bias_settled 5.869e-03\nbias_settled 5.9e-03\nbias_fall 4.096e-06\n"):
        with pytest.raises(params.ParamsError):
            params.bias_points_from_log(bad)


def test_bias_run_uses_the_bench_deck():
    class Corner:
        header, netlist = "header.spice", "cells.spice"
    text = params.bench_text(Corner(), params.BIAS_DECK, params.bias_control())
    assert ".csparam t_fast=" in text and "Xdac_rep rtail ivco_start" in text
    assert text.index("\nop\n") < text.index("\nac dec") < text.index("\ntran ")
    assert text.count(".control") == 1 and "const.t_fast + 1u" in text
