# ==============================================================================
# test_synth.py   signed graph, capacitors and unit counts
# ==============================================================================
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hagladder import synth

ROOT = Path(__file__).resolve().parents[1]

PLAN_INPUTS = {
    "INT1": ["+iin", "-IL2", "-0.0566 V3"],
    "S1":   ["+U1", "+0.0566 V3"],
    "INT2": ["+V1", "-V3"],
    "INT3": ["+IL2", "-IL4"],
    "S3":   ["+U3", "+0.0336 V1", "+0.0915 V5"],
    "INT4": ["+V3", "-V5"],
    "INT5": ["+IL4", "-0.1521 V3"],
    "S5":   ["+U5", "+0.1521 V3"],
}


# ------------------------------------------------------------------------------
# Ladder reference
# ------------------------------------------------------------------------------
def ladder_states(omega):
    """Nodal solution of the doubly terminated ladder, per unit Norton current."""
    states = {name: [] for name in ("V1", "V3", "V5", "IL2", "IL4", "U1", "U3", "U5")}
    for s in 1j * np.atleast_1d(omega):
        y12 = s * synth.C2 + 1 / (s * synth.L2)
        y34 = s * synth.C4 + 1 / (s * synth.L4)
        admittance = np.array([
            [1 + s * synth.C1 + y12, -y12,                        0],
            [-y12,                   y12 + s * synth.C3 + y34,    -y34],
            [0,                      -y34,                        1 + s * synth.C5 + y34],
        ])
        v1, v3, v5 = np.linalg.solve(admittance, np.array([1, 0, 0], dtype=complex))
        values = {
            "V1": v1, "V3": v3, "V5": v5,
            "IL2": (v1 - v3) / (s * synth.L2),
            "IL4": (v3 - v5) / (s * synth.L4),
            "U1": v1 - synth.K13 * v3,
            "U3": v3 - synth.K31 * v1 - synth.K35 * v5,
            "U5": v5 - synth.K53 * v3,
        }
        for name, value in values.items():
            states[name].append(value)
    return {name: np.array(value) for name, value in states.items()}


def without_loss_terms(table):
    return tuple(replace(block, outputs=tuple(link for link in block.outputs
                                              if not (block.name == "S3" and link.destination in ("INT1", "INT5"))))
                 for block in table)


def k_not_sinks(table):
    return tuple(replace(block, outputs=tuple(replace(link, sink=not link.sink) if link.ratio != 1.0 else link
                                              for link in block.outputs))
                 for block in table)


def flipped(table, name):
    return tuple(replace(block, sign=-block.sign) if block.name == name else block for block in table)


# ------------------------------------------------------------------------------
# Ideal response
# ------------------------------------------------------------------------------
def test_ideal_figures():
    assert synth.ripple_db() == pytest.approx(0.177, abs=0.01)
    assert synth.attenuation_db(2.0) == pytest.approx(61.42, abs=0.05)
    assert synth.rejection_db() == pytest.approx(61.42, abs=0.05)
    assert synth.drop_ratio(3.0) == pytest.approx(1.0884, abs=0.0005)
    assert synth.drop_ratio(1.0) == pytest.approx(1.0421, abs=0.0005)


def test_passband_gain_is_one_half():
    assert abs(synth.response(synth.DC)[0]) == pytest.approx(0.5, rel=1e-4)


def test_named_states_match_ladder():
    omega = np.array([0.01, 0.3, 0.9, 1.0, 1.5, 2.0, 4.0])
    reference = ladder_states(omega)
    rebuilt = synth.states_as_named(omega)
    for name, value in reference.items():
        np.testing.assert_allclose(rebuilt[name], value, rtol=1e-9, atol=1e-12, err_msg=name)
    np.testing.assert_allclose(synth.response(omega), reference["V5"], rtol=1e-9)


def test_terms_match_plan():
    for name, terms in PLAN_INPUTS.items():
        assert synth.input_terms(synth.TABLE, name) == terms, name


def test_every_internal_link_is_a_sink():
    for block in synth.blocks():
        assert all(link.sink for link in block.outputs), block.name


# ------------------------------------------------------------------------------
# Sign faults
# ------------------------------------------------------------------------------
def test_missing_loss_terms_fail_ripple():
    table = without_loss_terms(synth.TABLE)
    ripple = synth.ripple_db(table=table)
    assert ripple == pytest.approx(1.79, abs=0.05)
    assert ripple > synth.RIPPLE_LIMIT_DB

    # Without the loss terms the DC gain rises by 0.96 dB, so 48.9 dB against
    # the ladder's one half is 49.85 dB against the table's own DC gain.
    stopband = np.abs(synth.response(synth.STOPBAND, table=table)).max()
    assert -20 * math.log10(stopband / 0.5) == pytest.approx(48.9, abs=0.05)
    assert synth.rejection_db(table=table) == pytest.approx(49.85, abs=0.05)


def test_k_of_wrong_sign_fails_rejection():
    table = k_not_sinks(synth.TABLE)
    rejection = synth.rejection_db(table=table)
    assert rejection == pytest.approx(26.4, abs=0.1)
    assert rejection < synth.REJECTION_LIMIT_DB


