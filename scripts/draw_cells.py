#!/usr/bin/env python3
# ==============================================================================
# draw_cells.py   xschem views of the core's arrayed leaf cells
# ==============================================================================
"""Writes cells/{lossy_int,lossless_int,splitter,output_source}.sch and .sym, or into the
folder given as the only argument.

The three cells are arrays of one unit slice, so they are drawn from the
tables below rather than by hand. Every device pin carries a net label, and
the reason for each size sits beside the device. Run it again after a change
to a table; the .sch files say that they are generated.
"""

import pathlib
import sys

CELLS = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent.parent / "cells")

# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

NMOS = "sky130_fd_pr/nfet_01v8_lvt.sym"
NMOS_SWITCH = "sky130_fd_pr/nfet_01v8.sym"
PMOS = "sky130_fd_pr/pfet_01v8_lvt.sym"
PMOS_SWITCH = "sky130_fd_pr/pfet_01v8.sym"

INTEGRATOR_UNIT = ("2.8", "1.5", "0.2 V overdrive at 10 uA; long for flicker, 22 fF a unit on C")
SPLITTER_UNIT = ("1.41", "0.75", "0.2 V overdrive at 10 uA; short for a node pole at 25x the edge, long enough for flicker")
LOSS_UNIT = ("1.12", "1.5", "0.4 of a unit, so the divided loss wastes little current")
LOSS_RANGE_W = "1.75"   # range units of the loss copy, 1.56 times wider: the 20 MHz setting lags more
# The 0.4 and 0.6 parts of the loss copy are sized by simulation, not by width.
# At 0.42 um the narrow-width effect makes a plain fraction draw 0.47 to 0.54
# of its integrator part at ff_cold, so the small part is 0.5 um and carries a
# little more loss, which level 0 needs against its splitters' lag there. A
# longer part would break the row's implant.
LOSS_PARTS = (("0.5", "1.5"), ("0.7", "1.5"))
SWITCH_UNIT = ("2.5", "0.15", "range switch in the source, 2 mV drop; gate never on the node")
HOLD_UNIT = ("0.42", "0.15")
DIVIDER_FAN_W = 33.1   # common-gate fan of a full copy, all units together
DIVIDER_FAN_L = "1"
FOLLOWER_W = 16        # rest follower width a unit of current, weak inversion for a low gate line
FOLLOWER_L = "0.5"
# Supply-ripple cancellation on the always-on slice's middle node pm_a, which
# follows vdd through its cascode at both settings: about 90 fF at nsrc = 2
# balances the ten cascodes' drain junctions to the well, x's wiring to vdd
# and the off units' gate overlap to their sources at vdd in the extracted
# core (doc/failures/supply_rejection_width.rst), at 8.4 fF/um2 of gate oxide.
CANCEL_W = "{2.1*nsrc}"
CANCEL_L = "2.5"


def junction(width):
    """Drain and source areas of a single-finger device."""
    width = width.strip("{}")
    return {"ad": f"{{{width}*0.29}}", "as": f"{{{width}*0.29}}",
            "pd": f"{{2*({width}+0.29)}}", "ps": f"{{2*({width}+0.29)}}"}


