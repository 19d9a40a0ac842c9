# ==============================================================================
# model.py   Verilog-A core model, its runs and ideal parameters
# ==============================================================================

import argparse
import itertools
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hagladder import measure, synth

# ==============================================================================
# Constants
# ==============================================================================

ROOT         = Path(__file__).resolve().parents[1]
MODEL_DIR    = ROOT / "model"
CORE_NETLIST = MODEL_DIR / "core.sp"
MODULES      = ("lossy_int", "lossless_int", "splitter")

# block of the signed table, its parameter prefix and its node in the deck
BLOCKS = {
    "INT1": ("int1", "iin"),
    "INT2": ("int2", "xcore.n2"),
    "INT3": ("int3", "xcore.n3"),
    "INT4": ("int4", "xcore.n4"),
    "INT5": ("int5", "xcore.n5"),
    "S1":   ("s1",   "xcore.s1"),
    "S3":   ("s3",   "xcore.s3"),
    "S5":   ("s5",   "xcore.s5"),
}
ELECTRICAL = ("beta", "vt", "ib", "c", "gout", "tau", "cs", "gs")
LOSSLESS   = ("INT2", "INT3", "INT4")

# divided links of the signed table and the splitter parameters that make them
K_OUTPUTS = {
    ("S1", "S3"):   "s1_m1",
    ("S3", "S1"):   "s3_m1",
    ("S3", "INT1"): "s3_m2",
    ("S3", "S5"):   "s3_m3",
    ("S3", "INT5"): "s3_m4",
    ("S5", "S3"):   "s5_m1",
}
# nodes of core_model, in the order of its coupling capacitors
NODES = ("iin", "n2", "n3", "n4", "n5", "s1", "s3", "s5")

OUTPUT_WIDTH = 2               # S5's output copy, so the passband gain is one

PARAMETERS = (
    tuple(f"{prefix}_{name}" for prefix, _ in BLOCKS.values() for name in ELECTRICAL)
    + tuple(f"{BLOCKS[block][0]}_loss" for block in LOSSLESS)
    + tuple(K_OUTPUTS.values())
    + ("s1_ntot", "s3_ntot", "s5_ntot", "s5_w2", "s1_tauk", "s3_tauk", "s5_tauk")
    + tuple(f"cc_{first}_{second}" for first, second in itertools.combinations(NODES, 2))
)

IDEAL_THRESHOLD_V = 0.4
IDEAL_OVERDRIVE_V = 0.2        # the cells' design overdrive
SPLITTER_POLE     = 1e4        # ideal splitter pole, multiples of the edge

AC_LOW            = 1e-3       # sweep ends, multiples of the edge
AC_HIGH           = 20.0
AC_PER_DECADE     = 400
TIMEOUT_S         = 600
TRAN_PER_PERIOD   = 400        # largest transient step, per period of the tone

PRINT_LINE        = re.compile(rf"\s*v\(([\w.]+)\)\s*=\s*({measure.NUMBER})\s*")


class ModelError(Exception):
    pass


# ==============================================================================
# Compile
# ==============================================================================

