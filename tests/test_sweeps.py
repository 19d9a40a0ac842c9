# ==============================================================================
# test_sweeps.py   tests of the sweep folder readers and CSV writer
# ==============================================================================

import csv
import math

import numpy as np
import pytest

from hagladder import sweeps
from hagladder.measure import MeasureError

FE_MHZ = 2
SIGNOFF_OUTPUT = "ac tt fe_mhz=2: code=22\nNot a sign-off. Schematic of tune_dac, bias; runs in build/x\n"


# ==============================================================================
# Run folders
# ==============================================================================

def edges_for(fe_mhz):
    return 0.5 * fe_mhz * 1e6 * np.sqrt((12 + np.arange(64)) / 12)


def power_law(frequency, edge):
    corner = 1.0884 * edge / 10 ** (3 / 60)
    return np.minimum(1, (frequency / corner) ** -3)


def write_tuning_run(folder, fe_mhz=FE_MHZ, code=27, width=2, edges=None):
    edges = edges_for(fe_mhz) if edges is None else edges
    frequency = fe_mhz * 1e6 * 10 ** (np.arange(-96, 33) / 40)
    names = ["frequency"] + [f"h{index}" for index in range(64)]
    columns = [frequency] + [power_law(frequency, edge) for edge in edges]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    folder.mkdir(parents=True)
    (folder / "tuning.txt").write_text("\n".join(lines) + "\n")
    (folder / "meta.txt").write_text(f"fe_hz = {fe_mhz * 1e6:g}\ncode = {code}\nwidth = {width}\n")
    return folder


def write_ac_run(folder, code=22, rejection=48.7):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"No. of Data Rows : 1\ncode = {code}\nwidth = 2\nheadroom_v = 0.13\n")
    (folder / "post.log").write_text(f"edge_err_pct = 0.35\nrej_db = {rejection}\ndc_gain_db = -2.2\n")
    return folder


def test_find_run_compares_the_setting(tmp_path):
    for name in ("tt_fe_mhz_20.0", "tt_fe_mhz_2.0", "ss_hot_fe_mhz_2.0", "tt_fe_mhz_2_sample_3"):
        (tmp_path / name).mkdir()
    assert sweeps.find_run(tmp_path, "tt", 2).name == "tt_fe_mhz_2.0"
    assert sweeps.find_run(tmp_path, "tt", 20).name == "tt_fe_mhz_20.0"
    assert sweeps.find_run(tmp_path, "tt", 2, 3).name == "tt_fe_mhz_2_sample_3"
    with pytest.raises(MeasureError, match="no run folder for tt, 2 MHz, sample 4"):
        sweeps.find_run(tmp_path, "tt", 2, 4)
    with pytest.raises(MeasureError, match="no run folder for ff_cold, 2 MHz"):
        sweeps.find_run(tmp_path, "ff_cold", 2)


def test_find_run_fails_on_two_folders_of_one_run(tmp_path):
    (tmp_path / "tt_fe_mhz_2").mkdir()
    (tmp_path / "tt_fe_mhz_2.0").mkdir()
    with pytest.raises(MeasureError, match="2 run folders for tt, 2 MHz"):
        sweeps.find_run(tmp_path, "tt", 2)


def test_find_run_fails_without_bench_folder(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        sweeps.find_run(tmp_path / "absent", "tt", 2)


def test_read_figure(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("rej_db_stretch = 3\nrej_db = 48.5\n  rej_db=48.5  \nnote: rej_db is judged\n")
    assert sweeps.read_figure(path, "rej_db") == 48.5


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("edge_err_pct = 0.3\n", "no rej_db"),
    ("rej_db = nan\n", "line 1 gives rej_db no finite number"),
    ("rej_db = 48.5 dB\n", "line 1 gives rej_db no finite number"),
    ("rej_db = 1e999\n", "no finite number"),
    ("rej_db = 48.5\nrej_db = 47.5\n", "rej_db printed with 2 different values"),
])
def test_read_figure_rejects_garbled_logs(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        sweeps.read_figure(path, "rej_db")


def test_read_figure_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="post.log: cannot be read"):
        sweeps.read_figure(tmp_path / "post.log", "rej_db")


# ==============================================================================
# Tuning rows
# ==============================================================================

