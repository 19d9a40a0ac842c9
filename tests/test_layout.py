# ==============================================================================
# test_layout.py   placement and netlist reading of the core's layout script
# ==============================================================================

import importlib.util
import math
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
    assert sum(count for _, _, count, *_ in capacitors) == 38 + 37 + 67 + 32 + 39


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


# ------------------------------------------------------------------------------
# Switched subsets of the unit rows
# ------------------------------------------------------------------------------

# At 2 MHz only the single parts conduct, and two of them sit at least one
# place apart, so a diode with three copies in one row leaves one copy two
# places off. At 20 MHz the centred range units dilute that residual.
SLOW_TOLERANCE = 2.0    # places
FAST_TOLERANCE = 0.25   # places


class StubCell:
    """A device's footprint without Magic: the row's pitch is set by half."""

    def __init__(self, key):
        self.key = key
        self.half = key[1] / 2 + 0.3
        self.lvt = "lvt" in key[0]


class StubCells(dict):
    def __missing__(self, key):
        return StubCell(key)


@pytest.fixture(scope="module")
def core_blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    for leaf in draw_layout.LEAVES:
        subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), leaf, str(folder)], check=True, cwd=ROOT)
    paths = [folder / f"{leaf}.spice" for leaf in draw_layout.LEAVES] + [ROOT / "spice/core.sp"]
    _, blocks, _ = draw_layout.flatten(draw_layout.read_subcircuits(paths))
    return blocks


def drawn_offsets(name, devices):
    """Each copy's width-weighted centroid of its conducting units against its
    diode's, or against the copies' mean without a diode, in places, read from
    the drawn unit row. Returns {(fast, level): {copy: offset}}."""
    block = draw_layout.Block(name, devices, StubCells())
    unit_row = next(row for row in block.rows if row.name.endswith("_units"))
    gates = {device.drain: device.gate for device in devices if not device.model.endswith("_lvt")}
    # the supply-ripple capacitor shares the row in blocks with no fan, and is no unit
    items = [(x, cell.key[1], drain, source, gate) for cell, x, drain, source, gate in unit_row.items
             if gate != "vss" and cell.key[0] == "nfet_01v8_lvt"]
    assert len(items) == sum(1 for device in devices if device.model == "nfet_01v8_lvt" and draw_layout.UNIT.match(device.name))
    pitch = unit_row.items[1][1] - unit_row.items[0][1]
    middle = (unit_row.items[0][1] + unit_row.items[-1][1]) / 2
    diode = next((drain for _, _, drain, _, gate in items if drain == gate), None)
    result = {}
    for fast, level in draw_layout.STATES:
        centres = {}
        for copy in sorted({drain for _, _, drain, _, _ in items}):
            on = [(width, (x - middle) / pitch) for x, width, drain, source, _ in items
                  if drain == copy and draw_layout.CONDUCTS[draw_layout.switch_group(name, gates[source])](fast, level)]
            centres[copy] = sum(width * place for width, place in on) / sum(width for width, _ in on)
        reference = centres[diode] if diode else sum(centres.values()) / len(centres)
        result[(fast, level)] = {copy: centre - reference for copy, centre in centres.items()}
    return result


def test_every_switched_subset_shares_its_diode_centroid(core_blocks):
    worst = {False: 0.0, True: 0.0}
    for name, _, devices in core_blocks:
        if not any(draw_layout.UNIT.match(device.name) and device.model == "nfet_01v8_lvt" for device in devices):
            continue
        for (fast, level), offsets in drawn_offsets(name, devices).items():
            slow_limit = max(1, math.ceil((len(offsets) - 1) / 2))
            for copy, offset in offsets.items():
                assert abs(offset) <= (FAST_TOLERANCE if fast else min(slow_limit, SLOW_TOLERANCE)) + 1e-9, f"{name} {copy} at {'20' if fast else '2'} MHz, level {level}: {offset:+.2f} places"
                worst[fast] = max(worst[fast], abs(offset))
    print(f"worst offset: {worst[False]:.2f} places at 2 MHz, {worst[True]:.2f} at 20 MHz")


def test_offsets_known_answer():
    units = [("d", "ena", 0.4, -0.5), ("o", "ena", 0.4, 0.5), ("d", "enq", 0.6, 1.5), ("o", "enq", 0.6, 0.5),
             ("d", "enp", 0.4, 3.0), ("o", "enp", 0.4, 3.0), ("d", "range", 1.0, -4.0), ("o", "range", 1.0, 4.0),
             ("d", "rw0", 1.0, 0.0), ("o", "rw0", 1.0, 0.0), ("d", "rw1", 1.0, 0.0), ("o", "rw1", 1.0, 0.0)]
    offsets = draw_layout.centroid_offsets(units, diode="d")
    assert offsets[(False, 0, "o")] == pytest.approx(1.0)
    assert offsets[(False, 1, "o")] == pytest.approx(-1.0)
    assert offsets[(False, 2, "o")] == pytest.approx(0.4 - 0.6)
    assert offsets[(True, 0, "o")] == pytest.approx((0.4 + 8.0) / 1.4)
    assert ("d" not in {copy for *_, copy in offsets})
    # without a diode, against the copies' mean, so the two copies sit opposite
    mean = draw_layout.centroid_offsets(units)
    assert mean[(False, 0, "o")] == pytest.approx(0.5) and mean[(False, 0, "d")] == pytest.approx(-0.5)


