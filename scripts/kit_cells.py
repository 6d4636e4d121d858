#!/usr/bin/env python3
"""Copy named kit cells, with their parasitic subcircuits, for ngspice."""

import os
import pathlib
import re
import sys

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"


def read_subcircuits(path):
    blocks, name, lines = {}, None, []
    for line in pathlib.Path(path).read_text().splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            name, lines = head[1], [line]
        elif name is not None:
            lines.append(line)
            if head and head[0].lower() == ".ends":
                blocks[name] = lines
                name = None
    return blocks


def cell_text(blocks, cell):
    if cell not in blocks:
        raise KeyError(f"kit cell {cell} not found")
    wanted = [cell]
    for line in blocks[cell]:
        head = line.split()
        if head and head[-1].startswith("PM_"):
            wanted.append(head[-1])

    # OSDI devices take N names and no drawn width
    out = []
    for name in dict.fromkeys(reversed(wanted)):
        for line in blocks[name]:
            if re.match(r"^M\w+\s", line):
                line = "N" + line
                line = re.sub(r"\s+W=\S+", "", line)
            line = re.sub(r"\s*\$.*$", "", line)
            # a plain name keeps the inner nodes usable in .ic lines
            line = line.replace("%", "_")
            if line.strip() != "+":
                out.append(line)
    return "\n".join(out)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: kit_cells.py OUTPUT CELL [CELL ...]")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    blocks = read_subcircuits(pathlib.Path(pdk) / KIT_NETLIST)
    text = [f"* kit cells copied from {KIT_NETLIST} at run time"]
    text += [cell_text(blocks, cell) for cell in sys.argv[2:]]
    pathlib.Path(sys.argv[1]).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
