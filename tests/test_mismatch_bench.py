import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_bench as mb  # noqa: E402

CASES = ROOT / "tests" / "cases"


def netlist():
    return (CASES / "mismatch_netlist.sp").read_text()


def delvt(text):
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        elif words and words[0].lower().startswith("n"):
            values[(current, words[0])] = float(words[-1].split("=")[1])
    return values


# Seeded netlist

def test_every_finfet_of_every_placement_gets_its_own_draw():
    text, count = mb.seeded_netlist(netlist(), 3, blocks=("ring",))
    values = delvt(text)
    # Four cells of two devices and two devices of the ring itself
    assert count == 10
    assert len(values) == 10
    assert len(set(values.values())) == 10
    assert text.count(".subckt cell__ring__xc") == 4


def test_same_seed_gives_same_draws_and_another_seed_others():
    first = delvt(mb.seeded_netlist(netlist(), 5, blocks=("ring",))[0])
    again = delvt(mb.seeded_netlist(netlist(), 5, blocks=("ring",))[0])
    other = delvt(mb.seeded_netlist(netlist(), 6, blocks=("ring",))[0])
    assert first == again
    assert all(first[key] != other[key] for key in first)


def test_draw_of_a_device_does_not_depend_on_the_other_blocks():
    alone = delvt(mb.seeded_netlist(netlist(), 2, blocks=("ring",))[0])
    both = delvt(mb.seeded_netlist(netlist(), 2, blocks=("other", "ring"))[0])
    assert all(both[key] == value for key, value in alone.items())


def test_draws_have_the_stated_sigma():
    values = [mb.draw(1, f"block/x{index}/n1") for index in range(4000)]
    assert abs(np.std(values) - 0.010) < 0.0006
    assert abs(np.mean(values)) < 0.0006


def test_missing_block_garbled_netlist_and_set_delvtrand_fail():
    with pytest.raises(mb.MismatchError):
        mb.seeded_netlist(netlist(), 1, blocks=("ring", "absent"))
    with pytest.raises(mb.MismatchError):
        mb.seeded_netlist(".subckt ring a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n", 1, blocks=("ring",))
    with pytest.raises(mb.MismatchError):
        mb.seeded_netlist(".subckt ring a\nN1 a a 0 0 nmos_lvt delvtrand=0.01\n.ends ring\n", 1, blocks=("ring",))
    with pytest.raises(mb.MismatchError):
        mb.seeded_netlist(".subckt ring a\nXa a nothing\n.ends ring\n", 1, blocks=("ring",))


def test_project_netlist_draws_every_device_of_the_blocks():
    cells = "\n".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in mb.BLOCKS)
    text, count = mb.seeded_netlist(cells, 1)
    assert count == text.count(" delvtrand=")
    device_lines = [line for line in text.splitlines() if line.startswith(("N", "n"))]
    assert count == len(device_lines) > 1000


# Register table and bands

def test_table_codes_read_band_zero_first():
    codes = mb.table_codes((ROOT / "rtl" / "regs.sv").read_text())
    assert len(codes) == 32
    table = "IP_TABLE_RESET = {32'hAAAA_AAAA, 32'h9999_8877, 32'h7666_5544, 32'h4333_%s};"
    assert mb.table_codes(table % "2223")[:5] == [3, 2, 2, 2, 3]
    assert mb.table_codes(table % "2223")[31] == 10
    with pytest.raises(mb.MismatchError):
        mb.table_codes(table % "222")
    with pytest.raises(mb.MismatchError):
        mb.table_codes("no table here")


# DTC figures

def test_inl_parts_find_gain_and_a_bump_with_its_sign():
    cycle = 208.333e-12
    step = 0.75e-12
    codes = (0, 127, 128, 278, 555)
    for bump in (2e-12, -2e-12):
        delays = {code: 100e-12 + code * step for code in codes}
        delays[127] += bump
        gain, low, high, quantization = mb.inl_parts(delays, cycle, 278)
        assert gain == pytest.approx(cycle / step)
        assert (low, high) == (pytest.approx(min(bump, 0.0), abs=1e-18), pytest.approx(max(bump, 0.0), abs=1e-18))
        assert quantization == pytest.approx(step / 2)


