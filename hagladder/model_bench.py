# ==============================================================================
# model_bench.py   block parameters from the transistors, then the model
# ==============================================================================

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hagladder import measure, model, synth

# ==============================================================================
# Constants
# ==============================================================================

# Node of each block in spice/core.sp, named as in the model's core, in the
# order of the admittance matrix
NODES = {block: node.split(".")[-1] for block, (_, node) in model.BLOCKS.items()}

# loss fan parameter of each lossless integrator on the .subckt core line
FAN_PARAMETERS = {"INT2": "n2fan", "INT3": "n3fan", "INT4": "n4fan"}
MIM_BLOCKS = ("INT1", "INT2", "INT3", "INT4", "INT5")

# Share of a full copy that the loss copy carries at each setting. Its parts
# of 0.5 and 0.7 um against the integrator's 1.12 and 1.68 um and its range
# units of 1.75 um against 2.8 um give 0.417 to 0.446 of a copy at 2 MHz and
# 0.603 to 0.612 at 20 MHz over the width levels, by width.
LOSS_SHARE = {2: 0.43, 20: 0.605}

MIDDLE_SHARE = 1e-4         # least change over the band that a middle node explains
FIT_LOW    = 0.1           # fit band of the node admittances, share of fe
FIT_HIGH   = 1.0
FIT_POINTS = 10            # a decade
SWEEP_LOW  = 1e-3          # response sweep, share of fe
SWEEP_HIGH = 20.0
TIMEOUT_S  = 1800


class BenchError(Exception):
    pass


# ==============================================================================
# Links of the signal-flow graph
# ==============================================================================

def links():
    """(source, destination, ratio) of every sink between two core nodes.

    The divided ratios are the unit counts of synth.unit_counts(), as the
    splitters draw them. Links to the ports are left out: the input drives
    INT1's node, which is a core node, and S5's output copy leaves the core.
    """
    counts = synth.unit_counts()
    result = []
    for source in synth.blocks():
        for link in source.outputs:
            if link.destination not in NODES:
                continue
            if link.ratio == 1.0:
                ratio = 1.0
            else:
                m, n = counts[source.name, link.destination][:2]
                ratio = m / n
            result.append((source.name, link.destination, ratio))
    return result


def read_core(core_path):
    """Text of spice/core.sp."""
    try:
        text = Path(core_path).read_text()
    except OSError as error:
        raise BenchError(f"{core_path}: cannot be read ({error.strerror})") from None
    return text


