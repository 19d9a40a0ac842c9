#!/usr/bin/env python3
# ==============================================================================
# draw_dac.py   layout of the tuning DAC through Magic
# ==============================================================================
"""Draws the subcircuit tune_dac of build/xschem/tune_dac.spice into
build/layout/tune_dac.mag, with the rows, channels and helpers of the core's
layout script."""

import argparse
import importlib.util
import math
import pathlib
import re
import shutil

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("draw_layout", ROOT / "scripts/draw_layout.py")
base = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(base)

UNIT = re.compile(r"^xm(r|o|b\d)(\[\d+\])?$")
TRACK_PITCH = 0.8      # metal2 tracks; every DAC net is at DC, so coupling does not matter
TRUNK_PITCH = 1.0      # metal3 trunks left of the rows
MAX_ASPECT  = 3.0

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def read_devices(path):
    """Devices of tune_dac, wide ones split into fingers as in the core."""
    cells = base.read_subcircuits([path])
    if "tune_dac" not in cells:
        raise SystemExit(f"{path}: no subcircuit tune_dac")
    dac = cells["tune_dac"]
    devices = []
    for words in dac.elements:
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        model = terminals.pop().replace("sky130_fd_pr__", "")
        if int(round(base.evaluate(parameters.get("m", "1"), {}))) != 1:
            raise SystemExit(f"{words[0]}: m other than 1 is not drawn")
        name = words[0].lower()
        width, length = base.evaluate(parameters["w"], {}), base.evaluate(parameters["l"], {})
        fingers = 1 if UNIT.match(name) else math.ceil(width / base.MAX_FINGER - 1e-9)
        for finger in range(fingers):
            suffix = f"_{finger}" if fingers > 1 else ""
            devices.append(base.Device("dac", name + suffix, model, terminals, width / fingers, length))
    return dac.ports, devices


def unit_groups(devices):
    """Units by the net they drain into: the reference, the offset and each bit."""
    groups = {}
    for device in devices:
        if UNIT.match(device.name):
            groups.setdefault(device.drain, []).append(device)
    keys = {base.device_key(device) for members in groups.values() for device in members}
    if len(keys) != 1:
        raise SystemExit(f"units of more than one size: {sorted(keys)}")
    return groups

# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------


