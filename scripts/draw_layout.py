#!/usr/bin/env python3
# ==============================================================================
# draw_layout.py   layout of the hagladder core through Magic
# ==============================================================================
"""Draws the subcircuit core of spice/core.sp into build/layout/core.mag.

Every size, count and net comes from the core's netlist and the leaf netlists
in build/xschem, so the drawing follows the schematic. Magic draws each
distinct device once with the kit's generator, and the script then places
copies, straps and tracks on a fixed grid.
"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["lossy_int", "lossless_int", "splitter", "output_source"]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def split_words(line):
    """Words of a SPICE line, keeping braced expressions whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, word = [], 0, ""
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def evaluate(text, scope):
    value = text.strip()
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1]
    try:
        return float(value)
    except ValueError:
        pass
    names = {key.lower(): number for key, number in scope.items()}
    return float(eval(value.lower(), {"__builtins__": {}, "floor": math.floor, "abs": abs}, names))


class Subcircuit:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.elements = []


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = split_words(line)
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = Subcircuit(words[1].lower(), [port.lower() for port in ports], defaults)
                cells[current.name] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "xc":
                current.elements.append(words)
    return cells


class Device:
    def __init__(self, block, name, model, nets, width, length):
        self.block = block
        self.name = name
        self.model = model
        self.drain, self.gate, self.source, self.bulk = nets
        self.width = width
        self.length = length

    @property
    def pmos(self):
        return "pfet" in self.model


MAX_FINGER = 14.0   # um; LU.2 and LU.3 hold diffusion within 15 um of a tap


def flatten(cells, top="core"):
    """Devices of every block of the core, and the unit count of each node capacitor."""
    core = cells[top]
    scope = {key: evaluate(value, {}) for key, value in core.defaults.items()}
    blocks, capacitors = [], []
    for words in core.elements:
        name = words[0].lower()
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model = nets.pop()
        if model.startswith("sky130_fd_pr__cap_mim_m3_1"):
            width, length = evaluate(parameters["w"], scope), evaluate(parameters["l"], scope)
            capacitors.append((nets[0], nets[1], int(round(evaluate(parameters.get("m", "1"), scope))), width, length))
            continue
        if model not in cells or model not in LEAVES:
            continue
        leaf = cells[model]
        local = {key: evaluate(value, scope) for key, value in leaf.defaults.items()}
        local |= {key: evaluate(value, scope) for key, value in parameters.items()}
        mapping = dict(zip(leaf.ports, nets))
        devices = []
        for element in leaf.elements:
            device_parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in element if "=" in word)}
            terminals = [word.lower() for word in element[1:] if "=" not in word]
            device_model = terminals.pop().replace("sky130_fd_pr__", "")
            copies = evaluate(device_parameters.get("m", "1"), local)
            fan = element[0].lower().startswith("xmf")
            if copies != round(copies) or copies < 1 or (copies != 1 and not fan):
                raise SystemExit(f"{name}.{element[0]}: m = {copies:g} is drawn only on a divider fan")
            nets_here = [mapping.get(net, f"{name}_{net}") for net in terminals]
            width, length = evaluate(device_parameters["w"], local), evaluate(device_parameters["l"], local)
            # a wide device is drawn as parallel fingers, so every diffusion stays near its
            # tap; a divider fan is drawn as its m equal fingers
            fingers = int(copies) if fan else math.ceil(width / MAX_FINGER - 1e-9)
            if fan:
                width *= fingers
            for finger in range(fingers):
                suffix = f"_{finger}" if fingers > 1 else ""
                devices.append(Device(name, element[0].lower() + suffix, device_model, nets_here, width / fingers, length))
        blocks.append((name, model, devices))
    return core, blocks, capacitors

# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


def run_magic(script, folder):
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / script.name).write_text(script.text)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / (script.name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"magic failed on {script.name}, see {folder / (script.name + '.log')}")
    return result.stdout


class Script:
    def __init__(self, name):
        self.name = name
        self.lines = []

    @property
    def text(self):
        return "\n".join(self.lines + ["quit -noprompt", ""])

    def add(self, line):
        self.lines.append(line)


class Shape:
    """Layers of one generated cell, as rectangles in um."""

    def __init__(self, path):
        self.layers = {}
        scale = 0.01
        layer = None
        for line in path.read_text().splitlines():
            if line.startswith("magscale"):
                _, numerator, denominator = line.split()
                scale = 0.01 * int(numerator) / int(denominator)
            elif line.startswith("<< "):
                layer = line[3:-3]
            elif line.startswith("rect ") and layer:
                x1, y1, x2, y2 = (int(word) * scale for word in line.split()[1:])
                self.layers.setdefault(layer, []).append((x1, y1, x2, y2))

    def bounds(self, *layers):
        boxes = [box for layer in layers for box in self.layers.get(layer, [])]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


def device_key(device):
    return (device.model, snap(device.width), snap(device.length))


class Cell:
    """A generated device: its Magic name and the places of its terminals."""

    def __init__(self, key, name, shape):
        self.key = key
        self.name = name
        self.shape = shape
        if key[0].startswith("cap_"):
            return
        model, self.width, self.length = key
        diff = "pdiff" if "pfet" in model else "ndiff"
        self.diff = shape.bounds(diff)
        self.well = shape.bounds("nwell") if "nwell" in shape.layers else None
        self.poly = shape.bounds("poly")
        pad = [box for box in shape.layers["metal1"] if box[1] >= self.diff[3]]
        self.gate = (0.0, max(box[3] for box in pad))
        stripes = sorted(box for box in shape.layers[diff + "c"])
        bottom = min(box[1] for box in shape.layers["metal1"])
        self.terminals = [((box[0] + box[2]) / 2, bottom) for box in (stripes[0], stripes[-1])]
        self.top = max(self.gate[1], self.poly[3])
        self.bottom = min(bottom, self.poly[1], self.diff[1])
        self.half = max(-self.diff[0], self.diff[2])
        self.lvt = "lvt" in model