def test_inl_parts_leave_out_codes_beyond_gain_and_halve_gain_at_half_the_frequency():
    step = 0.75e-12
    delays = {code: 100e-12 + code * step for code in (0, 127, 128, 278, 287, 288, 555)}
    delays[288] += 3e-12
    assert mb.inl_parts(delays, 208.5e-12, 278)[1:3] == (pytest.approx(0.0, abs=1e-18), pytest.approx(0.0, abs=1e-18))
    gain, low, high, _ = mb.inl_parts(delays, 417e-12, 555)
    assert gain == pytest.approx(556, rel=1e-3)
    assert high == pytest.approx(3e-12, rel=1e-3) and low == pytest.approx(0.0, abs=1e-15)


def test_inl_parts_refuse_missing_or_reversed_codes():
    with pytest.raises(mb.MismatchError):
        mb.inl_parts({127: 1e-10, 278: 3e-10}, 208e-12, 278)
    with pytest.raises(mb.MismatchError):
        mb.inl_parts({0: 3e-10, 278: 1e-10}, 208e-12, 278)


def test_gain_codes_at_both_channels():
    span = {0: 120e-12, 1023: 120e-12 + 756.8e-12}
    assert mb.gain_codes(span, 1 / 4.8e9) == (0, 127, 128, 282)
    assert mb.gain_codes(span, 1 / 2.4e9) == (0, 287, 288, 563)
    assert mb.gain_codes({0: 120e-12, 1023: 120e-12 + 520e-12}, 1 / 4.8e9) == (0, 191, 192, 410)
    with pytest.raises(mb.MismatchError):
        mb.gain_codes({0: 120e-12, 1023: 300e-12}, 1 / 4.8e9)
    with pytest.raises(mb.MismatchError):
        mb.gain_codes(span, 1 / 1.2e9)


# Statistics

def test_three_sigma_edges():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    sigma = math.sqrt(2.5)
    assert mb.three_sigma(values, "low") == pytest.approx(3 - 3 * sigma)
    assert mb.three_sigma(values, "high") == pytest.approx(3 + 3 * sigma)
    assert mb.three_sigma(values[::-1], "high") == pytest.approx(3 + 3 * sigma)
    with pytest.raises(mb.MismatchError):
        mb.three_sigma([1.0], "low")
    with pytest.raises(mb.MismatchError):
        mb.three_sigma([1.0, float("nan")], "low")
    with pytest.raises(mb.MismatchError):
        mb.three_sigma(values, "middle")


def test_lock_shift_takes_the_charge_against_its_sign():
    # 0.1 fC of net up charge at code 3 (8 uA) holds the lock point 12.5 ps early
    assert mb.lock_shift(0.1e-15, 3) == pytest.approx(-12.5e-12)
    assert mb.lock_shift(-0.1e-15, 10) == pytest.approx(0.1e-15 / 22e-6)


# Trim's unreached part

REACH = (-6e-12, 9e-12)


def test_unreached_part_inside_and_outside_the_reach_on_both_sides():
    assert mb.unreached(5e-12, [REACH]) == 0.0
    assert mb.unreached(-5e-12, [REACH]) == 0.0
    assert mb.unreached(12e-12, [REACH]) == pytest.approx(3e-12)
    assert mb.unreached(-10e-12, [REACH]) == pytest.approx(-4e-12)


def test_a_second_reach_adds_to_the_first():
    pump_trim = (-2e-12, 2e-12)
    assert mb.unreached(12e-12, [REACH, pump_trim]) == pytest.approx(1e-12)
    assert mb.unreached(-10e-12, [REACH, pump_trim]) == pytest.approx(-2e-12)
    with pytest.raises(mb.MismatchError):
        mb.unreached(1e-12, [(1e-12, 4e-12)])


