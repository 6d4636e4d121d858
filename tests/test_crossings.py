"""Crossing run summaries"""

import copy
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

SS_COLD = "--corner ss --at temp=-40"
FF_HOT_LOW = "--corner ff --at temp=125 --at vdd=0.665"


@pytest.fixture(scope="module")
def config():
    return crossings.load_config()


def bench_folder(tmp_path, bench, log_text, exit_code="0", time_text="520.5 4.5 301.2", corner="ss",
                 name="command.log"):
    """A run folder as the Makefile leaves it around signoff sim's output."""
    folder = tmp_path / bench / "ss_cold"
    spec = folder / "out" / "spec" / bench / corner
    spec.mkdir(parents=True)
    (spec / name).write_text(log_text)
    (folder / "exit").write_text(exit_code + "\n")
    (folder / "time").write_text(time_text + "\n")
    (folder / "commit").write_text("abc1234\n")
    (folder / "log").write_text("")
    return folder


def deck_folder(tmp_path, log_text, exit_code="0"):
    folder = tmp_path / "prescaler.sp" / "ff_hot_low"
    (folder / "out").mkdir(parents=True)
    (folder / "out" / "run.log").write_text(log_text)
    (folder / "exit").write_text(exit_code + "\n")
    (folder / "time").write_text("100.0 1.0 101.0\n")
    (folder / "commit").write_text("abc1234\n")
    return folder


def vco_text(**changes):
    text = (CASES / "vco_command.log").read_text()
    for name, value in changes.items():
        lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
        text = "\n".join(lines) + "\n"
    return text


def rows(summary):
    return {row["name"]: row for row in summary["rows"]}


# Configuration and crossings

def test_configuration_merges_the_limits_file(config):
    print("rows of the vco bench from signoff/gladyn.toml and its limits file")
    names = [row["name"] for row in crossings.bench_rows(config, "vco")]
    assert names == ["range_low", "range_high", "band_overlap", "prescaler_top"]
    assert [row["name"] for row in crossings.bench_rows(config, "mmd")] == ["mmd_count_low",
                                                                                  "mmd_count_high"]
    assert crossings.bench_entry(config, "cp")["deck"] == "benches/cp_charge.sp"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.SummaryError):
        crossings.load_config(tmp_path / "absent.toml")


def test_crossing_point(config):
    point = crossings.crossing_point(config, FF_HOT_LOW)
    assert (point["corner"], point["temp"], point["vdd"], point["rscale"]) == ("ff", 125.0, 0.665, 0.8)
    point = crossings.crossing_point(config, "--corner ss --at rscale=0.8 --at cscale=0.8")
    assert (point["temp"], point["vdd"], point["rscale"], point["cscale"]) == (125, 0.665, 0.8, 0.8)


@pytest.mark.parametrize("arguments", ["--corner xx --at temp=-40", "--at temp=-40", "--corner ss --at tmep=-40",
                                       "--corner ss --at temp=cold",
                                       "--corner ss --at temp"])
def test_garbled_crossing_fails(config, arguments):
    with pytest.raises(crossings.SummaryError):
        crossings.crossing_point(config, arguments)


# Figures and rows

def test_figures_keep_every_value_in_order():
    figures, garbled = crossings.read_figures((CASES / "dtc_run.log").read_text())
    assert figures["gain_code_share"] == [0.39752, 0.19876]
    assert figures["t_code0"] == [1.6447e-10]
    assert figures["range_ps"] == [1047.2]
    assert "TEMP" not in figures and "Total" not in figures
    assert garbled == []


def test_nan_and_unexpanded_values_are_garbled():
    figures, garbled = crossings.read_figures("a = nan\nb = -nan\nc = $&err\nd = 1.5\n")
    assert figures == {"d": [1.5]}
    assert len(garbled) == 3


@pytest.mark.parametrize("values, worst, met", [([0.95, 0.5], 0.95, False), ([0.5, 0.95], 0.95, False),
                                                ([0.05, 0.5], 0.05, False), ([0.5, 0.05], 0.05, False),
                                                ([0.2, 0.85], 0.85, True), ([0.85, 0.2], 0.85, True)])
