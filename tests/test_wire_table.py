"""Every row's margin at wire = 1 and wire = 2"""

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import wire_table as wt  # noqa: E402

STEP = {"name": "cp_charge_step", "figure": "cp.charge_step_fc", "max": 0.025, "unit": "fC"}
RESET = {"name": "pfd_reset", "figure": "detectors.pfd_reset_min_ps", "min": 30, "unit": "ps"}
BAND = {"name": "bbpd_threshold_early", "figure": "detectors.bbpd_threshold_after_early_ps", "min": -7.5,
        "max": 0.8, "unit": "ps"}
POWER = {"name": "power", "figure": "cp.power_mw", "max": 30, "unit": "mW", "corners": ["tt"]}


def config(*rows, benches=("cp", "detectors")):
    return {"bench": [{"name": name} for name in benches] + [{"name": "logic", "no_corners": "logic"}],
            "spec": list(rows)}


def baseline(tmp_path, bench, corner, text, name="command.log"):
    folder = tmp_path / "run" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return tmp_path / "run"


def wire2(tmp_path, bench, corner, figures, exit=0, verdict="ok", cpu=100.0):
    folder = tmp_path / "wire2" / bench / f"wire2_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({
        "figures": figures, "exit": exit, "verdict": verdict, "reasons": [],
        "cpu": {"core_seconds": cpu}}))
    return tmp_path / "wire2"


def test_margin_of_a_max_a_min_and_a_range_row():
    print("checking the margin inside each kind of limit, and outside it")
    assert wt.margin(STEP, 0.02) == pytest.approx(0.005)
    assert wt.margin(STEP, 0.05) == pytest.approx(-0.025)
    assert wt.margin(RESET, 36) == pytest.approx(6)
    assert wt.margin(RESET, 20) == pytest.approx(-10)
    assert wt.margin(BAND, 0.3) == pytest.approx(0.5)
    assert wt.margin(BAND, -7.0) == pytest.approx(0.5)


def test_row_without_a_limit_fails():
    with pytest.raises(crossings.SummaryError):
        wt.margin({"name": "bare", "figure": "cp.x"}, 1.0)


@pytest.mark.parametrize("values", [[36.0, 31.0], [31.0, 36.0]])
def test_worst_value_is_taken_in_either_order(values):
    print(f"checking that the least of {values} sets pfd_reset's margin")
    value, slack, met = wt.row_figure(RESET, {"pfd_reset_min_ps": values}, ())
    assert (value, met) == (31.0, True)
    assert slack == pytest.approx(1.0)


def test_rows_at_both_wire_loads_with_a_miss_listed(tmp_path):
    print("checking a row met at wire = 1 and missed at wire = 2, and one met at both")
    run = baseline(tmp_path, "cp", "tt", "charge_step_fc = 0.010\npower_mw = 5.0\n", name="run.log")
    baseline(tmp_path, "detectors", "tt", "pfd_reset_min_ps = 40\n")
    wire2(tmp_path, "cp", "tt", {"charge_step_fc": [0.030], "power_mw": [5.5]}, exit=1, verdict="missed")
    directory = wire2(tmp_path, "detectors", "tt", {"pfd_reset_min_ps": [35.0]}, cpu=50.0)
    entries, failures, cpu = wt.collect(config(STEP, RESET, POWER), run, directory, corners=("tt",))
    assert failures == []
    assert cpu == pytest.approx(150.0)
    by_name = {entry["row"]: entry for entry in entries}
    assert by_name["cp_charge_step"]["wire1"][1] == pytest.approx(0.015)
    assert by_name["cp_charge_step"]["wire2"][1] == pytest.approx(-0.005)
    assert by_name["pfd_reset"]["wire2"][1] == pytest.approx(5.0)
    text = wt.table(entries)
    assert "| cp_charge_step | tt | at most 0.025 fC | 0.01 | 0.015 | 0.03 (missed) | -0.005 | -0.02 |" in text
    assert "| pfd_reset | tt | at least 30 ps | 40 | 10 | 35 | 5 | -5 |" in text
    assert "Missed at wire = 2: cp_charge_step at tt, 0.03 fC (at most 0.025)." in text


def test_row_of_another_corner_is_left_out(tmp_path):
    run = baseline(tmp_path, "cp", "ss", "charge_step_fc = 0.010\npower_mw = 5.0\n")
    directory = wire2(tmp_path, "cp", "ss", {"charge_step_fc": [0.011], "power_mw": [5.0]})
    entries, _, _ = wt.collect(config(STEP, POWER, benches=("cp",)), run, directory, corners=("ss",))
    assert [entry["row"] for entry in entries] == ["cp_charge_step"]


def test_missing_or_failed_runs_are_listed_and_fail(tmp_path, monkeypatch, capsys):
    print("checking that a run missing at either wire load, or failed, is listed and fails the table")
    run = baseline(tmp_path, "cp", "tt", "charge_step_fc = 0.010\n")
    directory = wire2(tmp_path, "detectors", "tt", {}, exit=2, verdict="failed")
    entries, failures, _ = wt.collect(config(STEP, RESET), run, directory, corners=("tt",))
    assert any("cp at tt: no wire = 2 run" in line for line in failures)
    assert any("detectors at tt: no output" in line for line in failures)
    assert any("detectors at tt, wire = 2: failed" in line for line in failures)
    assert all(entry["wire2"] is None for entry in entries)
    monkeypatch.setattr(wt, "load_config", lambda: config(STEP, RESET))
    assert wt.main([str(run), str(directory)]) == 1
    assert "Not measured:" in capsys.readouterr().out


def test_garbled_baseline_figure_fails(tmp_path, monkeypatch):
    run = baseline(tmp_path, "cp", "tt", "charge_step_fc = nan\n")
    directory = wire2(tmp_path, "cp", "tt", {"charge_step_fc": [0.01]})
    monkeypatch.setattr(wt, "load_config", lambda: config(STEP, benches=("cp",)))
    assert wt.main([str(run), str(directory)]) == 2


def test_garbled_summary_fails(tmp_path, monkeypatch):
    run = baseline(tmp_path, "cp", "tt", "charge_step_fc = 0.01\n")
    folder = tmp_path / "wire2" / "cp" / "wire2_tt"
    folder.mkdir(parents=True)
    (folder / "summary.json").write_text("{ not json")
    monkeypatch.setattr(wt, "load_config", lambda: config(STEP, benches=("cp",)))
    assert wt.main([str(run), str(tmp_path / "wire2")]) == 2


def test_every_bench_with_corners_is_in_the_table():
    print("checking that every bench of signoff/gladyn.toml with corners is read")
    names = [entry["name"] for entry in crossings.load_config().get("bench", []) if not entry.get("no_corners")]
    assert {"loop", "model", "mismatch", "overlap", "vco", "cp"} <= set(names)
