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
def core(layout):
    cell = layout.create_cell("bandgap_core")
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
