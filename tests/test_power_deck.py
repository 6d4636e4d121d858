"""Block power deck: its netlist against the top levels, and its power measure on known loads"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
SYNTH = ROOT / "circuits" / "synth.sp"
SUPPLIES = ["vdd_bias", "vdd_vco", "vdd_buf_mmd", "vdd_buf_out", "vdd_mmd", "vdd_presc", "vdd_dtc", "vdd_pfd",
            "vdd_dapd", "vdd_bbpd", "vdd_cp", "vdd_lf", "vdl"]
FIGURES = ["bias_mw", "vco_mw", "cml2cmos_mmd_mw", "cml2cmos_out_mw", "mmd_mw", "prescaler_mw", "dtc_mw", "pfd_mw",
           "dapd_mw", "bbpd_mw", "cp_mw", "loop_filter_mw", "logic_pairs_mw"]


def logical_lines(text):
    """Lines without comments, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def netlist_lines(text):
    """Element lines outside .control, each split into words, lowercase."""
    lines, control = [], False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            lines.append(line.lower().split())
    return lines


def subcircuit_elements(text, name):
    elements, inside = [], False
    for words in netlist_lines(text):
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if not elements:
        raise ValueError(f"no subcircuit {name}")
    return elements


def top_elements(text):
    elements, depth = {}, 0
    for words in netlist_lines(text):
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and not words[0].startswith("."):
            elements[words[0]] = words
    return elements


def test_every_block_and_wire_of_the_top_levels_on_its_own_supply():
    deck = top_elements(DECK.read_text())
    synth = SYNTH.read_text()
    supplies = {}
    for level in ("synth_front", "synth_ring"):
        for words in subcircuit_elements(synth, level):
            name = words[0]
            assert name in deck, f"{level} {name} is not in the deck"
            mine = deck[name]
            if name.startswith("x"):
                cell = words[-1]
                assert mine[-1] == cell
                expected = ["0" if node == "vss" else node for node in words[1:-1]]
                if cell == "logic_pair":
                    assert mine[1:-1] == expected, name
                else:
                    assert expected[-2] == "vdd"
                    assert mine[1:-3] == expected[:-2] and mine[-2] == "0", name
                    supplies.setdefault(mine[-3], []).append(name)
            else:
                assert mine[1:] == ["0" if node == "vss" else node for node in words[1:]], name
    assert all(len(blocks) == 1 for blocks in supplies.values()), supplies
    assert sorted(supplies) == sorted(SUPPLIES[:-1])
    for supply in SUPPLIES[:-1]:
        source = deck[supply]
        assert source[1:3] == [supply, "0"]
        assert source[3:] in (["{vdd}"], ["pwl(0", "0", "20p", "{vdd})"]), supply
    assert deck["vdl"][1:] == ["vdd_logic", "0", "{vdd}"]


def test_logic_pairs_sit_on_the_logic_supply_only():
    for name, words in top_elements(DECK.read_text()).items():
        if name.startswith("x") and words[-1] == "logic_pair":
            assert words[-3] == "vdd_logic", name


def test_every_figure_is_printed_and_every_supply_measured():
    text = DECK.read_text()
    printed = re.findall(r"(?m)^print\s+(\w+)\s*$", text)
    for figure in FIGURES + ["total_mw", "ring_ghz", "count_first", "count_second"]:
        assert figure in printed
    measured = re.search(r"(?m)^foreach supply (.+)$", text)[1].split()
    assert measured == SUPPLIES


def measure_block(text):
    """The deck's power measure, from its mean supply currents to the total."""
    lines = text.splitlines()
    start = lines.index("* Mean supply current of each block over the window, as power")
    end = next(index for index, line in enumerate(lines) if line.startswith("let total_mw"))
    return "\n".join(lines[start:end + 1])


def run_measure(tmp_path, loads, window=("1n", "9n")):
    """The deck's measure on resistor loads, one a supply; returns the printed figures."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    sources = []
    for supply, ohms in zip(SUPPLIES, loads):
        sources.append(f"{supply} node_{supply} 0 0.7")
        sources.append(f"R{supply} node_{supply} 0 {ohms}")
    figures = " ".join(FIGURES + ["total_mw"])
    deck = "\n".join(["* power measure on known loads", *sources, ".control", "tran 10p 10n",
                      "let vdd_level = 0.7", f"let window_start = {window[0]}", f"let window_end = {window[1]}",
                      "let failed = 0", measure_block(DECK.read_text()), f"print {figures}", "print failed",
                      ".endc", ".end", ""])
    (tmp_path / "measure.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout))
    return {name: float(value) for name, value in values.items() if name in FIGURES + ["total_mw", "failed"]}


def test_measure_of_known_loads(tmp_path):
    print("13 supplies into 0.7 V / R, each a different power, so a swapped name or a factor shows")
    powers = [0.1 * (index + 1) for index in range(len(SUPPLIES))]
    loads = [0.49 / power * 1e3 for power in powers]
    figures = run_measure(tmp_path, loads)
    assert figures["failed"] == 0
    for figure, power in zip(FIGURES, powers):
        assert figures[figure] == pytest.approx(power, rel=1e-6), figure
    assert figures["total_mw"] == pytest.approx(sum(powers[:-1]), rel=1e-6)


def test_window_outside_the_run_fails(tmp_path):
    print("a window past the end of the run or reversed fails")
    for window in (("20n", "28n"), ("5n", "11n"), ("9n", "1n")):
        figures = run_measure(tmp_path, [1e3] * len(SUPPLIES), window=window)
        assert figures["failed"] >= 1, window
