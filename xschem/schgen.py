"""Schematic writer for the leaf cells"""

from pathlib import Path

# pin offsets of the kit symbols, from their .sym boxes
PINS = {
    "sg13_hv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "npn13G2": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
}

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# one rppd unit U for every signal-path resistor, about 1 kOhm
UNIT = {"w": "1u", "l": "3.6u"}

NPN_FORMAT = "@spiceprefix@name @pinlist @model Nx=@Nx selft=0"


def _quote(value):
    text = str(value)
    return f'"{text}"' if " " in text else text


class Schematic:
    """Devices on a grid, joined by labels on their pins"""

    def __init__(self, name, columns=12, pitch=(320, 220)):
        self.name = name
        self.columns = columns
        self.pitch = pitch
        self.lines = []
        self.ports = []
        self.slot = 0
        self.labels = 0

    def port(self, net, direction="inout"):
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        y = -400 - 30 * len(self.ports)
        self.lines.append(f"C {{{symbol}.sym}} -300 {y} 0 0 {{name=p{len(self.ports) + 1} lab={net}}}")
        self.ports.append((net, direction))

    def text(self, message):
        y = -400 - 30 * (len(self.ports) + 2)
        self.lines.append(f"T {{{message}}} -300 {y} 0 0 0.3 0.3 {{}}")

    def _place(self):
        column = self.slot % self.columns
        row = self.slot // self.columns
        self.slot += 1
        return column * self.pitch[0], row * self.pitch[1]

    def _label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def device(self, model, name, pins, note="", **params):
        x, y = self._place()
        attributes = [f"name={name}", f"model={model}", "spiceprefix=X"]
        if model == "npn13G2":
            params.setdefault("Nx", 1)
            attributes.append(f'format="{NPN_FORMAT}"')
        if model == "rppd":
            params.setdefault("b", 0)
            params.setdefault("m", 1)
            params["body"] = pins.pop("body")
        attributes += [f"{key}={_quote(value)}" for key, value in params.items()]
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        for pin, net in pins.items():
            dx, dy = PINS[model][pin]
            self._label(x + dx, y + dy, net)
        if note:
            self.lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.12 0.12 {{}}")

    def string(self, prefix, top, bottom, count, note):
        """Units U in series, one instance each"""
        nodes = [top] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [bottom]
        for index in range(count):
            self.device("rppd", f"{prefix}_{index + 1}", {"P": nodes[index], "M": nodes[index + 1], "body": "vssa"},
                        note if index == 0 else "", **UNIT)

    def write(self, folder):
        folder = Path(folder)
        (folder / f"{self.name}.sch").write_text(HEADER + "\n".join(self.lines) + "\n")
        (folder / f"{self.name}.sym").write_text(self._symbol())

    def _symbol(self):
        height = 20 * max(len(self.ports), 1) + 20
        body = [
            HEADER.replace("K {}", "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"),
            f"B 4 -100 -20 100 {height - 20} {{}}",
            f"T {{@symname}} -90 -40 0 0 0.3 0.3 {{}}",
        ]
        for index, (net, direction) in enumerate(self.ports):
            y = 20 * index
            body.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir={direction}}}")
            body.append(f"L 4 -120 {y} -100 {y} {{}}")
            body.append(f"T {{{net}}} -90 {y - 6} 0 0 0.15 0.15 {{}}")
        return "\n".join(body) + "\n"
