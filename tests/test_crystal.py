import math

import pytest

from posxtal import pierce, spice


def test_bench_crystal_decays_with_its_q(ngspice):
    found = spice.values(ngspice("crystal_decay.sp"))
    early, late = found["early"][0], found["late"][0]
    tau = 2 * pierce.LM / pierce.RS
    implied = 199e-6 / math.log(early / late)
    # gear at this step would damp the branch far faster than its Q allows
    assert implied == pytest.approx(tau, rel=0.2)


def test_bench_crystal_figures():
    assert pierce.FS == pytest.approx(9.998e6, rel=1e-4)
    q = 2 * math.pi * pierce.FS * pierce.LM / pierce.RS
    assert q == pytest.approx(1.6e5, rel=0.02)
