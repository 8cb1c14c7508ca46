"""Frequency error budget at the centre code, from the zc and supply_pull benches at every corner.

Each contribution is a bound in ppm on the oscillation frequency's error against the typical
corner's centre-code frequency, and names the bench and corner that its figure came from. We add
the contributions as a worst-case sum and as a root-sum-square, once for the untrimmed part and
once for what is left after the part is trimmed at one temperature and supply."""

import argparse
import dataclasses
import datetime
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from . import rst

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
REFERENCE = "tt"
# same process, supply and passive corners, so their difference is temperature alone
TEMPERATURE_PAIR = ("ss_cold", "ss_hot")
CODES = 32
CENTRE = 16
BITS = 5
BANK = ROOT / "xschem" / "posxtal_bank.sch"
DOC = ROOT / "doc" / "budget.rst"

LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclasses.dataclass
class Contribution:
    """A bound in ppm in each column, or the reason that a column does not count it."""

    name: str
    source: str
    untrimmed: float | str
    trimmed: float | str
    note: str


# command.log reading

def read_log(path):
    """The figures of one command.log, each name with the list of its values in order."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match[1]} is not finite")
        found.setdefault(match[1], []).append(value)
    return found


def collect(folders, benches=("zc", "supply_pull"), corners=CORNERS):
    """Every bench's figures at every corner, from FOLDER/BENCH/CORNER/command.log.

    A bench and corner must be found in exactly one of the folders."""
    figures = {}
    for bench in benches:
        for corner in corners:
            logs = [Path(folder) / bench / corner / "command.log" for folder in folders]
            logs = [log for log in logs if log.is_file()]
            if not logs:
                raise FileNotFoundError(f"no command.log of {bench} at {corner} under {', '.join(map(str, folders))}")
            if len(logs) > 1:
                raise ValueError(f"{bench} at {corner} is in more than one folder: {', '.join(map(str, logs))}")
            figures[bench, corner] = read_log(logs[0])
    return figures


def values(figures, bench, corner, name, count=1):
    found = figures[bench, corner].get(name)
    if found is None:
        raise KeyError(f"{bench} printed no {name} at {corner}")
    if len(found) != count:
        raise ValueError(f"{bench} printed {len(found)} values of {name} at {corner}, expected {count}")
    return found if count > 1 else found[0]


def per_corner(figures, bench, name):
    return {corner: values(figures, bench, corner, name) for corner in CORNERS}


def largest(by_corner):
    """The corner whose figure has the largest magnitude, and that figure with its sign."""
    corner = max(by_corner, key=lambda key: abs(by_corner[key]))
    return corner, by_corner[corner]


def pulling(figures, corner):
    """Pulling per code at a corner, checked against the centre code's own line."""
    by_code = values(figures, "zc", corner, "pulling_ppm", CODES)
    centre = values(figures, "zc", corner, "centre_pulling_ppm")
    if abs(centre - by_code[CENTRE]) > 1e-3 * abs(centre) + 1e-3:
        raise ValueError(f"zc at {corner}: centre_pulling_ppm {centre} is not code {CENTRE}'s {by_code[CENTRE]}")
    return by_code


# kit's cap_cmim mismatch

