"""Known-answer tests of the loop bench's decks, readers and start state."""

import argparse
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import loop_bench  # noqa: E402

RAW = """Title: * operating point
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vctrl)\tvoltage
\t1\tv(xfront.xlf.zero)\tvoltage
\t2\tv(n.xfront.xpfd.nn#t)\tvoltage
\t3\tvdd#branch\tcurrent
Values:
 0\t3.25e-01
\t3.24e-01
\t0.0e+00
\t-1.5e-03
"""


def test_read_op_known_answer(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    state = loop_bench.read_op(tmp_path)
    assert state == {"vctrl": pytest.approx(0.325), "xfront.xlf.zero": pytest.approx(0.324)}


def test_read_op_missing_and_garbled(tmp_path):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_op(tmp_path)
    (tmp_path / "op.raw").write_text(RAW.replace("\t-1.5e-03\n", ""))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_op(tmp_path)


def test_renamed_start_state():
    state = {"xfront.xlf.zero": 0.3, "xring.outp": 0.7, "ivco": 0.25, "other": 1.0}
    nodes = loop_bench.renamed(state, {"xfront.": "xsynth.xfront.", "xring.": "xsynth.xring."},
                               {"ivco": "xsynth.ivco"})
    assert nodes == {"xsynth.xfront.xlf.zero": 0.3, "xsynth.xring.outp": 0.7, "xsynth.ivco": 0.25}
    lines = loop_bench.initial_conditions(nodes).splitlines()
    assert lines == [".ic v(xsynth.xfront.xlf.zero)=0.3 v(xsynth.xring.outp)=0.7 v(xsynth.ivco)=0.25"]


def test_vector_order_most_significant_first():
    assert loop_bench.msb_first(["d_ref", "d_div", "d_fld", "d_run"]) == "d_run d_fld d_div d_ref"


class FakeSetup:
    vdd = 0.7
    corner = "tt"
    ip_code = 9


class FastSetup(FakeSetup):
    corner = "ff"


def tran_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("tran ")]


def test_ring_fit_shares_the_transistor_runs_transient():
    assert loop_bench.FIT_TRANSIENT is loop_bench.TRANSISTOR_TRANSIENT
    ring = loop_bench.ring_deck(FakeSetup(), 18, 0.36, {"xring.outp": 0.52})
    _, transistor = loop_bench.transistor_deck(FakeSetup(), 18, 0.36, 18024, [1e-9, 5e-9], 6e-9, {})
    ring_tran, = tran_lines(ring)
    transistor_tran, = tran_lines(transistor)
    assert ring_tran.split()[3:] == transistor_tran.split()[3:] == ["0", "2p"]
    assert ring_tran.split()[1] == transistor_tran.split()[1] == "1p"
    # the ring starts from its held operating point with the last stage kicked
    assert ".ic v(xring.outp)=0.7 v(xring.outn)=0.4" in ring


def test_detectors_start_idle():
    state = {"xfront.ref_dtc": 0.0, "div": 0.7, "xfront.xdapd.ref_late": 0.0, "xfront.xdapd.div_late": 0.7}
    nodes = loop_bench.detectors_idle(FakeSetup(), "xfront.", state)
    for pfd in ("xfront.xpfd.", "xfront.xdapd.xlate.", "xfront.xdapd.xearly."):
        assert nodes[pfd + "upq"] == nodes[pfd + "dnq"] == nodes[pfd + "rst"] == 0.0
        assert nodes[pfd + "xref.y"] == nodes[pfd + "xdiv.y"] == nodes[pfd + "rstb"] == 0.7
        # precharged under a low input, clear under a high one
        assert (nodes[pfd + "xref.x"], nodes[pfd + "xdiv.x"]) == (0.7, 0.0)
    assert [nodes["xfront." + net] for net in ("up", "upb", "dn", "dnb")] == [0.0, 0.7, 0.0, 0.7]
    assert nodes["xfront.xdapd.late_up"] == nodes["xfront.xdapd.early_up"] == 0.0
    assert nodes["fld"] == nodes["xfront.xdapd.late_q"] == nodes["xfront.xdapd.early_q"] == 0.0


def test_quiet_start_of_every_run(monkeypatch):
    monkeypatch.setattr(loop_bench, "pump_start", lambda setup, pool, name, vctrl: {"xcp.vbn": 0.33, "xcp.vdum": vctrl})
    state = {"xsynth.xfront.ref_dtc": 0.7, "div": 0.0, "xsynth.xfront.xdapd.ref_late": 0.7,
             "xsynth.xfront.xdapd.div_late": 0.0}
    nodes = loop_bench.quiet_start(FakeSetup(), None, "front_pump_start", "xsynth.xfront.", 0.32, state)
    assert nodes["xsynth.xfront.xcp.vbn"] == 0.33
    assert nodes["xsynth.xfront.xcp.vdum"] == nodes["xsynth.xfront.xlf.shunt"] == 0.32
    assert nodes["xsynth.xfront.xpfd.upq"] == nodes["fld"] == 0.0
    # clear under a high reference, precharged under a low divider
    assert (nodes["xsynth.xfront.xpfd.xref.x"], nodes["xsynth.xfront.xpfd.xdiv.x"]) == (0.0, 0.7)


