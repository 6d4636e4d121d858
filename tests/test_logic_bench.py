"""Line parsing and closing lines of scripts/logic_bench.py."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402


def test_count_line_good():
    lines = ["case cold_start_2g4: pass (G 35758)", "failures = 2"]
    assert logic_bench.count_line(lines, "failures") == 2
    assert logic_bench.count_line(["reset_unknowns = 0"], "reset_unknowns") == 0


@pytest.mark.parametrize("lines", [[], ["case a: pass (x)"], ["failures: 0"], ["model: failures 0"]])
def test_count_line_missing(lines):
    with pytest.raises(logic_bench.BenchError, match="no 'failures = N' line"):
        logic_bench.count_line(lines, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 1.5", "failures = 3 4"])
def test_count_line_garbled(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.count_line([line], "failures")


def test_count_line_repeated():
    with pytest.raises(logic_bench.BenchError, match="2 'failures = N' lines"):
        logic_bench.count_line(["failures = 0", "failures = 1"], "failures")


def fake_model(folder, body):
    model = folder / "gladyn_model"
    model.write_text("#!/bin/sh\n" + body)
    model.chmod(0o755)
    params = folder / "model.params"
    params.write_text("corner tt\n")
    return model, params


def run_main(monkeypatch, capsys, model, params, listed=None):
    monkeypatch.setattr(logic_bench, "reset_unknowns", lambda folder: 0)
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", listed or {})
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--model", str(model), "--params", str(params)])
    code = logic_bench.main()
    return code, capsys.readouterr().out.splitlines()


def test_main_relays_one_count_each(tmp_path, monkeypatch, capsys):
    model, params = fake_model(tmp_path, "echo 'case a: FAIL (x)'\necho 'failures = 1'\nexit 1\n")
    code, lines = run_main(monkeypatch, capsys, model, params)
    assert code == 0
    assert [line for line in lines if "=" in line] == ["failures = 1", "listed_misses = 0", "reset_unknowns = 0"]
    assert "model: failures 1" in lines


CASES = ["case a: pass (x)", "case b: FAIL (y)", "case c: FAIL (z)", "failures = 2"]


def test_listed_miss_not_counted():
    print("checking that a listed miss leaves the failures and is counted apart")
    assert logic_bench.judged_cases(CASES, {"b": "why"}) == (1, 1)
    assert logic_bench.judged_cases(CASES, {"c": "why"}) == (1, 1)
    assert logic_bench.judged_cases(CASES, {}) == (2, 0)


def test_listed_case_that_passes_fails():
    print("checking that a listed case that passes counts as a failure")
    assert logic_bench.judged_cases(CASES, {"a": "why", "b": "why"}) == (2, 1)


@pytest.mark.parametrize("lines, listed", [
    (CASES, {"d": "why"}),
    (CASES[:1] + CASES, {}),
    (CASES[:3] + ["failures = 1"], {}),
    (["failures = 0"], {}),
])
def test_judged_cases_refuses(lines, listed):
    print("checking that an absent listed case, a repeated case, a wrong count or no case fails")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judged_cases(lines, listed)


def test_main_with_listed_miss(tmp_path, monkeypatch, capsys):
    model, params = fake_model(tmp_path, "echo 'case a: FAIL (x)'\necho 'case b: pass (y)'\necho 'failures = 1'\nexit 1\n")
    code, lines = run_main(monkeypatch, capsys, model, params, {"a": "known"})
    assert code == 0
    assert [line for line in lines if "=" in line] == ["failures = 0", "listed_misses = 1", "reset_unknowns = 0"]


def test_main_fails_on_missing_line(tmp_path, monkeypatch, capsys):
    model, params = fake_model(tmp_path, "echo 'case a: pass (x)'\nexit 0\n")
    code, lines = run_main(monkeypatch, capsys, model, params)
    assert code == 1
    assert not any(line.startswith("failures") for line in lines)
    assert any("no 'failures = N' line" in line for line in lines)


def test_main_fails_on_crash(tmp_path, monkeypatch, capsys):
    model, params = fake_model(tmp_path, "echo 'failures = 0'\nexit 134\n")
    code, lines = run_main(monkeypatch, capsys, model, params)
    assert code == 1
    assert not any(line.startswith("failures") for line in lines)


def test_main_fails_without_model(tmp_path, monkeypatch, capsys):
    code, lines = run_main(monkeypatch, capsys, tmp_path / "absent", tmp_path / "absent.params")
    assert code == 1
    assert any("is missing" in line for line in lines)
