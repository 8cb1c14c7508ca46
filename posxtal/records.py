"""Runs the records that are too long for CI through signoff sim, and writes doc/records.rst from
what the runs print, failures included."""

import argparse
import dataclasses
import json
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import model, rst
from .benches import closed_loop, common, startup, supply_step, temperature_step, trim_step

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/posxtal.toml"
LIMITS = ROOT / "signoff" / "posxtal.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BENCHES = {"startup": "startup_record", "trim": "trim_step", "supply": "supply_step",
           "temperature": "temperature_step", "closed_loop": "closed_loop"}
TARGETS = {"startup": "make startup-record", "trim": "make trim-record", "supply": "make supply-record",
           "temperature": "make temperature-record", "closed_loop": "make closed-loop-record"}
CLOSED_LOOP_FIGURES = ("gate_amplitude_mv", "vctl_mv", "core_current_ua", "gate_dc_mv", "drain_dc_mv", "min_vds_ut",
                       "neg_re_ohm", "envelope_rate_pct_per_ms")
CODES = tuple(sorted({common.CENTRE, *startup.RECORD_CODES}))
SWITCH_FIGURES = ("step_pct", "low_pct", "high_pct", "settling_ms", "steady_mv")
LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
FAILED = re.compile(r"^(\w+)_failed: (.*)$")
SUMMARY_VALUES = re.compile(r"^\w+=")


@dataclasses.dataclass
class Run:
    """One corner's run: the figures it printed, each part that failed with its message, and
    signoff's message when the run failed as a whole."""

    figures: dict
    failures: dict
    fault: str = ""


@dataclasses.dataclass
class Record:
    name: str
    command: str
    commit: str
    changed: bool
    status: int
    cpu_seconds: float
    wall_seconds: float
    runs: dict