def compile_models(folder, openvaf="openvaf", sources=MODEL_DIR):
    """Compile every module of sources into folder/NAME.osdi."""
    program = shutil.which(openvaf)
    if program is None:
        raise ModelError(f"{openvaf} is not on PATH; the Verilog-A model needs OpenVAF")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = {}
    for module in MODULES:
        source, target = Path(sources) / f"{module}.va", folder / f"{module}.osdi"
        target.unlink(missing_ok=True)
        result = subprocess.run([program, str(source), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            message = (result.stderr or result.stdout).strip()
            raise ModelError(f"openvaf failed on {source.name} (exit {result.returncode}): {message}")
        compiled[module] = target
    return compiled


def osdi_files(folder):
    folder = Path(folder).resolve()
    files = [folder / f"{module}.osdi" for module in MODULES]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"{folder}: no {', '.join(missing)}; compile the model first (make model)")
    return files


# ==============================================================================
# Ideal parameters
# ==============================================================================

def ideal_parameters(gm, fe, ratios="exact", overdrive=IDEAL_OVERDRIVE_V, threshold=IDEAL_THRESHOLD_V):
    """Parameters that make the model the signed graph at edge fe.

    ratios "exact" gives each k output its ratio from the table (ntot 1),
    "units" the unit counts of the cells.
    """
    if gm <= 0 or fe <= 0 or overdrive <= 0:
        raise ModelError("gm, fe and the overdrive must be positive")
    if ratios not in ("exact", "units"):
        raise ModelError(f"ratios must be 'exact' or 'units', not {ratios!r}")

    parameters = {}
    for block, (prefix, _) in BLOCKS.items():
        g = synth.find(synth.TABLE, block).g
        capacitance = (g if g is not None else 1 / SPLITTER_POLE) * gm / (2 * math.pi * fe)
        parameters |= {
            f"{prefix}_beta": gm / overdrive,
            f"{prefix}_vt":   threshold,
            f"{prefix}_ib":   gm * overdrive / 2,
            f"{prefix}_c":    capacitance,
            f"{prefix}_gout": 0.0,
            f"{prefix}_tau":  0.0,
            f"{prefix}_cs":   0.0,
            f"{prefix}_gs":   1.0,
        }
    parameters |= {f"{BLOCKS[block][0]}_loss": 0.0 for block in LOSSLESS}

    # k outputs
    counts = synth.unit_counts()
    if set(counts) != set(K_OUTPUTS):
        raise ModelError(f"divided links {sorted(counts)} do not match the model's k outputs")
    for link, name in K_OUTPUTS.items():
        units, total, ratio, _ = counts[link]
        splitter = name.split("_")[0]
        parameters[name] = ratio if ratios == "exact" else units
        parameters[f"{splitter}_ntot"] = 1 if ratios == "exact" else total
    parameters["s5_w2"] = OUTPUT_WIDTH
    parameters |= {"s1_tauk": 0.0, "s3_tauk": 0.0, "s5_tauk": 0.0}
    parameters |= {f"cc_{first}_{second}": 0.0 for first, second in itertools.combinations(NODES, 2)}
    return parameters


def quiescent_voltage(parameters, block):
    prefix = BLOCKS[block][0]
    beta, ib = parameters[f"{prefix}_beta"], parameters[f"{prefix}_ib"]
    return parameters[f"{prefix}_vt"] + math.sqrt(2 * ib / beta)


# ==============================================================================
# Deck
# ==============================================================================

@dataclass(frozen=True)
class Sine:
    amplitude_a: float
    frequency_hz: float
    periods: int


def check_parameters(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise ModelError(f"parameters missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")
    bad = [name for name, value in parameters.items()
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise ModelError(f"parameters not finite numbers: {', '.join(bad)}")


def write_deck(folder, parameters, fe, osdi_folder, transient=None, netlist=CORE_NETLIST):
    check_parameters(parameters)
    if fe <= 0:
        raise ModelError("fe must be positive")
    files = osdi_files(osdi_folder)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ModelError(f"{netlist}: no such netlist")

    source = "iin 0 iin dc 0 ac 1"
    if transient is not None:
        if transient.amplitude_a <= 0 or transient.frequency_hz <= 0 or transient.periods < 1:
            raise ModelError("the sine needs a positive amplitude, frequency and period count")
        source += f" sin(0 {transient.amplitude_a:.12g} {transient.frequency_hz:.12g})"

    instance = ["xcore iin iout core_model"]
    instance += [f"+ {name}={parameters[name]:.12g}" for name in PARAMETERS]
    nodes = " ".join(f"v({node})" for _, node in BLOCKS.values())
    lines = [
        "hagladder core model",
        f".include {netlist}",
        "",
        source,
        *instance,
        "vout iout 0 dc 0",
        "",
        "* Each node starts at its rest voltage and the operating point is solved",
        "* tightly, because the square law gives no conductance at 0 V and a loose",
        "* node voltage moves every gm.",
        ".nodeset " + " ".join(f"v({node})={quiescent_voltage(parameters, block):.12g}"
                               for block, (_, node) in BLOCKS.items()),
        ".options reltol=1e-6 vntol=1e-12 abstol=1e-18",
        "",
        ".control",
        "pre_set num_threads=1",
        *(f"pre_osdi {path}" for path in files),
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "",
        "op",
        f"print {nodes} > op.txt",
        "",
        f"ac dec {AC_PER_DECADE} {AC_LOW * fe:.12g} {AC_HIGH * fe:.12g}",
        "let h = i(vout)",
        "wrdata ac.txt h",
    ]
    if transient is not None:
        period = 1 / transient.frequency_hz
        step = period / TRAN_PER_PERIOD
        lines += [
            "",
            f"tran {step:.12g} {transient.periods * period:.12g} 0 {step:.12g}",
            "let iout = i(vout)",
            "wrdata tran.txt iout",
        ]
    lines += [".endc", ".end", ""]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model.sp"
    deck.write_text("\n".join(lines))
    return deck


# ==============================================================================
# Run and read
# ==============================================================================

@dataclass
class Result:
    frequency: np.ndarray
    h: np.ndarray
    figures: dict
    node_voltages: dict
    time: np.ndarray | None = None
    iout: np.ndarray | None = None


def read_operating_point(path):
    voltages = {}
    for number, line in measure.read_lines(path):
        match = PRINT_LINE.fullmatch(line)
        if not match:
            raise ModelError(f"{path}: line {number} is not 'v(node) = number': {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number} is not finite")
        voltages[match.group(1).lower()] = value

    node_voltages = {}
    for block, (_, node) in BLOCKS.items():
        if node not in voltages:
            raise ModelError(f"{path}: no voltage of {node}")
        node_voltages[block] = voltages[node]
    return node_voltages


def read_results(folder, fe, transient=False):
    folder = Path(folder)
    try:
        node_voltages = read_operating_point(folder / "op.txt")
        table = measure.read_table(folder / "ac.txt", ("frequency", "h"))
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures = measure.ac_bench(table, {"fe_hz": fe})
        result = Result(table["frequency"], table["h"], figures, node_voltages)
        if transient:
            record = measure.read_table(folder / "tran.txt", ("time", "iout"))
            result.time, result.iout = record["time"], record["iout"]
    except (measure.MeasureError, ArithmeticError) as error:
        raise ModelError(f"{folder}: {error}") from None
    return result


def simulate(folder, parameters, fe, osdi_folder, transient=None, netlist=CORE_NETLIST):
    """Run the core model in folder; AC always, the transient when a Sine is given."""
    folder = Path(folder)
    deck = write_deck(folder, parameters, fe, osdi_folder, transient, netlist)
    for name in ("op.txt", "ac.txt", "tran.txt", "ngspice.log"):
        (folder / name).unlink(missing_ok=True)

    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on PATH")
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice ran past {TIMEOUT_S} s on {deck}") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}): "
                         f"{'; '.join(errors[:3]) or 'see ngspice.log'}")

    # ngspice falls back to a transient when the operating point fails, and says so only in a note
    if "transient op" in text.lower():
        raise ModelError(f"{deck}: no operating point, ngspice fell back to a transient")
    return read_results(folder, fe, transient is not None)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagladder.model",
                                     description="Compile the Verilog-A model, or print its ideal response.")
    parser.add_argument("folder", help="folder for the .osdi files and the run")
    parser.add_argument("--ideal", type=synth.positive, metavar="HZ",
                        help="also simulate the ideal model with this edge")
    parser.add_argument("--gm", type=synth.positive, default=0.729e-3, metavar="SIEMENS")
    parser.add_argument("--ratios", choices=("exact", "units"), default="exact")
    args = parser.parse_args(argv)

    try:
        compile_models(args.folder)
        if args.ideal:
            parameters = ideal_parameters(args.gm, args.ideal, args.ratios)
            result = simulate(Path(args.folder) / "ideal", parameters, args.ideal, args.folder)
            for name, value in result.figures.items():
                print(f"{name} = {value:.6g}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
