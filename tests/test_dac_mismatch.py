"""Known-answer tests of the band DAC mismatch deck and its overlap figures."""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import dac_mismatch as mismatch  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RING = (CASES / "dac_mismatch_ring.sp").read_text()
LOG = (CASES / "dac_mismatch_run.log").read_text()
SHIFT = re.compile(r"delvtrand=(\S+)")


def shifts_of(text, subcircuit):
    return [float(value) for value in SHIFT.findall(mismatch.subcircuits(text)[subcircuit])]


def test_every_dac_instance_gets_its_own_copy():
    ring, total = mismatch.mismatch_ring(RING, seed=5)
    circuits = mismatch.subcircuits(ring)
    assert set(circuits) == {"vco_dac_xdac1", "vco_dac_xdac2", "vco_dac_replica_xdac_rep", "vco_mm"}
    assert total == 3 + 3 + 2
    vco = circuits["vco_mm"]
    assert re.search(r"^Xdac1 .* vco_dac_xdac1$", vco, re.MULTILINE)
    assert re.search(r"^Xdac2 .* vco_dac_xdac2$", vco, re.MULTILINE)
    assert re.search(r"^Xdac_rep .* vco_dac_replica_xdac_rep$", vco, re.MULTILINE)
    assert "Nrep_in vbp vdd rtail vss nmos_lvt l=20n nfin=48" in vco


def test_shifts_follow_the_seed_in_the_order_written():
    ring, _ = mismatch.mismatch_ring(RING, seed=5)
    draws = np.random.default_rng(5).normal(0.0, mismatch.SIGMA, size=8)
    found = (shifts_of(ring, "vco_dac_xdac1") + shifts_of(ring, "vco_dac_xdac2")
             + shifts_of(ring, "vco_dac_replica_xdac_rep"))
    assert found == pytest.approx(draws, rel=1e-5)
    assert np.std(draws) < 0.02


def test_switches_and_continued_lines_are_shifted():
    ring, _ = mismatch.mismatch_ring(RING, seed=1)
    dac = mismatch.subcircuits(ring)["vco_dac_xdac1"]
    assert re.search(r"^Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin=8 delvtrand=", dac, re.MULTILINE)
    replica = mismatch.subcircuits(ring)["vco_dac_replica_xdac_rep"]
    assert re.search(r"^Nb0u0 tail bias vss vss nmos_lvt l=40n nfin=4 delvtrand=", replica, re.MULTILINE)
    assert "Cw_sw0 sw0 vss {0.15f*wire}" in dac


def test_seeds_differ_and_sigma_zero_gives_the_nominal_ring():
    first = shifts_of(mismatch.mismatch_ring(RING, seed=1)[0], "vco_dac_xdac1")
    second = shifts_of(mismatch.mismatch_ring(RING, seed=2)[0], "vco_dac_xdac1")
    assert first != second
    nominal = mismatch.mismatch_ring(RING, seed=1, sigma=0.0)[0]
    assert shifts_of(nominal, "vco_dac_xdac2") == [0.0, 0.0, 0.0]


def test_a_ring_without_its_dac_or_with_a_nested_dac_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatch_ring(RING.replace(".subckt vco_dac_replica", ".subckt other_replica")
                               .replace(".ends vco_dac_replica", ".ends other_replica"), seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatch_ring(RING.replace("Cw_sw0 sw0", "Xinner sw0 vss inner\nCw_sw0 sw0"), seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatch_ring(RING.replace("nfin=8", "nfin=8 delvtrand=0.01"), seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatch_ring(RING.replace(".subckt vco ", ".subckt ring "), seed=1)


def test_replacement_swaps_only_named_subcircuits():
    replaced = mismatch.replace_subcircuits(RING, ".subckt vco_dac_replica tail bias b0 vss\n"
                                                  "Nbase0 tail bias vss vss nmos_lvt l=160n nfin=1\n"
                                                  ".ends vco_dac_replica\n")
    assert "l=160n nfin=1" in mismatch.subcircuits(replaced)["vco_dac_replica"]
    assert mismatch.subcircuits(replaced)["vco_dac"] == mismatch.subcircuits(RING)["vco_dac"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.replace_subcircuits(RING, ".subckt absent a b\n.ends absent\n")


def test_control_sets_the_band_bits_and_both_window_ends():
    text = mismatch.control([21])
    assert "alter vb0 dc = 0.7" in text and "alter vb1 dc = 0" in text
    assert "alter vb2 dc = 0.7" in text and "alter vb3 dc = 0" in text and "alter vb4 dc = 0.7" in text
    assert "alter vctrl dc = 0.2" in text and "alter vctrl dc = 0.45" in text
    assert text.count("tran 2p") == 2
    assert mismatch.bands_of([15, 16]) == [15, 16, 17]


def test_overlap_of_a_known_log():
    points = mismatch.parse(LOG)
    assert points[(15, 0)] == 4.0 and points[(16, 1)] == 4.4
    found = mismatch.overlaps(points)
    # span 0.25 against 0.30, then 0.30 against 0.20
    assert found[15] == pytest.approx((4.25 - 4.1) / 0.25)
    assert found[16] == pytest.approx((4.4 - 4.3) / 0.2)
    assert set(found) == {15, 16}


def test_least_picks_the_worst_in_either_order():
    assert mismatch.least({1: {15: 0.4, 16: 0.3}, 2: {15: 0.2}}) == (0.2, 2, 15)
    assert mismatch.least({2: {15: 0.2}, 1: {16: 0.3, 15: 0.4}}) == (0.2, 2, 15)
    assert mismatch.least({1: {7: 0.5, 15: -0.1}}) == (-0.1, 1, 15)


def test_a_garbled_or_unfinished_log_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse(LOG.replace("vco dac mismatch done", ""))
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse(LOG.replace("f_GHz 4.1\n", "f_GHz 0\n"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.overlaps(mismatch.parse(LOG.replace("vctrl 0.45 f_GHz 4.25", "vctrl 0.45 f_GHz 4.0")))
    with pytest.raises(mismatch.MismatchError):
        mismatch.overlaps({(15, 0): 4.0, (15, 1): 4.2})
    assert mismatch.seed_list("1-3,7") == [1, 2, 3, 7]