# running

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def run(name, folder, jobs=3):
    """Runs one record at every corner through signoff sim, and keeps its output, exit status,
    commit and CPU time beside the runs."""
    out = folder / name
    if out.is_relative_to(ROOT):
        out = out.relative_to(ROOT)
    command = ["signoff", "sim", CONFIG, BENCHES[name], "--corner", ",".join(CORNERS), "--samples", "0",
               "--out", str(out), "-j", str(jobs)]
    # The record itself is left out of the check, since an earlier record may have rewritten it.
    changed = bool(git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records.rst"))
    commit = git("rev-parse", "HEAD")
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=4 * 3600)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - started
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    meta = {
        "command": shlex.join(command),
        "commit": commit,
        "changed": changed,
        "status": done.returncode,
        "cpu_seconds": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
        "wall_seconds": wall,
    }
    (folder / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return done.returncode


# reading

def figures(text):
    """The figures and the failures that a bench printed. A name printed twice, or printed with
    something other than a number, means that the log is garbled."""
    found, failures = {}, {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            failures[failed[1]] = failed[2]
            continue
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"garbled log: {line!r}") from None
        if name in found:
            raise ValueError(f"garbled log: {name} is printed twice")
        found[name] = value
    return found, failures


def read(folder, name):
    """One record from its folder, or None when it has not been run. A record whose log or a
    corner's line in it is missing raises."""
    meta_path = folder / f"{name}.json"
    if not meta_path.exists():
        return None
    try:
        meta = json.loads(meta_path.read_text())
        fields = {key: meta[key] for key in ("command", "commit", "changed", "status", "cpu_seconds", "wall_seconds")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{meta_path} is garbled: {error}") from None
    log_path = folder / f"{name}.log"
    if not log_path.exists():
        raise FileNotFoundError(f"{log_path} is missing")
    log = log_path.read_text()
    bench = BENCHES[name]
    runs = {}
    for corner in CORNERS:
        summary = re.search(rf"^{bench} {corner}: (.*)$", log, re.M)
        if not summary:
            raise ValueError(f"{log_path} has no line for {bench} at {corner}")
        command_log = folder / name / "spec" / bench / corner / "command.log"
        text = command_log.read_text() if command_log.exists() else ""
        found, failures = figures(text)
        fault = "" if SUMMARY_VALUES.match(summary[1]) else summary[1]
        if not found and not failures and not fault:
            raise ValueError(f"{bench} at {corner} printed no figure and signoff gives no fault")
        runs[corner] = Run(found, failures, fault)
    return Record(name=name, runs=runs, **fields)


# writing

def shown(run, name, digits=4):
    """A figure as printed, or why it is not there."""
    if name in run.figures:
        return f"{run.figures[name]:.{digits}g}"
    return "failed" if run.fault or run.failures else "not printed"


def parameter_names(prefix=""):
    names = [startup.PRINTED[field.name][0] for field in dataclasses.fields(model.Parameters)]
    return [f"{prefix}{name}" for name in names]


def failure_lines(record):
    lines = []
    for corner, run in record.runs.items():
        if run.fault:
            lines.append(f"- {corner}: {run.fault}")
        lines += [f"- {corner}, {part}: {message}" for part, message in run.failures.items()]
    if not lines:
        return ["Every run finished and printed every figure.", ""]
    return ["These runs or parts of them failed, and their figures are missing above:", "", *lines, ""]


def corner_values(key):
    """Each corner's supply or temperature from the limits."""
    corners = {corner["name"]: corner[key] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ValueError(f"{LIMITS} has no corner {', '.join(missing)}")
    return {corner: corners[corner] for corner in CORNERS}


def switch_rows(record, prefix, sequences):
    rows = []
    for corner, run in record.runs.items():
        labels = sequences[corner]
        for before, after in zip(labels, labels[1:]):
            name = f"{prefix}_{before}_to_{after}"
            rows.append([corner, f"{before} to {after}", *[shown(run, f"{name}_{figure}") for figure in SWITCH_FIGURES]])
    return rows


def startup_section(record):
    lines = [
        "Start-up at codes 0, 16 and 31",
        "------------------------------",
        "",
        "The startup_record bench is the startup bench with ``--record``. It fits the model at the",
        "corner, with code 0's and code 31's networks fitted as the sign-off run fits code 31's, and",
        "starts each code from 1 mV of gate swing. t90 is the first time the envelope reaches 90% of",
        "the model's steady amplitude. Squegging is 1 when the envelope, after first reaching 90%,",
        "falls below half of the steady amplitude, or when it leaves a band of 5% around it over the",
        "last 5 ms of a 100 ms run.",
        "",
    ]
    rows = []
    for corner, run in record.runs.items():
        for code in CODES:
            prefix = f"code{code}_"
            rows.append([corner, code, *[shown(run, prefix + name) for name in
                                         ("t90_ms", "squegging", "steady_amplitude_mv", "peak_amplitude_mv")]])
    lines += rst.list_table(["Corner", "Code", "t90 (ms)", "Squegging", "Steady amplitude (mV)", "Peak amplitude (mV)"], rows)
    lines += ["The parameters that the runs fitted and used are below, in the units of their names.", ""]
    names = parameter_names() + [f"code{code}_{startup.PRINTED[field][0]}"
                                 for code in startup.RECORD_CODES for field in startup.NETWORK]
    lines += rst.list_table(["Parameter", *record.runs], [[name, *[shown(run, name, 5) for run in record.runs.values()]]
                                                 for name in names])
    return lines + failure_lines(record)


def trim_section(record):
    sequence = [str(code) for code in trim_step.SEQUENCE]
    lines = [
        "Trim code change while running",
        "------------------------------",
        "",
        "The trim_step bench fits the model as the record above does, runs it from 1 mV at code",
        f"{sequence[0]} for {trim_step.SEGMENT * 1e3:g} ms, and then switches the network to each next",
        f"code of {', '.join(sequence)}, holding each for {trim_step.SEGMENT * 1e3:g} ms. Each code is a",
        "segment of its own in the model deck, started from the state in which the last one ended.",
        "The crystal's motional current cannot jump, so at a switch the gate amplitude steps by the",
        "ratio of the two networks' transfers from the motional branch to XI, while XI's DC level and",
        "the source current carry over unchanged.",
        "",
        "The step is the amplitude just after the switch over the one just before it. The least and",
        "greatest values are taken from the switch on, relative to the new code's steady amplitude,",
        "and the settling time runs from the switch until the envelope stays within 2% of it.",
        "",
    ]
    rows = switch_rows(record, "trim", {corner: sequence for corner in record.runs})
    lines += rst.list_table(["Corner", "Codes", "Step (%)", "Least (%)", "Greatest (%)", "Settling (ms)",
                    "Steady amplitude after (mV)"], rows)
    return lines + failure_lines(record)


def step_rows(record, prefix, key, label, other, heading):
    """The switch table of a step out to the far end of a range and back, each corner's own value
    read from the limits under key, named by label and its far end found by other."""
    values = corner_values(key)
    sequences = {}
    for corner in record.runs:
        own, far = label(values[corner]), label(other(values[corner]))
        sequences[corner] = [own, far, own]
    return rst.list_table(["Corner", heading, "Step (%)", "Least (%)", "Greatest (%)", "Settling (ms)",
                  "Steady amplitude after (mV)"], switch_rows(record, prefix, sequences))


def supply_section(record):
    lines = [
        "Supply step while running",
        "-------------------------",
        "",
        "The supply_step bench fits the model twice at the corner's process and temperature, at the",
        "corner's supply and at the far end of 1.08 to 1.32 V (1.08 V from the typical 1.2 V). It",
        f"settles at the corner's supply for {supply_step.SEGMENT * 1e3:g} ms from 1 mV, steps to the",
        "other supply and back, each held as long. The motional current, the source current and XI's",
        "absolute DC level carry over the step. The figures are defined as for the trim change, and",
        "the supplies are given in millivolts.",
        "",
    ]
    lines += step_rows(record, "supply", "vdd", lambda volts: str(round(volts * 1000)), supply_step.other_supply,
                       "Supply (mV)")
    return lines + failure_lines(record)


def temperature_section(record):
    lines = [
        "Temperature step while running",
        "------------------------------",
        "",
        "The temperature_step bench fits the model twice at the corner's process and supply, at the",
        "corner's temperature and at the far end of -40 to 85 C (-40 C from the typical 27 C). It",
        f"settles at the corner's temperature for {temperature_step.SEGMENT * 1e3:g} ms from 1 mV, steps to",
        "the other end and back, each held as long. A die warms over milliseconds at the fastest, so",
        "the step is the worst case. The motional current, the source current and XI's absolute DC",
        "level carry over the step. The figures are defined as for the trim change, and the",
        "temperatures are given in degrees C, m40 for -40 C.",
        "",
    ]
    lines += step_rows(record, "temperature", "temp", temperature_step.label, temperature_step.other_temperature,
                       "Temperature (C)")
    return lines + failure_lines(record)


def closed_loop_section(record):
    lines = [
        "Closed loop on transistors at codes 0 and 31",
        "--------------------------------------------",
        "",
        "This record is the only one on transistors rather than the model. The closed_loop bench",
        "runs the whole circuit, extracted core with the banks as schematic, at codes 0 and 31. As",
        "in osc, the crystal's motional current is built up to the set point's gate amplitude in",
        f"1 us with VCTL held at the set point. The hold is released at {closed_loop.RELEASE * 1e6:g} us, and the",
        f"circuit runs free to {closed_loop.STOP * 1e6:g} us. The figures are taken over the last",
        f"{closed_loop.TAIL * 1e6:g} us. The envelope moves over milliseconds, so the run does not reach the",
        "closed loop's own amplitude. It shows where the free regulator takes VCTL and the core",
        "current, the DC levels and M1's least VDS there, and the resistance that the core presents",
        "to the crystal from the energy balance. The envelope's rate is (-Re(Zc) - Rs) / (2 Lm), the",
        "relative change of the amplitude per millisecond that this resistance would give.",
        "",
    ]
    held = [[corner, shown(run, "predicted_gate_mv"), shown(run, "held_vctl_mv")] for corner, run in record.runs.items()]
    lines += rst.list_table(["Corner", "Set point (mV)", "Held VCTL (mV)"], held)
    rows = [[corner, code, *[shown(run, f"code{code}_{name}") for name in CLOSED_LOOP_FIGURES]]
            for corner, run in record.runs.items() for code in closed_loop.CODES]
    lines += rst.list_table(["Corner", "Code", "Gate amplitude (mV)", "VCTL (mV)", "Core current (uA)", "XI (mV)", "XO (mV)",
                    "M1's least VDS (UT)", "-Re(Zc) (ohm)", "Envelope rate (%/ms)"], rows)
    return lines + failure_lines(record)


SECTIONS = {"startup": startup_section, "trim": trim_section, "supply": supply_section,
            "temperature": temperature_section, "closed_loop": closed_loop_section}


def runs_table(records):
    rows = []
    for name, record in records.items():
        if record is None:
            rows.append([name, f"not run (``{TARGETS[name]}``)", "", "", "", ""])
            continue
        commit = record.commit + (" with uncommitted changes" if record.changed else "")
        rows.append([name, f"``{record.command}``", commit, record.status,
                     f"{record.cpu_seconds / 60:.1f}", f"{record.wall_seconds / 60:.1f}"])
    return rst.list_table(["Record", "Command", "Commit", "Exit status", "CPU time (min)", "Wall time (min)"], rows)


def write(records, path):
    lines = [
        "Records of long runs",
        "====================",
        "",
        "This file is generated by ``make records`` (posxtal/records.py) from what the runs printed,",
        "and is not edited by hand. Each record runs a command bench of signoff/posxtal.toml that no",
        "row uses, through ``signoff sim`` at the corners tt, ss_cold, ss_hot and ff_hot, without",
        "mismatch samples, on the extracted core with the banks as schematic and each pad cell as its",
        "measured capacitance and leakage. All but the last record fit the envelope model",
        "(model/posxtal.va) from their own block simulations at the corner, and the model then",
        "integrates the envelope, the log of the source current and XI's DC level. A run that fails is",
        "listed with its message.",
        "",
        "Runs",
        "----",
        "",
        *runs_table(records),
    ]
    for name, record in records.items():
        if record is not None:
            lines += SECTIONS[name](record)
    lines += [
        "What is not recorded",
        "--------------------",
        "",
        "A start-up of the whole circuit on transistors is not recorded, since 10 ms of 10 MHz carrier",
        "is about 100,000 cycles. The model keeps the bank's charge injection at a code change and the",
        "supply's coupling into XI and VCTL out, so their transients are not in these figures.",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="*", help=f"records to run before writing: {', '.join(BENCHES)}")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "records.rst"))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.records if name not in BENCHES]
    if unknown:
        parser.error(f"no record {', '.join(unknown)}")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for name in arguments.records:
        status |= run(name, folder, arguments.jobs) != 0
    records = {name: read(folder, name) for name in BENCHES}
    write(records, Path(arguments.doc))
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