def unit_grid(counts, pitch_x, pitch_y):
    """Columns, rows and places of every group on an odd grid about its centre,
    each group on one centroid, with the squarest drawing that fits. Places
    are (column, row) from the lower left, inside a ring of dummies, so the
    grid with its ring runs from 0 to columns + 1 and rows + 1."""
    total = sum(counts.values())
    best = None
    for columns in range(1, 41, 2):
        rows = math.ceil(total / columns)
        rows += 1 - rows % 2
        places = [(column, row) for column in range(-(columns // 2), columns // 2 + 1)
                  for row in range(-(rows // 2), rows // 2 + 1)]
        try:
            shares = base.centroid_places(counts, places)
        except base.CentroidError:
            continue
        aspect = abs(math.log((columns + 2) * pitch_x / ((rows + 2) * pitch_y)))
        if aspect > math.log(MAX_ASPECT):
            continue
        if best is None or (len(places), aspect) < (best[0], best[1]):
            best = (len(places), aspect, columns, rows, shares)
    if best is None:
        raise SystemExit(f"no common-centroid grid for {counts}")
    _, _, columns, rows, shares = best
    placed = {group: sorted((column + columns // 2 + 1, row + rows // 2 + 1) for column, row in chosen)
              for group, chosen in shares.items()}
    return columns, rows, placed

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


def array_rows(groups, cells, pitch_y):
    sample = next(iter(groups.values()))[0]
    cell = cells[base.device_key(sample)]
    pitch_x = 2 * cell.half + base.DEVICE_GAP
    columns, rows, placed = unit_grid({net: len(members) for net, members in groups.items()}, pitch_x, pitch_y)
    owner = {place: net for net, chosen in placed.items() if net is not None for place in chosen}
    queue = {net: sorted(members, key=lambda device: device.name) for net, members in groups.items()}
    result = []
    for row in range(rows + 2):
        line = base.Row(f"units_{row}", False, "vss")
        for column in range(columns + 2):
            net = owner.get((column, row))
            if net is None:
                line.add(cell, "vss", "vss", "vss", pitch=pitch_x)
            else:
                device = queue[net].pop()
                line.add(cell, device.drain, device.source, device.gate, pitch=pitch_x)
        result.append(line)
    return result, columns, rows


def device_row(name, devices, cells, tap):
    row = base.Row(name, False, tap)
    for device in devices:
        row.add(cells[base.device_key(device)], device.drain, device.source, device.gate)
    return row

# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------


def assemble(rows, ports):
    layout = base.Layout()
    drawing = layout.drawing
    channels = [base.Channel(f"channel_{index}", pitch=TRACK_PITCH) for index in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for terminal in row.terminals():
            channels[index + (1 if terminal.upward else 0)].attach(terminal)

    # rows and channels stacked upwards
    y = channels[0].settle(0.0)
    for channel, row in zip(channels[1:], rows):
        row.ref = y + row.below()
        y = channel.settle(row.ref + row.above())

    for index, row in enumerate(rows):
        row.draw(drawing)
        for terminal in row.terminals():
            layout.strap(channels[index + (1 if terminal.upward else 0)], terminal)

    # one metal3 trunk left of the rows for each net on more than one track
    stops = {}
    for channel in channels:
        for _, net, y in channel.tracks:
            stops.setdefault(net, []).append((channel, y))
    trunks = {}
    slot = 0
    for net in sorted(stops, key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net)):
        if len(stops[net]) < 2 and net not in ports:
            continue
        x = -1.0 - slot * TRUNK_PITCH
        slot += 1
        if len(stops[net]) > 1:
            layout.trunk(net, x, stops[net])
        else:
            channel, y = stops[net][0]
            layout.reach(channel, net, y, x)
        trunks[net] = x
    layout.finish_tracks()

    missing = [port for port in ports if port not in trunks]
    if missing:
        raise SystemExit(f"ports with no track: {missing}")
    for net in ports:
        channel, y = stops[net][0]
        drawing.label(net, "metal2", trunks[net], y, ports.index(net) + 1)
    return layout


def drawn(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("timestamp")]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/tune_dac.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    arguments = parser.parse_args()

    netlist = pathlib.Path(arguments.netlist)
    if not netlist.exists():
        raise SystemExit(f"missing {netlist}; run make netlists")
    ports, devices = read_devices(netlist)
    groups = unit_groups(devices)
    units = [device for members in groups.values() for device in members]
    others = [device for device in devices if device not in units]

    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("tune_dac.*"):
        old.unlink()
    work = folder / "tune_dac_devices"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    keys = sorted({base.device_key(device) for device in devices})
    cells = base.generate_devices(keys, work)
    # device cells join the core's in build/layout, named by their parameters
    for path in work.glob("*.mag"):
        target = folder / path.name
        if target.exists() and drawn(target) != drawn(path):
            raise SystemExit(f"{target} is another device of the same name")
        shutil.move(str(path), target)
    shutil.rmtree(work)

    # unit rows at the pitch they will get, from one row of each kind drawn alone
    cascodes = [device for device in others if device.model.endswith("_lvt")]
    pmos = [device for device in others if device.pmos]
    switches = [device for device in others if device not in cascodes and device not in pmos]
    switches.sort(key=lambda device: (device.name.startswith("xmin"), device.name))
    trial = base.Row("trial", False, "vss")
    sample = cells[base.device_key(units[0])]
    trial.add(sample, "a", "b", "c")
    pitch_y = trial.below() + trial.above() + 2 * base.ROW_CLEARANCE + 7 * TRACK_PITCH
    unit_rows, columns, rows = array_rows(groups, cells, pitch_y)
    layout_rows = unit_rows + [device_row("cascodes", cascodes, cells, "vss"),
                               device_row("switches", switches, cells, "vss"),
                               device_row("inverters", pmos, cells, "vdd")]
    layout = assemble(layout_rows, ports)
    base.run_magic(base.tcl(layout, "tune_dac"), folder)
    print(f"tune_dac: {len(units)} units in {columns} x {rows} places inside a ring of dummies, "
          f"{len(others)} other devices, written to {folder / 'tune_dac.mag'}")


if __name__ == "__main__":
    main()
