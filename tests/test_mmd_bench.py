"""Divider bench measurements"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import mmd_bench  # noqa: E402

VDD = 0.7
PERIOD = 100e-12
STEP = 2e-12


def divider_run(ratios, clock_delay=30e-12, bit_delay=150e-12, counts=None):
    """Clock, divider output and program bits of an ideal divider; counts overrides the cycle lengths."""
    counts = list(counts or ratios)
    total = sum(counts) + 40
    time_axis = np.arange(0, total * PERIOD, STEP)
    phase = (time_axis / PERIOD) % 1
    clock = np.where(phase < 0.5, VDD, 0.0)

    # divider edges a fixed delay after the clock edge that ends each cycle
    edges = [5 * PERIOD + clock_delay]
    for count in counts:
        edges.append(edges[-1] + count * PERIOD)
    divided = np.zeros_like(time_axis)
    for edge in edges:
        divided[(time_axis >= edge) & (time_axis < edge + 1.5 * PERIOD)] = VDD

    # ratio j is held at edge j and changes a bit delay after it
    bits = [np.zeros_like(time_axis) for _ in range(5)]
    starts = [0.0] + [edge + bit_delay for edge in edges[:len(ratios) - 1]]
    stops = starts[1:] + [time_axis[-1] + STEP]
    for ratio, start, stop in zip(ratios, starts, stops):
        span = (time_axis >= start) & (time_axis < stop)
        for weight in range(5):
            if ratio >> weight & 1:
                bits[weight][span] = VDD
    return time_axis, clock, divided, bits


def test_ring_frequency_known_answer():
    print("ring frequency of a 3.2 GHz sine")
    time_axis = np.arange(0, 4e-9, 1e-12)
    outp = 0.5 + 0.15 * np.sin(2 * np.pi * 3.2e9 * time_axis)
    outn = 0.5 - 0.15 * np.sin(2 * np.pi * 3.2e9 * time_axis)
    frequency = mmd_bench.ring_frequency(time_axis, outp, outn, settle=1e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-3)


def test_ring_frequency_too_few_cycles_fails():
    print("a ring that stops gives no frequency")
    time_axis = np.arange(0, 4e-9, 1e-12)
    flat = np.full_like(time_axis, 0.5)
    with pytest.raises(measure.MeasureError):
        mmd_bench.ring_frequency(time_axis, flat, flat, settle=1e-9)


def test_output_levels_known_answer():
    print("common mode and amplitude of the ring's output")
    time_axis = np.arange(0, 4e-9, 1e-12)
    outp = 0.53 + 0.12 * np.sin(2 * np.pi * 2e9 * time_axis)
    outn = 0.53 - 0.12 * np.sin(2 * np.pi * 2e9 * time_axis)
    common_mode, amplitude = mmd_bench.output_levels(time_axis, outp, outn, settle=1e-9)
    assert common_mode == pytest.approx(0.53, abs=2e-3)
    assert amplitude == pytest.approx(0.12, abs=2e-3)


def test_every_ratio_counts_right():
    print("an ideal divider over the bench's sequence gives no error")
    ratios = mmd_bench.RATIOS
    run = divider_run(ratios)
    errors, cycles, judged = mmd_bench.count_errors(*run, VDD, skip=0)
    assert errors == 0
    assert cycles == len(ratios)
    assert judged == set(ratios)


def test_run_length_holds_every_ratio():
    print("a run of the bench's length judges every ratio after the longest start-up cycles")
    skipped = mmd_bench.SKIPPED_CYCLES
    order = mmd_bench.RATIOS[skipped:] + mmd_bench.RATIOS[:skipped]
    ratios = mmd_bench.RATIOS[:skipped] + order
    time_axis, clock, divided, bits = divider_run(ratios, counts=[31] * skipped + order)
    start = 5 * PERIOD
    frequency = 1 / PERIOD
    kept = time_axis < start + mmd_bench.divider_stop(frequency)
    run = [time_axis[kept], clock[kept], divided[kept], [bit[kept] for bit in bits]]
    errors, cycles, judged = mmd_bench.count_errors(*run, VDD)
    assert (errors, cycles) == (0, len(mmd_bench.RATIOS))
    assert judged == set(mmd_bench.RATIOS)

    print("three clocks fewer lose the last ratio")
    kept = time_axis < start + mmd_bench.divider_stop(frequency) - 3 * PERIOD
    run = [time_axis[kept], clock[kept], divided[kept], [bit[kept] for bit in bits]]
    _, cycles, judged = mmd_bench.count_errors(*run, VDD)
    assert cycles == len(mmd_bench.RATIOS) - 1
    assert judged != set(mmd_bench.RATIOS)


def test_run_ending_on_a_divider_edge_is_judged():
    print("a run that ends between a divider edge and the next clock edge judges every cycle before it")
    ratios = [8, 9, 10, 31, 12]
    time_axis, clock, divided, bits = divider_run(ratios)
    edges = measure.edge_times(time_axis, divided, VDD / 2)
    stop = edges[-1] + 10e-12
    keep = time_axis <= stop
    errors, cycles, judged = mmd_bench.count_errors(time_axis[keep], clock[keep], divided[keep],
                                                    [bit[keep] for bit in bits], VDD, skip=0)
    assert errors == 0
    assert cycles == len(ratios) - 1
    assert judged == set(ratios[:-1])

    print("a clock that stops long before the last divider edges still fails")
    clock_stopped = np.where(time_axis > edges[2] + 3 * PERIOD, 0.0, clock)
    with pytest.raises(measure.MeasureError):
        mmd_bench.count_errors(time_axis, clock_stopped, divided, bits, VDD, skip=0)


def test_one_miscounted_cycle_is_caught():
    print("one cycle a clock short and one a clock long")
    ratios = [8, 31, 9, 30, 15, 16]
    counts = [8, 30, 9, 30, 16, 16]
    errors, cycles, _ = mmd_bench.count_errors(*divider_run(ratios, counts=counts), VDD, skip=0)
    assert (errors, cycles) == (2, len(ratios))


def test_ratio_of_the_cycle_before_is_caught():
    print("a divider that obeys the ratio of the edge before")
    ratios = [8, 31, 9, 30, 10, 29]
    late = [ratios[0]] + ratios[:-1]
    errors, _, _ = mmd_bench.count_errors(*divider_run(ratios, counts=late), VDD, skip=0)
    assert errors == 5


def test_swapped_bit_order_is_caught():
    print("p0 and p4 swapped at the pins")
    # 8, 31 and 17 read the same either way round
    ratios = [8, 31, 9, 30, 17, 24]
    time_axis, clock, divided, bits = divider_run(ratios)
    swapped = [bits[4], bits[1], bits[2], bits[3], bits[0]]
    errors, _, _ = mmd_bench.count_errors(time_axis, clock, divided, swapped, VDD, skip=0)
    assert errors == 3


def test_bit_switching_at_an_edge_fails():
    print("a program bit between the rails at a divider edge")
    time_axis, clock, divided, bits = divider_run([8, 9, 10, 11])
    bits[0][:] = VDD / 2
    with pytest.raises(measure.MeasureError):
        mmd_bench.count_errors(time_axis, clock, divided, bits, VDD, skip=0)


def test_missing_bit_fails():
    print("four program bits in place of five")
    time_axis, clock, divided, bits = divider_run([8, 9, 10, 11])
    with pytest.raises(measure.MeasureError):
        mmd_bench.count_errors(time_axis, clock, divided, bits[:4], VDD, skip=0)


def test_stalled_divider_fails():
    print("a divider output with no edge")
    time_axis, clock, divided, bits = divider_run([8, 9, 10, 11])
    with pytest.raises(measure.MeasureError):
        mmd_bench.count_errors(time_axis, clock, np.zeros_like(divided), bits, VDD, skip=0)


def test_garbled_data_file_fails(tmp_path):
    print("a waveform file with a field that is not a number")
    path = tmp_path / "divider.dat"
    path.write_text("time v(clk) v(div)\n0 0 0\n1e-12 0.7 x\n2e-12 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


class FakeSetup:
    corner = "tt"
    vdd = VDD

    def __init__(self):
        self.cpu = {"ring_low": 10.0, "divider_high": 30.0}


def fake_bench(monkeypatch, failing):
    """The bench's main with its runs replaced; the ends in failing raise as a stopped run does."""
    def divider_end(setup, end, ring):
        if end in failing:
            raise mmd_bench.BenchError(f"divider_{end}: Timestep too small")
        return ring[0] * 1.05, 0, 27

    monkeypatch.setattr(mmd_bench, "Setup", FakeSetup)
    monkeypatch.setattr(mmd_bench, "ring_end", lambda setup, end: (2e9, 0.55, 0.15, 0.38))
    monkeypatch.setattr(mmd_bench, "divider_end", divider_end)


def test_both_ends_reported(monkeypatch, capsys):
    print("both divider runs complete")
    fake_bench(monkeypatch, failing=())
    mmd_bench.main()
    text = capsys.readouterr().out
    assert "count_errors_low = 0" in text and "count_errors_high = 0" in text
    assert "40 s in all" in text


@pytest.mark.parametrize("failing", [("low",), ("high",), ("low", "high")])
def test_a_stopped_run_fails_the_bench(monkeypatch, capsys, failing):
    print(f"divider run stopped at the {' and '.join(failing)} end")
    fake_bench(monkeypatch, failing)
    with pytest.raises(mmd_bench.BenchError):
        mmd_bench.main()
    text = capsys.readouterr().out
    for end in mmd_bench.ENDS:
        assert (f"count_errors_{end}" in text) == (end not in failing)
        assert (f"failed at the {end} end" in text) == (end in failing)
