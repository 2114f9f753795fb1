import os
import textwrap
from pathlib import Path

# The schematics are written beside this file unless SCHEMATIC_DIR names another folder.
FOLDER = Path(os.environ.get("SCHEMATIC_DIR") or Path(__file__).resolve().parent)
VERSION = "v {xschem version=3.4.8RC file_version=1.3}"
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# pin points at rotation 0, no flip
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"P": (0, -30), "M": (0, 30)},
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}

# LAYOUT GRID
PITCH = {"nmos": 220, "pmos": 220, "npn": 200, "rppd": 160, "cmim": 220, "cpara": 160}
ROW = 180
BAND = 4000
WRAP = 44
CHARACTER = 7
LINE = 26


class Sheet:
    """Devices are placed in groups, each under its reason text, and every pin gets a lab_pin."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{Typed out by xschem/{cell}.py: edit the script, not this file}} "
                      "-700 -800 0 0 0.3 0.3 {}"]
        self.labels = []
        self.names = set()
        self.members = []
        self.reason = None
        self.columns = 8
        self.x = 0
        self.y = -500
        self.band_height = 0
        for index, (net, direction) in enumerate(ports):
            y = -500 + 40 * index
            self.lines.append(f"C {{{PORT_SYMBOLS[direction]}.sym}} -700 {y} 0 0 "
                              f"{{name=p{index + 1} lab={net}}}")
            self.labels.append((-700, y, net))

    # GROUPS
    def group(self, reason, columns=8):
        self.close()
        self.reason = reason
        self.columns = columns

    def section(self, title):
        """Starts a new band under a heading."""
        self.close()
        if self.x:
            self.x = 0
            self.y += self.band_height + 120
        self.lines.append(f"T {{{title}}} 0 {self.y} 0 0 0.3 0.3 {{}}")
        self.y += 60
        self.band_height = 0
        self.reason = None

    def close(self):
        if not self.members:
            return
        text = "\n".join(textwrap.wrap(self.reason, WRAP))
        lines = text.count("\n") + 1
        pitch = max(PITCH[kind] for kind, *_ in self.members)
        columns = min(self.columns, len(self.members))
        rows = -(-len(self.members) // columns)
        width = max(columns * pitch, CHARACTER * max(len(line) for line in text.split("\n"))) + 120
        height = LINE * lines + 60 + ROW * rows
        if self.x and self.x + width > BAND:
            self.x = 0
            self.y += self.band_height + 120
            self.band_height = 0
        self.lines.append(f"T {{{text}}} {self.x} {self.y} 0 0 0.2 0.2 {{}}")
        top = self.y + LINE * lines + 70
        for index, (kind, attributes, nets) in enumerate(self.members):
            x = self.x + 40 + pitch * (index % columns)
            y = top + ROW * (index // columns)
            self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes}}}")
            for pin, net in nets.items():
                dx, dy = PINS[kind][pin]
                self.label(x + dx, y + dy, net, right=dx >= 0)
        self.x += width
        self.band_height = max(self.band_height, height)
        self.members = []

    def label(self, x, y, net, right=True):
        self.labels.append((x, y, net))
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(self.labels)} lab={net}}}")

    def add(self, kind, name, attributes, nets):
        if self.reason is None:
            raise SystemExit(f"{self.cell}: {name} placed before any reason text")
        if name in self.names:
            raise SystemExit(f"{self.cell}: {name} placed twice")
        self.names.add(name)
        self.members.append((kind, f"name={name} {attributes}", nets))

    # DEVICES
    def mos(self, kind, name, w, l, ng, drain, gate, source, body=None):
        body = body or ("VDD" if kind == "pmos" else "VSS")
        self.add(kind, name, f"l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X",
                 {"D": drain, "G": gate, "S": source, "B": body})

    def inverter(self, name, output, input, wp, wn, l):
        self.mos("pmos", f"{name}P", wp, l, 1, output, input, "VDD")
        self.mos("nmos", f"{name}N", wn, l, 1, output, input, "VSS")

    # The kit's symbol passes Nx alone, so the format is given here to switch off
    # self-heating: at 60 nA a unit it is below 1 mK, and its thermal node stalls
    # the solver near zero current on slow supply ramps.
    def npn(self, name, collector, base, emitter, substrate="VSS"):
        self.add("npn", name, 'model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"',
                 {"C": collector, "B": base, "E": emitter, "S": substrate})

    def rppd(self, name, plus, minus, w, l):
        self.add("rppd", name, f"w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1",
                 {"P": plus, "M": minus})

    def chain(self, prefix, node, top, bottom, units, w, l):
        nets = [top] + [f"{node}{k}" for k in range(1, units)] + [bottom]
        for k in range(units):
            self.rppd(f"{prefix}{k}", nets[k], nets[k + 1], w, l)

    def cmim(self, name, plus, minus, w, l):
        self.add("cmim", name, f"model=cap_cmim w={w} l={l} m=1 spiceprefix=X",
                 {"P": plus, "M": minus})

    def release_delay(self, node, units, w, l, side, set_w, logic_w, logic_l):
        """okb through an rppd string into a MIM capacitor, reset by core_ok, squared up as okd and okdb."""
        self.chain("RDLY", node, "okb", "late", units, w, l)
        self.cmim("CDLY", "late", "VSS", side, side)
        self.group("sets late at once when core_ok falls")
        self.mos("pmos", "MSET", set_w, logic_l, 1, "late", "core_ok", "VDD")
        self.group("delayed core_ok and its complement")
        self.inverter("MLI1", "okd", "late", logic_w, logic_w, logic_l)
        self.inverter("MLI2", "okdb", "okd", logic_w, logic_w, logic_l)

    def wire_load(self, name, net, capacitance):
        self.add("cpara", name, f"model=cparasitic C={capacitance} spiceprefix=X",
                 {"P": net, "M": "VSS"})

    def wire_loads(self, loads, columns=8):
        self.group("estimated wire loads", columns)
        for index, (net, capacitance) in enumerate(loads):
            self.wire_load(f"CW{index}", net, capacitance)

    # OUTPUT
    def check_pins(self):
        nets = {}
        for x, y, net in self.labels:
            if nets.setdefault((x, y), net) != net:
                raise SystemExit(f"{self.cell}: pins at {x},{y} short {nets[(x, y)]} to {net}")

    def save(self):
        self.close()
        self.check_pins()
        (FOLDER / f"{self.cell}.sch").write_text("\n".join(self.lines) + "\n")
        (FOLDER / f"{self.cell}.sym").write_text(symbol(self.ports))


def symbol(ports):
    """Box with inputs and inouts on the left and outputs on the right."""
    left = [name for name, direction in ports if direction != "out"]
    right = [name for name, direction in ports if direction == "out"]
    bottom = 20 * max(len(left), len(right))
    lines = [VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -60 -20 60 -20 {}", f"L 4 -60 {bottom} 60 {bottom} {{}}",
             f"L 4 -60 -20 -60 {bottom} {{}}", f"L 4 60 -20 60 {bottom} {{}}"]

    # B lines in port order: they set the subcircuit pin order
    for name, direction in ports:
        if direction == "out":
            x, y, edge, just = 80, 20 * right.index(name), 60, 1
        else:
            x, y, edge, just = -80, 20 * left.index(name), -60, 0
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {min(x, edge)} {y} {max(x, edge)} {y} {{}}")
        lines.append(f"T {{{name}}} {edge + 5 if x < 0 else edge - 5} {y - 6} 0 {just} 0.15 0.15 {{}}")
    lines.append("T {@symname} -50 -45 0 0 0.2 0.2 {}")
    lines.append("T {@name} -50 -65 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"