def test_worst_value_of_a_range_row(config, values, worst, met):
    print(f"dtc_gain_code on {values}")
    row = next(row for row in config["spec"] if row["name"] == "dtc_gain_code")
    verdict, value, limit = crossings.judge(row, values)
    assert (verdict, value) == (met, worst)
    assert limit == "at least 0.1 and at most 0.9"


@pytest.mark.parametrize("values, worst, met", [([2.208, 2.5], 2.5, False), ([2.5, 2.208], 2.5, False),
                                                ([1.2, 2.3], 2.3, True)])
def test_worst_value_of_a_max_row(config, values, worst, met):
    row = next(row for row in config["spec"] if row["name"] == "range_low")
    assert crossings.judge(row, values)[:2] == (met, worst)


def test_negative_value_meets_no_lone_max(config):
    row = next(row for row in config["spec"] if row["name"] == "prescaler_top")
    assert crossings.judge(row, [0, -1])[:2] == (False, -1)
    assert crossings.judge(row, [-1], as_printed=["prescaler_count_error"])[0] is True
    agreement = next(row for row in config["spec"] if row["name"] == "model_agreement")
    assert crossings.judge(agreement, [-5, 8])[:2] == (True, 8)
    assert crossings.judge(agreement, [8, -25])[:2] == (False, -25)


def test_no_value_gives_no_verdict(config):
    row = next(row for row in config["spec"] if row["name"] == "range_high")
    assert crossings.judge(row, [])[0] is None


# One run

def test_vco_run_meets_every_row(tmp_path, config):
    print("vco bench at ss and -40 C, every row met")
    folder = bench_folder(tmp_path, "vco", vco_text())
    summary = crossings.summarise("vco", "ss_cold", SS_COLD, folder, config)
    assert summary["verdict"] == "ok", summary["reasons"]
    judged = rows(summary)
    assert judged["range_low"]["value"] == 1.008 and judged["range_low"]["verdict"] == "met"
    assert judged["range_high"]["value"] == 5.266
    assert judged["prescaler_top"]["verdict"] == "met"
    assert summary["cpu"]["core_seconds"] == pytest.approx(525.0)
    assert summary["figures"]["kvco_band"] == [25.0]
    text = crossings.render(summary)
    assert "row range_low: met, 1.008 GHz (at most 2.4)" in text
    assert "CPU 525.0 core-seconds (user 520.5, system 4.5), wall 301 s" in text
    assert text.rstrip().endswith("verdict: ok")


@pytest.mark.parametrize("changes, row", [({"f_min_ghz": "2.5"}, "range_low"), ({"f_max_ghz": "4.7"}, "range_high"),
                                          ({"overlap_min": "0.2"}, "band_overlap"),
                                          ({"prescaler_count_error": "1"}, "prescaler_top")])
def test_vco_row_missed(tmp_path, config, changes, row):
    print(f"vco bench with {changes}")
    summary = crossings.summarise("vco", "ss_cold", SS_COLD, bench_folder(tmp_path, "vco", vco_text(**changes)),
                                         config)
    assert summary["verdict"] == "missed"
    assert [name for name, judged in rows(summary).items() if judged["verdict"] == "missed"] == [row]


def test_failed_run_is_failed_even_with_rows_met(tmp_path, config):
    summary = crossings.summarise("vco", "ss_cold", SS_COLD,
                                         bench_folder(tmp_path, "vco", vco_text(), exit_code="1"), config)
    assert summary["verdict"] == "failed"
    assert "exit 1" in summary["reasons"]


def test_run_without_figures_is_failed(tmp_path, config):
    summary = crossings.summarise("mmd", "ss_cold", SS_COLD,
                                         bench_folder(tmp_path, "mmd", "mmd: failed: timestep too small\n"), config)
    assert summary["verdict"] == "failed"
    assert {row["verdict"] for row in summary["rows"]} == {"no figure"}
    assert "no figure printed" in summary["reasons"]


def test_missing_output_time_or_exit_is_failed(tmp_path, config):
    folder = bench_folder(tmp_path, "vco", vco_text())
    (folder / "time").write_text("Command terminated by signal 9\n")
    (folder / "exit").unlink()
    summary = crossings.summarise("vco", "ss_cold", SS_COLD, folder, config)
    assert summary["verdict"] == "failed"
    assert "no exit code" in summary["reasons"] and "no CPU time" in summary["reasons"]
    empty = tmp_path / "empty"
    empty.mkdir()
    assert crossings.summarise("vco", "ss_cold", SS_COLD, empty, config)["verdict"] == "failed"


