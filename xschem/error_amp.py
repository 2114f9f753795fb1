#!/usr/bin/env python3
from sheet import Sheet

AMP = dict(
    pair_w="20u", pair_l="20u", pair_ng=2,
    degeneration_units=10, degeneration_w="1u", degeneration_l="68u",
    load_w="7u", load_l="14u", load_ng=2,
    casc_w="20u", casc_l="1u", casc_ng=2,
    reference_units=100, string_w="0.5u", string_l="85u",
    bias_w="4u", bias_l="4u",
    stage2_w="4u", stage2_l="2u", stage2_ng=1,
    cc_w="32u", cc_l="32u",
    delay_units=20, delay_c="20u",
    switch_w="1u", switch_l="0.3u",
    okb_w="0.3u", okb_l="0.5u",
    tie_w="1u", tie_l="0.5u",
    logic_w="0.3u", logic_l="0.13u", set_w="0.5u",
)

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("inp", "in"), ("inn", "in"),
         ("out", "out"), ("pd", "in"), ("pdb", "in"), ("core_ok", "in")]


def amp(p):
    s = Sheet("error_amp", PORTS)
    bw, bl = p["bias_w"], p["bias_l"]
    sw, sl = p["switch_w"], p["switch_l"]

    def units(n):
        return f"{n * float(bw[:-1]):g}u"

    # BIAS REFERENCE
    s.group("reference off in power-down")
    s.mos("pmos", "MPREN", sw, sl, 1, "rtop", "pd", "VDD")
    s.group(f"{p['reference_units']} units from VDD set about 0.28 uA, so the amplifier's bias "
            "does not follow pgate", columns=25)
    s.chain("RREF", "r", "rtop", "nref", p["reference_units"], p["string_w"], p["string_l"])
    s.group("reference diode, a quarter of a bias unit")
    s.mos("nmos", "MNREF", units(0.25), bl, 1, "nref", "nref", "VSS")
    s.group("tail four and sink eight times the reference")
    s.mos("nmos", "MNTAIL", units(1), bl, 1, "tailfoot", "nref", "VSS")
    s.mos("nmos", "MNSINK", units(2), bl, 2, "out", "nref", "sinkfoot")
    s.group("short and narrow, stack the sink's leakage from pgate and the tail's from VDD in power-down")
    s.mos("nmos", "MSSINK", "1u", "0.13u", 1, "sinkfoot", "pdb", "VSS")
    s.mos("nmos", "MSTAILS", "1u", "0.13u", 1, "tail", "pdb", "tailfoot")

    # FIRST STAGE
    s.group("input pair, 400 um2 for offset, wide so its VGS leaves the tail 0.19 V at slow and hot")
    s.mos("nmos", "MN1", p["pair_w"], p["pair_l"], p["pair_ng"], "x1", "inn", "s1")
    s.mos("nmos", "MN2", p["pair_w"], p["pair_l"], p["pair_ng"], "o1", "inp", "s2")
    s.group("degeneration, 180 kohm a side holds gm1 near 4 uS, well below the common-gate gm",
            columns=p["degeneration_units"])
    for side in ("1", "2"):
        s.chain(f"RS{side}_", f"s{side}_", f"s{side}", "tail", p["degeneration_units"],
                p["degeneration_w"], p["degeneration_l"])
    s.group("PMOS load at the mirror's current density, 14 um puts the mirror pole near 500 kHz")
    s.mos("pmos", "MP3", p["load_w"], p["load_l"], p["load_ng"], "z1", "x1", "VDD")
    s.mos("pmos", "MP4", p["load_w"], p["load_l"], p["load_ng"], "y", "x1", "VDD")
    s.group("common gate on x1, wide so MP4 keeps 0.13 V, Cc returns at y, gm damps the pair")
    s.mos("pmos", "MPC3", p["casc_w"], p["casc_l"], p["casc_ng"], "x1", "x1", "z1")
    s.mos("pmos", "MPC4", p["casc_w"], p["casc_l"], p["casc_ng"], "o1", "x1", "y")

    # SECOND STAGE
    s.group("second stage at the load's current density, so o1 sits at x1 and pgate")
    s.mos("pmos", "MP5", p["stage2_w"], p["stage2_l"], p["stage2_ng"], "out", "o1", "VDD")
    s.group("Cc from out to y, crossover near 380 kHz at typical")
    s.cmim("CC", "out", "y", p["cc_w"], p["cc_l"])

    # POWER DOWN
    s.group("power-down clamps, all bias off, the tail at VDD so the wide pair has no drain voltage to leak on")
    s.mos("nmos", "MSREF", sw, sl, 1, "nref", "pd", "VSS")
    for name, net in (("MSO1", "o1"), ("MSX1", "x1"), ("MSY", "y"), ("MSZ1", "z1"), ("MSTAIL", "tail")):
        s.mos("pmos", name, sw, sl, 1, net, "pdb", "VDD")

    # HAND-OVER FROM THE START-UP
    s.group("okb for the hand-over ties")
    s.inverter("MOK", "okb", "core_ok", p["okb_w"], p["okb_w"], p["okb_l"])
    s.group("x1 on pgate while the core starts, released first")
    s.mos("pmos", "MTXP", p["tie_w"], p["tie_l"], 1, "x1", "core_ok", "out")
    s.mos("nmos", "MTXN", p["tie_w"], p["tie_l"], 1, "x1", "okb", "out")
    s.group(f"release delay near 0.3 us, {p['delay_units']} units into 0.6 pF", columns=10)
    s.release_delay("d", p["delay_units"], p["string_w"], p["string_l"], p["delay_c"], p["set_w"],
                    p["logic_w"], p["logic_l"])
    s.group("o1 on pgate until x1 has settled")
    s.mos("pmos", "MTOP", p["tie_w"], p["tie_l"], 1, "o1", "okd", "out")
    s.mos("nmos", "MTON", p["tie_w"], p["tie_l"], 1, "o1", "okdb", "out")
    s.group("y on z1 so Cc holds its operating charge")
    s.mos("pmos", "MTYP", p["tie_w"], p["tie_l"], 1, "y", "okd", "z1")
    s.mos("nmos", "MTYN", p["tie_w"], p["tie_l"], 1, "y", "okdb", "z1")

    s.save()


if __name__ == "__main__":
    amp(AMP)
