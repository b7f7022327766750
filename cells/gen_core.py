#!/usr/bin/env python3
"""Type out the core schematic.

The core holds long regular arrays of unit capacitors, so its schematic is
written by this script rather than by hand. Edit the tables here and rerun
`python3 cells/gen_core.py`; never edit cells/core.sch itself. With --out
PATH the schematic goes to PATH instead, which the build uses to check that
the committed copy is current.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
KIT_SYMBOLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/xschem")
XSCHEM_DEVICES = os.environ.get("XSCHEM_DEVICES", "/usr/local/share/xschem/xschem_library/devices")

# unit capacitors, top plate first (c0)
UNIT_CF = 11.03     # 0.25 pF: 2 fF/um2 on (11.03 + 0.15) um squared
UNIT_COS = 22.21    # 1 pF: 2 fF/um2 on (22.21 + 0.15) um squared
N_CF = 20
N_CREF = 20
N_COS = 25
N_DUMMY = 30        # ring around the interdigitated Cf/Cref array


def symbol_pins(symbol):
    """Pin name to (x, y) offset, read from the symbol's pin boxes."""
    for folder in (HERE, KIT_SYMBOLS, XSCHEM_DEVICES):
        path = os.path.join(folder, symbol)
        if os.path.exists(path):
            break
    else:
        sys.exit(f"gen_core: symbol {symbol} not found")
    pins = {}
    for line in open(path):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        sys.exit(f"gen_core: no pins in {symbol}")
    return pins


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}",
                      "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def place(self, symbol, x, y, attrs, nets, note=None):
        pins = symbol_pins(symbol)
        if set(pins) != set(nets):
            sys.exit(f"gen_core: {attrs} wants pins {sorted(pins)}, got {sorted(nets)}")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.labels += 1
            flip = 0 if dx < 0 else 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} "
                              f"{{name=l{self.labels} lab={net}}}")
        if note:
            self.text(note, x + 60, y - 20, 0.2)

    def write(self, path):
        with open(path, "w") as out:
            out.write("\n".join(self.lines) + "\n")


def mim(sheet, name, x, y, side, top, bottom, note=None):
    attrs = f"name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X"
    sheet.place("sky130_fd_pr/cap_mim_m3_1.sym", x, y, attrs,
                {"c0": top, "c1": bottom}, note)


def switch(sheet, name, x, y, cell, a, b, ck, ckb, note=None):
    sheet.place(f"{cell}.sym", x, y, f"name={name}",
                {"A": a, "B": b, "CK": ck, "CKB": ckb, "VDD": "VDD", "VSS": "VSS"}, note)


def main():
    sheet = Sheet()
    sheet.text("CDS charge-difference integrator core (typed by cells/gen_core.py)", -400, -700, 0.4)

    # amplifier
    sheet.place("ota.sym", 0, -400, "name=xota",
                {"VDD": "VDD", "VSS": "VSS", "INP": "VCM", "INN": "N", "OUT": "OUT",
                 "VBP": "VBP", "VBN": "VBN"},
                "offset stored on Cos in series with INN")

    # switches
    switch(sheet, "xsx", 600, -400, "tgate", "SENSE", "VCM", "P1", "P1B",
           "S_X, sense node to VCM in reset")
    switch(sheet, "xsp", 600, -250, "tgate", "P", "VCM", "P1", "P1B",
           "S_P, empties Cf in reset")
    switch(sheet, "xsfb", 600, -100, "tgate_lvt", "P", "OUT", "P2", "P2B",
           "S_FB, LVT for 0.15 V to 1.15 V")
    for index, leg in enumerate("abcd"):
        switch(sheet, f"xaz1{leg}", 1100 + 200 * index, -400, "tgate", "N", "AZM", "P1E", "P1EB",
               "S_AZ inner leg, 4 in parallel for the reset-loop pole" if index == 0 else None)
        switch(sheet, f"xaz2{leg}", 1100 + 200 * index, -250, "tgate", "AZM", "OUT", "P1E", "P1EB",
               "S_AZ outer leg" if index == 0 else None)
    switch(sheet, "xazs", 1100, -100, "tgate", "AZM", "VCM", "P1EB", "P1E",
           "T-switch shunt, holds AZM at VCM so N sees no leakage")

    # offset-storage capacitor, top plate on N
    for index in range(N_COS):
        mim(sheet, f"Cos{index + 1}", 150 * (index % 13), 100 + 150 * (index // 13), UNIT_COS,
            "N", "SENSE", "Cos 25 pF for kT/C at S_AZ" if index == 0 else None)

    # feedback and reference arrays, top plates on SENSE
    for index in range(N_CF):
        mim(sheet, f"Cf{index + 1}", 150 * (index % 10), 500 + 150 * (index // 10), UNIT_CF,
            "SENSE", "P", "Cf 5 pF, sets VP/Cf gain" if index == 0 else None)
    for index in range(N_CREF):
        mim(sheet, f"Cref{index + 1}", 150 * (index % 10), 900 + 150 * (index // 10), UNIT_CF,
            "SENSE", "REFD", "Cref 5 pF, nulls the die's base" if index == 0 else None)
    for index in range(N_DUMMY):
        mim(sheet, f"Cd{index + 1}", 150 * (index % 10), 1300 + 150 * (index // 10), UNIT_CF,
            "VSS", "VSS", "dummy ring units" if index == 0 else None)

    # estimated wire loads
    sheet.text("estimated wire loads (dropped once drawn)", 1700, 100, 0.3)
    loads = [("SENSE", "150f"), ("N", "60f"), ("P", "40f"), ("OUT", "80f"),
             ("AZM", "20f"), ("REFD", "60f")]
    for index, (net, value) in enumerate(loads):
        sheet.place("capa.sym", 1700 + 120 * index, 250, f"name=Cw{index + 1} value={value}",
                    {"p": net, "m": "VSS"})

    # ports
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VCM"), ("iopin", "SENSE"),
             ("opin", "OUT"), ("iopin", "REFD"), ("iopin", "VBP"), ("iopin", "VBN"),
             ("ipin", "P1"), ("ipin", "P1B"), ("ipin", "P1E"), ("ipin", "P1EB"),
             ("ipin", "P2"), ("ipin", "P2B")]
    for index, (kind, net) in enumerate(ports):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {-600 + 40 * index} 0 0 "
                           f"{{name=p{index + 1} lab={net}}}")

    target = os.path.join(HERE, "core.sch")
    if len(sys.argv) == 3 and sys.argv[1] == "--out":
        target = sys.argv[2]
    elif len(sys.argv) != 1:
        sys.exit("usage: gen_core.py [--out PATH]")
    sheet.write(target)
    print(f"gen_core: wrote {target}")


if __name__ == "__main__":
    main()
