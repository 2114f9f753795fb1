#!/usr/bin/env python3
from sheet import Sheet

SIZES = {  # w, l, ng
    "MNBIAS": ("2u", "2u", 2), "MNTAIL": ("1u", "2u", 1), "MNSINK": ("20u", "2u", 20),
    "MNTAILSW": ("1u", "0.13u", 1),
    "MNINP": ("15u", "10u", 3), "MNINN": ("15u", "10u", 3),
    "MPDIODE": ("7.2u", "6u", 1), "MPLOAD": ("7.2u", "6u", 1),
    "MPOUT": ("40u", "0.5u", 8), "MPSER": ("3.36u", "0.3u", 1), "MPPDOUTP": ("0.3u", "0.3u", 1),
    "MNTAILS": ("2u", "2u", 2),
    "MNINPS": ("2u", "1u", 1), "MNINNS": ("2u", "1u", 1),
    "MPDIODES": ("2u", "2u", 1), "MPMIRS": ("4u", "2u", 2),
    "MPRECT": ("1u", "2u", 1), "MPCOPY": ("1u", "2u", 1),
    "MNSDIODE": ("0.3u", "0.13u", 1), "MNSBLEED": ("0.15u", "10u", 1),
    "MNSOUT": ("2u", "0.13u", 1), "MNSOUT2": ("2u", "0.13u", 1), "MNSSW": ("2u", "0.13u", 1),
    "MPGSW": ("0.5u", "0.13u", 1), "MPGDUMMY": ("0.25u", "0.13u", 1), "MNGPARK": ("0.3u", "1u", 1),
    "MNGSWN": ("0.3u", "0.13u", 1), "MPGSWN": ("0.5u", "0.13u", 1), "MNGPARKN": ("0.3u", "1u", 1),
    "MNBSW": ("0.3u", "0.13u", 1), "MNBDUMMY": ("0.15u", "0.13u", 1), "MNBPARK": ("0.3u", "1u", 1),
    "MPINV1": ("1u", "0.13u", 1), "MNINV1": ("0.5u", "0.13u", 1),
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
        ("MPSER", "pmos", "out pd outp VDD", "off in power-down, drop near 0.17 V"),
        ("MPPDOUTP", "pmos", "outp pdb VDD VDD", "weak, stack node to VDD"),
    ]),
    ("slew enhancer, a pair whose mirror is two to one, so its output is off within 25 to 40 mV of balance", [
        ("MNTAILS", "nmos", "stail nboost VSS VSS", "two units, on only with FASTCHG"),
        ("MNINPS", "nmos", "srect gslew stail VSS", "2 um2, its offset only moves the threshold"),
        ("MNINNS", "nmos", "sdiode gslewn stail VSS", "matches MNINPS"),
        ("MPDIODES", "pmos", "sdiode sdiode VDD VDD", "one unit"),
        ("MPMIRS", "pmos", "srect sdiode VDD VDD", "two units, holds srect at VDD near balance"),
        ("MPRECT", "pmos", "srect srect VDD VDD", "takes the excess of MNINPS, narrow against leakage"),
        ("MPCOPY", "pmos", "ssink srect VDD VDD", "matches MPRECT"),
        ("MNSDIODE", "nmos", "ssink ssink VSS VSS", "short, leaks least at fast_hot"),
        ("MNSBLEED", "nmos", "ssink ibias VSS VSS", "50 to 85 nA, holds ssink at VSS against MPCOPY leakage"),
        ("MNSOUT", "nmos", "x ssink smid VSS", "stacked with MNSOUT2, 3.5 nA out of x at fast_hot"),
        ("MNSOUT2", "nmos", "smid ssink sfoot VSS", "5 uA out of x at 150 mV of error"),
        ("MNSSW", "nmos", "sfoot fastchg VSS VSS", "third in the stack without FASTCHG"),
    ]),
    ("slew enhancer gates, parked on fastchg so the parks are reverse biased while boosted", [
        ("MPGSW", "pmos", "gslew fastchg_b inp VDD", "PMOS alone, no leakage from vbg when off"),
        ("MPGDUMMY", "pmos", "inp fastchg inp VDD", "half of MPGSW, takes back its charge on vbg"),
        ("MNGPARK", "nmos", "gslew fastchg_b fastchg VSS", "long, on after MPGSW opens"),
        ("MNGSWN", "nmos", "gslewn fastchg inn VSS", "small, VREF is driven"),
        ("MPGSWN", "pmos", "gslewn fastchg_b inn VDD", "matches MPGSW"),
        ("MNGPARKN", "nmos", "gslewn fastchg_b fastchg VSS", "matches MNGPARK"),
    ]),
    ("slew enhancer tail bias, switched from ibias", [
        ("MNBSW", "nmos", "nboost fastchg ibias VSS", "small, its charge on ibias moves the 23 uA sink"),
        ("MNBDUMMY", "nmos", "ibias fastchg_b ibias VSS", "half of MNBSW, takes back its charge"),
        ("MNBPARK", "nmos", "nboost fastchg_b VSS VSS", "weak, tail fades after MPGSW opens"),
    ]),
    ("fastchg complement", [
        ("MPINV1", "pmos", "fastchg_b fastchg VDD VDD", "minimum inverter"),
        ("MNINV1", "nmos", "fastchg_b fastchg VSS VSS", "minimum inverter"),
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
              ("nboost", "5f"), ("outp", "5f"), ("sense", "2f"), ("gslew", "5f"),
              ("gslewn", "5f"), ("stail", "5f"), ("srect", "5f"), ("sdiode", "5f"), ("ssink", "5f"), ("smid", "2f")]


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

    s.wire_loads(WIRE_LOADS, columns=12)
    s.save()


if __name__ == "__main__":
    output_buffer(SIZES)
