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


def curve_log(path, rows=5, extra=""):
    lines = ["jitter_ps = 6.2 (model, tt, estimate)",
             "phase noise curve (dBc/Hz at 4.8 GHz, estimate): offset total ring bias_ivco bias_vt filter cp dtc"]
    for index in range(rows):
        offset = 1e4 * 10 ** index
        lines.append(f"pn_curve {offset:g} {-80 - 5 * index} {-85 - 5 * index} -90 -96 -120 -110 -130 (model estimate)")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_phase_noise_curve_reads_total_and_sources(tmp_path):
    offsets, curves = plots.read_phase_noise(curve_log(tmp_path / "command.log"))
    assert list(offsets) == [1e4, 1e5, 1e6, 1e7, 1e8]
    assert curves["total"][1] == -85 and curves["ring"][4] == -105
    assert curves["bias_ivco"][0] == -90 and curves["bias_vt"][0] == -96
    assert curves["filter"][3] == -120 and curves["cp"][3] == -110 and curves["dtc"][2] == -130
    assert "bias" not in curves


def test_phase_noise_curve_fails_on_the_single_bias_column(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("phase noise curve (dBc/Hz at 4.8 GHz, estimate): offset total ring bias filter cp dtc\n"
                    + "".join(f"pn_curve {1e4 * 10 ** index:g} -80 -85 -90 -120 -110 -130 (model estimate)\n"
                              for index in range(5)))
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(path)
    swapped = curve_log(tmp_path / "swapped.log")
    swapped.write_text(swapped.read_text().replace("ring bias_ivco bias_vt", "ring bias_vt bias_ivco"))
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(swapped)


def test_every_source_has_its_own_label():
    assert sorted(plots.LABELS) == sorted(plots.SOURCES)
    assert len(set(plots.LABELS.values())) == len(plots.SOURCES)


def test_phase_noise_curve_fails_on_garbled_short_or_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(curve_log(tmp_path / "garbled.log", extra="pn_curve 2e8 -130 x -1 -1 -1 -1 -1 (model estimate)\n"))
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(curve_log(tmp_path / "short.log", rows=2))
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(curve_log(tmp_path / "descending.log", extra="pn_curve 1e3 -60 -60 -60 -60 -60 -60 -60 (model estimate)\n"))
    path = curve_log(tmp_path / "headless.log")
    path.write_text(path.read_text().replace("phase noise curve", "noise"))
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(path)
    with pytest.raises(measure.MeasureError):
        plots.read_phase_noise(tmp_path / "absent.log")