def escape(value):
    """xschem reads braces in a property as quotes, so SPICE's own are escaped."""
    return value.replace("{", "\\{").replace("}", "\\}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    """Devices on a grid, joined by net labels."""

    def __init__(self):
        self.lines = []
        self.labels = 0
        self.column = 0
        self.row = 0

    def label(self, x, y, net, flip=False):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, symbol, name, model, width, length, drain, gate, source, bulk, note, bus=1, mult="1"):
        x, y = 400 * self.column, 200 * self.row
        self.row += 1
        if self.row == 8:
            self.row, self.column = 0, self.column + 1
        pmos = "pfet" in symbol
        values = {"L": length, "W": width, "nf": "1", "mult": mult, "model": model, "spiceprefix": "X"}
        values |= junction(width)
        values |= {"nrd": "0", "nrs": "0", "sa": "0", "sb": "0", "sd": "0"}
        instance = f"{name}[{bus - 1}:0]" if bus > 1 else name
        body = " ".join(f"{key}={escape(value)}" for key, value in values.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={instance} {body}}}")
        top, bottom = (source, drain) if pmos else (drain, source)
        self.label(x + 20, y - 30, top, flip=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, flip=True)
        self.label(x + 20, y, bulk, flip=True)
        self.lines.append(f"T {{{note}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")

    def pins(self, names):
        for number, name in enumerate(names):
            self.lines.append(f"C {{devices/iopin.sym}} -300 {40 * number} 0 0 {{name=p{number + 1} lab={name}}}")

    def text(self, note):
        x = -300
        y = -80
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.3 0.3 {{}}")


def part(width, fraction):
    """A fraction of a unit's width, on the layout grid."""
    return f"{round(float(width) * fraction / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".")


def scaled(width, scale):
    return f"{{{width}*{scale}}}" if scale else width


def unit_array(sheet, prefix, unit, drain, gate, note, range_width=None, scale=None, parts=None, steps=True,
               hold="vdd"):
    """One NMOS device as switched unit groups on one gate.

    width1 and width0 pick one of four widths for each setting: 0.4, 0.6,
    1.0 or 1.4 units at 2 MHz, and 5.4, 7.6, 10 or 12.4 at 20 MHz. Without
    steps the nine range units are always on at 20 MHz, which a splitter uses:
    its width sets only its pole and noise, and fewer units keep its node small.

    hold is where an off group's source goes: "vdd" through a PMOS that its
    switch's own gate drives, "drain" through an NMOS to the group's drain,
    or a net that takes both devices.
    """
    width, length, _ = unit
    full = range_width or width
    low = prefix.lower()
    switch, switch_length, _ = SWITCH_UNIT
    (little, little_length), (big, big_length) = parts or ((part(width, 0.4), length), (part(width, 0.6), length))
    sheet.device(NMOS, f"M{prefix}A", "nfet_01v8_lvt", scaled(little, scale), little_length, drain, gate, f"{low}_sa", "vss", note)
    sheet.device(NMOS, f"M{prefix}P", "nfet_01v8_lvt", scaled(little, scale), little_length, drain, gate, f"{low}_sp", "vss",
                 "0.4 unit, on at level 3 only")
    sheet.device(NMOS, f"M{prefix}Q", "nfet_01v8_lvt", scaled(big, scale), big_length, drain, gate, f"{low}_sq", "vss",
                 "0.6 unit, on at every level but 0")
    sheet.device(NMOS, f"M{prefix}", "nfet_01v8_lvt", scaled(full, scale), length, drain, gate, f"{low}_sb", "vss",
                 "on with range", bus=5 if steps else 9)
    if steps:
        sheet.device(NMOS, f"M{prefix}E", "nfet_01v8_lvt", scaled(full, scale), length, drain, gate, f"{low}_se", "vss",
                     "on with range and width0", bus=2)
        sheet.device(NMOS, f"M{prefix}W", "nfet_01v8_lvt", scaled(full, scale), length, drain, gate, f"{low}_sw", "vss",
                     "on with range and width1, ten units at 20 MHz with width1 alone", bus=4)
    small_switch, large_switch = part(switch, 0.4), part(switch, 0.6)
    sheet.device(NMOS_SWITCH, f"S{prefix}A", "nfet_01v8", small_switch, switch_length, f"{low}_sa", "ena", "vss", "vss",
                 "switch in proportion to its unit")
    sheet.device(NMOS_SWITCH, f"S{prefix}P", "nfet_01v8", small_switch, switch_length, f"{low}_sp", "enp", "vss", "vss",
                 "switch in proportion to its unit")
    sheet.device(NMOS_SWITCH, f"S{prefix}Q", "nfet_01v8", large_switch, switch_length, f"{low}_sq", "enq", "vss", "vss",
                 "switch in proportion to its unit")
    sheet.device(NMOS_SWITCH, f"S{prefix}", "nfet_01v8", switch, switch_length, f"{low}_sb", "range", "vss", "vss",
                 SWITCH_UNIT[2], bus=5 if steps else 9)
    holds = [("A", "ena"), ("P", "enp"), ("Q", "enq"), ("", "range")]
    if steps:
        sheet.device(NMOS_SWITCH, f"S{prefix}E", "nfet_01v8", switch, switch_length, f"{low}_se", "rw0", "vss", "vss", "as the range units", bus=2)
        sheet.device(NMOS_SWITCH, f"S{prefix}W", "nfet_01v8", switch, switch_length, f"{low}_sw", "rw1", "vss", "vss", "as the range units", bus=4)
        holds += [("E", "rw0"), ("W", "rw1")]
    for group, control in holds:
        source = f"{low}_s{(group or 'b').lower()}"
        if hold != "drain":
            sheet.device(PMOS_SWITCH, f"H{prefix}{group}", "pfet_01v8", *HOLD_UNIT, source, control,
                         "vdd" if hold == "vdd" else hold, "vdd",
                         "off units' sources pulled up with the switch as an inverter; a hold to a node near "
                         "mid-supply is a resistance that leaves the sources' capacitance lossy on the node")
        if hold != "vdd":
            sheet.device(NMOS_SWITCH, f"T{prefix}{group}", "nfet_01v8", *HOLD_UNIT, drain if hold == "drain" else hold,
                         control + "b", source, "vss", "off units' sources held at a low drain, so no unit conducts backwards")


def source_array(sheet):
    """1 + 9 cascoded PMOS slices sized by nsrc, the node's DC in units of I_B."""
    main, cascode = "{10*nsrc}", "{5*nsrc}"
    sheet.device(PMOS, "MPMA", "pfet_01v8_lvt", main, "2", "pm_a", "vbp", "vdd", "vdd",
                 "0.25 V overdrive at nsrc x 10 uA; long for flicker and gds")
    sheet.device(PMOS, "MPM", "pfet_01v8_lvt", main, "2", "pm_b", "vbps", "vdd", "vdd",
                 "switched at the gate by vbps, no switch in the source", bus=9)
    sheet.device(PMOS, "MPCA", "pfet_01v8_lvt", cascode, "0.5", "x", "vbpc", "pm_a", "vdd",
                 "cascode, 0.18 V overdrive; narrow to keep the node's drain load small")
    sheet.device(PMOS, "MPC", "pfet_01v8_lvt", cascode, "0.5", "x", "vbpcs", "pm_b", "vdd",
                 "switched with its main by vbpcs", bus=9)
    sheet.device(PMOS_SWITCH, "TPC", "pfet_01v8", *HOLD_UNIT, "pm_b", "range", "vdd", "vdd",
                 "holds the off slices' middle at vdd, so no supply capacitance lands on x")
    sheet.device(NMOS_SWITCH, "MCC", "nfet_01v8", CANCEL_W, CANCEL_L, "vss", "pm_a", "vss", "vss",
                 "gate to ground on the always-on slice's middle, which follows vdd: draws from x the supply "
                 "current that the ten cascodes' drain junctions to the well put in, at both settings")


def inverter(sheet):
    sheet.device(PMOS_SWITCH, "MIP", "pfet_01v8", "1", "0.15", "rangeb", "range", "vdd", "vdd", "rangeb for the hold switches")
    sheet.device(NMOS_SWITCH, "MIN", "nfet_01v8", "0.5", "0.15", "rangeb", "range", "vss", "vss", "rangeb for the hold switches")


def nand(sheet, name, output, first, second):
    sheet.device(PMOS_SWITCH, f"M{name}PA", "pfet_01v8", "1", "0.15", output, first, "vdd", "vdd", "nand")
    sheet.device(PMOS_SWITCH, f"M{name}PB", "pfet_01v8", "1", "0.15", output, second, "vdd", "vdd", "nand")
    sheet.device(NMOS_SWITCH, f"M{name}NA", "nfet_01v8", "1", "0.15", output, first, f"{name.lower()}n", "vss", "nand")
    sheet.device(NMOS_SWITCH, f"M{name}NB", "nfet_01v8", "1", "0.15", f"{name.lower()}n", second, "vss", "vss", "nand")


def not_gate(sheet, name, output, input, note):
    sheet.device(PMOS_SWITCH, f"M{name}P", "pfet_01v8", "1", "0.15", output, input, "vdd", "vdd", note)
    sheet.device(NMOS_SWITCH, f"M{name}N", "nfet_01v8", "0.5", "0.15", output, input, "vss", "vss", note)


def width_gate(sheet, steps=True, complements=True):
    """Controls of the width groups and their complements for the holds.

    Level 0 (width1 width0 = 00) has the 0.4 unit A, level 1 the 0.6 unit Q
    alone, level 2 both and level 3 all three.
    """
    not_gate(sheet, "V0", "width0b", "width0", "width0b")
    not_gate(sheet, "V1", "width1b", "width1", "width1b")
    nand(sheet, "GA", "ena", "width0", "width1b")
    if complements:
        not_gate(sheet, "WA", "enab", "ena", "enab for the 0.4 unit's hold")
    nand(sheet, "GQ", "enq", "width0b", "width1b")
    if complements:
        not_gate(sheet, "WQ", "enqb", "enq", "enqb for the 0.6 unit's hold")
    nand(sheet, "GP", "enpb", "width0", "width1")
    not_gate(sheet, "WP", "enp", "enpb", "enp for the level 3 unit")
    if steps:
        nand(sheet, "G0", "rw0b", "range", "width0")
        not_gate(sheet, "W0", "rw0", "rw0b", "rw0 for the two range and width0 units")
        nand(sheet, "G1", "rw1b", "range", "width1")
        not_gate(sheet, "W1", "rw1", "rw1b", "rw1 for the four range and width1 units")


def divider_fan(sheet, common, outputs, total, rest, share=1):
    """Common-gate fan that divides one copy: m units to each output, the rest to the rest node.

    Every output is m equal fingers (m= on the kit's device, with mult for its
    mismatch), so no two outputs differ in width and the narrow-width terms of
    the model cancel as they do in the drawn fingers. share is the copy's
    current in units of a full copy; the fan narrows with it, so every fan
    runs at one density and vbnc suits them all.
    """
    finger = f"{{{DIVIDER_FAN_W * share:g}/{total}}}"
    for number, (output, units) in enumerate(outputs, 1):
        sheet.device(NMOS, f"MF{number}", "nfet_01v8_lvt", finger, DIVIDER_FAN_L, output, "vbnc", common, "vss",
                     f"{units} fingers of 1/{total} of {DIVIDER_FAN_W * share:g} um", mult=f"{{{units}}}")
    sheet.device(NMOS, "MFR", "nfet_01v8_lvt", finger, DIVIDER_FAN_L, rest, "vbnc", common, "vss",
                 "the other fingers, drained at the rest node", mult=f"{{{total}-{'-'.join(units for _, units in outputs)}}}")


def rest_node(sheet, unit, rest, share, range_share):
    """Rest node held at the node voltage by an NMOS follower from vdd.

    A replica of half a node unit at half a unit's current sets the follower's
    gate line rg one follower Vgs above the node voltage, so the rest fingers
    drain at the voltage of the nodes that the divided fingers drain into, and
    the replica is the only current added. share and range_share are the rest
    current of the always-on and of each range unit of the copy, in unit
    currents, and the follower units scale with them so that every follower
    runs at the replica's density. The nine range followers take rg through a
    pass device when range is high and sit at vss when it is low.
    """
    width, length, _ = unit
    switch, switch_length, _ = SWITCH_UNIT
    always = f"{{{FOLLOWER_W}*{share}}}"
    each = f"{{{FOLLOWER_W}*{range_share}}}"
    sheet.device(PMOS, "FRP", "pfet_01v8_lvt", "5", "2", "rg", "vbp", "vdd", "vdd",
                 "half a source slice on vbp; no cascode, so rg may sit a Vgs above the nodes")
    sheet.device(NMOS, "FRR", "nfet_01v8_lvt", f"{FOLLOWER_W / 2:g}", FOLLOWER_L, "rg", "rg", "rr", "vss",
                 "follower replica at half a unit's current, the followers' density")
    sheet.device(NMOS, "FRD", "nfet_01v8_lvt", part(width, 0.5), length, "rr", "rr", "rs", "vss",
                 "half unit at half a unit's current: the node voltage")
    sheet.device(NMOS_SWITCH, "FRS", "nfet_01v8", part(switch, 0.5), switch_length, "rs", "vdd", "vss", "vss",
                 "dummy switch of the half unit, as on the node")
    sheet.device(NMOS, "FRA", "nfet_01v8_lvt", always, FOLLOWER_L, "vdd", "rg", rest, "vss",
                 "follower of the always-on units' rest current")
    sheet.device(NMOS, "FR", "nfet_01v8_lvt", each, FOLLOWER_L, "vdd", "rgs", rest, "vss",
                 "followers of the range units' rest current", bus=9)
    sheet.device(PMOS_SWITCH, "FRG", "pfet_01v8", "0.42", "0.15", "rgs", "rangeb", "rg", "vdd",
                 "passes rg to the range followers; gates only, so minimum size")
    sheet.device(NMOS_SWITCH, "FRH", "nfet_01v8", "0.42", "0.15", "rgs", "rangeb", "vss", "vss",
                 "holds the range followers off at vss")


def symbol(name, ports, parameters):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname' + "".join(f" {key}=@{key}" for key in parameters) + '"',
             'template="name=x1' + "".join(f" {key}={value}" for key, value in parameters.items()) + '"', "}",
             "V {}", "S {}", "E {}"]
    height = 20 * len(ports) + 20
    lines.append(f"P 4 5 -60 -20 60 -20 60 {height - 20} -60 {height - 20} -60 -20 {{}}")
    for number, port in enumerate(ports):
        y = 20 * number
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -55 {height - 15} 0 0 0.25 0.25 {{}}")
    lines.append("T {@name} -55 -35 0 0 0.25 0.25 {}")
    (CELLS / f"{name}.sym").write_text("\n".join(lines) + "\n")


