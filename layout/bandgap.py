# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bandgap.py -rd out=build/gds
import os

import pya

LIBRARY = "SG13_dev"

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


# PLACEMENT
def place(cell, device, params, x, y, rotation=0, mirror=False):
    """One kit PCell, at (x, y) um."""
    variant = cell.layout().create_cell(device, LIBRARY, params)
    if variant is None:
        raise SystemExit(f"no PCell {device} in {LIBRARY}")
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rotation, mirror, x, y)))
    return variant


def layer(cell, name, table=LAYERS):
    return cell.layout().layer(*table[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wires(cell, table):
    """Rows of (layer, x1, y1, x2, y2) in um."""
    for name, x1, y1, x2, y2 in table:
        rect(cell, name, x1, y1, x2, y2)


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A kit via stack centred at (x, y) um."""
    stack = cell.layout().create_cell("via_stack", LIBRARY, {"b_layer": bottom, "t_layer": top,
                                                            "vn_columns": columns, "vn_rows": rows})
    centre = stack.dbbox().center()
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x - centre.x, y - centre.y)))
    return stack


def port(cell, metal, x1, y1, x2, y2, net):
    """A port: pin shape and text on the metal of a drawn wire."""
    cell.shapes(layer(cell, metal, PINS)).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(layer(cell, metal, TEXTS)).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# CORE
CORE_SIZE = (211.6, 121.6)

NPN_ROWS = [
    "dddddddddddddd",
    "d222222222222d",
    "d222222222222d",
    "d222222222222d",
    "d222222222222d",
    "d222211112222d",
    "d222211112222d",
    "d222211112222d",
    "d222211112222d",
    "d222222222222d",
    "d222222222222d",
    "d222222222222d",
    "d222222222222d",
    "dddddddddddddd",
]
NPN_NETS = {"d": "VSS", "1": "a", "2": "c2"}
NPN_TRACKS = {"VSS": 2.9, "c2": 3.7, "a": 4.5}  # Metal3 columns, x from each unit's centre

# Rows 2 and 3 are rows 1 and 0 reversed, which puts every resistor's centroid at the array's centre.
RESISTOR_ROWS = [
    "dab3ab3ab1ab3ab3abab3abab3ab3ab1ab3ab3abab3abab3ab3ab1ab3ab3abab3abd",
    "dab3ab1ab3abab3abab3ab3abab3ab1ab3abab3abab3abab3ab1ab3abab3abab3abd",
    "dba3baba3baba3ba1ba3baba3baba3baba3ba1ba3baba3ba3baba3baba3ba1ba3bad",
    "dba3baba3ba3ba1ba3ba3baba3baba3ba3ba1ba3ba3baba3baba3ba3ba1ba3ba3bad",
]
RESISTORS = "1ab3"  # R1, R2a, R2b, R3, in track order outward from a row
RESISTOR_TAPS = {"1": ("b", "c2"), "a": ("a", "VSS"), "b": ("b", "VSS"), "3": ("vbg", "VSS")}

MIRROR = "daabbooiiiioobbaad"  # one letter a gate, d for a dummy
MIRROR_NETS = {"a": "a", "b": "b", "o": "vbg", "i": "ibuf"}

BUSES = {"c2": 104.6, "ibuf": 106.1, "vbg": 107.6, "b": 109.1, "a": 110.6}
RISERS = {"b": 106.6, "vbg": 107.6, "a": 108.6, "c2": 109.6}


def ring(cell, x1, y1, x2, y2):
    """A ptap1 ring, 1 um wide, inside the box given."""
    across = round(x2 - x1, 3)
    side = round(y2 - y1 - 2.6, 3)
    for y in (y1, y2 - 1):
        place(cell, "ptap1", {"w": "1u", "l": f"{across}u"}, x2, y, rotation=1)
    table = []
    for x in (x1, x2 - 1):
        place(cell, "ptap1", {"w": "1u", "l": f"{side}u"}, x, y1 + 1.3)
        table += [("Metal1", x + 0.08, y1 + 0.5, x + 0.92, y2 - 0.5),
                  ("pSD", x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)]
    return table


def stack(cell, x, y):
    """Metal1 to Metal3 at (x, y), with a Metal2 landing large enough for M2.d."""
    via(cell, "Metal1", "Metal3", x, y)
    return ("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def npn_array(cell, x0, y0):
    table = []
    for row, pattern in enumerate(NPN_ROWS):
        y = y0 + 7.1 * row
        for column, kind in enumerate(pattern):
            x = x0 + 6.7 * column
            place(cell, "npn13G2", {}, x, y)

            # The PCell's p+ ring has no contacts. Contacting it gives every unit its own substrate tie.
            via(cell, "Activ", "Metal1", x, y + 3.33, columns=16)
            via(cell, "Activ", "Metal1", x, y - 2.88, columns=16)
            for side in (-2.9, 2.9):
                via(cell, "Activ", "Metal1", x + side, y + 0.225, rows=16)
            table += [
                ("Metal1", x - 3.15, y - 3.13, x + 3.15, y - 2.63),
                ("Metal1", x - 3.15, y + 3.08, x + 3.15, y + 3.58),
                ("Metal1", x - 3.15, y - 3.13, x - 2.65, y + 3.58),
                ("Metal1", x + 2.65, y - 3.13, x + 3.15, y + 3.58),
                stack(cell, x + NPN_TRACKS["VSS"], y - 1.8),
            ]

            # collector and base to their track, emitter to VSS
            table += [
                ("Metal1", x + 0.625, y - 1.26, x + 0.925, y + 1.25),
                ("Metal2", x + 0.2, y + 1.02, x + 4.75, y + 1.26),
                ("Metal2", x + 0.925, y - 0.15, x + 3.15, y + 0.15),
            ]
            via(cell, "Metal1", "Metal2", x + 0.5, y + 1.13)
            via(cell, "Metal2", "Metal3", x + NPN_TRACKS[NPN_NETS[kind]], y + 1.14)
            via(cell, "Metal2", "Metal3", x + NPN_TRACKS["VSS"], y)
    return table


def resistor_array(cell, x0, y0, west, east, ring_x):
    """Series chains of rppd units; returns the wires and each chain end that leaves on a riser."""
    pitch_x, pitch_y = 1.36, 23.56
    table, taps = [], []

    def track(row, side, name):
        k = RESISTORS.index(name)
        base = y0 + pitch_y * row
        return base + 17.83 + 0.7 * k if side == "top" else base - 0.83 - 0.7 * k

    def stub(row, column, side, name):
        centre = x0 + pitch_x * column + 0.5
        head = y0 + pitch_y * row + (17.28 if side == "top" else -0.28)
        y = track(row, side, name)
        table.append(("Metal1", centre - 0.15, min(head, y - 0.15), centre + 0.15, max(head, y + 0.15)))
        via(cell, "Metal1", "Metal2", centre, y)
        return centre, y

    def span(x1, x2, y):
        table.append(("Metal2", min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15))

    def tap(net, x, y):
        if net == "VSS":
            span(x, ring_x[1], y)
            via(cell, "Metal1", "Metal2", ring_x[1], y)
        else:
            span(x, RISERS[net], y)
            via(cell, "Metal2", "Metal3", RISERS[net], y)
            taps.append((net, y))

    # UNITS
    for row, pattern in enumerate(RESISTOR_ROWS):
        base = y0 + pitch_y * row
        for column in range(len(pattern)):
            place(cell, "rppd", {"w": "1u", "l": "17u", "b": "0"}, x0 + pitch_x * column, base)
        for head in (base - 0.28, base + 17.28):
            table.append(("Metal1", ring_x[0], head - 0.15, x0 + 0.5, head + 0.15))
            table.append(("Metal1", x0 + pitch_x * (len(pattern) - 1) + 0.5, head - 0.15, ring_x[1], head + 0.15))

    # CHAINS
    # Rows run west, east, west, east. A chain leaves rows 0 to 2 on top, which sets its entry side in row 0.
    flip = {"top": "bottom", "bottom": "top"}
    for k, name in enumerate(RESISTORS):
        start, end = RESISTOR_TAPS[name]
        side, previous = None, None
        for row, pattern in enumerate(RESISTOR_ROWS):
            columns = [c for c, letter in enumerate(pattern) if letter == name]
            eastward = row % 2 == 1
            if not eastward:
                columns.reverse()
            if row == 0:
                side = "bottom" if len(columns) % 2 else "top"
            elif side != "top":
                raise SystemExit(f"resistor {name} leaves row {row - 1} at the bottom")
            else:
                side = "bottom"

            x, y = stub(row, columns[0], side, name)
            if row == 0:
                tap(start, x, y)
            else:
                column_x = west[k] if eastward else east[k]
                span(x, column_x, y)
                via(cell, "Metal2", "Metal3", column_x, y)
                via(cell, "Metal2", "Metal3", column_x, previous)
                table.append(("Metal3", column_x - 0.25, previous - 0.15, column_x + 0.25, y + 0.15))

            for first, second in zip(columns, columns[1:]):
                side = flip[side]
                x1, y1 = stub(row, first, side, name)
                x2, _ = stub(row, second, side, name)
                span(x1, x2, y1)

            side = flip[side]
            x, previous = stub(row, columns[-1], side, name)
            if row == len(RESISTOR_ROWS) - 1:
                tap(end, x, previous)
            else:
                column_x = east[k] if eastward else west[k]
                span(x, column_x, previous)
    return table, taps


def mirror_row(cell, x0, y0, buses):
    """PMOS mirror fingers on one diffusion; returns the wires and where pgate leaves on Metal2."""
    pitch = 10.38
    fingers = len(MIRROR)
    place(cell, "pmos", {"w": f"{5 * fingers}u", "l": "10u", "ng": str(fingers)}, x0, y0)
    table = []

    # GATES
    for gate in range(fingers):
        centre = x0 + 5.34 + pitch * gate
        table.append(("GatPoly", centre - 5.0, y0 + 5.0, centre + 5.0, y0 + 6.0))
        via(cell, "GatPoly", "Metal1", centre, y0 + 5.6, columns=8)
    first, last = x0 + 5.34 + pitch, x0 + 5.34 + pitch * (fingers - 2)
    table.append(("Metal1", first - 1.7, y0 + 5.35, last + 1.7, y0 + 5.85))
    via(cell, "Metal1", "Metal2", last + 1.3, y0 + 5.6)
    for strip, centre in ((0, x0 + 5.34), (fingers, x0 + 5.34 + pitch * (fingers - 1))):
        edge = x0 + 0.15 + pitch * strip
        table += [("Metal1", edge - 0.08, y0 + 4.8, edge + 0.08, y0 + 5.85),
                  ("Metal1", min(edge - 0.08, centre - 1.6), y0 + 5.35, max(edge + 0.08, centre + 1.6), y0 + 5.85)]

    # SOURCES AND DRAINS
    for strip in range(fingers + 1):
        x = x0 + 0.15 + pitch * strip
        if strip % 2 or strip in (0, fingers):
            table += [("Metal1", x - 0.18, y0 - 0.7, x + 0.18, y0 + 0.1),
                      ("Metal3", x - 0.3, y0 - 0.55, x + 0.3, y0 + 6.5),
                      stack(cell, x, y0 - 0.45), stack(cell, x, y0 + 7.1)]
            continue
        left, right = MIRROR[strip - 1], MIRROR[strip]
        if left != right or left == "d":
            raise SystemExit(f"mirror drain {strip} lies between {left} and {right}")
        net = MIRROR_NETS[left]
        table.append(("Metal1", x - 0.18, BUSES[net] - 0.15, x + 0.18, y0 + 0.1))
        via(cell, "Metal1", "Metal2", x, BUSES[net])
        buses[net].append(x)

    # WELL TIE
    length = round(pitch * fingers + 0.7, 2)
    place(cell, "ntap1", {"w": "1u", "l": f"{length}u"}, x0 - 0.4 + length, y0 + 6.6, rotation=1)
    table.append(("NWell", x0 - 0.64, y0 - 0.31, x0 - 0.16 + length, y0 + 7.84))
    return table, last + 1.3


def core(layout):
    cell = layout.create_cell("bandgap_core")
    width, height = CORE_SIZE
    buses = {net: [] for net in BUSES}
    table = []

    # BIPOLAR ARRAY
    npn_x, npn_y = 115.45, 5.83
    table += npn_array(cell, npn_x, npn_y)
    table += ring(cell, 110.6, 1.0, 208.8, 103.4)
    for column in range(len(NPN_ROWS[0])):
        x = npn_x + 6.7 * column
        vss = x + NPN_TRACKS["VSS"]
        table += [("Metal3", vss - 0.2, 0.0, vss + 0.2, 103.2), stack(cell, vss, 1.5), stack(cell, vss, 102.9)]
        for net in ("c2", "a"):
            track = x + NPN_TRACKS[net]
            table.append(("Metal3", track - 0.2, npn_y + 0.8, track + 0.2, BUSES[net] + 0.3))
            via(cell, "Metal2", "Metal3", track, BUSES[net])
            buses[net].append(track)

    # RESISTOR ARRAY
    routes, taps = resistor_array(cell, 7.3, 6.5, west=[4.0, 3.0, 2.0, 1.0],
                                  east=[102.6, 103.6, 104.6, 105.6], ring_x=(5.5, 101.1))
    table += routes
    table += ring(cell, 5.0, 1.0, 101.6, 98.9)
    table += [stack(cell, 8.0 + 6.5 * step, 1.5) for step in range(15)]
    for net, x in RISERS.items():
        low = min(y for tap_net, y in taps if tap_net == net)
        table.append(("Metal3", x - 0.25, low - 0.2, x + 0.25, BUSES[net] + 0.3))
        via(cell, "Metal2", "Metal3", x, BUSES[net])
        buses[net].append(x)

    # MIRROR
    mirror_y = 112.4
    routes, pgate_x = mirror_row(cell, 12.0, mirror_y, buses)
    table += routes

    # CHANNEL
    buses["a"].append(width - 1.2)
    buses["b"].append(width - 1.2)
    buses["vbg"].append(1.2)
    buses["ibuf"].append(1.2)
    for net, y in BUSES.items():
        table.append(("Metal2", min(buses[net]) - 0.5, y - 0.3, max(buses[net]) + 0.5, y + 0.3))

    # STRAPS AND PORTS
    top = mirror_y + 6.2
    table += [("Metal3", 0.0, 0.0, width, 3.0), ("Metal3", 0.0, top, width, height)]
    port(cell, "Metal3", 0.0, 0.0, width, 3.0, "VSS")
    port(cell, "Metal3", 0.0, top, width, height, "VDD")
    for net, x in (("a", width - 1.2), ("b", width - 1.2), ("vbg", 1.2), ("ibuf", 1.2)):
        y = BUSES[net]
        via(cell, "Metal2", "Metal3", x, y, columns=2)
        box = (x - 1.2, y - 0.5, x + 1.2, y + 0.5)
        table.append(("Metal3",) + box)
        port(cell, "Metal3", *box, net)

    gate_y = mirror_y + 5.6
    table.append(("Metal2", pgate_x - 0.3, gate_y - 0.15, width - 0.9, gate_y + 0.15))
    via(cell, "Metal2", "Metal3", width - 1.2, gate_y, columns=2)
    box = (width - 2.4, gate_y - 2.1, width, gate_y + 0.3)
    table.append(("Metal3",) + box)
    port(cell, "Metal3", *box, "pgate")

    wires(cell, table)
    return cell


# ERROR AMPLIFIER
WIDTH, HEIGHT = 121.0, 221.0
RREF_X, RDLY_X, RBODY_Y = 6.0, 98.0, 5.0
RS_X, RS_Y, RS_PITCH = 6.0, 95.5, 1.4
RS_PATTERN = "ABBAABBAABBAABBAABBA"
PAIR_X, PAIR_Y, PAIR_PITCH = 6.35, 176.0, 21.5
PAIR_PATTERN = "ABBA"
BIAS_Y, SWITCH_Y, LOAD_X, LOAD_Y = 95.5, 202.0, 20.0, 214.0
TOP_HEAD, BOTTOM_HEAD = 0.28, -0.28  # rppd contact heads about the body ends

# M3 tracks, one a net in each channel
BELOW_PAIR = {"tail": 164.8, "s2": 165.6, "s1": 166.4, "inp": 168.0, "inn": 170.6}
ABOVE_PAIR = {"out": 187.8, "x1": 189.2, "o1": 190.0, "z1": 190.8, "y": 191.6, "pdb": 192.4,
              "core_ok": 193.2, "okb": 194.0, "late": 194.8, "okd": 195.6, "okdb": 196.4,
              "pd": 197.2, "rtop": 198.0}
OVER_BIAS = {"late": 102.0, "nref": 103.0, "out": 103.8, "pdb": 104.6, "pd": 105.4}
EAST = {"y": 110.0, "out": 110.8, "pdb": 111.6, "pd": 112.4, "late": 113.2, "okb": 114.0}
NORTH = {"pdb": 101.0, "core_ok": 105.0, "pd": 109.0}

# (device, w, l, x, gate, left strip, right strip)
SWITCHES = [
    ("pmos", 1, 0.3, 6.0, "pdb", "VDD", "x1"),  # MSX1
    ("pmos", 1, 0.3, 8.5, "pdb", "VDD", "z1"),  # MSZ1
    ("pmos", 1, 0.3, 11.0, "pdb", "VDD", "y"),  # MSY
    ("pmos", 1, 0.3, 13.5, "pdb", "VDD", "o1"),  # MSO1
    ("pmos", 1, 0.3, 16.0, "pd", "VDD", "rtop"),  # MPREN
    ("pmos", 1, 0.3, 26.61, "pdb", "VDD", None),  # MSTAIL, drain straight down to tail
    ("pmos", 4, 2, 35.0, "o1", "VDD", "out"),  # MP5
    ("pmos", 0.3, 0.5, 40.0, "core_ok", "VDD", "okb"),  # MOKP
    ("pmos", 0.5, 0.13, 43.0, "core_ok", "VDD", "late"),  # MSET
    ("pmos", 0.3, 0.13, 50.5, "late", "VDD", "okd"),  # MLI1P
    ("pmos", 0.3, 0.13, 53.0, "okd", "VDD", "okdb"),  # MLI2P
    ("pmos", 1, 0.5, 56.0, "core_ok", "x1", "out"),  # MTXP
    ("pmos", 1, 0.5, 59.0, "okd", "o1", "out"),  # MTOP
    ("pmos", 1, 0.5, 62.0, "okd", "y", "z1"),  # MTYP
]
LOGIC = [
    ("nmos", 0.3, 0.5, 93.5, "core_ok", "VSS", "okb"),  # MOKN
    ("nmos", 0.3, 0.13, 96.0, "late", "VSS", "okd"),  # MLI1N
    ("nmos", 0.3, 0.13, 98.5, "okd", "VSS", "okdb"),  # MLI2N
    ("nmos", 1, 0.5, 101.0, "okb", "x1", "out"),  # MTXN
    ("nmos", 1, 0.5, 104.0, "okdb", "o1", "out"),  # MTON
    ("nmos", 1, 0.5, 107.0, "okdb", "y", "z1"),  # MTYN
]


def tap_row(cell, device, x1, x2, y):
    """A horizontal tap, 1 um tall, from x1 to x2."""
    place(cell, device, {"w": "1u", "l": f"{x2 - x1:g}u"}, x2, y, rotation=1)


def implant_fill(cell, x1, x2, y1, y2):
    """pSD and EXTBlock over a whole array of rppd bodies, so the gaps between units merge."""
    rect(cell, "pSD", x1 - 0.18, y1 - 0.61, x2 + 0.18, y2 + 0.61)
    cell.shapes(cell.layout().layer(111, 0)).insert(pya.DBox(x1 - 0.2, y1 - 0.61, x2 + 0.2, y2 + 0.61))


def rppd_string(cell, x0, count, width, length, pitch, y0):
    """Adjacent rppd units in series, links alternating bottom and top, both ends on top."""
    for index in range(count):
        place(cell, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x0 + index * pitch, y0)
    for index in range(count - 1):
        x1 = x0 + index * pitch + 0.02
        y = y0 - 0.43 if index % 2 == 0 else y0 + length + 0.13
        rect(cell, "Metal1", x1, y, x1 + pitch + width - 0.04, y + 0.3)
    implant_fill(cell, x0, x0 + (count - 1) * pitch + width, y0, y0 + length)


def drop(cell, x, y1, y2, start="Metal1", end="Metal3"):
    """A Metal2 run at x from a via on start at y1 to a via on end at y2."""
    for name, y in ((start, y1), (end, y2)):
        if name == "Metal1":
            via(cell, "Metal1", "Metal2", x, y)
        elif name == "Metal3":
            via(cell, "Metal2", "Metal3", x, y)
    rect(cell, "Metal2", x - 0.145, min(y1, y2) - 0.1, x + 0.145, max(y1, y2) + 0.1)


def finger(cell, device, w, l, x, y, access, side=1):
    """One finger, its gate contacted past one end and taken on Metal1 to x = access; returns the contact's y."""
    place(cell, device, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y)
    centre = x + 0.34 + l / 2
    edge = y + w if side > 0 else y
    contact = edge + 0.4 * side
    half = min(max(l / 2, 0.15), 0.5)
    rect(cell, "GatPoly", centre - half, edge + 0.12 * side, centre + half, contact)
    via(cell, "GatPoly", "Metal1", centre, contact)
    rect(cell, "Metal1", min(access, centre) - 0.2, contact - 0.15, max(access, centre) + 0.2, contact + 0.15)
    return contact


def landing(cell, x, y, w):
    """Metal1 for a via on a narrow strip, which alone would be under the minimum area."""
    if w < 0.5:
        rect(cell, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def tracks(cell, stops):
    """Metal3 tracks, each spanning the points (x, y) that stop on it."""
    spans = {}
    for x, y in stops:
        low, high = spans.get(y, (x, x))
        spans[y] = (min(low, x), max(high, x))
    for y, (low, high) in spans.items():
        rect(cell, "Metal3", low - 0.145, y - 0.15, high + 0.145, y + 0.15)


def amp(layout):
    cell = layout.create_cell("error_amp")
    runs, stops = [], []

    # SUPPLIES AND TAPS
    rect(cell, "Metal3", 0, 0, WIDTH, 3)
    rect(cell, "Metal3", 0, HEIGHT - 3, 96, HEIGHT)
    for y in (1, 92, 172.5):
        tap_row(cell, "ptap1", 2, WIDTH - 2, y)
    for y in (199.5, 218.5):
        tap_row(cell, "ntap1", 2, WIDTH - 2, y)
    rect(cell, "NWell", 1.7, 199.2, WIDTH - 1.7, 219.8)
    for index in range(12):
        via(cell, "Metal1", "Metal3", 5 + 10 * index, 1.5, 2, 2)
    for index in range(10):
        via(cell, "Metal1", "Metal3", 5 + 10 * index, 219.0, 2, 2)
    rect(cell, "Metal2", 117.5, 1.2, 119.0, 173.3)
    for y in (1.5, 92.5, 173.0):
        via(cell, "Metal1", "Metal2", 118.25, y)
    for x in (18.5, 88.0):
        drop(cell, x, 200.0, 219.0)

    # BIAS AND DELAY STRINGS
    rppd_string(cell, RREF_X, 100, 0.5, 85, 0.9, RBODY_Y)
    rppd_string(cell, RDLY_X, 20, 0.5, 85, 0.9, RBODY_Y)
    head = RBODY_Y + 85 + TOP_HEAD
    rect(cell, "Metal1", 3.3, head - 0.15, RREF_X + 0.3, head + 0.15)
    runs += [(3.5, head, ABOVE_PAIR["rtop"]), (RREF_X + 99 * 0.9 + 0.25, head, OVER_BIAS["nref"]),
             (RDLY_X + 0.25, head, OVER_BIAS["late"])]
    okb = RDLY_X + 19 * 0.9 + 0.25
    via(cell, "Metal1", "Metal2", okb, head)
    rect(cell, "Metal2", EAST["okb"] - 0.145, head - 0.1, okb + 0.145, head + 0.1)
    drop(cell, EAST["okb"], head, ABOVE_PAIR["okb"], start="Metal2")
    stops.append((EAST["okb"], ABOVE_PAIR["okb"]))

    # DEGENERATION STRINGS
    for index in range(len(RS_PATTERN)):
        place(cell, "rppd", {"w": "1u", "l": "68u", "b": 0}, RS_X + RS_PITCH * index, RS_Y)
    implant_fill(cell, RS_X, RS_X + RS_PITCH * 19 + 1, RS_Y, RS_Y + 68)
    top, bottom = RS_Y + 68 + TOP_HEAD, RS_Y + BOTTOM_HEAD
    centre = [RS_X + RS_PITCH * index + 0.5 for index in range(len(RS_PATTERN))]
    for letter in "AB":
        units = [index for index, unit in enumerate(RS_PATTERN) if unit == letter]
        for step, (first, second) in enumerate(zip(units, units[1:])):
            y = bottom if step % 2 == 0 else top
            if second - first == 1:
                rect(cell, "Metal1", centre[first] - 0.48, y - 0.15, centre[second] + 0.48, y + 0.15)
            else:
                via(cell, "Metal1", "Metal2", centre[first], y)
                via(cell, "Metal1", "Metal2", centre[second], y)
                rect(cell, "Metal2", centre[first] - 0.145, y - 0.1, centre[second] + 0.145, y + 0.1)
    rect(cell, "Metal1", centre[18] - 0.48, top - 0.15, centre[19] + 0.48, top + 0.15)
    drop(cell, centre[0], top, PAIR_Y + 0.3, end="Metal1")
    via(cell, "Metal2", "Metal3", centre[0], BELOW_PAIR["s1"])
    runs += [(centre[0], top, BELOW_PAIR["s1"]), (centre[1], top, BELOW_PAIR["s2"]),
             (centre[19], top, BELOW_PAIR["tail"])]

    # INPUT PAIR
    for index, unit in enumerate(PAIR_PATTERN):
        x = PAIR_X + PAIR_PITCH * index
        gate = finger(cell, "nmos", 10, 20, x, PAIR_Y, x + 10.34, side=-1)
        runs.append((x + 10.34, gate, BELOW_PAIR["inn" if unit == "A" else "inp"]))
        runs.append((x + 20.53, PAIR_Y + 9.7, ABOVE_PAIR["x1" if unit == "A" else "o1"]))
        if index > 0:
            runs.append((x + 0.15, PAIR_Y + 0.3, BELOW_PAIR["s1" if unit == "A" else "s2"]))

    # TAIL AND OUTPUT SINK
    y = BIAS_Y
    gate = finger(cell, "nmos", 1, 0.13, 37.0, y, 36.45)
    runs += [(36.45, gate, OVER_BIAS["pdb"]), (37.15, y + 0.5, BELOW_PAIR["tail"])]
    gate = finger(cell, "nmos", 4, 4, 38.5, y, 40.84)
    runs.append((40.84, gate, OVER_BIAS["nref"]))
    gate = finger(cell, "nmos", 1, 4, 44.5, y, 46.84)
    runs.append((46.84, gate, OVER_BIAS["nref"]))
    gate = finger(cell, "nmos", 1, 0.3, 50.5, y, 50.99)
    runs.append((50.99, gate, OVER_BIAS["pd"]))
    place(cell, "nmos", {"w": "8u", "l": "4u", "ng": 2}, 53.0, y)
    rect(cell, "GatPoly", 53.34, y + 4.12, 61.72, y + 4.55)
    via(cell, "GatPoly", "Metal1", 57.53, y + 4.4)
    rect(cell, "Metal1", 55.14, y + 4.25, 57.73, y + 4.55)
    runs += [(55.34, y + 4.4, OVER_BIAS["nref"]), (57.53, y + 2, OVER_BIAS["out"])]
    gate = finger(cell, "nmos", 1, 0.13, 63.5, y, 63.905)
    runs.append((63.905, gate, OVER_BIAS["pdb"]))
    wires(cell, [
        ("Metal1", 37.58, y + 0.05, 38.73, y + 0.3),  # tailfoot
        ("Metal1", 46.64, y + 1.25, 49.11, y + 1.55),  # diode
        ("Metal1", 48.95, y + 0.9, 49.11, y + 1.55),
        ("Metal1", 48.95, y + 0.05, 50.73, y + 0.3),  # nref to its reset switch
        ("Metal1", 53.07, y - 0.8, 63.73, y - 0.5),  # sinkfoot
        ("Metal1", 53.07, y - 0.8, 53.23, y + 0.1),
        ("Metal1", 61.83, y - 0.8, 61.99, y + 0.1),
        ("Metal1", 63.57, y - 0.8, 63.73, y + 0.1),
    ])
    for x in (43.03, 44.65, 51.33, 64.16):
        rect(cell, "Metal1", x - 0.08, 92.8, x + 0.08, y + 0.1)

    # CASCODES, LOAD AND SWITCHES
    y = SWITCH_Y
    for x, outer, middle in ((22.0, "x1", "z1"), (30.0, "o1", "y")):
        place(cell, "pmos", {"w": "20u", "l": "1u", "ng": 2}, x, y)
        rect(cell, "GatPoly", x + 0.34, y + 10.12, x + 2.72, y + 10.55)
        via(cell, "GatPoly", "Metal1", x + 1.53, y + 10.4)
        runs += [(x + 0.15, y + 5, ABOVE_PAIR[outer]), (x + 1.53, y + 5, ABOVE_PAIR[middle])]
    runs.append((32.91, y + 5, ABOVE_PAIR["o1"]))
    wires(cell, [
        ("Metal1", 22.07, y + 9.9, 22.23, y + 10.55),  # diode-connected cascode
        ("Metal1", 24.83, y + 9.9, 24.99, y + 10.55),
        ("Metal1", 22.07, y + 10.25, 31.73, y + 10.55),
        ("Metal1", 23.4, y + 10.25, 23.66, LOAD_Y - 0.25),
    ])
    place(cell, "pmos", {"w": "14u", "l": "14u", "ng": 4}, LOAD_X, LOAD_Y)
    rect(cell, "GatPoly", LOAD_X + 0.34, LOAD_Y - 0.55, LOAD_X + 57.48, LOAD_Y - 0.12)
    via(cell, "GatPoly", "Metal1", 23.53, LOAD_Y - 0.4)
    for index, net in enumerate(("z1", "VDD", "y", "VDD", "z1")):
        x = LOAD_X + 0.15 + 14.38 * index
        if net == "VDD":
            rect(cell, "Metal1", x - 0.08, LOAD_Y + 3.4, x + 0.08, 218.7)
        else:
            runs.append((x, LOAD_Y + 1.75, ABOVE_PAIR[net]))
    for device, w, l, x, gate, left, right in SWITCHES:
        contact = finger(cell, device, w, l, x, y, x - 0.55)
        runs.append((x - 0.55, contact, ABOVE_PAIR[gate]))
        for strip, net in ((x + 0.15, left), (x + 0.53 + l, right)):
            if net == "VDD":
                rect(cell, "Metal1", strip - 0.08, 200.3, strip + 0.08, y + 0.1)
            elif net:
                runs.append((strip, y + w / 2, ABOVE_PAIR[net]))
                landing(cell, strip, y + w / 2, w)
    runs.append((27.44, y + 0.5, BELOW_PAIR["tail"]))

    # DELAY AND HAND-OVER LOGIC
    y = PAIR_Y
    for device, w, l, x, gate, left, right in LOGIC:
        contact = finger(cell, device, w, l, x, y, x - 0.55)
        runs.append((x - 0.55, contact, ABOVE_PAIR[gate]))
        for strip, net in ((x + 0.15, left), (x + 0.53 + l, right)):
            if net == "VSS":
                rect(cell, "Metal1", strip - 0.08, 173.3, strip + 0.08, y + 0.1)
            else:
                runs.append((strip, y + w / 2, ABOVE_PAIR[net]))
                landing(cell, strip, y + w / 2, w)

    # COMPENSATION AND DELAY CAPACITORS
    place(cell, "cmim", {"w": "32u", "l": "32u"}, 75.0, 128.0)
    place(cell, "cmim", {"w": "20u", "l": "20u"}, 86.0, 104.0)
    top_metal = layout.layer(126, 0)
    cell.shapes(top_metal).insert(pya.DBox(104.0, 156.0, 111.62, 163.82))
    cell.shapes(top_metal).insert(pya.DBox(97.43, 101.18, 99.07, 105.0))
    cell.shapes(layout.layer(67, 0)).insert(pya.DBox(107.5, 149.7, 110.35, 150.3))
    cell.shapes(layout.layer(67, 0)).insert(pya.DBox(106.5, 110.0, 118.6, 110.6))
    via(cell, "Metal2", "Metal5", EAST["y"], 150.0, 2, 2)
    via(cell, "Metal2", "TopMetal1", EAST["out"], 163.0, 2, 2)
    via(cell, "Metal3", "TopMetal1", RDLY_X + 0.25, OVER_BIAS["late"], 2, 2)
    via(cell, "Metal2", "Metal5", 118.25, 110.3, 2, 2)
    drop(cell, EAST["y"], 150.0, ABOVE_PAIR["y"], start="Metal2")
    stops.append((EAST["y"], ABOVE_PAIR["y"]))
    for net in ("out", "pdb", "pd", "late"):
        drop(cell, EAST[net], OVER_BIAS[net], ABOVE_PAIR[net], start="Metal3")
        stops += [(EAST[net], OVER_BIAS[net]), (EAST[net], ABOVE_PAIR[net])]

    # WIRING AND PORTS
    for x, y1, y2 in runs:
        drop(cell, x, y1, y2)
    for net, x in NORTH.items():
        drop(cell, x, HEIGHT - 1.2, ABOVE_PAIR[net], start="Metal3")
        rect(cell, "Metal3", x - 1, HEIGHT - 2, x + 1, HEIGHT)
        port(cell, "Metal3", x - 1, HEIGHT - 2, x + 1, HEIGHT, net)
        stops.append((x, ABOVE_PAIR[net]))
    west = {"inp": BELOW_PAIR["inp"], "inn": BELOW_PAIR["inn"], "out": ABOVE_PAIR["out"]}
    stops += [(1.0, y) for y in west.values()]
    tracks(cell, stops + [(x, y2) for x, _, y2 in runs])
    for net, y in west.items():
        rect(cell, "Metal3", 0, y - 1, 2.2, y + 1)
        port(cell, "Metal3", 0, y - 1, 2.2, y + 1, net)
    port(cell, "Metal3", 0, 0, WIDTH, 3, "VSS")
    port(cell, "Metal3", 0, HEIGHT - 3, 96, HEIGHT, "VDD")
    return cell


# ASSEMBLY
# The amplifier is turned a quarter clockwise to stand as tall as the core. Its VSS strap then faces the
# channel, its VDD strap forms the east edge and its inputs and output lie along its top.
AMP_AT = pya.DTrans(3, False, 218.6, 121.0)

# Each net leaves the core eastward, rises in the channel, runs east above the amplifier and drops onto its
# port. The steps are ordered so that no two nets cross.
JOINS = [
    ("Metal3", 209.2, 108.6, 217.6, 109.6),  # b to inp
    ("Metal3", 216.6, 108.6, 217.6, 123.1),
    ("Metal3", 216.6, 122.1, 387.6, 123.1),
    ("Metal3", 385.6, 118.8, 387.6, 123.1),
    ("Metal3", 209.2, 110.1, 215.6, 111.1),  # a to inn
    ("Metal3", 214.6, 110.1, 215.6, 124.6),
    ("Metal3", 214.6, 123.6, 390.2, 124.6),
    ("Metal3", 388.2, 118.8, 390.2, 124.6),
    ("Metal3", 209.2, 115.9, 213.6, 118.3),  # pgate to out
    ("Metal3", 212.6, 115.9, 213.6, 126.1),
    ("Metal3", 212.6, 125.1, 407.4, 126.1),
    ("Metal3", 405.4, 118.8, 407.4, 126.1),
]

# The VDD link over the core is kept under 10 um wide so that the joined strap is not wide metal (M3.f).
STRAPS = [
    ("Metal3", 203.6, 121.6, 211.6, 126.6),  # VDD
    ("Metal3", 203.6, 126.6, 439.6, 129.6),
    ("Metal3", 436.6, 121.0, 439.6, 126.6),
    ("Metal3", 211.6, 0.0, 218.6, 3.0),  # VSS
]

PORTS = [
    ("VDD", 203.6, 126.6, 439.6, 129.6),
    ("VSS", 211.6, 0.0, 218.6, 3.0),
    ("b", 211.6, 108.6, 216.6, 109.6),
    ("a", 211.6, 110.1, 214.6, 111.1),
    ("pgate", 211.6, 115.9, 212.6, 118.3),
    ("vbg", 0.0, 107.1, 2.4, 108.1),  # over the leaves' own ports
    ("ibuf", 0.0, 105.6, 2.4, 106.6),
    ("pdb", 437.6, 19.0, 439.6, 21.0),
    ("core_ok", 437.6, 15.0, 439.6, 17.0),
    ("pd", 437.6, 11.0, 439.6, 13.0),
]


def assembly(layout, core_cell, amp_cell):
    cell = layout.create_cell("bandgap")
    cell.insert(pya.DCellInstArray(core_cell.cell_index(), pya.DTrans()))
    cell.insert(pya.DCellInstArray(amp_cell.cell_index(), AMP_AT))
    wires(cell, JOINS + STRAPS)
    for net, x1, y1, x2, y2 in PORTS:
        rect(cell, "Metal3", x1, y1, x2, y2)
        port(cell, "Metal3", x1, y1, x2, y2, net)
    return cell


def main():
    folder = globals().get("out", "build/gds")
    os.makedirs(folder, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    core_cell = core(layout)
    amp_cell = amp(layout)
    top = assembly(layout, core_cell, amp_cell)
    for cell in (core_cell, amp_cell, top):
        options = pya.SaveLayoutOptions()
        options.select_all_cells = False
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(folder, f"{cell.name}.gds"), options)


main()
