# ==============================================================================
# sweeps.py   tuning curve and mismatch sweeps into CSV
# ==============================================================================

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from hagladder import measure
from hagladder.measure import MeasureError

# ==============================================================================
# Settings
# ==============================================================================

CONFIG           = "signoff/hagladder.toml"
CORNERS          = ("tt", "ss_hot", "ss_cold", "ff_cold")
SETTINGS_MHZ     = (2, 20)
MISMATCH_CORNER  = "tt"
MISMATCH_SAMPLES = 100
LIMITS           = "signoff/hagladder.limits.toml"
SIM_ROOT         = Path("build/signoff")
LOG_FOLDER       = Path("build/sweeps")
CSV_FOLDER       = Path("doc/sweeps")

TUNING_COLUMNS   = ("corner", "fe_mhz", "width", "code", "edge_hz", "edge_err_pct", "status")
MISMATCH_COLUMNS = ("fe_mhz", "sample", "code", "rej_db", "status")

NUMBER         = measure.NUMBER
RUN_FAILURE    = re.compile(r"\s*(error\b.*|trim search failed.*)", re.IGNORECASE)
SCHEMATIC_LINE = re.compile(r"Schematic of ([\w, ]+?);")
EXTRACTED_LINE = re.compile(r"\* (\w+), extracted by (\w+)")


# ==============================================================================
# Run folders
# ==============================================================================

def bench_folder(bench):
    return SIM_ROOT / f"hagladder.sim.{bench}" / "spec" / bench


def find_run(folder, corner, fe_mhz, sample=None):
    """The one run folder of a corner, setting and sample.

    signoff names a setting given by --at as a float (fe_mhz_2.0) and one
    taken from the rows as written (fe_mhz_2), so the value is compared.
    """
    pattern = re.compile(rf"{re.escape(corner)}_fe_mhz_({NUMBER})(?:_sample_(\d+))?")
    found = []
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = pattern.fullmatch(path.name)
        if not match or float(match.group(1)) != fe_mhz:
            continue
        if (int(match.group(2)) if match.group(2) else None) == sample:
            found.append(path)
    where = f"{corner}, {fe_mhz:g} MHz" + ("" if sample is None else f", sample {sample}")
    if not found:
        raise MeasureError(f"no run folder for {where} in {folder}")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} run folders for {where} in {folder}")
    return found[0]


def read_figure(path, name):
    """The one value printed as 'name = number' in a log; garbled, missing or unequal repeats fail."""
    start = re.compile(rf"\s*{re.escape(name)}\s*=")
    whole = re.compile(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*")
    values = set()
    for number, line in measure.read_lines(path):
        if not start.match(line):
            continue
        match = whole.fullmatch(line)
        if not match or not math.isfinite(float(match.group(1))):
            raise MeasureError(f"{path}: line {number} gives {name} no finite number: {line.strip()!r}")
        values.add(float(match.group(1)))

    if not values:
        raise MeasureError(f"{path}: no {name}")
    if len(values) > 1:
        raise MeasureError(f"{path}: {name} printed with {len(values)} different values")
    return values.pop()


def run_failure(folder):
    """ngspice's own first error or the trim search's failure, if the run log holds one."""
    try:
        lines = (folder / "run.log").read_text(errors="replace").splitlines()
    except OSError:
        return None
    for line in lines:
        match = RUN_FAILURE.fullmatch(line)
        if match:
            return match.group(1).strip()
    return None


def failure_status(folder, error):
    cause = (run_failure(folder) if folder else None) or str(error)
    if folder:
        cause = cause.replace(f"{folder}/", "")
    return "failed: " + cause


def tuning_rows(runs, corner, fe_mhz):
    """One row per code. A run with no usable data gives its failure on every code."""
    rows = [{"corner": corner, "fe_mhz": fe_mhz, "width": "", "code": code,
             "edge_hz": "", "edge_err_pct": "", "status": ""} for code in range(measure.TUNING_CODES)]
    fe_hz = fe_mhz * 1e6
    folder = None
    try:
        folder = find_run(runs, corner, fe_mhz)
        meta = measure.read_meta(folder / "meta.txt", ("fe_hz", "code", "width"))
        if not math.isclose(meta["fe_hz"], fe_hz, rel_tol=1e-9):
            raise MeasureError(f"meta.txt: fe_hz is {meta['fe_hz']:g}, the run is at {fe_hz:g}")
        width = measure.setting(meta["width"], "the trimmed width", measure.WIDTH_LEVELS - 1)
        code = measure.setting(meta["code"], "the trimmed code", measure.TUNING_CODES - 1)
        table = measure.read_table(folder / "tuning.txt", measure.TUNING_NAMES)
    except MeasureError as error:
        status = failure_status(folder, error)
        return [row | {"status": status} for row in rows], None, folder

    for row in rows:
        row["width"] = width
        try:
            with np.errstate(divide="raise", over="raise", invalid="raise"):
                edge = measure.code_edge_hz(table["frequency"], table[f"h{row['code']}"], fe_hz)
        except (MeasureError, ArithmeticError, ValueError) as error:
            row["status"] = f"failed: {error}"
            continue
        row |= {"edge_hz": f"{edge:.6g}", "edge_err_pct": f"{measure.edge_err_pct(edge, fe_hz):.4f}",
                "status": "ok"}
    return rows, code, folder


def mismatch_row(runs, corner, fe_mhz, sample):
    row = {"fe_mhz": fe_mhz, "sample": sample, "code": "", "rej_db": "", "status": ""}
    folder = None
    try:
        folder = find_run(runs, corner, fe_mhz, sample)
        code = measure.setting(read_figure(folder / "run.log", "code"), "the trimmed code",
                               measure.TUNING_CODES - 1)
        rejection = read_figure(folder / "post.log", "rej_db")
    except MeasureError as error:
        return row | {"status": failure_status(folder, error)}
    return row | {"code": code, "rej_db": f"{rejection:.4f}", "status": "ok"}


def netlist_of(folder, signoff_output):
    """Which cells ran extracted and which as schematics, from the run's own netlist and signoff."""
    try:
        text = (folder / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"{folder}/cells.spice: cannot be read ({error.strerror})") from None

    parts = []
    for cell, tool in EXTRACTED_LINE.findall(text):
        body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
        kinds = {line[:1].upper() for line in body.group(0).splitlines()[1:-1]} if body else set()
        parasitics = "with resistance" if "R" in kinds else "capacitance only"
        parts.append(f"{cell} extracted by {tool} ({parasitics})")
    schematic = SCHEMATIC_LINE.search(signoff_output)
    if schematic:
        parts.append(f"{schematic.group(1)} as schematics")
    if not parts:
        raise MeasureError(f"{folder}: neither cells.spice nor signoff names the netlist")
    return ", ".join(parts)


# ==============================================================================
# Summaries
# ==============================================================================

def mismatch_rows_of(limits_path=None):
    """The specification's mismatch rows on rejection: name, least dB and sample count."""
    try:
        limits_path = limits_path or LIMITS
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits_path}: cannot be read ({error})") from None
    rows = [(row["name"], row["min"], row["samples"]) for row in limits.get("spec", [])
            if row.get("figure") == "ac.rej_db" and "samples" in row and not row.get("stretch")]
    if not rows:
        raise MeasureError(f"{limits_path}: no mismatch row on ac.rej_db")
    return rows


