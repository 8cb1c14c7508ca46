"""Types out xschem/posxtal_rbias.sch from the device table below.

Run from the project's root: python3 xschem/posxtal_rbias.py xschem/posxtal_rbias.sch
"""
import sys

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
CPARA = "sg13g2_pr/cap_cpara.sym"

# pin offsets from the symbol origin
PINS = {
    NMOS: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PMOS: {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    CPARA: {"p": (0, -30), "m": (0, 30)},
}

# name, symbol, w, l, m, pins, reason
N1_W, N1_L = "1u", "20u"
P0_M = 20
PS_W, PS_L = "1u", "10u"
R_W, R_L = "0.3u", "10u"
NR, NM = 4, 2
REPLICA_REASON = "replica, 8 nA per square: VGS 23 mV ff_hot to 270 mV ss_cold"
MAIN_REASON = "main, twice the replica W/L: g = 4 I0 / UT, 110 Mohm tt"

N1_STACK = 4
devices = [
    (f"MN{k + 1}", NMOS, N1_W, N1_L, 1,
     dict(d="PG" if k == N1_STACK - 1 else f"n{k + 1}", g="NB", s=f"n{k}" if k else "VSS", b="VSS"),
     "four NB units in series, a quarter unit's current" if k == 0 else "NB stack")
    for k in range(N1_STACK)
] + [
    ("MP0", PMOS, "1u", "2u", P0_M, dict(s="VDD", g="PG", d="PG", b="VDD"), "diode m=20, about 1/350 to each l 40 um source"),
]
for side, gate in (("A", "GA"), ("B", "GB")):
    nodes = ["VDD", f"s{side.lower()}1", f"s{side.lower()}2", f"s{side.lower()}3", gate]
    for k in range(4):
        devices.append((f"MP{side}{k+1}", PMOS, PS_W, PS_L, 1,
                        dict(s=nodes[k], g="PG", d=nodes[k + 1], b="VDD"),
                        "62 pA replica current, l 40 um in four" if k == 0 else "source stack"))

# XO's DC level, less an rppd drop and one VGS, gives XF, the level at which the resistor holds XI.
devices.append(("MOS1", NMOS, N1_W, N1_L, 1, dict(d="XOF", g="NB", s="mos1", b="VSS"),
                "two NB units in series, 50 nA through ROFF"))
devices.append(("MOS2", NMOS, N1_W, N1_L, 1, dict(d="mos1", g="NB", s="VSS", b="VSS"), "ROFF sink"))
devices.append(("MF", NMOS, "0.3u", "10u", 1, dict(d="VDD", g="XOF", s="XF", b="VSS"),
                "follower, VGS 0.2 V ff_hot to 0.4 V ss_cold"))
devices.append(("MFS", NMOS, N1_W, N1_L, 1, dict(d="XF", g="NB", s="VSS", b="VSS"),
                "one NB unit, 0.1 uA follower bias"))

# The replicas stand on XF and on a low-passed XI, which carry no 10 MHz swing, so the gates do
# not follow the swing and are not pumped below the terminals.
def stack(prefix, n, top, bottom, gate, first, rest):
    nodes = [top] + [f"{prefix.lower()}{k}" for k in range(1, n)] + [bottom]
    for k in range(n):
        devices.append((f"{prefix}{k+1}", NMOS, R_W, R_L, 1,
                        dict(d=nodes[k], g=gate, s=nodes[k + 1], b="VSS"), first if k == 0 else rest))

for side, gate, reference, src, drn in (("A", "GA", "XF", "XS", "XI"), ("B", "GB", "XIF", "XI", "XS")):
    stack(f"MR{side}", NR, gate, reference, gate, REPLICA_REASON, "replica stack")
    stack(f"MM{side}", NM, src, drn, gate, MAIN_REASON, "main stack")

# power-up one-shot: a nA source from PG charges COS, and until it passes the inverter's
# threshold the switch holds XI at XF, the resistor's own equilibrium
devices.append(("MPOS", PMOS, "1u", "2u", 2, dict(s="PS", g="PG", d="OS", b="VDD"),
                "2.2 nA, two units of MP0: 120 fF to the threshold in about 30 us"))
devices.append(("MPI", PMOS, "0.3u", "4u", 1, dict(s="VDD", g="OS", d="SW", b="VDD"),
                "one-shot inverter, long, since OS crosses its threshold in 10 us and its shoot-through counts in VDD"))
devices.append(("MNI", NMOS, "0.3u", "0.5u", 1, dict(d="SW", g="OS", s="VSS", b="VSS"),
                "one-shot inverter, short, to hold SW down against XI's swing through MSW"))
devices.append(("MSW", NMOS, "0.3u", "0.13u", 1, dict(d="XF", g="SW", s="XI", b="VSS"),
                "power-up switch, narrow because XI's troughs give it VGS > 0 when open"))

# While VDD still rises, CR's current through MRD, doubled by MRM, outweighs MSM's nA sink, so RH
# stands high and MPG stops the one-shot's timing. XF follows the supplies and IBIAS until their
# ramp ends, and the switch must hold XI there until then.
# When the supply falls, MOF and MRF let OS and RD follow it down to 0.1 to 0.3 V, so that a
# power-up after a short power-down finds the one-shot armed and the ramp diode ready to conduct.
# They conduct only with VDD a threshold below the node, which a supply step within the operating
# range does not reach, so such a step cannot close the switch again.
devices.append(("MRD", PMOS, "1u", "10u", 1, dict(s="VDD", g="RD", d="RD", b="VDD"),
                "ramp diode, CR's current at the supply's slew"))
devices.append(("MRM", PMOS, "1u", "10u", 2, dict(s="VDD", g="RD", d="RH", b="VDD"),
                "two units of MRD: RH rises above 0.4 V/ms, long for 50 pA off at ff_hot"))
devices.append(("MSI", PMOS, "1u", "2u", 1, dict(s="VDD", g="PG", d="SD", b="VDD"),
                "one unit of MP0, the ramp threshold's current"))
devices.append(("MSD", NMOS, "0.3u", "10u", 1, dict(d="SD", g="SD", s="VSS", b="VSS"), "sink diode"))
devices.append(("MSM", NMOS, "0.3u", "10u", 1, dict(d="RH", g="SD", s="VSS", b="VSS"), "RH's sink, 1.1 nA"))
devices.append(("MPG", PMOS, "0.3u", "10u", 1, dict(s="PW", g="RH", d="PS", b="VDD"),
                "gates the one-shot's current, long: a short one leaks 0.1 nA at ff_hot"))
devices.append(("MPW", PMOS, "1u", "2u", 1, dict(s="VDD", g="NB", d="PW", b="VDD"),
                "off until VDD clears NB by a threshold: below that PG lies at VSS and MPOS would pass VDD to OS"))
devices.append(("MOF", PMOS, "1u", "0.5u", 1, dict(s="OS", g="VDD", d="VSS", b="VDD"),
                "OS follows VDD down, 0.23 V left after 20 us off at ss_cold"))
devices.append(("MRF", PMOS, "1u", "0.5u", 1, dict(s="RD", g="VDD", d="VSS", b="VDD"),
                "RD follows VDD down, 0.27 V left after 20 us off at ss_cold"))

# While the switch is closed, a few nA from PG charges each of the resistor's gates, which then
# come down to rest from above at the replicas' exponential rate rather than climb to it at 62 pA,
# which takes milliseconds at ss_cold.
devices.append(("MPN", PMOS, "0.3u", "20u", 1, dict(s="VDD", g="SW", d="SWN", b="VDD"),
                "SWN inverter, weak, so that SWN's edge kicks no node above VDD"))
devices.append(("MNN", NMOS, "0.3u", "4u", 1, dict(d="SWN", g="SW", s="VSS", b="VSS"), "SWN inverter"))
for side, gate in (("A", "GA"), ("B", "GB")):
    devices.append((f"MB{side}", PMOS, "1u", "0.5u", 2, dict(s="VDD", g="PG", d=f"B{side}", b="VDD"),
                    "4.5 nA at ss_cold"))
    devices.append((f"MS{side}", PMOS, "0.3u", "20u", 1, dict(s=f"B{side}", g="SWN", d=gate, b="VDD"),
                    "gate start-up switch, 6 pA off at ff_hot against the replica's 62"))

passives = [
    ("ROFF", "sg13g2_pr/rppd.sym", "XO", "XOF", "w=0.5e-6 l=5400e-6 model=rppd body=sub! b=0 m=1",
     "2.8 Mohm, 140 mV at 50 nA, the follower's headroom at ff_hot"),
    ("CLP", "sg13g2_pr/cap_cmim.sym", "XOF", "VSS", "w=18e-6 l=18e-6 model=cap_cmim m=1",
     "0.49 pF, 1.4 us with ROFF: 4 mV of ripple on XOF"),
    ("CF", "sg13g2_pr/cap_cmim.sym", "XF", "VSS", "w=18e-6 l=18e-6 model=cap_cmim m=1",
     "0.49 pF, holds XF against CX's current through RX"),
    ("RX", "sg13g2_pr/rhigh.sym", "XF", "XS", "w=0.5e-6 l=338e-6 model=rhigh body=sub! b=0 m=1",
     "1 Mohm, gives XS the follower's DC level"),
    ("CX", "sg13g2_pr/cap_cmim.sym", "XI", "XS", "w=18e-6 l=18e-6 model=cap_cmim m=1",
     "0.49 pF, 94% of XI's swing on XS, so the main devices see almost none"),
    ("RB", "sg13g2_pr/rhigh.sym", "XI", "XIF", "w=0.5e-6 l=1690e-6 model=rhigh body=sub! b=0 m=1",
     "5 Mohm low pass of XI for replica B"),
    ("CB", "sg13g2_pr/cap_cmim.sym", "XIF", "VSS", "w=14e-6 l=14e-6 model=cap_cmim m=1",
     "0.3 pF, 1.5 us with RB"),
    ("CBA", "sg13g2_pr/cap_cmim.sym", "XF", "GA", "w=18e-6 l=18e-6 model=cap_cmim m=1",
     "0.49 pF, carries XF's DC steps to GA, which the replica moves at 62 pA"),
    ("CBB", "sg13g2_pr/cap_cmim.sym", "XIF", "GB", "w=18e-6 l=18e-6 model=cap_cmim m=1",
     "0.49 pF, carries XIF's DC steps to GB"),
    ("COS", "sg13g2_pr/cap_cmim.sym", "OS", "VSS", "w=8.9e-6 l=8.9e-6 model=cap_cmim m=1",
     "120 fF one-shot timing, large against MPI's gate, which lifts OS with the supply"),
    ("CR", "sg13g2_pr/cap_cmim.sym", "RD", "VSS", "w=30e-6 l=30e-6 model=cap_cmim m=1",
     "1.35 pF, the largest single cap_cmim: 0.7 nA at 0.5 V/ms"),
]

loads = [("CGA", "GA", "3f"), ("CGB", "GB", "3f"), ("CPG", "PG", "3f"), ("CXI", "XI", "5f"), ("CXO", "XO", "5f"),
         ("CXS", "XS", "5f"), ("CXF", "XF", "3f"), ("CXOF", "XOF", "3f"), ("CXIF", "XIF", "3f"),
         ("CRD", "RD", "3f"), ("CRH", "RH", "3f"), ("CSWN", "SWN", "3f"), ("CSD", "SD", "3f"), ("CPW", "PW", "3f")]

out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {posxtal bias resistor, typed out by xschem/posxtal_rbias.py} -400 -400 0 0 0.4 0.4 {}"]
ports = [("iopin.sym", "VDD"), ("iopin.sym", "VSS"), ("ipin.sym", "NB"), ("iopin.sym", "XI"), ("iopin.sym", "XO")]
for k, (sym, lab) in enumerate(ports):
    out.append(f"C {{{sym}}} -400 {-300 + 30 * k} 0 0 {{name=p{k+1} lab={lab}}}")

label = 0
def pin_label(x, y, net, left):
    global label
    label += 1
    flip = "0 0" if left else "0 1"
    out.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{label} sig_type=std_logic lab={net}}}")

for k, (name, sym, w, l, m, pins, reason) in enumerate(devices):
    col, row = k % 6, k // 6
    x, y = col * 400, row * 250
    model = "sg13_lv_nmos" if sym == NMOS else "sg13_lv_pmos"
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m={m} model={model} spiceprefix=X}}")
    for pin, net in pins.items():
        dx, dy = PINS[sym][pin]
        pin_label(x + dx, y + dy, net, dx < 0)
    out.append(f"T {{{reason}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

for k, (name, sym, top, bottom, attributes, reason) in enumerate(passives):
    x, y = k * 400, 1700
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {attributes} spiceprefix=X}}")
    pin_label(x, y - 30, top, False)
    pin_label(x, y + 30, bottom, False)
    out.append(f"T {{{reason}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

for k, (name, net, c) in enumerate(loads):
    x, y = k * 150, 1300
    out.append(f"C {{{CPARA}}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
    pin_label(x, y - 30, net, False)
    pin_label(x, y + 30, "VSS", False)
out.append(f"T {{estimated wire loads}} -60 1350 0 0 0.2 0.2 {{}}")

open(sys.argv[1], "w").write("\n".join(out) + "\n")
