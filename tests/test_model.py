# ==============================================================================
# test_model.py   Verilog-A core model against the signed graph
# ==============================================================================

import math
import re
import shutil

import numpy as np
import pytest

from hagladder import measure, model, synth
from hagladder.model import ModelError

FE = 20e6
GM = 0.729e-3

RIPPLE_SLACK_DB      = 0.01
ATTENUATION_SLACK_DB = 0.05
EDGE_SLACK_PCT       = 0.1


@pytest.fixture(scope="module")
def ideal():
    return model.ideal_parameters(GM, FE)


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory, osdi, ideal):
    folder = tmp_path_factory.mktemp("ideal")
    return folder, model.simulate(folder, ideal, FE, osdi)


def attenuation_at(result, ratio):
    gain = 20 * np.log10(np.abs(result.h))
    return gain[0] - np.interp(math.log(ratio * FE), np.log(result.frequency), gain)


def changed_netlist(tmp_path, old, new):
    text = model.CORE_NETLIST.read_text()
    assert text.count(old) == 1
    path = tmp_path / "core.sp"
    path.write_text(text.replace(old, new))
    return path


# ==============================================================================
# Netlist
# ==============================================================================

def subcircuit_parameters():
    text = model.CORE_NETLIST.read_text()
    head = re.search(r"^\.subckt core_model iin iout\n((?:\+.*\n)+)", text, re.MULTILINE)
    assert head, "no .subckt core_model iin iout with parameter lines"
    return re.findall(r"(\w+)=(\S+)", head.group(1))


def subcircuit_defaults():
    return {name: float(value[:-1]) * measure.SPICE_SCALE[value[-1]] if value[-1].isalpha() else float(value)
            for name, value in subcircuit_parameters()}


def test_subcircuit_takes_every_parameter_once():
    assert sorted(name for name, _ in subcircuit_parameters()) == sorted(model.PARAMETERS)


def test_unit_counts_are_the_synthesis():
    defaults = subcircuit_defaults()
    for (source, destination), (units, total, _, _) in synth.unit_counts().items():
        name = model.K_OUTPUTS[source, destination]
        assert defaults[name] == units, f"{source} to {destination}"
        assert defaults[name.split("_")[0] + "_ntot"] == total, f"{source} to {destination}"
    assert defaults["s5_w2"] == 2


def test_defaults_are_the_ideal_set_with_unit_counts():
    expected = model.ideal_parameters(GM, FE, ratios="units")
    defaults = subcircuit_defaults()
    for name, value in expected.items():
        assert defaults[name] == pytest.approx(value, rel=1e-4, abs=1e-12), name


# ==============================================================================
# Ideal response
# ==============================================================================

def test_ideal_model_rebuilds_the_ladder(ideal_run):
    _, result = ideal_run
    figures = result.figures
    assert figures["ripple_db"] == pytest.approx(synth.ripple_db(), abs=RIPPLE_SLACK_DB)
    assert attenuation_at(result, 2.0) == pytest.approx(synth.attenuation_db(2.0), abs=ATTENUATION_SLACK_DB)
    assert figures["rej_db"] == pytest.approx(synth.rejection_db(), abs=ATTENUATION_SLACK_DB)
    assert figures["edge_err_pct"] == pytest.approx(0, abs=EDGE_SLACK_PCT)
    assert figures["dc_gain_db"] == pytest.approx(0, abs=1e-3)

    # whole response, sign included, against the graph with the same splitter poles
    graph = 2 * synth.response(result.frequency / FE, pole=model.SPLITTER_POLE)
    assert np.max(np.abs(result.h - graph)) < 1e-5


def test_double_int3_capacitor_is_caught(tmp_path, osdi, ideal):
    parameters = dict(ideal, int3_c=2 * ideal["int3_c"])
    figures = model.simulate(tmp_path, parameters, FE, osdi).figures
    assert abs(figures["ripple_db"] - synth.ripple_db()) > 10 * RIPPLE_SLACK_DB
    assert abs(figures["edge_err_pct"]) > 10 * EDGE_SLACK_PCT


def test_k_output_of_wrong_polarity_is_caught(tmp_path, osdi, ideal):
    # S1's k copy into S3 sourced instead of sunk, as if taken from the other polarity
    netlist = changed_netlist(tmp_path, "m1={s1_m1}", "m1={-s1_m1}")
    result = model.simulate(tmp_path, ideal, FE, osdi, netlist=netlist)
    assert abs(result.figures["ripple_db"] - synth.ripple_db()) > 10 * RIPPLE_SLACK_DB
    assert abs(attenuation_at(result, 2.0) - synth.attenuation_db(2.0)) > 10 * ATTENUATION_SLACK_DB


# ==============================================================================
# Operating point and square law
# ==============================================================================

def test_nodes_sit_at_their_quiescent_voltage(tmp_path, osdi, ideal):
    # every block a different threshold, beta and bias, with loss and drain conductance
    parameters = dict(ideal)
    for number, (prefix, _) in enumerate(model.BLOCKS.values()):
        parameters[f"{prefix}_vt"] = 0.30 + 0.04 * number
        parameters[f"{prefix}_beta"] = ideal[f"{prefix}_beta"] * (1 + 0.05 * number)
        parameters[f"{prefix}_ib"] = ideal[f"{prefix}_ib"] * (1 + 0.1 * number)
        parameters[f"{prefix}_gout"] = 5e-6 * (number + 1)
    parameters |= {"int2_loss": 0.08, "int3_loss": 0.05, "int4_loss": 0.1}

    voltages = model.simulate(tmp_path, parameters, FE, osdi).node_voltages
    for block in model.BLOCKS:
        assert voltages[block] == pytest.approx(model.quiescent_voltage(parameters, block), abs=1e-6), block
    assert np.min(np.diff(sorted(voltages.values()))) > 0.03