def rejection_summary(values):
    """Count, worst (least), mean and sample sigma of the rejection figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no rejection figure to summarise")
    sigma = float(values.std(ddof=1)) if values.size > 1 else math.nan
    return {"count": int(values.size), "worst": float(values.min()), "mean": float(values.mean()),
            "sigma": sigma}


def tuning_summary(rows, fe_mhz, code):
    edges = [float(row["edge_hz"]) for row in rows if row["status"] == "ok"]
    failed = len(rows) - len(edges)
    if failed:
        return f"{failed} of {len(rows)} codes failed"
    figures = measure.tuning_figures(edges, fe_mhz * 1e6, code, rows[0]["width"])
    return (f"trimmed code {figures['trim_code']}, width {figures['trim_width']}, "
            f"edge {figures['trim_edge_err_pct']:+.2f}% there, "
            f"reach {figures['reach_low_pct']:.1f}% to {figures['reach_high_pct']:.1f}% of the target, "
            f"steps {figures['step_min_pct']:.3f}% to {figures['step_max_pct']:.3f}%, "
            f"{figures['codes_not_rising']} codes not rising")


# ==============================================================================
# CSV
# ==============================================================================

def write_csv(path, comments, columns, rows, footer=()):
    """'#' lines, the header and one line per row, then '#' footer lines."""
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    with open(part, "w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=columns, extrasaction="raise", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            if set(row) != set(columns):
                raise ValueError(f"row {row} does not match the columns {', '.join(columns)}")
            writer.writerow(row)
        for line in footer:
            stream.write(f"# {line}\n")
    part.replace(path)


# ==============================================================================
# Simulation
# ==============================================================================

def simulate(bench, arguments, log_path):
    """Run one signoff sim, streaming its output to the terminal and to a log."""
    command = ["signoff", "sim", CONFIG, bench, *arguments]
    shutil.rmtree(SIM_ROOT / f"hagladder.sim.{bench}", ignore_errors=True)

    # The post scripts call python3, which must be this environment's, with numpy.
    environment = dict(os.environ)
    environment["PATH"] = str(Path(sys.executable).parent) + os.pathsep + environment.get("PATH", "")

    log_path.parent.mkdir(parents=True, exist_ok=True)
    print("$ " + " ".join(command), flush=True)
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment)
        output = []
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
            output.append(line)
        returncode = process.wait()
    return returncode, "".join(output), time.monotonic() - started


def header_lines(sweep, what, command, date, netlist, minutes):
    return [
        what,
        f"Generated file: made by make sweep-{sweep} (python3 -m hagladder.sweeps {sweep}), not edited by hand.",
        f"Command: {command}",
        f"Date: {date} (UTC), {minutes:.1f} minutes",
        f"Netlist: {netlist}",
    ]


def run_tuning(jobs):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    settings = ",".join(f"{fe:g}" for fe in SETTINGS_MHZ)
    rows, footer, netlists, commands_failed = [], [], set(), 0
    started = time.monotonic()

    for corner in CORNERS:
        arguments = ["--corner", corner, "--samples", "0", "--at", f"fe_mhz={settings}", "-j", str(jobs)]
        returncode, output, _ = simulate("tuning", arguments, LOG_FOLDER / f"tuning_{corner}.log")
        if returncode:
            commands_failed += 1
            footer.append(f"{corner}: signoff sim exited with {returncode}")

        for fe_mhz in SETTINGS_MHZ:
            run_rows, code, folder = tuning_rows(bench_folder("tuning"), corner, fe_mhz)
            rows += run_rows
            if code is not None:
                footer.append(f"{corner}, {fe_mhz:g} MHz: {tuning_summary(run_rows, fe_mhz, code)}")
                try:
                    netlists.add(netlist_of(folder, output))
                except MeasureError as error:
                    netlists.add(f"unknown ({error})")
            else:
                footer.append(f"{corner}, {fe_mhz:g} MHz: {run_rows[0]['status']}")

    command = (f"signoff sim {CONFIG} tuning --corner C --samples 0 --at fe_mhz={settings} -j {jobs}, "
               f"for C in {', '.join(CORNERS)}")
    comments = header_lines(
        "tuning",
        "Edge over the trim code at the width that the trim search chose, every corner and setting "
        "(benches/tuning.sp). edge_hz is the -3 dB frequency over 1.0884, edge_err_pct the edge against "
        "the target, and status ok or the failure.",
        command, date, "; ".join(sorted(netlists)) or "none, no run left a netlist",
        (time.monotonic() - started) / 60)
    path = CSV_FOLDER / "tuning.csv"
    write_csv(path, comments, TUNING_COLUMNS, rows, ["Summary by corner and setting:"] + footer)
    return path, rows, commands_failed


def run_mismatch(jobs, samples):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    limits = "; ".join(f"{name} at least {least:g} dB over {count} samples"
                       for name, least, count in mismatch_rows_of())
    arguments = ["--corner", MISMATCH_CORNER, "--samples", str(samples), "-j", str(jobs)]
    returncode, output, seconds = simulate("ac", arguments, LOG_FOLDER / "mismatch.log")

    rows, footer = [], []
    for fe_mhz in SETTINGS_MHZ:
        setting_rows = [mismatch_row(bench_folder("ac"), MISMATCH_CORNER, fe_mhz, sample)
                        for sample in range(1, samples + 1)]
        rows += setting_rows
        values = [float(row["rej_db"]) for row in setting_rows if row["status"] == "ok"]
        failed = len(setting_rows) - len(values)
        if values:
            summary = rejection_summary(values)
            footer.append(
                f"{fe_mhz:g} MHz: count {summary['count']} ({failed} failed), worst {summary['worst']:.2f} dB, "
                f"mean {summary['mean']:.2f} dB, sigma {summary['sigma']:.2f} dB")
        else:
            footer.append(f"{fe_mhz:g} MHz: count 0 ({failed} failed)")
        nominal = mismatch_row(bench_folder("ac"), MISMATCH_CORNER, fe_mhz, None)
        footer.append(f"{fe_mhz:g} MHz without mismatch: code {nominal['code']}, rej_db {nominal['rej_db']} dB, "
                      f"{nominal['status']}")
    if returncode:
        footer.append(f"signoff sim exited with {returncode}")

    try:
        netlist = netlist_of(find_run(bench_folder("ac"), MISMATCH_CORNER, SETTINGS_MHZ[0], 1), output)
    except MeasureError as error:
        netlist = f"unknown ({error})"
    comments = header_lines(
        "mismatch",
        f"Least rejection from 2 to 10 times the edge (ac.rej_db) over {samples} fixed-seed mismatch samples "
        f"at {MISMATCH_CORNER}, each trimmed on its own. Specification rows: {limits}.",
        f"signoff sim {CONFIG} ac --corner {MISMATCH_CORNER} --samples {samples} -j {jobs}",
        date, netlist, seconds / 60)
    path = CSV_FOLDER / "rejection_mismatch.csv"
    write_csv(path, comments, MISMATCH_COLUMNS, rows, ["Summary by setting:"] + footer)
    return path, rows, int(returncode != 0)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagladder.sweeps",
                                     description="Run a long sweep through signoff sim and write its CSV.")
    parser.add_argument("sweep", choices=["tuning", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores for each signoff sim (default 4)")
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES,
                        help=f"mismatch samples at each setting (default {MISMATCH_SAMPLES})")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.samples < 1:
        parser.error("--jobs and --samples must be at least 1")

    if args.sweep == "tuning":
        path, rows, commands_failed = run_tuning(args.jobs)
    else:
        path, rows, commands_failed = run_mismatch(args.jobs, args.samples)

    failed = sum(row["status"] != "ok" for row in rows)
    print(f"{path}: {len(rows)} rows, {failed} failed")
    return 1 if failed or commands_failed else 0


if __name__ == "__main__":
    sys.exit(main())
