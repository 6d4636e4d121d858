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


def test_tone_amplitude_detrended_ramp():
    time = np.linspace(0, 40e-9, 40001)
    ramp = 0.3 + 1e6 * time
    wave = ramp + 2e-3 * np.sin(2 * math.pi * 250e6 * time)
    assert measure.tone_amplitude(time, wave, 250e6, 4e-9, 8, detrend=True) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone_amplitude(time, ramp, 250e6, 4e-9, 8, detrend=True) < 1e-8
    assert measure.tone_amplitude(time, ramp, 250e6, 4e-9, 8) > 1e-4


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
    quiet = [False] * 20
    errors = [1e-12, -3e-12, 12e-12]
    worst, done = measure.settled(errors, 4.8e9, 4.8e9, 10e-12, 100e3, quiet)
    assert worst == pytest.approx(12e-12) and not done
    worst, done = measure.settled(errors[::-1], 4.8e9, 4.8e9, 10e-12, 100e3, quiet)
    assert worst == pytest.approx(12e-12) and not done
    worst, done = measure.settled([-9e-12, 2e-12], 4.8e9, 4.8e9, 10e-12, 100e3, quiet)
    assert worst == pytest.approx(9e-12) and done
    worst, done = measure.settled([2e-12, -9e-12], 4.8e9, 4.8e9, 10e-12, 100e3, quiet)
    assert worst == pytest.approx(9e-12) and done


def test_settled_frequency_window():
    quiet = [False] * 20
    assert measure.settled([1e-12], 4.8e9 + 99e3, 4.8e9, 10e-12, 100e3, quiet)[1]
    assert not measure.settled([1e-12], 4.8e9 - 101e3, 4.8e9, 10e-12, 100e3, quiet)[1]
    assert not measure.settled([1e-12], 4.8e9 + 200e3, 4.8e9, 10e-12, 100e3, quiet)[1]
    with pytest.raises(measure.MeasureError):
        measure.settled([], 4.8e9, 4.8e9, 10e-12, 100e3, quiet)
    with pytest.raises(measure.MeasureError):
        measure.settled([float("nan")], 4.8e9, 4.8e9, 10e-12, 100e3, quiet)


def test_settled_needs_wide_low_for_twenty_cycles():
    wide = [True] * 30 + [False] * 20
    assert measure.settled([1e-12], 4.8e9, 4.8e9, 10e-12, 100e3, wide)[1]
    wide = [True] * 31 + [False] * 19
    assert not measure.settled([1e-12], 4.8e9, 4.8e9, 10e-12, 100e3, wide)[1]
    with pytest.raises(measure.MeasureError):
        measure.settled([1e-12], 4.8e9, 4.8e9, 10e-12, 100e3, [False] * 19)


def test_ring_frequency_known_answer():
    time = np.linspace(0, 6e-9, 30001)
    positive = np.sin(2 * math.pi * 4.8e9 * time)
    assert measure.ring_frequency(time, positive, -positive, 1e-9) == pytest.approx(4.8e9, rel=1e-5)
    # swapped outputs move the edges by half a cycle, not the frequency
    assert measure.ring_frequency(time, -positive, positive, 1e-9) == pytest.approx(4.8e9, rel=1e-5)
    # a window that ends early sees the frequency before a step, not after it
    stepped = np.sin(2 * math.pi * np.where(time < 4e-9, 4.8e9 * time, 4.8e9 * 4e-9 + 5e9 * (time - 4e-9)))
    assert measure.ring_frequency(time, stepped, -stepped, 1e-9, 3.9e-9) == pytest.approx(4.8e9, rel=1e-5)
    assert measure.ring_frequency(time, stepped, -stepped, 4.1e-9) == pytest.approx(5e9, rel=1e-5)
    with pytest.raises(measure.MeasureError):
        measure.ring_frequency(time, positive, -positive, 5.5e-9)
    assert measure.ring_frequency(time, positive, -positive, 5.2e-9, least=3) == pytest.approx(4.8e9, rel=1e-4)


def test_fit_tuning_line_and_quadratic():
    volts = [0.30, 0.35, 0.40]
    line = [4.70e9, 4.75e9, 4.80e9]
    control, slope = measure.fit_tuning(volts, line, 4.76e9)
    assert control == pytest.approx(0.36, abs=1e-9) and slope == pytest.approx(1e9, rel=1e-6)
    bent = [4.7e9 + 1e9 * (v - 0.3) - 2e9 * (v - 0.3) ** 2 for v in volts]
    control, slope = measure.fit_tuning(volts[::-1], bent[::-1], bent[1])
    assert control == pytest.approx(0.35, abs=1e-9) and slope == pytest.approx(0.8e9, rel=1e-6)
    control, _ = measure.fit_tuning(volts[:2], line[:2], 4.725e9)
    assert control == pytest.approx(0.325, abs=1e-9)