def schematic(name, ports, sheet, note):
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.pins(ports)
    sheet.text(note + " Generated by scripts/draw_cells.py.")
    (CELLS / f"{name}.sch").write_text("\n".join(head + sheet.lines) + "\n")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def lossy_int():
    ports = ["x", "o1", "vbp", "vbps", "vbpc", "vbpcs", "range", "width1", "width0", "vdd", "vss"]
    sheet = Sheet()
    unit_array(sheet, "D", INTEGRATOR_UNIT, "x", "x", "diode: the termination, gm of the state")
    unit_array(sheet, "O1", INTEGRATOR_UNIT, "o1", "x", "state copy out, " + INTEGRATOR_UNIT[2])
    source_array(sheet)
    width_gate(sheet, complements=False)
    symbol("lossy_int", ports, {"nsrc": "2"})
    schematic("lossy_int", ports, sheet, "Lossy integrator: diode and copy on the capacitor node x.")


def lossless_int():
    ports = ["x", "o1", "o2", "vbp", "vbps", "vbpc", "vbpcs", "vbnc", "range", "width1", "width0", "vdd", "vss"]
    sheet = Sheet()
    unit_array(sheet, "O1", INTEGRATOR_UNIT, "o1", "x", "state copy out, " + INTEGRATOR_UNIT[2])
    unit_array(sheet, "O2", INTEGRATOR_UNIT, "o2", "x", "state copy out")
    unit_array(sheet, "L", LOSS_UNIT, "ld", "x", "loss copy, 0.4 of the state, 1 of nfan back into x",
               range_width=LOSS_RANGE_W, parts=LOSS_PARTS, hold="drain")
    divider_fan(sheet, "ld", [("x", "1")], "nfan", "rest", share=0.4)
    rest_node(sheet, INTEGRATOR_UNIT, "rest", f"{LOSS_UNIT[0]}/{INTEGRATOR_UNIT[0]}*(nfan-1)/nfan",
              f"{LOSS_RANGE_W}/{INTEGRATOR_UNIT[0]}*(nfan-1)/nfan")
    source_array(sheet)
    inverter(sheet)
    width_gate(sheet)
    symbol("lossless_int", ports, {"nsrc": "2", "nfan": "16"})
    schematic("lossless_int", ports, sheet, "Lossless integrator: no diode, Q = 2.5 g nfan from its own divided copy.")