def cmim_mismatch(models):
    """From the kit's ngspice models: the relative sigma of one cap_cmim times the square root of
    its area in um^2, and its capacitance per um^2 and per um of perimeter at typical."""
    models = Path(models)
    text = (models / "capacitors_mod_mismatch.lib").read_text()
    body = re.search(r"^\.subckt\s+cap_cmim\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError("capacitors_mod_mismatch.lib holds no cap_cmim subcircuit")
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*" + NUMBER +
                     r"\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*" + NUMBER + r"\s*\)\s*\)'", body[0])
    scale = re.search(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", body[0])
    enabled = re.search(r"^\.param\s+mm_ok\s*=\s*1\s*$", body[0], re.M)
    if not (draw and scale and enabled):
        raise ValueError("cap_cmim's mismatch is not the agauss draw scaled by 1/sqrt(area) that we read")
    # agauss(nominal, deviation, sigmas) draws deviation at that many sigmas
    relative_um = float(draw[1]) / float(draw[2])

    sidewall = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*" + NUMBER, text, re.I)
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB\s+cap_typ_mismatch\s*$.*?^\.param\s+cap_carea\s*=\s*" + NUMBER, corners, re.M | re.S | re.I)
    if not (sidewall and typical):
        raise ValueError("cap_cmim's area or perimeter capacitance is not in the kit's models")
    return relative_um, float(typical[1]), float(sidewall[1])


def bank_caps(schematic):
    """The bank's cap_cmim instances as (name, width um, length um, units in parallel)."""
    caps = []
    for attributes in re.findall(r"cap_cmim\.sym\}[^{]*\{([^}]*)\}", Path(schematic).read_text()):
        fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
        try:
            width = float(fields["w"].removesuffix("u"))
            length = float(fields["l"].removesuffix("u"))
            caps.append((fields["name"], width, length, int(fields.get("m", "1"))))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{schematic}: cap_cmim with unreadable size: {attributes}") from error
    names = {cap[0] for cap in caps}
    wanted = {"CFIX", *(f"C{bit}" for bit in range(BITS))}
    if not wanted <= names:
        raise ValueError(f"{schematic}: expected cap_cmim {sorted(wanted)}, found {sorted(names)}")
    return caps


def bank_sigma_units(caps, relative_um, area_farads, edge_farads):
    """Sigma of one bank's capacitance at the centre code, in branch units.

    Every branch counts, open ones at full weight, which bounds them from above since an open
    branch sits in series with its switch. A branch of m units is taken as m separate units, so
    its relative sigma falls with the square root of its whole area."""
    sizes = {name: (width, length, units) for name, width, length, units in caps}
    width, length, _ = sizes["C0"]
    unit = area_farads * width * length + edge_farads * 2 * (width + length)
    variance = 0.0
    for name, (width, length, units) in sizes.items():
        one = area_farads * width * length + edge_farads * 2 * (width + length)
        sigma = math.sqrt(units) * one * relative_um / math.sqrt(width * length)
        variance += (sigma / unit) ** 2
    return math.sqrt(variance), unit


# contributions

def trim_resolution(figures):
    corner, step = largest(per_corner(figures, "zc", "trim_max_step_ppm"))
    return Contribution("Trim resolution", f"zc, {corner}", "not counted", abs(step) / 2,
                        f"half the largest step, {abs(step):.3g} ppm")


def corner_spread(figures):
    centre = per_corner(figures, "zc", "centre_pulling_ppm")
    offsets = {corner: centre[corner] - centre[REFERENCE] for corner in CORNERS if corner != REFERENCE}
    corner, offset = largest(offsets)
    spread = max(centre.values()) - min(centre.values())
    return Contribution("Process and temperature", f"zc, {corner} against {REFERENCE}", abs(offset), "trimmed out",
                        f"centre pulling {offset:+.3g} ppm from {REFERENCE}, {spread:.3g} ppm from end to end")


def temperature(figures):
    cold, hot = TEMPERATURE_PAIR
    drift = values(figures, "zc", hot, "centre_pulling_ppm") - values(figures, "zc", cold, "centre_pulling_ppm")
    return Contribution("Temperature", f"zc, {cold} and {hot}", "in the row above", abs(drift),
                        f"centre pulling {drift:+.3g} ppm from -40 to 85 C")


def supply(figures):
    corner, change = largest(per_corner(figures, "supply_pull", "supply_pulling_ppm"))
    return Contribution("Supply, 1.08 to 1.32 V", f"supply_pull, {corner}", abs(change), abs(change),
                        "change over the supply range")


def startup_shift(figures):
    corner, shift = largest(per_corner(figures, "zc", "centre_startup_shift_ppm"))
    return Contribution("Bias, start-up to regulated", f"zc, {corner}", abs(shift), abs(shift),
                        f"start-up pulling {shift:+.3g} ppm from the critical bias")


def mismatch(figures, models, schematic):
    """3 sigma of the centre pulling from the cap_cmim mismatch of both banks.

    The slope comes from the neighbours of the centre code, where one code adds one unit to
    each bank. The load C1 C2 / (C1 + C2) is symmetric at C1 = C2, so one bank alone moves the
    pulling by half of that per unit, and the two banks' errors are independent."""
    relative_um, area_farads, edge_farads = cmim_mismatch(models)
    sigma_units, unit = bank_sigma_units(bank_caps(schematic), relative_um, area_farads, edge_farads)
    slopes = {}
    for corner in CORNERS:
        by_code = pulling(figures, corner)
        slopes[corner] = (by_code[CENTRE - 1] - by_code[CENTRE + 1]) / 2
    corner, slope = largest(slopes)
    three_sigma = 3 * abs(slope) / 2 * math.sqrt(2) * sigma_units
    note = (f"{sigma_units * unit * 1e15:.3g} fF sigma a bank at {relative_um * 100:.3g}% um, "
            f"{abs(slope):.3g} ppm a code")
    return Contribution("Bank capacitor mismatch, 3 sigma", f"zc, {corner}, and the kit's cap_cmim", three_sigma, "trimmed out", note)


def contributions(figures, models, schematic):
    return [
        corner_spread(figures),
        temperature(figures),
        supply(figures),
        startup_shift(figures),
        mismatch(figures, models, schematic),
        trim_resolution(figures),
    ]


def totals(rows, column):
    counted = [getattr(row, column) for row in rows if not isinstance(getattr(row, column), str)]
    return sum(counted), math.sqrt(sum(value ** 2 for value in counted))


def trim_reach(figures):
    """Smallest reach of the trim above and below the centre code over the corners, in ppm."""
    up = min(pulling(figures, corner)[0] - pulling(figures, corner)[CENTRE] for corner in CORNERS)
    down = min(pulling(figures, corner)[CENTRE] - pulling(figures, corner)[-1] for corner in CORNERS)
    return up, down


# output

def shown(value):
    return value if isinstance(value, str) else f"{value:.3g}"


def text_table(rows):
    header = ("Contribution", "Bench and corner", "Untrimmed ppm", "After trim ppm", "Figure")
    body = [(row.name, row.source, shown(row.untrimmed), shown(row.trimmed), row.note) for row in rows]
    for label, index in (("Worst-case sum", 0), ("Root-sum-square", 1)):
        body.append((label, "", f"{totals(rows, 'untrimmed')[index]:.3g}", f"{totals(rows, 'trimmed')[index]:.3g}", ""))
    widths = [max(len(line[k]) for line in [header, *body]) for k in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header, *body])


