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


# Register table and ring cells

def test_smallest_table_code():
    assert mb.smallest_table_code((ROOT / "rtl" / "regs.sv").read_text()) == 2
    table = "IP_TABLE_RESET = {32'h9999_9999, 32'h9999_8877, 32'h7666_5544, 32'h4333_%s};"
    assert mb.smallest_table_code(table % "2223") == 2
    assert mb.smallest_table_code(table % "3322") == 2
    assert mb.smallest_table_code(table % "1333") == 1
    with pytest.raises(mb.MismatchError):
        mb.smallest_table_code(table % "222")
    with pytest.raises(mb.MismatchError):
        mb.smallest_table_code("no table here")


def test_tail_devices_are_the_cells_devices_on_tail():
    assert mb.tail_devices(netlist().replace(".subckt ring", ".subckt vco").replace(".ends ring", ".ends vco")) == [
        f"xvco.xc{index}.nin_{side}" for index in range(1, 5) for side in "pn"]
    with pytest.raises(mb.MismatchError):
        mb.tail_devices(netlist())


# Tail sweep

def test_band_order_covers_every_band_and_turns_bits_off_only_between_chains():
    order = mb.band_order()
    assert sorted(order) == list(range(32))
    offs = sum(1 for before, after in zip(order, order[1:]) if before & ~after)
    assert offs == 9
    assert mb.band_order(4) == [0, 1, 3, 2]


def test_tail_table_maps_rows_to_bands_and_ends():
    order = [0, 1, 3, 2]
    index = [0, 1, 2, 3, 0, 1, 2, 3]
    current = [10, 11, 13, 12, 20, 21, 23, 22]
    table = mb.tail_table((index, current), order, window=(0.2, 0.45))
    assert table[(3, 0.2)] == 13
    assert table[(2, 0.45)] == 22
    with pytest.raises(mb.MismatchError):
        mb.tail_table((index[:-1], current[:-1]), order, window=(0.2, 0.45))
    with pytest.raises(mb.MismatchError):
        mb.tail_table(([0, 1, 3, 2] * 2, current), order, window=(0.2, 0.45))
    with pytest.raises(mb.MismatchError):
        mb.tail_table((index, current[:-1] + [-1.0]), order, window=(0.2, 0.45))


def test_read_sweep(tmp_path):
    path = tmp_path / "tail.dat"
    path.write_text(" v-sweep tail\n 0 1e-4\n 1 2e-4\n 0 3e-4\n")
    assert mb.read_sweep(path, "tail") == ([0.0, 1.0, 0.0], [1e-4, 2e-4, 3e-4])
    with pytest.raises(mb.MismatchError):
        mb.read_sweep(path, "other")
    path.write_text(" v-sweep tail\n 0 x\n")
    with pytest.raises(mb.MismatchError):
        mb.read_sweep(path, "tail")
    with pytest.raises(mb.MismatchError):
        mb.read_sweep(tmp_path / "missing.dat", "tail")


# Tuning and overlap

def test_tuning_fit_follows_a_quadratic_and_refuses_a_falling_one():
    currents = np.array([100e-6, 300e-6, 500e-6, 800e-6])
    frequencies = 1e9 + 8e12 * currents - 2e15 * currents ** 2
    fit, residual = mb.tuning_fit(currents, frequencies)
    assert residual < 1e-9
    assert fit(400e-6) == pytest.approx(1e9 + 8e12 * 400e-6 - 2e15 * 400e-6 ** 2, rel=1e-9)
    with pytest.raises(mb.MismatchError):
        mb.tuning_fit(currents, frequencies[::-1])
    with pytest.raises(mb.MismatchError):
        mb.tuning_fit(currents[:3], frequencies[:3])
    with pytest.raises(mb.MismatchError):
        mb.tuning_fit(currents, np.append(frequencies[:3], 0.0))


def overlap_table(steps):
    """Bands whose span is 200 MHz and whose starts follow the given steps (MHz)."""
    table, start = {}, 2e9
    for band in range(len(steps) + 1):
        table[(band, 0.2)] = start
        table[(band, 0.45)] = start + 200e6
        if band < len(steps):
            start += steps[band] * 1e6
    return table


def test_least_overlap_picks_the_widest_step_in_either_order():
    assert mb.least_overlap(overlap_table([120, 150, 130]), bands=4) == (pytest.approx(0.25), 1)
    assert mb.least_overlap(overlap_table([150, 120, 120]), bands=4) == (pytest.approx(0.25), 0)
    assert mb.least_overlap(overlap_table([120, 120, 150]), bands=4) == (pytest.approx(0.25), 2)


def test_least_overlap_uses_the_smaller_span_and_fails_without_one():
    table = overlap_table([100])
    table[(1, 0.45)] = table[(1, 0.2)] + 400e6
    assert mb.least_overlap(table, bands=2)[0] == pytest.approx(0.5)
    table[(1, 0.45)] = table[(1, 0.2)]
    with pytest.raises(mb.MismatchError):
        mb.least_overlap(table, bands=2)


