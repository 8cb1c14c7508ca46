"""Datasheet plots from the bench logs of a sign-off run.

Each plot takes one bench's figures at every corner of signoff/posxtal.limits.toml, per trim code
where the bench prints one line for each code, and draws them against the specification's limits. A run
folder that lacks a corner, a figure or a well-formed line stops the plot with an error, so a
plot in doc/ always shows the whole run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from .benches import common

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "posxtal.limits.toml"
CODES = list(common.CODES)

NAME = re.compile(r"^\s*([A-Za-z_]\w*)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXTRACTED = re.compile(r"^\* posxtal_core, extracted", re.M)

# about 600 by 400 pixels
SIZE = (6, 4)
DPI = 100

# open markers of their own, since corners of one cap corner lie on top of each other
MARKERS = ("o", "s", "^", "v", "D", "x")


class InputError(RuntimeError):
    pass


def specification(limits=LIMITS):
    """Corner names, and each row's limits by name."""
    table = tomllib.loads(Path(limits).read_text())
    corners = [corner["name"] for corner in table.get("corner", [])]
    rows = {row["name"]: row for row in table.get("spec", [])}
    return corners, rows


def figures(path, names, count):
    """Every value of each named figure in a bench log, in the order printed. Each name must
    appear exactly count times, and a line that starts with one of the names must read
    'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such log")

    found = {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        start = NAME.match(line)
        if not start or start.group(1) not in found:
            continue
        match = FIGURE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}")
        found[match.group(1)].append(float(match.group(2)))

    for name, values in found.items():
        if len(values) != count:
            raise InputError(f"{path}: {len(values)} lines of {name}, expected {count}")
    return {name: np.array(values) for name, values in found.items()}


def bench_folder(runs, bench):
    """The one run folder among runs that holds the bench."""
    holding = [Path(folder) / bench for folder in runs if (Path(folder) / bench).is_dir()]
    if not holding:
        raise InputError(f"no {bench} runs under {', '.join(str(folder) for folder in runs)}")
    if len(holding) > 1:
        raise InputError(f"{bench} runs under more than one folder: {', '.join(map(str, holding))}")
    return holding[0]


def view(folder):
    """Whether a run simulated the extracted core or the schematic, from the cells it was given."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise InputError(f"{cells}: no such file, so the run's view is unknown")
    return "extracted core, banks as schematic" if EXTRACTED.search(cells.read_text()) else "schematic"


def per_code(runs, bench, names, corners):
    """Each corner's figures, one value a trim code, and the view that every corner ran on."""
    folder = bench_folder(runs, bench)
    data, views = {}, set()
    for corner in corners:
        run = folder / corner
        if not run.is_dir():
            raise InputError(f"{run}: no run at corner {corner}")
        data[corner] = figures(run / "command.log", names, len(CODES))
        views.add(view(run))

    if len(views) != 1:
        raise InputError(f"{folder}: corners ran on different views ({', '.join(sorted(views))})")
    return data, views.pop()


def zc_data(runs, corners):
    return per_code(runs, "zc", ("neg_re_ohm", "pulling_ppm"), corners)


def regulation_data(runs, corners):
    return per_code(runs, "regulation", ("amplitude_mv", "drive_uw", "min_vds_mv", "min_vds_ut"), corners)


def envelope(path):
    """Seconds and gate volts from a start-up envelope file of two columns."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such envelope")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if len(row) != 2 or not np.all(np.isfinite(row)):
            raise InputError(f"{path}:{number}: expected two finite numbers, got {line.strip()!r}")
        rows.append(row)

    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two points")
    seconds, volts = np.array(rows).T
    if np.any(np.diff(seconds) <= 0):
        raise InputError(f"{path}: time does not rise from line to line")
    # the plot is logarithmic in amplitude
    if np.any(volts <= 0):
        raise InputError(f"{path}: gate amplitude at or below zero")
    return seconds, volts


def startup_data(runs, corners):
    folder = bench_folder(runs, "startup")
    return {corner: envelope(folder / corner / "envelope.txt") for corner in corners}


def figure(title, ylabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, path):
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)


def against_code(data, name, title, ylabel, limits, path):
    fig, axes = figure(title, ylabel)
    for index, (corner, values) in enumerate(data.items()):
        axes.plot(CODES, values[name], marker=MARKERS[index % len(MARKERS)], markersize=4, fillstyle="none",
                  linewidth=1, label=corner)
    for value in limits:
        axes.axhline(value, color="black", linestyle="--", linewidth=0.8)
    if limits:
        axes.plot([], [], color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("Trim code")
    axes.set_xlim(CODES[0], CODES[-1])
    save(fig, axes, path)


def plot_neg_re(runs, corners, rows, out):
    data, seen = zc_data(runs, corners)
    path = Path(out) / "posxtal_neg_re.png"
    against_code(data, "neg_re_ohm", f"-Re(Zc) at 10 MHz, start-up bias, {seen}", "-Re(Zc) (ohm)",
                 [rows["neg_resistance"]["min"]], path)
    return path


def plot_pulling(runs, corners, rows, out):
    data, seen = zc_data(runs, corners)
    path = Path(out) / "posxtal_pulling.png"
    against_code(data, "pulling_ppm", f"Pulling at the critical bias, {seen}", "Pulling (ppm)", [], path)
    return path


def plot_amplitude(runs, corners, rows, out):
    data, seen = regulation_data(runs, corners)
    row = rows["regulated_amplitude"]
    path = Path(out) / "posxtal_amplitude.png"
    against_code(data, "amplitude_mv", f"Regulated gate amplitude, {seen}", "Amplitude (mV peak)",
                 [row["min"], row["max"]], path)
    return path


def plot_startup(runs, corners, rows, out):
    data = startup_data(runs, corners)
    fig, axes = figure("Gate envelope from 1 mV, model", "Gate amplitude (mV)")
    for corner, (seconds, volts) in data.items():
        axes.plot(seconds * 1e3, volts * 1e3, linewidth=1, label=corner)
    axes.axvline(rows["startup_time"]["max"], color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_yscale("log")
    axes.set_xlabel("Time (ms)")
    path = Path(out) / "posxtal_startup.png"
    save(fig, axes, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m posxtal.plots")
    parser.add_argument("runs", nargs="+", type=Path, help="spec folders of sign-off runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--startup", action="store_true", help="draw only the start-up envelope")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    args = parser.parse_args(argv)

    corners, rows = specification(args.limits)
    plots = [plot_startup] if args.startup else [plot_neg_re, plot_pulling, plot_amplitude]

    # each plot on its own, so one missing bench leaves the others drawn
    failed = 0
    for plot in plots:
        try:
            print(f"wrote {plot(args.runs, corners, rows, args.out)}")
        except InputError as error:
            print(f"{plot.__name__}: not drawn: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