def test_trim_reach_from_the_ends_about_the_reset_code():
    thresholds = {4: (1e-12, 3e-12), 0: (-5e-12, -3e-12), 15: (12e-12, 14e-12)}
    assert mb.trim_reach(thresholds) == (pytest.approx(-6e-12), pytest.approx(11e-12))
    swapped = {4: (1e-12, 3e-12), 0: (12e-12, 14e-12), 15: (-5e-12, -3e-12)}
    assert mb.trim_reach(swapped) == (pytest.approx(-6e-12), pytest.approx(11e-12))
    with pytest.raises(mb.MismatchError):
        mb.trim_reach({4: (1e-12, 3e-12), 0: (-5e-12, -3e-12)})
    with pytest.raises(mb.MismatchError):
        mb.trim_reach({4: (1e-12, 3e-12), 0: (4e-12, 5e-12), 15: (12e-12, 14e-12)})


# Signed margins per side

CHANNEL = 4.8e9
WIDE = [(-1e-9, 1e-9)]


def parts(early, late, shift=0.0, after_early=0.0, after_late=0.0, inl=(0.0, 0.0), quantization=0.0):
    return {"early": early, "late": late, "after_early": after_early, "after_late": after_late,
            "shift": {CHANNEL: shift}, "inl": {CHANNEL: inl}, "quantization": {CHANNEL: quantization},
            "charge": {CHANNEL: 0.0}, "gain": {CHANNEL: 280.0}}


def base_seeds(**terms):
    # window edges -40/+36 ps with a sample sigma of 1 ps, so their 3-sigma edges toward zero are -37 and +33
    return {1: parts(-41e-12, 35e-12, **terms), 2: parts(-40e-12, 36e-12, **terms),
            3: parts(-39e-12, 37e-12, **terms)}


def margins(seeds, reaches=WIDE):
    figures = mb.figures_from(seeds, reaches, (CHANNEL,))
    return figures["tau_ad_margin_early_ps"], figures["tau_ad_margin_late_ps"], figures


def test_margin_per_side_from_known_terms():
    early, late, figures = margins(base_seeds(after_early=1e-12, after_late=-2e-12, inl=(-0.5e-12, 1.5e-12),
                                              quantization=0.4e-12))
    # early: -2 (flop) - 1.5 (INL) - 0.4 against -37; late: +1 (flop) + 0.5 (INL) + 0.4 against +33
    assert early == pytest.approx(37 - 3.9)
    assert late == pytest.approx(33 - 1.9)
    assert figures["tau_ad_margin_ps"] == pytest.approx(31.1)
    assert figures["window_early_3sigma_high_ps"] == pytest.approx(-37.0)
    assert figures["early_inl_4800mhz_mean_ps"] == pytest.approx(-1.5)
    assert figures["late_inl_4800mhz_mean_ps"] == pytest.approx(0.5)


def test_an_early_offset_reduces_only_the_early_margin_and_a_late_one_only_the_late():
    early, late, _ = margins(base_seeds())
    assert (early, late) == (pytest.approx(37.0), pytest.approx(33.0))
    for shift in (-5e-12, 5e-12):
        moved_early, moved_late, figures = margins(base_seeds(shift=shift))
        if shift < 0:
            assert moved_early == pytest.approx(32.0) and moved_late == pytest.approx(38.0)
        else:
            assert moved_early == pytest.approx(42.0) and moved_late == pytest.approx(28.0)
        assert figures["tau_ad_margin_ps"] == pytest.approx(min(moved_early, moved_late))
    # the INL's positive distance holds ref_dtc late, so it spends the early margin alone
    inl_early, inl_late, _ = margins(base_seeds(inl=(0.0, 4e-12)))
    assert (inl_early, inl_late) == (pytest.approx(33.0), pytest.approx(33.0 + 0.0))
    inl_early, inl_late, _ = margins(base_seeds(inl=(-4e-12, 0.0)))
    assert (inl_early, inl_late) == (pytest.approx(37.0), pytest.approx(29.0))


