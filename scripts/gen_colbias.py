#!/usr/bin/env python3
"""Generate xschem/moolark_colbias.sch and .sym, the column bias: 64 copies each of IREF, ITHR and IBIAS."""

import argparse
from pathlib import Path

CHANNELS = 64
HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# sizes in um as (width, length)
NMOS_UNIT = (2, 16)
NMOS_CASCODE = (8, 2)
PMOS_CASCODE = (10, 1)
CASCODE_BIAS = (1, 4)

# The nMOS side is a plain cascode mirror: the input current flows down a cascode diode into a mirror diode,
# and every copy repeats the pair, so input and copies sit at the same drain voltage over the whole range.
# The units are deep in weak inversion here, where an uncascoded 4u/4u copy at 0.1 uA carried 1.11 to 1.51
# times its input between 0.3 and 0.9 V of drain (tt). A wide-swing cascode starved its input cascode at
# ff_1v32_70c, where the diode's VGS is 0.11 V at 25 nA.
INPUTS = {
    "IREF": {"units": 4, "gate": "nir"},
    "ITHR": {"units": 1, "gate": "nit"},
}

# One bank for each kind of copy: its pin stem, the input it copies, the copy device, the reference units and
# the nMOS units that sink the reference and the cascode bias from the input.
BANKS = [
    {"stem": "IREF", "input": "IREF", "unit": (8, 8), "reference_units": 4, "sink_units": 16,
     "bias_units": 4, "gate": "pga", "cascode": "pca", "node": "xra",
     "note": "2 uA copies, 8u/8u (64 um2): 2.2 mV um / sqrt(WL) is 0.28 mV, times gm/Id of at most 9, "
             "so 0.25% sigma"},
    {"stem": "IBIAS", "input": "IREF", "unit": (4, 8), "reference_units": 4, "sink_units": 4,
     "bias_units": 1, "gate": "pgb", "cascode": "pcb", "node": "xrb",
     "note": "0.5 uA copies, 4u/8u (32 um2): 0.39 mV times gm/Id of at most 12, so 0.47% sigma"},
    {"stem": "ITHR", "input": "ITHR", "unit": (10, 10), "reference_units": 16, "sink_units": 16,
     "bias_units": 1, "gate": "pgt", "cascode": "pct", "node": "xrt",
     "note": "copies 1:1 of the ITHR pin, 10u/10u (100 um2): 0.22 mV times gm/Id of at most 25 at "
             "0.1 uA, so 0.55% sigma, falling to 0.3% at 1 uA"},
]

# routed lines across a bank of 64 copies, about 800 um of Metal2, and the short nets
WIRE_LOADS = [*[(bank[key], "150f") for bank in BANKS for key in ("gate", "cascode")],
              ("IREF", "10f"), ("nir", "10f"), ("ITHR", "10f"), ("nit", "10f")]


def ports():
    return [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "IREF"), ("iopin", "ITHR"),
            *[("iopin", f"{stem}{k}") for stem in ("IREF", "ITHR", "IBIAS") for k in range(CHANNELS)]]


def bus(name, count):
    return f"{name}[{count - 1}:0]" if count > 1 else name


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def symbol(self, path, x, y, attributes, flip=0):
        self.lines.append(f"C {{{path}}} {x} {y} 0 {flip} {{{attributes}}}")

    def label(self, x, y, net, right=False):
        self.label_count += 1
        self.symbol("devices/lab_pin.sym", x, y, f"name=l{self.label_count} lab={net}",
                    flip=1 if right else 0)

    def mos(self, kind, name, x, y, drain, gate, source, bulk, size):
        width, length = size
        self.symbol(f"sg13g2_pr/sg13_lv_{kind}.sym", x, y,
                    f"name={name} l={length:g}u w={width:g}u ng=1 m=1 "
                    f"model=sg13_lv_{kind} spiceprefix=X")
        upper, lower = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, upper, right=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, lower, right=True)
        self.label(x + 20, y, bulk, right=True)

    def capacitor(self, name, x, y, net, value):
        self.symbol("devices/capa.sym", x, y, f"name={name} m=1 value={value}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")


def draw_inputs(sheet):
    sheet.text("inputs: nMOS cascode diode over the mirror diode", 0, -1300, 0.3)
    for index, (pin, entry) in enumerate(INPUTS.items()):
        x = 800 * index
        units = entry["units"]
        gate = entry["gate"]
        sheet.mos("nmos", bus(f"Mncin{pin.lower()}", units), x, -1100, pin, pin, gate, "VSS", NMOS_CASCODE)
        sheet.text(f"cascode diode, {NMOS_CASCODE[0]}u/{NMOS_CASCODE[1]}u a unit; 2 um long to keep its own "
                   "DIBL off the copies", x + 40, -1160)
        sheet.mos("nmos", bus(f"Mnin{pin.lower()}", units), x, -900, gate, gate, "VSS", "VSS", NMOS_UNIT)
        sheet.text(f"mirror diode, {units} of {NMOS_UNIT[0]}u/{NMOS_UNIT[1]}u; long and narrow for a lower "
                   "gm/Id, since its mismatch moves a whole bank's mean", x + 40, -960)


