"""Known-answer tests of the loop measurements."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402


def square(time, period, delay, rise=10e-12):
    """A clock of 0.7 V with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    high = period / 2
    return 0.7 * np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0, 1) * (phase < high + rise)


def test_edge_times_rising_and_falling():
    time = np.linspace(0, 10e-9, 20001)
    clock = square(time, 1e-9, 0.2e-9)
    rising = measure.edge_times(time, clock, 0.35, rising=True)
    falling = measure.edge_times(time, clock, 0.35, rising=False)
    assert rising[0] == pytest.approx(0.205e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.705e-9, abs=1e-13)
    assert np.allclose(np.diff(rising), 1e-9, atol=1e-13)


def test_edge_times_rejects_mismatched_arrays():
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_phase_errors_sign_late_divider_is_positive():
    reference = np.array([1e-9, 5e-9, 9e-9])
    late = reference + 7e-12
    early = reference - 3e-12
    assert np.allclose(measure.phase_errors(reference, late, 1e-9), 7e-12)
    assert np.allclose(measure.phase_errors(reference, early, 1e-9), -3e-12)


def test_phase_errors_missing_divider_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.array([1e-9, 5e-9]), np.array([1e-9]), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(np.array([1e-9]), np.array([]), 1e-9)


def test_cycle_counts_pattern_of_fractional_ratio():
    period = 1 / 4.8e9
    ratios = [19, 19, 19, 19, 20, 19, 19]
    clock = np.arange(200) * period + 0.3e-9
    divided = 0.3e-9 + period * np.concatenate(([0], np.cumsum(ratios)))
    assert measure.cycle_counts(clock, divided) == ratios


def test_cycle_counts_clock_short_of_divider_fails():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10) * 1e-10, np.array([0.5e-9, 5e-9]))


def test_mean_frequency_known_answer():
    period = 1 / 4.8e9
    ratios = [19, 19, 19, 19, 20] * 4
    divided = period * np.concatenate(([0], np.cumsum(ratios)))
    assert measure.mean_frequency(divided, ratios) == pytest.approx(4.8e9, rel=1e-12)
    # a half-rate clock reads half
    assert measure.mean_frequency(2 * divided, ratios) == pytest.approx(2.4e9, rel=1e-12)


def test_mean_frequency_wrong_ratio_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(np.array([0.0, 1e-9, 2e-9]), [19])


def test_tone_amplitude_picks_its_tone():
    time = np.linspace(0, 40e-9, 40001)
    wave = 0.3 + 2e-3 * np.sin(2 * math.pi * 250e6 * time) + 5e-3 * np.sin(2 * math.pi * 500e6 * time)
    assert measure.tone_amplitude(time, wave, 250e6, 4e-9, 8) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone_amplitude(time, wave, 500e6, 4e-9, 16) == pytest.approx(5e-3, rel=1e-3)


def test_tone_amplitude_window_outside_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.zeros_like(time), 250e6, 4e-9, 8)


def test_spur_known_answer():
    # 1 mV at 250 MHz with 0.9 GHz/V: beta = 3.6e-3, sideband -54.9 dBc
    assert measure.spur_dbc(1e-3, 0.9e9, 250e6) == pytest.approx(20 * math.log10(1.8e-3), abs=1e-9)
    assert measure.spur_dbc(2e-3, 0.9e9, 250e6) - measure.spur_dbc(1e-3, 0.9e9, 250e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(0.0, 0.9e9, 250e6)


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 0.7, 0, 10e-9) == pytest.approx(0.7 * 2e-3, rel=1e-2)
    assert measure.mean_power(time, current, 0.7, 6e-9, 9e-9) == pytest.approx(0.7 * 3e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 0.7, 9e-9, 6e-9)


def test_correction_slope_sign():
    errors = np.array([5e-12, 3e-12, -2e-12, 1e-12, -4e-12])
    right = 2e-3 * errors
    wrong = -2e-3 * errors
    slope, correlation = measure.correction_slope(errors, right)
    assert slope == pytest.approx(2e-3) and correlation == pytest.approx(1.0)
    slope, correlation = measure.correction_slope(errors, wrong)
    assert slope < 0 and correlation == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.correction_slope(errors[:2], right[:2])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
    data = measure.read_wrdata(good)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0.1\n 1e-12\n 2e-12 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n",
    " time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    "",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    bad = tmp_path / "bad.dat"
    bad.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(bad)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_settled_picks_the_worst_in_either_order():
    errors = [1e-12, -3e-12, 12e-12]
    worst, locked = measure.settled(errors, 4.8e9, 4.8e9, 10e-12, 100e3)
    assert worst == pytest.approx(12e-12) and not locked
    worst, locked = measure.settled(errors[::-1], 4.8e9, 4.8e9, 10e-12, 100e3)
    assert worst == pytest.approx(12e-12) and not locked
    worst, locked = measure.settled([-9e-12, 2e-12], 4.8e9, 4.8e9, 10e-12, 100e3)
    assert worst == pytest.approx(9e-12) and locked


def test_settled_frequency_window():
    assert measure.settled([1e-12], 4.8e9 + 99e3, 4.8e9, 10e-12, 100e3)[1]
    assert not measure.settled([1e-12], 4.8e9 - 101e3, 4.8e9, 10e-12, 100e3)[1]
    with pytest.raises(measure.MeasureError):
        measure.settled([], 4.8e9, 4.8e9, 10e-12, 100e3)
    with pytest.raises(measure.MeasureError):
        measure.settled([float("nan")], 4.8e9, 4.8e9, 10e-12, 100e3)

