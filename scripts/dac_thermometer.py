#!/usr/bin/env python3
"""Write the thermometer band DAC candidate for the mismatch deck."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dac_mismatch  # noqa: E402

UPPER_BITS = 4


def network(bit, threshold, top, bottom, name, switches, nodes):
    """Series-parallel switches between top and bottom that conduct when bits bit..1 of the band hold at least threshold."""
    half = 1 << (bit - 1)
    if threshold >= half:
        if threshold == half:
            switches.append((bit, top, bottom))
            return
        middle = f"{name}_{bit}"
        nodes.append(middle)
        switches.append((bit, top, middle))
        network(bit - 1, threshold - half, middle, bottom, name, switches, nodes)
    else:
        switches.append((bit, top, bottom))
        network(bit - 1, threshold, top, bottom, name, switches, nodes)


def conducts(switches, bottom, band):
    """Whether the network joins tail to bottom for a band code, by flooding the closed switches."""
    reached = {"tail"}
    grown = True
    while grown:
        grown = False
        for bit, first, second in switches:
            if (band >> bit) & 1 and (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    return bottom in reached


def segments():
    """(segment, switches, inner nodes) for each thermometer segment of the upper bits."""
    found = []
    for segment in range(1, 1 << UPPER_BITS):
        switches, nodes = [], []
        network(UPPER_BITS, segment, "tail", f"s{segment}", f"s{segment}", switches, nodes)
        found.append((segment, switches, nodes))
    return found


def dac(name, fins, length, switch_fins, tune_fins, split=1, tune_split=1):
    lines = [f".subckt {name} tail bias vtune b0 b1 b2 b3 b4 vss"]
    unit = f"nmos_lvt l={length}n nfin={fins // split}"

    # fixed units and the lowest bit, each unit as split devices
    lines += [f"Nbase{index} tail bias vss vss {unit}" for index in range(5 * split)]
    lines.append(f"Nsw0 tail b0 sw0 vss nmos_lvt l=20n nfin={switch_fins}")
    lines += [f"Nb0u{index} sw0 bias vss vss {unit}" for index in range(split)]
    wires = ["sw0"]

    # two-unit segments behind their switch networks
    for segment, switches, nodes in segments():
        for index, (bit, first, second) in enumerate(switches):
            lines.append(f"Nsw_s{segment}_{index} {first} b{bit} {second} vss nmos_lvt l=20n nfin={4 * switch_fins}")
        lines += [f"Nu_s{segment}_{index} s{segment} bias vss vss {unit}" for index in range(2 * split)]
        wires.append(f"s{segment}")
        wires += nodes
    lines += [f"Ntune{index} tail vtune vss vss nmos_lvt l=40n nfin={tune_fins // tune_split}" for index in range(tune_split)]
    for node in wires:
        lines.append(f"Cw_{node} {node} vss {{0.15f*wire}}")
        # An inner node between two open switches floats, and the operating point fails without a path.
        if re.fullmatch(r"s\d+_\d", node):
            lines.append(f"Rleak_{node} {node} vss {{1g*rscale}}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def bias(fins, length):
    """The bias block with its ring diode of four quarter units of the candidate's unit."""
    text = dac_mismatch.subcircuits((ROOT / "circuits" / "bias.sp").read_text())["bias"]
    text, count = re.subn(r"^(Nunit_d\d ud ud vss vss nmos_lvt) l=\S+ nfin=\S+", rf"\1 l={length}n nfin={fins}",
                          text, flags=re.MULTILINE)
    if count != 4:
        raise SystemExit(f"dac_thermometer: found {count} ring diode devices in circuits/bias.sp, not 4")
    return text


def ring_with_full_replica():
    """The ring with its replica half cell at a cell's size."""
    text = dac_mismatch.subcircuits((ROOT / "circuits" / "vco.sp").read_text())["vco"]
    text, count = re.subn(r"^(Nrep_\w+ .*) nfin=(\d+)$", lambda match: f"{match[1]} nfin={4 * int(match[2])}", text,
                          flags=re.MULTILINE)
    if count != 3:
        raise SystemExit(f"dac_thermometer: found {count} quarter-size replica devices in circuits/vco.sp, not 3")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--fins", type=int, default=4, help="fins of a cell unit; the replica's unit has a quarter")
    parser.add_argument("--length", type=int, default=160, help="unit length in nm")
    parser.add_argument("--tune-split", type=int, default=1, help="devices of each DAC's control-current mirror")
    parser.add_argument("--full-replica", action="store_true",
                        help="replica at a cell's size, each of its units as four quarter devices")
    args = parser.parse_args()
    if args.fins % 4:
        sys.exit("dac_thermometer: a cell unit needs a multiple of 4 fins for the quarter-size replica")
    if args.full_replica:
        replica = dac("vco_dac_replica", args.fins, args.length, 8, 96, split=4, tune_split=args.tune_split) + ring_with_full_replica()
    else:
        replica = dac("vco_dac_replica", args.fins // 4, args.length, 2, 24, tune_split=args.tune_split)
    text = ("* written by scripts/dac_thermometer.py; not part of the ring\n"
            + dac("vco_dac", args.fins, args.length, 8, 96, tune_split=args.tune_split) + replica + bias(args.fins // 4, args.length))
    pathlib.Path(args.output).write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