def test_tuning_rows_known_curve(tmp_path):
    write_tuning_run(tmp_path / "tt_fe_mhz_2.0")
    rows, code, folder = sweeps.tuning_rows(tmp_path, "tt", 2)

    assert code == 27
    assert folder == tmp_path / "tt_fe_mhz_2.0"
    assert [row["code"] for row in rows] == list(range(64))
    assert all(row["status"] == "ok" and row["width"] == 2 and row["corner"] == "tt" for row in rows)
    edges = [float(row["edge_hz"]) for row in rows]
    assert np.allclose(edges, edges_for(2), rtol=1e-5, atol=0)
    assert float(rows[0]["edge_err_pct"]) == pytest.approx(-50.0, abs=1e-4)
    assert float(rows[63]["edge_err_pct"]) == pytest.approx(100 * (0.5 * math.sqrt(75 / 12) - 1), abs=1e-4)


def test_tuning_rows_missing_run_fails_every_code(tmp_path):
    rows, code, folder = sweeps.tuning_rows(tmp_path, "ss_hot", 20)
    assert code is None and folder is None
    assert len(rows) == 64
    assert all(row["status"].startswith("failed: no run folder for ss_hot, 20 MHz") for row in rows)
    assert all(row["edge_hz"] == "" for row in rows)


def test_tuning_rows_keep_a_code_that_failed(tmp_path):
    edges = edges_for(2)
    edges[40] = 1e9
    write_tuning_run(tmp_path / "tt_fe_mhz_2", edges=edges)
    rows, code, _ = sweeps.tuning_rows(tmp_path, "tt", 2)
    assert rows[40]["status"] == "failed: response never falls below -3 dB"
    assert rows[40]["edge_hz"] == ""
    assert sum(row["status"] == "ok" for row in rows) == 63
    assert sweeps.tuning_summary(rows, 2, code) == "1 of 64 codes failed"


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "tuning.txt").unlink(), "failed: tuning.txt: cannot be read"),
    (lambda folder: (folder / "meta.txt").write_text("fe_hz = 2e7\ncode = 27\nwidth = 2\n"),
     "failed: meta.txt: fe_hz is 2e+07, the run is at 2e+06"),
    (lambda folder: (folder / "meta.txt").write_text("fe_hz = 2e6\ncode = 70\nwidth = 2\n"),
     "failed: the trimmed code is 70"),
    (lambda folder: (folder / "tuning.txt").write_text("frequency h0\n1 2\n3 x\n"), "holds 'x'"),
])
def test_tuning_rows_garbled_run(tmp_path, edit, message):
    folder = write_tuning_run(tmp_path / "tt_fe_mhz_2")
    edit(folder)
    rows, code, _ = sweeps.tuning_rows(tmp_path, "tt", 2)
    assert code is None
    assert all(row["status"].startswith("failed") and message in row["status"] for row in rows)


def test_tuning_rows_name_the_trim_failure(tmp_path):
    folder = tmp_path / "ff_cold_fe_mhz_2"
    folder.mkdir()
    (folder / "run.log").write_text("code = 3\ntrim search failed: no -3 dB point at code 63\n")
    rows, _, _ = sweeps.tuning_rows(tmp_path, "ff_cold", 2)
    assert rows[0]["status"] == "failed: trim search failed: no -3 dB point at code 63"


def test_tuning_summary_of_a_known_curve(tmp_path):
    write_tuning_run(tmp_path / "tt_fe_mhz_2", code=12)
    rows, code, _ = sweeps.tuning_rows(tmp_path, "tt", 2)
    assert sweeps.tuning_summary(rows, 2, code) == (
        "trimmed code 12, width 2, edge -29.29% there, reach 50.0% to 125.0% of the target, "
        "steps 0.836% to 2.042%, 0 codes not rising")


# ==============================================================================
# Mismatch rows and summary
# ==============================================================================

def test_mismatch_row_reads_code_and_rejection(tmp_path):
    write_ac_run(tmp_path / "tt_fe_mhz_20_sample_7", code=31, rejection=47.25)
    row = sweeps.mismatch_row(tmp_path, "tt", 20, 7)
    assert row == {"fe_mhz": 20, "sample": 7, "code": 31, "rej_db": "47.2500", "status": "ok"}


def test_mismatch_row_missing_folder_is_a_failure(tmp_path):
    row = sweeps.mismatch_row(tmp_path, "tt", 2, 12)
    assert row["status"] == f"failed: no run folder for tt, 2 MHz, sample 12 in {tmp_path}"
    assert row["rej_db"] == "" and row["code"] == ""


