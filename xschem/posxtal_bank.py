"""Types out xschem/posxtal_bank.sch, the fixed cap plus five binary branches.

Run from the project's root: python3 xschem/posxtal_bank.py xschem/posxtal_bank.sch
"""
import sys

UNIT_W = "16.17u"
FIX_W = sys.argv[2] if len(sys.argv) > 2 else "67.65u"
out = sys.argv[1]

lines = [
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}", "K {}", "V {}", "S {}", "E {}",
]
label_count = 0


def label(x, y, net, flip):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count} lab={net}}}")


def text(x, y, body):
    lines.append(f"T {{{body}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(kind, x, y, name, size, d, g, s, b, reason):
    model = f"sg13_lv_{kind}"
    lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} {size} model={model} spiceprefix=X}}")
    if kind == "nmos":
        label(x + 20, y - 30, d, 1)
        label(x + 20, y + 30, s, 1)
    else:
        label(x + 20, y - 30, s, 1)
        label(x + 20, y + 30, d, 1)
    label(x - 20, y, g, 0)
    label(x + 20, y, b, 1)
    text(x + 60, y - 20, reason)


def cap(x, y, symbol, name, attrs, top, bottom, reason):
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {attrs} spiceprefix=X}}")
    label(x, y - 30, top, 1)
    label(x, y + 30, bottom, 1)
    text(x + 40, y - 20, reason)


text(-600, -480, "posxtal trim bank, typed out by xschem/posxtal_bank.py")

# ports
for k, (sym, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "X"),
                                ("ipin", "T4"), ("ipin", "T3"), ("ipin", "T2"),
                                ("ipin", "T1"), ("ipin", "T0")]):
    lines.append(f"C {{{sym}.sym}} -600 {-400 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")

# fixed part
cap(-400, 0, "cap_cmim", "CFIX", f"model=cap_cmim w={FIX_W} l={FIX_W} m=1", "X", "VSS",
    "fixed part, 8 pF at code 0 less pad 0.26 pF, bond pad 0.2 pF, core 0.4 pF and open branches (tt)")
cap(-400, 200, "cap_cpara", "CWX", "model=cparasitic C=30f", "X", "VSS",
    "TopMetal1 run of X across the array")

# binary branches
for bit in range(5):
    units = 2 ** bit
    x0 = 200 + 900 * bit
    plate, middle, trim = f"B{bit}", f"M{bit}", f"T{bit}"
    cap(x0, -300, "cap_cmim", f"C{bit}", f"model=cap_cmim w={UNIT_W} l={UNIT_W} m={units}", "X", plate,
        "unit 0.387 pF step plus 7.5 fF left by an open unit, binary by m")
    cap(x0, -100, "cap_cpara", f"CWB{bit}", f"model=cparasitic C={2 + 1.5 * units:g}f", plate, "VSS",
        "Metal5 bottom plate to substrate 1.5 fF per unit, plus 2 fF wire")
    mos("nmos", x0, 100, f"MS{bit}", f"l=0.13u w=7u ng=2 m={units}", plate, trim, middle, "VSS",
        "switch half at the plate, 7u per unit, 11.4 ohm with MI at 16 units (tt). Open it sees Vgs = -B and leaks nothing")
    mos("nmos", x0, 300, f"MI{bit}", f"l=0.13u w=7u ng=2 m={units}", middle, trim, "VSS", "VSS",
        "inverter NMOS and lower switch half, as MS")
    mos("pmos", x0, 500, f"MIP{bit}", "l=0.13u w=1u ng=1 m=1", middle, trim, "VDD", "VDD",
        "inverter PMOS, holds M at VDD against MI leakage (0.4 uA at ff_hot)")
    mos("nmos", x0 + 450, 100, f"MHU{bit}", "l=0.5u w=0.3u ng=1 m=1", middle, middle, plate, "VSS",
        "open-plate pull-up, a diode from M at VDD, so an open plate rests near VDD - VT and its troughs stay above VSS")
    mos("nmos", x0 + 450, 300, f"MHD{bit}", "l=0.13u w=0.15u ng=1 m=1", plate, "VSS", "VSS", "VSS",
        "open-plate pull-down, minimum off NMOS, a leak that keeps the pull-up conducting")

open(out, "w").write("\n".join(lines) + "\n")
