from posxtal import crossings


def test_the_record_keeps_missed_rows_and_missing_runs(tmp_path):
    log = tmp_path / "one" / "spec" / "zc" / "one"
    log.mkdir(parents=True)
    (log / "command.log").write_text("neg_re_ohm = 180\nneg_re_ohm = 250\ntrim_monotonic = 1\n")
    results = {
        "one": ("row neg_resistance, missed on the schematic: 180 ohm (at least 200) at one\n", 1),
        "two": ("Traceback: the bench crashed\n", 1),
    }
    path = tmp_path / "crossings.rst"
    crossings.write(tmp_path, results, path)
    text = path.read_text()
    assert "missed: 180 ohm (at least 200) at one" in text
    assert "signoff sim exited with 1 and printed no row" in text
    assert "180 to 250" in text
    assert "not printed" in text
    assert "no output" in text
    assert "one, two" in text
