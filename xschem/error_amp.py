#!/usr/bin/env python3
from sheet import Sheet

AMP = dict(
    pair_w="4u", pair_l="50u",
    load_w="10u", load_l="20u",
    casc_w="10u", casc_l="1u", casc_ng=2,
    vcas_w="4u", vcas_l="10u",
    bias_w="4u", bias_l="4u",
    stage2_w="4u", stage2_l="2u", stage2_ng=1,
    cc_w="55u", cc_l="55u", c1_w="20u", c1_l="20u",
    switch_w="1u", switch_l="0.3u",
    okb_w="0.3u", okb_l="0.5u",
    tie_w="1u", tie_l="0.5u",
    bypass_w="1u", bypass_l="0.13u",
)

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("inp", "in"), ("inn", "in"),
         ("out", "out"), ("ibias", "in"), ("pd", "in"), ("pdb", "in"), ("core_ok", "in")]

WIRE_LOADS = [("o1", "5f"), ("y", "5f"), ("x1", "5f"), ("tail", "5f"), ("out", "10f"), ("ibias", "5f")]


def amp(p):
    s = Sheet("error_amp", PORTS)
    bw, bl = p["bias_w"], p["bias_l"]

    def units(n):
        return f"{n * float(bw[:-1]):g}u"

    # BIAS
    s.group("NMOS bias unit, ibias diode is two units")
    s.mos("nmos", "MNBIAS", units(2), bl, 2, "ibias", "ibias", "VSS")
    s.mos("nmos", "MNTAIL", units(1), bl, 1, "tail", "nbias", "VSS")
    s.mos("nmos", "MNSINK", units(2), bl, 2, "out", "nbias", "sinkfoot")
    s.mos("nmos", "MNVCAS", units(0.5), bl, 1, "vcas", "nbias", "VSS")
    s.group("short and narrow, stacks the sink's leakage from pgate in power-down")
    s.mos("nmos", "MSSINK", "1u", "0.13u", 1, "sinkfoot", "pdb", "VSS")
    s.group("bias filter, ibias follows pgate and would feed the sink forward")
    s.mos("nmos", "MNRF", "0.5u", "50u", 1, "ibias", "pdb", "nbias")
    s.mos("nmos", "MNCF", "25u", "25u", 1, "VSS", "nbias", "VSS")

    # FIRST STAGE
    s.group("input pair, 200 um2 for offset, narrow so gm1 stays below the cascode gm")
    s.mos("nmos", "MN1", p["pair_w"], p["pair_l"], 2, "x1", "inn", "tail")
    s.mos("nmos", "MN2", p["pair_w"], p["pair_l"], 2, "o1", "inp", "tail")
    s.group("PMOS load, 200 um2, long L for first-stage gain")
    s.mos("pmos", "MP3", p["load_w"], p["load_l"], 2, "z1", "x1", "VDD")
    s.mos("pmos", "MP4", p["load_w"], p["load_l"], 2, "y", "x1", "VDD")
    s.group("common gate, Cc returns at y, gm damps the pair")
    s.mos("pmos", "MPC3", p["casc_w"], p["casc_l"], p["casc_ng"], "x1", "vcas", "z1")
    s.mos("pmos", "MPC4", p["casc_w"], p["casc_l"], p["casc_ng"], "o1", "vcas", "y")
    s.group("cascode gate, narrow long diode")
    s.mos("pmos", "MPVCAS", p["vcas_w"], p["vcas_l"], 1, "vcas", "vcas", "VDD")

    # SECOND STAGE
    s.group("second stage, VSG near the load so x1 and o1 sit level")
    s.mos("pmos", "MP5", p["stage2_w"], p["stage2_l"], p["stage2_ng"], "out", "o1", "VDD")
    s.group("Cc from out to y")
    s.cmim("CC", "out", "y", p["cc_w"], p["cc_l"])
    s.group("C1 to VDD, slows the current-buffer pair")
    s.cmim("C1", "VDD", "o1", p["c1_w"], p["c1_l"])

    # POWER DOWN
    s.group("power-down clamps, all bias off")
    sw, sl = p["switch_w"], p["switch_l"]
    for name, net in (("MSBIAS", "ibias"), ("MSNBIAS", "nbias"), ("MSTAIL", "tail")):
        s.mos("nmos", name, sw, sl, 1, net, "pd", "VSS")
    for name, net in (("MSO1", "o1"), ("MSX1", "x1"), ("MSY", "y"), ("MSZ1", "z1"), ("MSVCAS", "vcas")):
        s.mos("pmos", name, sw, sl, 1, net, "pdb", "VDD")

    # HAND-OVER FROM THE START-UP
    s.group("okb for the hand-over ties")
    s.mos("pmos", "MOKI", p["okb_w"], p["okb_l"], 1, "okb", "core_ok", "VDD")
    s.mos("nmos", "MOKN", p["okb_w"], p["okb_l"], 1, "okb", "core_ok", "VSS")
    s.group("o1 on pgate while the core starts")
    s.mos("pmos", "MTOP", p["tie_w"], p["tie_l"], 1, "o1", "core_ok", "out")
    s.mos("nmos", "MTON", p["tie_w"], p["tie_l"], 1, "o1", "okb", "out")
    s.group("x1 on pgate while the core starts, same current density as the mirror")
    s.mos("pmos", "MTXP", p["tie_w"], p["tie_l"], 1, "x1", "core_ok", "out")
    s.mos("nmos", "MTXN", p["tie_w"], p["tie_l"], 1, "x1", "okb", "out")
    s.group("y on z1 so Cc holds its operating charge")
    s.mos("pmos", "MTYP", p["tie_w"], p["tie_l"], 1, "y", "core_ok", "z1")
    s.mos("nmos", "MTYN", p["tie_w"], p["tie_l"], 1, "y", "okb", "z1")
    s.group("filter bypass while starting")
    s.mos("nmos", "MBYP", p["bypass_w"], p["bypass_l"], 1, "nbias", "okb", "ibias")

    s.wire_loads(WIRE_LOADS)
    s.save()


if __name__ == "__main__":
    amp(AMP)
