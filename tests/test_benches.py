from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Macro pins as the leakage bench drives them, and its probes put back on their nets.
PINS = {"vdd": "VDD", "0": "VSS", "pd": "PD", "kick": "KICK", "fastchg": "FASTCHG", "vref": "VREF"}
PROBES = {"pgate_startup": "pgate", "a_startup": "a"}


def instances(text, nets=None):
    """Block instances (name, nodes, cell) of a netlist, nets renamed by the map."""
    nets = nets or {}
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and not words[-1].startswith("sg13g2_"):
            nodes = tuple(nets.get(node, node) for node in words[1:-1])
            found.add((words[0].lower(), nodes, words[-1]))
    return found


def macro_blocks():
    text = (ROOT / "netlist" / "safestartref.spice").read_text()
    body = text[text.index(".subckt safestartref"):text.index(".ends")]
    return instances("\n".join(body.splitlines()[1:]))


def bench_blocks(text):
    return instances(text, {**PINS, **PROBES})


def test_leakage_bench_joins_the_blocks_as_the_macro_does():
    bench = (ROOT / "benches" / "startup_leakage.sp").read_text()
    assert bench_blocks(bench) == macro_blocks()


def test_a_block_joined_otherwise_is_seen():
    bench = (ROOT / "benches" / "startup_leakage.sp").read_text()
    wrong = bench.replace("xbuf vdd 0 vbg vref vref ibuf", "xbuf vdd 0 vbg vref vref pgate")
    assert wrong != bench
    assert bench_blocks(wrong) != macro_blocks()


def test_missing_macro_block_is_seen():
    bench = (ROOT / "benches" / "startup_leakage.sp").read_text()
    dropped = "\n".join(line for line in bench.splitlines() if not line.startswith("xpdn"))
    assert bench_blocks(dropped) != macro_blocks()
