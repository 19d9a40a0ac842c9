# ==============================================================================
# test_measure.py   known-answer tests of the bench measurements
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hagladder import measure
from hagladder.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FE = 20e6
IB = 80e-6

# 0.18 dB ripple row of the doubly terminated ladder, edge at 1 rad/s
LADDER = {
    "C1": 1.2407,
    "C2": 0.0744,
    "L2": 1.2710,
    "C3": 1.9355,
    "C4": 0.2024,
    "L4": 1.1320,
    "C5": 1.1287,
}
LADDER_RIPPLE_DB = 0.18
LADDER_AMIN_DB   = 61.4


# ==============================================================================
# Signals and files
# ==============================================================================

def ladder(frequency, edge_hz):
    """Vout/Vs of the ladder between 1 ohm terminations."""
    s = 1j * np.asarray(frequency) / edge_hz
    a, b = np.ones_like(s), np.ones_like(s)
    c, d = np.zeros_like(s), np.ones_like(s)

    def series(z):
        return a, a * z + b, c, c * z + d

    def shunt(y):
        return a + b * y, b, c + d * y, d

    a, b, c, d = shunt(s * LADDER["C1"])
    a, b, c, d = series(1 / (s * LADDER["C2"] + 1 / (s * LADDER["L2"])))
    a, b, c, d = shunt(s * LADDER["C3"])
    a, b, c, d = series(1 / (s * LADDER["C4"] + 1 / (s * LADDER["L4"])))
    a, b, c, d = shunt(s * LADDER["C5"])
    return 1 / (a + b)


def butterworth(frequency, f3db_hz, order=5):
    return 1 / np.sqrt(1 + (np.asarray(frequency) / f3db_hz) ** (2 * order))


def sweep(low, high, per_decade):
    count = round(per_decade * math.log10(high / low)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def jittered_time(stop, step, seed=7):
    """Record from 0 to stop with steps of step, each moved by up to 30%."""
    generator = np.random.default_rng(seed)
    grid = np.arange(0, stop - step / 2, step)
    grid[1:] += generator.uniform(-0.3, 0.3, grid.size - 1) * step
    return np.append(grid, stop)


def write_table(path, columns):
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)

    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")


def write_meta(path, meta):
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in meta.items()))


def run_folder(folder, bench, columns, meta):
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / f"{bench}.txt", columns)
    write_meta(folder / "meta.txt", meta)
    return folder


def run_command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "hagladder.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)


def ac_figures(frequency, h, fe=FE):
    table = {"frequency": np.asarray(frequency), "h": np.asarray(h)}
    return measure.ac_bench(table, {"fe_hz": fe})


# ==============================================================================
# Readers
# ==============================================================================

def test_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency       V(a)            V(a)            ib\n"
        " 1.00000000e+03  9.99802661e+02 -1.25631468e+01  2.5e-6\n"
        " 2.00000000e+03  9.99684258e+02 -1.88443483e+01  2.6e-6\n")
    table = measure.read_table(path, ("frequency", "v(a)", "ib"))

    assert list(table) == ["frequency", "v(a)", "ib"]
    assert table["v(a)"][1] == pytest.approx(999.684258 - 18.8443483j)
    assert not np.iscomplexobj(table["ib"])
    assert table["ib"][0] == pytest.approx(2.5e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" frequency h h\n", "0 data rows"),
    (" frequency h h\n 1e3 1 0\n", "1 data rows"),
    (" frequency h h\n 1e3 1 0\n 2e3 1\n", "line 3 has 2 fields"),
    (" frequency h h\n 1e3 1 0\n 2e3 1 0 0\n", "line 3 has 4 fields"),
    (" frequency h h\n 1e3 1 0\n 2e3 1 nan\n", "'nan', not a finite number"),
    (" frequency h h\n 1e3 1 0\n 2e3 1 inf\n", "'inf', not a finite number"),
    (" frequency h h\n 1e3 1 0\n 2e3 1,0 0\n", "'1,0', not a finite number"),
    (" frequency h h\n 1e3 1 0\n 2e3 1e999 0\n", "out of range"),
    (" 1e3 1 0\n 2e3 1 0\n 3e3 1 0\n", "no header"),
    (" time h h\n 1e3 1 0\n 2e3 1 0\n", "scale is time"),
    (" frequency g g\n 1e3 1 0\n 2e3 1 0\n", "missing h"),
    (" frequency h h h\n 1e3 1 0 0\n 2e3 1 0 0\n", "h appears twice"),
    (" frequency h h\n 2e3 1 0\n 1e3 1 0\n", "does not increase"),
    (" frequency h h\n 1e3 1 0\n 1e3 1 0\n", "does not increase"),
])
def test_table_rejects_garbled_input(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_table(path, ("frequency", "h"))
    assert str(path) in str(error.value)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="ac.txt: cannot be read"):
        measure.read_table(tmp_path / "ac.txt", ("frequency", "h"))


def test_meta_reads_spice_and_python_numbers(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("fe_hz = 20meg\n\nib_a = 8E-05\nvac_v=10m\nf0_hz = 2e7\nstep_a = 20u\n")
    meta = measure.read_meta(path, ("fe_hz", "ib_a", "vac_v", "f0_hz", "step_a"))
    assert meta == pytest.approx(
        {"fe_hz": 2e7, "ib_a": 8e-5, "vac_v": 0.01, "f0_hz": 2e7, "step_a": 2e-5})


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("fe_hz = 2e7\n", "missing ib_a"),
    ("fe_hz 2e7\nib_a = 8e-5\n", "line 1 is not"),
    ("fe_hz = 2e7\nib_a = nan\n", "line 2 is not"),
    ("fe_hz = 2e7\nib_a = 8e-5 A\n", "line 2 is not"),
    ("fe_hz = 2e7\nib_a = 8e-5\nfe_hz = 2e6\n", "repeats key fe_hz"),
    ("fe_hz = 2e7\nib_a = 1e999\n", "infinite"),
])
def test_meta_rejects_garbled_input(tmp_path, text, message):
    path = tmp_path / "meta.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_meta(path, ("fe_hz", "ib_a"))
    assert str(path) in str(error.value)


# ==============================================================================
# AC response
# ==============================================================================

def test_ac_ideal_elliptic():
    edge = 0.975 * FE
    frequency = sweep(1e4, 1e9, 1000)
    figures = ac_figures(frequency, -0.5 * ladder(frequency, edge))

    assert figures["edge_err_pct"] == pytest.approx(-2.5, abs=0.01)
    assert figures["edge_1db_err_pct"] == pytest.approx(-2.5, abs=0.01)
    assert figures["f3db_hz"] == pytest.approx(1.0884 * edge, rel=1e-4)
    assert figures["ripple_db"] == pytest.approx(LADDER_RIPPLE_DB, abs=0.005)
    assert figures["rej_db"] == pytest.approx(LADDER_AMIN_DB, abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)