def test_an_unequal_seed_moves_its_side_in_either_order():
    seeds = base_seeds()
    seeds[2] = parts(-40e-12, 36e-12, shift=-6e-12)
    swapped = {1: seeds[2], 2: seeds[1], 3: seeds[3]}
    first = margins(seeds)
    second = margins(swapped)
    assert first[0] == pytest.approx(second[0]) and first[1] == pytest.approx(second[1])
    shifts = [0.0, -6.0, 0.0]
    edge = np.mean(shifts) - 3 * np.std(shifts, ddof=1)
    assert first[0] == pytest.approx(37.0 + edge)
    assert first[1] == pytest.approx(33.0 - (np.mean(shifts) + 3 * np.std(shifts, ddof=1)))


def test_dead_band_adds_on_its_own_side():
    reach = [(-3e-12, 3e-12)]
    inside = margins(base_seeds(shift=2e-12), reach)
    assert inside[0] == pytest.approx(39.0) and inside[1] == pytest.approx(31.0)
    outside_late = margins(base_seeds(shift=5e-12), reach)
    assert outside_late[0] == pytest.approx(42.0) and outside_late[1] == pytest.approx(33.0 - 5.0 - 2.0)
    outside_early = margins(base_seeds(shift=-5e-12), reach)
    assert outside_early[0] == pytest.approx(37.0 - 5.0 - 2.0) and outside_early[1] == pytest.approx(38.0)


def test_worst_margin_is_picked_in_both_orders():
    figures = {"margin_early_2400mhz_ps": 5.0, "margin_late_2400mhz_ps": 3.0,
               "margin_early_4800mhz_ps": 4.0, "margin_late_4800mhz_ps": 6.0}
    assert mb.worst_margin(figures) == ("late", 2.4e9)
    figures["margin_late_2400mhz_ps"], figures["margin_early_4800mhz_ps"] = 4.0, 3.0
    assert mb.worst_margin(figures) == ("early", 4.8e9)


def test_figures_refuse_one_seed_and_a_window_on_one_side():
    with pytest.raises(mb.MismatchError):
        mb.figures_from({1: parts(-40e-12, 36e-12)}, WIDE, (CHANNEL,))
    seeds = base_seeds()
    seeds[3] = parts(2e-12, 36e-12)
    with pytest.raises(mb.MismatchError):
        mb.figures_from(seeds, WIDE, (CHANNEL,))


# Decks and their logs

def test_decks_are_built_from_the_project_benches():
    dapd = mb.dapd_text("h.spice", "n.spice", ((-30e-12, -50e-12), (30e-12, 50e-12)), 5)
    assert "{2.8000e-09+oe}" in dapd and "{4.8000e-09+ol}" in dapd and "while k < 5" in dapd
    assert "Xdapd ref div fld vdd vss dapd" in dapd
    assert "let dt = 4.0000e-12" in dapd and "let dt = 2.0000e-12" in dapd and "0 $&dt" in dapd
    assert "tran 1p 6.4000e-09 0 1p" in dapd
    bbpd = mb.bbpd_text("h.spice", "n.spice")
    assert "let nstep = 5" in bbpd and "let bracket = 10p" in bbpd and ".param trim=4" in bbpd
    assert "tran 1p 4.2n 0 2p" in bbpd and "tran 1p 4.2n 0 1p" in bbpd
    trim = mb.bbpd_text("h.spice", "n.spice", 6, "20p", 15)
    assert ".param trim=15" in trim and "let nstep = 6" in trim
    with pytest.raises(mb.MismatchError):
        mb.bbpd_text("h.spice", "n.spice", trim=16)
    pump = mb.pump_text("h.spice", "n.spice", [3, 10])
    first, second = pump.split("echo pump_charge 3")
    assert "alter vip0 dc = $&vdd_level" in first and "alter vip2 dc = 0" in first
    assert "alter vip0 dc = 0" in second and "alter vip3 dc = $&vdd_level" in second
    assert "Xpfd ref div up upb dn dnb vdd vss pfd" in pump and "0.98n 2n" in pump
    ring = mb.ring_text("h.spice", "n.spice", 5)
    assert "alter vb0 dc = 0.7" in ring and "alter vb2 dc = 0.7" in ring and "alter vb1 dc = 0" in ring
    assert "alter vctrl dc = 0.325" in ring