def test_offsets_fail_on_a_missing_diode_or_gate():
    units = [("d", "ena", 0.4, 0.0), ("o", "ena", 0.4, 1.0)]
    with pytest.raises(SystemExit):
        draw_layout.centroid_offsets(units, diode="x")
    with pytest.raises(SystemExit):
        draw_layout.centroid_offsets([("d", "range", 1.0, 0.0), ("o", "enq", 1.0, 0.0)], diode="d")
    with pytest.raises(SystemExit):
        draw_layout.switch_group("xint1", "xint1_enz")


def test_a_unit_without_its_switch_fails():
    units = [draw_layout.Device("xint1", f"xm{copy}{part}", "nfet_01v8_lvt", (drain, "x", f"{copy}_s{part}", "vss"), 1.0, 1.5)
             for copy, drain in (("d", "x"), ("o1", "o1")) for part in "aq"]
    switches = [draw_layout.Device("xint1", f"xs{copy}{part}", "nfet_01v8", (f"{copy}_s{part}", f"xint1_en{part}", "vss", "vss"), 1.0, 0.15)
                for copy in ("d", "o1") for part in "aq"]
    with pytest.raises(SystemExit, match="no source switch"):
        draw_layout.unit_places(units, switches[1:], "xint1")
    places, length = draw_layout.unit_places(units, switches, "xint1")
    assert length == 4 and sorted(device.name for device in places.values()) == ["xmda", "xmdq", "xmo1a", "xmo1q"]
    index = {device.name: place for place, device in places.items()}
    assert abs(index["xmda"] - index["xmo1a"]) == 1 and abs(index["xmdq"] - index["xmo1q"]) == 1


# ------------------------------------------------------------------------------
# Off units' sources
# ------------------------------------------------------------------------------

CORE_NODES = {"iin", "n2", "n3", "n4", "n5", "s1", "s3", "s5"}


def held_on_nodes(devices):
    """Unit source nets that a hold device ties to a core node. Such a hold sits
    near mid-supply, so it is a resistance that leaves the net's capacitance
    lossy on the node."""
    units = [device for device in devices if device.model == "nfet_01v8_lvt" and draw_layout.UNIT.match(device.name)]
    sources = {device.source for device in units}
    found = []
    for device in devices:
        if device.model.endswith("_lvt") or device.name.startswith("xmf"):
            continue
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            if near in sources and far in CORE_NODES:
                found.append((device.name, near, far))
    return found


def test_no_off_source_is_held_on_a_core_node(core_blocks):
    held = {name: held_on_nodes(devices) for name, _, devices in core_blocks}
    assert all(not found for found in held.values()), held

    # a node-draining group is pulled up to vdd by a PMOS on its switch's gate
    devices = {name: devices for name, _, devices in core_blocks}
    hold = next(device for device in devices["xint2"] if device.name == "xho1a")
    assert (hold.model, hold.drain, hold.gate, hold.source) == ("pfet_01v8", "xint2_o1_sa", "xint2_ena", "vdd")
    # S5's output copy drains into outc, low enough that a source at vdd would conduct backwards
    hold = next(device for device in devices["xs5"] if device.name == "xto2")
    assert (hold.drain, hold.gate, hold.source) == ("outc", "xs5_rangeb", "xs5_o2_sb")


def test_a_hold_on_a_node_is_found():
    unit = draw_layout.Device("xint2", "xmo2p", "nfet_01v8_lvt", ("n3", "n2", "xint2_o2_sp", "vss"), 1.12, 1.5)
    switch = draw_layout.Device("xint2", "xso2p", "nfet_01v8", ("xint2_o2_sp", "xint2_enp", "vss", "vss"), 1.0, 0.15)
    hold = draw_layout.Device("xint2", "xto2p", "nfet_01v8", ("n3", "xint2_enpb", "xint2_o2_sp", "vss"), 0.42, 0.15)
    assert held_on_nodes([unit, switch, hold]) == [("xto2p", "xint2_o2_sp", "n3")]
    assert held_on_nodes([unit, switch]) == []


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def test_channel_tracks_follow_the_ladder():
    channel = draw_layout.Channel("xs3_2")
    for net in ("s5", "iin", "xs3_kd", "n5", "r3", "s1"):
        channel.attach(draw_layout.Terminal(net, 0.0, 0.0, upward=False))
    channel.settle(0.0)
    order = [net for _, net, _ in channel.tracks]
    assert order == ["xs3_kd", "iin", "s1", "r3", "n5", "s5"]
    # the input and the last integrator's node are never neighbours
    assert abs(order.index("iin") - order.index("n5")) > 1