def test_transient_line():
    assert loop_bench.transient(4.5e-9, 2e-12) == "tran 1p 4.5000e-09 0 2p"
    assert loop_bench.transient(6e-7, 4e-12, uic=True) == "tran 1p 6.0000e-07 0 4p uic"


def test_reference_edges_step_from_its_cycle():
    edges = loop_bench.reference_edges(1e-9, 4, 2, 8e-12)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9 + 8e-12, 13e-9 + 8e-12], abs=1e-18)
    assert loop_bench.reference_edges(1e-9, 2) == pytest.approx([1e-9, 5e-9])


def test_settling_deck_stops_on_the_bench_models_flag():
    files, deck = loop_bench.settle_deck(FakeSetup(), [0.2, 0.4, 0.6], [4.6e9, 4.8e9, 5.0e9], 0.4, 18024,
                                         20e-12, 1e-9)
    lines = deck.splitlines()
    # well clear of the bridge's undefined level (vdd/2) at the start
    stop = lines.index("stop when v(quiet) > 0.560")
    assert lines[stop + 1].startswith("tran ")
    assert '"+settle_cycles=22"' in deck
    assert "d_quiet d_r4" in deck


def test_settling_run_takes_one_step_control(monkeypatch):
    monkeypatch.delenv("LOOP_SETTLE_STEP", raising=False)
    decks = {}
    for setup in (FakeSetup(), FastSetup()):
        _, deck = loop_bench.settle_deck(setup, [0.2, 0.4, 0.6], [4.6e9, 4.8e9, 5.0e9], 0.4, 18024, 20e-12, 1e-9)
        decks[setup.corner] = tran_lines(deck)[0]
    assert decks["tt"].endswith(" 3p") and decks["ff"].endswith(" 3p")
    assert "chgtol=5e-16" in loop_bench.settle_options()
    monkeypatch.setenv("LOOP_SETTLE_STEP", "2e-12")
    assert loop_bench.settle_step() == pytest.approx(2e-12)


def test_read_figures(tmp_path):
    (tmp_path / "run.log").write_text("threshold_after_early_ps = -1.25\nnoise\nthreshold_failures = 0\n")
    figures = loop_bench.read_figures(tmp_path, ["threshold_after_early_ps", "threshold_failures"])
    assert figures == {"threshold_after_early_ps": -1.25, "threshold_failures": 0.0}
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_figures(tmp_path, ["threshold_after_late_ps"])
    (tmp_path / "run.log").write_text("threshold_failures = many\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_figures(tmp_path, ["threshold_failures"])


def loop_waveforms(stop):
    """Reference edges at 1, 5 and 9 ns, the DTC 0.3 ns later, the divider 2 ps after it, wide high from 6 ns."""
    time = np.arange(0, stop, 1e-12)

    def clock(delay):
        phase = np.mod(time - 1e-9 - delay, 4e-9)
        return np.where((time >= 1e-9 + delay) & (phase < 2e-9), 0.7, 0.0)

    return {"time": time, "v(ref)": clock(0.0), "v(ref_dtc)": clock(0.3e-9), "v(div)": clock(0.302e-9),
            "v(l_wide)": np.where(time > 6e-9, 0.7, 0.0)}


def test_loop_edges_keep_only_complete_cycles():
    data = loop_waveforms(10.5e-9)
    reference, divided = loop_bench.loop_edges(data, 0.7)
    assert reference == pytest.approx([1.3e-9, 5.3e-9], abs=2e-12)
    reference, _ = loop_bench.loop_edges(data, 0.7, margin=0.1e-9)
    assert reference == pytest.approx([1.3e-9, 5.3e-9, 9.3e-9], abs=2e-12)
    assert divided == pytest.approx([1.302e-9, 5.302e-9, 9.302e-9], abs=2e-12)


def test_cycle_levels_sampled_on_each_falling_edge():
    data = loop_waveforms(12e-9)
    reference, _ = loop_bench.loop_edges(data, 0.7, margin=0.1e-9)
    assert list(loop_bench.cycle_levels(data, "v(l_wide)", reference, 0.7)) == [False, True]


def test_slice_setting():
    assert loop_bench.slice_setting("8p@5e-16") == {"name": "8p@5e-16", "step": pytest.approx(8e-12),
                                                    "chgtol": pytest.approx(5e-16)}
    assert loop_bench.slice_setting("2p")["chgtol"] is None
    assert loop_bench.slice_setting("2p")["step"] == pytest.approx(2e-12)
    for text in ("8", "8n", "p", "8p@", "8p@small", "-2p", "0p@5e-16"):
        with pytest.raises(argparse.ArgumentTypeError):
            loop_bench.slice_setting(text)


def slice_result(errors_ps, fld, wide):
    return {"errors": np.array(errors_ps) * 1e-12, "fld": np.array(fld, dtype=bool), "wide": np.array(wide, dtype=bool)}


def test_compare_slices_known_answer():
    reference = slice_result([20.0, 10.0, -90.0], [0, 1], [0, 1])
    close = slice_result([20.3, 9.6, -90.1], [0, 1], [0, 1])
    compared = loop_bench.compare_slices(reference, close)
    assert compared["largest"] == pytest.approx(0.4e-12)
    assert compared["levels"] and compared["held"]

    # a late slice by 0.6 ps, in both orders
    late = slice_result([20.6, 10.6, -89.4], [0, 1], [0, 1])
    for first, second in ((reference, late), (late, reference)):
        compared = loop_bench.compare_slices(first, second)
        assert compared["largest"] == pytest.approx(0.6e-12)
        assert compared["levels"] and not compared["held"]


def test_compare_slices_levels_differ():
    reference = slice_result([20.0, 10.0, -90.0], [0, 1], [0, 1])
    for fld, wide in (([1, 1], [0, 1]), ([0, 1], [1, 0])):
        compared = loop_bench.compare_slices(reference, slice_result([20.0, 10.0, -90.0], fld, wide))
        assert compared["largest"] == 0.0
        assert not compared["levels"] and not compared["held"]


def test_compare_slices_refuses_unequal_or_empty():
    reference = slice_result([20.0, 10.0, -90.0], [0, 1], [0, 1])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.compare_slices(reference, slice_result([20.0, 10.0], [0, 1], [0, 1]))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.compare_slices(slice_result([], [], []), slice_result([], [], []))


def test_read_model_edges_known_answer():
    text = "loop rows\nedge 0 -1.2e-11 0 0\nedge 1 -1.1e-10 1 1\nedge 2 3.0e-12 0 1\n"
    errors, fld, wide = loop_bench.read_model_edges(text, 3)
    assert errors == pytest.approx([-12e-12, -110e-12, 3e-12])
    assert list(fld) == [False, True, False]
    assert list(wide) == [False, True, True]


def test_read_model_edges_rejects_missing_and_garbled_lines():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 1e-12 0 0\nedge 1 2e-12 0 0\n", 3)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 1e-12 0 0\nedge 2 2e-12 0 0\n", 2)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 1e-12x 0 0\n", 1)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 1e-12 2 0\n", 1)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 nan 0 0\n", 1)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_edges("edge 0 1e-12 0\n", 1)