def splitter():
    ports = ["x", "o1", "o2", "k1", "k2", "k3", "k4", "rest", "h2", "vbp", "vbps", "vbpc", "vbpcs", "vbnc", "range", "width1", "width0", "vdd", "vss"]
    sheet = Sheet()
    unit_array(sheet, "D", SPLITTER_UNIT, "x", "x", "diode: sums the inputs, " + SPLITTER_UNIT[2], steps=False)
    unit_array(sheet, "O1", SPLITTER_UNIT, "o1", "x", "plain copy out", steps=False)
    unit_array(sheet, "O2", SPLITTER_UNIT, "o2", "x", "plain copy out, w2 times wide", scale="w2", steps=False,
               hold="h2")
    unit_array(sheet, "K", SPLITTER_UNIT, "kd", "x", "copy shared by the k outputs", steps=False, hold="drain")
    divider_fan(sheet, "kd", [("k1", "m1"), ("k2", "m2"), ("k3", "m3"), ("k4", "m4")], "ntot", "rest")
    rest_node(sheet, SPLITTER_UNIT, "rest", "mrest/ntot", "mrest/ntot")
    source_array(sheet)
    inverter(sheet)
    width_gate(sheet, steps=False)
    symbol("splitter", ports, {"nsrc": "2", "w2": "1", "m1": "1", "m2": "1", "m3": "1", "m4": "1", "ntot": "10", "mrest": "6"})
    schematic("splitter", ports, sheet, "Splitter: diode node with plain and divided k copies.")


def output_source():
    ports = ["x", "c", "vbp", "vbps", "vbpc", "vbpcs", "vbnc", "range", "vdd", "vss"]
    sheet = Sheet()
    source_array(sheet)
    sheet.device(NMOS, "MOC", "nfet_01v8_lvt", f"{DIVIDER_FAN_W:g}", DIVIDER_FAN_L, "x", "vbnc", "c", "vss",
                 "cascode of S5's output copy at fan density, so the load's voltage never sets its current", bus=2)
    inverter(sheet)
    symbol("output_source", ports, {"nsrc": "3"})
    schematic("output_source", ports, sheet, "Output source: nsrc I_B into the load node, built as a node's source.")


if __name__ == "__main__":
    output_source()
    lossy_int()
    lossless_int()
    splitter()
