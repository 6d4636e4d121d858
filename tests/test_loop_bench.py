"""Known-answer tests of the loop bench's operating-point reader and start state."""

import pathlib
import sys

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