def generate_devices(keys, folder):
    script = Script("devices.tcl")
    for index, key in enumerate(keys):
        model, width, length = key
        options = "" if model.startswith("cap_") else " nf 1 m 1 guard 0 topc 1 botc 0"
        script.add(f"set name [magic::gencell_makecell sky130::sky130_fd_pr__{model} w {width} l {length}{options}]")
        script.add(f'puts "DEVICE {index} $name"')
        script.add("load $name")
        script.add("save $name")
    output = run_magic(script, folder)
    names = dict(line.split()[1:3] for line in output.splitlines() if line.startswith("DEVICE "))
    cells = {}
    for index, key in enumerate(keys):
        name = names[str(index)]
        cells[key] = Cell(key, name, Shape(folder / f"{name}.mag"))
    return cells

# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------


class CentroidError(Exception):
    pass


def centroid_places(counts, places, runs=None):
    """Shares out places that are symmetric about the origin, so that every group's
    places average to the origin. counts maps a group to its number of places;
    a place is a tuple of coordinates. Places left over go to the group None.
    Pairs of places go to the groups in turn from the centre out, or, with a
    sort key in runs, to one group after another along that key."""
    places = sorted(places, key=lambda place: (sum(value * value for value in place), place))
    total = sum(counts.values())
    if total > len(places):
        raise CentroidError(f"{total} units for {len(places)} places")
    counts = dict(counts)
    if len(places) > total:
        counts[None] = len(places) - total
    origin = tuple(0 for _ in places[0])
    free = set(places)
    result = {group: [] for group in counts}
    need = dict(counts)

    def negate(place):
        return tuple(-value for value in place)

    def take(group, chosen):
        for place in chosen:
            free.remove(place)
            result[group].append(place)
            need[group] -= 1

    odd = sorted((group for group in counts if counts[group] % 2),
                 key=lambda group: (group is None, counts[group], str(group)))
    if origin in free:
        if not odd:
            raise CentroidError("a centre place but no odd group")
        take(odd.pop(0), [origin])
    if len(odd) % 2:
        raise SystemExit("centroid: odd groups cannot share one centroid here")

    # odd groups in pairs: one takes three places that sum to the origin, the other their mirror
    while odd:
        first, second = odd.pop(0), odd.pop(0)
        found = None
        for a in places:
            for b in places:
                c = tuple(-x - y for x, y in zip(a, b))
                triple = {a, b, c}
                mirror = {negate(place) for place in triple}
                if len(triple) == 3 and not triple & mirror and triple <= free and mirror <= free:
                    found = (sorted(triple), sorted(mirror))
                    break
            if found:
                break
        if not found or need[first] < 3 or need[second] < 3:
            raise CentroidError("no place for a pair of odd groups")
        take(first, found[0])
        take(second, found[1])

    # the rest in mirrored pairs, from the centre out, to the group furthest behind
    pairs = []
    for place in places:
        upper = place[::-1] > negate(place)[::-1]
        if place in free and negate(place) in free and upper:
            pairs.append((place, negate(place)))
            free.discard(place)
            free.discard(negate(place))
    free.update(place for pair in pairs for place in pair)
    if runs:
        pairs.sort(key=lambda pair: runs(pair[0]))
        queue = [group for group in counts if group is not None] + [None] * (None in counts)
        for pair in pairs:
            while need[queue[0]] <= 0:
                queue.pop(0)
            take(queue[0], pair)
        return result
    for pair in pairs:
        group = max((group for group in need if need[group] > 0),
                    key=lambda group: (need[group] / counts[group], group is not None, str(group)))
        take(group, pair)
    return result

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

TRACK_PITCH   = 1.0    # metal2 tracks 0.3 um wide, spaced for little coupling
NODE_PITCH    = 1.5    # tracks of the node channel, which run between blocks
TRACK_WIDTH   = 0.3
STRAP_WIDTH   = 0.26   # metal1 straps from device terminals
TRUNK_PITCH   = 2.0    # metal3 trunks 0.4 um wide, spaced for little coupling
TRUNK_WIDTH   = 0.4
DEVICE_GAP    = 0.5    # diffusion to diffusion in a row
GROUP_GAP     = 1.2    # between devices of different threshold or well
ROW_CLEARANCE = 0.6    # device to the first track of a channel

BIAS_ORDER = ["range", "width1", "width0", "vbnc", "vbpcs", "vbpc", "vbps", "vbp", "vdd"]
TOP_NETS = set(BIAS_ORDER)