def read_fans(core_path):
    """Loss fan counts from the .subckt line of spice/core.sp."""
    text = read_core(core_path)

    header = re.search(r"^\.subckt\s+core\b(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not header:
        raise BenchError(f"{core_path}: no .subckt core line")
    fans = {}
    for block, name in FAN_PARAMETERS.items():
        match = re.search(rf"\b{name}\s*=\s*(\d+)\b", header.group(1))
        if not match:
            raise BenchError(f"{core_path}: no {name} on the .subckt core line")
        fans[block] = int(match.group(1))
        if fans[block] < 1:
            raise BenchError(f"{core_path}: {name} = {fans[block]}")
    return fans


def read_capacitors(core_path):
    """MIM units on each integrator's node, from the capacitor lines of spice/core.sp."""
    text = read_core(core_path)

    units = {}
    for node, count in re.findall(r"^x\w+\s+(\w+)\s+vss\s+sky130_fd_pr__cap_mim_m3_1\b.*?\bm=(\S+)",
                                  text, re.MULTILINE):
        if not count.isdigit() or int(count) < 1:
            raise BenchError(f"{core_path}: capacitor on {node} has m = {count}")
        units[node] = units.get(node, 0) + int(count)
    result = {}
    for block in MIM_BLOCKS:
        if NODES[block] not in units:
            raise BenchError(f"{core_path}: no capacitor on {NODES[block]}, the node of {block}")
        result[block] = units[NODES[block]]
    return result


def self_share(block, fe_mhz, fans):
    """Share of a block's own state that returns to its node."""
    if block in fans:
        return LOSS_SHARE[fe_mhz] / fans[block]
    return 1.0


# ==============================================================================
# Block parameters
# ==============================================================================

def admittance(frequency, responses):
    """Node admittance matrices from one injection a node.

    responses[j] holds the node voltages (frequency x node) for a unit current
    into node j, so at each frequency Z[:, j] = responses[j] and Y = Z^-1.
    """
    names = list(NODES)
    if sorted(responses) != sorted(names):
        raise BenchError(f"injections at {sorted(responses)}, {sorted(names)} needed")
    points = len(frequency)
    z = np.zeros((points, len(names), len(names)), dtype=complex)
    for column, name in enumerate(names):
        voltages = np.asarray(responses[name])
        if voltages.shape != (points, len(names)):
            raise BenchError(f"injection at {name}: {voltages.shape} values, {(points, len(names))} needed")
        z[:, :, column] = voltages
    try:
        return np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise BenchError("the node impedance matrix is singular") from None


def block_parameters(frequency, y, fe_hz, fe_mhz, fans, c_unit, mim_units):
    """gm, capacitances, conductances and divided ratios of each block.

    gm comes from the block's plain copies, Y[destination, source] = gm, and
    each divided copy's ratio from its own coupling over that gm, because the
    drawn fans do not divide exactly as their unit counts. The admittance
    between two nodes is a coupling capacitance. The node's own admittance,
    less those couplings, is fitted as G + j omega C over the band, and the
    output conductance is what G holds beyond the block's own return of its
    state.
    """
    names = list(NODES)
    index = {name: i for i, name in enumerate(names)}
    omega = 2 * math.pi * np.asarray(frequency)
    ratios = {(source, destination): ratio for source, destination, ratio in links()}

    def entry_of(destination, source):
        return y[:, index[destination], index[source]]

    def fitted_capacitance(values):
        return float(-np.dot(values.imag, omega) / np.dot(omega, omega))

    def lag(source, destination, coupling):
        forward = entry_of(destination, source)
        return (fitted_capacitance(forward) - coupling) / float(forward.real.mean())

    # one-way links first: the reverse entry is the coupling alone
    couplings, lags, both_ways = {}, {}, []
    for first, second in itertools.combinations(names, 2):
        forward, backward = (first, second) in ratios, (second, first) in ratios
        if forward and backward:
            both_ways.append((first, second))
            continue
        if forward:
            couplings[first, second] = fitted_capacitance(entry_of(first, second))
            lags[first, second] = lag(first, second, couplings[first, second])
        elif backward:
            couplings[first, second] = fitted_capacitance(entry_of(second, first))
            lags[second, first] = lag(second, first, couplings[first, second])
        else:
            couplings[first, second] = (fitted_capacitance(entry_of(first, second))
                                        + fitted_capacitance(entry_of(second, first))) / 2

    def mean_lag(block, divided):
        found = [value for (source, destination), value in lags.items()
                 if source == block and (ratios[source, destination] != 1.0) == divided]
        return float(np.mean(found)) if found else None

    # two-way divided links: the side with one-way links gives its lag
    for first, second in both_ways:
        known = [block for block in (first, second) if mean_lag(block, True) is not None]
        if not known:
            raise BenchError(f"{first} and {second} link both ways and neither has a one-way divided link")
        source = known[0]
        other = second if source == first else first
        through = entry_of(other, source)
        couplings[first, second] = fitted_capacitance(through) - float(through.real.mean()) * mean_lag(source, True)
        lags[source, other] = mean_lag(source, True)
        lags[other, source] = lag(other, source, couplings[first, second])

    parameters = {}
    for name in names:
        outgoing = [(destination, ratio) for source, destination, ratio in links() if source == name]
        plain = [destination for destination, ratio in outgoing if ratio == 1.0]
        if not plain:
            raise BenchError(f"{name} has no plain copy on a core node")
        gm = float(np.mean([y[:, index[destination], index[name]].real.mean() for destination in plain]))
        if not gm > 0:
            raise BenchError(f"{name}: gm {gm:.4g} S from its copies is not positive")
        divided = {destination: float(y[:, index[destination], index[name]].real.mean() / gm)
                   for destination, ratio in outgoing if ratio != 1.0}

        conductance, capacitance, middle, middle_conductance = own_admittance(
            omega, y[:, index[name], index[name]])
        coupled = sum(value for pair, value in couplings.items() if name in pair)
        if not capacitance - middle - coupled > 0:
            raise BenchError(f"{name}: node capacitance {capacitance:.4g} F less its middle node "
                             "and couplings is not positive")

        share = self_share(name, fe_mhz, fans)
        entry = {
            "tau":     mean_lag(name, False),
            "tauk":    mean_lag(name, True),
            "gm":      gm,
            "c":       capacitance - middle - coupled,
            "ctotal":  capacitance,
            "cs":      middle,
            "gs":      middle_conductance,
            "g":       conductance,
            "gout":    conductance - share * gm,
            "share":   share,
            "divided": divided,
        }
        if name in mim_units:
            entry["cpar"] = capacitance - mim_units[name] * c_unit
        else:
            entry["cpar"] = capacitance
            entry["pole"] = gm / (2 * math.pi * capacitance * fe_hz)
        parameters[name] = entry
    return parameters, couplings


def own_admittance(omega, values):
    """Conductance, capacitance and middle node of a node's own admittance.

    Over the band the real part rises as omega^2 and the capacitance falls as
    omega^2 where a source's middle node is reached through a resistance:
    Y = G + j omega C0 + j omega Cs / (1 + j omega Rs Cs). For small omega Rs Cs
    the rise is Rs Cs^2 omega^2 and the fall Rs^2 Cs^3 omega^2, which give Rs
    and Cs. Where either slope is not positive there is no middle node.
    Returns G, C0 + Cs, Cs and 1 / Rs.
    """
    square = omega ** 2
    rise, conductance = np.polyfit(square, values.real, 1)
    fall, capacitance = np.polyfit(square, values.imag / omega, 1)
    fall = -fall
    top = square[-1]
    if not rise * top > MIDDLE_SHARE * abs(conductance) or not fall * top > MIDDLE_SHARE * capacitance:
        return float(values.real.mean()), float(np.mean(values.imag / omega)), 0.0, 1.0
    time = fall / rise
    middle = rise / time
    return float(conductance), float(capacitance), float(middle), float(middle / time)


def square_law(parameters, voltages, ib):
    """beta and vt of each block's unit from its gm, its node voltage and I_B."""
    if not ib > 0:
        raise BenchError(f"I_B {ib:.4g} A is not positive")
    result = {}
    for name, entry in parameters.items():
        overdrive = 2 * ib / entry["gm"]
        result[name] = {
            "beta": entry["gm"] ** 2 / (2 * ib),
            "vt":   voltages[name] - overdrive,
            "ib":   ib,
            "c":    entry["c"],
            "gout": entry["gout"],
            "tau":  max(entry["tau"], 0.0),
            "cs":   entry["cs"],
            "gs":   entry["gs"],
        }
        if entry["tauk"] is not None:
            result[name]["tauk"] = max(entry["tauk"], 0.0)
        if name in FAN_PARAMETERS:
            result[name]["loss"] = entry["share"]
    return result


def edge_diff_pct(f3db_model, f3db_transistors):
    """Model's edge against the transistors', unsigned, in percent."""
    if not f3db_model > 0 or not f3db_transistors > 0:
        raise BenchError("an edge is not positive")
    return abs(f3db_model / f3db_transistors - 1) * 100


# ==============================================================================
# Transistor deck
# ==============================================================================

def transistor_deck(root, header, netlist, fe_mhz):
    inject = "\n".join(f"iinj_{node} 0 {core_net(node)} dc 0 ac 0" for node in NODES.values())
    vectors = " ".join(f"vn_{node}" for node in NODES.values())
    lets = "\n".join(f"  let vn_{node} = v({core_net(node)})" for node in NODES.values())
    dc = "\n".join(f'let value = v({core_net(node)})\necho "v_{node} = $&value" >> op.txt'
                   for node in NODES.values())
    return f"""hagladder model: block parameters at the trimmed code
.include "{header}"
.include "{netlist}"
.include "{root}/build/xschem/bias.spice"
.include "{root}/build/xschem/tune_dac.spice"
.include "{root}/spice/wires.sp"
.include "{root}/spice/hagladder.sp"
.include "{root}/benches/fixture.sp"

iin 0 iin dc 0 ac 1

* one injection a node, all off until the loop
{inject}

* one MIM unit on its own, for the unit capacitance at this corner
vcunit cunit 0 dc 0 ac 1
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
.include "{root}/benches/trim.ctl"
echo "code = $code" > op.txt
echo "ib_a = $ib_a" >> op.txt
echo "fe_hz = $fe_hz" >> op.txt

* transistors' response
let f_low = $fe_hz*{SWEEP_LOW}
let f_high = $fe_hz*{SWEEP_HIGH}
ac dec 100 $&f_low $&f_high
let h = i(vload)
set wr_singlescale
set wr_vecnames
wrdata transistors.txt h

* node voltages
op
{dc}

* injections
let f_low = $fe_hz*{FIT_LOW}
let f_high = $fe_hz*{FIT_HIGH}
set fit_low = "$&f_low"
set fit_high = "$&f_high"
alter @iin[acmag] = 0
foreach node {" ".join(NODES.values())}
  alter @iinj_{{$node}}[acmag] = 1
  ac dec {FIT_POINTS} $fit_low $fit_high
{lets}
  let icunit = i(vcunit)
  wrdata inject_{{$node}}.txt {vectors} icunit
  alter @iinj_{{$node}}[acmag] = 0
end
echo "done = 1" >> op.txt
.endc
.end
"""


def core_net(node):
    return node if node == "iin" else f"xdut.xcore.{node}"


def run_ngspice(deck_path, log_path):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=open(log_path, "w"), stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_path.name}: ngspice ran past {TIMEOUT_S} s") from None
    log = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck_path.name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line):
            raise BenchError(f"{deck_path.name}: {line.strip()}")
    return log