# DTC figures

def test_inl_parts_find_gain_and_a_bump_of_either_sign():
    cycle = 208.333e-12
    step = 0.75e-12
    codes = (0, 127, 128, 278)
    for bump in (2e-12, -2e-12):
        delays = {code: 100e-12 + code * step for code in codes}
        delays[127] += bump
        gain, inl, quantization = mb.inl_parts(delays, cycle, 278)
        assert gain == pytest.approx(cycle / step)
        assert inl == pytest.approx(abs(bump))
        assert quantization == pytest.approx(step / 2)


def test_inl_parts_refuse_missing_or_reversed_codes():
    with pytest.raises(mb.MismatchError):
        mb.inl_parts({127: 1e-10, 278: 3e-10}, 208e-12, 278)
    with pytest.raises(mb.MismatchError):
        mb.inl_parts({0: 3e-10, 278: 1e-10}, 208e-12, 278)


def test_gain_codes_from_the_range():
    codes = mb.gain_codes({0: 120e-12, 1023: 120e-12 + 756.8e-12})
    assert codes == (0, 127, 128, 282)
    assert mb.gain_codes({0: 120e-12, 1023: 120e-12 + 520e-12}) == (0, 191, 192, 410)
    with pytest.raises(mb.MismatchError):
        mb.gain_codes({0: 120e-12, 1023: 300e-12})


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


# Decks and their logs

def test_decks_are_built_from_the_project_benches():
    dapd = mb.dapd_text("h.spice", "n.spice", ((-30e-12, -50e-12), (30e-12, 50e-12)), 5)
    assert "{2.8000e-09+oe}" in dapd and "{4.8000e-09+ol}" in dapd and "while k < 5" in dapd
    assert "Xdapd ref div fld vdd vss dapd" in dapd
    bbpd = mb.bbpd_text("h.spice", "n.spice")
    assert "let nstep = 5" in bbpd and "let bracket = 10p" in bbpd
    assert "tran 1p 4.2n 0 2p" in bbpd and "tran 1p 4.2n 0 1p" in bbpd
    pump = mb.pump_text("h.spice", "n.spice", 2)
    assert "Vip0 ip0_src 0 0" in pump and "Vip1 ip1_src 0 {vdd}" in pump and "Vip3 ip3_src 0 0" in pump
    tail = mb.tail_text("h.spice", "n.spice", ["xvco.xcell1.nin_p"])
    assert "Xbuf_mmd" not in tail and "@n.xvco.xcell1.nin_p[ids]" in tail
    assert tail.count("Bb") == 5


def test_points_of_reads_rows_and_refuses_garbled_ones(tmp_path):
    (tmp_path / "points.txt").write_text("dapd_step early -3e-11 1 1 2 3 4 0.7\nother 1\n")
    assert mb.points_of(tmp_path, "dapd_step", 8) == [["early", -3e-11, 1, 1, 2, 3, 4, 0.7]]
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "dapd_step", 7)
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "tuning_point", 4)
    (tmp_path / "points.txt").write_text("dapd_step early -3e-11 1 1 2 3 4 x7\n")
    with pytest.raises(mb.MismatchError):
        mb.points_of(tmp_path, "dapd_step", 8)


def seed_parts(tau, inl, bbpd=2e-12, pump=1e-12, quantization=0.4e-12, overlap=0.4, carry=15):
    return {"tau_ad": tau, "inl": inl, "bbpd": bbpd, "pump": pump, "quantization": quantization,
            "overlap": overlap, "carry": carry, "early": -tau, "late": tau, "gain": 280.0}


def test_margin_is_tau_low_edge_less_residual_high_edge():
    nominal = {"tau_ad": 40e-12, "overlap": 0.44, "carry": 16}
    seeds = {1: seed_parts(38e-12, 1e-12, overlap=0.30, carry=7),
             2: seed_parts(40e-12, 2e-12, overlap=0.20, carry=15),
             3: seed_parts(42e-12, 3e-12)}
    figures = mb.figures_from(nominal, seeds)
    # tau: mean 40, sigma 2; residual: 3.4 + inl (mean 2, sigma 1)
    assert figures["tau_ad_3sigma_low_ps"] == pytest.approx(34.0)
    assert figures["residual_3sigma_high_ps"] == pytest.approx(8.4)
    assert figures["tau_ad_margin_ps"] == pytest.approx(25.6)
    assert (figures["overlap_min"], figures["overlap_worst_seed"], figures["overlap_worst_carry"]) == (0.20, 2, 15)
    swapped = {1: seeds[2], 2: seeds[1], 3: seeds[3]}
    assert mb.figures_from(nominal, swapped)["overlap_worst_seed"] == 1
    with pytest.raises(mb.MismatchError):
        mb.figures_from(nominal, {1: seeds[1]})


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
