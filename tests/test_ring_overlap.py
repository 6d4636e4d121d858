"""Band overlap from ring transients"""

import pathlib
import stat
import sys
import threading
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_bench  # noqa: E402
import ring_overlap as ro  # noqa: E402

GHZ = 1e9


def table(lows, width):
    """{(band, vctrl): Hz} of bands starting at lows, each width wide."""
    frequency = {}
    for band, low in enumerate(lows):
        frequency[(band, 0.20)] = low * GHZ
        frequency[(band, 0.45)] = (low + width) * GHZ
    return frequency


# Overlap of one pair

def test_overlap_is_shared_range_over_the_smaller_span():
    # Band k 3.0 to 3.4 GHz, band k + 1 3.2 to 3.7 GHz: 0.2 GHz shared, 0.4 GHz the smaller span
    assert ro.overlap((3.0 * GHZ, 3.4 * GHZ), (3.2 * GHZ, 3.7 * GHZ)) == pytest.approx(0.5)
    # The same pair with the wider band below
    assert ro.overlap((3.0 * GHZ, 3.5 * GHZ), (3.3 * GHZ, 3.7 * GHZ)) == pytest.approx(0.5)


def test_overlap_of_bands_with_a_gap_is_negative():
    assert ro.overlap((3.0 * GHZ, 3.4 * GHZ), (3.6 * GHZ, 4.0 * GHZ)) == pytest.approx(-0.5)


def test_band_with_swapped_ends_fails():
    with pytest.raises(ro.OverlapError):
        ro.overlap((3.0 * GHZ, 3.4 * GHZ), (3.7 * GHZ, 3.2 * GHZ))
    with pytest.raises(ro.OverlapError):
        ro.overlap((3.4 * GHZ, 3.0 * GHZ), (3.2 * GHZ, 3.7 * GHZ))


def test_swapped_bands_read_as_a_carry_that_steps_down():
    assert ro.overlap((3.2 * GHZ, 3.7 * GHZ), (3.0 * GHZ, 3.4 * GHZ)) == pytest.approx(1.75)


def test_missing_or_zero_frequency_fails():
    with pytest.raises(ro.OverlapError):
        ro.overlap((0.0, 3.4 * GHZ), (3.2 * GHZ, 3.7 * GHZ))
    with pytest.raises(ro.OverlapError):
        ro.overlap((float("nan"), 3.4 * GHZ), (3.2 * GHZ, 3.7 * GHZ))


def test_pair_overlaps_needs_every_end():
    frequency = table([2.0, 2.2, 2.4], 0.35)
    assert ro.pair_overlaps(frequency, [0, 1]) == pytest.approx({0: 0.15 / 0.35, 1: 0.15 / 0.35})
    del frequency[(2, 0.20)]
    with pytest.raises(ro.OverlapError, match="band 2"):
        ro.pair_overlaps(frequency, [1])


# Worst over seeds and pairs

def test_slow_start_takes_the_worse_end_of_its_interval():
    # Bands 0, 1, 2 in GHz; band 1 does not run at 0.20 V, slower than 1.25 GHz.
    frequency = {(0, 0.20): 1.0e9, (0, 0.45): 1.5e9, (1, 0.20): ro.Slow(1.25e9), (1, 0.45): 2.0e9,
                 (2, 0.20): 1.9e9, (2, 0.45): 2.4e9}
    found = ro.pair_overlaps(frequency, [0, 1])
    # below it, the worst start is the bound: (1.5 - 1.25) / min(0.5, 0.75)
    assert found[0] == pytest.approx(0.25 / 0.5)
    # above it, the worst start is near 0, which widens band 1: (2.0 - 1.9) / min(2.0, 0.5)
    assert found[1] == pytest.approx(0.1 / 0.5)
    # a band 2 of wider span than band 1 could be takes band 1's widest span near 0 as the smaller
    frequency[(2, 0.45)] = 4.5e9
    assert ro.pair_overlaps(frequency, [1])[1] == pytest.approx(0.1 / (2.0e9 - 1.25e6) * 1e9)


def test_slow_top_of_a_band_fails():
    frequency = {(0, 0.20): 1.0e9, (0, 0.45): ro.Slow(1.5e9), (1, 0.20): 1.4e9, (1, 0.45): 2.0e9}
    with pytest.raises(ro.OverlapError, match="did not run"):
        ro.pair_overlaps(frequency, [0])


def test_least_picks_the_worst_seed_in_both_orders():
    assert ro.least({1: {8: 0.30}, 2: {8: 0.10}}) == (0.10, 2, 8)
    assert ro.least({1: {8: 0.10}, 2: {8: 0.30}}) == (0.10, 1, 8)


