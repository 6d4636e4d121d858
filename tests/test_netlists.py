"""Wire loads on the nets of every subcircuit."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))

GROUND = {"0", "gnd", "vss"}
SUPPLY = re.compile(r"^(vdd\w*|vss\w*|0|gnd)$", re.IGNORECASE)
WIRE_LOAD = re.compile(r"^\{\s*([0-9.]+(?:e-?[0-9]+)?)f\s*\*\s*wire\s*\}$", re.IGNORECASE)
LEAST_LOAD_FF = 0.15

# Node count of each element type; subcircuit calls are counted apart
NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "m": 4, "n": 4}


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Return (line number, text) pairs with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s\$|\s;", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def element_nodes(tokens, where):
    """Nodes of one element line, from its name and type."""
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise NetlistError(f"{where}: subcircuit call without nodes: {' '.join(tokens)}")
        return positional[:-1]
    if kind not in NODES:
        raise NetlistError(f"{where}: unknown element {tokens[0]}")
    count = NODES[kind]
    if kind in "eg" and len(tokens) > 3 and "=" in tokens[3]:
        count = 2
    nodes = tokens[1:1 + count]
    short = len(tokens) < count + 2 or any("=" in node or "{" in node for node in nodes)
    if short or (kind in "mn" and "=" in tokens[count + 1]):
        raise NetlistError(f"{where}: too few nodes: {' '.join(tokens)}")
    return nodes


def subcircuits(path):
    """Map each subcircuit name to its ports and element lines."""
    cells = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current['name']}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = {"name": tokens[1].lower(), "ports": ports, "elements": []}
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current["name"]:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current['name']}")
            if current["name"] in cells:
                raise NetlistError(f"{where}: {current['name']} defined twice")
            cells[current["name"]] = current
            current = None
        elif current is not None and not word.startswith("."):
            nodes = [node.lower() for node in element_nodes(tokens, where)]
            current["elements"].append((tokens, nodes))
    if current is not None:
        raise NetlistError(f"{path}: {current['name']} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def is_wire_load(tokens, nodes):
    """A capacitor to ground of at least the least wire load."""
    if tokens[0][0].lower() != "c" or len(tokens) < 4:
        return None
    match = WIRE_LOAD.match(tokens[3])
    if not match or float(match.group(1)) < LEAST_LOAD_FF:
        return None
    if nodes[1] in GROUND and nodes[0] not in GROUND:
        return nodes[0]
    if nodes[0] in GROUND and nodes[1] not in GROUND:
        return nodes[1]
    return None


def loaded_nets(name, library, seen=()):
    """Nets of a subcircuit with a wire load, their own or one inside a called subcircuit."""
    cell = library[name]
    if name in seen:
        raise NetlistError(f"{name} calls itself")
    loaded = set()
    for tokens, nodes in cell["elements"]:
        net = is_wire_load(tokens, nodes)
        if net is not None:
            loaded.add(net)
        positional = [token.lower() for token in tokens[1:] if "=" not in token]
        callee = positional[-1] if tokens[0][0].lower() == "x" else None
        if callee in library:
            if len(nodes) != len(library[callee]["ports"]):
                raise NetlistError(f"{tokens[0]} in {name} gives {len(nodes)} nodes to {callee}")
            inner = loaded_nets(callee, library, seen + (name,))
            loaded.update(node for node, port in zip(nodes, library[callee]["ports"]) if port in inner)
    return loaded


def unloaded_nets(path, others=()):
    """Return (subcircuit, net) for every internal net with no wire load.

    A net also counts as loaded through a port of a called subcircuit that loads it inside.
    """
    cells = subcircuits(path)
    library = {}
    for other in others:
        library.update(subcircuits(other))
    library.update(cells)
    missing = []
    for name, cell in cells.items():
        nets = {node for _, nodes in cell["elements"] for node in nodes}
        internal = {net for net in nets if net not in cell["ports"] and not SUPPLY.match(net)}
        missing.extend((name, net) for net in sorted(internal - loaded_nets(name, library)))
    return missing


# Known answers
def test_case_with_one_unloaded_net():
    assert unloaded_nets(CASES / "netlist_unloaded.sp") == [("chain", "link")]


def test_complete_case_has_no_unloaded_net():
    assert unloaded_nets(CASES / "netlist_complete.sp") == []


def test_small_or_misplaced_loads_do_not_count():
    assert unloaded_nets(CASES / "netlist_weak_loads.sp") == [
        ("pair", "coupled"), ("pair", "small"), ("pair", "to_supply")]


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        unloaded_nets(CASES / "netlist_garbled.sp")


def test_netlist_with_short_element_fails():
    with pytest.raises(NetlistError):
        unloaded_nets(CASES / "netlist_short_element.sp")


def test_call_with_wrong_node_count_fails():
    with pytest.raises(NetlistError):
        unloaded_nets(CASES / "netlist_ports.sp")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        unloaded_nets(CASES / "netlist_absent.sp")


# Project circuits
def test_circuits_are_present():
    names = {path.stem for path in CIRCUITS}
    assert {"bias", "dtc", "pfd", "dapd", "bbpd", "cp", "loop_filter", "vco", "cml2cmos", "mmd",
            "prescaler", "synth"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.stem for path in CIRCUITS])
def test_every_net_carries_a_wire_load(path):
    missing = unloaded_nets(path, CIRCUITS)
    report = ", ".join(f"{cell}.{net}" for cell, net in missing)
    print(f"{path.name}: {len(missing)} nets without a wire load")
    assert not missing, f"{path.name}: no wire load on {report}"