def paragraph(text):
    return textwrap.wrap(text, 95, break_on_hyphens=False) + [""]


def heading(title):
    return [title, "-" * len(title), ""]


def document(figures, rows, run, folders, models, schematic):
    relative_um = cmim_mismatch(models)[0]
    caps = bank_caps(schematic)
    unit_side = math.sqrt(next(width * length for name, width, length, _ in caps if name == "C0"))
    widest = max(units for name, _, _, units in caps if name != "CFIX")
    untrimmed, trimmed = totals(rows, "untrimmed"), totals(rows, "trimmed")
    up, down = trim_reach(figures)
    cold, hot = TEMPERATURE_PAIR
    typical = values(figures, "zc", REFERENCE, "centre_pulling_ppm")

    sources = " and ".join(f"``{folder}``" for folder in folders)
    logs = [Path(folder) / bench / corner / "command.log" for folder in folders
            for bench in ("zc", "supply_pull") for corner in CORNERS]
    newest = max(log.stat().st_mtime for log in logs if log.is_file())
    written = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    budget = [[row.name, row.source, shown(row.untrimmed), shown(row.trimmed), row.note] for row in rows]
    budget.append(["Worst-case sum", "", f"{untrimmed[0]:.3g}", f"{trimmed[0]:.3g}", ""])
    budget.append(["Root-sum-square", "", f"{untrimmed[1]:.3g}", f"{trimmed[1]:.3g}", ""])
    corners = [[corner,
                f"{values(figures, 'zc', corner, 'centre_pulling_ppm'):.5g}",
                f"{values(figures, 'zc', corner, 'centre_startup_shift_ppm'):.4g}",
                f"{values(figures, 'zc', corner, 'trim_max_step_ppm'):.4g}",
                f"{values(figures, 'supply_pull', corner, 'supply_pulling_ppm'):.4g}"] for corner in CORNERS]

    lines = ["Frequency error budget", "======================", ""]
    lines += paragraph(
        f"This file is generated by posxtal/budget.py and is not edited by hand. It was made from {run}, "
        f"reading the command.log files under {sources}, the newest of which was written at {written}. "
        "Both benches run on the extracted core with the banks as schematic.")
    lines += paragraph(
        "The oscillator runs above the crystal's series resonance by the pulling that Im(Zc) gives the "
        f"motional branch. At the centre code (TRIM = 10000) that pulling is {typical:.4g} ppm at {REFERENCE}, "
        "so the frequency error of the IP is the error of that pulling. We take it against the typical "
        "corner's centre-code pulling at the critical bias, and count each contribution as a bound in ppm. "
        "The untrimmed column is the part as it powers up. The trimmed column is what is left once the part "
        "has been trimmed at one temperature and supply, where the process spread and the capacitor mismatch "
        "are trimmed out and the trim's own resolution comes in.")
    lines += heading("Contributions")
    lines += rst.list_table(["Contribution", "Bench and corner", "Untrimmed (ppm)", "After trim (ppm)", "Figure"], budget)
    lines += paragraph(
        "The worst-case sum assumes every contribution at its bound with the same sign. The root-sum-square "
        "treats them as independent, which is fair for mismatch, supply and temperature but not for the "
        "process corners, so we read the sum as the budget and the root-sum-square as the likely error.")
    lines += paragraph(
        "The process and temperature row is the largest offset of the centre pulling from the typical corner. "
        f"Corners {cold} and {hot} share process, supply and the passive corners, so their difference is the "
        "temperature drift alone, and it is what remains after trim. The other corners move process, supply "
        "and temperature together, so the untrimmed row also holds part of the supply row, which makes the "
        "sum slightly pessimistic. The corners also take the kit's cap_cmim corners, the high one at ss and "
        "the low one at ff, so the row holds the global spread of cap_cmim too.")
    lines += paragraph(
        "The bias row is the move of the centre pulling between the critical bias and the start-up bias. The "
        "regulated core gives the crystal the critical Gm as a large-signal average, but its capacitances "
        "under the full swing are those of neither small-signal point, and zc does not simulate them. We "
        "therefore count the whole move as the allowance for the regulated point, in both columns, since it "
        "need not trim out over temperature and supply.")
    lines += paragraph(
        f"From the centre code, the trim reaches {up:.3g} ppm up and {down:.3g} ppm down at every corner, "
        f"against an untrimmed worst-case sum of {untrimmed[0]:.3g} ppm.")
    lines += heading("Figures by corner")
    lines += rst.list_table(["Corner", "Centre pulling (ppm)", "Start-up shift (ppm)", "Largest step (ppm)",
                         "Supply pulling (ppm)"], corners)
    lines += heading("Capacitor mismatch")
    lines += paragraph(
        "The kit's mismatch model of cap_cmim (capacitors_mod_mismatch.lib under the kit's ngspice models) "
        "scales each capacitor by 1 + x / sqrt(W L), with W L in square microns and x drawn with a sigma of "
        f"{relative_um:.3g}, so a capacitor's relative sigma is {relative_um * 100:.3g}% um over the square "
        f"root of its area. We take each branch of m units as m separate units of {unit_side:.4g} um square, "
        "and each bank's fixed cap_cmim as one plate. Every branch counts at full weight, the open ones too, "
        "which bounds them from above. The two banks draw independently, and one bank moves the pulling by "
        "half of what a code step moves it. Note that a Monte Carlo run of the netlist as written draws one "
        f"value for all m copies of a branch, which is {math.sqrt(widest):.3g} times wider for the "
        f"{widest}-unit branch than the area law of separate units.")
    lines += heading("Assumptions")
    lines += paragraph(
        "The crystal's own tolerance and temperature drift lie outside the IP and are not added in. They come "
        "from the crystal's datasheet and add to this budget. Every figure here is for the bench crystal "
        "(Cs 2 fF, Cp 2 pF), and pulling scales with Cs, so a crystal of another Cs scales each row in "
        "proportion.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m posxtal.budget")
    parser.add_argument("folders", nargs="+", help="spec folders that hold BENCH/CORNER/command.log")
    parser.add_argument("--run", required=True, help="the run that wrote the folders, as the document names it")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--models", default=None, help="the kit's ngspice models folder")
    parser.add_argument("--bank", default=str(BANK))
    arguments = parser.parse_args(argv)

    models = arguments.models
    if models is None:
        if "PDK_ROOT" not in os.environ:
            raise RuntimeError("PDK_ROOT is not set, so the kit's cap_cmim mismatch can't be read")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

    figures = collect(arguments.folders)
    rows = contributions(figures, models, arguments.bank)
    print(text_table(rows))
    Path(arguments.doc).write_text(document(figures, rows, arguments.run, arguments.folders, models, arguments.bank))
    print(f"written {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