def harmonics(tmp_path, osdi, parameters, amplitude, periods=20, window=10):
    tone = FE / 3
    result = model.simulate(tmp_path, parameters, FE, osdi, transient=model.Sine(amplitude, tone, periods))
    samples = measure.uniform_samples(result.time, result.iout, (periods - window) / tone, periods / tone,
                                      3 * window)
    fundamental, second = measure.tone_amplitudes(samples, [window, 2 * window])
    gain = np.interp(math.log(tone), np.log(result.frequency), np.abs(result.h))
    return fundamental / amplitude, second / fundamental, gain


def test_second_harmonic_of_the_square_law(tmp_path, osdi, ideal):
    full_scale = ideal["int1_ib"] / 4
    gain, full, ac_gain = harmonics(tmp_path / "full", osdi, ideal, full_scale)
    _, tenth, _ = harmonics(tmp_path / "tenth", osdi, ideal, full_scale / 10)

    assert gain == pytest.approx(ac_gain, rel=2e-3)
    # alternating node polarities put it near 0.6%, nodes in phase would give several percent
    assert 0.003 < full < 0.012
    assert tenth / full == pytest.approx(0.1, abs=0.02)


# ==============================================================================
# Failures
# ==============================================================================

def test_missing_osdi_fails(tmp_path, osdi, ideal):
    partial = tmp_path / "osdi"
    partial.mkdir()
    for name in ("lossy_int.osdi", "splitter.osdi"):
        shutil.copy(osdi / name, partial / name)
    with pytest.raises(ModelError, match="lossless_int.osdi"):
        model.simulate(tmp_path / "run", ideal, FE, partial)


def test_relative_folders(tmp_path, osdi, ideal, monkeypatch):
    shutil.copytree(osdi, tmp_path / "osdi")
    monkeypatch.chdir(tmp_path)
    result = model.simulate("run", ideal, FE, "osdi")
    assert result.figures["ripple_db"] == pytest.approx(synth.ripple_db(), abs=RIPPLE_SLACK_DB)


def test_missing_openvaf_fails(tmp_path):
    with pytest.raises(ModelError, match="not on PATH"):
        model.compile_models(tmp_path, openvaf="no-such-openvaf")


def test_openvaf_error_fails(tmp_path):
    sources = tmp_path / "sources"
    shutil.copytree(model.MODEL_DIR, sources)
    path = sources / "splitter.va"
    path.write_text(path.read_text().replace("I(k4) <+", "I(k4) <+ <+"))
    with pytest.raises(ModelError, match="splitter.va"):
        model.compile_models(tmp_path / "osdi", sources=sources)


def test_ngspice_error_fails(tmp_path, osdi, ideal):
    netlist = changed_netlist(tmp_path, "loss={int3_loss}", "lost={int3_loss}")
    with pytest.raises(ModelError, match="ngspice failed"):
        model.simulate(tmp_path, ideal, FE, osdi, netlist=netlist)


def test_parameter_set_must_be_whole(tmp_path, osdi, ideal):
    with pytest.raises(ModelError, match="missing: int3_c"):
        model.simulate(tmp_path, {name: value for name, value in ideal.items() if name != "int3_c"}, FE, osdi)
    with pytest.raises(ModelError, match="unknown: int6_c"):
        model.simulate(tmp_path, dict(ideal, int6_c=1e-12), FE, osdi)
    with pytest.raises(ModelError, match="not finite"):
        model.simulate(tmp_path, dict(ideal, int3_c=math.nan), FE, osdi)


@pytest.mark.parametrize("name, change, message", [
    ("ac.txt",  lambda text: text.replace("e-", "x-", 1),                 "not a finite number"),
    ("ac.txt",  lambda text: "\n".join(text.splitlines()[:-1]) + " 1\n", "fields"),
    ("ac.txt",  lambda text: "",                                          "empty"),
    ("op.txt",  lambda text: text.replace("=", ":", 1),                   "v\\(node\\) = number"),
    ("op.txt",  lambda text: "\n".join(text.splitlines()[1:]),            "no voltage of iin"),
])
def test_garbled_output_fails(tmp_path, ideal_run, name, change, message):
    folder = tmp_path / "run"
    shutil.copytree(ideal_run[0], folder)
    path = folder / name
    path.write_text(change(path.read_text()))
    with pytest.raises(ModelError, match=message):
        model.read_results(folder, FE)


@pytest.mark.parametrize("name", ["op.txt", "ac.txt"])
def test_missing_output_fails(tmp_path, ideal_run, name):
    folder = tmp_path / "run"
    shutil.copytree(ideal_run[0], folder)
    (folder / name).unlink()
    with pytest.raises(ModelError, match="cannot be read"):
        model.read_results(folder, FE)


def test_missing_transient_fails(ideal_run):
    with pytest.raises(ModelError, match="tran.txt"):
        model.read_results(ideal_run[0], FE, transient=True)
