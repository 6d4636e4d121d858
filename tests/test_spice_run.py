"""Corner and crossing settings of spice_run.py"""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spice_run  # noqa: E402


def header(tmp_path, corner, items):
    env = spice_run.write_environment(tmp_path, spice_run.corner_table()[corner],
                                      spice_run.parse_overrides(items))
    return (tmp_path / "header.spice").read_text().splitlines(), env


def test_corner_alone_keeps_its_settings(tmp_path):
    lines, env = header(tmp_path, "ss", [])
    assert ".temp 125" in lines
    assert ".param vdd=0.665" in lines
    assert ".param rscale=1.2" in lines
    assert env["SIGNOFF_TEMP"] == "125"


def test_cold_crossing_sets_temperature(tmp_path):
    print("ss at -40 C")
    lines, env = header(tmp_path, "ss", ["temp=-40"])
    assert ".temp -40.0" in lines
    assert ".temp 125" not in lines
    assert not any(line.startswith(".param temp") for line in lines)
    assert env["SIGNOFF_TEMP"] == "-40.0"
    assert env["SIGNOFF_VDD"] == "0.665"


def test_hot_low_crossing_sets_temperature_and_supply(tmp_path):
    print("ff at 125 C and 0.665 V, repeated --at")
    lines, env = header(tmp_path, "ff", ["temp=125", "vdd=0.665"])
    assert ".temp 125.0" in lines
    assert ".param vdd=0.665" in lines
    assert ".param vdd=0.735" not in lines
    assert "7nm_FF.pm" in lines[1]
    assert env["SIGNOFF_VDD"] == "0.665"


def test_passive_crossing_sets_parameters_in_both_orders(tmp_path):
    print("ss with rscale 0.8 and cscale 0.8, joined by a comma and repeated")
    joined, env = header(tmp_path, "ss", ["rscale=0.8,cscale=0.8"])
    assert ".param rscale=0.8" in joined and ".param cscale=0.8" in joined
    assert env["SIGNOFF_RSCALE"] == "0.8" and env["SIGNOFF_CSCALE"] == "0.8"
    repeated, _ = header(tmp_path, "ss", ["cscale=0.8", "rscale=1.5"])
    assert ".param rscale=1.5" in repeated and ".param cscale=0.8" in repeated
    assert ".temp 125" in repeated


def test_overrides_leave_the_corner_table_alone():
    corner = spice_run.corner_table()["ff"]
    changed = spice_run.apply_overrides(corner, {"temp": 125.0, "rscale": 1.2})
    assert changed["temp"] == 125.0 and changed["params"]["rscale"] == 1.2
    assert corner["temp"] == -40 and corner["params"]["rscale"] == 0.8


@pytest.mark.parametrize("items", [["temp"], ["temp=cold"], ["=3"], ["rscale=0.8,tmep=-40"]])
def test_garbled_or_unknown_override_fails(items):
    print(f"--at {items}")
    with pytest.raises(ValueError):
        spice_run.apply_overrides(spice_run.corner_table()["tt"], spice_run.parse_overrides(items))


def test_command_line_refuses_unknown_override(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spice_run.py"), "--command", "true",
                             "--corner", "tt", "--at", "tempo=-40", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "tempo" in result.stderr


def test_command_sees_the_crossing(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spice_run.py"), "--command",
                             'echo "$SIGNOFF_TEMP $SIGNOFF_VDD $SIGNOFF_RSCALE"', "--corner", "ff",
                             "--at", "temp=125", "--at", "vdd=0.665,rscale=1.2", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["125.0", "0.665", "1.2"]


def test_deck_parameters_come_after_the_deck_own(tmp_path):
    print("--param band=26 replaces the deck's band=20, placed before .end")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param band=20 vctrl=0.3\nV1 a 0 {band}\n.end\n")
    lines = spice_run.compose_deck(deck, spice_run.parse_params(["band=26", "vctrl=0.41"]))
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert lines[-3:] == [".param band=26", ".param vctrl=0.41", ".end"]
    assert lines.index(".param band=20 vctrl=0.3") < lines.index(".param band=26")
    assert spice_run.compose_deck(deck)[3:] == [".param band=20 vctrl=0.3", "V1 a 0 {band}", ".end"]


@pytest.mark.parametrize("items", [["band"], ["band=high"], ["=3"], ["2band=3"]])
def test_garbled_deck_parameter_fails(items):
    print(f"--param {items}")
    with pytest.raises(ValueError):
        spice_run.parse_params(items)


def test_command_refuses_deck_parameters(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spice_run.py"), "--command", "true",
                             "--param", "band=26", "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "--param" in result.stderr


def test_levels_hold_the_top_levels_and_their_kit_cells(tmp_path):
    header(tmp_path, "tt", [])
    levels = (tmp_path / "levels.spice").read_text()
    assert ".subckt synth_front" in levels and ".subckt logic_pair" in levels
    assert ".subckt INVx1_ASAP7_75t_L" in levels and ".subckt INVx2_ASAP7_75t_L" in levels
    assert re.search(r"(?m)^N\w+ ", levels)
