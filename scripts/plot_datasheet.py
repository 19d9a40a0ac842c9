#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py   typical curves of the datasheet
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import results_table                                   # noqa: E402
from hagladder import measure                          # noqa: E402

CONFIG       = "signoff/hagladder.toml"
LIMITS       = ROOT / "signoff" / "hagladder.limits.toml"
SWEEPS       = ROOT / "doc" / "sweeps"
PLOTS        = ROOT / "doc" / "plots"
SIZE_IN      = (6.0, 4.0)
DPI          = 100
FOLDER       = re.compile(r"(?P<corner>\w+?)_fe_mhz_(?P<setting>\d+(?:\.\d*)?)")
CELL_LINE    = re.compile(r"\*\s*(?P<cell>\w+)(?P<extracted>, extracted\b.*)?")
STAMP        = re.compile(r"(\d{4}-\d{2}-\d{2})(?:[ T](?:at )?(\d{2}:\d{2})(?::[\d.]+)?(Z|\+00:00)?)?")
NETLIST_LINE = re.compile(r"netlist\s*:\s*(.+)", re.IGNORECASE)
EDGE_SLACK   = 0.05        # percentage points, edge_err_pct against edge_hz
RAMP_SHARE   = 1.5         # power-up plot span, multiples of the ramp and settling time

CORNER_COLOURS = {
    "tt":      "black",
    "ss_hot":  "tab:red",
    "ss_cold": "tab:blue",
    "ff_cold": "tab:green",
}

TUNING_HEADER = ["corner", "fe_mhz", "width", "code", "edge_hz", "edge_err_pct", "status"]
THD_HEADER    = ["corner", "fe_mhz", "amplitude_share", "frequency_share", "thd_pct", "status"]


class PlotError(Exception):
    pass


# ==============================================================================
# Limits
# ==============================================================================

@dataclass
class Limits:
    corners:  list
    settings: list
    rows:     dict


def read_limits(path=LIMITS):
    try:
        corners, rows = results_table.read_limits(path)
    except results_table.TableError as error:
        raise PlotError(str(error)) from None
    settings = sorted({value for row in rows for value in row.at.get(results_table.SETTING, [])})
    return Limits([corner.name for corner in corners], settings, {row.name: row for row in rows})


def setting_name(setting):
    return f"{setting:g} MHz"


# ==============================================================================
# Run folders
# ==============================================================================

@dataclass
class Run:
    folder:  Path
    command: str
    when:    str
    netlist: str

    def label(self):
        return f"{shown_path(self.folder)} ({self.command}), {self.when}"


def shown_path(path):
    """The path from the project's build folder on, or as given."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("build"):])
    return str(path)


def bench_folders(run, bench, limits, every_corner=True):
    """Each corner and setting's folder of a bench, samples left out."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise PlotError(f"{base}: no such run folder")

    found = {}
    for path in sorted(base.iterdir()):
        match = FOLDER.fullmatch(path.name)
        if not path.is_dir() or not match or match["corner"] not in limits.corners:
            continue
        found[(match["corner"], float(match["setting"]))] = path

    corners = limits.corners if every_corner else \
        [corner for corner in limits.corners if any(key[0] == corner for key in found)]
    if not corners:
        raise PlotError(f"{base}: no corner folder")
    missing = [f"{corner}_fe_mhz_{setting:g}" for corner in corners for setting in limits.settings
               if (corner, setting) not in found]
    if missing:
        raise PlotError(f"{base}: no folder {', '.join(missing)}")
    return {(corner, setting): found[(corner, setting)] for corner in corners for setting in limits.settings}