@pytest.mark.parametrize("log, text, message", [
    ("post.log", "rej_db = n/a\n", "failed: post.log: line 1 gives rej_db no finite number: 'rej_db = n/a'"),
    ("post.log", "edge_err_pct = 0.3\n", "failed: post.log: no rej_db"),
    ("run.log", "code = 12.5\n", "failed: the trimmed code is 12.5, not a whole number from 0 to 63"),
    ("run.log", "code = 12\ncode = 13\n", "failed: run.log: code printed with 2 different values"),
])
def test_mismatch_row_garbled_figure_is_a_failure(tmp_path, log, text, message):
    folder = write_ac_run(tmp_path / "tt_fe_mhz_2_sample_1")
    (folder / log).write_text(text)
    assert sweeps.mismatch_row(tmp_path, "tt", 2, 1)["status"] == message


def test_mismatch_row_names_the_ngspice_error(tmp_path):
    folder = write_ac_run(tmp_path / "tt_fe_mhz_2_sample_1")
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Note: gmin stepping\nError: no convergence in operating point\n")
    row = sweeps.mismatch_row(tmp_path, "tt", 2, 1)
    assert row["status"] == "failed: Error: no convergence in operating point"


@pytest.mark.parametrize("values", [[44.0, 47.0, 50.0], [50.0, 47.0, 44.0], [47.0, 44.0, 50.0]])
def test_rejection_summary_known_values(values):
    summary = sweeps.rejection_summary(values)
    assert summary == pytest.approx({"count": 3, "worst": 44.0, "mean": 47.0, "sigma": 3.0})


def test_rejection_summary_needs_a_figure():
    with pytest.raises(MeasureError, match="no rejection figure"):
        sweeps.rejection_summary([])


def test_mismatch_rows_of_the_limits():
    assert sweeps.mismatch_rows_of() == [("rejection_mismatch_2m", 35, 30), ("rejection_mismatch_20m", 35, 30)]


def test_mismatch_rows_of_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        sweeps.mismatch_rows_of(tmp_path / "absent.toml")


# ==============================================================================
# Netlist and CSV
# ==============================================================================

def test_netlist_of_an_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ac\n* core, extracted by Magic\n.subckt core a b\n"
        "X0 a b vss vss nfet w=1 l=1\nC0 a vss 1f\n.ends core\n* bias\n.subckt bias a\nR1 a 0 1k\n.ends bias\n")
    assert sweeps.netlist_of(tmp_path, SIGNOFF_OUTPUT) == (
        "core extracted by Magic (capacitance only), tune_dac, bias as schematics")


def test_netlist_of_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="cells.spice: cannot be read"):
        sweeps.netlist_of(tmp_path, SIGNOFF_OUTPUT)