def test_ac_butterworth():
    # The -3.0103 dB corner sits just above the -3 dB point.
    f3db = 1.0884 * 1.02 * FE
    corner = f3db / (10 ** 0.3 - 1) ** 0.1
    frequency = sweep(1e5, 3e8, 500)
    figures = ac_figures(frequency, 2 * butterworth(frequency, corner) * np.exp(-1j * frequency / FE))

    f1db = corner * (10 ** 0.1 - 1) ** 0.1
    assert figures["edge_err_pct"] == pytest.approx(2.0, abs=0.005)
    assert figures["edge_1db_err_pct"] == pytest.approx(100 * (f1db / 1.0421 / FE - 1), abs=0.005)
    assert figures["edge_1db_err_pct"] == pytest.approx(-6.889, abs=0.005)
    assert figures["f3db_hz"] == pytest.approx(f3db, rel=1e-4)
    assert figures["ripple_db"] == pytest.approx(10 * math.log10(1 + (1.02 * FE / corner) ** 10), abs=1e-3)
    assert figures["ripple_db"] == pytest.approx(1.543, abs=2e-3)
    assert figures["rej_db"] == pytest.approx(10 * math.log10(1 + (2 * FE / corner) ** 10), abs=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_ac_power_law_on_coarse_sweep():
    # Gain falls as f^-3 above corner, a straight line in dB over log frequency,
    # so interpolation in log frequency is exact even at ten points a decade.
    corner = 1.01 * FE * 1.0884 / 10 ** (3 / 60)
    frequency = corner * 10 ** (np.arange(-30, 21) / 10)
    figures = ac_figures(frequency, np.minimum(1, (frequency / corner) ** -3))

    assert figures["f3db_hz"] == pytest.approx(corner * 10 ** (3 / 60), rel=1e-12)
    assert figures["edge_err_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["edge_1db_err_pct"] == pytest.approx(
        100 * (corner * 10 ** (1 / 60) / 1.0421 / FE - 1), abs=1e-9)
    assert figures["ripple_db"] == pytest.approx(60 * math.log10(1.01 * FE / corner), abs=1e-9)
    assert figures["rej_db"] == pytest.approx(60 * math.log10(2 * FE / corner), abs=1e-9)


def test_ac_peaking_and_late_feedthrough():
    # second-order section with Q = 1.5 peaks above its DC gain
    quality = 1.5
    natural = 0.9 * FE
    frequency = sweep(1e4, 1e9, 1000)
    ratio = frequency / natural
    h = 3 / (1 - ratio ** 2 + 1j * ratio / quality)
    h += 3 * np.exp(-(np.log10(frequency / (40 * FE)) / 0.05) ** 2)
    figures = ac_figures(frequency, h)

    middle = 2 - 1 / quality ** 2
    f3db = natural * math.sqrt((middle + math.sqrt(middle ** 2 - 4 * (1 - 10 ** 0.3))) / 2)
    peak_db = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    edge_ratio = f3db / 1.0884 / natural
    edge_db = -10 * math.log10((1 - edge_ratio ** 2) ** 2 + (edge_ratio / quality) ** 2)
    assert figures["f3db_hz"] == pytest.approx(f3db, rel=1e-4)
    assert figures["edge_err_pct"] == pytest.approx(100 * (f3db / 1.0884 / FE - 1), abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-4)
    assert figures["ripple_db"] == pytest.approx(peak_db - edge_db, abs=1e-3)
    assert edge_db < -1


def spur(frequency, centre, attenuation_db, quality=50):
    detune = quality * (frequency / centre - centre / frequency)
    return 10 ** (-attenuation_db / 20) / np.sqrt(1 + detune ** 2)


@pytest.mark.parametrize("low_db, high_db", [(44.0, 47.0), (47.0, 44.0), (52.0, 49.5)])
def test_rejection_finds_worst_at_either_end(low_db, high_db):
    frequency = np.unique(np.concatenate([sweep(1e5, 1e9, 400), [2.2 * FE, 9.5 * FE]]))
    magnitude = np.maximum.reduce([
        butterworth(frequency, 1.0884 * FE, order=12),
        spur(frequency, 2.2 * FE, low_db),
        spur(frequency, 9.5 * FE, high_db),
        spur(frequency, 1.5 * FE, 30.0),
        spur(frequency, 12 * FE, 30.0),
    ])
    figures = ac_figures(frequency, -magnitude)
    assert figures["rej_db"] == pytest.approx(min(low_db, high_db), abs=1e-6)


def test_ac_fails_without_crossing():
    frequency = sweep(1e4, 1e9, 100)
    with pytest.raises(MeasureError, match="never falls below -3 dB"):
        ac_figures(frequency, np.ones_like(frequency))


def test_ac_fails_short_of_ten_times_edge():
    frequency = sweep(1e4, 9.9 * FE, 200)
    with pytest.raises(MeasureError, match="4e\\+07 to 2e\\+08 Hz needed"):
        ac_figures(frequency, ladder(frequency, FE))


def test_ac_fails_with_high_lowest_point():
    frequency = sweep(0.02 * FE, 1e9, 200)
    with pytest.raises(MeasureError, match="lowest frequency"):
        ac_figures(frequency, ladder(frequency, FE))


# ==============================================================================
# Tuning curve
# ==============================================================================

TUNING_FE = 2e6


def tuning_edges(fe=TUNING_FE):
    """Edge as the square root of 12 + code, from half the target at code 0."""
    return 0.5 * fe * np.sqrt((12 + np.arange(64)) / 12)


def power_law(frequency, edge):
    """Flat, then f^-3 from a corner placed so that -3 dB falls at 1.0884 times the edge."""
    corner = 1.0884 * edge / 10 ** (3 / 60)
    return np.minimum(1, (frequency / corner) ** -3) * np.exp(-1j * frequency / (20 * edge))


def tuning_columns(edges, fe=TUNING_FE, order=1):
    # Points 1.06 apart keep the corner out of the interval that holds -3 dB,
    # so interpolation in log frequency is exact.
    frequency = fe * 10 ** (np.arange(-96, 33) / 40)
    codes = list(range(len(edges)))[::order]
    return [("frequency", frequency)] + [(f"h{code}", power_law(frequency, edges[code])) for code in codes]


def tuning_table(edges, fe=TUNING_FE):
    return {name: np.asarray(values) for name, values in tuning_columns(edges, fe)}


def tuning_meta(code=27, width=2, fe=TUNING_FE):
    return {"fe_hz": fe, "code": code, "width": width}


def expected_tuning(edges, code, fe=TUNING_FE):
    steps = 100 * np.diff(edges) / fe
    return {
        "trim_edge_err_pct": 100 * (edges[code] / fe - 1),
        "reach_low_pct":     100 * edges[0] / fe,
        "reach_high_pct":    100 * edges[-1] / fe,
        "step_min_pct":      steps.min(),
        "step_max_pct":      steps.max(),
    }


def test_tuning_known_curve():
    edges = tuning_edges()
    figures = measure.tuning_bench(tuning_table(edges), tuning_meta())

    assert figures["trim_code"] == 27
    assert figures["trim_width"] == 2
    assert figures["reach_low_pct"] == pytest.approx(50.0, abs=1e-9)
    assert figures["reach_high_pct"] == pytest.approx(50 * math.sqrt(75 / 12), abs=1e-9)
    assert figures["trim_edge_err_pct"] == pytest.approx(100 * (0.5 * math.sqrt(39 / 12) - 1), abs=1e-9)
    assert figures["step_min_pct"] == pytest.approx(50 * (math.sqrt(75 / 12) - math.sqrt(74 / 12)), abs=1e-9)
    assert figures["step_max_pct"] == pytest.approx(50 * (math.sqrt(13 / 12) - 1), abs=1e-9)
    assert figures["codes_not_rising"] == 0


def test_tuning_reads_codes_by_name(tmp_path):
    edges = tuning_edges()
    folder = run_folder(tmp_path / "run", "tuning", tuning_columns(edges, order=-1), tuning_meta(code=5, width=0))
    figures = measure.measure("tuning", folder)
    assert figures["reach_low_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["codes_not_rising"] == 0
    assert figures["trim_width"] == 0
    for name, value in expected_tuning(edges, 5).items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_tuning_reversed_codes_fall():
    edges = tuning_edges()[::-1]
    figures = measure.tuning_bench(tuning_table(edges), tuning_meta())
    assert figures["codes_not_rising"] == 63
    assert figures["reach_low_pct"] > figures["reach_high_pct"]
    assert figures["step_max_pct"] < 0
    for name, value in expected_tuning(edges, 27).items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("flat_codes", [[40], [1, 62], [63]])
def test_tuning_counts_codes_that_do_not_rise(flat_codes):
    edges = tuning_edges()
    for code in flat_codes:
        edges[code] = edges[code - 1] * (1 - 1e-3 * (code % 2))
    figures = measure.tuning_bench(tuning_table(edges), tuning_meta())
    assert figures["codes_not_rising"] == len(flat_codes)
    assert figures["step_min_pct"] <= 0


def test_tuning_names_a_code_with_no_edge():
    table = tuning_table(tuning_edges())
    table["h17"] = np.ones_like(table["frequency"])
    with pytest.raises(MeasureError, match="code 17: response never falls below -3 dB"):
        measure.tuning_bench(table, tuning_meta())


@pytest.mark.parametrize("code, width, message", [
    (64, 1, "trimmed code is 64, not a whole number from 0 to 63"),
    (27.5, 1, "trimmed code is 27.5"),
    (-1, 1, "trimmed code is -1"),
    (27, 4, "trimmed width is 4, not a whole number from 0 to 3"),
    (27, 1.5, "trimmed width is 1.5"),
])
def test_tuning_rejects_a_setting_out_of_range(code, width, message):
    with pytest.raises(MeasureError, match=message):
        measure.tuning_bench(tuning_table(tuning_edges()), tuning_meta(code, width))


def test_tuning_needs_every_code(tmp_path):
    columns = [column for column in tuning_columns(tuning_edges()) if column[0] != "h63"]
    folder = run_folder(tmp_path / "run", "tuning", columns, tuning_meta())
    with pytest.raises(MeasureError, match="tuning.txt: missing h63"):
        measure.measure("tuning", folder)


def test_tuning_missing_data_file(tmp_path):
    folder = run_folder(tmp_path / "run", "tuning", tuning_columns(tuning_edges()), tuning_meta())
    (folder / "tuning.txt").unlink()
    check_failure(run_command("tuning", "--dir", folder), str(folder / "tuning.txt"), "cannot be read")


def test_command_prints_tuning_figures(tmp_path):
    folder = run_folder(tmp_path / "run", "tuning", tuning_columns(tuning_edges()), tuning_meta())
    result = run_command("tuning", "--dir", folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["trim_code", "trim_width", "trim_edge_err_pct", "reach_low_pct", "reach_high_pct",
                             "step_min_pct", "step_max_pct", "codes_not_rising"]
    assert figures["trim_code"] == "27"
    assert float(figures["reach_high_pct"]) == pytest.approx(125.0, abs=1e-3)


# ==============================================================================
# Tuning DAC
# ==============================================================================

DAC_STEP = 0.5e-6


def dac_staircase(planted=()):
    """Output of an ideal DAC of 24 + code units, each planted (code, extra) adding
    extra steps of current from that code up."""
    currents = DAC_STEP * (24 + np.arange(64, dtype=float))
    for code, extra in planted:
        currents[code:] += extra * DAC_STEP
    return currents


def dac_table(currents):
    return {"code": np.arange(len(currents), dtype=float), "itune": np.asarray(currents)}


def test_dac_ideal_staircase():
    figures = measure.dac_bench(dac_table(dac_staircase()), {})
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["step_ua"] == pytest.approx(0.5, rel=1e-9)


def test_dac_planted_wide_step():
    # a step 0.63 of a unit wide at code 20: the mean step is 1.01 units
    figures = measure.dac_bench(dac_table(dac_staircase([(20, 0.63)])), {})
    step = 1 + 0.63 / 63
    assert figures["step_ua"] == pytest.approx(0.5 * step, rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(1.63 / step - 1, rel=1e-9)
    assert figures["inl_lsb"] == pytest.approx(43 * 0.63 / 63.63, rel=1e-9)


@pytest.mark.parametrize("planted, worst", [
    ([(16, 0.3), (48, -0.4)], -0.4),
    ([(16, -0.4), (48, 0.3)], -0.4),
    ([(16, 0.5), (48, -0.3)], 0.5),
    ([(16, -0.3), (48, 0.5)], 0.5),
])
def test_dac_keeps_the_sign_of_the_worst_step(planted, worst):
    figures = measure.dac_bench(dac_table(dac_staircase(planted)), {})
    step = 1 + sum(extra for _, extra in planted) / 63
    assert figures["dnl_lsb"] == pytest.approx((1 + worst) / step - 1, rel=1e-9)


def test_dac_reads_its_record(tmp_path):
    currents = dac_staircase([(8, 0.2)])
    folder = tmp_path / "run"
    folder.mkdir()
    write_table(folder / "dac.txt", [("code", np.arange(64)), ("itune", currents)])
    result = run_command("dac", "--dir", folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["dnl_lsb", "inl_lsb", "step_ua"]
    assert float(figures["dnl_lsb"]) == pytest.approx(1.2 / (1 + 0.2 / 63) - 1, rel=1e-5)


@pytest.mark.parametrize("codes", [63, 65])
def test_dac_needs_64_codes(codes):
    currents = dac_staircase()
    currents = currents[:codes] if codes < 64 else np.append(currents, currents[-1] + DAC_STEP)
    with pytest.raises(MeasureError, match="codes are not 0 to 63"):
        measure.dac_bench(dac_table(currents), {})


def test_dac_needs_codes_in_order():
    table = dac_table(dac_staircase())
    table["code"][[3, 4]] = table["code"][[4, 3]]
    with pytest.raises(MeasureError, match="codes are not 0 to 63"):
        measure.dac_bench(table, {})


def test_dac_output_that_falls_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.dac_bench(dac_table(dac_staircase()[::-1]), {})


# ==============================================================================
# Code step
# ==============================================================================

STEP_META = {"range_bit": 1, "t_down_s": 2e-6, "t_up_s": 32e-6, "t_end_s": 62e-6}
LINE_TAUS = {"vbp": 0.5e-6, "vbps": 0.3e-6, "vbpc": 0.2e-6, "vbpcs": 0.25e-6, "vbnc": 0.1e-6}
LINE_STEPS = {"vbp": 0.1, "vbps": 0.1, "vbpc": 0.08, "vbpcs": 0.08, "vbnc": -0.05}


def code_step_record(tau_down, tau_up, taus=LINE_TAUS, high=56e-6, low=40e-6, end=62e-6):
    """Output bias and bias lines stepping exponentially between two codes."""
    time = np.arange(0, end + 0.5e-9, 1e-9)
    down, up = STEP_META["t_down_s"], STEP_META["t_up_s"]
    after_down = (time > down) & (time <= up)
    after_up = time > up
    iout = np.full_like(time, high)
    iout[after_down] = low + (high - low) * np.exp(-(time[after_down] - down) / tau_down)
    iout[after_up] = high + (low - high) * np.exp(-(time[after_up] - up) / tau_up)
    record = {"time": time, "iout": iout}
    for line, tau in taus.items():
        step = LINE_STEPS[line]
        values = np.full_like(time, 1.0)
        values[after_down] = 1.0 + step * (1 - np.exp(-(time[after_down] - down) / tau))
        values[after_up] = 1.0 + step * np.exp(-(time[after_up] - up) / tau)
        record[line] = values
    return record


@pytest.mark.parametrize("tau_down, tau_up", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_code_step_exponential(tau_down, tau_up):
    figures = measure.code_step_bench(code_step_record(tau_down, tau_up), STEP_META)
    down = tau_down * math.log(16 / 0.40)
    up = tau_up * math.log(16 / 0.56)
    assert figures["settle_down_us"] == pytest.approx(1e6 * down, abs=5e-3)
    assert figures["settle_up_us"] == pytest.approx(1e6 * up, abs=5e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * max(down, up), abs=5e-3)
    for line, tau in LINE_TAUS.items():
        assert figures[f"{line}_settle_us"] == pytest.approx(1e6 * tau * math.log(100), abs=5e-3)
    assert figures["lines_settle_us"] == pytest.approx(0.5 * math.log(100), abs=5e-3)
    assert figures["iout_step_ratio"] == pytest.approx(40 / 56, rel=1e-6)


@pytest.mark.parametrize("slow", ["vbps", "vbnc"])
def test_code_step_worst_line(slow):
    taus = LINE_TAUS | {slow: 0.8e-6}
    figures = measure.code_step_bench(code_step_record(1e-6, 1e-6, taus=taus), STEP_META)
    assert figures["lines_settle_us"] == pytest.approx(0.8 * math.log(100), abs=5e-3)
    assert figures["vbp_settle_us"] == pytest.approx(0.5 * math.log(100), abs=5e-3)


def test_code_step_low_range_leaves_out_switched_lines():
    record = code_step_record(1e-6, 1e-6, taus=LINE_TAUS | {"vbps": 0.8e-6, "vbpcs": 0.8e-6})
    figures = measure.code_step_bench(record, STEP_META | {"range_bit": 0})
    assert "vbps_settle_us" not in figures and "vbpcs_settle_us" not in figures
    assert figures["lines_settle_us"] == pytest.approx(0.5 * math.log(100), abs=5e-3)


def test_code_step_unknown_range_fails():
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        measure.code_step_bench(code_step_record(1e-6, 1e-6), STEP_META | {"range_bit": 0.5})


def test_code_step_line_not_settled_names_it():
    record = code_step_record(1e-6, 1e-6, taus=LINE_TAUS | {"vbpcs": 10e-6})
    with pytest.raises(MeasureError, match="vbpcs: .*has not settled"):
        measure.code_step_bench(record, STEP_META)


def test_code_step_not_settled_fails():
    with pytest.raises(MeasureError, match="has not settled"):
        measure.code_step_bench(code_step_record(1e-6, 10e-6), STEP_META)


def test_code_step_order_of_steps():
    with pytest.raises(MeasureError, match="order down, up, end"):
        measure.code_step_bench(code_step_record(1e-6, 1e-6), STEP_META | {"t_up_s": 1e-6})


def test_code_step_short_record_fails():
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.code_step_bench(code_step_record(1e-6, 1e-6, end=50e-6), STEP_META)


def test_code_step_needs_every_line(tmp_path):
    record = code_step_record(1e-6, 1e-6)
    columns = [(name, values[::50]) for name, values in record.items() if name != "vbpc"]
    folder = run_folder(tmp_path / "run", "code_step", columns, STEP_META)
    with pytest.raises(MeasureError, match="missing vbpc"):
        measure.measure("code_step", folder)


def test_code_step_needs_range(tmp_path):
    record = code_step_record(1e-6, 1e-6)
    columns = [(name, values[::50]) for name, values in record.items()]
    meta = {key: value for key, value in STEP_META.items() if key != "range_bit"}
    folder = run_folder(tmp_path / "run", "code_step", columns, meta)
    with pytest.raises(MeasureError, match="missing range_bit"):
        measure.measure("code_step", folder)


# ==============================================================================
# Noise
# ==============================================================================

def noise_figures(frequency, density, fe=FE, ib=IB):
    table = {"frequency": frequency, "inoise_spectrum": density}
    return measure.noise_bench(table, {"fe_hz": fe, "ib_a": ib})


def test_noise_white():
    frequency = sweep(1e3, 1e9, 50)
    figures = noise_figures(frequency, np.full_like(frequency, 2e-11))

    rms = 2e-11 * math.sqrt(FE - 1e4)
    assert figures["noise_rms_a"] == pytest.approx(rms, rel=1e-9)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(IB / 4 / math.sqrt(2) / rms), abs=1e-9)
    assert figures["dr_db"] == pytest.approx(43.98, abs=0.01)


def test_noise_flicker_band_ends():
    fe = 2e6
    frequency = sweep(1.234e3, 3.3e8, 200)
    corner = 5e5
    white = 1e-12
    density = white * np.sqrt(1 + corner / frequency) * (1 + 99 * (frequency > 1.1 * fe))
    figures = noise_figures(frequency, density, fe=fe, ib=8e-6)

    power = white ** 2 * ((fe - 1e4) + corner * math.log(fe / 1e4))
    assert figures["noise_rms_a"] == pytest.approx(math.sqrt(power), rel=1e-4)
    full_scale_rms = 8e-6 / 4 / math.sqrt(2)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(full_scale_rms / math.sqrt(power)), abs=1e-3)


def test_noise_fails_short_of_band():
    frequency = sweep(2e4, 1e9, 50)
    with pytest.raises(MeasureError, match="10000 to 2e\\+07 Hz needed"):
        noise_figures(frequency, np.full_like(frequency, 2e-11))


# ==============================================================================
# Supply rejection
# ==============================================================================

def psr_tables(frequency, margin_db, vac=1.0, ib=IB):
    hs = -0.8 * np.exp(-1j * frequency / FE)
    leak = (ib / 4) * 10 ** (-margin_db / 20)
    hv = leak * 0.8 * (vac / 0.01) * np.exp(0.7j)
    return {"frequency": frequency, "hs": hs, "hv": hv}, {"fe_hz": FE, "ib_a": ib, "vac_v": vac}


def dip(frequency, centre, depth_db, width=0.05):
    return depth_db * np.exp(-((np.log10(frequency / centre)) / width) ** 2)


@pytest.mark.parametrize("low_db, high_db", [(38.0, 41.0), (41.0, 38.0), (36.5, 37.0)])
def test_psr_finds_worst_at_either_end(low_db, high_db):
    frequency = np.unique(np.concatenate([sweep(1e4, 1e9, 100), [0.02 * FE, 0.9 * FE]]))
    margin = 50 - dip(frequency, 0.02 * FE, 50 - low_db) - dip(frequency, 0.9 * FE, 50 - high_db)
    margin -= dip(frequency, 3 * FE, 30)
    table, meta = psr_tables(frequency, margin, vac=0.25)
    assert measure.psr_bench(table, meta)["psr_db"] == pytest.approx(min(low_db, high_db), abs=1e-6)


def test_psr_stops_at_edge():
    frequency = sweep(1.7e5, 1e9, 300)
    margin = 60 - 20 * np.log10(1 + frequency / (0.1 * FE))
    table, meta = psr_tables(frequency, margin)
    assert measure.psr_bench(table, meta)["psr_db"] == pytest.approx(60 - 20 * math.log10(11), abs=1e-3)


def test_psr_fails_with_high_lowest_point():
    frequency = sweep(0.05 * FE, 1e9, 100)
    table, meta = psr_tables(frequency, np.full_like(frequency, 40.0))
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.psr_bench(table, meta)


# ==============================================================================
# Distortion
# ==============================================================================

F0 = FE / 3


def distorted_tone(time, t_start, amplitudes, phases=(0.3, 1.1, -0.4)):
    angle = 2 * np.pi * F0 * time
    tone = sum(amplitude * np.sin((order + 1) * angle + phase)
               for order, (amplitude, phase) in enumerate(zip(amplitudes, phases)))
    settling = 5e-6 * np.sin(4 * angle) * (time < t_start)
    return -(1e-6 + tone + settling)


def test_thd_known_harmonics():
    t_start = 1e-6
    time = jittered_time(t_start + 10 / F0, 1 / F0 / 200)
    iout = distorted_tone(time, t_start, (20e-6, 0.3e-6, 0.15e-6))
    table = {"time": time, "iout": iout}
    figures = measure.thd_bench(table, {"f0_hz": F0, "t_start_s": t_start, "periods": 8.0})

    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(0.3, 0.15) / 20, rel=0.01)
    assert figures["thd_pct"] == pytest.approx(1.677, abs=0.02)
    assert figures["fund_a"] == pytest.approx(20e-6, rel=1e-3)


@pytest.mark.parametrize("periods, step_share, message", [
    (12.0, 1 / 200, "not inside the record"),
    (7.5, 1 / 200, "periods is 7.5, not a whole number"),
    (8.0, 1 / 40, "points in the window"),
])
def test_thd_fails_on_short_or_sparse_record(periods, step_share, message):
    t_start = 1e-6
    time = jittered_time(t_start + 10 / F0, step_share / F0)
    table = {"time": time, "iout": distorted_tone(time, t_start, (20e-6, 0.3e-6, 0.15e-6))}
    with pytest.raises(MeasureError, match=message):
        measure.thd_bench(table, {"f0_hz": F0, "t_start_s": t_start, "periods": periods})


# ==============================================================================
# Selectivity
# ==============================================================================

F_PASS = FE / 4
F_STOP = 4 * FE


def two_tone_meta(a_pass, a_stop, t_start=2e-6, t_stop=4e-6):
    return {"f_pass_hz": F_PASS, "f_stop_hz": F_STOP, "a_pass_a": a_pass, "a_stop_a": a_stop,
            "t_start_s": t_start, "t_stop_s": t_stop}


def two_tone_output(time, a_pass, a_stop, stop_gain_db=46.0):
    stop_gain = 10 ** (-stop_gain_db / 20)
    startup = 3e-6 * np.exp(-time / 0.3e-6)
    return -(0.98 * a_pass * np.sin(2 * np.pi * F_PASS * time + 0.2)
             + stop_gain * a_stop * np.sin(2 * np.pi * F_STOP * time - 1.0)
             + startup + 4e-6)


@pytest.mark.parametrize("a_pass, a_stop", [(20e-6, 20e-6), (10e-6, 40e-6), (40e-6, 10e-6)])
def test_selectivity_two_tones(a_pass, a_stop):
    time = jittered_time(4.5e-6, 1 / F_STOP / 40)
    table = {"time": time, "iout": two_tone_output(time, a_pass, a_stop)}
    sel = measure.function_bench(table, two_tone_meta(a_pass, a_stop))["sel_db"]
    assert sel == pytest.approx(46.0 + 20 * math.log10(0.98), abs=0.03)


@pytest.mark.parametrize("change, message", [
    ({"t_stop_s": 4.01e-6}, "f_pass periods in the window is 10.05,"),
    ({"f_stop_hz": 79.3e6}, "f_stop periods in the window is 158.6,"),
    ({"t_stop_s": 6e-6}, "not inside the record"),
])
def test_selectivity_fails_on_bad_window(change, message):
    time = jittered_time(4.5e-6, 1 / F_STOP / 40)
    table = {"time": time, "iout": two_tone_output(time, 20e-6, 20e-6)}
    with pytest.raises(MeasureError, match=message):
        measure.function_bench(table, two_tone_meta(20e-6, 20e-6) | change)


# ==============================================================================
# Step settling
# ==============================================================================

T_STEP = 2e-6
TAU = 0.2e-6


def step_output(time, glitch=0.0):
    rise = np.where(time >= T_STEP, 1 - np.exp(-np.clip(time - T_STEP, 0, None) / TAU), 0.0)
    power_up = 8e-6 * np.exp(-time / 0.1e-6)
    bump = glitch * np.clip(1 - np.abs(time - 6e-6) / 0.1e-6, 0, None)
    return -(30e-6 + 18e-6 * rise + power_up + bump)


def step_meta(t_settle=T_STEP + 5 * TAU):
    return {"t_step_s": T_STEP, "t_settle_s": t_settle, "step_a": 20e-6}


def step_time():
    return np.unique(np.concatenate([jittered_time(12e-6, 5e-9), [6e-6]]))


def test_settling_first_order():
    time = step_time()
    figures = measure.step_bench({"time": time, "iout": step_output(time)}, step_meta())
    assert figures["settle_pct"] == pytest.approx(100 * math.exp(-5), rel=2e-3)


def test_settling_takes_worst_after_settle_time():
    time = step_time()
    table = {"time": time, "iout": step_output(time, glitch=0.4e-6)}
    assert measure.step_bench(table, step_meta())["settle_pct"] == pytest.approx(100 * 0.4 / 18, rel=1e-3)


def test_settling_final_level_after_a_late_step():
    # the step comes at 90% of the record, so a final window of the whole
    # record's last tenth would straddle it
    time = np.unique(np.concatenate([jittered_time(2.2e-6, 1e-9), [T_STEP]]))
    late = {"time": time, "iout": -(30e-6 + 18e-6 * np.where(time > T_STEP, 1.0, 0.0))}
    assert measure.step_bench(late, step_meta(T_STEP + 0.05e-6))["settle_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("t_settle, flat, message", [
    (13e-6, False, "t_settle_s"),
    (1e-6, False, "t_settle_s"),
    (3e-6, True, "output step"),
])
def test_settling_fails(t_settle, flat, message):
    time = step_time()
    iout = np.full_like(time, -30e-6) if flat else step_output(time)
    with pytest.raises(MeasureError, match=message):
        measure.step_bench({"time": time, "iout": iout}, step_meta(t_settle))


# ==============================================================================
# Power-up overshoot
# ==============================================================================

RAMP       = 1e-6
POWERUP_AT = 5e-6
PEAK_AT    = 1.1e-6


def triangle(time, centre, half_width):
    return np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def powerup_output(time, bias, peak_ratio, tau=0.1e-6):
    """Ramp to bias, a linear rise to the peak, an exponential return, then the step."""
    ramp = np.clip(time / RAMP, 0, 1)
    overshoot = np.where(time < PEAK_AT, np.clip((time - RAMP) / (PEAK_AT - RAMP), 0, 1),
                         np.exp(-np.clip(time - PEAK_AT, 0, None) / tau))
    after_step = 0.25 * np.clip((time - POWERUP_AT) / 0.1e-6, 0, 1) + 5 * triangle(time, 6e-6, 0.05e-6)
    return bias * (ramp + (peak_ratio - 1) * overshoot + after_step)


def powerup_time(start=0.0):
    time = np.unique(np.concatenate([jittered_time(8e-6, 2e-9), [start, PEAK_AT, POWERUP_AT, 0.5e-6, 2e-6, 6e-6]]))
    return time[time >= start]


def powerup_figures(time, iout, t_ramp=RAMP):
    meta = {"t_end_s": POWERUP_AT, "t_ramp_s": t_ramp}
    return measure.powerup_bench({"time": time, "iout": iout}, meta)


@pytest.mark.parametrize("bias", [60e-6, -60e-6])
def test_powerup_overshoot_known_answer(bias):
    time = powerup_time()
    figures = powerup_figures(time, powerup_output(time, bias, 3.8))

    assert figures["powerup_peak_ratio"] == pytest.approx(3.8, abs=1e-3)
    settle = PEAK_AT + 0.1e-6 * math.log(2.8 / 0.1) - RAMP
    assert figures["powerup_settle_us"] == pytest.approx(1e6 * settle, rel=1e-3)
    assert figures["powerup_settle_us"] == pytest.approx(0.4332, abs=1e-3)


def test_powerup_peak_during_ramp_and_no_exit():
    time = powerup_time()
    bias = 60e-6
    iout = powerup_output(time, bias, 1.0) + 2.0 * bias * triangle(time, 0.5e-6, 0.05e-6)
    figures = powerup_figures(time, iout)

    assert figures["powerup_peak_ratio"] == pytest.approx(2.5, abs=1e-3)
    assert figures["powerup_settle_us"] == 0.0


@pytest.mark.parametrize("bias", [60e-6, -60e-6])
def test_powerup_takes_last_exit_and_ignores_opposite_swing(bias):
    # A swing against the bias is no overshoot, but it does leave the band.
    time = powerup_time()
    iout = powerup_output(time, bias, 3.8) - 4.0 * bias * triangle(time, 2e-6, 0.05e-6)
    figures = powerup_figures(time, iout)

    assert figures["powerup_peak_ratio"] == pytest.approx(3.8, abs=1e-3)
    leaves = 2e-6 + 0.05e-6 * (1 - 0.1 / 4.0)
    assert figures["powerup_settle_us"] == pytest.approx(1e6 * (leaves - RAMP), rel=1e-3)


@pytest.mark.parametrize("t_ramp, start, message", [
    (6e-6, 0.0, "t_ramp_s 6e-06 s is not between 0 and the end"),
    (20e-6, 0.0, "t_ramp_s 2e-05 s is not between 0 and the end"),
    (0.0, 0.0, "t_ramp_s 0 s is not between 0 and the end"),
    (RAMP, 0.2e-6, "the record starts at 2e-07 s"),
])
def test_powerup_fails_on_window_outside_record(t_ramp, start, message):
    time = powerup_time(start)
    with pytest.raises(MeasureError, match=message):
        powerup_figures(time, powerup_output(time, 60e-6, 3.8), t_ramp)


def test_powerup_fails_when_unsettled_at_the_end():
    time = powerup_time()
    bias = 60e-6
    ringing = 0.5 * bias * np.cos(2 * np.pi * time / 0.2e-6) * (time > 4e-6) * (time <= POWERUP_AT)
    with pytest.raises(MeasureError, match="still outside 10% of its bias"):
        powerup_figures(time, powerup_output(time, bias, 3.8) + ringing)


def test_powerup_fails_on_zero_bias():
    time = powerup_time()
    with pytest.raises(MeasureError, match="bias at the end is zero"):
        powerup_figures(time, np.zeros_like(time))


# ==============================================================================
# Power
# ==============================================================================

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_power_time_average(sign):
    t_start = 1e-6
    dense = np.linspace(0, 3e-6, 3001)
    sparse = np.linspace(3.5e-6, 11e-6, 16)
    time = np.concatenate([dense, sparse])
    ramp = 1e-3 + 2e-3 * np.clip(time - t_start, 0, None) / 10e-6
    ivdd = sign * np.where(time < t_start, 20e-3, ramp)

    figures = measure.power_bench({"time": time, "ivdd": ivdd}, {"vdd_v": 1.8, "t_start_s": t_start})
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-9)


def test_power_fails_past_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.power_bench({"time": time, "ivdd": -np.ones_like(time)},
                            {"vdd_v": 1.8, "t_start_s": 2e-6})


# ==============================================================================
# Command line
# ==============================================================================

def ac_folder(folder, top=1e9):
    frequency = sweep(1e4, top, 200)
    return run_folder(folder, "ac", [("frequency", frequency), ("h", -ladder(frequency, 0.975 * FE))],
                      {"fe_hz": FE})


def test_command_prints_ac_figures(tmp_path):
    result = run_command("ac", "--dir", ac_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["edge_err_pct", "edge_1db_err_pct", "f3db_hz",
                             "ripple_db", "rej_db", "dc_gain_db"]
    assert float(figures["edge_err_pct"]) == pytest.approx(-2.5, abs=0.03)
    assert float(figures["rej_db"]) == pytest.approx(LADDER_AMIN_DB, abs=0.05)
    assert float(figures["dc_gain_db"]) == pytest.approx(-6.0206, abs=1e-3)


def test_command_prints_step_figure(tmp_path):
    time = step_time()
    folder = run_folder(tmp_path / "run", "step", [("time", time), ("iout", step_output(time))],
                        step_meta())
    result = run_command("step", "--dir", folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_pct"]
    assert float(figures["settle_pct"]) == pytest.approx(100 * math.exp(-5), rel=2e-3)


def test_command_prints_powerup_figures(tmp_path):
    time = powerup_time()
    folder = run_folder(tmp_path / "run", "powerup", [("time", time), ("iout", powerup_output(time, 60e-6, 3.8))],
                        {"t_end_s": POWERUP_AT, "t_ramp_s": RAMP})
    result = run_command("powerup", "--dir", folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["powerup_peak_ratio", "powerup_settle_us"]
    assert float(figures["powerup_peak_ratio"]) == pytest.approx(3.8, abs=2e-3)


def test_command_powerup_needs_ramp_time(tmp_path):
    time = powerup_time()
    folder = run_folder(tmp_path / "run", "powerup", [("time", time), ("iout", powerup_output(time, 60e-6, 3.8))],
                        {"t_end_s": POWERUP_AT})
    check_failure(run_command("powerup", "--dir", folder), str(folder / "meta.txt"), "missing t_ramp_s")


def check_failure(result, *fragments):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    for fragment in fragments:
        assert fragment in lines[0]


def test_command_prints_nothing_when_one_figure_fails(tmp_path):
    folder = ac_folder(tmp_path / "run", top=5 * FE)
    check_failure(run_command("ac", "--dir", folder), str(folder / "ac.txt"), "Hz needed")


def test_command_missing_data_file(tmp_path):
    folder = ac_folder(tmp_path / "run")
    (folder / "ac.txt").unlink()
    check_failure(run_command("ac", "--dir", folder), str(folder / "ac.txt"), "cannot be read")


def test_command_missing_meta_key(tmp_path):
    folder = run_folder(tmp_path / "run", "noise",
                        [("frequency", sweep(1e3, 1e9, 20)), ("inoise_spectrum", np.full(121, 1e-11))],
                        {"fe_hz": FE})
    check_failure(run_command("noise", "--dir", folder), str(folder / "meta.txt"), "missing ib_a")


def test_command_unknown_bench(tmp_path):
    check_failure(run_command("gain", "--dir", tmp_path), "invalid choice")


def test_command_needs_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    check_failure(run_command("ac", environment=environment), "no run folder")


def test_command_reads_signoff_folder(tmp_path):
    folder = ac_folder(tmp_path / "run")
    result = run_command("ac", environment=os.environ | {"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert "rej_db = 61.4" in result.stdout


# garbled run folders kept as files
CASE_ERRORS = {
    "ac_empty":          "empty file",
    "ac_header_only":    "0 data rows",
    "ac_short_row":      "line 3 has 4 fields",
    "ac_text":           "line 4 holds 'n/a'",
    "noise_meta_no_equals": "meta.txt: line 2 is not 'key = number'",
    "noise_nan":         "line 3 holds 'nan'",
    "noise_descending":  "frequency does not increase",
    "psr_missing_hv":    "missing hv",
    "thd_no_header":     "no header line",
    "power_wrong_scale": "scale is frequency, expected time",
    "powerup_no_ramp":   "meta.txt: missing t_ramp_s",
    "powerup_late_ramp": "t_ramp_s 6e-06 s is not between 0 and the end",
    "tuning_missing_code": "tuning.txt: missing h63",
    "tuning_no_width":   "meta.txt: missing width",
    "dac_garbled":       "line 12 holds '4.1e-O6'",
    "dac_short":         "codes are not 0 to 63",
}


def test_every_case_is_listed():
    assert sorted(path.name for path in CASES.iterdir() if path.is_dir()) == sorted(CASE_ERRORS)


@pytest.mark.parametrize("case", sorted(CASE_ERRORS))
def test_command_rejects_case(case):
    folder = CASES / case
    bench = case.split("_")[0]
    check_failure(run_command(bench, "--dir", folder), str(folder), CASE_ERRORS[case])


# ==============================================================================
# Blocks: splitter poles and lossless Q from node KCL
# ==============================================================================

BLOCK_VECTORS = ("vin", "vn2", "vn3", "vn4", "vn5", "vs1", "vs3", "vs5", "vkd1", "vkd3", "vkd5")


FAN_COUNTS = {"s1": (1, 1, 1, 1, 26), "s3": (3, 3, 8, 8, 31), "s5": (1, 1, 1, 1, 7),
              "int2": (1, 4), "int3": (1, 4), "int4": (1, 4)}


def blocks_meta(fe=FE):
    """Plain sinks, and fans whose every finger carries 0.25 uA."""
    meta = {"fe_hz": fe, "units": 10.0, "splitter_units": 10.0}
    for key in measure.BLOCK_META[3:]:
        kind, block, group = (key.split("_") + [""])[:3]
        if kind in ("id", "m"):
            count = FAN_COUNTS[block][measure.FAN_GROUPS[block].index(group)]
            meta[key] = count * (0.25e-6 if kind == "id" else 1.0)
            continue
        meta[key] = {"gm": 7e-5, "gmb": 1.5e-5, "gsw": 4e-3, "cdg": -6e-15}[kind]
    return meta


def node_case(node, admittance_of, fe=FE):
    """Random sink voltages, and the node voltage that gives the admittance asked for."""
    generator = np.random.default_rng(len(node))
    frequency = np.linspace(fe / 5, fe, 9)
    table = {"frequency": frequency}
    for name in BLOCK_VECTORS:
        table[name] = generator.normal(size=9) + 1j * generator.normal(size=9) + 2
    meta = blocks_meta(fe)
    current_in = -sum(measure.sink_current(table, meta, *sink) for sink in measure.NODE_INPUTS[node])
    table["v" + node] = current_in / admittance_of(2 * np.pi * frequency)
    return table, meta


@pytest.mark.parametrize("node", list(measure.NODE_INPUTS))
def test_node_admittance_is_rebuilt_from_the_sinks(node):
    wanted = lambda omega: 7e-4 + 1j * omega * 3e-13
    table, meta = node_case(node, wanted)
    got = measure.node_admittance(table, meta, node)
    assert np.allclose(got, wanted(2 * np.pi * table["frequency"]), rtol=1e-9)


def test_node_admittance_counts_the_range_units():
    wanted = lambda omega: 7e-4 + 1j * omega * 3e-13
    table, meta = node_case("s3", wanted)
    meta["units"] = 1.0
    got = measure.node_admittance(table, meta, "s3")
    assert not np.allclose(got, wanted(2 * np.pi * table["frequency"]), rtol=0.1)


def test_splitter_copies_count_the_splitter_units():
    wanted = lambda omega: 7e-4 + 1j * omega * 3e-13
    table, meta = node_case("n2", wanted)
    meta["units"] = 1.0
    assert np.allclose(measure.node_admittance(table, meta, "n2"), wanted(2 * np.pi * table["frequency"]), rtol=1e-9)
    meta["splitter_units"] = 5.0
    assert not np.allclose(measure.node_admittance(table, meta, "n2"), wanted(2 * np.pi * table["frequency"]), rtol=0.1)


def fixed_admittances(monkeypatch, poles, quality, fe=FE):
    frequency = np.linspace(fe / 5, fe, 9)
    omega = 2 * np.pi * frequency
    admittances = {}
    for node, ratio in zip(measure.SPLITTERS, poles):
        admittances[node] = 7e-4 + 1j * omega * 7e-4 / (2 * np.pi * ratio * fe)
    for node, q in zip(measure.LOSSLESS, quality):
        admittances[node] = 2 * np.pi * fe * 7e-12 / q + 1j * omega * 7e-12
    monkeypatch.setattr(measure, "node_admittance", lambda table, meta, node: admittances[node])
    return {"frequency": frequency}, blocks_meta(fe)


def test_blocks_recovers_poles_and_q(monkeypatch):
    table, meta = fixed_admittances(monkeypatch, (20, 30, 45), (25, 50, 22))
    figures = measure.blocks_bench(table, meta)
    assert figures["pole_s1_x_edge"] == pytest.approx(20, rel=1e-6)
    assert figures["pole_s3_x_edge"] == pytest.approx(30, rel=1e-6)
    assert figures["pole_s5_x_edge"] == pytest.approx(45, rel=1e-6)
    assert figures["q_n2"] == pytest.approx(25, rel=1e-6)
    assert figures["q_n3"] == pytest.approx(50, rel=1e-6)
    assert figures["q_n4"] == pytest.approx(22, rel=1e-6)


def test_blocks_fails_on_a_node_with_no_loss(monkeypatch):
    table, meta = fixed_admittances(monkeypatch, (20, 30, 45), (25, -50, 22))
    with pytest.raises(MeasureError, match="n3 has no loss"):
        measure.blocks_bench(table, meta)


def test_blocks_fails_on_a_sweep_past_the_edge(monkeypatch):
    table, meta = fixed_admittances(monkeypatch, (20, 30, 45), (25, 50, 22))
    table["frequency"] = table["frequency"] * 2
    with pytest.raises(MeasureError, match="sweep"):
        measure.blocks_bench(table, meta)


def test_divided_ratios_are_zero_at_the_counts():
    figures = measure.divided_ratios(blocks_meta())
    assert len(figures) == len(measure.DIVIDED_OUTPUTS) + 1
    assert all(value == pytest.approx(0, abs=1e-9) for value in figures.values())


def test_divided_ratio_of_a_short_output():
    # S3's k3 group carries half its share: 4 of 8 fingers' worth of 53
    meta = blocks_meta()
    meta["id_s3_mf3"] = 4 * 0.25e-6
    figures = measure.divided_ratios(meta)
    total = (53 - 4) * 0.25e-6
    assert figures["ratio_err_s3_k3_pct"] == pytest.approx((4 * 0.25e-6 / total / (8 / 53) - 1) * 100, rel=1e-9)
    assert figures["ratio_err_s3_k3_pct"] == pytest.approx(-45.9, abs=0.1)
    assert figures["ratio_err_s3_k1_pct"] > 0


def test_divided_ratio_counts_the_rest_fingers():
    # a rest group of twice the current halves every divided share of the loss fan
    meta = blocks_meta()
    meta["id_int4_mfr"] = 8 * 0.25e-6
    figures = measure.divided_ratios(meta)
    assert figures["ratio_err_int4_loss_pct"] == pytest.approx((5 / 9 - 1) * 100, rel=1e-9)
    assert figures["ratio_err_int2_loss_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [("s1", "s5"), ("s5", "s1")])
def test_divided_ratio_worst_is_the_largest_magnitude(order):
    meta = blocks_meta()
    first, second = order
    meta[f"id_{first}_mf1"] = 1.01 * 0.25e-6
    meta[f"id_{second}_mf1"] = 0.97 * 0.25e-6
    figures = measure.divided_ratios(meta)
    assert figures["ratio_err_max_pct"] == pytest.approx(abs(figures[f"ratio_err_{second}_k1_pct"]), rel=1e-12)
    assert figures["ratio_err_max_pct"] > 2.5


@pytest.mark.parametrize("key, value, message", [
    ("id_s5_mfr", 0.0, "carries"),
    ("id_s1_mf1", -1e-7, "carries"),
    ("m_s3_mf2", 2.5, "fingers"),
    ("m_int3_mfr", 0.0, "fingers"),
])
def test_divided_ratio_fails_on_a_bad_fan(key, value, message):
    meta = blocks_meta()
    meta[key] = value
    with pytest.raises(MeasureError, match=message):
        measure.divided_ratios(meta)


@pytest.mark.parametrize("key", ["id_s3_mf4", "gm_int1_o1"])
def test_blocks_fails_on_a_missing_key(tmp_path, key):
    table, meta = node_case("s1", lambda omega: 7e-4 + 1j * omega * 3e-13)
    del meta[key]
    folder = run_folder(tmp_path / "run", "blocks", [(name, table[name]) for name in ("frequency",) + BLOCK_VECTORS],
                        meta)
    result = run_command("blocks", "--dir", folder)
    assert result.returncode != 0
    assert key in result.stderr
    assert result.stdout == ""


# ==============================================================================
# Noise shares from the per-device summary
# ==============================================================================

NMOS = "msky130_fd_pr__nfet_01v8_lvt"
PMOS = "msky130_fd_pr__pfet_01v8_lvt"

# device: (channel, flicker) noise power in units of 1e-16 A^2; the filter's
# blocks add to 100, so each block's power is its share in percent
SUMMARY_DEVICES = {
    f"m.xdut.xcore.xint1.xmo1a.{NMOS}":   (3.0, 1.0),
    f"m.xdut.xcore.xint2.xmpm[3].{PMOS}": (5.0, 0.0),
    f"m.xdut.xcore.xint3.xmd.{NMOS}":     (6.0, 0.0),
    f"m.xdut.xcore.xint4.xmd.{NMOS}":     (7.0, 0.0),
    f"m.xdut.xcore.xint5.xmd.{NMOS}":     (8.0, 0.0),
    f"m.xdut.xcore.xs1.xmd.{NMOS}":       (9.0, 0.0),
    f"m.xdut.xcore.xs3.xmf1.{NMOS}":      (10.0, 0.0),
    f"m.xdut.xcore.xs3.xmf2.{NMOS}":      (4.0, 0.0),
    f"m.xdut.xcore.xs5.xmo1a.{NMOS}":     (18.0, 0.0),
    f"m.xdut.xcore.xmod.{PMOS}":          (5.0, 2.0),
    f"m.xdut.xcore.xmou.{PMOS}":          (5.0, 0.0),
    f"m.xdut.xdac.xmr[0].{NMOS}":         (4.0, 4.0),
    "r.xdut.xdac.rtrim":                  (4.0, 0.0),
    f"m.xdut.xbias.xmm[0].{PMOS}":        (4.0, 1.0),
    "rgm":                                (1.5, 0.0),
    f"m.xload.{NMOS}":                    (0.5, 0.0),
    "rcode3":                             (0.25, 0.0),
}
SUMMARY_SHARES = {"int1": 4, "int2": 5, "int3": 6, "int4": 7, "int5": 8, "s1": 9, "s3": 14, "s5": 18,
                  "output": 12, "dac": 12, "bias": 5}
SUMMARY_BENCH = {"source": 1.5, "load": 0.5, "reference": 0.0, "controls": 0.25}
SUMMARY_FLICKER = 8.0


def summary_lines(devices, scale=1e-16):
    """'print all' of ngspice's noise summary plot, output noise first."""
    def entry(prefix, name, source, power):
        separator = "_" if name.startswith("r") else "."
        tail = f"{separator}{source}" if source else ""
        return f"{prefix}{separator}{name}{tail} = {math.sqrt(power * scale):.10e}"

    lines = []
    for prefix, gain in (("onoise_total", 0.5), ("inoise_total", 1.0)):
        total = sum(channel + flicker for channel, flicker in devices.values())
        lines.append(f"{prefix} = {math.sqrt(total * scale) * gain:.10e}")
        for name, (channel, flicker) in devices.items():
            for source, power in (("", channel + flicker), ("id" if name.startswith("m") else "thermal", channel),
                                  ("1overf", flicker)):
                lines.append(entry(prefix, name, source, power * gain ** 2))
    return lines


def write_summary(path, devices=SUMMARY_DEVICES):
    path.write_text("\n".join(summary_lines(devices)) + "\n")
    return path


def summary_figures(path):
    return measure.noise_shares(*measure.read_noise_summary(path))


@pytest.mark.parametrize("order", [1, -1])
def test_noise_shares_known_summary(tmp_path, order):
    devices = dict(list(SUMMARY_DEVICES.items())[::order])
    figures = summary_figures(write_summary(tmp_path / "noise_summary.txt", devices))

    for block, share in SUMMARY_SHARES.items():
        assert figures[f"noise_share_{block}_pct"] == pytest.approx(share, rel=1e-9), block
    for part, share in SUMMARY_BENCH.items():
        assert figures[f"noise_bench_{part}_pct"] == pytest.approx(share, rel=1e-9, abs=1e-12), part
    assert figures["noise_share_sum_pct"] == pytest.approx(100, rel=1e-12)
    assert figures["noise_flicker_pct"] == pytest.approx(SUMMARY_FLICKER, rel=1e-9)
    assert figures["noise_filter_rms_a"] == pytest.approx(1e-7, rel=1e-9)


@pytest.mark.parametrize("device", [
    f"m.xdut.xspare.xm1.{NMOS}",
    f"m.xdut.{NMOS}",
    "rsense",
    f"m.xsense.{NMOS}",
])
def test_noise_shares_fail_on_an_unknown_path(tmp_path, device):
    path = write_summary(tmp_path / "noise_summary.txt", SUMMARY_DEVICES | {device: (1.0, 0.0)})
    with pytest.raises(MeasureError, match=re.escape(device) + " belongs to no block"):
        summary_figures(path)


def test_noise_shares_fail_on_a_block_with_no_device(tmp_path):
    devices = {name: powers for name, powers in SUMMARY_DEVICES.items() if ".xint3." not in name}
    with pytest.raises(MeasureError, match="no device found in int3"):
        summary_figures(write_summary(tmp_path / "noise_summary.txt", devices))


def test_noise_summary_missing(tmp_path):
    with pytest.raises(MeasureError, match="noise_summary.txt: cannot be read"):
        measure.read_noise_summary(tmp_path / "noise_summary.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty file"),
    (lambda lines: [line for line in lines if not line.startswith("inoise_total =")], "no inoise_total"),
    (lambda lines: [line for line in lines if line.startswith(("onoise", "inoise_total ="))],
     "no device contributions"),
    (lambda lines: [line for line in lines if "xdac.xmr[0]" not in line or "onoise" in line], "add to"),
    (lambda lines: lines + ["inoise_total.m.xdut.xdac.xmb0 = nan"], "not 'name = number'"),
    (lambda lines: lines + ["inoise_total.m.xdut.xdac.xmb0 = -1e-9"], "a noise of -1e-09"),
    (lambda lines: lines + ["inoise_total.m.xdut.xdac.xmb0 1e-9"], "not 'name = number'"),
    (lambda lines: lines + ["inoise_totalm = 1e-9"], "names no device"),
])
def test_noise_summary_rejects_garbled_input(tmp_path, edit, message):
    path = tmp_path / "noise_summary.txt"
    path.write_text("\n".join(edit(summary_lines(SUMMARY_DEVICES))) + "\n")
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_noise_summary(path)
    assert str(path) in str(error.value)


def stub_blocks(monkeypatch, folder):
    monkeypatch.setitem(measure.BENCHES, "blocks",
                        (lambda table, meta: {"q_n2": 25.0}, ("frequency", "vin"), ("fe_hz",)))
    return run_folder(folder, "blocks", [("frequency", [1e6, 2e6]), ("vin", [1.0, 1.0])], {"fe_hz": FE})


def test_blocks_adds_noise_shares(tmp_path, monkeypatch):
    folder = stub_blocks(monkeypatch, tmp_path / "run")
    write_summary(folder / "noise_summary.txt")
    figures = measure.measure("blocks", folder)
    assert figures["q_n2"] == 25.0
    assert figures["noise_share_s5_pct"] == pytest.approx(18, rel=1e-9)


def test_blocks_fails_without_noise_summary(tmp_path, monkeypatch):
    folder = stub_blocks(monkeypatch, tmp_path / "run")
    with pytest.raises(MeasureError, match="noise_summary.txt: cannot be read"):
        measure.measure("blocks", folder)


def test_blocks_names_the_summary_of_an_unknown_device(tmp_path, monkeypatch):
    folder = stub_blocks(monkeypatch, tmp_path / "run")
    write_summary(folder / "noise_summary.txt", SUMMARY_DEVICES | {"rsense": (1.0, 0.0)})
    with pytest.raises(MeasureError, match="noise_summary.txt: device rsense"):
        measure.measure("blocks", folder)
