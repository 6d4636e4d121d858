"""DTC bench measurements and deck"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dtc_bench  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
STEP = 1e-12
TAP = 20e-12
FINE_STEP = 0.6e-12
BASE = 150e-12


def ideal_delay(code, bow=0.0, fine_step=FINE_STEP):
    """A DTC whose fine stage bows by bow at its middle code."""
    fine = code % 32
    return BASE + (code // 32) * TAP + fine * fine_step + bow * np.sin(np.pi * fine / 31)


def run(codes, bow=0.0, drop=(), double=(), fine_step=FINE_STEP):
    """Input and output pulses of a DTC run, with the taps; drop and double name edges to spoil."""
    stop = dtc_bench.FIRST_EDGE + (len(codes) - 1) * dtc_bench.PERIOD + dtc_bench.LAST_EDGE_SPAN
    time = np.arange(0, stop, STEP)
    data = {"time": time, "v(in)": np.zeros_like(time), "v(out)": np.zeros_like(time)}
    for tap in range(dtc_bench.TAPS):
        data[f"v(xdtc.t{tap})"] = np.zeros_like(time)

    def pulse(vector, start, width=200e-12, edge=10e-12):
        """A pulse whose rise crosses mid-rail at start."""
        level = np.clip(np.minimum((time - start) / edge + 0.5, (start + width - time) / edge + 0.5), 0, 1)
        data[vector] = np.maximum(data[vector], VDD * level)

    for index, code in enumerate(codes):
        edge = dtc_bench.FIRST_EDGE + index * dtc_bench.PERIOD
        pulse("v(in)", edge, 2e-9)
        for tap in range(dtc_bench.TAPS):
            pulse(f"v(xdtc.t{tap})", edge + 50e-12 + tap * TAP)
        if index not in drop:
            pulse("v(out)", edge + ideal_delay(code, bow, fine_step))
        if index in double:
            pulse("v(out)", edge + ideal_delay(code, bow, fine_step) + 400e-12)
    return data


def test_edge_counts_judge_extra_and_missing_apart():
    print("one extra and one missing edge give 1 and 1, not 0")
    inputs = np.array([0.0, 4.0, 8.0, 12.0])
    outputs = np.array([0.5, 4.5, 5.0, 12.5])
    assert dtc_bench.edge_counts(inputs, outputs, 16.0) == (1, 1)


def test_edge_counts_clean_and_early():
    print("a clean run gives 0 and 0, an output edge before the first input counts as extra")
    inputs = np.array([0.0, 4.0, 8.0])
    assert dtc_bench.edge_counts(inputs, inputs + 0.5, 12.0) == (0, 0)
    assert dtc_bench.edge_counts(inputs, np.append(-0.5, inputs + 0.5), 12.0) == (1, 0)
    assert dtc_bench.edge_counts(inputs, inputs[:2] + 0.5, 12.0) == (0, 1)


def test_edge_counts_no_input_fails():
    with pytest.raises(measure.MeasureError):
        dtc_bench.edge_counts([], [1.0], 4.0)


def test_composed_delays_known_answer():
    print("code 32 k + j is tap k plus fine j")
    taps = np.arange(32) * 20.0
    fine = np.arange(32) * 0.5
    assert dtc_bench.composed_delays(100.0, taps, fine, [0, 31, 32, 545]).tolist() == [100.0, 115.5, 120.0, 440.5]


def test_composed_delays_wrong_sizes_fail():
    with pytest.raises(measure.MeasureError):
        dtc_bench.composed_delays(0.0, np.arange(31), np.arange(32), [0])


def test_inl_known_answer():
    print("a straight line has no INL; one bump of 3 reads 3 against its ends")
    codes = np.arange(101)
    assert dtc_bench.inl(2.0 * codes + 5)[0] == pytest.approx(0.0, abs=1e-9)
    bumped = 2.0 * codes + 5
    bumped[50] += 3.0
    fitted, ends = dtc_bench.inl(bumped)
    assert ends == pytest.approx(3.0)
    assert 2.9 < fitted < 3.0


def test_inl_needs_finite_delays():
    with pytest.raises(measure.MeasureError):
        dtc_bench.inl([1.0, np.nan, 3.0, 4.0])


def test_sequence_codes():
    print("the sequence of N = 9.6 at gain 500.7")
    assert dtc_bench.sequence_codes(500.7)[:5] == [200, 400, 100, 300, 500]
    assert max(dtc_bench.sequence_codes(2000)) == 1023


def test_fine_steps_known_answer():
    print("fine code 21 is bits 1, 4 and 16 when code 31 is their sum")
    fine = dtc_bench.fine_steps([1.0, 2.0, 4.5, 8.0, 16.5], 32.0)
    assert fine[0] == 0.0
    assert fine[21] == pytest.approx(1.0 + 4.5 + 16.5)
    assert fine[31] == pytest.approx(32.0)
    with pytest.raises(measure.MeasureError):
        dtc_bench.fine_steps([1.0, 2.0], 3.0)


def test_fine_steps_follow_a_square_shortfall():
    print("bits that add up 1 too high at code 31 lose a quarter of that at half load")
    fine = dtc_bench.fine_steps([1.0, 2.0, 4.0, 8.0, 16.0], 30.0)
    assert fine[31] == pytest.approx(30.0)
    assert fine[16] == pytest.approx(16.0 - 16.0 ** 2 / 31.0 ** 2)
    assert fine[15] < 15.0


def test_figures_of_a_short_fine_stage():
    print("fine steps of 0.5 ps against 20 ps taps: INL from the gap at every tap")
    gain = 500.7
    fixed = run(dtc_bench.FIXED_CODES, fine_step=0.5e-12)
    sequence = run(dtc_bench.sequence_codes(gain), fine_step=0.5e-12)
    found = dtc_bench.figures(fixed, sequence, gain, VDD)
    assert found["extra_edges"] == 0
    assert found["missing_edges"] == 0
    assert found["inl_codes"] == 500
    assert found["composition_error_ps"] < 0.1
    assert found["tap_step_min_ps"] == pytest.approx(20.0, abs=0.1)
    assert found["fine_scale_share"] == pytest.approx(0.5 * 32 / 20, rel=0.02)
    expected = dtc_bench.inl([ideal_delay(code, fine_step=0.5e-12) for code in range(501)])[0] * 1e12
    assert expected > 2.0
    assert found["inl_ps"] == pytest.approx(expected, abs=0.1)


def test_figures_of_a_linear_dtc():
    print("fine steps of 0.625 ps fill the 20 ps tap: no INL")
    gain = 500.7
    found = dtc_bench.figures(run(dtc_bench.FIXED_CODES, fine_step=0.625e-12),
                              run(dtc_bench.sequence_codes(gain), fine_step=0.625e-12), gain, VDD)
    assert found["inl_ps"] < 0.1
    assert found["fine_scale_share"] == pytest.approx(1.0, abs=0.02)


def test_composition_error_shows_a_bowed_fine_stage():
    print("a fine stage that bows by 2 ps breaks the sum of its bits, and the checks see it")
    gain = 500.7
    found = dtc_bench.figures(run(dtc_bench.FIXED_CODES, bow=2e-12), run(dtc_bench.sequence_codes(gain), bow=2e-12),
                              gain, VDD)
    assert found["composition_error_ps"] > 0.5


def test_figures_count_a_missing_and_an_extra_edge():
    print("one missing edge in the sequence and one extra in the fixed run are both reported")
    gain = 500.7
    fixed = run(dtc_bench.FIXED_CODES, double=(3,))
    sequence = run(dtc_bench.sequence_codes(gain), drop=(4,))
    with pytest.raises(measure.MeasureError):
        dtc_bench.figures(fixed, sequence, gain, VDD)
    found = {}
    try:
        dtc_bench.figures(fixed, sequence, gain, VDD, found)
    except measure.MeasureError:
        pass
    assert found["extra_edges"] == 1
    assert found["missing_edges"] == 1


def test_figures_need_every_input_edge():
    print("a fixed run with an input edge too few fails")
    with pytest.raises(measure.MeasureError):
        dtc_bench.figures(run(dtc_bench.FIXED_CODES[:-1]), run(dtc_bench.sequence_codes(500.7)), 500.7, VDD)


def test_committed_deck_is_generated():
    print("benches/dtc.sp is the generator's output from its template")
    made = dtc_bench.deck((ROOT / "benches" / "dtc.sp.in").read_text())
    assert made == (ROOT / "benches" / "dtc.sp").read_text()
