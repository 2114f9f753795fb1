#!/usr/bin/env python3
from sheet import Sheet

CORE = dict(
    mirror_w="20u", mirror_l="10u", mirror_ng=4,
    q1_units=16, q2_units=128,
    res_w="1u", res_l="17u",
    r1_units=12, r2_units=98, r3_units=56,
)

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("pgate", "in"), ("a", "out"),
         ("b", "out"), ("vbg", "out"), ("ibuf", "out")]


def core(p):
    s = Sheet("bandgap_core", PORTS)

    # MIRROR
    s.group("PMOS mirror, 200 um2, gm/Id near 10, long L against Early effect")
    for name, drain in (("MA", "a"), ("MB", "b"), ("MOUT", "vbg"), ("MBUF", "ibuf")):
        s.mos("pmos", name, p["mirror_w"], p["mirror_l"], p["mirror_ng"], drain, "pgate", "VDD")

    # BIPOLARS
    s.group(f"Q1, {p['q1_units']} npn13G2 units, one instance each for area mismatch", columns=16)
    for i in range(p["q1_units"]):
        s.npn(f"Q1_{i}", "a", "a", "VSS")
    s.group(f"Q2, {p['q2_units']} units for the 1:8 emitter ratio", columns=16)
    for i in range(p["q2_units"]):
        s.npn(f"Q2_{i}", "c2", "c2", "VSS")

    # RESISTORS
    chains = (
        ("R1_", "r1_", "b", "c2", p["r1_units"], "R1 PTAT, one rppd unit size for R1 R2 R3 so they interdigitate"),
        ("R2A_", "r2a_", "a", "VSS", p["r2_units"], "R2a, same units as R1"),
        ("R2B_", "r2b_", "b", "VSS", p["r2_units"], "R2b, same units as R1"),
        ("R3_", "r3_", "vbg", "VSS", p["r3_units"], "R3 sets VREF, same units as R1"),
    )
    for prefix, node, top, bottom, units, reason in chains:
        s.group(reason, columns=40)
        s.chain(prefix, node, top, bottom, units, p["res_w"], p["res_l"])

    s.save()


if __name__ == "__main__":
    core(CORE)
