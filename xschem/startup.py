#!/usr/bin/env python3
from sheet import Sheet

START = dict(
    copy_w="2.5u", copy_l="10u", rep_units=74, rep_w="0.5u", rep_l="85u",
    rep_taps=(18, 36, 54), clamp_w="0.5u", clamp_l="0.13u",
    bias_w="0.5u", bias_l="10u", diode_w="1u", tail_w="0.5u", tail_l="4u", pair_w="2u", pair_l="1u",
    load_w="1u", load_l="1u", gain_w="4u",
    pu_w="0.15u", pu_l="20u", enable_w="0.5u", enable_l="0.5u",
    delay_w="0.15u", delay_l="10u", delay_units=20, delay_c="20u", set_w="0.5u", reset_w="0.5u", cap_w="13u",
    logic_w="0.3u", logic_wp="0.6u", logic_l="0.13u",
    pre_w="40u", pre_l="10u", pre_ng=8, pre_units=60, pre_res_w="1u", pre_res_l="17u",
    switch_w="2u", gate_w="16u", switch_l="0.13u", leak_w="0.5u", foot_w="1u", park_w="0.3u",
    copy_units=16, twin_units=32, twin_res_units=19, twin_w="1u", twin2_w="2u", twin_l="4u",
    err_c="10u", floor_w="12u", pull_w="2u", pull_l="1u", deg_units=22,
)

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("pgate", "inout"), ("a", "in"),
         ("KICK", "in"), ("pd", "in"), ("pdb", "in"), ("core_ok", "out")]

WIRE_LOADS = [("CW0", "rep"), ("CW1", "out"), ("CW3", "xa"), ("CW4", "xr"), ("CW5", "tail"), ("CW7", "core_ok")]


