# ==============================================================================
# test_plot_datasheet.py   readers and curves of the datasheet plots
# ==============================================================================

import datetime
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"

specification = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_datasheet)
PlotError = plot_datasheet.PlotError

LIMITS   = plot_datasheet.read_limits()
CORNERS  = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SETTINGS = [2.0, 20.0]
IB       = 80e-6
STAMP    = datetime.datetime(2026, 1, 5, 14, 20, tzinfo=datetime.timezone.utc).timestamp()

EXTRACTED = """* The cells of bench ac
* core, extracted by Magic
.subckt core iin iout vdd vss
C0 iin vss 1f
.ends core

* tune_dac
.subckt tune_dac iref itune vdd vss
.ends tune_dac

* bias
.subckt bias itune vbp vdd vss
.ends bias
"""


# ==============================================================================
# Helpers
# ==============================================================================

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


def write_folder(folder, bench, columns, meta, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / f"{bench}.txt", columns)
    (folder / "meta.txt").write_text("".join(f"{key} = {value!r}\n" for key, value in meta.items()))
    (folder / "cells.spice").write_text(cells)
    return folder


def sweep(fe, low=1e-3, high=20, per_decade=50):
    count = round(per_decade * math.log10(high / low)) + 1
    return fe * np.logspace(math.log10(low), math.log10(high), count)


