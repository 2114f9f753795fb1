#!/usr/bin/env python3
from sheet import Sheet

SIZES = {  # w, l, ng
    "MNBIAS": ("2u", "2u", 2), "MNTAIL": ("1u", "2u", 1), "MNSINK": ("20u", "2u", 20),
    "MNTAILSW": ("1u", "0.13u", 1),
    "MNINP": ("15u", "10u", 3), "MNINN": ("15u", "10u", 3),
    "MPDIODE": ("7.2u", "6u", 1), "MPLOAD": ("7.2u", "6u", 1),
    "MPOUT": ("40u", "0.5u", 8), "MPSER": ("3.36u", "0.3u", 1), "MPPDOUTP": ("0.3u", "0.3u", 1),
    "MPOUTB": ("97u", "0.5u", 19),
    "MPBSER": ("8u", "0.3u", 2), "MPBPARK": ("0.3u", "0.3u", 1),
    "MNSINKB": ("60u", "2u", 60),
    "MPOSW": ("4u", "0.5u", 1),
    "MPDSW": ("4u", "0.13u", 1), "MPOPARK": ("0.3u", "1u", 1),
    "MNBSW": ("0.5u", "0.13u", 1), "MNBPARK": ("0.3u", "1u", 1), "MNDSW": ("4u", "0.13u", 1),
    "MNDPARK": ("0.3u", "0.5u", 1),
    "MPINV1": ("1u", "0.13u", 1), "MNINV1": ("0.5u", "0.13u", 1), "MPINV2": ("1u", "0.3u", 1),
    "MNINV2": ("0.5u", "0.13u", 1),
    "MNSENSE": ("2u", "2u", 2), "MPSENSE": ("0.15u", "20u", 1), "MNSENSEPD": ("0.3u", "0.13u", 1),
    "MPSINV": ("0.3u", "0.3u", 1), "MNSINV": ("0.3u", "0.13u", 1), "MPHOLD": ("0.3u", "1u", 1),
    "MNPDBIAS": ("0.5u", "0.13u", 1), "MPPDTAIL": ("0.5u", "0.13u", 1), "MPPDX": ("0.3u", "1u", 1),
    "MPPDMIR": ("0.5u", "0.13u", 1),
    "RZ": ("1u", "4u", 4),  # w, l, units
    "CC": ("58u", "58u", 1),
}

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out"),
         ("ibias", "in"), ("fastchg", "in"), ("pd", "in"), ("pdb", "in")]