def test_deck_bench_range_row(tmp_path, config):
    print("dtc bench: gain code share printed twice, smaller first and larger first")
    text = (CASES / "dtc_run.log").read_text()
    folder = bench_folder(tmp_path, "dtc", text, name="run.log")
    summary = crossings.summarise("dtc", "ss_cold", SS_COLD, folder, config)
    assert summary["verdict"] == "ok", summary["reasons"]
    assert rows(summary)["dtc_gain_code"]["value"] == 0.19876
    assert rows(summary)["dtc_gain_code"]["count"] == 2
    shutil.rmtree(tmp_path / "dtc")
    folder = bench_folder(tmp_path, "dtc", text.replace("0.19876", "0.04"), name="run.log")
    summary = crossings.summarise("dtc", "ss_cold", SS_COLD, folder, config)
    assert summary["verdict"] == "missed"
    assert rows(summary)["dtc_gain_code"]["value"] == 0.04


def test_row_of_another_corner_is_not_judged(tmp_path, config):
    folder = bench_folder(tmp_path, "loop", "locked = 1\nfld_high_cycles = 0\nref_spur_dbc = -90\n"
                                            "power_mw = 1.0\nagreement_pct = 8\n")
    summary = crossings.summarise("loop", "ss_cold", SS_COLD, folder, config)
    judged = rows(summary)
    assert judged["lock_typical"]["verdict"] == "not judged"
    assert judged["power"]["verdict"] == "not judged"
    assert judged["lock"]["verdict"] == "met"
    assert summary["verdict"] == "ok"


def test_deck_run_with_every_figure(tmp_path, config):
    folder = deck_folder(tmp_path, (CASES / "prescaler_run.log").read_text())
    summary = crossings.summarise("benches/prescaler.sp", "ff_hot_low", FF_HOT_LOW, folder, config)
    assert summary["verdict"] == "ok", summary["reasons"]
    assert summary["rows"] == []
    assert "rows: none on this bench" in crossings.render(summary)


def test_deck_run_with_failed_measure_is_failed(tmp_path, config):
    print("prescaler deck whose last count fell back on a stale value after a failed measure, exit 0")
    folder = deck_folder(tmp_path, (CASES / "prescaler_failed_run.log").read_text())
    summary = crossings.summarise("benches/prescaler.sp", "ff_hot_low", FF_HOT_LOW, folder, config)
    assert summary["verdict"] == "failed"
    assert len(summary["faults"]) == 2


def test_deck_run_missing_a_figure_is_failed(tmp_path, config):
    text = (CASES / "prescaler_run.log").read_text().replace("power_4p8ghz_mw = 0.0412\n", "")
    summary = crossings.summarise("benches/prescaler.sp", "ff_hot_low", FF_HOT_LOW,
                                         deck_folder(tmp_path, text), config)
    assert summary["verdict"] == "failed"
    assert "missing power_4p8ghz_mw" in summary["reasons"]


def test_expected_figures_of_the_decks():
    names = [name for name, _ in crossings.expected_figures((ROOT / "benches" / "bias.sp").read_text())]
    assert names[:2] == ["icp_ua", "idtc_ua"] and "settle_us" in names and "wait_share_pct" in names
    patterns = dict(crossings.expected_figures((ROOT / "benches" / "loop_filter.sp").read_text()))
    assert patterns["r_z_kohm_$tag"].match("r_z_kohm_wide_vctrl200")
    assert not patterns["r_z_kohm_$tag"].match("c_l_pf_wide_vctrl200")
    assert "preset_final_v" in patterns


# All runs

