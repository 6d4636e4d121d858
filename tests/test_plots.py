"""Known-answer tests of the plot script's readers."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402


def tuning_log(path, bands=range(32), extra=""):
    lines = ["Circuit: ring"]
    for band in bands:
        for vctrl, offset in ((0.2, 0.0), (0.45, 0.25)):
            lines.append(f"band {band} vctrl {vctrl} f_GHz {1.5 + 0.15 * band + offset:.4f}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_tuning_reads_both_ends_of_every_band(tmp_path):
    bands = plots.read_tuning(tuning_log(tmp_path / "run.log"))
    assert bands[0] == [(0.2, 1.5), (0.45, 1.75)]
    assert bands[31] == [(0.2, pytest.approx(6.15)), (0.45, pytest.approx(6.4))]


def test_tuning_fails_on_a_missing_band_or_a_garbled_line(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.read_tuning(tuning_log(tmp_path / "short.log", range(31)))
    with pytest.raises(measure.MeasureError):
        plots.read_tuning(tuning_log(tmp_path / "garbled.log", extra="band 3 vctrl 0.2 f_GHz fast\n"))
    with pytest.raises(measure.MeasureError):
        plots.read_tuning(tmp_path / "absent.log")


def test_tuning_keeps_the_kvco_points_in_order(tmp_path):
    path = tuning_log(tmp_path / "run.log", extra="band 20 vctrl 0.3 f_GHz 4.6\n")
    assert [vctrl for vctrl, _ in plots.read_tuning(path)[20]] == [0.2, 0.3, 0.45]


def test_tuning_fails_on_a_failed_frequency(tmp_path):
    path = tuning_log(tmp_path / "run.log")
    path.write_text(path.read_text().replace("band 7 vctrl 0.2 f_GHz 2.5500", "band 7 vctrl 0.2 f_GHz 0"))
    with pytest.raises(measure.MeasureError):
        plots.read_tuning(path)


def clock(time, edges, width=2e-9, rise=10e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return 0.7 * value


def test_lock_transient_by_cycle(tmp_path):
    time = np.arange(0, 24e-9, 1e-12)
    reference = 1e-9 + 4e-9 * np.arange(6)
    late = np.array([5e-12, -3e-12, 0, 0, 0, 0])
    wide_level = 0.7 * ((time > 2e-9) & (time < 8e-9))
    columns = {"time": time, "v(ref)": clock(time, reference - 50e-12), "v(xfront.ref_dtc)": clock(time, reference),
               "v(div)": clock(time, reference + late), "v(vctrl)": 0.3 + 1e-3 * time / 1e-9,
               "v(fld)": 0.7 * ((time > 1.5e-9) & (time < 4e-9)), "v(l_wide)": wide_level}
    path = tmp_path / "settle.dat"
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    transient = plots.lock_transient(path, 0.7)
    assert transient["errors"] * 1e12 == pytest.approx([5, -3, 0, 0, 0, 0], abs=0.05)
    assert transient["vctrl"][1] == pytest.approx(0.305, abs=1e-4)
    assert list(transient["fld"]) == [True, False, False, False, False]
    assert list(transient["wide"]) == [True, True, False, False, False]