# heading, then name, kind, pins (D G S B), reason
SECTIONS = [
    ("bias mirror, ibias diode is two units", [
        ("MNBIAS", "nmos", "ibias ibias VSS VSS", "diode for ibias, two units"),
        ("MNTAIL", "nmos", "tailfoot ibias VSS VSS", "one unit, half of ibias"),
        ("MNSINK", "nmos", "out ibias VSS VSS", "twenty units, 23 uA sink"),
        ("MNTAILSW", "nmos", "tail pdb tailfoot VSS", "short, stacks tail leakage in power-down"),
    ]),
    ("input pair, 150 um2 each against offset on VREF", [
        ("MNINP", "nmos", "x inp tail VSS", "150 um2 for offset, weak inversion at 0.6 V"),
        ("MNINN", "nmos", "mirror inn tail VSS", "matches MNINP"),
    ]),
    ("PMOS load, same density as MPOUT so x and mirror sit level", [
        ("MPDIODE", "pmos", "mirror mirror VDD VDD", "43 um2 for offset, VSG of MPOUT"),
        ("MPLOAD", "pmos", "x mirror VDD VDD", "matches MPDIODE"),
    ]),
    ("output stage, gm near 0.5 mS for 100 pF", [
        ("MPOUT", "pmos", "outp x VDD VDD", "moderate inversion, gm near 0.5 mS"),
        ("MPSER", "pmos", "out pd outp VDD", "MPBSER scaled, equal drop keeps density"),
        ("MPPDOUTP", "pmos", "outp pdb VDD VDD", "weak, stack node to VDD"),
    ]),
    ("boost fingers of the output stage alone, at the normal density", [
        ("MPOUTB", "pmos", "obp oboost VDD VDD", "MPOUT density with 25 uA sink and 6 uA load"),
        ("MPBSER", "pmos", "obout fastchg_b obp VDD", "stacks MPOUTB leakage, drop under 0.15 V"),
        ("MPBPARK", "pmos", "obp fastchg_d VDD VDD", "weak, idle drain to VDD"),
    ]),
    ("boost sink, drain isolated by MNDSW; the first stage is not boosted, so its tail never steps under vbg", [
        ("MNSINKB", "nmos", "obout nboost VSS VSS", "sixty units, matches MPOUTB"),
    ]),
    ("boost switches, park pulls of 1u length set the release timing", [
        ("MPOSW", "pmos", "oboost fastchg_b x VDD", "its charge on x offsets the mirror transient at release"),
        ("MPDSW", "pmos", "obout fastchg_b out VDD", "matches MNDSW, keeps obout on out until MPBSER opens"),
        ("MPOPARK", "pmos", "oboost fastchg_d VDD VDD", "weak, after MPOSW opens"),
    ]),
    ("boost switches, MNDSW opens first on the raw fastchg edge", [
        ("MNBSW", "nmos", "nboost fastchg ibias VSS", "small, little charge on ibias"),
        ("MNBPARK", "nmos", "nboost fastchg_b VSS VSS", "weak, tail off with the load"),
        ("MNDSW", "nmos", "obout fastchg out VSS", "small, little charge on out"),
        ("MNDPARK", "nmos", "obout fastchg_b VSS VSS", "weak, parks isolated drains"),
    ]),
    ("fastchg complement and delayed copy", [
        ("MPINV1", "pmos", "fastchg_b fastchg VDD VDD", "minimum inverter"),
        ("MNINV1", "nmos", "fastchg_b fastchg VSS VSS", "minimum inverter"),
        ("MPINV2", "pmos", "fastchg_d fastchg_b VDD VDD", "0.3u against leakage"),
        ("MNINV2", "nmos", "fastchg_d fastchg_b VSS VSS", "minimum inverter"),
    ]),
    ("bias detector, MPHOLD keeps MPOUT off until ibias flows", [
        ("MNSENSE", "nmos", "sense ibias VSS VSS", "mirrors the ibias diode one to one"),
        ("MPSENSE", "pmos", "sense pd VDD VDD", "long, 0.13 to 0.29 uA sets the trip"),
        ("MNSENSEPD", "nmos", "sense pd VSS VSS", "sense low in power-down"),
        ("MPSINV", "pmos", "hold sense VDD VDD", "0.3u against leakage"),
        ("MNSINV", "nmos", "hold sense VSS VSS", "short NMOS leaks least"),
        ("MPHOLD", "pmos", "x hold VDD VDD", "long, under 1 nA into x at fast_hot"),
    ]),
    ("power-down clamps, tail to VDD keeps the pair out of leakage", [
        ("MNPDBIAS", "nmos", "ibias pd VSS VSS", "minimum switch"),
        ("MPPDTAIL", "pmos", "tail pdb VDD VDD", "minimum switch"),
        ("MPPDX", "pmos", "x pdb VDD VDD", "long, like MPHOLD"),
        ("MPPDMIR", "pmos", "mirror pdb VDD VDD", "minimum switch"),
    ]),
]

WIRE_LOADS = [("x", "10f"), ("mirror", "5f"), ("tail", "5f"), ("ibias", "10f"),
              ("nboost", "5f"), ("obout", "5f"), ("oboost", "5f"),
              ("obp", "5f"), ("outp", "5f"), ("sense", "2f")]


def output_buffer(sizes):
    s = Sheet("output_buffer", PORTS)
    for heading, devices in SECTIONS:
        s.section(heading)
        for name, kind, pins, reason in devices:
            w, l, ng = sizes[name]
            s.group(reason)
            s.mos(kind, name, w, l, ng, *pins.split())

    # COMPENSATION
    s.section("Miller compensation")
    w, l, units = sizes["RZ"]
    s.group(f"nulling resistor near 2/gm2, {units} rppd units")
    nets = ["x"] + [f"rz{i}" for i in range(1, units)] + ["comp"]
    for i in range(units):
        s.rppd(f"RZ{i + 1}", nets[i], nets[i + 1], w, l)
    w, l, _ = sizes["CC"]
    s.group("Cc near 5 pF, sets GBW near 350 kHz")
    s.cmim("CC", "comp", "out", w, l)

    s.wire_loads(WIRE_LOADS, columns=11)
    s.save()


if __name__ == "__main__":
    output_buffer(SIZES)
