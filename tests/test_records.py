import json
import types

import pytest

from posxtal import records
from posxtal.benches import temperature_step

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def startup_log(corner_index):
    """A startup record's output whose figures differ by corner and by code."""
    lines = [f"{name} = {1 + index + corner_index / 10:g}" for index, name in enumerate(records.parameter_names())]
    for code, t90 in ((16, 2.5), (0, 1.5), (31, 4.5)):
        lines += [
            f"code{code}_steady_amplitude_mv = {180 + code:g}",
            f"code{code}_end_amplitude_mv = {180 + code:g}",
            f"code{code}_peak_amplitude_mv = {181 + code:g}",
            f"code{code}_squegging = 0",
            f"code{code}_t90_ms = {t90 + corner_index:g}",
        ]
    return "\n".join(lines) + "\n"


def trim_log():
    lines = ["trim_16_steady_mv = 183.3"]
    for index, (before, after) in enumerate(((16, 31), (31, 0), (0, 16))):
        name = f"trim_{before}_to_{after}"
        lines += [f"{name}_steady_mv = {182 + index:g}", f"{name}_step_pct = {-24 + 60 * index:g}",
                  f"{name}_low_pct = {-25 - index:g}", f"{name}_high_pct = {0.5 + index:g}",
                  f"{name}_settling_ms = {3 + index:g}"]
    return "\n".join(lines) + "\n"


def there_and_back_log(prefix, own, other, step, settling):
    """A step record's log, out to the other end and back, whose figures tell the two switches
    apart: the step and its sign, the least and greatest values, the settling times given, and the
    steady amplitude after each."""
    lines = []
    for (before, after), sign, low, high, settles, steady in (((own, other), 1, -1, 2, settling[0], 170),
                                                              ((other, own), -1, -3, 4, settling[1], 180)):
        name = f"{prefix}_{before}_to_{after}"
        lines += [f"{name}_step_pct = {sign * step:g}", f"{name}_low_pct = {low}", f"{name}_high_pct = {high}",
                  f"{name}_settling_ms = {settles:g}", f"{name}_steady_mv = {steady}"]
    return "\n".join(lines) + "\n"


def write_record(folder, name, logs, faults=None, status=0):
    """A record's folder as records.run leaves it, with a command.log for each corner in logs."""
    bench = records.BENCHES[name]
    faults = faults or {}
    meta = {"command": f"signoff sim signoff/posxtal.toml {bench}", "commit": COMMIT, "changed": False,
            "status": status, "cpu_seconds": 600.0, "wall_seconds": 240.0}
    (folder / f"{name}.json").write_text(json.dumps(meta))
    summary = []
    for corner in records.CORNERS:
        if corner in logs:
            run = folder / name / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "command.log").write_text(logs[corner])
        summary.append(f"{bench} {corner}: {faults.get(corner, 'a=1, b=2')}")
    (folder / f"{name}.log").write_text("\n".join(summary + ["Not a sign-off."]) + "\n")


