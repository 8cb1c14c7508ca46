"""The bench's circuit around posxtal: supplies, pins, bias source, trim drivers and load."""

import copy
import dataclasses
import re

import numpy as np

from .. import pierce, spice

CODES = range(32)
CENTRE = 16


@dataclasses.dataclass
class Pad:
    """One crystal pin's pad cell and bond pad as measured at a corner: the capacitance at 10 MHz
    and the DC current that the cell drives into its pin against the pin's voltage."""

    farads: float
    volts: tuple
    amperes: tuple

    def leakage_source(self, name, node):
        """A current into node that follows the cell's DC curve at the node's own voltage."""
        table = ", ".join(f"{v:.4g}, {i:.5g}" for v, i in zip(self.volts, self.amperes))
        return f"b{name} 0 {node} i=pwl(v({node}), {table})"


def fixture(corner, code=CENTRE, ibias=1e-6, crystal_cp=True, clock_load=True, pad=None, buffer="{vdd}",
            supply=None):
    """posxtal with its pads, a 1 uA bias source with 100 Mohm beside it, static trim and CLK's load.

    The trim pins are driven through 1 kohm so that a code change has real edges. Long transients
    pass pad, the pad cell measured at this corner, in place of the cells: its capacitance, and its
    leakage as a current that follows the cell's DC curve at each pin's voltage, since the cells
    themselves stop transients at their protection diodes. buffer is the value of the buffer's
    supply VDDB, the corner's supply unless a bench turns it off. supply, a sequence of
    (seconds, on) points (see supply_ramp and supply_cycle), takes the supplies, IBIAS and the
    trim bits up and down together in straight lines between the points."""
    bits = spice.code_bits(code)

    def source(value, prefix=""):
        if supply is None:
            return prefix + value
        return "pwl(" + " ".join(f"{time:g} {value if on else 0}" for time, on in supply) + ")"

    lines = [
        ".param vdd={:.4g} vddio={:.4g} ibias={:.6g}".format(corner.vdd, corner.vddio, ibias),
        "xdut vdd vddb 0 ibias xi xo t4 t3 t2 t1 t0 clk posxtal",
        f"vdd vdd 0 {source('{vdd}')}",
        f"vddb vddb 0 {source(buffer)}",
        f"vddio vddio 0 {source('{vddio}')}",
        f"ib 0 ibias {source('{ibias}', 'dc ')}",
        "rib ibias 0 100meg",
        # Plain Newton from zero never converges on the extracted core and costs three
        # quarters of each operating point's time before gmin stepping takes over. The default
        # solver spends 85% of a transient factoring the extracted coupling capacitors, and KLU
        # gives the same solution ten times faster.
        ".option noopiter klu",
    ]
    if pad is None:
        lines += ["xpinxi xi 0 vdd vddio pin", "xpinxo xo 0 vdd vddio pin"]
    else:
        # The bank's open plates and the bias resistor's nodes carry femtoamps to picoamps, and
        # gmin at its default of 1e-12 S doubles the operating point's time. The pad cells'
        # diodes need the default to converge, so only decks without them lower it, and with the
        # cells' leakage table 1e-15 failed at ss_cold and ff_hot, where 1e-13 converges.
        lines += [f"cpadxi xi 0 {pad.farads:.4g}", f"cpadxo xo 0 {pad.farads:.4g}", ".option gmin=1e-13",
                  pad.leakage_source("padxi", "xi"), pad.leakage_source("padxo", "xo")]
    for bit, value in zip((4, 3, 2, 1, 0), bits):
        lines += [f"vt{bit} ts{bit} 0 {source(f'{{{value}*vdd}}', 'dc ')}", f"rt{bit} ts{bit} t{bit} 1k"]
    if crystal_cp:
        lines.append(f"ccp xi xo {pierce.CP:g}")
    if clock_load:
        lines.append("cclk clk 0 100f")
    if supply is None:
        lines.append(settled_power_up("xdut.xcore.xrbias_"))
    return "\n".join(lines)


def supply_ramp(ramp):
    """The points of a ramp from zero in ramp seconds."""
    return ((0, 0), (ramp, 1))


def supply_cycle(first, up, edge, off):
    """The points of a power-up that follows a power-down: a first ramp of first seconds from
    zero, up for up seconds, then down, off for off seconds and up again through edges of edge
    seconds. The second ramp ends at the last point's time."""
    points = [(0, 0), (first, 1), (first + up, 1), (first + up + edge, 0), (first + up + edge + off, 0)]
    return tuple(points + [(points[-1][0] + edge, 1)])


