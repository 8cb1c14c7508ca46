import numpy as np
import pytest

from posxtal import plots

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
EXTRACTED = "* The cells of bench zc\n* posxtal_core, extracted by the project\n.subckt posxtal_core\n"
SCHEMATIC = "* The cells of bench zc\n* posxtal_core\n.subckt posxtal_core\n"


def neg_re(corner, code):
    return 1000.0 - 20.0 * code - 100.0 * CORNERS.index(corner)


def pulling(corner, code):
    return 160.0 - 2.5 * code + 7.0 * CORNERS.index(corner)


def zc_log(corner):
    lines = [f"neg_re_ohm = {neg_re(corner, code):.4g}" for code in range(32)]
    lines += [f"pulling_ppm = {pulling(corner, code):.5g}" for code in range(32)]
    return "\n".join(lines + ["trim_range_ppm = 77.5", "trim_monotonic = 1", ""])


def regulation_log(corner):
    lines = []
    for code in range(32):
        amplitude = 180.0 + 0.5 * code + 10.0 * CORNERS.index(corner)
        lines += [f"amplitude_mv = {amplitude:.4g}", f"drive_uw = {1.0 + 0.03 * code:.4g}",
                  f"min_vds_mv = {400.0 - code:.4g}", f"min_vds_ut = {15.0 - 0.1 * code:.4g}"]
    return "\n".join(lines + ["centre_core_current_ua = 8.9", ""])


def write_bench(spec, bench, logs, cells=EXTRACTED):
    for corner, text in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
        (folder / "cells.spice").write_text(cells)


def write_envelope(spec, corner, rows):
    folder = spec / "startup" / corner
    folder.mkdir(parents=True)
    (folder / "envelope.txt").write_text("".join(f"{seconds:.6e} {volts:.6e}\n" for seconds, volts in rows))


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    write_bench(folder, "zc", {corner: zc_log(corner) for corner in CORNERS})
    write_bench(folder, "regulation", {corner: regulation_log(corner) for corner in CORNERS})
    return folder


def test_corners_and_limits_come_from_the_specification():
    corners, rows = plots.specification()
    assert corners == CORNERS
    assert rows["neg_resistance"]["min"] == 200
    assert (rows["regulated_amplitude"]["min"], rows["regulated_amplitude"]["max"]) == (150, 350)
    assert rows["startup_time"]["max"] == 15


def test_zc_takes_each_corners_codes_in_order(spec):
    data, seen = plots.zc_data([spec], CORNERS)
    assert list(data) == CORNERS
    assert seen == "extracted core, banks as schematic"
    assert data["ss_hot"]["neg_re_ohm"][0] == pytest.approx(800.0)
    assert data["ss_hot"]["neg_re_ohm"][31] == pytest.approx(180.0)
    np.testing.assert_allclose(data["ff_hot"]["pulling_ppm"], [181.0 - 2.5 * code for code in range(32)])
    np.testing.assert_allclose(data["tt"]["neg_re_ohm"], [1000.0 - 20.0 * code for code in range(32)])


def test_regulation_takes_interleaved_figures_per_code(spec):
    data, seen = plots.regulation_data([spec], CORNERS)
    assert seen == "extracted core, banks as schematic"
    np.testing.assert_allclose(data["ss_cold"]["amplitude_mv"], [190.0 + 0.5 * code for code in range(32)])
    np.testing.assert_allclose(data["tt"]["min_vds_ut"], [15.0 - 0.1 * code for code in range(32)])
    assert data["ff_hot"]["amplitude_mv"][31] == pytest.approx(225.5)


def test_the_view_follows_the_cells_of_the_run(tmp_path):
    folder = tmp_path / "spec"
    write_bench(folder, "zc", {corner: zc_log(corner) for corner in CORNERS}, cells=SCHEMATIC)
    assert plots.zc_data([folder], CORNERS)[1] == "schematic"


