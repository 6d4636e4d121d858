"""Known-answer tests of the deck bench's failure rule."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import deck_bench  # noqa: E402

ABORTED = """doAnalyses: TRAN:  Timestep too small; time = 1.98e-09, timestep = 2.5e-24: trouble with node "iref"
tran simulation(s) aborted
Error: measure  ta  when(WHEN) : out of interval
band 0 vctrl 0.45 f_GHz 1.79
"""


def test_clean_log_has_no_failures():
    print("clean log")
    assert deck_bench.failures("band 0 vctrl 0.2 f_GHz 1.4\nfailed_measures = 0\n") == []


def test_recovered_aborts_pass():
    print("aborted runs repeated to completion")
    assert deck_bench.failures(ABORTED + "failed_measures = 0.0000000000e+00\n") == []


def test_unrecovered_aborts_fail():
    print("aborted runs with a failed measure")
    bad = deck_bench.failures(ABORTED + "failed_measures = 1.0000000000e+00\n")
    assert len(bad) == 3
    assert "Timestep too small" in bad[0]


def test_aborts_without_a_count_fail():
    print("aborted runs in a deck that counts nothing")
    assert len(deck_bench.failures(ABORTED)) == 3


def test_other_errors_always_fail():
    print("other errors")
    log = "Error: unknown subckt: xvco\nfailed_measures = 0\n"
    assert deck_bench.failures(log) == ["Error: unknown subckt: xvco"]


def test_garbled_count_fails():
    print("garbled count")
    bad = deck_bench.failures(ABORTED + "failed_measures = 0 0\nfailed_measures = 2\n")
    assert len(bad) == 3


def test_unreadable_count_fails():
    print("unreadable count")
    assert len(deck_bench.failures(ABORTED + "failed_measures = nan\n")) == 3