def read_back(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    table = list(csv.reader(line for line in lines if not line.startswith("#")))
    return lines, comments, table


def test_write_csv(tmp_path):
    path = tmp_path / "doc" / "sweeps" / "rejection_mismatch.csv"
    rows = [{"fe_mhz": 2, "sample": 1, "code": 22, "rej_db": "48.1000", "status": "ok"},
            {"fe_mhz": 2, "sample": 2, "code": "", "rej_db": "", "status": "failed: a, b"}]
    sweeps.write_csv(path, ["Command: signoff sim", "Date: now"], sweeps.MISMATCH_COLUMNS, rows,
                     ["2 MHz: count 1"])

    lines, comments, table = read_back(path)
    assert lines[:3] == ["# Command: signoff sim", "# Date: now", "fe_mhz,sample,code,rej_db,status"]
    assert lines[-1] == "# 2 MHz: count 1"
    assert comments == ["# Command: signoff sim", "# Date: now", "# 2 MHz: count 1"]
    assert table[1:] == [["2", "1", "22", "48.1000", "ok"], ["2", "2", "", "", "failed: a, b"]]
    assert not path.with_name(path.name + ".part").exists()


@pytest.mark.parametrize("row", [
    {"fe_mhz": 2, "sample": 1, "code": 22, "rej_db": "48.1"},
    {"fe_mhz": 2, "sample": 1, "code": 22, "rej_db": "48.1", "status": "ok", "seed": 1},
])
def test_write_csv_rejects_a_row_with_other_columns(tmp_path, row):
    with pytest.raises(ValueError, match="does not match the columns"):
        sweeps.write_csv(tmp_path / "out.csv", [], sweeps.MISMATCH_COLUMNS, [row])


# ==============================================================================
# Whole sweeps, with signoff stood in for
# ==============================================================================

def fake_simulate(make_runs):
    calls = []

    def simulate(bench, arguments, log_path):
        calls.append((bench, arguments))
        make_runs(sweeps.bench_folder(bench), arguments)
        return 0, SIGNOFF_OUTPUT, 60.0
    return simulate, calls


def test_mismatch_sweep_keeps_failed_samples(tmp_path, monkeypatch):
    def make_runs(folder, arguments):
        for fe_mhz, rejections in ((2, [44.0, 50.0, None]), (20, [49.0, 47.0, 51.0])):
            write_ac_run(folder / f"tt_fe_mhz_{fe_mhz}", rejection=48.0)
            for sample, rejection in enumerate(rejections, 1):
                if rejection is not None:
                    write_ac_run(folder / f"tt_fe_mhz_{fe_mhz}_sample_{sample}", rejection=rejection)
        (folder / "tt_fe_mhz_2_sample_1" / "cells.spice").write_text("* core, extracted by Magic\n")

    limits = sweeps.Path(sweeps.LIMITS).resolve()
    monkeypatch.setattr(sweeps, "LIMITS", str(limits))
    monkeypatch.chdir(tmp_path)
    simulate, calls = fake_simulate(make_runs)
    monkeypatch.setattr(sweeps, "simulate", simulate)

    path, rows, commands_failed = sweeps.run_mismatch(jobs=2, samples=3)
    assert calls == [("ac", ["--corner", "tt", "--samples", "3", "-j", "2"])]
    assert commands_failed == 0
    _, comments, table = read_back(path)
    assert table[0] == list(sweeps.MISMATCH_COLUMNS)
    assert [(line[0], line[1], line[4][:6]) for line in table[1:]] == [
        ("2", "1", "ok"), ("2", "2", "ok"), ("2", "3", "failed"), ("20", "1", "ok"), ("20", "2", "ok"),
        ("20", "3", "ok")]
    assert "# 2 MHz: count 2 (1 failed), worst 44.00 dB, mean 47.00 dB, sigma 4.24 dB" in comments
    assert "# 20 MHz: count 3 (0 failed), worst 47.00 dB, mean 49.00 dB, sigma 2.00 dB" in comments
    assert "# 2 MHz without mismatch: code 22, rej_db 48.0000 dB, ok" in comments
    assert any(line.startswith("# Netlist: core extracted by Magic") for line in comments)
    assert any("rejection_mismatch_2m at least 35 dB over 30 samples" in line for line in comments)


def test_tuning_sweep_runs_every_corner(tmp_path, monkeypatch):
    def make_runs(folder, arguments):
        corner = arguments[arguments.index("--corner") + 1]
        if corner != "ss_cold":
            write_tuning_run(folder / f"{corner}_fe_mhz_2.0")
            (folder / f"{corner}_fe_mhz_2.0" / "cells.spice").write_text("* core, extracted by Magic\n")

    monkeypatch.chdir(tmp_path)
    simulate, calls = fake_simulate(make_runs)
    monkeypatch.setattr(sweeps, "simulate", simulate)

    path, rows, _ = sweeps.run_tuning(jobs=2)
    assert [arguments[1] for _, arguments in calls] == list(sweeps.CORNERS)
    assert all(arguments[-4:] == ["--at", "fe_mhz=2,20", "-j", "2"] for _, arguments in calls)
    assert len(rows) == 4 * 2 * 64
    _, comments, table = read_back(path)
    assert len(table) == 1 + 512
    statuses = {(line[0], line[1]): line[6] for line in table[1:]}
    assert statuses[("tt", "2")] == "ok"
    assert statuses[("ss_cold", "2")].startswith("failed: no run folder for ss_cold, 2 MHz")
    assert statuses[("ff_cold", "20")].startswith("failed: no run folder for ff_cold, 20 MHz")
    assert any(line.startswith("# tt, 2 MHz: trimmed code 27, width 2") for line in comments)
    assert any(line.startswith("# ss_cold, 2 MHz: failed: no run folder") for line in comments)