def test_points_of_reads_rows_and_refuses_garbled_ones(tmp_path):
    (tmp_path / "points.txt").write_text("dapd_step early -3e-11 1 1 2 3 4 0.7\nother 1\n")
    assert mb.points_of(tmp_path, "dapd_step", 8) == [["early", -3e-11, 1, 1, 2, 3, 4, 0.7]]
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "dapd_step", 7)
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "ring_point", 3)
    (tmp_path / "points.txt").write_text("dapd_step early -3e-11 1 1 2 3 4 x7\n")
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "dapd_step", 8)


class FakeBench:
    """Stands in for the runs: each run's folder holds the given points file, or none."""

    header = "h.spice"
    netlist = "n.spice"

    def __init__(self, folder, points):
        self.folder = folder
        self.points = points

    def run(self, name, text, complete, **options):
        folder = self.folder / name
        folder.mkdir(parents=True)
        if self.points is not None:
            (folder / "points.txt").write_text(self.points)
        return folder


def test_pump_charges_read_each_code_and_refuse_a_bad_run(tmp_path):
    good = "pump_charge 3 4e-09 -1.2e-17\npump_charge 10 4e-09 3.8e-16\n"
    assert mb.pump_charges(FakeBench(tmp_path, good), "a", "n", [3, 10]) == {3: -1.2e-17, 10: 3.8e-16}
    for index, points in enumerate(["pump_charge 3 4e-09 -1.2e-17\n",
                                    "pump_charge 3 3.1e-09 -1.2e-17\npump_charge 10 4e-09 3.8e-16\n",
                                    "pump_charge 3 4e-09 1\npump_charge 10 4e-09 3.8e-16\n",
                                    "pump_charge 3 4e-09 x\npump_charge 10 4e-09 3.8e-16\n",
                                    "", None]):
        with pytest.raises((mb.MismatchError, mb.model_params.ParamsError)):
            mb.pump_charges(FakeBench(tmp_path, points), f"b{index}", "n", [3, 10])


def test_ring_frequency_reads_three_periods_and_refuses_a_missing_crossing(tmp_path):
    bench = FakeBench(tmp_path, "ring_point 4 1e-09 2.25e-09\n")
    assert mb.ring_frequency(bench, 4) == pytest.approx(2.4e9)
    with pytest.raises(mb.MismatchError):
        mb.ring_frequency(FakeBench(tmp_path / "x", "ring_point 4 -1 2.25e-09\n"), 4)


def bbpd_log(early, late, failures, unsettled=0):
    lines = ["early unsettled at offset 6.25E-13"] * unsettled
    lines += [f"threshold_after_early_ps = {early}", f"threshold_after_late_ps = {late}",
              "threshold_resolution_ps = 0.3125", f"threshold_failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_bbpd_figures_read_both_sides_and_refuse_a_failed_step():
    assert mb.bbpd_figures(bbpd_log(0.3, -2.2, 0), "b") == (pytest.approx(0.3e-12), pytest.approx(-2.2e-12))
    assert mb.bbpd_figures(bbpd_log(0.3, -2.2, 1, unsettled=1), "b") is None
    assert mb.bbpd_figures(bbpd_log(0.3, -2.2, 2), "b") is None
    with pytest.raises(mb.MismatchError):
        mb.bbpd_figures(bbpd_log(0.3, -2.2, 0).replace("threshold_after_late_ps", "late"), "b")
    with pytest.raises(mb.MismatchError):
        mb.bbpd_figures(bbpd_log(0.3, "nan?", 0), "b")


def test_cpu_by_part_groups_the_runs():
    parts, nominal = mb.cpu_by_part({"seed1_dapd": 20.0, "seed1_dapd_wide": 30.0, "seed2_pump": 9.0,
                                     "seed1_dtc_again": 50.0, "nominal_range": 5.0})
    assert parts == {"dapd": {1: 50.0}, "pump": {2: 9.0}, "dtc": {1: 50.0}}
    assert nominal == {"nominal_range": 5.0}
