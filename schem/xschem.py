"""Writes xschem schematics and symbols from device lists, for cells too big to draw by hand.

Devices and subcircuit instances are placed on a grid with a net label on every pin, so the
schematic reads as a netlist on paper: each device sits in a row with its gate net on the left,
drain above and source below."""

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
DEVICE = {"n": "sg13g2_pr/sg13_lv_nmos.sym", "p": "sg13g2_pr/sg13_lv_pmos.sym"}
# pin offsets of the kit's MOS symbols: drain, gate, source, bulk
MOS_PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
COLUMN = 260
ROW = 140


class Schematic:
    def __init__(self, title):
        self.title = title
        self.lines = []
        self.labels = 0
        self.column = 0
        self.row = 0
        self.per_column = 12

    def _label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def _next(self):
        x, y = self.column * COLUMN, self.row * ROW
        self.row += 1
        if self.row == self.per_column:
            self.row, self.column = 0, self.column + 1
        return x, y

    def mos(self, name, kind, drain, gate, source, width, fingers=1):
        x, y = self._next()
        bulk = "VSS" if kind == "n" else "VDD"
        self.lines.append(f"C {{{DEVICE[kind]}}} {x} {y} 0 0 {{name={name}\nl=0.13u\nw={width:.2f}u\nng={fingers}\n"
                          f"m=1\nmodel=sg13_lv_{kind}mos\nspiceprefix=X\n}}")
        pins = MOS_PINS[kind]
        for pin, net in (("D", drain), ("G", gate), ("S", source), ("B", bulk)):
            dx, dy = pins[pin]
            self._label(x + dx, y + dy, net, flip=0 if pin == "G" else 1)

    def instance(self, name, symbol, pins, nets):
        """A subcircuit instance; pins are (pin, dx, dy) of its symbol, nets by pin."""
        if self.row:
            self.row, self.column = 0, self.column + 1
        x, y = self.column * COLUMN, 0
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, dx, dy in pins:
            self._label(x + dx, y + dy, nets[pin], flip=0 if dx < 0 else 1)
        self.column += 1

    def write(self, path, inputs, outputs, supplies=("VDD", "VSS")):
        lines = [HEADER.rstrip("\n"), f"T {{{self.title}}} -400 -300 0 0 0.4 0.4 {{}}"]
        y = -200
        for index, net in enumerate(outputs):
            lines.append(f"C {{opin.sym}} -300 {y + 40 * index} 0 0 {{name=po{index} lab={net}}}")
        y += 40 * len(outputs)
        for index, net in enumerate(inputs):
            lines.append(f"C {{ipin.sym}} -300 {y + 40 * index} 0 0 {{name=pi{index} lab={net}}}")
        y += 40 * len(inputs)
        for index, net in enumerate(supplies):
            lines.append(f"C {{iopin.sym}} -320 {y + 40 * index} 0 1 {{name=ps{index} lab={net}}}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines + self.lines) + "\n")


def symbol(path, left, right, supplies=("VDD", "VSS"), note=None, grounds=()):
    """A box symbol with inputs on the left and outputs on the right; returns its pin offsets.

    Pins are listed outputs first, then inputs and supplies, which is the port order of the
    subcircuit that xschem writes. Grounds are further inout pins on the lower edge, beside
    the second supply. A note goes into the version line, where xschem keeps a file's
    comments."""
    rows = max(len(left), len(right))
    half = 20 * rows // 2 + 30
    header = HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}')
    if note:
        header = header.replace("file_version=1.2}", f"file_version=1.2\n* {note}\n}}", 1)
    lines = [header.rstrip("\n")]
    lines += [f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 -100 {half} 100 {half} {{}}",
              f"L 4 -100 {-half} -100 {half} {{}}", f"L 4 100 {-half} 100 {half} {{}}",
              f"L 4 0 {-half - 20} 0 {-half} {{}}", f"L 4 0 {half} 0 {half + 20} {{}}"]
    pins = []
    boxes = []
    texts = []
    for side, names, sign, direction in ((right, right, 1, "out"), (left, left, -1, "in")):
        top = -20 * (len(names) - 1) // 2
        for index, name in enumerate(names):
            y = top + 20 * index
            x = 120 * sign
            lines.append(f"L 4 {100 * sign} {y} {x} {y} {{}}")
            boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
            anchor = 95 * sign
            texts.append(f"T {{{name}}} {anchor} {y - 4} 0 {1 if sign > 0 else 0} 0.2 0.2 {{}}")
            pins.append((name, x, y))
    for name, y in zip(supplies, (-half - 20, half + 20)):
        boxes.append(f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={name} dir=inout}}")
        pins.append((name, 0, y))
    for index, name in enumerate(grounds):
        x, y = 60 * (1 if index % 2 else -1) * (index // 2 + 1), half + 20
        lines.append(f"L 4 {x} {half} {x} {y} {{}}")
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
        texts.append(f"T {{{name}}} {x} {half - 16} 0 0 0.2 0.2 {{hcenter=true}}")
        pins.append((name, x, y))
    texts += ["T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}", f"T {{@name}} 105 {-half - 12} 0 0 0.2 0.2 {{}}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + boxes + texts) + "\n")
    return pins