def test_reset_pump_codes_reads_every_band():
    text = """  localparam logic [127:0] IP_TABLE_RESET = {
    32'hFEDC_BA98,   // bands 31 to 24
    32'h9999_8877,   // bands 23 to 16
    32'h7666_5544,   // bands 15 to 8
    32'h4333_2210    // bands 7 to 0
  };"""
    codes = loop_bench.reset_pump_codes(text)
    assert codes[0] == 0 and codes[1] == 1 and codes[7] == 4 and codes[15] == 7 and codes[20] == 9
    assert codes[24] == 8 and codes[31] == 15
    assert len(codes) == 32


def test_reset_pump_codes_of_the_register_block():
    codes = loop_bench.reset_pump_codes(loop_bench.REGISTERS.read_text())
    assert len(codes) == 32 and all(0 <= code <= 15 for code in codes)


def test_reset_pump_codes_rejects_garbled_tables():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reset_pump_codes("localparam logic [15:0] BIAS_WAIT_RESET = 16'd8192;")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reset_pump_codes("IP_TABLE_RESET = {32'h9999_9999, 32'h9999_9999, 32'h9999_9999};")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reset_pump_codes("IP_TABLE_RESET = {32'h9999_999, 32'h9999_9999, 32'h9999_9999, 32'h9999_9999};")


def test_read_model_figures_known_answer():
    text = ("lms: N 19.2 band 20\nbbpd_offset_ps = 3.98 (model, tt)\nlms_gain_error_pct = -6.173 (model, tt)\n"
            "lms_residual_ps = 5.912 (model, tt)\n")
    names = ("bbpd_offset_ps", "lms_gain_error_pct", "lms_residual_ps")
    figures = loop_bench.read_model_figures(text, names)
    assert figures == {"bbpd_offset_ps": 3.98, "lms_gain_error_pct": -6.173, "lms_residual_ps": 5.912}


def test_read_model_figures_rejects_missing_repeated_and_garbled():
    good = ("bbpd_offset_ps = 1 (m)\nbbpd_trim_code = 6 (m)\nbbpd_trimmed_offset_ps = 0.2 (m)\n"
            "lms_gain_error_pct = 2 (m)\nlms_residual_ps = 3 (m)\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_figures(good.replace("lms_residual_ps = 3 (m)\n", ""), loop_bench.LMS_FIGURES)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_figures(good + "lms_residual_ps = 4 (m)\n", loop_bench.LMS_FIGURES)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_figures(good.replace("= 2 (m)", "= 2x (m)"), loop_bench.LMS_FIGURES)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_model_figures(good.replace("= 2 (m)", "= nan (m)"), loop_bench.LMS_FIGURES)
