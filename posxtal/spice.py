"""Runs ngspice decks for the command benches, under signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|Unable to open|Undefined parameter|failed!|"
                   r"is not a valid .* line, ignored|Too (few|many) parameters", re.M)
# echo lines and measures, which may end in 'at=' or 'from= ... to=' fields
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$", re.M)


class Corner:
    """The conditions signoff gives a command bench."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise RuntimeError(f"run through signoff: {', '.join(missing)} not set")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment.get("SIGNOFF_CORNER", "")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vddio = float(environment.get("SIGNOFF_VDDIO", 3.3))


def run(corner, name, body, title=None, includes=()):
    """Run one deck in the corner's folder. Returns the log's text; any ngspice error raises."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    text = "\n".join([
        title or f"posxtal {name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *[f'.include "{path}"' for path in includes],
        f'.include "{ROOT}/spice/posxtal.spice"',
        f'.include "{ROOT}/benches/pins.spice"',
        body,
        ".end",
        "",
    ])
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, capture_output=True, text=True, timeout=3600)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or ERROR.search(output):
        found = ERROR.search(output)
        raise RuntimeError(f"ngspice failed in {deck}: {found[0] if found else 'exit ' + str(done.returncode)}")
    return output


def values(text):
    """The 'name = number' lines of a log, each name with the list of its values."""
    found = {}
    for name, number in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(number))
    return found


def one(found, name):
    if name not in found or len(found[name]) != 1:
        raise RuntimeError(f"expected one value of {name}, got {found.get(name)}")
    return found[name][0]


def table(path):
    """Columns of a wrdata file as a 2-D array (time or frequency first).

    Steps forced by closely spaced breakpoints can print the same time twice at wrdata's
    precision, so a row that repeats the previous time is dropped. Time that runs backwards
    is left for the measurements to refuse."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise RuntimeError(f"{path} holds no data")
    keep = np.concatenate([[True], np.diff(data[:, 0]) != 0])
    return data[keep]


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