def cell_netlists(folder):
    """The cells of one run and whether each was extracted, from the headings of its cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None

    cells = {}
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        name = line.split()[1]
        heading = CELL_LINE.fullmatch(lines[index - 1]) if index else None
        if not heading or heading["cell"] != name:
            raise PlotError(f"{path}: subcircuit {name} has no heading that names it")
        cells[name] = bool(heading["extracted"])
    if not cells:
        raise PlotError(f"{path}: holds no subcircuit")
    return cells


def joined(names):
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_text(cells):
    extracted = [name for name, flag in cells.items() if flag]
    schematic = [name for name, flag in cells.items() if not flag]
    words = []
    if extracted:
        words.append(joined(extracted) + " extracted")
    if schematic:
        words.append(joined(schematic) + " schematic")
    return ", ".join(words)


def read_run(run, folders, config=CONFIG):
    """The run's command, date and netlists, which every one of its folders must share."""
    run = Path(run)
    netlists = {path: cell_netlists(path) for path in folders}
    kinds = {tuple(cells.items()) for cells in netlists.values()}
    if len(kinds) != 1:
        raise PlotError(f"{run}: its folders simulate different netlists")

    try:
        command = results_table.run_command(run / "spec" / "values.csv", config)
    except results_table.TableError:
        raise PlotError(f"{run}: not a run folder of {config}") from None
    values = run / "spec" / "values.csv"
    dated = values if values.is_file() else max(
        (item for path in folders for item in path.iterdir()), key=lambda item: item.stat().st_mtime)
    return Run(run, command, results_table.run_time(dated), netlist_text(next(iter(netlists.values()))))


def read_bench(folder, bench, names, keys):
    """A bench's table and meta, each error naming its file."""
    try:
        return (measure.read_table(Path(folder) / f"{bench}.txt", names),
                measure.read_meta(Path(folder) / "meta.txt", keys))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def check_edge(folder, meta, setting):
    if not math.isclose(meta["fe_hz"], setting * 1e6, rel_tol=1e-6):
        raise PlotError(f"{folder}/meta.txt: fe_hz is {meta['fe_hz']:g}, the folder's setting "
                        f"{setting:g} MHz")


# ==============================================================================
# Curves of a run
# ==============================================================================

@dataclass
class Curve:
    corner:  str
    setting: float
    x:       np.ndarray
    y:       np.ndarray
    note:    str = ""


def ac_curves(folders):
    curves = []
    for (corner, setting), folder in folders.items():
        table, meta = read_bench(folder, "ac", ("frequency", "h"), ("fe_hz",))
        check_edge(folder, meta, setting)
        try:
            gain = measure.relative_db(table["h"])
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/ac.txt: {error}") from None
        curves.append(Curve(corner, setting, table["frequency"] / meta["fe_hz"], gain))
    return curves


def noise_curves(folders):
    curves = []
    for (corner, setting), folder in folders.items():
        table, meta = read_bench(folder, "noise", ("frequency", "inoise_spectrum"), ("fe_hz", "ib_a"))
        check_edge(folder, meta, setting)
        density = table["inoise_spectrum"]
        if np.any(density <= 0):
            raise PlotError(f"{folder}/noise.txt: inoise_spectrum is not positive everywhere")
        curves.append(Curve(corner, setting, table["frequency"], density))
    return curves


def psr_curves(folders):
    curves = []
    for (corner, setting), folder in folders.items():
        table, meta = read_bench(folder, "psr", ("frequency", "hs", "hv"), ("fe_hz", "ib_a", "vac_v"))
        check_edge(folder, meta, setting)
        try:
            margin = measure.psr_margin_db(table["hs"], table["hv"], meta["ib_a"], meta["vac_v"])
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/psr.txt: {error}") from None
        curves.append(Curve(corner, setting, table["frequency"] / meta["fe_hz"], margin))
    return curves


def powerup_curves(folders):
    curves = []
    for (corner, setting), folder in folders.items():
        table, meta = read_bench(folder, "powerup", ("time", "iout"), ("t_ramp_s", "t_end_s"))
        try:
            with np.errstate(divide="raise", invalid="raise"):
                peak, settle = measure.powerup_figures(table["time"], table["iout"], meta["t_ramp_s"],
                                                       meta["t_end_s"])
        except (measure.MeasureError, ArithmeticError) as error:
            raise PlotError(f"{folder}/powerup.txt: {error}") from None

        span = RAMP_SHARE * (meta["t_ramp_s"] + settle * 1e-6)
        shown = table["time"] <= max(span, 2 * meta["t_ramp_s"])
        note = (f"ramp {meta['t_ramp_s'] * 1e6:.3g} us\npeak {peak:.3g} x bias\n"
                f"settled {settle:.3g} us\nafter the ramp")
        curves.append(Curve(corner, setting, table["time"][shown] * 1e6, table["iout"][shown] * 1e6, note))
    return curves


# ==============================================================================
# Sweep files
# ==============================================================================

