#!/usr/bin/env python3
from sheet import Sheet

SIZES = {  # w, l
    "MI1P": ("1u", "0.3u"), "MI1N": ("0.5u", "0.13u"),
    "MI2P": ("1u", "0.13u"), "MI2N": ("0.3u", "0.13u"),
    "MI3P": ("6u", "0.13u"), "MI3N": ("0.3u", "0.13u"),
    "MI4P": ("0.5u", "0.3u"), "MI4N": ("2u", "0.13u"),
    "MCG": ("6u", "0.13u"),
    "MCA": ("0.5u", "0.13u"), "MCB": ("0.5u", "0.13u"), "MCV": ("0.5u", "0.13u"),
    "MCR": ("2u", "0.13u"),
}

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("PDIN", "in"), ("pd", "out"), ("pdb", "out"),
         ("pgate", "inout"), ("a", "inout"), ("b", "inout"), ("vbg", "inout"), ("vref", "inout")]

WIRE_LOADS = [("pdb", "10f"), ("pd", "10f"), ("hi", "10f"), ("lo", "10f")]


def power_down(sizes):
    s = Sheet("power_down", PORTS)

    def mos(kind, name, drain, gate, source):
        w, l = sizes[name]
        s.mos(kind, name, w, l, 1, drain, gate, source)

    # PD INPUT
    s.group("input inverter, threshold near VDD/2")
    mos("pmos", "MI1P", "pdb", "PDIN", "VDD")
    mos("nmos", "MI1N", "pdb", "PDIN", "VSS")
    s.group("pd buffer")
    mos("pmos", "MI2P", "pd", "pdb", "VDD")
    s.group("small, off in power-down")
    mos("nmos", "MI2N", "pd", "pdb", "VSS")

    # CLAMP RAILS
    s.group("pgate clamp rail, the PMOS carries the charge")
    mos("pmos", "MI3P", "hi", "pdb", "VDD")
    mos("nmos", "MI3N", "hi", "pdb", "VSS")
    s.group("low rail, at VDD when running")
    mos("pmos", "MI4P", "lo", "pd", "VDD")
    s.group("sinks VREF discharge")
    mos("nmos", "MI4N", "lo", "pd", "VSS")

    # CLAMPS
    s.group("pgate to VDD, 10 pF in 100 ns, reverse biased when off")
    mos("pmos", "MCG", "pgate", "pdb", "hi")
    s.group("a, b and vbg to the low rail, rail at VDD when off so no leakage")
    mos("nmos", "MCA", "a", "pd", "lo")
    mos("nmos", "MCB", "b", "pd", "lo")
    mos("nmos", "MCV", "vbg", "pd", "lo")
    s.group("VREF to VSS")
    mos("nmos", "MCR", "vref", "pd", "lo")

    s.wire_loads(WIRE_LOADS)
    s.save()


if __name__ == "__main__":
    power_down(SIZES)
