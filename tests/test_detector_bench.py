"""Detector bench measurements"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import detector_bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
STEP = 1e-12
RESET = 50e-12
EARLY_EDGE = -31e-12
LATE_EDGE = 27e-12
AFTER_EARLY = 0.4e-12
AFTER_LATE = -2.6e-12

STEPS = [-100, -100, 0, 0, 100, 100, 0, 0, 20, 20, -20, -20]
# trials in the deck's order: early edge, flop after early, late edge, flop after late
TRIALS = [-60, 0, 60, 0, -40, 4, 40, -4, -30, -2, 30, -2.2, -35, 1, 25, -3, -32.5, 0.5, 27.5, -2.7,
          -31.25, 0.25, 26.25, -2.5, -30.6, 0.375, 26.9, -2.55]


def schedule():
    """Roles and offsets (s) of a run: two start cycles, the steps, the trials and the tail."""
    roles = ["start", "start"] + ["step"] * len(STEPS)
    roles += ["dapd_early", "bbpd_after_early", "dapd_late", "bbpd_after_late"] * (len(TRIALS) // 4)
    roles.append("tail")
    offsets = [3e-12, 0.0] + [value * 1e-12 for value in STEPS + TRIALS] + [0.0]
    return roles, offsets


def decisions(offsets, swap_window=False, after_early=AFTER_EARLY, after_late=AFTER_LATE):
    """fld and early of each cycle of an ideal detector with the given window and thresholds."""
    flags, early, last = [], [], 1
    for offset in offsets:
        flag = int(offset < EARLY_EDGE or offset > LATE_EDGE)
        flags.append(1 - flag if swap_window else flag)
        last = int(offset < (after_early if last else after_late))
        early.append(last)
    return flags, early


def pulse(time, start, stop, edge=10e-12):
    """A pulse with linear edges, at half the supply at start and at stop."""
    rising = np.clip((time - start) / edge + 0.5, 0, 1)
    falling = np.clip((stop - time) / edge + 0.5, 0, 1)
    return VDD * np.minimum(rising, falling)


def run(offsets, flags, early, reset=RESET, glitch=None, half_level=None):
    """Waveforms of a run: ref_dtc, div, up, dn, fld and early on a 1 ps grid."""
    count = len(offsets)
    time = np.arange(0, (count + 1) * PERIOD, STEP)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    fld = np.zeros_like(time)
    out = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        edge = 1e-9 + index * PERIOD
        ref += pulse(time, edge, edge + PERIOD / 2)
        div += pulse(time, edge + offset, edge + offset + PERIOD / 2)
        stop = max(edge, edge + offset) + reset
        up += pulse(time, edge, stop)
        dn += pulse(time, edge + offset, stop)
        # levels change 300 ps after the later edge and hold to the next cycle's change
        change = max(edge, edge + offset) + 300e-12
        fld[time >= change] = VDD * flags[index]
        out[time >= change] = VDD * early[index]
    if glitch is not None:
        edge = 1e-9 + glitch * PERIOD
        fld[(time >= edge + 100e-12) & (time < edge + 200e-12)] = VDD
    if half_level is not None:
        edge = 1e-9 + half_level * PERIOD
        fld[(time >= edge + 1.6e-9) & (time < edge + 3e-9)] = VDD / 2
    return {"time": time, "v(ref_dtc)": ref, "v(div)": div, "v(up)": up, "v(dn)": dn, "v(fld)": fld,
            "v(early)": out}


def cycles_of(roles, offsets):
    return [{"role": role, "target": offset, "offset": offset} for role, offset in zip(roles, offsets)]


def ideal():
    roles, offsets = schedule()
    flags, early = decisions(offsets)
    return run(offsets, flags, early), cycles_of(roles, offsets)


def test_known_run():
    data, cycles = ideal()
    figures = bench.analyse(data, cycles, VDD)
    assert figures["pfd_reset_min_ps"] == pytest.approx(50, abs=1.5)
    assert figures["fld_errors"] == 0
    assert figures["fld_step_cycles"] == 12
    assert figures["tau_ad_early_ps"] == pytest.approx(31, abs=0.5)
    assert figures["tau_ad_late_ps"] == pytest.approx(27, abs=0.5)
    assert figures["bbpd_threshold_after_early_ps"] == pytest.approx(0.4, abs=0.15)
    assert figures["bbpd_threshold_after_late_ps"] == pytest.approx(-2.6, abs=0.15)
    assert figures["bbpd_hysteresis_ps"] == pytest.approx(3.0, abs=0.3)


def test_short_reset_pulse():
    roles, offsets = schedule()
    flags, early = decisions(offsets)
    figures = bench.analyse(run(offsets, flags, early, reset=25e-12), cycles_of(roles, offsets), VDD)
    assert figures["pfd_reset_min_ps"] == pytest.approx(25, abs=1.5)


def test_swapped_window_fails():
    roles, offsets = schedule()
    flags, early = decisions(offsets, swap_window=True)
    with pytest.raises(MeasureError):
        bench.analyse(run(offsets, flags, early), cycles_of(roles, offsets), VDD)


def test_wrong_flag_in_a_step_is_counted():
    roles, offsets = schedule()
    flags, early = decisions(offsets)
    first_step = roles.index("step")
    flags[first_step + 4] = 0     # +100 ps held low in its first cycle
    figures = bench.analyse(run(offsets, flags, early), cycles_of(roles, offsets), VDD)
    assert figures["fld_errors"] == 1


def test_glitch_and_unsettled_flag_are_counted():
    roles, offsets = schedule()
    flags, early = decisions(offsets)
    first_step = roles.index("step")
    data = run(offsets, flags, early, glitch=first_step + 3, half_level=first_step + 9)
    assert bench.analyse(data, cycles_of(roles, offsets), VDD)["fld_errors"] == 2


def test_edge_inside_a_step_is_an_error():
    window = (-19.5e-12, 1e-12, 27e-12, 1e-12)
    offsets = [0.0, -20e-12, -20e-12]
    flags = [0, 1, 1]
    peaks = [0.0, VDD, VDD]
    assert bench.fld_errors(offsets, flags, peaks, [1, 2], window, VDD) == 2
    assert bench.fld_errors(offsets, [0, 1, 1], peaks, [1, 2], (-25e-12, 1e-12, 27e-12, 1e-12), VDD) == 2


def test_thresholds_in_both_orders():
    offsets = []
    for value in (2, 1, 0.5, 0, -1, -2, -3, -4):
        offsets += [-20e-12, value * 1e-12, 20e-12, value * 1e-12]
    for first, second in ((0.7e-12, -2.5e-12), (-2.5e-12, 0.7e-12)):
        early = decisions(offsets, after_early=first, after_late=second)[1]
        after_early, _, after_late, _ = bench.thresholds(offsets, early)
        assert abs(after_early - first) <= 0.5e-12
        assert abs(after_late - second) <= 0.5e-12


def test_window_edges_in_both_orders():
    offsets = [-40e-12, -30e-12, 40e-12, 30e-12]
    early, _, late, _ = bench.window_edges(offsets, [1, 0, 1, 0], [0, 0, 0, 0])
    assert early == pytest.approx(-35e-12)
    assert late == pytest.approx(35e-12)
    offsets = [-50e-12, -44e-12, 24e-12, 20e-12]
    early, _, late, _ = bench.window_edges(offsets, [1, 0, 1, 0], [0, 0, 0, 0])
    assert early == pytest.approx(-47e-12)
    assert late == pytest.approx(22e-12)


def test_flag_after_a_high_cycle_is_left_out():
    offsets = [-40e-12, -30e-12, -30e-12, 40e-12, 30e-12]
    early, _, _, _ = bench.window_edges(offsets, [1, 1, 0, 1, 0], [0, 1, 0, 0, 0])
    assert early == pytest.approx(-35e-12)


def test_coarse_search_fails():
    roles, offsets = schedule()
    roles, offsets = roles[:30] + ["tail"], offsets[:30] + [0.0]
    flags, early = decisions(offsets)
    with pytest.raises(MeasureError, match="bracketed"):
        bench.analyse(run(offsets, flags, early), cycles_of(roles, offsets), VDD)


def test_deck_offset_disagreement_fails():
    data, cycles = ideal()
    cycles[5]["offset"] += 2e-12
    with pytest.raises(MeasureError, match="offset"):
        bench.analyse(data, cycles, VDD)


def test_missing_vector_fails():
    data, cycles = ideal()
    del data["v(early)"]
    with pytest.raises(MeasureError):
        bench.analyse(data, cycles, VDD)


def test_missing_tail_fails():
    data, cycles = ideal()
    with pytest.raises(MeasureError):
        bench.analyse(data, cycles[:-1], VDD)


def test_cycle_lines():
    text = ("noise\ncycle 0 role 0 target_ps 0 offset_ps 906.021 fld 1 early 0\n"
            "cycle 1 role 1 target_ps -100 offset_ps -99.5 fld 1 early 1\n")
    cycles = bench.parse_cycles(text)
    assert [cycle["role"] for cycle in cycles] == ["start", "step"]
    assert cycles[1]["offset"] == pytest.approx(-99.5e-12)
    with pytest.raises(MeasureError):
        bench.parse_cycles("cycle 0 role 0 target_ps 0 offset_ps x9 fld 1 early 0\n")
    with pytest.raises(MeasureError):
        bench.parse_cycles("cycle 1 role 0 target_ps 0 offset_ps 1 fld 1 early 0\n")
    with pytest.raises(MeasureError):
        bench.parse_cycles("no cycles here\n")


def test_log_checks():
    bench.check_log("deck_failures 0\ndetectors run complete\n", 0)
    with pytest.raises(bench.BenchError):
        bench.check_log("deck_failures 1\ndetectors run complete\n", 0)
    with pytest.raises(bench.BenchError):
        bench.check_log("deck_failures 0\n", 0)
    with pytest.raises(bench.BenchError):
        bench.check_log("Timestep too small\ndeck_failures 0\ndetectors run complete\n", 0)
    with pytest.raises(bench.BenchError):
        bench.check_log("deck_failures 0\ndetectors run complete\n", 1)