@dataclass
class Sweep:
    path:     Path
    comments: list
    rows:     list
    failed:   list = field(default_factory=list)

    def when(self):
        for line in self.comments:
            match = STAMP.search(line)
            if match:
                utc = "UTC" if match[3] or "UTC" in line else ""
                return " ".join(part for part in (match[1], match[2], utc) if part)
        raise PlotError(f"{self.path}: no '#' line gives the date of its run")

    def label(self):
        return f"{shown_sweep(self.path)}, {self.when()}"

    def netlist(self, default):
        """The file's own netlist line, if it has one."""
        for line in self.comments:
            match = NETLIST_LINE.fullmatch(line)
            if match:
                return match[1]
        return default

    def lines(self, default):
        lines = [self.label(), self.netlist(default)]
        if self.failed:
            lines.append(f"{len(self.failed)} of {len(self.rows) + len(self.failed)} points failed "
                         f"and are not drawn")
        return lines


def shown_sweep(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(text, path, line, name, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise PlotError(f"{path}: line {line} holds {text!r} as {name}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: line {line} holds {text!r} as {name}, not a finite number")
    return value


def read_sweep(path, header, figures, limits, words=()):
    """Rows of a sweep file. A row whose status is not ok keeps its keys and loses its figures."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None

    comments, lines = [], []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
        elif line.strip():
            lines.append((index, line))
    if not lines:
        raise PlotError(f"{path}: no header line")
    if next(csv.reader([lines[0][1]])) != header:
        raise PlotError(f"{path}: header is {lines[0][1]!r}, expected {','.join(header)!r}")
    for word in words:
        if not any(word in line.lower() for line in comments):
            raise PlotError(f"{path}: no '#' line says that it comes from the {word}")

    sweep = Sweep(path, comments, [])
    for line, text in lines[1:]:
        fields = next(csv.reader([text]))
        if len(fields) != len(header):
            raise PlotError(f"{path}: line {line} has {len(fields)} fields, {len(header)} expected")
        row = dict(zip(header, fields))
        if row["corner"] not in limits.corners:
            raise PlotError(f"{path}: line {line} names corner {row['corner']!r}, which the limits lack")
        row["fe_mhz"] = number(row["fe_mhz"], path, line, "fe_mhz")
        if row["fe_mhz"] not in limits.settings:
            raise PlotError(f"{path}: line {line} is at {row['fe_mhz']:g} MHz, no setting of the limits")
        row["line"] = line

        if row["status"] != "ok":
            sweep.failed.append(row)
            continue
        for name, integer in figures:
            row[name] = number(row[name], path, line, name, integer)
        sweep.rows.append(row)

    if not sweep.rows:
        raise PlotError(f"{path}: no row with status ok")
    missing = [f"{corner} {setting_name(setting)}" for corner in limits.corners for setting in limits.settings
               if not any(row["corner"] == corner and row["fe_mhz"] == setting
                          for row in sweep.rows + sweep.failed)]
    if missing:
        raise PlotError(f"{path}: no row at {', '.join(missing)}")
    return sweep


def failed_count(sweep, corner, setting):
    return sum(row["corner"] == corner and row["fe_mhz"] == setting for row in sweep.failed)


def failed_note(count):
    return f", {count} failed" if count else ""


def read_tuning(path, limits):
    sweep = read_sweep(path, TUNING_HEADER,
                       [("width", True), ("code", True), ("edge_hz", False), ("edge_err_pct", False)],
                       limits, words=("extracted",))
    seen = set()
    for row in sweep.rows:
        key = (row["corner"], row["fe_mhz"], row["code"])
        if key in seen:
            raise PlotError(f"{path}: line {row['line']} repeats code {row['code']} at "
                            f"{row['corner']} {setting_name(row['fe_mhz'])}")
        seen.add(key)
        if not 0 <= row["code"] <= 63 or row["width"] not in (0, 1, 2, 3):
            raise PlotError(f"{path}: line {row['line']} has code {row['code']} or width {row['width']} "
                            f"out of range")
        if row["edge_hz"] <= 0:
            raise PlotError(f"{path}: line {row['line']} gives an edge of {row['edge_hz']:g} Hz")
        error = 100 * (row["edge_hz"] / (row["fe_mhz"] * 1e6) - 1)
        if abs(error - row["edge_err_pct"]) > EDGE_SLACK:
            raise PlotError(f"{path}: line {row['line']} gives edge_err_pct {row['edge_err_pct']:g}, "
                            f"its edge_hz {error:.4g}")
    return sweep


def tuning_curves(sweep, limits):
    curves = []
    for corner in limits.corners:
        for setting in limits.settings:
            rows = sorted((row for row in sweep.rows if row["corner"] == corner and row["fe_mhz"] == setting),
                          key=lambda row: row["code"])
            widths = sorted({row["width"] for row in rows})
            if len(widths) > 1:
                raise PlotError(f"{sweep.path}: {corner} {setting_name(setting)} mixes width levels")
            note = (f"width {widths[0]}" if widths else "no code ran") + \
                failed_note(failed_count(sweep, corner, setting))
            curves.append(Curve(corner, setting, np.array([row["code"] for row in rows], dtype=float),
                                np.array([row["edge_err_pct"] for row in rows]), note))
    return curves


def read_thd(path, limits):
    sweep = read_sweep(path, THD_HEADER,
                       [("amplitude_share", False), ("frequency_share", False), ("thd_pct", False)],
                       limits, words=("model",))
    for row in sweep.rows:
        if row["amplitude_share"] <= 0 or row["frequency_share"] <= 0 or row["thd_pct"] < 0:
            raise PlotError(f"{path}: line {row['line']} has a share or THD out of range")
    return sweep


def nearest(values, target):
    return min(values, key=lambda value: (abs(math.log(value / target)), value))


def thd_curves(sweep, limits):
    """THD against amplitude at the frequency share nearest a third, and against frequency at the
    amplitude share nearest full scale."""
    frequency_share = nearest({row["frequency_share"] for row in sweep.rows}, 1 / 3)
    amplitude_share = nearest({row["amplitude_share"] for row in sweep.rows}, 1.0)

    panels = {"amplitude": [], "frequency": []}
    for corner in limits.corners:
        for setting in limits.settings:
            rows = [row for row in sweep.rows if row["corner"] == corner and row["fe_mhz"] == setting]
            for panel, fixed, fixed_value, swept in (
                    ("amplitude", "frequency_share", frequency_share, "amplitude_share"),
                    ("frequency", "amplitude_share", amplitude_share, "frequency_share")):
                chosen = sorted((row for row in rows if row[fixed] == fixed_value),
                                key=lambda row: row[swept])
                keys = [row[swept] for row in chosen]
                if len(set(keys)) != len(keys):
                    raise PlotError(f"{sweep.path}: {corner} {setting_name(setting)} repeats a point")
                panels[panel].append(Curve(corner, setting, np.array(keys),
                                           np.array([row["thd_pct"] for row in chosen])))
    return panels, frequency_share, amplitude_share


# ==============================================================================
# Drawing
# ==============================================================================

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; make datasheet-plots installs it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def figure_with(plt, panels, title, lines, sharey=True):
    figure, axes = plt.subplots(1, panels, figsize=SIZE_IN, dpi=DPI, sharey=sharey, squeeze=False)
    figure.suptitle(title, fontsize=10, y=0.985)
    figure.text(0.5, 0.925, "\n".join(lines), ha="center", va="top", fontsize=7, color="0.25")
    return figure, axes[0]


def top_legend(figure, axis):
    """One legend row under the titles, clear of every curve."""
    handles, labels = axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(labels), bbox_to_anchor=(0.5, 0.865),
                  frameon=False, handlelength=1.5, columnspacing=1.2)
    return 0.82


def finish(figure, path, top=0.87):
    figure.tight_layout(rect=(0, 0, 1, top))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    figure.clear()
    return path


def corner_lines(axis, curves, setting, style="-", **options):
    for curve in curves:
        if curve.setting == setting:
            label = curve.corner + (f", {curve.note}" if curve.note else "")
            axis.plot(curve.x, curve.y, style, color=CORNER_COLOURS.get(curve.corner, "tab:gray"),
                      linewidth=1.0, label=label, **options)


def plot_ac(plt, curves, run, limits, path):
    figure, axes = figure_with(plt, 2, "Relative gain after trim, every corner",
                               [run.label(), run.netlist])
    rejection = [row for name, row in limits.rows.items()
                 if name.startswith("rejection_") and not row.stretch and not row.samples]
    for axis, setting in zip(axes, limits.settings):
        corner_lines(axis, curves, setting)
        floor = -min(row.minimum for row in rejection)
        axis.plot([measure.REJECTION_LOW, measure.REJECTION_HIGH], [floor, floor], "--", color="tab:orange",
                  linewidth=1.2, label="rejection limit")
        axis.set_xscale("log")
        axis.set_xlim(1e-2, 20)
        axis.set_ylim(-90, 5)
        axis.set_xlabel("frequency / fe")
        axis.set_title(f"{setting_name(setting)} setting")
        axis.grid(True, which="both", linewidth=0.3)

        # passband on a scale that shows the ripple
        inset = axis.inset_axes([0.08, 0.07, 0.5, 0.4])
        corner_lines(inset, curves, setting)
        inset.set_xlim(0, 1.1)
        inset.set_ylim(-3.5, 1)
        inset.tick_params(labelsize=6)
        inset.grid(True, linewidth=0.3)
    axes[0].set_ylabel("gain against the lowest point (dB)")
    return finish(figure, path, top_legend(figure, axes[0]))


def plot_noise(plt, curves, run, limits, path):
    figure, axes = figure_with(plt, 2, "Input-referred noise current density after trim",
                               [run.label(), run.netlist + ", from .noise"], sharey=False)
    for axis, setting in zip(axes, limits.settings):
        for curve in curves:
            if curve.setting == setting:
                axis.loglog(curve.x, curve.y * 1e12, color=CORNER_COLOURS.get(curve.corner, "tab:gray"),
                            linewidth=1.0, label=curve.corner)
        plain = plt.matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}")
        axis.yaxis.set_major_formatter(plain)
        axis.yaxis.set_minor_formatter(plain)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(f"{setting_name(setting)} setting")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("noise (pA/sqrt(Hz))")
    return finish(figure, path, top_legend(figure, axes[0]))


def plot_psr(plt, curves, run, limits, path):
    rows = [row for row in limits.rows.values() if row.name.startswith("psr_")]
    binding = max(row.minimum for row in rows if not row.stretch)
    stretch = max((row.minimum for row in rows if row.stretch), default=None)
    figure, axes = figure_with(plt, 2, "Supply rejection: full scale over input-referred ripple of 10 mV",
                               [run.label(), run.netlist])
    for axis, setting in zip(axes, limits.settings):
        corner_lines(axis, curves, setting)
        axis.axhline(binding, linestyle="--", color="tab:orange", linewidth=1.2, label="limit")
        if stretch is not None:
            axis.axhline(stretch, linestyle=":", color="tab:orange", linewidth=1.2, label="stretch")
        axis.set_xscale("log")
        axis.set_xlabel("frequency / fe")
        axis.set_title(f"{setting_name(setting)} setting")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("supply rejection (dB)")
    return finish(figure, path, top_legend(figure, axes[0]))


def plot_powerup(plt, curves, run, limits, path):
    figure, axes = figure_with(plt, 2, "Output current from a supply ramp at the trimmed code",
                               [run.label(), run.netlist], sharey=False)
    for axis, setting in zip(axes, limits.settings):
        for curve in curves:
            if curve.setting == setting:
                axis.plot(curve.x, curve.y, color=CORNER_COLOURS.get(curve.corner, "tab:gray"),
                          linewidth=1.0, label=curve.corner)
                axis.text(0.97, 0.04, curve.note, transform=axis.transAxes, ha="right", va="bottom",
                          fontsize=7, bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})
        axis.set_xlabel("time (us)")
        axis.set_title(f"{setting_name(setting)} setting")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("iout (uA)")
    axes[0].legend(loc="upper left")
    return finish(figure, path)


def plot_tuning(plt, curves, sweep, limits, path):
    edge_rows = [row for name, row in limits.rows.items() if name.startswith("edge_")]
    figure, axes = figure_with(plt, 2, "Passband edge against the tuning code",
                               sweep.lines("core extracted, bias and tune_dac schematic"))
    for axis, setting in zip(axes, limits.settings):
        corner_lines(axis, curves, setting, style=".-", markersize=2)
        axis.axhspan(min(row.minimum for row in edge_rows), max(row.maximum for row in edge_rows),
                     color="tab:orange", alpha=0.2, label="trim limit")
        axis.set_xlabel("code")
        axis.set_xlim(0, 63)
        axis.set_title(f"{setting_name(setting)} setting")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("edge against target (%)")
    for axis in axes:
        axis.legend(loc="upper left")
    return finish(figure, path)


def plot_thd(plt, panels, frequency_share, amplitude_share, sweep, limits, path):
    limit = min(row.maximum for name, row in limits.rows.items() if name.startswith("thd_"))
    figure, axes = figure_with(plt, 2, "THD of the Verilog-A model, solid 2 MHz, dashed 20 MHz",
                               sweep.lines("Verilog-A model with block parameters of each corner"))
    for axis, (panel, curves) in zip(axes, panels.items()):
        for setting, style in zip(limits.settings, ("-", "--")):
            for curve in curves:
                if curve.setting == setting:
                    axis.plot(curve.x, curve.y, style, marker=".", markersize=3, linewidth=1.0,
                              color=CORNER_COLOURS.get(curve.corner, "tab:gray"),
                              label=curve.corner if setting == limits.settings[0] else None)
        axis.axhline(limit, linestyle="--", color="tab:orange", linewidth=1.2, label="limit")
        axis.grid(True, linewidth=0.3)
    axes[0].set_xlabel("amplitude / full scale")
    axes[0].set_title(f"tone at {frequency_share:.3g} fe")
    axes[1].set_xlabel("tone frequency / fe")
    axes[1].set_title(f"amplitude {amplitude_share:.3g} x full scale")
    axes[0].set_ylabel("THD (%)")
    axes[0].legend(loc="upper left")
    return finish(figure, path)


# ==============================================================================
# Command line
# ==============================================================================

PLOT_NAMES = ("ac_response", "noise", "psr", "powerup", "tuning", "thd_model")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PlotError(message)


def gather(args, limits):
    """Every input of the chosen plots, read before any is drawn."""
    work = {}
    for name, bench, reader in (("ac_response", "ac", ac_curves), ("noise", "noise", noise_curves),
                                ("psr", "psr", psr_curves)):
        if name in args.only:
            folders = bench_folders(args.run, bench, limits)
            work[name] = (reader(folders), read_run(args.run, folders.values()))
    if "powerup" in args.only:
        folders = bench_folders(args.powerup, "powerup", limits, every_corner=False)
        work["powerup"] = (powerup_curves(folders), read_run(args.powerup, folders.values()))
    if "tuning" in args.only:
        sweep = read_tuning(Path(args.sweeps) / "tuning.csv", limits)
        work["tuning"] = (tuning_curves(sweep, limits), sweep)
    if "thd_model" in args.only:
        sweep = read_thd(Path(args.sweeps) / "thd_model.csv", limits)
        work["thd_model"] = (thd_curves(sweep, limits), sweep)
    return work


def draw(work, limits, out):
    plt = pyplot()
    written = []
    for name, (curves, source) in work.items():
        path = Path(out) / f"{name}.png"
        if name == "ac_response":
            written.append(plot_ac(plt, curves, source, limits, path))
        elif name == "noise":
            written.append(plot_noise(plt, curves, source, limits, path))
        elif name == "psr":
            written.append(plot_psr(plt, curves, source, limits, path))
        elif name == "powerup":
            written.append(plot_powerup(plt, curves, source, limits, path))
        elif name == "tuning":
            written.append(plot_tuning(plt, curves, source, limits, path))
        else:
            panels, frequency_share, amplitude_share = curves
            written.append(plot_thd(plt, panels, frequency_share, amplitude_share, source, limits, path))
        plt.close("all")
    return written


def main(argv=None):
    parser = Parser(prog="scripts/plot_datasheet.py",
                    description="Draw the datasheet's plots from a sign-off run and the sweep files.")
    parser.add_argument("run", help="folder of a whole signoff run, such as build/signoff/hagladder")
    parser.add_argument("--powerup", default="build/signoff/hagladder.sim.powerup",
                        help="folder of a signoff sim of the powerup bench")
    parser.add_argument("--sweeps", default=str(SWEEPS), help="folder of tuning.csv and thd_model.csv")
    parser.add_argument("--out", default=str(PLOTS))
    parser.add_argument("--only", nargs="+", choices=PLOT_NAMES, default=list(PLOT_NAMES))

    try:
        args = parser.parse_args(argv)
        limits = read_limits()
        work = gather(args, limits)
        written = draw(work, limits, args.out)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plot_datasheet: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