def test_corners_on_different_views_are_refused(spec):
    (spec / "zc" / "ss_hot" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(plots.InputError, match="different views"):
        plots.zc_data([spec], CORNERS)


def test_a_run_without_its_cells_is_refused(spec):
    (spec / "zc" / "tt" / "cells.spice").unlink()
    with pytest.raises(plots.InputError, match="view is unknown"):
        plots.zc_data([spec], CORNERS)


def test_a_missing_corner_is_refused(spec):
    (spec / "regulation" / "ff_hot" / "command.log").unlink()
    (spec / "regulation" / "ff_hot" / "cells.spice").unlink()
    (spec / "regulation" / "ff_hot").rmdir()
    with pytest.raises(plots.InputError, match="no run at corner ff_hot"):
        plots.regulation_data([spec], CORNERS)


def test_a_missing_log_is_refused(spec):
    (spec / "zc" / "ss_cold" / "command.log").unlink()
    with pytest.raises(plots.InputError, match="no such log"):
        plots.zc_data([spec], CORNERS)


def test_a_missing_code_is_refused(spec):
    log = spec / "zc" / "tt" / "command.log"
    log.write_text(log.read_text().replace(f"pulling_ppm = {pulling('tt', 31):.5g}\n", ""))
    with pytest.raises(plots.InputError, match="31 lines of pulling_ppm, expected 32"):
        plots.zc_data([spec], CORNERS)


def test_a_missing_figure_is_refused(spec):
    log = spec / "regulation" / "ss_hot" / "command.log"
    kept = [line for line in log.read_text().splitlines() if not line.startswith("drive_uw")]
    log.write_text("\n".join(kept))
    with pytest.raises(plots.InputError, match="0 lines of drive_uw"):
        plots.regulation_data([spec], CORNERS)


@pytest.mark.parametrize("garbled", ["neg_re_ohm = 3x5", "neg_re_ohm = nan", "neg_re_ohm: 412", "neg_re_ohm ="])
def test_a_garbled_line_is_refused(spec, garbled):
    log = spec / "zc" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace(f"neg_re_ohm = {neg_re('ff_hot', 7):.4g}", garbled))
    with pytest.raises(plots.InputError, match="garbled line"):
        plots.zc_data([spec], CORNERS)


def test_benches_come_from_one_folder_each(spec, tmp_path):
    other = tmp_path / "other"
    write_bench(other, "zc", {corner: zc_log(corner) for corner in CORNERS})
    with pytest.raises(plots.InputError, match="more than one folder"):
        plots.zc_data([spec, other], CORNERS)
    data, _ = plots.regulation_data([spec, other], CORNERS)
    assert list(data) == CORNERS
    with pytest.raises(plots.InputError, match="no startup runs"):
        plots.startup_data([spec, other], CORNERS)


def test_the_envelope_reads_seconds_and_volts(tmp_path):
    spec = tmp_path / "spec"
    rows = [(0.0, 1e-3), (2e-3, 8e-3), (6e-3, 0.12), (12e-3, 0.18)]
    for corner in CORNERS:
        write_envelope(spec, corner, rows)
    data = plots.startup_data([spec], CORNERS)
    seconds, volts = data["ss_hot"]
    np.testing.assert_allclose(seconds, [0.0, 2e-3, 6e-3, 12e-3])
    np.testing.assert_allclose(volts, [1e-3, 8e-3, 0.12, 0.18])


@pytest.mark.parametrize("text, message", [
    ("0 0.001\n1e-3 0.002 0.5\n", "two finite numbers"),
    ("0 0.001\n1e-3 volts\n", "garbled line"),
    ("0 0.001\n2e-3 0.002\n1e-3 0.003\n", "time does not rise"),
    ("0 0.001\n", "fewer than two points"),
    ("0 0.001\n1e-3 0\n", "at or below zero"),
])
def test_a_garbled_envelope_is_refused(tmp_path, text, message):
    path = tmp_path / "envelope.txt"
    path.write_text(text)
    with pytest.raises(plots.InputError, match=message):
        plots.envelope(path)


def test_a_missing_startup_corner_is_refused(tmp_path):
    spec = tmp_path / "spec"
    write_envelope(spec, "tt", [(0.0, 1e-3), (1e-3, 2e-3)])
    with pytest.raises(plots.InputError, match="no such envelope"):
        plots.startup_data([spec], CORNERS)


def test_the_command_draws_every_plot(spec, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(spec), "--out", str(out)]) == 0
    for name in ("posxtal_neg_re.png", "posxtal_pulling.png", "posxtal_amplitude.png"):
        assert 0 < (out / name).stat().st_size < 60_000


def test_the_command_fails_without_startup_runs(spec, tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(spec), "--out", str(out), "--startup"]) == 1
    assert "no startup runs" in capsys.readouterr().err
    assert not (out / "posxtal_startup.png").exists()


def test_the_command_draws_the_startup_envelope(tmp_path):
    spec = tmp_path / "spec"
    seconds = np.linspace(0, 20e-3, 200)
    for corner in CORNERS:
        write_envelope(spec, corner, zip(seconds, 0.18 / (1 + 180 * np.exp(-seconds / 1.2e-3))))
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(spec), "--out", str(out), "--startup"]) == 0
    assert 0 < (out / "posxtal_startup.png").stat().st_size < 60_000


def test_a_missing_bench_leaves_the_other_plots_drawn(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_bench(spec, "zc", {corner: zc_log(corner) for corner in CORNERS})
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(spec), "--out", str(out)]) == 1
    assert "no regulation runs" in capsys.readouterr().err
    assert (out / "posxtal_neg_re.png").exists() and (out / "posxtal_pulling.png").exists()
    assert not (out / "posxtal_amplitude.png").exists()
