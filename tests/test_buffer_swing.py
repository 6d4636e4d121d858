"""Buffer swing measurement"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import buffer_swing  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
FREQUENCY = 1e9
TIME = np.arange(0, 10e-9, 1e-12)


def square(high=VDD, low=0.0, duty=0.5):
    """A clock with 20 ps edges between low and high."""
    phase = (TIME * FREQUENCY) % 1
    edge = 20e-12 * FREQUENCY
    level = np.where(phase < duty, np.clip(phase / edge, 0, 1), np.clip(1 - (phase - duty) / edge, 0, 1))
    return low + (high - low) * level


def test_full_swing_has_no_short_edge():
    print("a rail-to-rail clock: 16 edges, none short, duty 0.5")
    found = buffer_swing.swing(TIME, square(), VDD, FREQUENCY)
    assert found["short"] == 0
    assert found["edges"] == 16
    assert found["high_v"] == pytest.approx(VDD)
    assert found["low_v"] == pytest.approx(0.0)
    assert found["duty_min"] == pytest.approx(0.5, abs=0.01)


def test_duty_known_answer():
    print("a 30 % clock reads 0.3, not 0.7")
    found = buffer_swing.swing(TIME, square(duty=0.3), VDD, FREQUENCY)
    assert found["duty_min"] == pytest.approx(0.3, abs=0.01)
    assert found["duty_max"] == pytest.approx(0.3, abs=0.01)


# The first edge after the settling time is a rising one, with no level judged before it.
@pytest.mark.parametrize("high, low, short_side, count", [(0.6, 0.0, "high", 8), (VDD, 0.1, "low", 7)])
def test_level_short_of_a_rail_counts_every_edge(high, low, short_side, count):
    print(f"a clock whose {short_side} level stops short of its rail")
    found = buffer_swing.swing(TIME, square(high=high, low=low), VDD, FREQUENCY)
    assert found["short"] == count
    assert found["high_v"] == pytest.approx(high)
    assert found["low_v"] == pytest.approx(low)


def test_one_short_pulse_counts_once():
    print("one high level at 0.55 V among full ones")
    value = square()
    cycle = (TIME >= 5e-9) & (TIME < 6e-9)
    value[cycle] = np.minimum(value[cycle], 0.55)
    found = buffer_swing.swing(TIME, value, VDD, FREQUENCY)
    assert found["short"] == 1
    assert found["high_v"] == pytest.approx(0.55)


def test_stuck_output_fails():
    print("a stuck output has no short edge but misses every edge")
    found = buffer_swing.swing(TIME, np.full_like(TIME, VDD / 2 + 0.01), VDD, FREQUENCY)
    assert found["edges"] == 0
    assert found["short"] >= 15


def test_half_the_edges_missing_counts():
    print("a clock at half the stated frequency misses half the edges")
    found = buffer_swing.swing(TIME, square(), VDD, 2 * FREQUENCY)
    assert found["short"] >= 15


def test_garbled_input_fails():
    print("mismatched arrays and a run shorter than the settling time fail")
    with pytest.raises(measure.MeasureError):
        buffer_swing.swing(TIME[:-1], square(), VDD, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        buffer_swing.swing(TIME[:1000], square()[:1000], VDD, FREQUENCY)


def test_missing_file_or_vector_fails(tmp_path):
    print("the script fails without its data file, and without a named vector")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "buffer_swing.py"), "clk:1e9"],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0
    lines = [" time v(out)"] + [f" {t:.6e} {v:.6e}" for t, v in zip(TIME[::10], square()[::10])]
    (tmp_path / "buffer.dat").write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "buffer_swing.py"), "clk:1e9"],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "buffer_swing.py"), "out:1e9"],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "short_edges = 0" in run.stdout
    assert "inner_short_edges" not in run.stdout


def test_inner_nodes_counted_apart(tmp_path):
    print("a short inner node counts in inner_short_edges, not in short_edges")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    lines = [" time v(out) v(x1.sa)"] + [f" {t:.6e} {v:.6e} {w:.6e}" for t, v, w in
                                         zip(TIME[::5], square()[::5], square(high=0.6)[::5])]
    (tmp_path / "buffer.dat").write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "buffer_swing.py"), "out:1e9", "--inner", "x1.sa:1e9"],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "short_edges = 0" in run.stdout.splitlines()
    assert "inner_short_edges = 8" in run.stdout.splitlines()
    assert "high_v_x1_sa = 0.6000" in run.stdout.splitlines()