class Drawing:
    def __init__(self):
        self.commands = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.commands.append(f"box {x1}um {y1}um {x2}um {y2}um")
        self.commands.append(f"paint {layer}")

    def place(self, cell, x, y, flip=False):
        orientation = " v" if flip else ""
        self.commands.append(f"getcell {cell.name}{orientation} child 0 0 parent {snap(x)}um {snap(y)}um")

    def label(self, net, layer, x, y, port=None):
        self.commands.append(f"box {snap(x - 0.1)}um {snap(y - 0.1)}um {snap(x + 0.1)}um {snap(y + 0.1)}um")
        self.commands.append(f"label {net} FreeSans 0.3 0 0 0 c {layer}")
        if port is not None:
            self.commands.append(f"port make {port}")

    def via1(self, x, y):
        self.paint("metal1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.paint("metal2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.paint("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.paint("metal2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.paint("metal3", x - 0.2, y - 0.165, x + 0.2, y + 0.165)
        self.paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    def via3(self, x, y):
        self.paint("metal3", x - 0.19, y - 0.2, x + 0.19, y + 0.2)
        self.paint("metal4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.paint("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def mcon(self, x, y):
        self.paint("locali", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.paint("metal1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        self.paint("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


class Terminal:
    """A metal1 end that a strap takes up or down to its net's track."""

    def __init__(self, net, x, y, upward):
        self.net = net
        self.x = x
        self.y = y
        self.upward = upward


class Channel:
    """Horizontal metal2 tracks between two rows, one for each net. Straps from the
    row above end on the upper tracks and straps from below on the lower ones,
    so no two straps meet; a net that both rows use gets one track on each side."""

    def __init__(self, name, fixed=(), pitch=None):
        self.name = name
        self.pitch = pitch or TRACK_PITCH
        self.from_above = {}
        self.from_below = {}
        self.fixed = list(fixed)
        self.tracks = []
        self.bottom = self.top = 0.0

    def attach(self, terminal):
        if terminal.net in self.fixed:
            return
        side = self.from_below if terminal.upward else self.from_above
        side.setdefault(terminal.net, []).append(terminal)

    def height(self):
        count = len(self.fixed) + len(self.from_above) + len(self.from_below)
        return count * self.pitch + 2 * ROW_CLEARANCE

    def settle(self, bottom):
        """Places the tracks upwards from bottom; returns the channel's top."""
        self.bottom = bottom
        y = bottom + ROW_CLEARANCE + self.pitch / 2
        # shared nets take the tracks nearest their row, so their straps stay short,
        # and signal nodes follow the ladder, so the input and the last nodes never
        # run side by side: 3 fF from iin to n5 costs about 1 dB of rejection
        lower = sorted(self.from_below, key=lambda net: (not global_net(net), chain_rank(net), net))
        upper = sorted(self.from_above, key=lambda net: (global_net(net), chain_rank(net), net))
        for side, nets in (("below", lower), ("fixed", self.fixed), ("above", upper)):
            for net in nets:
                self.tracks.append((side, net, snap(y)))
                y += self.pitch
        self.top = bottom + self.height()
        return self.top

    def track(self, net, upward):
        wanted = "below" if upward else "above"
        for side, name, y in self.tracks:
            if name == net and side in (wanted, "fixed"):
                return y
        raise SystemExit(f"channel {self.name}: no track for {net}")

    def ys(self, net):
        return [y for _, name, y in self.tracks if name == net]


class Layout:
    def __init__(self):
        self.drawing = Drawing()
        self.units = 0
        self.trunks = []          # (net, x, y_low, y_high)
        self.track_spans = {}     # (channel, y) -> [net, x_low, x_high]

    def reach(self, channel, net, y, x):
        span = self.track_spans.setdefault((channel.name, y), [net, x, x])
        span[1] = min(span[1], x)
        span[2] = max(span[2], x)

    def strap(self, channel, terminal):
        y = channel.track(terminal.net, terminal.upward)
        low, high = sorted((terminal.y, y))
        self.drawing.paint("metal1", terminal.x - STRAP_WIDTH / 2, low - (0.16 if terminal.upward else 0),
                           terminal.x + STRAP_WIDTH / 2, high + (0 if terminal.upward else 0.16))
        self.drawing.via1(terminal.x, y)
        self.reach(channel, terminal.net, y, terminal.x)

    def trunk(self, net, x, stops):
        """A metal3 trunk at x through every (channel, y) stop of one net."""
        ys = [y for _, y in stops]
        self.drawing.paint("metal3", x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, max(ys) + 0.2)
        for channel, y in stops:
            self.drawing.via2(x, y)
            self.reach(channel, net, y, x)
        self.trunks.append((net, x, min(ys), max(ys)))

    def finish_tracks(self):
        for (_, y), (net, low, high) in self.track_spans.items():
            self.drawing.paint("metal2", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

TAP_HEIGHT    = 0.41
TAP_CLEARANCE = 0.4


class Row:
    """Devices side by side with their diffusions lined up. A normal row has its
    gate contacts up and its source and drain straps down; a flipped row the
    reverse. A substrate or well tap runs along the source and drain side."""

    def __init__(self, name, flip, tap, gate_tap=False):
        self.name = name
        self.flip = flip
        self.tap = tap
        self.gate_tap = gate_tap
        self.items = []      # (cell, x, left net, right net, gate net)
        self.width = 0.0
        self.ref = 0.0
        self.x0 = 0.0
        self.well_top = None   # a PMOS row's well reaches up to the top channel

    def add(self, cell, left, right, gate, pitch=None):
        """Places a device at a fixed pitch, or else at its own width from the last."""
        if pitch is not None:
            x = self.width + pitch / 2
            self.width += pitch
        else:
            gap = DEVICE_GAP
            if self.items:
                previous = self.items[-1][0]
                if previous.lvt != cell.lvt or ("pfet" in previous.key[0]) != ("pfet" in cell.key[0]):
                    gap = GROUP_GAP
            x = self.width + (gap / 2 if self.items else 0.3) + cell.half
            self.width = x + cell.half + DEVICE_GAP / 2
        self.items.append((cell, x, left, right, gate))
        return x

    def skip(self, distance):
        self.width += distance

    # extents about the reference line, which is the diffusions' far edge
    def reach(self):
        """How far the devices reach past the line, and on the gate side."""
        far = max(cell.diff[1] - cell.bottom for cell, *_ in self.items)
        near = max(cell.top - cell.diff[1] for cell, *_ in self.items)
        return far, near

    def below(self):
        far, near = self.reach()
        if self.flip:
            return near + (TAP_CLEARANCE + TAP_HEIGHT if self.gate_tap else 0)
        return far + TAP_CLEARANCE + TAP_HEIGHT

    def above(self):
        far, near = self.reach()
        if self.flip:
            return far + TAP_CLEARANCE + TAP_HEIGHT
        return near + (TAP_CLEARANCE + TAP_HEIGHT if self.gate_tap else 0)

    def origin(self, cell):
        return self.ref + cell.diff[1] if self.flip else self.ref - cell.diff[1]

    def tap_boxes(self):
        """The tap on the source and drain side, and on the gate side if the row has one."""
        far, near = self.reach()
        sign = 1 if self.flip else -1
        boxes = []
        for distance, upward in ((far, self.flip), (near, not self.flip)):
            edge = self.ref + sign * distance if upward == self.flip else self.ref - sign * distance
            low = edge + TAP_CLEARANCE if upward else edge - TAP_CLEARANCE - TAP_HEIGHT
            boxes.append(((self.x0, low, self.x0 + self.width + 0.6, low + TAP_HEIGHT), upward))
            if not self.gate_tap:
                break
        return boxes

    def terminals(self):
        result = []
        sign = -1 if self.flip else 1
        for cell, x, left, right, gate in self.items:
            oy = self.origin(cell)
            for (tx, ty), net in zip(cell.terminals, (left, right)):
                result.append(Terminal(net, self.x0 + x + tx, oy + sign * ty, self.flip))
            result.append(Terminal(gate, self.x0 + x, oy + sign * cell.gate[1], not self.flip))
        for (x1, y1, x2, y2), upward in self.tap_boxes():
            result.append(Terminal(self.tap, x2 - 0.3, (y1 + y2) / 2, upward))
        return result

    def draw(self, drawing):
        for cell, x, *_ in self.items:
            drawing.place(cell, self.x0 + x, self.origin(cell), self.flip)
        pmos = self.tap != "vss"
        diff, contact = ("nsd", "nsc") if pmos else ("psd", "psc")
        for (x1, y1, x2, y2), _ in self.tap_boxes():
            drawing.paint(diff, x1, y1, x2, y2)
            drawing.paint(contact, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
            drawing.paint("locali", x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12)
            drawing.mcon(x2 - 0.3, (y1 + y2) / 2)
        if pmos:
            boxes = [box for box, _ in self.tap_boxes()]
            low = min([self.origin(cell) + cell.well[1] for cell, *_ in self.items] + [box[1] for box in boxes])
            high = max([self.origin(cell) + cell.well[3] for cell, *_ in self.items] + [box[3] for box in boxes])
            high = max(high + 0.4, self.well_top or high)
            drawing.paint("nwell", self.x0 - 0.4, low - 0.4, self.x0 + self.width + 1.0, high)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

UNIT = re.compile(r"^xm(\w+?)(a|p|q|[ew]?\[\d+\])$")

# unit switch gates by setting and width level
CONDUCTS = {
    "ena":   lambda fast, level: level != 1,
    "enp":   lambda fast, level: level == 3,
    "enq":   lambda fast, level: level != 0,
    "range": lambda fast, level: fast,
    "rw0":   lambda fast, level: fast and bool(level & 1),
    "rw1":   lambda fast, level: fast and bool(level & 2),
}
STATES = [(fast, level) for fast in (False, True) for level in range(4)]


def switch_group(block, gate):
    name = gate[len(block) + 1:] if gate.startswith(block + "_") else gate
    if name not in CONDUCTS:
        raise SystemExit(f"{block}: unit switch on gate {gate}, which no state table covers")
    return name


def centroid_offsets(units, diode=None):
    """Offsets in places of each copy's width-weighted centroid of conducting
    units from the diode's, or from the mean of the copies' centroids in a
    block with no diode. units holds (copy, group, width, place) tuples, and
    the result maps (fast, level, copy) to the offset."""
    copies = sorted({copy for copy, *_ in units}, key=str)
    if not copies or (diode is not None and diode not in copies):
        raise SystemExit("centroid: no units, or no units of the diode")
    offsets = {}
    for fast, level in STATES:
        centres = {}
        for copy in copies:
            on = [(width, place) for owner, group, width, place in units
                  if owner == copy and CONDUCTS[group](fast, level)]
            if not on:
                raise SystemExit(f"centroid: copy {copy} conducts nowhere at {fast, level}")
            centres[copy] = sum(width * place for width, place in on) / sum(width for width, _ in on)
        reference = centres[diode] if diode is not None else sum(centres.values()) / len(centres)
        for copy in copies:
            if copy != diode:
                offsets[(fast, level, copy)] = centres[copy] - reference
    return offsets


def unit_places(units, switches, block, limit=6):
    """Unit row places, {index: device}, and the row length. Every group of two
    or more units is centred on the row by centroid_places. The single parts
    cannot each sit on the centre, so they fill the middle of the row in the
    order that brings each copy's switched subsets nearest its diode's."""
    gates = {switch.drain: switch.gate for switch in switches}
    groups = {}
    for device in units:
        if device.source not in gates:
            raise SystemExit(f"{block}: unit {device.name} has no source switch")
        groups.setdefault((device.drain, switch_group(block, gates[device.source])), []).append(device)
    singles = [members[0] for members in groups.values() if len(members) == 1]
    counts = {key: len(members) for key, members in groups.items() if len(members) > 1}
    diode = next((device.drain for device in units if device.drain == device.gate), None)

    def score(chosen):
        rows = [(device.drain, switch_group(block, gates[device.source]), device.width, place / 2)
                for place, device in chosen.items() if device is not None]
        offsets = [abs(value) for value in centroid_offsets(rows, diode).values()]
        return round(max(offsets), 9), round(sum(value * value for value in offsets), 9)

    for spare in range(limit):
        length = len(units) + spare
        places = [2 * index - (length - 1) for index in range(length)]
        for middle in range(len(singles), len(singles) + spare + 1):
            if (length - middle) % 2:
                continue
            inner = sorted(places, key=lambda place: (abs(place), place))[:middle]
            outer = [(place,) for place in places if place not in inner]
            odd = sum(count % 2 for count in counts.values()) + (len(outer) - sum(counts.values())) % 2
            if odd % 2 or len(outer) < sum(counts.values()):
                continue
            try:
                shares = centroid_places(counts, outer) if outer else {}
            except CentroidError:
                continue
            chosen = {}
            for key, picked in shares.items():
                for place, device in zip(sorted(picked), groups[key] if key is not None else [None] * len(picked)):
                    chosen[place[0]] = device
            best = None
            # swaps from a few fixed starts, so the result is the same on every run
            for start in range(3):
                slots = singles[start:] + singles[:start] + [None] * (middle - len(singles))
                trial = dict(chosen) | dict(zip(sorted(inner, key=lambda place: (abs(place), place)), slots))
                current = score(trial)
                improved = True
                while improved:
                    improved = False
                    for first in range(len(inner)):
                        for second in range(first + 1, len(inner)):
                            a, b = inner[first], inner[second]
                            if trial[a] is None and trial[b] is None:
                                continue
                            trial[a], trial[b] = trial[b], trial[a]
                            value = score(trial)
                            if value < current:
                                current, improved = value, True
                            else:
                                trial[a], trial[b] = trial[b], trial[a]
                if best is None or current < best[0]:
                    best = (current, dict(trial))
            return {(place + length - 1) // 2: device for place, device in best[1].items()}, length
    raise SystemExit(f"{block}: no centred unit row")


def row_places(counts, limit=6):
    """Common-centroid places along a row, adding the fewest inner dummies that let
    every group share the centre. Returns {group: [index, ...]} and the row length."""
    total = sum(counts.values())
    for spare in range(limit):
        length = total + spare
        if length % 2:
            places = [(2 * index,) for index in range(-(length // 2), length // 2 + 1)]
        else:
            places = [(2 * index + 1,) for index in range(-(length // 2), length // 2)]
        try:
            shares = centroid_places(counts, places)
        except CentroidError:
            continue
        offset = length - 1
        return {group: sorted((place[0] + offset) // 2 for place in chosen) for group, chosen in shares.items()}, length
    raise SystemExit(f"no common-centroid row for {counts}")


def fan_finger(fan):
    """The unit finger that every device of a divider fan is a whole number of."""
    total = sum(device.width for device in fan)
    smallest = min(device.width for device in fan)
    for fingers in range(1, 400):
        unit = total / fingers
        if unit > smallest + 1e-9:
            continue
        if all(abs(device.width / unit - round(device.width / unit)) < 1e-3 for device in fan):
            break
    else:
        raise SystemExit(f"{fan[0].block}: fan widths share no unit")
    if unit < 0.42:
        raise SystemExit(f"{fan[0].block}: fan finger of {unit:.3f} um is under the kit's minimum width")
    sample = fan[0]
    return Device(sample.block, "finger", sample.model, (sample.drain, sample.gate, sample.source, sample.bulk),
                  unit, sample.length)


class Block:
    """One leaf instance of the core as a column of rows: range switches, unit
    copies, divider fan and PMOS sources, from the bottom up."""

    def __init__(self, name, devices, cells):
        self.name = name
        self.cells = cells
        self.rows = []
        self.x0 = 0.0
        pmos = [device for device in devices if device.pmos]
        # the pm_a capacitor sits in the row under the sources, its gate strap
        # rising to the channel where pm_a has its track
        cancel = [device for device in devices if device.name.startswith("xmcc")]
        fan = [device for device in devices if not device.pmos and device.name.startswith("xmf")]
        units = [device for device in devices if not device.pmos and device not in fan + cancel and UNIT.match(device.name)
                 and device.model.endswith("_lvt")]
        others = [device for device in devices if not device.pmos and device not in fan + units + cancel]

        switch_row = Row(f"{name}_switches", True, "vss")
        unit_row = Row(f"{name}_units", False, "vss")
        if units:
            self.unit_rows(units, others, unit_row, switch_row)
        else:
            for device in others:
                switch_row.add(self.cell(device), device.drain, device.source, device.gate)
        self.rows.append(switch_row)
        if units:
            self.rows.append(unit_row)
        if fan:
            self.rows.append(self.fan_row(fan))
        for device in cancel:
            self.rows[-1].add(self.cell(device), device.drain, device.source, device.gate)
        self.rows.append(self.pmos_row(pmos))
        self.width = max(row.width for row in self.rows) + 1.0

    def cell(self, device):
        return self.cells[device_key(device)]

    def unit_rows(self, units, others, unit_row, switch_row):
        places, length = unit_places(units, others, self.name)
        order = [places.get(index) for index in range(length)]

        sample = self.cell(units[0])
        switch_cells = [self.cell(device) for device in others]
        pitch = 2 * max([self.cell(device).half for device in units] + [cell.half for cell in switch_cells]) + DEVICE_GAP
        free = list(others)
        unit_row.add(sample, "vss", "vss", "vss", pitch=pitch)
        switch_row.skip(pitch)
        for device in order:
            if device is None:
                unit_row.add(sample, "vss", "vss", "vss", pitch=pitch)
                switch_row.skip(pitch)
                continue
            unit_row.add(self.cell(device), device.drain, device.source, device.gate, pitch=pitch)
            partner = next((other for other in free if other.drain == device.source), None)
            if partner is None:
                switch_row.skip(pitch)
                continue
            free.remove(partner)
            switch_row.add(self.cell(partner), partner.drain, partner.source, partner.gate, pitch=pitch)
        unit_row.add(sample, "vss", "vss", "vss", pitch=pitch)
        switch_row.skip(pitch)
        for device in free:
            switch_row.add(self.cell(device), device.drain, device.source, device.gate)

    def fan_row(self, fan):
        finger = fan_finger(fan)
        unit = finger.width
        sample = fan[0]
        cell = self.cells[device_key(finger)]
        groups = {}
        for device in fan:
            groups[device.drain] = groups.get(device.drain, 0) + int(round(device.width / unit))
        shares, length = row_places(groups)
        order = [None] * length
        for net, indices in shares.items():
            for index in indices:
                order[index] = net
        row = Row(f"{self.name}_fan", False, "vss")
        row.add(cell, "vss", "vss", "vss")
        for net in order:
            if net is None:
                row.add(cell, "vss", "vss", "vss")
            else:
                row.add(cell, net, sample.source, sample.gate)
        row.add(cell, "vss", "vss", "vss")
        return row

    def pmos_row(self, pmos):
        # the main sources are taller than the 15 um that a p-diffusion may lie from its well tap
        row = Row(f"{self.name}_sources", False, "vdd", gate_tap=True)
        groups = {}
        for device in pmos:
            match = UNIT.match(device.name)
            key = match.group(1) if match and device.model.endswith("_lvt") else None
            groups.setdefault(key, []).append(device)
        for key in sorted(groups, key=lambda key: (key is None, str(key))):
            members = sorted(groups[key], key=lambda device: device.name)
            if key is not None:
                always = [device for device in members if device.name.endswith("a")]
                switched = [device for device in members if device not in always]
                half = (len(switched) + 1) // 2
                members = switched[:half] + always + switched[half:]
            for device in members:
                row.add(self.cell(device), device.drain, device.source, device.gate)
        return row

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

CAP_PITCH_X     = 12.0  # the unit's own bottom-plate via sits 0.4 um right of its plate
CAP_TRACK       = 0.4
CAP_SPACE       = 0.6   # node track to the vss shield between two nodes
CAP_CLEAR       = 1.2   # plate edge to a node track, so the MIM sits 1.34 um from other metal3
CAP_TRUNK       = 0.6
CAP_TRUNK_PITCH = 3.0   # node trunks run the array height, so they are kept apart


class CapacitorArray:
    """Unit MIM capacitors in a common-centroid array inside a ring of dummies.
    Bottom plates of a row form one metal3 band, and a metal4 strap down every
    column joins the bands to vss. Below each row runs a channel of metal3
    tracks, one a node, and every unit's top plate drops a metal4 stub to its
    node's track. Each node has a metal4 trunk on both sides of the array, and
    a unit joins the track from the nearer side, so no track crosses the array."""

    def __init__(self, capacitors, cell):
        self.cell = cell
        self.nodes = [node for node, *_ in capacitors]
        for node, bottom, *_ in capacitors:
            if bottom != "vss":
                raise SystemExit(f"capacitor on {node}: bottom plate on {bottom}, the array has vss only")
        counts = {node: count for node, _, count, *_ in capacitors}
        total = sum(counts.values())
        shape = cell.shape
        self.plate = shape.bounds("metal3")
        self.top_plate = shape.bounds("mimcapcontact")
        self.bottom_via = shape.bounds("via3")
        count = len(self.nodes)
        self.channel = 2 * CAP_CLEAR + count * CAP_TRACK + (count - 1) * (2 * CAP_SPACE + TRACK_WIDTH)
        self.pitch_y = self.plate[3] - self.plate[1] + self.channel
        best = None
        for rows in range(3, 41, 2):
            columns = math.ceil(total / rows)
            columns += 1 - columns % 2
            places = [(column, row) for column in range(-(columns // 2), columns // 2 + 1)
                      for row in range(-(rows // 2), rows // 2 + 1)]
            # each node in runs along the rows from the top, mirrored below the centre,
            # so a row holds few nodes and their tracks stay short
            try:
                shares = centroid_places(counts, places, runs=lambda place: (-place[1], place[0]))
            except CentroidError:
                continue
            aspect = abs(math.log((columns + 2) * CAP_PITCH_X / ((rows + 2) * self.pitch_y)))
            if best is None or aspect < best[0]:
                best = (aspect, columns, rows, shares)
        if best is None:
            raise SystemExit("no common-centroid capacitor array")
        _, self.columns, self.rows, shares = best
        self.node_of = {}
        for node, chosen in shares.items():
            for column, row in chosen:
                self.node_of[(column + self.columns // 2 + 1, row + self.rows // 2 + 1)] = node
        self.side = count * CAP_TRUNK_PITCH + 1.0
        self.width = (self.columns + 2) * CAP_PITCH_X + 2 * self.side
        self.height = (self.rows + 2) * self.pitch_y

    def draw(self, layout, x0, top, rise, taken):
        """Draws the array with its top edge at top and its trunks up to rise, clear
        of the metal3 trunks at taken. Returns the trunks' places by node, and the
        place of the vss strap that rises."""
        drawing = layout.drawing
        first = x0 + self.side - self.plate[0]
        last = first + (self.columns + 1) * CAP_PITCH_X
        right_edge = last + self.bottom_via[2] + 0.5

        def clear(x, step):
            while any(abs(x - other) < TRUNK_PITCH for other in taken):
                x += step
            taken.append(x)
            return x

        sides = [{}, {}]
        x = first + self.plate[0] - 1.0
        for node in self.nodes:
            x = clear(x, -0.1)
            sides[0][node] = x
            x -= CAP_TRUNK_PITCH
        x = right_edge + 1.0
        for node in self.nodes:
            x = clear(x, 0.1)
            sides[1][node] = x
            x += CAP_TRUNK_PITCH
        middle = (first + last) / 2
        lowest = top
        shields = []
        track_ys = {(side, node): [] for side in (0, 1) for node in self.nodes}
        for row in range(self.rows + 2):
            centre = top - self.plate[3] - (self.rows + 1 - row) * self.pitch_y
            band_low = centre + self.plate[1]
            drawing.paint("metal3", first + self.plate[0], band_low, last + self.plate[2], centre + self.plate[3])
            step = CAP_TRACK + 2 * CAP_SPACE + TRACK_WIDTH
            present = [node for node in self.nodes
                       if any(self.node_of.get((column, row)) == node for column in range(self.columns + 2))]
            rails = {node: band_low - CAP_CLEAR - CAP_TRACK / 2 - index * step for index, node in enumerate(present)}
            for index in range(len(present) - 1):
                shield = band_low - CAP_CLEAR - CAP_TRACK - CAP_SPACE - TRACK_WIDTH / 2 - index * step
                shields.append(shield)
                drawing.paint("metal3", first + self.plate[0], shield - TRACK_WIDTH / 2, last + self.plate[2], shield + TRACK_WIDTH / 2)
            lowest = min(lowest, band_low - self.channel)
            reach = [{node: None for node in present} for _ in (0, 1)]
            for column in range(self.columns + 2):
                x = first + column * CAP_PITCH_X
                drawing.place(self.cell, x, centre)
                node = self.node_of.get((column, row))
                if node is None:
                    drawing.paint("metal4", x + self.top_plate[2] - 0.5, centre - 1.0, x + self.bottom_via[2], centre + 1.0)
                    continue
                plate_x = x + (self.top_plate[0] + self.top_plate[2]) / 2
                drawing.paint("metal4", plate_x - 0.4, rails[node], plate_x + 0.4, centre + self.top_plate[1] + 0.5)
                drawing.via3(plate_x, rails[node])
                side = 0 if x <= middle else 1
                previous = reach[side][node]
                reach[side][node] = plate_x if previous is None else (min if side else max)(previous, plate_x)
            for side in (0, 1):
                for node, x in reach[side].items():
                    if x is None:
                        continue
                    trunk = sides[side][node]
                    drawing.paint("metal3", min(trunk, x) - 0.4, rails[node] - CAP_TRACK / 2,
                                  max(trunk, x) + 0.4, rails[node] + CAP_TRACK / 2)
                    drawing.via3(trunk, rails[node])
                    track_ys[(side, node)].append(rails[node])
        strap_x = [first + column * CAP_PITCH_X + (self.bottom_via[0] + self.bottom_via[2]) / 2
                   for column in range(self.columns + 2)]
        vss_x = next(x for x in reversed(strap_x) if all(abs(x - other) >= TRUNK_PITCH for other in taken))
        taken.append(vss_x)
        for x in strap_x:
            drawing.paint("metal4", x - 0.24, lowest, x + 0.24, rise + 0.2 if x == vss_x else top)
            for y in shields:
                drawing.via3(x, y)
        for side in (0, 1):
            for node, x in sides[side].items():
                drawing.paint("metal4", x - CAP_TRUNK / 2, min(track_ys[(side, node)]) - 0.3, x + CAP_TRUNK / 2, rise + 0.2)
        self.bottom = lowest
        self.top = top
        return [(node, x) for side in sides for node, x in side.items()], vss_x


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

BLOCK_GAP = 3.0
# splitters side by side, so that the splitter nodes, which carry no capacitor, stay short
BLOCK_ORDER = ["xint2", "xint1", "xs1", "xint3", "xs3", "xs5", "xout", "xint5", "xint4"]
SIGNAL_ORDER = ["iin", "s1", "n2", "n3", "s3", "n4", "n5", "s5", "iout"]


def global_net(net):
    return not re.match(r"^x\w+?_", net)


def chain_rank(net):
    """Place of a node along the ladder; other nets sit in the middle."""
    return SIGNAL_ORDER.index(net) if net in SIGNAL_ORDER else len(SIGNAL_ORDER) / 2


def trunk_order(block, top, bottom):
    """Nets that need a trunk in a block, with the signal nodes spread among the
    others so that no two node trunks run side by side."""
    nets = []
    local_top = {net for net in top.from_below if not global_net(net) and net.startswith(block.name + "_")}
    for net in sorted({net for channel in block.channels for net in channel.from_above | channel.from_below} | local_top):
        count = sum((net in channel.from_above) + (net in channel.from_below) for channel in block.channels)
        if global_net(net):
            count += net in (top.fixed if net in TOP_NETS else bottom.fixed)
        else:
            count += net in top.from_below
        if count >= 2:
            nets.append(net)
    signals = [net for net in nets if global_net(net) and net not in TOP_NETS and net != "vss"]
    others = [net for net in nets if net not in signals]
    order = []
    for index, net in enumerate(signals):
        order.append(net)
        share = len(others) * (index + 1) // len(signals) - len(others) * index // len(signals)
        order += others[:share]
        others = others[share:]
    return order + others


def assemble(blocks, capacitors, cap_cell, ports):
    layout = Layout()
    drawing = layout.drawing

    signal_nets = list(SIGNAL_ORDER)
    for block in blocks:
        for row in block.rows:
            for terminal in row.terminals():
                if global_net(terminal.net) and terminal.net not in TOP_NETS and terminal.net not in signal_nets + ["vss"]:
                    signal_nets.append(terminal.net)
    bottom = Channel("bottom", ["vss"] + signal_nets, pitch=NODE_PITCH)
    top = Channel("top", BIAS_ORDER)

    # tracks of each block's channels
    for block in blocks:
        block.channels = [Channel(f"{block.name}_{index}") for index in range(len(block.rows))]
        for index, row in enumerate(block.rows):
            for terminal in row.terminals():
                if terminal.upward:
                    (block.channels[index + 1] if index + 1 < len(block.rows) else top).attach(terminal)
                else:
                    block.channels[index].attach(terminal)
        block.trunk_nets = trunk_order(block, top, bottom)
        block.width = max(block.width, len(block.trunk_nets) * TRUNK_PITCH + 1.2)

    # blocks side by side in signal order
    x = 0.0
    for block in blocks:
        block.x0 = x
        for row in block.rows:
            row.x0 = x
        x += block.width + BLOCK_GAP
    core_width = x - BLOCK_GAP

    # rows and channels stacked upwards from the node channel
    floor = bottom.settle(0.0)
    ceiling = floor
    for block in blocks:
        y = floor
        for channel, row in zip(block.channels, block.rows):
            y = channel.settle(y)
            row.ref = y + row.below()
            y = row.ref + row.above()
        ceiling = max(ceiling, y)
    top.settle(ceiling)

    # The gate straps of the PMOS sources climb from their row to the top
    # channel, over 100 um in the shorter blocks, and the bias tracks run the
    # core's width. Over the substrate their 1 pF to vss against the lines'
    # decoupling to vdd put a share of the supply ripple on every source's
    # gate (doc/failures/supply_rejection_width.rst); over the n-well, which
    # is vdd, that capacitance tracks the supply instead.
    for block in blocks:
        block.rows[-1].well_top = top.top + 0.4

    # devices and straps
    for block in blocks:
        for index, row in enumerate(block.rows):
            row.draw(drawing)
            for terminal in row.terminals():
                if terminal.upward:
                    channel = block.channels[index + 1] if index + 1 < len(block.rows) else top
                else:
                    channel = block.channels[index]
                layout.strap(channel, terminal)

    # trunks joining each net's tracks in a block and its global track
    used = []
    for block in blocks:
        for slot, net in enumerate(block.trunk_nets):
            stops = [(channel, y) for channel in block.channels for y in channel.ys(net)]
            if global_net(net):
                glob = top if net in TOP_NETS else bottom
                stops += [(glob, y) for y in glob.ys(net)]
            else:
                stops += [(top, y) for y in top.ys(net)]
            x = block.x0 + 0.6 + slot * TRUNK_PITCH
            layout.trunk(net, x, stops)
            used.append(x)

    # capacitor array under the node channel, its trunks rising to their tracks
    array = CapacitorArray(capacitors, cap_cell)
    layout.units = (array.columns + 2) * (array.rows + 2)
    array_x = max(0.0, (core_width - array.width) / 2)
    rise = -2.0
    trunks, vss_x = array.draw(layout, array_x, rise - 2.0, rise, used)
    for node, x in trunks + [("vss", vss_x)]:
        y = bottom.ys(node)[0]
        drawing.via3(x, rise)
        drawing.paint("metal3", x - TRUNK_WIDTH / 2, rise - 0.2, x + TRUNK_WIDTH / 2, y + 0.2)
        drawing.via2(x, y)
        layout.reach(bottom, node, y, x)

    # supply and shield tracks run the whole width; ports sit at the left ends
    left = min(0.0, array_x) - 2.0
    right = max(core_width, array_x + array.width) + 1.0
    for channel in (top, bottom):
        for _, net, y in channel.tracks:
            if net in ("vss", "vdd") or net in ports:
                layout.reach(channel, net, y, left + 0.3)
            if net in ("vss", "vdd"):
                layout.reach(channel, net, y, right - 0.3)
    layout.finish_tracks()
    sources = [block.rows[-1] for block in blocks]
    drawing.paint("nwell", sources[0].x0 - 0.4, top.bottom, sources[-1].x0 + sources[-1].width + 1.0, top.top + 0.4)
    labelled = set()
    for channel in (top, bottom):
        for _, net, y in channel.tracks:
            if net in ports and net not in labelled:
                labelled.add(net)
                drawing.label(net, "metal2", left + 0.3, y, ports.index(net) + 1)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise SystemExit(f"ports with no track: {missing}")
    return layout


def tcl(layout, name):
    script = Script(f"{name}.tcl")
    script.add("drc off")
    script.add(f"load {name}")
    script.add("box 0 0 0 0")
    script.lines.extend(layout.drawing.commands)
    script.add("select top cell")
    script.add(f"save {name}")
    script.add(f"gds write {name}.gds")
    return script


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--blocks", help="comma-separated block instances, for a partial drawing")
    parser.add_argument("--name", default="core")
    arguments = parser.parse_args()

    netlists = [ROOT / f"build/xschem/{leaf}.spice" for leaf in LEAVES] + [ROOT / "spice/core.sp"]
    for path in netlists:
        if not path.exists():
            raise SystemExit(f"missing {path.relative_to(ROOT)}; run make netlists")
    core, blocks, capacitors = flatten(read_subcircuits(netlists))
    if arguments.blocks:
        wanted = arguments.blocks.split(",")
        blocks = [block for block in blocks if block[0] in wanted]

    folder = pathlib.Path(arguments.out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    keys = set()
    for _, _, devices in blocks:
        keys |= {device_key(device) for device in devices}
        fan = [device for device in devices if device.name.startswith("xmf")]
        if fan:
            keys.add(device_key(fan_finger(fan)))
    widths = {(width, length) for *_, width, length in capacitors}
    if len(widths) != 1:
        raise SystemExit(f"capacitor units of more than one size: {widths}")
    cap_key = ("cap_mim_m3_1", *widths.pop())
    cells = generate_devices(sorted(keys) + [cap_key], folder)

    blocks.sort(key=lambda block: BLOCK_ORDER.index(block[0]) if block[0] in BLOCK_ORDER else len(BLOCK_ORDER))
    planned = [Block(name, devices, cells) for name, _, devices in blocks]
    ports = core.ports
    layout = assemble(planned, capacitors, cells[cap_key], ports)
    run_magic(tcl(layout, arguments.name), folder)
    devices = sum(len(row.items) for block in planned for row in block.rows)
    print(f"{arguments.name}: {len(planned)} blocks, {devices} transistors with dummies, "
          f"{layout.units} capacitor units with dummies, written to {folder / (arguments.name + '.mag')}")


if __name__ == "__main__":
    main()