def rows_of(text):
    """The list-table rows of an RST text, each as its cells."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * -"):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     -") and row is not None:
            row.append(line[7:])
    return rows


def test_figures_reads_numbers_and_failures():
    found, failures = records.figures("a_mv = 1.5\n  x = Path(folder)\ncode0_failed: no start\nb = -2e-3\n")
    assert found == {"a_mv": 1.5, "b": -2e-3}
    assert failures == {"code0": "no start"}
    with pytest.raises(ValueError):
        records.figures("t90_ms = fast\n")
    with pytest.raises(ValueError):
        records.figures("t90_ms = 1\nt90_ms = 2\n")


def test_startup_table_has_each_corner_and_code(tmp_path):
    logs = {corner: startup_log(index) for index, corner in enumerate(records.CORNERS)}
    write_record(tmp_path, "startup", logs)
    record = records.read(tmp_path, "startup")
    path = tmp_path / "records.rst"
    records.write({"startup": record, "trim": None, "supply": None}, path)
    rows = rows_of(path.read_text())
    assert ["ss_cold", "31", "5.5", "0", "211", "212"] in rows
    assert ["ss_cold", "0", "2.5", "0", "180", "181"] in rows
    assert ["ff_hot", "16", "5.5", "0", "196", "197"] in rows
    # first parameter by corner, and code 31's C1 by corner
    first = records.parameter_names()[0]
    assert [first, "1", "1.1", "1.2", "1.3"] in rows
    assert ["trim", "not run (``make trim-record``)", "", "", "", ""] in rows
    assert ["startup", "``signoff sim signoff/posxtal.toml startup_record``", COMMIT, "0", "10.0", "4.0"] in rows
    assert "Every run finished and printed every figure." in path.read_text()


def test_startup_failures_are_written(tmp_path):
    logs = {corner: startup_log(index) for index, corner in enumerate(records.CORNERS[:3])}
    logs["tt"] = logs["tt"].replace("code31_t90_ms = 4.5\n", "code31_failed: the envelope does not reach 90%\n")
    write_record(tmp_path, "startup", logs, faults={"ff_hot": "the command exited with 1"}, status=1)
    path = tmp_path / "records.rst"
    records.write({"startup": records.read(tmp_path, "startup"), "trim": None, "supply": None}, path)
    text = path.read_text()
    rows = rows_of(text)
    assert ["tt", "31", "failed", "0", "211", "212"] in rows
    assert ["ff_hot", "0", "failed", "failed", "failed", "failed"] in rows
    assert "- tt, code31: the envelope does not reach 90%" in text
    assert "- ff_hot: the command exited with 1" in text


def test_switch_tables_keep_each_switch_apart(tmp_path):
    write_record(tmp_path, "trim", {corner: trim_log() for corner in records.CORNERS})
    supply = {}
    for corner, own, other in (("tt", 1200, 1080), ("ss_cold", 1080, 1320), ("ss_hot", 1080, 1320),
                               ("ff_hot", 1320, 1080)):
        supply[corner] = there_and_back_log("supply", own, other, 0.1, (own / 1000, other / 1000))
    write_record(tmp_path, "supply", supply)
    path = tmp_path / "records.rst"
    records.write({name: records.read(tmp_path, name) for name in records.BENCHES}, path)
    rows = rows_of(path.read_text())
    assert ["ss_hot", "16 to 31", "-24", "-25", "0.5", "3", "182"] in rows
    assert ["ss_hot", "31 to 0", "36", "-26", "1.5", "4", "183"] in rows
    assert ["tt", "0 to 16", "96", "-27", "2.5", "5", "184"] in rows
    assert ["tt", "1200 to 1080", "0.1", "-1", "2", "1.2", "170"] in rows
    assert ["tt", "1080 to 1200", "-0.1", "-3", "4", "1.08", "180"] in rows
    assert ["ff_hot", "1320 to 1080", "0.1", "-1", "2", "1.32", "170"] in rows
    assert ["ss_cold", "1320 to 1080", "-0.1", "-3", "4", "1.32", "180"] in rows


def test_a_missing_or_garbled_record_raises(tmp_path):
    logs = {corner: startup_log(index) for index, corner in enumerate(records.CORNERS)}
    write_record(tmp_path, "startup", logs)
    assert records.read(tmp_path, "trim") is None

    (tmp_path / "startup.log").unlink()
    with pytest.raises(FileNotFoundError):
        records.read(tmp_path, "startup")

    (tmp_path / "startup.log").write_text("startup_record tt: a=1\n")
    with pytest.raises(ValueError):
        records.read(tmp_path, "startup")

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    write_record(garbled, "startup", logs)
    run = garbled / "startup" / "spec" / "startup_record" / "ss_hot" / "command.log"
    run.write_text(run.read_text().replace("code16_t90_ms = 4.5", "code16_t90_ms = 4.5.1"))
    with pytest.raises(ValueError):
        records.read(garbled, "startup")

    (tmp_path / "startup.json").write_text("{\"command\": ")
    with pytest.raises(ValueError):
        records.read(tmp_path, "startup")


def test_a_run_with_no_figure_and_no_fault_raises(tmp_path):
    logs = {corner: startup_log(index) for index, corner in enumerate(records.CORNERS)}
    logs["ss_cold"] = ""
    write_record(tmp_path, "startup", logs)
    with pytest.raises(ValueError):
        records.read(tmp_path, "startup")


def test_temperature_step_goes_to_the_farther_end():
    assert temperature_step.other_temperature(27) == -40
    assert temperature_step.other_temperature(85) == -40
    assert temperature_step.other_temperature(-40) == 85
    assert temperature_step.other_temperature(22.5) == -40
    assert [temperature_step.label(celsius) for celsius in (-40, 27, 85.0)] == ["m40", "27", "85"]


def test_temperature_step_header_sets_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    corner = types.SimpleNamespace(folder=tmp_path, header=header, temp=27.0)
    other = temperature_step.at_temperature(corner, -40)
    assert other.temp == -40 and corner.temp == 27.0
    assert ".temp -40\n" in other.header.read_text()
    assert ".temp 27" not in other.header.read_text()

    header.write_text(".lib models mos_tt\n.param vdd=1.2\n")
    with pytest.raises(RuntimeError):
        temperature_step.at_temperature(corner, 85)


def test_temperature_table_names_each_step(tmp_path):
    logs = {}
    for corner, own, other in (("tt", "27", "m40"), ("ss_cold", "m40", "85"), ("ss_hot", "85", "m40"),
                               ("ff_hot", "85", "m40")):
        logs[corner] = there_and_back_log("temperature", own, other, 0.2, (7, 8))
    write_record(tmp_path, "temperature", logs)
    path = tmp_path / "records.rst"
    records.write({"temperature": records.read(tmp_path, "temperature")}, path)
    rows = rows_of(path.read_text())
    assert ["tt", "27 to m40", "0.2", "-1", "2", "7", "170"] in rows
    assert ["ss_cold", "85 to m40", "-0.2", "-3", "4", "8", "180"] in rows
    assert ["ff_hot", "85 to m40", "0.2", "-1", "2", "7", "170"] in rows


def test_closed_loop_table_has_each_corner_and_code(tmp_path):
    logs = {}
    for index, corner in enumerate(records.CORNERS):
        lines = [f"predicted_gate_mv = {180 + index:g}", f"held_vctl_mv = {190 + index:g}"]
        for code in (0, 31):
            lines += [f"code{code}_{name} = {index + code / 100 + position:g}"
                      for position, name in enumerate(records.CLOSED_LOOP_FIGURES)]
        logs[corner] = "\n".join(lines) + "\n"
    write_record(tmp_path, "closed_loop", logs)
    path = tmp_path / "records.rst"
    records.write({"closed_loop": records.read(tmp_path, "closed_loop")}, path)
    rows = rows_of(path.read_text())
    assert ["ss_hot", "182", "192"] in rows
    assert ["ff_hot", "31", "3.31", "4.31", "5.31", "6.31", "7.31", "8.31", "9.31", "10.31"] in rows
    assert ["tt", "0", "0", "1", "2", "3", "4", "5", "6", "7"] in rows
