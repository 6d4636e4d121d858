"""Tests of the model's FLD_HOLD sweep judgement."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import hold_sweep  # noqa: E402


def record(tail, wide_until=40, cycles=100):
    errors = np.concatenate([np.full(wide_until, -50e-12), np.asarray(tail, dtype=float)])
    errors = np.concatenate([errors, np.full(cycles - errors.size, errors[-1])])
    wide = np.arange(cycles) < wide_until
    return errors, wide


def test_judge_hold_stops_22_cycles_after_wide_falls():
    errors, wide = record(np.full(60, 2e-12))
    judged = hold_sweep.judge_hold(errors, wide)
    assert judged["stop"] == 62
    assert judged["worst"] == pytest.approx(2e-12)
    assert judged["frequency"] == pytest.approx(0.0)
    assert judged["settled"]


def test_judge_hold_frequency_sign_and_size():
    # errors growing by 0.1 ps a cycle: the divider lags, so the ring is slow by 0.1 ps / 4 ns of 4.8 GHz
    ramp = 1e-12 + 0.1e-12 * np.arange(60)
    errors, wide = record(ramp)
    judged = hold_sweep.judge_hold(errors, wide)
    assert judged["frequency"] == pytest.approx(-0.1e-12 / 4e-9 * 4.8e9, rel=1e-6)
    assert not judged["settled"]
    errors, wide = record(-ramp)
    assert hold_sweep.judge_hold(errors, wide)["frequency"] == pytest.approx(0.1e-12 / 4e-9 * 4.8e9, rel=1e-6)


def test_judge_hold_window_of_errors():
    tail = np.full(60, 1e-12)
    tail[15] = 12e-12
    errors, wide = record(tail)
    judged = hold_sweep.judge_hold(errors, wide)
    assert judged["worst"] == pytest.approx(12e-12)
    assert not judged["settled"]


def test_judge_hold_rejects_garbled_records():
    errors, wide = record(np.full(60, 1e-12))
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.judge_hold(errors, np.zeros_like(wide))
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.judge_hold(errors[:50], wide[:50])
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.judge_hold(errors[:-1], wide)
    broken = errors.copy()
    broken[3] = np.nan
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.judge_hold(broken, wide)


def test_step_arguments_from_the_log():
    text = ("loop: model step run done\nloop: model step run: step /x/model_step.params --band 26 --vctrl 0.379600 "
            "--fld-hold 34 --cycles 66\n")
    arguments = hold_sweep.step_arguments(text)
    assert arguments[:2] == ["step", "/x/model_step.params"]
    changed = hold_sweep.with_option(arguments, "--fld-hold", 56)
    assert changed[changed.index("--fld-hold") + 1] == "56"
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.step_arguments("loop: nothing\n")
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.step_arguments(text + text)
    with pytest.raises(hold_sweep.SweepError):
        hold_sweep.step_arguments("loop: model step run: step /x --band 26 --cycles 66\n")