def make_run(base, bench, write, corners=CORNERS, settings=("2", "20")):
    """A run folder whose every corner and setting holds what write(folder, fe) leaves."""
    for corner in corners:
        for setting in settings:
            write(base / "spec" / bench / f"{corner}_fe_mhz_{setting}", float(setting) * 1e6)
    (base / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    os.utime(base / "spec" / "values.csv", (STAMP, STAMP))
    return base


def first_order(folder, fe, pole_share=1.0):
    frequency = sweep(fe)
    h = -0.8 / (1 + 1j * frequency / (pole_share * fe))
    return write_folder(folder, "ac", [("frequency", frequency), ("h", h)], {"fe_hz": fe})


def case_copy(tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit((CASES / name).read_text()))
    return path


def curve(curves, corner, setting):
    found = [item for item in curves if item.corner == corner and item.setting == setting]
    assert len(found) == 1
    return found[0]


# ==============================================================================
# Run folders
# ==============================================================================

def test_run_is_named_by_its_folder_and_date(tmp_path):
    run = make_run(tmp_path / "build" / "signoff" / "hagladder", "ac", first_order)
    folders = plot_datasheet.bench_folders(run, "ac", LIMITS)
    found = plot_datasheet.read_run(run, folders.values())
    assert found.command == "signoff run signoff/hagladder.toml"
    assert found.when == "2026-01-05 at 14:20 UTC"
    assert found.netlist == "core extracted, tune_dac and bias schematic"
    assert found.label().startswith("build/signoff/hagladder (signoff run")


def test_sim_folder_names_its_bench(tmp_path):
    run = make_run(tmp_path / "hagladder.sim.powerup", "ac", first_order, corners=["tt"],
                   settings=("2.0", "20.0"))
    folders = plot_datasheet.bench_folders(run, "ac", LIMITS, every_corner=False)
    assert sorted(folders) == [("tt", 2.0), ("tt", 20.0)]
    assert plot_datasheet.read_run(run, folders.values()).command == \
        "signoff sim signoff/hagladder.toml powerup"


def test_samples_and_strangers_are_left_out(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    first_order(run / "spec" / "ac" / "tt_fe_mhz_2_sample_3", 2e6)
    first_order(run / "spec" / "ac" / "hot_fe_mhz_2", 2e6)
    folders = plot_datasheet.bench_folders(run, "ac", LIMITS)
    assert len(folders) == 8
    assert folders[("tt", 2.0)].name == "tt_fe_mhz_2"


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order, corners=["tt", "ss_hot", "ff_cold"])
    with pytest.raises(PlotError, match=r"spec/ac: no folder ss_cold_fe_mhz_2, ss_cold_fe_mhz_20"):
        plot_datasheet.bench_folders(run, "ac", LIMITS)


def test_present_corner_needs_both_settings(tmp_path):
    run = make_run(tmp_path / "hagladder.sim.powerup", "ac", first_order, corners=["tt"], settings=("2",))
    with pytest.raises(PlotError, match="no folder tt_fe_mhz_20"):
        plot_datasheet.bench_folders(run, "ac", LIMITS, every_corner=False)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(PlotError, match=r"spec/noise: no such run folder"):
        plot_datasheet.bench_folders(tmp_path / "hagladder", "noise", LIMITS)


@pytest.mark.parametrize("text, message", [
    ("* The cells of bench ac\n.subckt core a b\n.ends\n", "subcircuit core has no heading"),
    ("* The cells of bench ac\n* bias\n.subckt core a b\n.ends\n", "subcircuit core has no heading"),
    ("* nothing here\n", "holds no subcircuit"),
])
def test_cells_need_headings(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(PlotError, match=message):
        plot_datasheet.cell_netlists(tmp_path)


def test_folders_of_one_run_share_their_netlists(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    (run / "spec" / "ac" / "ss_hot_fe_mhz_20" / "cells.spice").write_text(
        EXTRACTED.replace("* core, extracted by Magic", "* core"))
    folders = plot_datasheet.bench_folders(run, "ac", LIMITS)
    with pytest.raises(PlotError, match="different netlists"):
        plot_datasheet.read_run(run, folders.values())


# ==============================================================================
# Curves of a run
# ==============================================================================

def test_ac_curve_is_relative_gain_over_fe(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    curves = plot_datasheet.ac_curves(plot_datasheet.bench_folders(run, "ac", LIMITS))
    assert len(curves) == 8
    for setting in SETTINGS:
        found = curve(curves, "ss_cold", setting)
        assert found.y[0] == 0
        assert np.interp(0.0, np.log(found.x), found.y) == pytest.approx(-10 * math.log10(2), abs=0.01)
        assert np.interp(np.log(10.0), np.log(found.x), found.y) == pytest.approx(-20.04, abs=0.02)


def test_ac_edge_must_match_its_folder(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    first_order(run / "spec" / "ac" / "ff_cold_fe_mhz_2", 20e6)
    with pytest.raises(PlotError, match=r"ff_cold_fe_mhz_2/meta.txt: fe_hz is 2e\+07"):
        plot_datasheet.ac_curves(plot_datasheet.bench_folders(run, "ac", LIMITS))


def test_ac_garbled_table_names_its_file(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    path = run / "spec" / "ac" / "tt_fe_mhz_20" / "ac.txt"
    path.write_text(path.read_text().replace("e-01", "x-01", 1))
    with pytest.raises(PlotError, match=r"tt_fe_mhz_20/ac.txt: line \d+ holds"):
        plot_datasheet.ac_curves(plot_datasheet.bench_folders(run, "ac", LIMITS))


def psr_folder(folder, fe, vac=0.25):
    """Supply rejection of 40 dB at DC falling 20 dB a decade past fe/10."""
    frequency = sweep(fe, high=1)
    margin = 40 - 10 * np.log10(1 + (frequency / (0.1 * fe)) ** 2)
    hs = -0.8 * np.exp(-1j * frequency / fe)
    leak = (IB / 4) * 10 ** (-margin / 20)
    hv = leak * 0.8 * (vac / 0.01) * np.exp(0.7j)
    return write_folder(folder, "psr", [("frequency", frequency), ("hs", hs), ("hv", hv)],
                        {"fe_hz": fe, "ib_a": IB, "vac_v": vac})


def test_psr_curve_follows_the_measured_definition(tmp_path):
    run = make_run(tmp_path / "hagladder", "psr", psr_folder)
    curves = plot_datasheet.psr_curves(plot_datasheet.bench_folders(run, "psr", LIMITS))
    found = curve(curves, "tt", 20.0)
    assert found.y[0] == pytest.approx(40.0, abs=1e-3)
    assert np.interp(0.0, np.log(found.x), found.y) == pytest.approx(40 - 10 * math.log10(101), abs=1e-3)
    assert found.y.min() == pytest.approx(found.y[-1])


def noise_folder(folder, fe):
    frequency = sweep(fe, low=1e4 / fe, high=1.1)
    density = 3e-11 * np.sqrt(1 + 1e5 / frequency)
    return write_folder(folder, "noise", [("frequency", frequency), ("inoise_spectrum", density)],
                        {"fe_hz": fe, "ib_a": IB})


def test_noise_curve_is_density_against_frequency(tmp_path):
    run = make_run(tmp_path / "hagladder", "noise", noise_folder)
    found = curve(plot_datasheet.noise_curves(plot_datasheet.bench_folders(run, "noise", LIMITS)), "tt", 2.0)
    assert found.x[0] == pytest.approx(1e4)
    assert found.y[0] == pytest.approx(3e-11 * math.sqrt(11))


def test_noise_of_zero_fails(tmp_path):
    def zero(folder, fe):
        noise_folder(folder, fe)
        if fe == 2e6 and "ss_hot" in folder.name:
            frequency = sweep(fe, low=1e4 / fe, high=1.1)
            write_table(folder / "noise.txt", [("frequency", frequency),
                                               ("inoise_spectrum", np.zeros_like(frequency))])
    run = make_run(tmp_path / "hagladder", "noise", zero)
    with pytest.raises(PlotError, match="ss_hot_fe_mhz_2/noise.txt: inoise_spectrum is not positive"):
        plot_datasheet.noise_curves(plot_datasheet.bench_folders(run, "noise", LIMITS))


def powerup_folder(folder, fe, bias=50e-6, tau=0.2e-6):
    """A ramp to the bias and half of it again above, decaying with tau after the ramp."""
    ramp = 20 / fe
    end = ramp + 40 * tau
    time = np.linspace(0, end, 4001)
    after = np.clip(time - ramp, 0, None)
    iout = bias * np.clip(time / ramp, 0, 1) * (1 + 0.5 * np.exp(-after / tau))
    return write_folder(folder, "powerup", [("time", time), ("iout", iout)],
                        {"t_ramp_s": ramp, "t_end_s": end})


def test_powerup_curve_and_its_figures(tmp_path):
    run = make_run(tmp_path / "hagladder.sim.powerup", "powerup", powerup_folder, corners=["tt"])
    curves = plot_datasheet.powerup_curves(
        plot_datasheet.bench_folders(run, "powerup", LIMITS, every_corner=False))
    found = curve(curves, "tt", 20.0)
    assert found.y.max() == pytest.approx(75.0, rel=1e-3)
    assert found.x[-1] >= 1.0
    assert "peak 1.5 x bias" in found.note
    assert f"settled {0.2 * math.log(5):.3g} us" in found.note
    assert "ramp 10 us" in curve(curves, "tt", 2.0).note


def test_powerup_past_its_record_fails(tmp_path):
    run = make_run(tmp_path / "hagladder.sim.powerup", "powerup", powerup_folder, corners=["tt"])
    (run / "spec" / "powerup" / "tt_fe_mhz_2" / "meta.txt").write_text("t_ramp_s = 10u\nt_end_s = 1m\n")
    folders = plot_datasheet.bench_folders(run, "powerup", LIMITS, every_corner=False)
    with pytest.raises(PlotError, match=r"tt_fe_mhz_2/powerup.txt: t_end_s 0.001 s is not inside the record"):
        plot_datasheet.powerup_curves(folders)


# ==============================================================================
# Tuning sweep
# ==============================================================================

def test_tuning_curves_sorted_by_code():
    sweep_ = plot_datasheet.read_tuning(CASES / "sheet_tuning.csv", LIMITS)
    assert sweep_.when() == "2026-01-05 14:20 UTC"
    curves = plot_datasheet.tuning_curves(sweep_, LIMITS)
    assert len(curves) == 8

    typical = curve(curves, "tt", 2.0)
    assert list(typical.x) == [0, 32, 63]
    assert list(typical.y) == pytest.approx([-44.0, 7.2318, 40.0])
    assert typical.note == "width 1"
    assert curve(curves, "ff_cold", 20.0).note == "width 0"

    failed = curve(curves, "ss_hot", 20.0)
    assert list(failed.x) == [0, 32]
    assert failed.note == "width 1, 1 failed"
    assert len(sweep_.failed) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("edge_err_pct,status", "edge_pct,status"), "header is"),
    (lambda text: text.replace("tt,2,1,63,2.8e+06,", "tt,2,1,63,5.6e+06,"), "gives edge_err_pct 40"),
    (lambda text: text.replace("tt,20,1,0,1.12e+07,-44.0000", "tt,20,1,0,1.12e+07,44.0000"),
     "gives edge_err_pct 44"),
    (lambda text: text.replace("tt,2,1,0,1.12e+06,", "tt,2,1,0,1.12e+O6,"), "not a number"),
    (lambda text: text.replace("tt,2,1,0,1.12e+06,", "tt,2,1,0,nan,"), "not a finite number"),
    (lambda text: text.replace("\ntt,2,1,0,", "\nhot,2,1,0,"), "names corner 'hot'"),
    (lambda text: text.replace("\ntt,2,1,0,", "\ntt,5,1,0,"), "is at 5 MHz"),
    (lambda text: text.replace("\ntt,2,1,0,", "\ntt,2,1,32,"), "repeats code 32"),
    (lambda text: text.replace("\ntt,2,1,0,", "\ntt,2,4,0,"), "out of range"),
    (lambda text: text.replace("\ntt,2,1,0,1.12e+06,-44.0000,ok", "\ntt,2,1,0,1.12e+06,ok"), "has 6 fields"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff_cold")),
     "no row at ff_cold 2 MHz, ff_cold 20 MHz"),
    (lambda text: text.replace("2026-01-05", "today"), "no '#' line gives the date"),
    (lambda text: text.replace("extracted", "drawn"), "comes from the extracted"),
    (lambda text: text.replace(",ok", ",timed out"), "no row with status ok"),
])
def test_garbled_tuning_fails(tmp_path, edit, message):
    path = case_copy(tmp_path, "sheet_tuning.csv", edit)
    with pytest.raises(PlotError, match=message):
        plot_datasheet.read_tuning(path, LIMITS).when()


def test_missing_tuning_fails(tmp_path):
    with pytest.raises(PlotError, match=r"tuning.csv: cannot be read"):
        plot_datasheet.read_tuning(tmp_path / "tuning.csv", LIMITS)


# ==============================================================================
# THD sweep of the model
# ==============================================================================

def test_thd_panels_at_a_third_and_full_scale():
    sweep_ = plot_datasheet.read_thd(CASES / "sheet_thd_model.csv", LIMITS)
    panels, frequency_share, amplitude_share = plot_datasheet.thd_curves(sweep_, LIMITS)
    assert frequency_share == pytest.approx(1 / 3, rel=1e-5)
    assert amplitude_share == 1.0

    by_amplitude = curve(panels["amplitude"], "tt", 2.0)
    assert list(by_amplitude.x) == [0.25, 0.5, 1.0]
    assert list(by_amplitude.y) == pytest.approx([0.15, 0.3, 0.6])
    assert curve(panels["amplitude"], "ss_hot", 20.0).y[-1] == pytest.approx(0.88)

    by_frequency = curve(panels["frequency"], "ff_cold", 2.0)
    assert list(by_frequency.x) == pytest.approx([0.1, 0.333333])
    assert len(sweep_.failed) == 1


@pytest.mark.parametrize("order", [(0.3, 0.4), (0.4, 0.3)])
def test_nearest_share_in_either_order(order):
    assert plot_datasheet.nearest(set(order), 1 / 3) == 0.3
    assert plot_datasheet.nearest({2.0, 0.5}, 1.0) == 0.5


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("model", "transistors"), "comes from the model"),
    (lambda text: text.replace("tt,2,0.25,0.333333,0.1500", "tt,2,0.25,0.333333,-0.1500"), "out of range"),
    (lambda text: text.replace("tt,2,0.25,0.333333,0.1500", "tt,2,0.25,0.333333,0.1500%"), "not a number"),
    (lambda text: text.replace("frequency_share", "tone_share"), "header is"),
])
def test_garbled_thd_fails(tmp_path, edit, message):
    path = case_copy(tmp_path, "sheet_thd_model.csv", edit)
    with pytest.raises(PlotError, match=message):
        plot_datasheet.read_thd(path, LIMITS)