def startup(p):
    s = Sheet("startup", PORTS)

    # REPLICA OF R2
    s.group("one eighth of a mirror device, same L")
    s.mos("pmos", "MCOPY", p["copy_w"], p["copy_l"], 1, "rep", "pgate", "VDD")
    s.group(f"replica, {p['rep_units']} rppd units, 0.94 of 8 times R2, so a dead core reads below a "
            "and a core whose Q1 carries a twentieth of the branch reads running",
            columns=24)
    s.chain("RREP", "r", "rep", "VSS", p["rep_units"], p["rep_w"], p["rep_l"])
    s.group("replica to VSS in power-down at its top and every 18 units, so a 100 ns pulse "
            "empties it, short against leakage at 125 C")
    s.mos("nmos", "MRCL", p["clamp_w"], p["clamp_l"], 1, "rep", "pd", "VSS")
    for tap in p["rep_taps"]:
        s.mos("nmos", f"MRCL{tap}", p["clamp_w"], p["clamp_l"], 1, f"r{tap}", "pd", "VSS")

    # COMPARATOR, a AGAINST rep
    s.group("bias copy near 60 nA, so the start-up draws under 0.5 uA once the core runs")
    s.mos("pmos", "MBIAS", p["bias_w"], p["bias_l"], 1, "nb", "pgate", "VDD")
    s.group("tail mirror 2 to 1, long L")
    s.mos("nmos", "MNB", p["diode_w"], p["tail_l"], 1, "nb", "nb", "VSS")
    s.mos("nmos", "MNT", p["tail_w"], p["tail_l"], 1, "tail", "nb", "tfoot")
    s.group("input pair, weak inversion, gate only on a")
    s.mos("nmos", "MNA", p["pair_w"], p["pair_l"], 1, "xa", "a", "tail")
    s.mos("nmos", "MNR", p["pair_w"], p["pair_l"], 1, "xr", "rep", "tail")
    s.group("load diodes, short for speed")
    s.mos("pmos", "MPA", p["load_w"], p["load_l"], 1, "xa", "xa", "VDD")
    s.mos("pmos", "MPR", p["load_w"], p["load_l"], 1, "xr", "xr", "VDD")
    s.group("a side sources into out, 1 to 4 so out slews fast")
    s.mos("pmos", "MPA2", p["gain_w"], p["load_l"], 1, "out", "xa", "VDD")
    s.group("rep side mirrored down")
    s.mos("pmos", "MPR2", p["load_w"], p["load_l"], 1, "xm", "xr", "VDD")
    s.mos("nmos", "MNM", p["load_w"], p["load_l"], 1, "xm", "xm", "VSS")
    s.group("rep side sinks from out, 1 to 4")
    s.mos("nmos", "MNM2", p["gain_w"], p["load_l"], 1, "out", "xm", "m2foot")
    s.group("stacks its leakage from out, held high in power-down")
    s.mos("nmos", "MSM2", p["leak_w"], p["switch_l"], 1, "m2foot", "pdb", "VSS")

    # COMPARATOR IN POWER-DOWN
    s.group("nb and xm to VSS in power-down")
    s.mos("nmos", "MCNB", p["clamp_w"], p["clamp_l"], 1, "nb", "pd", "VSS")
    s.mos("nmos", "MCXM", p["clamp_w"], p["clamp_l"], 1, "xm", "pd", "VSS")
    s.group("tail, xa and xr to VDD, so the pair, which leaks most at this length, sees no voltage")
    s.mos("pmos", "MCT", p["park_w"], p["switch_l"], 1, "tail", "pdb", "VDD")
    s.mos("pmos", "MCXA", p["park_w"], p["switch_l"], 1, "xa", "pdb", "VDD")
    s.mos("pmos", "MCXR", p["park_w"], p["switch_l"], 1, "xr", "pdb", "VDD")
    s.group("short switch under the tail, stacks its leakage in power-down")
    s.mos("nmos", "MST", p["leak_w"], p["switch_l"], 1, "tfoot", "pdb", "VSS")
    s.group("stack node and delay source to VDD in power-down")
    s.mos("pmos", "MCMF", p["park_w"], p["switch_l"], 1, "m2foot", "pdb", "VDD")
    s.mos("pmos", "MCDS", p["park_w"], p["switch_l"], 1, "ds", "pdb", "VDD")

    # DEFAULT TO DEAD
    s.group("off in power-down")
    s.mos("pmos", "MPE", p["enable_w"], p["enable_l"], 1, "pu", "pd", "VDD")
    s.group("weak pull-up that fades as rep rises, so out reads dead when no current flows, "
            "long to match the halved tail")
    s.mos("pmos", "MPU", p["pu_w"], p["pu_l"], 1, "out", "rep", "pu")
    s.group("comparator output to dead in power-down")
    s.mos("pmos", "MOCL", p["enable_w"], p["enable_l"], 1, "out", "pdb", "VDD")

    # core_ok DELAY
    s.group("starved charge, core_ok about 0.3 us after the comparator, since y tied to z1 keeps Cc charged")
    s.mos("pmos", "MDS1", p["delay_w"], p["delay_l"], 1, "ds", "pd", "VDD")
    s.group("charge while the comparator says running")
    s.mos("pmos", "MDS2", p["logic_w"], p["logic_l"], 1, "d", "out", "ds")
    s.group("fast reset when the core drops out")
    s.mos("nmos", "MDN", p["reset_w"], p["logic_l"], 1, "d", "out", "VSS")
    s.group("delay capacitor, MIM since a gate of this area leaks 180 nA at fast_hot")
    s.cmim("CD", "d", "VSS", p["cap_w"], p["cap_w"])
    s.group("square up core_ok")
    s.inverter("MDI1", "di", "d", p["logic_w"], p["logic_w"], p["logic_l"])
    s.inverter("MDI2", "core_ok", "di", p["logic_w"], p["logic_w"], p["logic_l"])
    s.group("okb")
    s.inverter("MOK", "okb", "core_ok", p["logic_wp"], p["logic_w"], p["logic_l"])

    # RELEASE OF THE PRE-BIAS
    s.group(f"twin of the amplifier's release delay, {p['delay_units']} units into 0.6 pF, so the "
            "pre-bias lets go of pgate when the amplifier's o1 and y do", columns=10)
    s.release_delay("dl", p["delay_units"], p["rep_w"], p["rep_l"], p["delay_c"], p["set_w"],
                    p["logic_w"], p["logic_l"])

    # PRE-BIAS OF pgate
    s.group("pre-bias diode, two mirror units at the core density")
    s.mos("pmos", "MPRE", p["pre_w"], p["pre_l"], p["pre_ng"], "pre", "pre", "VDD")
    s.group(f"{p['pre_units']} units from VDD land below the operating point even at 1.32 V, "
            "the servo adds the rest", columns=16)
    s.chain("RPRE", "p", "pre", "pen", p["pre_units"], p["pre_res_w"], p["pre_res_l"])
    s.group("pre-bias on only while starting, off in power-down, MPEN2 short against leakage at 125 C")
    s.mos("nmos", "MPEN1", p["switch_w"], p["switch_l"], 1, "pen", "okdb", "pen2")
    s.mos("nmos", "MPEN2", p["foot_w"], p["switch_l"], 1, "pen2", "pdb", "VSS")
    s.group("string end to VDD while off, so no node of it floats")
    s.mos("pmos", "MPCL1", p["leak_w"], p["switch_l"], 1, "pen", "okdb", "VDD")
    s.mos("pmos", "MPCL2", p["leak_w"], p["switch_l"], 1, "pen", "pdb", "VDD")
    s.group("pre-bias onto pgate, wide since both devices sit near threshold at slow_cold")
    s.mos("nmos", "MTGN", p["gate_w"], p["switch_l"], 1, "pgate", "okdb", "pre")
    s.mos("pmos", "MTGP", p["gate_w"], p["switch_l"], 1, "pgate", "okd", "pre")

    # SERVO ON THE CORE'S OPERATING POINT
    s.group(f"copy of Q1, {p['copy_units']} units on a", columns=8)
    for k in range(p["copy_units"]):
        s.npn(f"QCOPY{k}", "err", "a", "ecopy")
    s.group(f"twin of Q2, {p['twin_units']} units on a over {p['twin_res_units']} R1 units, carries half "
            "the copy's current a few percent below the core's operating point", columns=16)
    for k in range(p["twin_units"]):
        s.npn(f"QTWIN{k}", "twin", "a", "etwin")
    s.chain("RTWIN", "tw", "etwin", "twinfoot", p["twin_res_units"], p["pre_res_w"], p["pre_res_l"])
    s.group("emitter feet, open from core_ok while the amplifier is still tied, "
            "so the step this puts on a has settled by the hand-over")
    s.mos("nmos", "MFOOTC", p["foot_w"], p["switch_l"], 1, "ecopy", "okb", "VSS")
    s.mos("nmos", "MFOOTT", p["foot_w"], p["switch_l"], 1, "twinfoot", "okb", "VSS")
    s.group("twin current doubled onto err against the copy")
    s.mos("pmos", "MTWIN", p["twin_w"], p["twin_l"], 1, "twin", "twin", "VDD")
    s.mos("pmos", "MTWIN2", p["twin2_w"], p["twin_l"], 2, "err", "twin", "VDD")
    s.group("integrator")
    s.cmim("CERR", "err", "VSS", p["err_c"], p["err_c"])
    s.group("floor of two diodes less a follower, so err starts near the pull's threshold instead of VSS")
    s.mos("pmos", "MFLB1", p["pu_w"], p["pu_l"], 1, "floorbias", "pd", "VDD")
    s.mos("pmos", "MFLB2", p["pu_w"], p["pu_l"], 1, "floor", "okd", "floorbias")
    s.mos("nmos", "MFLOOR1", p["floor_w"], p["pull_l"], 1, "floor", "floor", "floormid")
    s.mos("nmos", "MFLOOR2", p["floor_w"], p["pull_l"], 1, "floormid", "floormid", "VSS")
    s.mos("nmos", "MFOLLOW", p["pull_w"], p["pull_l"], 1, "floorbias", "floor", "err")
    s.group("floor nodes to VSS in power-down, so none floats at -40 C")
    s.mos("nmos", "MCFLOOR1", p["leak_w"], p["switch_l"], 1, "floor", "pd", "VSS")
    s.mos("nmos", "MCFLOOR2", p["leak_w"], p["switch_l"], 1, "floormid", "pd", "VSS")
    s.mos("nmos", "MCFLOOR3", p["leak_w"], p["switch_l"], 1, "floorbias", "pd", "VSS")
    s.group("degenerated pull on pre, adds to the string")
    s.mos("nmos", "MPULL", p["pull_w"], p["pull_l"], 1, "pre", "err", "pullsource")
    s.chain("RDEG", "dg", "pullsource", "pen", p["deg_units"], p["pre_res_w"], p["pre_res_l"])
    s.group("twin to VDD from core_ok, so err holds until the hand-over")
    s.mos("pmos", "MCTWIN1", p["leak_w"], p["switch_l"], 1, "twin", "okb", "VDD")
    s.mos("pmos", "MCTWIN2", p["leak_w"], p["switch_l"], 1, "twin", "pdb", "VDD")
    s.group("err to VSS in power-down only, since a collector driven once the amplifier runs "
            "kicks a through its junction")
    s.mos("nmos", "MCERR", p["leak_w"], p["switch_l"], 1, "err", "pd", "VSS")

    s.group("estimated wire loads")
    for name, net in WIRE_LOADS:
        s.wire_load(name, net, "5f")
    s.save()


if __name__ == "__main__":
    startup(START)
