# ==============================================================================
# test_model_bench.py   block parameters from node admittances
# ==============================================================================

import math

import numpy as np
import pytest

from hagladder import model_bench
from hagladder.model_bench import BenchError

FE_HZ = 2e6
FANS = {"INT2": 5, "INT3": 5, "INT4": 5}
MIM = {"INT1": 37, "INT2": 36, "INT3": 66, "INT4": 32, "INT5": 39}


def network(gm, c, g, frequency, flip=None, couplings=None, lags=None):
    """Injection responses of a network with the core's links.

    couplings maps a node pair to its capacitance, lags a block to the lag of
    its plain copies and of its divided copies.
    """
    names = list(model_bench.NODES)
    index = {name: i for i, name in enumerate(names)}
    omega = 2 * math.pi * frequency
    y = np.zeros((len(frequency), len(names), len(names)), dtype=complex)
    for name in names:
        y[:, index[name], index[name]] = g[name] + 1j * omega * c[name]
    for (first, second), value in (couplings or {}).items():
        for a, b in ((first, second), (second, first)):
            y[:, index[a], index[a]] += 1j * omega * value
            y[:, index[a], index[b]] -= 1j * omega * value
    for source, destination, ratio in model_bench.links():
        sign = -1 if (source, destination) == flip else 1
        plain, divided = (lags or {}).get(source, (0.0, 0.0))
        tau = plain if ratio == 1.0 else divided
        y[:, index[destination], index[source]] += sign * ratio * gm[source] * (1 - 1j * omega * tau)
    z = np.linalg.inv(y)
    return {name: z[:, :, index[name]] for name in names}


def typical(scale=None):
    gm = {name: 86e-6 for name in model_bench.NODES}
    c = {"INT1": 8.9e-12, "INT2": 8.7e-12, "INT3": 15.3e-12, "INT4": 7.8e-12, "INT5": 9.3e-12,
         "S1": 0.56e-12, "S3": 0.60e-12, "S5": 0.65e-12}
    g = {name: model_bench.self_share(name, 2, FANS) * gm[name] + 2e-6 for name in model_bench.NODES}
    if scale:
        name, factor = scale
        gm[name] *= factor
        g[name] = model_bench.self_share(name, 2, FANS) * gm[name] + 2e-6
    return gm, c, g


FREQUENCY = np.geomspace(0.1 * FE_HZ, FE_HZ, 11)


# ------------------------------------------------------------------------------
# Known network
# ------------------------------------------------------------------------------
def test_parameters_of_a_known_network():
    gm, c, g = typical(scale=("INT3", 2.0))
    couplings = {("INT1", "INT2"): 50e-15, ("S1", "S3"): 12e-15, ("S3", "S5"): 20e-15,
                 ("INT1", "INT3"): 26e-15}
    lags = {"INT2": (85e-12, 0.0), "S1": (20e-12, 250e-12), "S3": (21e-12, 150e-12),
            "S5": (15e-12, 220e-12)}
    y = model_bench.admittance(FREQUENCY, network(gm, c, g, FREQUENCY, couplings=couplings, lags=lags))
    blocks, found = model_bench.block_parameters(FREQUENCY, y, FE_HZ, 2, FANS, 206e-15, MIM)

    for pair, value in couplings.items():
        assert found[pair] == pytest.approx(value, rel=1e-3, abs=0), pair
    assert found["INT2", "INT4"] == pytest.approx(0, abs=1e-20)
    for name, (plain, divided) in lags.items():
        assert blocks[name]["tau"] == pytest.approx(plain, rel=1e-3, abs=1e-16), name
        if name.startswith("S"):
            assert blocks[name]["tauk"] == pytest.approx(divided, rel=1e-3, abs=0), name
    assert blocks["INT1"]["tauk"] is None

    assert blocks["INT3"]["gm"] == pytest.approx(172e-6, rel=1e-6)
    assert blocks["INT2"]["gm"] == pytest.approx(86e-6, rel=1e-6)
    for name in model_bench.NODES:
        assert blocks[name]["c"] == pytest.approx(c[name], rel=1e-6, abs=0)
        assert blocks[name]["gout"] == pytest.approx(2e-6, rel=1e-4)
    assert blocks["INT3"]["cpar"] == pytest.approx(15.3e-12 + 26e-15 - 66 * 206e-15, rel=1e-6, abs=0)
    assert blocks["S3"]["pole"] == pytest.approx(86e-6 / (2 * math.pi * 0.632e-12 * FE_HZ), rel=1e-6)


def test_unequal_gm_in_both_orders():
    for first, second in (("INT2", "INT4"), ("INT4", "INT2")):
        gm, c, g = typical(scale=(first, 1.5))
        y = model_bench.admittance(FREQUENCY, network(gm, c, g, FREQUENCY))
        blocks, _ = model_bench.block_parameters(FREQUENCY, y, FE_HZ, 2, FANS, 206e-15, MIM)
        assert blocks[first]["gm"] == pytest.approx(1.5 * blocks[second]["gm"], rel=1e-6)


def test_flipped_link_fails():
    gm, c, g = typical()
    y = model_bench.admittance(FREQUENCY, network(gm, c, g, FREQUENCY, flip=("INT1", "S1")))
    with pytest.raises(BenchError, match="INT1: gm|INT1.*not positive"):
        model_bench.block_parameters(FREQUENCY, y, FE_HZ, 2, FANS, 206e-15, MIM)


def test_missing_injection_fails():
    gm, c, g = typical()
    responses = network(gm, c, g, FREQUENCY)
    del responses["S5"]
    with pytest.raises(BenchError, match="injections"):
        model_bench.admittance(FREQUENCY, responses)


