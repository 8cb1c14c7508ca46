import types

import numpy as np
import pytest

from posxtal.benches import network


def test_admittances_by_bits_adds_each_set_bit(monkeypatch):
    # a made-up network whose banks add 0.4 pF at XI and 0.3 pF at XO per unit, with a loss
    w = 2 * np.pi * 10e6

    def made_up(corner, codes, ibias, name="network", pad=None, control=None):
        return {code: (1e-6 + 1j * w * (8e-12 + 0.4e-12 * code), -1j * w * 2e-12, 5e-5 - 1j * w * 2e-12,
                       2e-6 * (1 + code / 31) + 1j * w * (8e-12 + 0.3e-12 * code)) for code in codes}

    monkeypatch.setattr(network, "admittances", made_up)
    found = network.admittances_by_bits(None, list(range(32)), 1e-6)
    for code in range(32):
        assert found[code] == pytest.approx(made_up(None, [code], 1e-6)[code], rel=1e-12)


def test_admittances_by_bits_measures_code_0_and_the_one_bit_codes(monkeypatch):
    asked = []

    def made_up(corner, codes, ibias, name="network", pad=None, control=None):
        asked.extend(codes)
        return {code: (1j * code, 0j, 0j, 1j) for code in codes}

    monkeypatch.setattr(network, "admittances", made_up)
    network.admittances_by_bits(None, [0, 31], 1e-6)
    assert asked == [0, 1, 2, 4, 8, 16]


def test_deck_holds_vctl_only_when_asked():
    corner = types.SimpleNamespace(vdd=1.2, vddio=3.3)
    held = network.deck(corner, [16], 1e-6, control=0.1234)
    assert "vhold xdut.xcore.vctl 0 dc 0.1234" in held.splitlines()
    assert "vhold" not in network.deck(corner, [16], 1e-6)


def test_run_with_fallback_tries_the_second_solver_once(monkeypatch):
    asked = []

    def made_up(corner, name, body):
        asked.append((name, body))
        if body == network.SOLVERS[0]:
            raise RuntimeError("operating point failed")
        return "ran"

    monkeypatch.setattr(network.spice, "run", made_up)
    assert network.run_with_fallback(None, "deck", lambda solver: solver) == "ran"
    assert asked == [("deck", network.SOLVERS[0]), ("deck_sparse", network.SOLVERS[1])]


def test_run_with_fallback_fails_when_both_solvers_fail(monkeypatch):
    def failing(corner, name, body):
        raise RuntimeError("operating point failed")

    monkeypatch.setattr(network.spice, "run", failing)
    with pytest.raises(RuntimeError):
        network.run_with_fallback(None, "deck", lambda solver: solver)
