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
def amp(layout):
    cell = layout.create_cell("error_amp")
    return cell


# ASSEMBLY
def assembly(layout, core_cell, amp_cell):
    cell = layout.create_cell("bandgap")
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