def read_transistors(folder):
    """Operating point, response and injections of the transistor deck."""
    folder = Path(folder)
    try:
        op = measure.read_meta(folder / "op.txt", ["code", "ib_a", "fe_hz", "done"]
                               + [f"v_{node}" for node in NODES.values()])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None

    try:
        response = measure.read_table(folder / "transistors.txt", ["frequency", "h"])
        responses = {}
        c_units = []
        frequency = None
        for name, node in NODES.items():
            table = measure.read_table(folder / f"inject_{node}.txt",
                                       ["frequency", *(f"vn_{other}" for other in NODES.values()), "icunit"])
            if frequency is None:
                frequency = table["frequency"]
            elif not np.array_equal(frequency, table["frequency"]):
                raise BenchError(f"inject_{node}.txt: frequencies differ from the first injection")
            responses[name] = np.column_stack([table[f"vn_{other}"] for other in NODES.values()])
            c_units.append(np.abs(table["icunit"].imag) / (2 * math.pi * table["frequency"]))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None

    return op, response, frequency, responses, float(np.mean(c_units))


# ==============================================================================
# Bench
# ==============================================================================

def figures(root, folder, header, netlist, fe_mhz, run_model):
    folder = Path(folder)
    deck = folder / "transistors.sp"
    deck.write_text(transistor_deck(root, header, netlist, fe_mhz))
    run_ngspice(deck, folder / "transistors.log")

    op, response, frequency, responses, c_unit = read_transistors(folder)
    fe_hz = op["fe_hz"]
    core = Path(root) / "spice" / "core.sp"
    y = admittance(frequency, responses)
    blocks, couplings = block_parameters(frequency, y, fe_hz, fe_mhz, read_fans(core), c_unit,
                                         read_capacitors(core))
    voltages = {name: op[f"v_{node}"] for name, node in NODES.items()}
    parameters = model_parameters(square_law(blocks, voltages, op["ib_a"]), blocks, couplings)

    try:
        transistors = measure.ac_bench(response, {"fe_hz": fe_hz})
    except measure.MeasureError as error:
        raise BenchError(f"transistors.txt: {error}") from None
    response_of_model = run_model(parameters, fe_hz, folder)
    try:
        of_model = measure.ac_bench(response_of_model, {"fe_hz": fe_hz})
    except measure.MeasureError as error:
        raise BenchError(f"model response: {error}") from None

    result = {
        "code":               op["code"],
        "ib_ua":              op["ib_a"] * 1e6,
        "c_unit_ff":          c_unit * 1e15,
        "edge_diff_pct":      edge_diff_pct(of_model["f3db_hz"], transistors["f3db_hz"]),
        "f3db_hz":            transistors["f3db_hz"],
        "model_f3db_hz":      of_model["f3db_hz"],
        "model_edge_err_pct": of_model["edge_err_pct"],
        "model_ripple_db":    of_model["ripple_db"],
        "model_rej_db":       of_model["rej_db"],
        "ripple_db":          transistors["ripple_db"],
        "rej_db":             transistors["rej_db"],
    }
    for name, entry in blocks.items():
        label = name.lower()
        result[f"{label}_gm_us"] = entry["gm"] * 1e6
        result[f"{label}_c_pf"] = entry["c"] * 1e12
        result[f"{label}_cpar_pf"] = entry["cpar"] * 1e12
        result[f"{label}_gout_us"] = entry["gout"] * 1e6
        result[f"{label}_tau_ps"] = entry["tau"] * 1e12
        if entry["tauk"] is not None:
            result[f"{label}_tauk_ps"] = entry["tauk"] * 1e12
        for destination, ratio in entry["divided"].items():
            designed = dict(((source, target), value) for source, target, value in links())[name, destination]
            result[f"{label}_k_{destination.lower()}_err_pct"] = (ratio / designed - 1) * 100
        if "pole" in entry:
            result[f"{label}_pole_fe"] = entry["pole"]
    return result


