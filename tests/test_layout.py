# ==============================================================================
# test_layout.py   placement and netlist reading of the core's layout script
# ==============================================================================

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("draw_layout", ROOT / "scripts/draw_layout.py")
draw_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(draw_layout)


def centroids(shares):
    return {group: [sum(place[axis] for place in places) for axis in range(len(places[0]))]
            for group, places in shares.items() if places}


# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------

def test_divider_fan_shares_one_centroid():
    counts = {"s1": 3, "iin": 3, "s5": 8, "n5": 8, "vdd": 31}
    shares = draw_layout.centroid_places(counts, [(index,) for index in range(-26, 27)])
    assert {group: len(places) for group, places in shares.items()} == counts
    assert all(total == [0] for total in centroids(shares).values())
    every = sorted(place for places in shares.values() for place in places)
    assert every == [(index,) for index in range(-26, 27)]


def test_capacitor_runs_share_one_centroid():
    counts = {"iin": 33, "n2": 32, "n3": 58, "n4": 28, "n5": 34}
    places = [(column, row) for column in range(-8, 9) for row in range(-5, 6)]
    shares = draw_layout.centroid_places(counts, places, runs=lambda place: (-place[1], place[0]))
    assert all(total == [0, 0] for total in centroids(shares).values())
    assert len(shares[None]) == len(places) - sum(counts.values())
    assert shares["iin"].count((0, 0)) == 1


def test_single_unit_output_gets_inner_dummies():
    indices, length = draw_layout.row_places({"x": 1, "vdd": 39})
    assert length == 43
    assert indices["x"] == [21]
    assert len(indices[None]) == 3
    assert sum(indices["vdd"]) == 39 * 21


def test_too_few_places_fail():
    with pytest.raises(draw_layout.CentroidError):
        draw_layout.centroid_places({"a": 4, "b": 4}, [(index,) for index in range(-3, 3)])


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_fan_finger_is_the_common_unit():
    fan = [draw_layout.Device("xs3", name, "nfet_01v8_lvt", (drain, "vbnc", "kd", "vss"), width, 1.0)
           for name, drain, width in (("xmf1", "k1", 1.5), ("xmf3", "k3", 4.0), ("xmfr", "vdd", 15.5))]
    assert draw_layout.fan_finger(fan).width == pytest.approx(0.5)
    narrow = [draw_layout.Device("xs3", "xmf1", "nfet_01v8_lvt", ("k1", "vbnc", "kd", "vss"), 0.3, 1.0),
              draw_layout.Device("xs3", "xmfr", "nfet_01v8_lvt", ("vdd", "vbnc", "kd", "vss"), 2.7, 1.0)]
    with pytest.raises(SystemExit):
        draw_layout.fan_finger(narrow)


def test_core_is_read_from_its_netlists(tmp_path):
    for leaf in draw_layout.LEAVES:
        subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), leaf, str(tmp_path)], check=True, cwd=ROOT)
    paths = [tmp_path / f"{leaf}.spice" for leaf in draw_layout.LEAVES] + [ROOT / "spice/core.sp"]
    core, blocks, capacitors = draw_layout.flatten(draw_layout.read_subcircuits(paths))
    assert core.ports == ["iin", "iout", "vbp", "vbps", "vbpc", "vbpcs", "vbnc", "range", "width1", "width0", "vdd", "vss"]
    assert [name for name, *_ in blocks] == ["xint1", "xint2", "xint3", "xint4", "xint5", "xs1", "xs3", "xs5", "xout"]
    devices = {name: devices for name, _, devices in blocks}
    # a main source wider than a tap allows is drawn as parallel fingers
    main = [device for device in devices["xint1"] if device.name.startswith("xmpma")]
    assert [device.name for device in main] == ["xmpma_0", "xmpma_1"]
    assert sum(device.width for device in main) == pytest.approx(10 * (2 + 3 / 53))
    assert all(device.width <= draw_layout.MAX_FINGER for device in main)
    assert (main[0].drain, main[0].gate, main[0].source) == ("xint1_pm_a", "vbp", "vdd")
    loss = next(device for device in devices["xint2"] if device.name == "xmf1")
    assert (loss.drain, loss.width) == ("n2", pytest.approx(33.1 * 0.4 / 7))
    assert sum(count for _, _, count, *_ in capacitors) == 37 + 36 + 66 + 32 + 39


def test_a_multiplied_device_fails(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt lossy_int x o1 vss\nXM1 x x vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 m=2\n.ends\n")
    core = tmp_path / "core.sp"
    core.write_text(".subckt core a vss\nxint1 a a vss lossy_int\n.ends core\n")
    with pytest.raises(SystemExit, match="only on a divider fan"):
        draw_layout.flatten(draw_layout.read_subcircuits([leaf, core]))


def test_a_fan_group_is_drawn_as_its_fingers(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt splitter x k1 vss m1=1\n"
                    "XMF1 k1 x vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.5 mult={m1} m={m1}\n.ends\n")
    core = tmp_path / "core.sp"
    core.write_text(".subckt core a b vss\nxs3 a b vss splitter m1=3\n.ends core\n")
    _, blocks, _ = draw_layout.flatten(draw_layout.read_subcircuits([leaf, core]))
    fan = blocks[0][2]
    assert [device.name for device in fan] == ["xmf1_0", "xmf1_1", "xmf1_2"]
    assert all(device.width == pytest.approx(0.5) for device in fan)
    core.write_text(".subckt core a b vss\nxs3 a b vss splitter m1=1.5\n.ends core\n")
    with pytest.raises(SystemExit, match="m = 1.5"):
        draw_layout.flatten(draw_layout.read_subcircuits([leaf, core]))
