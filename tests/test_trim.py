# ==============================================================================
# test_trim.py   width and code search of trim.ctl on a stand-in
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "trim_stand_in.sp"
TRIM     = ROOT / "benches" / "trim.ctl"

EDGE_RATIO_3DB = 1.0884
UNITS          = (0.4, 0.6, 1.0, 1.4)
VDD            = 1.8
TIMEOUT_S      = 60

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def stand_in_edge(scale, level, code):
    return scale * (24 + code) * UNITS[level]


def scale_for(fe_hz, level, code):
    return EDGE_RATIO_3DB * fe_hz / ((24 + code) * UNITS[level])


# ==============================================================================
# Reference search
# ==============================================================================

def reference_search(edge, fe_hz):
    """The search with every trial simulated: (level, code, trials in order)."""
    level, direction = (2, 0) if fe_hz > 10e6 else (0, 1)
    phase, saved_level, saved_code = 1, -1, 0
    step, code_lo, bit = 1, 0, 32
    tried = []

    while True:
        if phase == 1:
            trial = 48
        elif phase == 2:
            trial = 8
        elif step <= 6:
            trial = code_lo + bit
        else:
            trial = min(code_lo + step - 7, 63)
        tried.append((level, trial))
        error = edge(level, trial) / EDGE_RATIO_3DB - fe_hz

        # brackets
        if phase == 1:
            phase = 3 if direction == 1 and saved_level < 0 else 2
            if error < 0:
                phase = 3
                if level < 3 and direction >= 0:
                    level, direction, phase = level + 1, 1, 1
            step, code_lo, bit = 1, 0, 32
            continue
        if phase == 2:
            phase = 3
            if error > 0:
                if level > 0 and direction <= 0:
                    level, direction, phase = level - 1, -1, 1
                if saved_level >= 0:
                    return saved_level, saved_code, tried
            continue

        # bits, then the nearer neighbour
        if step <= 6:
            if error < 0:
                code_lo = trial
            bit //= 2
        elif step == 7:
            error_lo = abs(error)
        else:
            error_hi, code_hi = abs(error), trial
        step += 1
        if step <= 8:
            continue
        return level, code_hi if error_hi < error_lo else code_lo, tried


def test_reference_search_lands_on_the_nearer_code():
    fe = 2e6
    level, code, _ = reference_search(lambda lv, c: stand_in_edge(scale_for(fe, 1, 30.3), lv, c), fe)
    assert (level, code) == (1, 30)
    level, code, _ = reference_search(lambda lv, c: stand_in_edge(scale_for(fe, 1, 30.7), lv, c), fe)
    assert (level, code) == (1, 31)


# ==============================================================================
# ngspice runs
# ==============================================================================

def run_trim(tmp_path, fe_mhz, scale):
    deck = tmp_path / "trim.sp"
    deck.write_text(f"""trim search on a stand-in
.param vdd={VDD} fe_mhz={fe_mhz} scale={scale:.9g}
.include {STAND_IN}
.control
.include {TRIM}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    figures = dict(re.findall(r"^(code|width|trim_trials) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: int(float(value)) for name, value in figures.items()}


# setting, the level and code at which the stand-in's edge meets the target,
# and the landing: the narrowest level whose codes 8 and 48 bracket the target
# at 2 MHz, and at 20 MHz level 2 unless it misses
LANDINGS = [
    (2,  0, 20.3, 0, 20),
    (2,  1, 30.3, 1, 30),
    (2,  1, 30.7, 1, 31),
    (2,  2, 41.6, 2, 42),
    (2,  3, 50.2, 3, 50),
    (20, 2, 12.4, 2, 12),
    (20, 2, 12.6, 2, 13),
    (20, 1, 20.2, 1, 20),
    (20, 3, 30.2, 3, 30),
]


@pytest.mark.parametrize("fe_mhz, level, code, landed_level, landed_code", LANDINGS)
def test_search_matches_the_reference(tmp_path, fe_mhz, level, code, landed_level, landed_code):
    fe = fe_mhz * 1e6
    scale = scale_for(fe, level, code)
    expected_level, expected_code, tried = reference_search(
        lambda lv, c: stand_in_edge(scale, lv, c), fe)
    assert (expected_level, expected_code) == (landed_level, landed_code)

    result, figures = run_trim(tmp_path, fe_mhz, scale)
    assert result.returncode == 0, result.stdout[-2000:]
    assert (figures["width"], figures["code"]) == (landed_level, landed_code)
    assert figures["trim_trials"] == len(set(tried))


def test_repeated_codes_are_not_simulated_again(tmp_path):
    fe = 20e6
    scale = scale_for(fe, 2, 12.4)
    _, _, tried = reference_search(lambda lv, c: stand_in_edge(scale, lv, c), fe)
    _, figures = run_trim(tmp_path, 20, scale)
    assert len(tried) == 10
    assert figures["trim_trials"] == 7


def test_no_edge_in_the_sweep_fails(tmp_path):
    result, figures = run_trim(tmp_path, 2, 1e9)
    assert result.returncode != 0
    assert "trim search failed" in result.stdout
    assert "code" not in figures