def test_table_fails_on_a_missing_or_bad_run(tmp_path, config):
    print("two runs summarised, one absent, then one missed")
    for crossing, arguments in (("ss_cold", SS_COLD), ("ff_hot_low", FF_HOT_LOW)):
        folder = bench_folder(tmp_path / crossing, "vco", vco_text())
        summary = crossings.summarise("vco", crossing, arguments, folder, config)
        target = tmp_path / "runs" / "vco" / crossing
        target.mkdir(parents=True)
        (target / "summary.json").write_text(json.dumps(summary))
    command = [sys.executable, str(ROOT / "scripts" / "crossings.py"), "table", str(tmp_path / "runs"),
               "--benches", "vco", "--write", str(tmp_path / "summary.md")]
    result = subprocess.run(command + ["--crossings", "ss_cold ff_hot_low"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "| f_min_ghz | 1.008 | 1.008 |" in (tmp_path / "summary.md").read_text()
    result = subprocess.run(command + ["--crossings", "ss_cold ff_hot_low ss_passives"], capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "vco at ss_passives" in result.stdout

    summary = json.loads((tmp_path / "runs" / "vco" / "ss_cold" / "summary.json").read_text())
    summary["verdict"] = "missed"
    (tmp_path / "runs" / "vco" / "ss_cold" / "summary.json").write_text(json.dumps(summary))
    result = subprocess.run(command + ["--crossings", "ss_cold ff_hot_low"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "vco at ss_cold (missed)" in result.stdout


# Running

def test_bench_commands():
    out = pathlib.Path("build/x/out")
    assert crossings.bench_command("vco", SS_COLD, out) == [
        "signoff", "sim", "signoff/gladyn.toml", "vco", "--corner", "ss", "--at", "temp=-40", "-j", "1",
        "--out", "build/x/out"]
    assert crossings.bench_command("benches/bias.sp", FF_HOT_LOW, out, python="py") == [
        "py", "scripts/spice_run.py", "benches/bias.sp", "--corner", "ff", "--at", "temp=125", "--at", "vdd=0.665",
        "--dir", "build/x/out"]


def test_run_records_exit_and_commit(tmp_path, config):
    folder = tmp_path / "run"
    code = crossings.run_bench("vco", SS_COLD, folder, config,
                               command=[sys.executable, "-c", "import sys; print('f_min_ghz = 1'); sys.exit(3)"])
    assert code == 3
    assert (folder / "exit").read_text() == "3\n"
    assert "f_min_ghz = 1" in (folder / "log").read_text()
    assert (folder / "commit").read_text().strip()
    assert not (folder / "runner.json").exists()


REFUSAL = "SIGNOFF ERROR: the deck of bench dtc never uses {cscale}, which this row or its corners set"


def without_post(config, bench):
    """The configuration with one bench's post script left out."""
    copied = copy.deepcopy(config)
    for entry in copied["bench"]:
        if entry["name"] == bench:
            entry.pop("post", None)
    return copied


def test_refused_deck_bench_runs_its_deck(tmp_path, config):
    print("signoff sim refuses cscale on the dtc bench, so its deck runs through spice_run.py")
    folder = tmp_path / "run"
    code = crossings.run_bench("dtc", "--corner ss --at rscale=0.8 --at cscale=0.8", folder, without_post(config, "dtc"),
                               python=str(CASES / "echo_command.sh"),
                               command=[sys.executable, "-c", f"import sys; print({REFUSAL!r}); sys.exit(2)"])
    assert code == 0
    log = (folder / "log").read_text()
    assert "echo_command: scripts/spice_run.py benches/dtc.sp --corner ss --at rscale=0.8 --at cscale=0.8" in log
    runner = json.loads((folder / "runner.json").read_text())
    assert runner["deck"] == "benches/dtc.sp"
    assert "cscale" in runner["reason"]


@pytest.mark.parametrize("bench, text", [("dtc", "SIGNOFF ERROR: no corner named sx"), ("vco", REFUSAL),
                                         ("benches/bias.sp", REFUSAL)])
def test_other_failures_are_not_repeated(tmp_path, config, bench, text):
    print(f"{bench}: {text}")
    folder = tmp_path / "run"
    code = crossings.run_bench(bench, SS_COLD, folder, config, python=str(CASES / "echo_command.sh"),
                               command=[sys.executable, "-c", f"import sys; print({text!r}); sys.exit(2)"])
    assert code == 2
    assert (folder / "exit").read_text() == "2\n"
    assert "echo_command" not in (folder / "log").read_text()


def test_deck_run_of_a_refused_bench_is_judged_on_its_rows(tmp_path, config):
    folder = bench_folder(tmp_path, "dtc", "")
    shutil.rmtree(folder / "out")
    (folder / "out").mkdir()
    (folder / "out" / "run.log").write_text((CASES / "dtc_run.log").read_text().replace("1047.2", "400.5"))
    (folder / "runner.json").write_text(json.dumps({"command": "scripts/spice_run.py benches/dtc.sp",
                                                    "deck": "benches/dtc.sp", "reason": "refused"}))
    summary = crossings.summarise("dtc", "ss_passives", "--corner ss --at rscale=0.8 --at cscale=0.8", folder, config)
    assert rows(summary)["dtc_range"]["verdict"] == "missed"
    assert rows(summary)["dtc_range"]["value"] == 400.5
    assert "run as scripts/spice_run.py benches/dtc.sp" in crossings.render(summary)


@pytest.mark.parametrize("signoff_line, verdict", [
    ("row range_low, missed on the schematic: 2.5 GHz (at most 2.4) at ss temp=-40.0", "missed"),
    ("row range_high, missed on the schematic: 4.7 GHz (at least 4.8) at ss temp=-40.0", "failed"),
    ("", "failed")])
def test_exit_of_a_missed_row_is_a_miss(tmp_path, config, signoff_line, verdict):
    print(f"signoff sim exit 1 with {signoff_line or 'no row line'}")
    folder = bench_folder(tmp_path, "vco", vco_text(f_min_ghz="2.5"), exit_code="1")
    (folder / "log").write_text(signoff_line + "\n")
    summary = crossings.summarise("vco", "ss_cold", SS_COLD, folder, config)
    assert summary["verdict"] == verdict
    assert rows(summary)["range_low"]["verdict"] == "missed"


def test_absent_run_is_summarised_as_failed(tmp_path):
    folder = tmp_path / "mmd.sp" / "ff_passives"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings.py"), "summary", str(folder),
                             "--bench", "benches/mmd.sp", "--crossing", "ff_passives", "--arguments",
                             "--corner ff --at rscale=1.2 --at cscale=1.2"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    summary = json.loads((folder / "summary.json").read_text())
    assert summary["verdict"] == "failed"
    assert summary["reasons"][0] == "no run folder"
    assert "verdict: failed (no run folder" in (folder / "summary").read_text()


def test_refused_deck_bench_runs_its_post(tmp_path, config):
    print("the dtc deck's post script runs on the spice_run.py folder and adds its figures to run.log")
    folder = tmp_path / "run"
    changed = copy.deepcopy(config)
    for entry in changed["bench"]:
        if entry["name"] == "dtc":
            entry["post"] = (f"{sys.executable} -c \"import os; print('inl_ps =', os.environ['SIGNOFF_VDD'], "
                             "os.environ['SIGNOFF_TEMP'])\"")
    command = [sys.executable, "-c", f"import sys; print({REFUSAL!r}); sys.exit(2)"]
    fake_run = str(CASES / "echo_command.sh")
    (folder / "out").mkdir(parents=True)
    code = crossings.run_bench("dtc", "--corner ff --at rscale=1.2 --at cscale=1.2", folder, changed,
                               python=fake_run, command=command)
    assert code == 0
    assert "inl_ps = 0.735 -40" in (folder / "out" / "run.log").read_text()

    print("a post script that fails fails the run")
    for entry in changed["bench"]:
        if entry["name"] == "dtc":
            entry["post"] = f"{sys.executable} -c \"import sys; sys.exit(1)\""
    assert crossings.run_bench("dtc", "--corner ff --at rscale=1.2 --at cscale=1.2", tmp_path / "again", changed,
                               python=fake_run, command=command) == 1


def test_deck_bench_post_figures_are_read(tmp_path, config):
    print("cml2cmos bench: the post script's figures are read beside the deck's own")
    folder = bench_folder(tmp_path, "cml2cmos", "Circuit: * buffer\n", name="run.log")
    spec = folder / "out" / "spec" / "cml2cmos" / "ss"
    (spec / "post.log").write_text("short_edges = 0\ninner_short_edges = 3\n")
    summary = crossings.summarise("cml2cmos", "ss_cold", SS_COLD, folder, config)
    assert rows(summary)["cml2cmos_swing"]["value"] == 0
    assert rows(summary)["cml2cmos_inner_swing"]["value"] == 3
    assert summary["verdict"] == "missed"

    print("without post.log the rows have no figure and the run fails")
    (spec / "post.log").unlink()
    assert crossings.summarise("cml2cmos", "ss_cold", SS_COLD, folder, config)["verdict"] == "failed"