def test_least_picks_the_worst_pair_in_both_orders():
    assert ro.least({3: {8: 0.40, 15: -0.20}}) == (-0.20, 3, 15)
    assert ro.least({3: {8: -0.20, 15: 0.40}}) == (-0.20, 3, 8)


def test_least_of_nothing_fails():
    with pytest.raises(ro.OverlapError):
        ro.least({})


# Pairs

def test_carry_is_the_pair_whose_overlap_holds_the_target():
    # Pair k spans 2.2 + 0.2k to 2.35 + 0.2k GHz
    frequency = table([2.0 + 0.2 * band for band in range(32)], 0.35)
    assert ro.carry_near(frequency, 2.4 * GHZ) == 1
    assert ro.carry_near(frequency, 4.8 * GHZ) == 13


def test_carry_between_overlaps_is_the_nearest_middle():
    frequency = table([2.0 + 0.2 * band for band in range(32)], 0.35)
    # Middles of pairs 1 and 2 lie at 2.475 and 2.675 GHz
    assert ro.carry_near(frequency, 2.58 * GHZ) == 2
    assert ro.carry_near(frequency, 2.57 * GHZ) == 1


def test_carry_type_counts_the_bits_that_turn_off():
    assert [ro.carry_type(band) for band in (0, 1, 3, 7, 15, 12, 19, 23, 30)] == [0, 1, 2, 3, 4, 0, 2, 3, 0]


def test_pairs_hold_both_carries_and_the_weakest_of_each_type():
    lows = [2.0 + 0.2 * band for band in range(32)]
    lows[25] += 0.05                     # pair 24-25 (type 0) shares 0.10 GHz
    lows[10] += 0.1                      # pair 9-10 (type 1) shares 0.05 GHz
    lows[28] += 0.02                     # pair 27-28 (type 2) shares 0.13 GHz
    lows[8] += 0.03                      # pair 7-8 (type 3) shares 0.12 GHz
    carries, weakest, pairs = ro.select_pairs(table(lows, 0.35), kinds=(0, 1, 2, 3, 4))
    assert carries == {2.4e9: 1, 4.8e9: 13}
    assert weakest == {0: 24, 1: 9, 2: 27, 3: 7, 4: 15}
    assert pairs == [1, 7, 9, 13, 15, 24, 27]
    assert ro.select_pairs(table(lows, 0.35), kinds=(4,))[1:] == ({4: 15}, [1, 13, 15])
    assert ro.select_pairs(table(lows, 0.35), kinds=(0,))[1:] == ({0: 24}, [1, 13, 24])
    assert ro.bands_of([7, 9, 15]) == [7, 8, 9, 10, 15, 16]


def test_weakest_of_a_type_is_found_in_both_orders():
    lows = [2.0 + 0.2 * band for band in range(32)]
    lows[5] -= 0.1                       # pair 4-5 shares 0.25 GHz, pair 5-6 0.05 GHz
    lows[7] += 0.08                      # pair 6-7 shares 0.07 GHz
    assert ro.select_pairs(table(lows, 0.35), kinds=(0,))[1][0] == 6
    lows = [2.0 + 0.2 * band for band in range(32)]
    lows[5] += 0.08                      # pair 4-5 shares 0.07 GHz
    lows[7] -= 0.1                       # pair 6-7 shares 0.25 GHz
    assert ro.select_pairs(table(lows, 0.35), kinds=(0,))[1][0] == 4


# Seeded netlist

NETLIST = """* cells
.subckt unit a b vss
Nu a b vss vss nmos_lvt l=40n nfin=4
.ends unit
.subckt bias iref ivco vdd vss
Nref iref iref vss vss nmos_lvt l=40n nfin=4
Xu1 ivco iref vss unit
.ends bias
.subckt vco vctrl out vdd vss
Xu1 out vctrl vss unit
Xu2 out vctrl vss unit
.ends vco
.subckt cml2cmos in out vdd vss
Nbuf out in vss vss nmos_lvt l=20n nfin=2
.ends cml2cmos
"""


def test_seed_draws_bias_and_vco_as_the_mismatch_bench_does():
    text, count = ro.seed_netlist(NETLIST, 7)
    assert count == 4
    assert f"delvtrand={mismatch_bench.draw(7, 'bias/nref'):.6e}" in text
    assert f"delvtrand={mismatch_bench.draw(7, 'vco/xu2/nu'):.6e}" in text
    same, _ = mismatch_bench.seeded_netlist(NETLIST, 7, blocks=("bias", "vco"))
    assert same in text
    # The buffer is placed once, nominal
    buffer = [line for line in text.splitlines() if line.startswith("Nbuf")]
    assert len(buffer) == 1 and "delvtrand" not in buffer[0]
    assert text.count(".subckt cml2cmos ") == 1
    assert text.count(".subckt vco ") == 1