@pytest.mark.parametrize("name", ["INT1", "S1", "INT3", "S5"])
def test_flipped_stored_sign_is_wrong(name):
    table = flipped(synth.TABLE, name)
    block = synth.find(table, name)
    omega = np.array([0.01, 0.5, 1.0])
    rebuilt = synth.states_as_named(omega, table)[block.state]
    reference = ladder_states(omega)[block.state]
    np.testing.assert_allclose(rebuilt, -reference, rtol=1e-9)
    changed = [term for term in PLAN_INPUTS if synth.input_terms(table, term) != PLAN_INPUTS[term]]
    assert name in changed


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def test_capacitor_value():
    values = synth.capacitors(0.8e-3, 20e6)
    assert values["INT1"] == pytest.approx(8.37e-12, rel=0.005)
    assert values["INT3"] == pytest.approx(14.08e-12, rel=0.005)
    assert set(values) == set(synth.INTEGRATORS)


def test_capacitor_scale():
    values = synth.capacitors(2 * math.pi * 1e-3, 1e6)
    assert values["INT1"] == pytest.approx(1.3151e-9, rel=1e-4)
    assert values["INT4"] == pytest.approx(1.1320e-9, rel=1e-4)


def test_capacitor_parasitic():
    plain = synth.capacitors(0.8e-3, 20e6)
    less = synth.capacitors(0.8e-3, 20e6, parasitic={"INT2": 0.5e-12})
    assert plain["INT2"] - less["INT2"] == pytest.approx(0.5e-12, rel=1e-9)
    assert less["INT1"] == plain["INT1"]
    with pytest.raises(ValueError, match="exceeds"):
        synth.capacitors(0.8e-3, 20e6, parasitic=20e-12)


# ------------------------------------------------------------------------------
# Unit counts and loss
# ------------------------------------------------------------------------------
def test_unit_counts():
    counts = synth.unit_counts()
    assert counts["S1", "S3"][:2] == (1, 30)
    assert counts["S5", "S3"][:2] == (1, 11)
    assert [counts["S3", name][0] for name in ("S1", "INT1", "S5", "INT5")] == [3, 3, 8, 8]
    for (source, destination), (m, n, k, error) in counts.items():
        assert abs(m / n / k - 1) <= 0.02, (source, destination)
        assert error == pytest.approx(m / n / k - 1)


def test_bad_ratio_fails():
    with pytest.raises(ValueError, match="more than 64 units"):
        synth.divide(0.01)
    with pytest.raises(ValueError, match="current division"):
        synth.divide(1.2)
    with pytest.raises(ValueError, match="beyond 2%"):
        synth.check_ratio("S3 to S5", 1 / 7, 8, 53)


def test_loss_units():
    units = synth.loss_units(25)
    assert {name: n for name, (n, _) in units.items()} == {"INT2": 20, "INT3": 11, "INT4": 22}
    assert units["INT3"][1] == pytest.approx(2.2123 * 11)


def test_pmos_dc():
    current = synth.pmos_dc(synth.unit_counts(), synth.loss_units(25))
    assert current["INT1"] == pytest.approx(2 + 3 / 53)
    assert current["S3"] == pytest.approx(2 + 1 / 30 + 1 / 11)
    assert current["INT2"] == pytest.approx(2 + 1 / 20)
    assert current["S5"] == pytest.approx(2 + 8 / 53)


# ------------------------------------------------------------------------------
# Splitter poles and loss
# ------------------------------------------------------------------------------
def test_poles_without_loss():
    assert synth.ripple_db(pole=20) == pytest.approx(1.92, abs=0.15)


def test_loss_restores_ripple():
    assert synth.ripple_db(pole=20, loss=synth.loss_ratios(25)) < 0.3


@pytest.mark.parametrize("pole", [
    pytest.param(17, marks=pytest.mark.xfail(strict=True, reason="0.461 dB at Q 25, above 0.45 dB")),
    18, 19, 20, 21, 22, 23,
])
def test_q25_over_pole_spread(pole):
    assert synth.ripple_db(pole=pole, loss=synth.loss_ratios(25)) < 0.45


def test_best_q_over_pole_spread():
    q, ratios, ripple = synth.best_q(20)
    assert q == pytest.approx(25, abs=1.5)
    assert ripple < 0.3
    for pole in range(17, 24):
        assert synth.ripple_db(pole=pole, loss=ratios) < 0.45, pole


def test_best_q_rises_with_pole():
    assert synth.best_q(20)[0] < synth.best_q(30)[0] < synth.best_q(40)[0]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "hagladder.synth", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_defaults():
    result = run()
    assert result.returncode == 0, result.stderr
    for text in ("-0.1521 V3 to INT5", "7.629", "1.0884", "1.0421", "S3 to INT5"):
        assert text in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--gm", "-0.8e-3"), ("--gm", "abc"), ("--fe", "0"), ("--q", "nan"),
    ("--pole", "1.5"), ("--parasitic", "-1e-12"), ("--parasitic", "1e-9"),
])
def test_command_bad_arguments(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stderr.strip()