def model_parameters(units, blocks, couplings):
    """Instance parameters of core_model: each block's square law, its loss,
    its measured divided ratios over the drawn unit totals, and the couplings."""
    parameters = model.ideal_parameters(1e-4, 1e6, ratios="units")
    for block, entry in units.items():
        prefix = model.BLOCKS[block][0]
        for name in model.ELECTRICAL:
            parameters[f"{prefix}_{name}"] = entry[name]
        if "loss" in entry:
            parameters[f"{prefix}_loss"] = entry["loss"]
        if "tauk" in entry:
            parameters[f"{prefix}_tauk"] = entry["tauk"]

    for (source, destination), name in model.K_OUTPUTS.items():
        total = parameters[f"{name.split('_')[0]}_ntot"]
        parameters[name] = blocks[source]["divided"][destination] * total

    for (first, second), value in couplings.items():
        pair = sorted((NODES[first], NODES[second]), key=model.NODES.index)
        parameters[f"cc_{pair[0]}_{pair[1]}"] = value
    return parameters


def default_model(parameters, fe_hz, folder):
    folder = Path(folder) / "model"
    try:
        model.compile_models(folder / "osdi")
        (folder / "parameters.txt").write_text(
            "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
        result = model.simulate(folder, parameters, fe_hz, folder / "osdi")
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    return {"frequency": result.frequency, "h": result.h}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagladder.model_bench",
                                     description="Block parameters from the transistors, and the model's edge against theirs.")
    parser.parse_args(argv)

    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "FE_MHZ")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise BenchError(f"no {', '.join('SIGNOFF_' + name for name in missing)} in the environment")
        fe_mhz = float(environment["FE_MHZ"])
        if fe_mhz not in (2.0, 20.0):
            raise BenchError(f"fe_mhz {fe_mhz:g} is neither 2 nor 20")
        result = figures(Path.cwd(), environment["DIR"], environment["HEADER"], environment["NETLIST"],
                         int(fe_mhz), default_model)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if not math.isfinite(value):
            print(f"model_bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