def test_seed_without_a_block_fails():
    with pytest.raises(mismatch_bench.MismatchError):
        ro.seed_netlist(NETLIST.replace("bias", "bais"), 1)


# Ring logs

def write_points(folder, lines):
    (folder / ro.POINTS).write_text("\n".join(lines) + "\n")
    return folder / ro.POINTS


GOOD = "ring_point 15 0.2 1e-09 2e-09 5e-12 3e-09 3e-09"


def test_points_give_periods_over_the_crossing_interval(tmp_path):
    path = write_points(tmp_path, [GOOD, "ring_point 15 0.45 1e-09 1.8e-09 5e-12 3e-09 3e-09"])
    found = ro.read_points(path, [(15, 0.20), (15, 0.45)])
    assert found[(15, 0.2)] == pytest.approx(ro.PERIODS / 1e-9)
    assert found[(15, 0.45)] == pytest.approx(ro.PERIODS / 0.8e-9)


def test_ring_that_ran_to_its_stop_without_the_periods_reads_slow(tmp_path):
    # 7 ns after the 2 ns settling time without five rising crossings: slower than 5 / 7 ns
    path = write_points(tmp_path, [GOOD, "ring_point 15 0.45 5e-09 -1 6e-12 9e-09 9e-09"])
    found = ro.read_points(path, [(15, 0.20), (15, 0.45)])[(15, 0.45)]
    assert isinstance(found, ro.Slow) and found.bound == pytest.approx((ro.PERIODS + 1) / 7e-9)
    path = write_points(tmp_path, [GOOD, "ring_point 15 0.45 -1 -1 6e-12 9e-09 9e-09"])
    assert ro.read_points(path, [(15, 0.20), (15, 0.45)])[(15, 0.45)].bound == pytest.approx(5 / 7e-9)


@pytest.mark.parametrize("lines", [
    [GOOD],                                                                   # a point missing
    [GOOD, "ring_point 15 0.45 -1 -1 6e-12 4e-09 9e-09"],                     # stopped short
    [GOOD, "ring_point 15 0.45 2e-09 1e-09 5e-12 3e-09 3e-09"],               # crossings swapped
    [GOOD, "ring_point 15 0.45 -1 2e-09 5e-12 3e-09 3e-09"],
    [GOOD, "ring_point 15 0.45 1e-09"],                                       # cut short
    [GOOD, "ring_point 15 0.45 x 2e-09 5e-12 3e-09 3e-09"],
    [GOOD, GOOD, "ring_point 15 0.45 1e-09 2e-09 5e-12 3e-09 3e-09"],
    [GOOD, "Error: something", "ring_point 15 0.45 1e-09 2e-09 5e-12 3e-09 3e-09"],
])
def test_garbled_or_short_points_fail(tmp_path, lines):
    path = write_points(tmp_path, lines)
    with pytest.raises(ro.OverlapError):
        ro.read_points(path, [(15, 0.20), (15, 0.45)])


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ro.OverlapError):
        ro.read_points(tmp_path / ro.POINTS, [(15, 0.20)])


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")
    monkeypatch.delenv("GLADYN_CORES_DIR", raising=False)
    return types.SimpleNamespace(dir=tmp_path / "run", pdk="/opt/pdk", cpu={}, lock=threading.Lock())


GOOD_POINTS = f"echo '{GOOD}' > points.txt\n"


def test_run_with_its_completion_line_and_points_passes(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, GOOD_POINTS + f"echo '{ro.COMPLETE}'\n")
    found = ro.run_deck(bench, "seed1", "* deck\n", [(15, 0.20)])
    assert found == {(15, 0.2): pytest.approx(ro.PERIODS / 1e-9)}
    assert "seed1" in bench.cpu


def test_run_without_its_completion_line_fails(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, GOOD_POINTS + "echo 'doAnalyses: TRAN: Timestep too small'\n")
    with pytest.raises(ro.OverlapError, match="did not complete"):
        ro.run_deck(bench, "seed1", "* deck\n", [(15, 0.20)])


def test_run_that_crashes_fails(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, GOOD_POINTS + f"echo '{ro.COMPLETE}'\nexit 139\n")
    with pytest.raises(ro.OverlapError, match="exit 139"):
        ro.run_deck(bench, "seed1", "* deck\n", [(15, 0.20)])


def test_run_that_writes_no_points_fails(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, f"echo '{ro.COMPLETE}'\n")
    with pytest.raises(ro.OverlapError, match="missing"):
        ro.run_deck(bench, "seed1", "* deck\n", [(15, 0.20)])