def draw_bank(sheet, bank, y):
    stem = bank["stem"].lower()
    entry = INPUTS[bank["input"]]
    gate, cascode, node = bank["gate"], bank["cascode"], bank["node"]
    sink = f"ns{stem}"
    sheet.text(f"{bank['stem']} bank: {bank['note']}", 0, y - 300, 0.3)

    # reference
    units = bank["reference_units"]
    sheet.mos("pmos", bus(f"Mr{stem}", units), 0, y - 100, node, gate, "VDD", "VDD", bank["unit"])
    sheet.text(f"reference, {units} copy units carrying {units} copy currents, so that the line to the "
               f"64 gates settles {units} times faster at start-up", 40, y - 160)
    sheet.mos("pmos", bus(f"Mrc{stem}", units), 0, y + 100, gate, cascode, node, "VDD", PMOS_CASCODE)
    sheet.text("cascode, as the copies' own", 40, y + 40)
    sheet.mos("nmos", bus(f"Mnsc{stem}", bank["sink_units"]), 300, y - 100, gate, bank["input"], sink,
              "VSS", NMOS_CASCODE)
    sheet.mos("nmos", bus(f"Mns{stem}", bank["sink_units"]), 300, y + 100, sink, entry["gate"], "VSS",
              "VSS", NMOS_UNIT)
    sheet.text(f"sink, {bank['sink_units']} nMOS units, cascoded like the input", 340, y - 160)

    # cascode bias
    sheet.mos("pmos", f"Mb{stem}", 600, y - 100, cascode, cascode, "VDD", "VDD", CASCODE_BIAS)
    sheet.text(f"cascode gate: {CASCODE_BIAS[0]}u/{CASCODE_BIAS[1]}u diode, whose VSG exceeds the "
               "cascode's by the mirror's drain room, 0.1 to 0.3 V", 640, y - 160)
    sheet.mos("nmos", bus(f"Mnb{stem}", bank["bias_units"]), 600, y + 100, cascode, entry["gate"], "VSS",
              "VSS", NMOS_UNIT)
    sheet.text("uncascoded: its DIBL only moves the cascode gate", 640, y + 40)

    # copies
    width, length = bank["unit"]
    sheet.text(f"copies, each its own instance: {width}u/{length}u mirror over a "
               f"{PMOS_CASCODE[0]}u/{PMOS_CASCODE[1]}u cascode, as the reference. The cascode is wide for "
               "drain room, and its own mismatch moves the mirror's drain by under 1 mV", 1000, y - 160)
    for k in range(CHANNELS):
        x = 1000 + 200 * k
        drain = f"x{stem}{k}"
        sheet.mos("pmos", f"M{stem}{k}", x, y - 100, drain, gate, "VDD", "VDD", bank["unit"])
        sheet.mos("pmos", f"Mc{stem}{k}", x, y + 100, f"{bank['stem']}{k}", cascode, drain, "VDD",
                  PMOS_CASCODE)


def schematic():
    sheet = Sheet()
    sheet.text("moolark_colbias: cascoded pMOS mirrors from IREF and ITHR to 64 copies each of IREF, "
               "ITHR and IBIAS", -600, -1700, 0.4)
    sheet.text("Generated by scripts/gen_colbias.py. Edit the script and rerun it, not this file.",
               -600, -1640, 0.3)

    for index, (kind, net) in enumerate(ports()):
        sheet.symbol(f"devices/{kind}.sym", -600, -1500 + 30 * index, f"name=p{index + 1} lab={net}")

    draw_inputs(sheet)
    for index, bank in enumerate(BANKS):
        draw_bank(sheet, bank, 800 * index)

    sheet.text("wire-load estimates", 2400, -1300, 0.3)
    for index, (net, value) in enumerate(WIRE_LOADS):
        sheet.capacitor(f"CW{index}", 2400 + 100 * index, -1150, net, value)

    return "\n".join(HEADER + sheet.lines) + "\n"


def symbol():
    names = ports()
    left = [net for _, net in names if net in ("IREF", "ITHR")]
    right = [net for _, net in names if net not in ("VDD", "VSS", "IREF", "ITHR")]
    height = 20 * len(right) + 40
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -120 -20 120 -20 {{}}", f"L 4 120 -20 120 {height} {{}}",
             f"L 4 120 {height} -120 {height} {{}}", f"L 4 -120 {height} -120 -20 {{}}"]

    def pin(net, x, y, stub, text, flip):
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir=inout}}")
        lines.append(f"L 7 {stub[0]} {stub[1]} {stub[2]} {stub[3]} {{}}")
        lines.append(f"T {{{net}}} {text[0]} {text[1]} 0 {flip} 0.2 0.2 {{}}")

    pin("VDD", 0, -40, (0, -40, 0, -20), (-10, -15), 0)
    pin("VSS", 0, height + 20, (0, height, 0, height + 20), (-10, height - 20), 0)
    for index, net in enumerate(left):
        y = 20 + 40 * index
        pin(net, -140, y, (-140, y, -120, y), (-115, y - 5), 0)
    for index, net in enumerate(right):
        y = 20 * index
        pin(net, 140, y, (120, y, 140, y), (115, y - 5), 1)
    lines.append("T {@symname} -100 200 0 0 0.3 0.3 {}")
    lines.append("T {@name} 60 -45 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent.parent / "xschem"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=folder / "moolark_colbias.sch",
                        help="schematic to write; the symbol goes beside it")
    arguments = parser.parse_args()
    if arguments.output.suffix != ".sch":
        parser.error("--output must end in .sch")
    arguments.output.write_text(schematic())
    arguments.output.with_suffix(".sym").write_text(symbol())


if __name__ == "__main__":
    main()
