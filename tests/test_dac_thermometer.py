"""Truth table of the thermometer DAC candidate's switch networks."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import dac_thermometer as thermometer  # noqa: E402


def test_each_segment_conducts_from_its_own_band_pair_up():
    for segment, switches, _ in thermometer.segments():
        for band in range(32):
            assert thermometer.conducts(switches, f"s{segment}", band) == ((band >> 1) >= segment), (segment, band)


def test_segments_switch_in_turn():
    on = [sum(thermometer.conducts(switches, f"s{segment}", band) for segment, switches, _ in thermometer.segments())
          for band in range(32)]
    assert on == [band >> 1 for band in range(32)]
    assert thermometer.conducts([(1, "tail", "s1")], "s1", 0b00010)
    assert not thermometer.conducts([(1, "tail", "s1")], "s1", 0b00001)


def test_the_dac_has_every_unit_and_a_leak_on_each_inner_node():
    text = thermometer.dac("vco_dac", 4, 160, 8, 96)
    units = re.findall(r"^N\S+ \S+ bias vss vss nmos_lvt l=160n nfin=4$", text, re.MULTILINE)
    assert len(units) == 5 + 1 + 30
    inner = set(re.findall(r"\bs\d+_\d\b", text))
    assert inner and all(f"Rleak_{node} {node} vss" in text for node in inner)
    assert len(re.findall(r"^Nsw", text, re.MULTILINE)) == 1 + 49


def test_a_split_dac_has_four_devices_a_unit():
    text = thermometer.dac("vco_dac_replica", 4, 160, 8, 96, split=4)
    units = re.findall(r"^N\S+ \S+ bias vss vss nmos_lvt l=160n nfin=1$", text, re.MULTILINE)
    assert len(units) == 4 * 36
    assert not re.search(r"bias vss vss nmos_lvt l=160n nfin=4$", text, re.MULTILINE)


def test_the_full_replica_ring_has_cell_sized_replica_devices():
    quarter = re.findall(r"^(Nrep_\w+) .* nfin=(\d+)$", (thermometer.ROOT / "circuits" / "vco.sp").read_text(),
                         re.MULTILINE)
    full = re.findall(r"^(Nrep_\w+) .* nfin=(\d+)$", thermometer.ring_with_full_replica(), re.MULTILINE)
    assert len(full) == 3
    assert [(name, 4 * int(fins)) for name, fins in quarter] == [(name, int(fins)) for name, fins in full]


def test_the_control_current_mirror_splits_into_equal_devices():
    text = thermometer.dac("vco_dac", 4, 160, 8, 96, tune_split=16)
    assert len(re.findall(r"^Ntune\d+ tail vtune vss vss nmos_lvt l=40n nfin=6$", text, re.MULTILINE)) == 16
    assert len(re.findall(r"^Ntune", thermometer.dac("vco_dac", 4, 160, 8, 96), re.MULTILINE)) == 1