def test_repeated_thd_point_fails(tmp_path):
    path = case_copy(tmp_path, "sheet_thd_model.csv",
                     lambda text: text + "tt,2,0.5,0.333333,0.3100,ok\n")
    with pytest.raises(PlotError, match="tt 2 MHz repeats a point"):
        plot_datasheet.thd_curves(plot_datasheet.read_thd(path, LIMITS), LIMITS)


# ==============================================================================
# Command line
# ==============================================================================

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("only, missing", [
    ("ac_response", "spec/ac: no such run folder"),
    ("noise", "spec/noise: no such run folder"),
    ("psr", "spec/psr: no such run folder"),
    ("powerup", "hagladder.sim.powerup/spec/powerup: no such run folder"),
    ("tuning", "tuning.csv: cannot be read"),
    ("thd_model", "thd_model.csv: cannot be read"),
])
def test_missing_input_fails_before_drawing(tmp_path, only, missing):
    out = tmp_path / "plots"
    result = run_script(tmp_path / "hagladder", "--powerup", tmp_path / "hagladder.sim.powerup",
                        "--sweeps", tmp_path, "--out", out, "--only", only)
    assert result.returncode == 1
    assert missing in result.stderr
    assert result.stdout == ""
    assert not out.exists()


def test_one_missing_input_draws_nothing(tmp_path):
    run = make_run(tmp_path / "hagladder", "ac", first_order)
    out = tmp_path / "plots"
    result = run_script(run, "--sweeps", tmp_path, "--out", out, "--only", "ac_response", "tuning")
    assert result.returncode == 1
    assert "tuning.csv: cannot be read" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("line, when", [
    ("# run on 2026-01-05 at 14:20 UTC", "2026-01-05 14:20 UTC"),
    ("# date 2026-01-05T14:20:31Z", "2026-01-05 14:20 UTC"),
    ("# date (UTC): 2026-01-05 14:20:31", "2026-01-05 14:20 UTC"),
    ("# made 2026-01-05", "2026-01-05"),
])
def test_sweep_date_forms(tmp_path, line, when):
    path = case_copy(tmp_path, "sheet_tuning.csv",
                     lambda text: text.replace("# run on 2026-01-05 at 14:20 UTC", line))
    assert plot_datasheet.read_tuning(path, LIMITS).when() == when


def test_sweep_names_its_own_netlist(tmp_path):
    sweep_ = plot_datasheet.read_tuning(CASES / "sheet_tuning.csv", LIMITS)
    assert sweep_.lines("fallback")[:2] == [
        "tests/cases/sheet_tuning.csv, 2026-01-05 14:20 UTC", "extracted core, schematic bias and tune_dac"]
    assert sweep_.lines("fallback")[2] == "1 of 24 points failed and are not drawn"

    path = case_copy(tmp_path, "sheet_tuning.csv", lambda text: text.replace("# netlist: ", "# "))
    assert plot_datasheet.read_tuning(path, LIMITS).netlist("fallback") == "fallback"
