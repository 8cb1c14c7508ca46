import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a scratch folder and return its output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(name, *extra):
        deck = tmp_path / name
        text = (CASES / name).read_text()
        for line in extra:
            text = text.replace(".control", f"{line}\n.control", 1)
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout

    return run