def test_fit_tuning_reaches_past_two_points():
    volts, line = [0.30, 0.32], [4.70e9, 4.72e9]
    control, slope = measure.fit_tuning(volts, line, 4.73e9, reach=1.0)
    assert control == pytest.approx(0.33, abs=1e-9) and slope == pytest.approx(1e9, rel=1e-6)
    control, _ = measure.fit_tuning(volts[::-1], line[::-1], 4.69e9, reach=1.0)
    assert control == pytest.approx(0.29, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.fit_tuning(volts, line, 4.73e9)
    with pytest.raises(measure.MeasureError):
        measure.fit_tuning(volts, line, 4.75e9, reach=1.0)


@pytest.mark.parametrize("volts, frequencies, target", [
    ([0.3, 0.4], [4.8e9, 4.7e9], 4.75e9),
    ([0.3, 0.4], [4.7e9, 4.8e9], 4.9e9),
    ([0.3], [4.7e9], 4.7e9),
    ([0.3, 0.4, 0.5], [4.7e9, 4.8e9], 4.75e9),
])
def test_fit_tuning_refuses(volts, frequencies, target):
    with pytest.raises(measure.MeasureError):
        measure.fit_tuning(volts, frequencies, target)


def test_divider_delay_known_answer():
    period = 1 / 4.8e9
    time = np.arange(0, 8e-9, 0.5e-12)
    positive = np.sin(2 * math.pi * time / period)
    divided = square(time, 19 * period, 10 * period + 30e-12, rise=2e-12)
    delay = measure.divider_delay(time, positive, -positive, divided, 0.35, 1e-9)
    assert delay == pytest.approx(31e-12, abs=0.2e-12)
    later = square(time, 19 * period, 10 * period + 60e-12, rise=2e-12)
    assert measure.divider_delay(time, positive, -positive, later, 0.35, 1e-9) == pytest.approx(61e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        measure.divider_delay(time, positive, -positive, np.zeros_like(time), 0.35, 1e-9)


def test_modulus_at_reads_each_bit():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    # 19 = 10011 then 20 = 10100
    bits = [np.array([0.7, 0.7, 0.0, 0.0]), np.array([0.7, 0.7, 0.0, 0.0]), np.array([0.0, 0.0, 0.7, 0.7]),
            np.zeros(4), np.full(4, 0.7)]
    assert measure.modulus_at(time, bits, [0.5e-9, 2.5e-9], 0.35) == [19, 20]
    assert measure.modulus_at(time, bits[::-1], [0.5e-9], 0.35) == [0b11001]
    with pytest.raises(measure.MeasureError):
        measure.modulus_at(time, bits, [4e-9], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.modulus_at(time, [np.zeros(3)], [0.5e-9], 0.35)


def test_pump_charge_known_answer():
    time = np.linspace(0, 12e-9, 1201)
    vctrl = 0.36 + 1e-3 * (time > 4e-9) - 0.5e-3 * (time > 8e-9)
    zero = 0.36 + 0.2e-3 * (time > 4e-9)
    charges = measure.pump_charge(time, [vctrl, zero], [1e-12, 10e-12], [3.5e-9, 7.5e-9, 11.5e-9])
    assert charges == pytest.approx([1e-15 + 2e-15, -0.5e-15], abs=1e-20)
    with pytest.raises(measure.MeasureError):
        measure.pump_charge(time, [vctrl], [1e-12, 10e-12], [3.5e-9, 7.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.pump_charge(time, [vctrl], [1e-12], [7.5e-9, 3.5e-9])
    with pytest.raises(measure.MeasureError):
        measure.pump_charge(time, [vctrl], [1e-12], [3.5e-9, 13e-9])


RATIO = 19 + 13107 / 65536
HEALTHY_COUNTS = [19, 19, 19, 19, 20, 19, 19, 19, 19, 20]


def test_count_check():
    assert measure.count_check(HEALTHY_COUNTS, HEALTHY_COUNTS, RATIO)
    rotated = HEALTHY_COUNTS[2:] + HEALTHY_COUNTS[:2]
    assert measure.count_check(rotated, rotated, RATIO)
    # from a zero residue the first carry comes on the sixth cycle, since 5 x 13107 is 65535
    from_zero = [19, 19, 19, 19, 19, 20, 19, 19, 19, 19]
    assert measure.count_check(from_zero, from_zero, RATIO)
    # a miscounted cycle, one the logic did not command, and patterns the logic got wrong
    miscounted = HEALTHY_COUNTS[:3] + [18] + HEALTHY_COUNTS[4:]
    assert not measure.count_check(miscounted, HEALTHY_COUNTS, RATIO)
    assert not measure.count_check(HEALTHY_COUNTS, miscounted, RATIO)
    assert not measure.count_check(from_zero, HEALTHY_COUNTS, RATIO)
    wrong = [19] * 10
    assert not measure.count_check(wrong, wrong, RATIO)
    bunched = [19, 19, 19, 20, 20, 19, 19, 19, 19, 19]
    assert not measure.count_check(bunched, bunched, RATIO)
    doubled = [19, 20, 19, 20, 19, 20, 19, 20, 19, 20]
    assert not measure.count_check(doubled, doubled, RATIO)
    with pytest.raises(measure.MeasureError):
        measure.count_check(HEALTHY_COUNTS, HEALTHY_COUNTS[:-1], RATIO)
    with pytest.raises(measure.MeasureError):
        measure.count_check([], [], RATIO)


def test_correction_sign():
    first, second = [0.3e-15] * 5, [0.1e-15] * 5
    change, opposes = measure.correction_sign(first + second, 8e-12)
    assert change == pytest.approx(-0.2e-15) and opposes
    change, opposes = measure.correction_sign(second + first, 8e-12)
    assert change == pytest.approx(0.2e-15) and not opposes
    assert measure.correction_sign(second + first, -8e-12)[1]
    assert not measure.correction_sign([0.2e-15] * 10, 8e-12)[1]
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(first + second[:4], 8e-12)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(first + second, 0.0)


LOCK_POINT = -3e-12
STEP = 8e-12


def transistor_run(drift=0.0, pump=1.0, start=4e-12, cycles=10):
    """A discrete loop with a proportional and an integral path, its pump charge from the phase error.

    A positive error (divider late) draws positive charge, which speeds the ring and brings the next
    divider edge earlier; drift is the ring's own advance a cycle, as from a ring running fast.
    """
    errors, charges = [], []
    error = LOCK_POINT + start
    integral = 0.0
    pattern = [0.02e-15, -0.01e-15, 0.03e-15, -0.02e-15, -0.02e-15]
    for cycle in range(cycles):
        if cycle == 5:
            error -= STEP
        errors.append(error)
        offset = error - LOCK_POINT
        charges.append(pump * 0.025e-15 * offset / 1e-12 + 0.3e-15 + pattern[cycle % 5])
        integral += pump * 0.01 * offset
        error = error - drift - pump * 0.08 * offset - integral
    return {"counts": list(HEALTHY_COUNTS[:cycles]), "commanded": list(HEALTHY_COUNTS[:cycles]),
            "errors": errors, "fld": [False] * cycles, "charges": charges}


def decide(run, settled_run=True):
    return measure.locked(settled_run, run, LOCK_POINT, RATIO, 15e-12, STEP)


def test_locked_healthy_run():
    run = transistor_run()
    value, parts = decide(run)
    assert value == 1, parts
    assert max(abs(e - LOCK_POINT) for e in run["errors"]) < 6e-12


def test_locked_drifting_ring():
    # 0.05% fast at 4.8 GHz moves the divider edge 2 ps earlier a reference cycle
    value, parts = decide(transistor_run(drift=0.0005 * 4e-9))
    assert value == 0 and not parts["errors"]


def test_locked_reversed_pump():
    run = transistor_run(pump=-1.0)
    assert max(abs(e - LOCK_POINT) for e in run["errors"]) < 15e-12
    value, parts = decide(run)
    assert value == 0 and not parts["sign"] and parts["errors"]


def test_locked_miscount_fld_and_unsettled():
    run = transistor_run()
    run["counts"][7] = 20
    assert decide(run) == (0, {"settled": True, "count": False, "errors": True, "fld": True, "sign": True})
    run = transistor_run()
    run["fld"][9] = True
    value, parts = decide(run)
    assert value == 0 and not parts["fld"]
    value, parts = decide(transistor_run(), settled_run=False)
    assert value == 0 and not parts["settled"]


def test_locked_window_edge_in_both_directions():
    for sign in (1, -1):
        run = transistor_run()
        run["errors"][3] = LOCK_POINT + sign * 14.9e-12
        assert decide(run)[1]["errors"]
        run["errors"][3] = LOCK_POINT + sign * 15.1e-12
        assert not decide(run)[1]["errors"]
    # a factor of 2 on the window's edge
    run = transistor_run()
    run["errors"][8] = LOCK_POINT - 30e-12
    assert decide(run)[0] == 0


@pytest.mark.parametrize("key", ["counts", "commanded", "errors", "fld", "charges"])
def test_locked_missing_input_fails(key):
    run = transistor_run()
    del run[key]
    with pytest.raises(measure.MeasureError):
        decide(run)


def test_locked_garbled_input_fails():
    run = transistor_run()
    run["errors"][2] = float("nan")
    with pytest.raises(measure.MeasureError):
        decide(run)
    run = transistor_run(cycles=6)
    with pytest.raises(measure.MeasureError):
        decide(run)


def test_bbpd_offset_takes_the_larger_side_in_either_order():
    assert measure.bbpd_offset(-3e-12, [-0.5e-12, -2.5e-12]) == (pytest.approx(-2.5e-12), [pytest.approx(-2.5e-12),
                                                                                          pytest.approx(-0.5e-12)])
    assert measure.bbpd_offset(-3e-12, [-2.5e-12, -0.5e-12])[0] == pytest.approx(-2.5e-12)
    # a lock point between the two thresholds
    assert measure.bbpd_offset(1e-12, [-0.5e-12, 3e-12])[0] == pytest.approx(-2e-12)
    assert measure.bbpd_offset(1e-12, [3e-12, -0.5e-12])[0] == pytest.approx(-2e-12)
    with pytest.raises(measure.MeasureError):
        measure.bbpd_offset(1e-12, [])
    with pytest.raises(measure.MeasureError):
        measure.bbpd_offset(float("nan"), [1e-12])


def test_predicted_lock_point_known_answer():
    slope = 20e-6
    errors = np.array([-1.0, 3.0, -6.5, 2.0, 0.5]) * 1e-12
    charges = slope * (errors - (-4e-12))
    assert measure.predicted_lock_point(errors, charges, slope) == pytest.approx(-4e-12, abs=1e-15)


def test_predicted_lock_point_catches_a_swapped_sign_and_a_factor_of_two():
    slope = 20e-6
    errors = np.array([2.0, 4.0, 6.0]) * 1e-12
    charges = slope * (errors - 1e-12)
    assert measure.predicted_lock_point(errors, -charges, slope) == pytest.approx(7e-12, abs=1e-15)
    assert measure.predicted_lock_point(errors, charges, 2 * slope) == pytest.approx(2.5e-12, abs=1e-15)


def test_predicted_lock_point_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.predicted_lock_point([1e-12, 2e-12], [1e-17], 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.predicted_lock_point([], [], 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.predicted_lock_point([1e-12], [1e-17], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.predicted_lock_point([float("nan")], [1e-17], 20e-6)


def hop_record(offsets, target=4.85e9, pattern=(20, 19, 19, 20, 19), start=1e-9):
    """Divider edges whose intervals run at target plus the given offset each, on a repeating pattern."""
    ratios = [pattern[index % len(pattern)] for index in range(len(offsets))]
    periods = [ratio / (target + offset) for ratio, offset in zip(ratios, offsets)]
    return start + np.concatenate([[0.0], np.cumsum(periods)]), ratios


def test_hop_settling_ends_at_last_window_outside():
    hop = 0.5e-9
    offsets = [10e6] * 30 + [0.0] * 100
    for sign in (1, -1):
        edges, ratios = hop_record([sign * offset for offset in offsets])
        settling = measure.hop_settling(edges, ratios, hop, 4.85e9, 100e3, 5)
        # the last window outside starts at the last fast interval, 29, and ends at edge 34
        assert settling == pytest.approx(edges[34] - hop, abs=1e-15)


def test_hop_settling_tolerance_on_both_sides():
    edges, ratios = hop_record([80e3] * 100)
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 5) == 0.0
    edges, ratios = hop_record([-80e3] * 100)
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 5) == 0.0
    edges, ratios = hop_record([120e3] * 100)
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 5) == math.inf
    edges, ratios = hop_record([-120e3] * 100)
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 5) == math.inf


def test_hop_settling_averages_whole_patterns():
    # 300 kHz in the first 4 cycles averages 60 kHz over 20, and over 5 falls inside from the window at 3
    edges, ratios = hop_record([300e3] * 4 + [0.0] * 96)
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 20) == 0.0
    assert measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 5) == pytest.approx(edges[7], abs=1e-15)


def test_hop_settling_counts_only_windows_after_the_hop():
    edges, ratios = hop_record([10e6] * 20 + [0.0] * 80)
    assert measure.hop_settling(edges, ratios, edges[20], 4.85e9, 100e3, 5) == 0.0
    assert measure.hop_settling(edges, ratios, edges[19], 4.85e9, 100e3, 5) == pytest.approx(
        edges[24] - edges[19], abs=1e-15)


def test_hop_settling_rejects_garbled_input():
    edges, ratios = hop_record([0.0] * 40)
    with pytest.raises(measure.MeasureError):
        measure.hop_settling(edges, ratios[:-1], 0.0, 4.85e9, 100e3, 5)
    with pytest.raises(measure.MeasureError):
        measure.hop_settling(edges[::-1], ratios, 0.0, 4.85e9, 100e3, 5)
    with pytest.raises(measure.MeasureError):
        measure.hop_settling(edges, ratios, edges[-3], 4.85e9, 100e3, 5)
    with pytest.raises(measure.MeasureError):
        measure.hop_settling(edges, ratios, 0.0, 4.85e9, 100e3, 0)
    with pytest.raises(measure.MeasureError):
        measure.hop_settling([], [], 0.0, 4.85e9, 100e3, 5)
    garbled = edges.copy()
    garbled[7] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.hop_settling(garbled, ratios, 0.0, 4.85e9, 100e3, 5)


def test_agreement_takes_the_largest_difference_after_the_step():
    run = np.array([0.0, 0.0, -100e-12, -60e-12, -20e-12, -5e-12])
    model = np.array([9e-12, 0.0, -100e-12, -70e-12, -22e-12, -5e-12])
    # cycle 0 lies before the step and is left out
    assert measure.agreement(model, run, 100e-12, 2) == (pytest.approx(10.0), 3)
    assert measure.agreement(run, model, -100e-12, 2) == (pytest.approx(10.0), 3)
    assert measure.agreement(model, run, 100e-12, 0) == (pytest.approx(10.0), 3)
    assert measure.agreement(model, run, 50e-12, 2)[0] == pytest.approx(20.0)


def test_agreement_finds_the_worst_cycle_in_either_order():
    run = np.zeros(6)
    early = np.array([0.0, 0.0, 30e-12, 5e-12, 0.0, 0.0])
    late = early[::-1].copy()
    assert measure.agreement(early, run, 100e-12, 1) == (pytest.approx(30.0), 2)
    assert measure.agreement(late, run, 100e-12, 1) == (pytest.approx(30.0), 3)
    assert measure.agreement(-late, run, 100e-12, 1) == (pytest.approx(30.0), 3)


def test_agreement_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.zeros(5), np.zeros(6), 100e-12, 1)
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.zeros(5), np.zeros(5), 100e-12, 5)
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.array([0.0, float("nan")]), np.zeros(2), 100e-12, 0)
    with pytest.raises(measure.MeasureError):
        measure.agreement(np.zeros(3), np.zeros(3), 0.0, 0)


def test_early_share_counts_high_cycles():
    assert measure.early_share(np.array([True, False, False, False])) == pytest.approx(0.25)
    assert measure.early_share(np.array([False, True, True, True])) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        measure.early_share(np.array([], dtype=bool))
    with pytest.raises(measure.MeasureError):
        measure.early_share(np.array([0.3, 0.7]))


def test_nearest_band_picks_the_nearest_band_from_either_side():
    print("checking the band bisection on rising bands, from either side and outside them")
    def rising(band):
        return 2.0e9 + 0.1e9 * band
    calls = []

    def counted(band):
        calls.append(band)
        return rising(band)
    assert measure.nearest_band(counted, 2.42e9, 32, 0.325) == 4
    assert measure.nearest_band(rising, 2.48e9, 32, 0.325) == 5
    assert measure.nearest_band(rising, 4.8e9, 32, 0.325) == 28
    assert len(set(calls)) <= 7
    with pytest.raises(measure.MeasureError):
        measure.nearest_band(rising, 1.9e9, 32, 0.325)
    with pytest.raises(measure.MeasureError):
        measure.nearest_band(rising, 5.2e9, 32, 0.325)