def settled_power_up(prefix, name="settled"):
    """0 V sources that hold the power-up circuit of the bias resistor whose nodes start with
    prefix where it rests once the supply is up and the one-shot has ended: the timing node OS and
    the ramp diode RD at VDD, and the ramp detector's output RH at VSS. None of them carries
    current there.

    These nodes carry nanoamps, and at -40 C the operating point solver does not find their levels
    by itself. Its fallback, a 10 us transient from a step of the supplies, stops with the
    one-shot still running and the power-up switch closed. Benches that start from an operating
    point are meant to see the settled circuit, so they hold these nodes, and the powerup bench,
    which starts from zero, does not."""
    return "\n".join([f"v{name}os {prefix}os vdd 0", f"v{name}rd {prefix}rd vdd 0", f"v{name}rh {prefix}rh 0 0"])


def trim_alters(corner, code):
    """Control lines that set the trim sources to a code."""
    return [f"alter vt{bit} dc = {value * corner.vdd:.4g}" for bit, value in zip((4, 3, 2, 1, 0), spice.code_bits(code))]


def rbias_probe():
    """A second bias resistor with its own NB diode, held at two levels, for its small-signal value."""
    return "\n".join([
        "xrbias vdd 0 nbprobe xa xb posxtal_rbias",
        settled_power_up("xrbias.", "probesettled"),
        "xnbprobe nbprobe nbprobe 0 0 sg13_lv_nmos w=10u l=20u ng=10",
        "inbprobe vdd nbprobe 1u",
        "vxa xa 0 dc 0.3 ac 1m",
        "vxb xb 0 dc 0.3",
    ])


# The pad cell's DC curve from below the swing's deepest trough to above the highest crest. Below
# -0.3 V the cell's diodes carry microamps, which no pin reaches, and their steep table stopped
# operating points from converging.
LEAKAGE_VOLTS = (-0.3, 1.4, 0.025)


def pad_deck(corner):
    """The pad cell alone: its capacitance at 10 MHz, biased at 0.4 V, and its current into the pin
    over a DC sweep of the pin's voltage."""
    start, stop, step = LEAKAGE_VOLTS
    return "\n".join([
        f".param vdd={corner.vdd:.4g} vddio={corner.vddio:.4g}",
        "vdd vdd 0 {vdd}",
        "vddio vddio 0 {vddio}",
        "xpin pad 0 vdd vddio pin",
        "vpad pad 0 dc 0.4 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 10meg 10meg",
        "let cpad = -imag(i(vpad)) / (2 * pi * 10meg)",
        'echo "pad = $&cpad"',
        f"dc vpad {start:g} {stop:g} {step:g}",
        "wrdata pad_leakage.txt i(vpad)",
        ".endc",
    ])


def pad_cell(corner):
    """The pad cell measured at this corner (see Pad)."""
    farads = spice.one(spice.values(spice.run(corner, "pad", pad_deck(corner))), "pad")
    if not 0.05e-12 < farads < 5e-12:
        raise RuntimeError(f"pad capacitance {farads:.3g} F is not plausible")
    data = spice.table(corner.folder / "pad_leakage.txt")
    start, stop, step = LEAKAGE_VOLTS
    expected = int(round((stop - start) / step)) + 1
    if len(data) != expected:
        raise RuntimeError(f"pad leakage sweep gave {len(data)} points, expected {expected}")
    # i(vpad) is the current that the cell drives into the pin and on through the source to ground
    return Pad(farads, tuple(float(v) for v in data[:, 0]), tuple(float(i) for i in data[:, 1]))


KICK_SECONDS = 1e-6


def crystal(kick_amperes, start="xi", end="xo"):
    """The bench crystal, with its motional current built up over the first microsecond by a
    series sine at fs. After the kick the source is 0 V, so the branch is the plain crystal. The
    motional current, from start through the branch to end, is i(vmotional)."""
    volts = 2 * pierce.LM * kick_amperes / KICK_SECONDS
    return "\n".join([
        f"lm {start} nxa {pierce.LM:g}",
        f"cs nxa nxb {pierce.CS:g}",
        f"rs nxb nxc {pierce.RS:g}",
        f"bkick nxc nxd v={volts:.4g}*sin(2*pi*{pierce.FS:.7g}*time)*(time < {KICK_SECONDS:g})",
        f"vmotional nxd {end} 0",
        f"ccp {start} {end} {pierce.CP:g}",
    ])


def corner_with(corner, folder, pattern, line, what, **changes):
    """The corner with the one line of signoff's header that pattern matches replaced by line, in
    a folder of its own under the corner's, and with its attributes changed to match."""
    other = copy.copy(corner)
    other.folder = corner.folder / folder
    other.folder.mkdir(exist_ok=True)
    text, count = re.subn(pattern, line, corner.header.read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError(f"{corner.header} sets the {what} {count} times, not once")
    other.header = other.folder / "header.spice"
    other.header.write_text(text)
    for name, value in changes.items():
        setattr(other, name, value)
    return other
