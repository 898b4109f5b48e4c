#!/usr/bin/env python3
"""Write xschem/divider.sch, the trim divider, whose string and tap tree are regular."""
import sys

UNIT_L = 148.6     # um, long unit of the fixed string, about 440 kohm
SEGMENT_L = 8.3    # um, tap segment, about 24.9 kohm, 5 mV at the output
TOP_UNITS = 10
BOTTOM_UNITS = 12
BOTTOM_SEGMENTS = 3
TAPS = 16
BITS = 4

lines = []
counter = {"label": 0}


def label(x, y, net):
    counter["label"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{counter['label']} lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0 0.3 0.3 {{}}")


def resistor(name, x, y, top, bottom, length, comment=None):
    note = f'\ncomment="{comment}"' if comment else ""
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={length}e-6 "
                 f"model=rhigh body=VSS spiceprefix=X b=0 m=1{note}}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def capacitor(name, symbol, x, y, top, bottom, attributes, comment=None):
    note = f'\ncomment="{comment}"' if comment else ""
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {attributes} spiceprefix=X{note}}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def nmos(name, x, y, drain, gate, source, w, l, comment=None):
    note = f'\ncomment="{comment}"' if comment else ""
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 "
                 f"model=sg13_hv_nmos spiceprefix=X{note}}}")
    label(x - 20, y, gate)
    label(x + 20, y - 30, drain)
    label(x + 20, y, "VSS")
    label(x + 20, y + 30, source)


def pmos(name, x, y, drain, gate, source, w, l, comment=None):
    note = f'\ncomment="{comment}"' if comment else ""
    lines.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 "
                 f"model=sg13_hv_pmos spiceprefix=X{note}}}")
    label(x - 20, y, gate)
    label(x + 20, y - 30, source)
    label(x + 20, y, "VIN")
    label(x + 20, y + 30, drain)


lines += ["v {xschem version=3.4.5 file_version=1.2 generator=\"tools/divider_sch.py, do not edit\"}",
          "G {}", "K {}", "V {}", "S {}", "E {}"]

# PORTS
for index, (symbol, net) in enumerate([("iopin", "VIN"), ("iopin", "VSS"), ("iopin", "VOUT"),
                                       ("ipin", "TRIM0"), ("ipin", "TRIM1"), ("ipin", "TRIM2"),
                                       ("ipin", "TRIM3"), ("opin", "FB")]):
    lines.append(f"C {{{symbol}.sym}} -400 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# STRING
text(-20, -200, "string, code 0 tap at the top")
nodes = ["VOUT"] + [f"top{i}" for i in range(1, TOP_UNITS)] + ["tap0"]
for i in range(TOP_UNITS):
    resistor(f"RT{i}", i * 60, 0, nodes[i], nodes[i + 1], UNIT_L,
             "long unit, keeps the extracted netlist small" if i == 0 else None)
for i in range(TAPS - 1):
    resistor(f"RS{i}", i * 60, 200, f"tap{i}", f"tap{i + 1}", SEGMENT_L,
             "one trim step, 5 mV at VOUT" if i == 0 else None)
nodes = ["tap15"] + [f"bottom{i}" for i in range(1, BOTTOM_SEGMENTS + BOTTOM_UNITS)] + ["VSS"]
for i in range(BOTTOM_SEGMENTS):
    resistor(f"RB{i}", i * 60, 400, nodes[i], nodes[i + 1], SEGMENT_L,
             "short units set code 8 at 1.10 V" if i == 0 else None)
for i in range(BOTTOM_UNITS):
    k = BOTTOM_SEGMENTS + i
    resistor(f"RU{i}", (k) * 60, 400, nodes[k], nodes[k + 1], UNIT_L)

# TAP TREE
text(-20, 560, "binary tap tree, LSB first, carries no DC current")
level_nodes = [f"tap{i}" for i in range(TAPS)]
y = 700
for bit in range(BITS):
    merged = []
    for pair in range(len(level_nodes) // 2):
        out = "FB" if bit == BITS - 1 else f"sel{bit}_{pair}"
        x = pair * 240
        nmos(f"MS{bit}_{2 * pair}", x, y, level_nodes[2 * pair], f"TRIMB{bit}", out, 0.5, 0.6,
             "minimum switch, source near 0.6 V" if bit == 0 and pair == 0 else None)
        nmos(f"MS{bit}_{2 * pair + 1}", x + 120, y, level_nodes[2 * pair + 1], f"TRIMT{bit}", out, 0.5, 0.6)
        merged.append(out)
    level_nodes = merged
    y += 200

# TRIM INVERTERS
text(-20, y, "trim inverters on VIN")
y += 140
for bit in range(BITS):
    x = bit * 300
    pmos(f"MPA{bit}", x, y, f"TRIMB{bit}", f"TRIM{bit}", "VIN", 0.5, 0.5, "static, minimum size" if bit == 0 else None)
    nmos(f"MNA{bit}", x, y + 100, f"TRIMB{bit}", f"TRIM{bit}", "VSS", 0.5, 0.6)
    pmos(f"MPB{bit}", x + 150, y, f"TRIMT{bit}", f"TRIMB{bit}", "VIN", 0.5, 0.5)
    nmos(f"MNB{bit}", x + 150, y + 100, f"TRIMT{bit}", f"TRIMB{bit}", "VSS", 0.5, 0.6)
y += 300

# COMPENSATION
text(-20, y, "compensation, ten times the string's own capacitance")
y += 100
capacitor("CT", "cap_cmim", 0, y, "FB", "VOUT", "model=cap_cmim w=32.7e-6 l=32.7e-6 m=1",
          "1.6 pF, bottom plate on VOUT")
capacitor("CB", "cap_cmim", 150, y, "FB", "VSS", "model=cap_cmim w=29.4e-6 l=29.4e-6 m=1",
          "1.30 pF, the ratio of the string at mid-range of the taps")

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
