import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bandgap_core", "error_amp", "startup", "power_down", "output_buffer"]


def instances(cell):
    netlist = ROOT / "build" / f"{cell}.spice"
    if not netlist.exists():
        raise AssertionError(f"{netlist} is missing: run make netlists first")
    lines = [line.split() for line in netlist.read_text().splitlines()]
    return {words[0]: words[1:] for words in lines if words and words[0][0] in "Xx"}


def units(devices, name):
    pattern = re.compile(rf"^{re.escape(name)}\[(\d+)\]$")
    return {int(match.group(1)): pins for device, pins in devices.items() if (match := pattern.match(device))}


def walk(chain, top, bottom):
    """Units of a series string from top to bottom, failing on a branch or a gap."""
    by_plus = {pins[0]: pins[1] for pins in chain.values()}
    if len(by_plus) != len(chain):
        raise AssertionError("two units share a plus node")
    node, count = top, 0
    while node != bottom:
        if node not in by_plus:
            raise AssertionError(f"the string breaks at {node}")
        node, count = by_plus[node], count + 1
    if count != len(chain):
        raise AssertionError(f"{len(chain) - count} units lie off the string")
    return count


# ARRAYS
@pytest.mark.parametrize("name, count, pins", [
    ("XQ1", 16, ["a", "a", "VSS", "VSS"]),
    ("XQ2", 128, ["c2", "c2", "VSS", "VSS"]),
])
def test_emitter_arrays_are_one_instance_a_unit(name, count, pins):
    array = units(instances("bandgap_core"), name)
    assert sorted(array) == list(range(count))
    assert all(connection[:4] == pins for connection in array.values())


@pytest.mark.parametrize("name, top, bottom, count", [
    ("XR1", "b", "c2", 12),
    ("XR2A", "a", "VSS", 98),
    ("XR2B", "b", "VSS", 98),
    ("XR3", "vbg", "VSS", 56),
])
def test_core_strings(name, top, bottom, count):
    assert walk(units(instances("bandgap_core"), name), top, bottom) == count


def test_string_walk_finds_a_gap_and_a_stray_unit():
    chain = {"X[0]": ["top", "n1"], "X[1]": ["n1", "bottom"]}
    assert walk(chain, "top", "bottom") == 2
    with pytest.raises(AssertionError):
        walk({"X[0]": ["top", "n1"], "X[1]": ["n2", "bottom"]}, "top", "bottom")
    with pytest.raises(AssertionError):
        walk(dict(chain, **{"X[2]": ["n5", "n6"]}), "top", "bottom")


# SHEETS
@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_its_subcircuit_and_devices(cell):
    devices = instances(cell)
    assert devices, f"{cell}: no devices"
    text = (ROOT / "build" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} ", text, re.MULTILINE)
