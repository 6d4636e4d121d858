"""Known-answer tests of the noise runs' measurements and parameter items."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_params as params  # noqa: E402
import noise_runs  # noqa: E402
from test_model_params import sample_values, written  # noqa: E402

PERIOD = 208e-12


def kicked_crossings(steps, period=PERIOD, cycles=100, first=0.6e-9, slowing=0.0):
    """Crossings of a ring kicked at noise_runs' times, each kick moving later crossings by its step (s).

    slowing lengthens each period by that much over the one before, as a ring whose swing still builds.
    """
    kicks = noise_runs.kick_times(first, period, kicks=len(steps), spacing=3, first_cycle=20)
    cycle = np.arange(cycles)
    crossings = first + period * cycle + slowing * cycle * (cycle - 1) / 2
    for kick, step in zip(kicks, steps):
        crossings[crossings > kick] += step
    return crossings, kicks


def test_lock_voltage_known_and_outside_window():
    volts = (0.20, 0.2625, 0.325, 0.3875, 0.45)
    hertz = [4.6e9, 4.7e9, 4.8e9, 4.9e9, 5.0e9]
    assert noise_runs.lock_voltage(volts, hertz) == pytest.approx(0.325)
    assert noise_runs.lock_voltage(volts, hertz, 4.75e9) == pytest.approx(0.29375)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.lock_voltage(volts, [f + 0.3e9 for f in hertz])
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.lock_voltage(volts, hertz[::-1])


def test_isf_fit_recovers_steps_and_sign():
    steps = [0.4e-12 * math.sin(2 * math.pi * k / 20) + 0.1e-12 for k in range(20)]
    crossings, kicks = kicked_crossings(steps)
    phases, sensitivity, period = noise_runs.fit_isf(crossings, kicks, PERIOD, charge=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    expected = -2 * math.pi * np.array(steps) / PERIOD / 1e-15
    assert sensitivity == pytest.approx(expected, rel=1e-6)
    # a later crossing is a phase lag, so the sign follows the step's opposite
    assert sensitivity[0] < 0
    # kicks one twentieth of a period apart step across the period, less the earlier kicks' steps
    assert np.diff(phases) == pytest.approx(np.full(19, 2 * math.pi / 20), abs=0.02)


def test_isf_fit_removes_a_slowing_ring():
    steps = [0.2e-12 * math.cos(2 * math.pi * k / 20) for k in range(20)]
    crossings, kicks = kicked_crossings(steps, slowing=0.02e-12)
    _, sensitivity, _ = noise_runs.fit_isf(crossings, kicks, PERIOD, charge=1e-15)
    expected = -2 * math.pi * np.array(steps) / PERIOD / 1e-15
    assert sensitivity == pytest.approx(expected, abs=0.01 * np.max(np.abs(expected)))
    assert abs(np.mean(sensitivity)) < 0.01 * np.max(np.abs(expected))


def test_isf_fit_scales_with_charge():
    crossings, kicks = kicked_crossings([0.3e-12] * 20)
    _, one, _ = noise_runs.fit_isf(crossings, kicks, PERIOD, charge=1e-15)
    _, two, _ = noise_runs.fit_isf(crossings, kicks, PERIOD, charge=2e-15)
    assert one == pytest.approx(2 * two)


def test_isf_fit_refuses_short_or_garbled_records():
    crossings, kicks = kicked_crossings([0.3e-12] * 20)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.fit_isf(crossings[:40], kicks, PERIOD)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.fit_isf(crossings[::-1], kicks, PERIOD)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.fit_isf(crossings, kicks[:2], PERIOD)
    # a kick that makes the ring cross again adds a crossing half a period early
    glitch = np.sort(np.append(crossings, crossings[40] + PERIOD / 2))
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.fit_isf(glitch, kicks, PERIOD)


def test_isf_summary_of_a_sine():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    values = 3e13 * np.sin(phases) + 1e13
    rms, mean = noise_runs.isf_summary(phases[::-1], values[::-1])
    assert rms == pytest.approx(math.sqrt(3e13 ** 2 / 2 + 1e13 ** 2), rel=0.01)
    assert mean == pytest.approx(1e13, rel=0.01)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.isf_summary(phases[:12], values[:12])


def test_cell_noise_correlated_and_opposed():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    flat = np.full(20, 2e13)
    hertz = np.array([1e3, 1e6, 1e9])
    current = np.full(3, 1e-22)
    together = [(theta, (hertz, current, current, 4 * current)) for theta in (0.0, 1.0, 2.0)]
    _, frequency = noise_runs.cell_frequency_noise(together, phases, flat)
    assert frequency == pytest.approx(4 * 4 * 2e13 ** 2 * 1e-22 / (2 * math.pi) ** 2)
    opposed = [(theta, (hertz, current, current, 1e-9 * current)) for theta in (0.0, 1.0)]
    _, cancelled = noise_runs.cell_frequency_noise(opposed, phases, flat)
    assert np.all(cancelled < 1e-6 * frequency)
    silent = [(0.0, (hertz, 0 * current, 0 * current, 0 * current))]
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.cell_frequency_noise(silent, phases, flat)


def test_cell_noise_takes_outn_half_a_period_later():
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    steps = np.where(phases < math.pi, 1e13, 3e13)
    hertz = np.array([1e3, 1e9])
    only_p = [(0.5, (hertz, np.full(2, 1e-22), np.full(2, 1e-30), np.full(2, 1e-22)))]
    only_n = [(0.5, (hertz, np.full(2, 1e-30), np.full(2, 1e-22), np.full(2, 1e-22)))]
    _, p = noise_runs.cell_frequency_noise(only_p, phases, steps)
    _, n = noise_runs.cell_frequency_noise(only_n, phases, steps)
    assert n[0] == pytest.approx(9 * p[0], rel=1e-6)


def test_dtc_time_noise_known():
    hertz = np.array([1e3, 1e6, 1e9])
    current = np.array([5e-23, 2e-24, 1e-24])
    slew, capacitance, vdd, f_ref = 4e10, 2e-15, 0.7, 250e6
    tau = vdd / slew
    drive = capacitance * slew
    delay = noise_runs.dtc_time_noise(hertz, current, slew, capacitance, vdd, f_ref, 3)
    white = 3 * 1e-24 / (tau * f_ref) * (tau / drive) ** 2
    assert delay[-1] == pytest.approx(white)
    assert delay[0] == pytest.approx(white + 3 * 4.9e-23 * (tau / drive) ** 2)
    doubled = noise_runs.dtc_time_noise(hertz, 2 * current, slew, capacitance, vdd, f_ref, 3)
    assert doubled == pytest.approx(2 * delay)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.dtc_time_noise(hertz, current, -slew, capacitance, vdd, f_ref, 3)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.dtc_time_noise(hertz, -current, slew, capacitance, vdd, f_ref, 3)


def test_dtc_stages_and_half_period_code():
    assert noise_runs.dtc_stages(0) == 1 + noise_runs.DTC_OTHER_STAGES
    assert noise_runs.dtc_stages(141) == 5 + noise_runs.DTC_OTHER_STAGES
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.dtc_stages(1024)
    table = [(0, 3e-10), (512, 3e-10 + 400e-12), (1023, 3e-10 + 800e-12)]
    assert noise_runs.half_period_code(table, 200e-12) == 128
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.half_period_code([(0, 3e-10), (1023, 3.5e-10)], 200e-12)
    # a coarse step that moves back a little, as at ff, still gives the first crossing
    folded = [(0, 3e-10), (32, 3.8e-10), (64, 3.79e-10), (96, 4.3e-10), (1023, 1.1e-9)]
    assert noise_runs.half_period_code(folded, 200e-12) == 77


def test_bias_frequency_noise_known_and_kept_by_node():
    hertz = np.array([1e3, 1e9])
    ivco = (hertz, np.array([1e-14, 1e-18]))
    vt = (hertz, np.array([4e-16, 4e-16]))
    parts = noise_runs.bias_frequency_noise(ivco, vt, 80e9, 1e9, 0.125)
    assert sorted(parts) == ["noise_bias_ivco", "noise_bias_vt"]
    assert parts["noise_bias_ivco"][1] == pytest.approx([80e9 ** 2 * 1e-14, 80e9 ** 2 * 1e-18], rel=1e-9)
    assert parts["noise_bias_vt"][1] == pytest.approx([8e9 ** 2 * 4e-16, 8e9 ** 2 * 4e-16], rel=1e-9)
    assert list(parts["noise_bias_vt"][0]) == [1e3, 1e9]

    # each gain moves its own node's part only, by its square
    faster = noise_runs.bias_frequency_noise(ivco, vt, 160e9, 1e9, 0.125)
    assert faster["noise_bias_ivco"][1] == pytest.approx(4 * parts["noise_bias_ivco"][1], rel=1e-9)
    assert faster["noise_bias_vt"][1] == pytest.approx(parts["noise_bias_vt"][1], rel=1e-9)
    steeper = noise_runs.bias_frequency_noise(ivco, vt, 80e9, 1e9, 0.25)
    assert steeper["noise_bias_vt"][1] == pytest.approx(parts["noise_bias_vt"][1] / 4, rel=1e-9)
    assert steeper["noise_bias_ivco"][1] == pytest.approx(parts["noise_bias_ivco"][1], rel=1e-9)

    # the spectra given in the other order land in the other tables
    swapped = noise_runs.bias_frequency_noise(vt, ivco, 80e9, 1e9, 0.125)
    assert swapped["noise_bias_ivco"][1] == pytest.approx([80e9 ** 2 * 4e-16] * 2, rel=1e-9)

    with pytest.raises(noise_runs.NoiseError):
        noise_runs.bias_frequency_noise(ivco, (hertz * 2, vt[1]), 80e9, 1e9, 0.125)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.bias_frequency_noise(ivco, vt, 80e9, 1e9, -0.1)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.bias_frequency_noise(ivco, vt, float("nan"), 1e9, 0.125)


def test_spot_density_known():
    spectrum = (np.array([1e3, 1e4, 1e6]), np.array([4e-14, 1e-14, 1e-16]))
    assert noise_runs.spot(spectrum, 1e4) == pytest.approx(1e-7)
    assert noise_runs.spot(spectrum, 1e5) == pytest.approx(math.sqrt(1e-15), rel=1e-9)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.spot(spectrum, 1e7)


def sample_noise():
    hertz = [1e3, 1e6, 1e9]
    return {"noise_band": 20, "noise_vctrl": 0.3315, "isf_rms": 7.8e13, "isf_mean": 2.6e13,
            "noise_ring": (hertz, [1e6, 4e4, 4e4]), "noise_bias_ivco": (hertz, [2e8, 1e3, 1e2]),
            "noise_bias_vt": (hertz, [5e6, 3e3, 7e2]),
            "noise_filter": (hertz, [1.6e-14, 3e-16, 4e-18]), "noise_cp": (hertz, [2.4e-21, 8e-23, 3e-23]),
            "noise_dtc": (hertz, [2e-32, 1.5e-33, 5e-34])}


def test_parameter_file_round_trip(tmp_path):
    values = sample_values()
    values["noise"] = sample_noise()
    path = written(tmp_path, values)
    back = params.read_params(path)["noise"]
    assert back["noise_band"] == 20
    assert back["noise_cp"][1] == pytest.approx([2.4e-21, 8e-23, 3e-23])
    assert back["isf_mean"] == pytest.approx(2.6e13)
    assert back["noise_bias_ivco"][1] == pytest.approx([2e8, 1e3, 1e2])
    assert back["noise_bias_vt"][1] == pytest.approx([5e6, 3e3, 7e2])
    text = path.read_text()
    assert "noise_bias_ivco 1000 2e+08" in text and "noise_bias_vt 1000 5000000" in text
    assert "noise_bias " not in text


def test_parameter_file_without_noise_still_reads(tmp_path):
    assert "noise" not in params.read_params(written(tmp_path))


@pytest.mark.parametrize("old, new", [("noise_cp 1000000 8e-23", "noise_cp 1000000 8e-2x"),
                                      ("noise_cp 1000000 8e-23", "noise_cp 1000000"),
                                      ("noise_cp 1000000 8e-23", "noise_cp 1 8e-23"),
                                      ("noise_cp 1000000 8e-23", "noise_cp 1000000 0"),
                                      ("noise_band 20", "noise_band 40"),
                                      ("isf_rms 7.8e+13", ""),
                                      ("noise_bias_vt 1000000 3000", "noise_bias_vt 1000000 3e3 1"),
                                      ("noise_bias_ivco 1000 2e+08", "noise_bias 1000 2e+08")])
def test_parameter_file_garbled_or_missing_noise_fails(tmp_path, old, new):
    values = sample_values()
    values["noise"] = sample_noise()
    path = written(tmp_path, values)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(params.ParamsError):
        params.read_params(path)


@pytest.mark.parametrize("key", ["noise_dtc", "noise_bias_ivco", "noise_bias_vt"])
def test_missing_table_cannot_be_written(tmp_path, key):
    values = sample_values()
    values["noise"] = sample_noise()
    del values["noise"][key]
    with pytest.raises(params.ParamsError):
        params.write_params(tmp_path / "model.params", values, "test")


@pytest.mark.parametrize("key", ["noise_bias_ivco", "noise_bias_vt"])
def test_file_without_one_bias_table_fails(tmp_path, key):
    values = sample_values()
    values["noise"] = sample_noise()
    path = written(tmp_path, values)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(key + " ")))
    with pytest.raises(params.ParamsError):
        params.read_params(path)


def test_spectrum_and_echo_readers(tmp_path):
    (tmp_path / "good.dat").write_text(" frequency fr sv\n 1e3 1e3 2e-22\n 1e4 1e4 1e-22\n 1e5 1e5 5e-23\n")
    hertz, psd = noise_runs.read_spectrum(tmp_path, "good.dat")
    assert list(hertz) == [1e3, 1e4, 1e5] and psd[0] == 2e-22
    (tmp_path / "bad.dat").write_text(" frequency fr sv\n 1e3 1e3 2e-22\n 1e4 1e4 -1e-22\n 1e5 1e5 5e-23\n")
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.read_spectrum(tmp_path, "bad.dat")
    with pytest.raises(Exception):
        noise_runs.read_spectrum(tmp_path, "absent.dat")
    (tmp_path / "points.txt").write_text("vt_gain 0.138\ndtc_slew 4e10 -5e10\n")
    assert noise_runs.read_echo(tmp_path, "dtc_slew", 2) == [4e10, -5e10]
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.read_echo(tmp_path, "dtc_admittance", 1)
    (tmp_path / "points.txt").write_text("vt_gain nan\n")
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.read_echo(tmp_path, "vt_gain", 1)


def test_bench_resistors_made_silent():
    body = "Rctrl vctrl_src vctrl 10\nRup up_src up 200\nRz a b 21k\n"
    quiet = noise_runs.quiet(body)
    assert "Rctrl vctrl_src vctrl 10 noisy=0" in quiet
    assert "Rup up_src up 200 noisy=0" in quiet
    assert "Rz a b 21k\n" in quiet