def test_middle_node_of_a_source():
    omega = 2 * math.pi * FREQUENCY
    g, c0, cs, rs = 11e-6, 9.5e-12, 0.19e-12, 90e3
    values = g + 1j * omega * c0 + 1j * omega * cs / (1 + 1j * omega * rs * cs)
    conductance, capacitance, middle, conductance_middle = model_bench.own_admittance(omega, values)
    assert conductance == pytest.approx(g, rel=1e-3)
    assert capacitance == pytest.approx(c0 + cs, rel=1e-4)
    assert middle == pytest.approx(cs, rel=0.05)
    assert 1 / conductance_middle == pytest.approx(rs, rel=0.05)


def test_flat_admittance_has_no_middle_node():
    omega = 2 * math.pi * FREQUENCY
    result = model_bench.own_admittance(omega, 11e-6 + 1j * omega * 9.5e-12)
    assert result == pytest.approx((11e-6, 9.5e-12, 0.0, 1.0))


# ------------------------------------------------------------------------------
# Links and loss
# ------------------------------------------------------------------------------
def test_links_hold_the_drawn_ratios():
    ratios = {(source, destination): ratio for source, destination, ratio in model_bench.links()}
    assert ratios["S3", "S1"] == pytest.approx(3 / 53)
    assert ratios["S3", "INT5"] == pytest.approx(8 / 53)
    assert ratios["S1", "S3"] == pytest.approx(1 / 30)
    assert ratios["S5", "S3"] == pytest.approx(1 / 11)
    assert ratios["INT2", "INT1"] == 1.0
    assert ("S5", "iout") not in ratios


def test_fans_from_the_core(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text(".subckt core iin iout vdd vss\n+ n2fan=5 n3fan=7 n4fan=3\nxint1 a b c\n.ends\n")
    assert model_bench.read_fans(core) == {"INT2": 5, "INT3": 7, "INT4": 3}
    assert model_bench.self_share("INT4", 2, {"INT4": 3}) == pytest.approx(0.43 / 3)
    assert model_bench.self_share("S3", 20, {"INT4": 3}) == 1.0


def test_fans_of_the_product():
    fans = model_bench.read_fans(model_bench.Path(__file__).resolve().parents[1] / "spice" / "core.sp")
    assert set(fans) == {"INT2", "INT3", "INT4"}


@pytest.mark.parametrize("text", [
    ".subckt core iin iout\n+ n2fan=5 n3fan=5\n.ends\n",
    "xint1 a b c\n",
    ".subckt core iin iout\n+ n2fan=five n3fan=5 n4fan=5\n.ends\n",
])
def test_garbled_core_fails(tmp_path, text):
    core = tmp_path / "core.sp"
    core.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_fans(core)


def test_missing_core_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        model_bench.read_fans(tmp_path / "core.sp")
    with pytest.raises(BenchError, match="cannot be read"):
        model_bench.read_capacitors(tmp_path / "core.sp")


CAPACITORS = """.subckt core iin iout vdd vss
xc1 iin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=38
xc2 n2  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=37
xc3 n3  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60
xc3b n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7
xc4 n4  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=32
xc5 n5  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=39
.ends core
"""


def test_capacitors_from_the_core(tmp_path):
    core = tmp_path / "core.sp"
    core.write_text(CAPACITORS)
    assert model_bench.read_capacitors(core) == {"INT1": 38, "INT2": 37, "INT3": 67, "INT4": 32, "INT5": 39}


def test_capacitors_of_the_product():
    units = model_bench.read_capacitors(model_bench.Path(__file__).resolve().parents[1] / "spice" / "core.sp")
    assert set(units) == set(model_bench.MIM_BLOCKS) and all(count > 10 for count in units.values())


@pytest.mark.parametrize("text, message", [
    (CAPACITORS.replace("xc5 n5", "* xc5 n5"), "no capacitor on n5"),
    (CAPACITORS.replace("m=32", "m=3.5"), "m = 3.5"),
])
def test_garbled_capacitors_fail(tmp_path, text, message):
    core = tmp_path / "core.sp"
    core.write_text(text)
    with pytest.raises(BenchError, match=message):
        model_bench.read_capacitors(core)


# ------------------------------------------------------------------------------
# Square law and edge
# ------------------------------------------------------------------------------
def test_square_law_gives_ib_at_the_node_voltage():
    blocks = {"INT2": {"gm": 1e-4, "c": 1e-11, "gout": 1e-6, "share": 0.08, "tau": 8e-11, "tauk": None,
                       "cs": 0.0, "gs": 1.0}}
    unit = model_bench.square_law(blocks, {"INT2": 0.7}, 1e-5)["INT2"]
    assert unit["beta"] == pytest.approx(5e-4)
    assert unit["vt"] == pytest.approx(0.5)
    assert unit["beta"] / 2 * (0.7 - unit["vt"]) ** 2 == pytest.approx(1e-5)
    assert unit["loss"] == 0.08
    with pytest.raises(BenchError):
        model_bench.square_law(blocks, {"INT2": 0.7}, 0.0)


def test_edge_difference_is_unsigned():
    assert model_bench.edge_diff_pct(2.1e6, 2.0e6) == pytest.approx(5.0)
    assert model_bench.edge_diff_pct(2.0e6, 2.1e6) == pytest.approx(100 / 21)
    with pytest.raises(BenchError):
        model_bench.edge_diff_pct(-2.0e6, 2.0e6)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def test_missing_outputs_fail(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_transistors(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("code = 22\nib_a = oops\n")
    with pytest.raises(BenchError):
        model_bench.read_transistors(tmp_path)


def test_environment_is_required(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "FE_MHZ"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
