"""Coarse core layout."""

import argparse
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BANK_SCHEMATIC = ROOT / "spice" / "atrpga_bank_c.spice"

MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Unit and switch cells from the kit's generator: ring centres, strip pitch, strip and gate-pad spans
UNIT_PITCH_X, UNIT_PITCH_Y = 10.3, 6.31
UNIT_STRIP_PITCH, UNIT_STRIP_Y = 2.29, (-2.68, 2.32)
UNIT_GATE_Y, UNIT_RING_Y = 2.64, 3.155
SWITCH_STRIP_PITCH, SWITCH_STRIP_Y = 0.64, (-4.18, 3.82)
SWITCH_GATE_Y, SWITCH_RING_Y = 4.14, 4.655
SWITCH_RING_BAR_Y = -4.54
SWITCH_FINGER = 8

# Row tracks over the units: eleven via positions on the strips, one gate track above
ROW_TRACKS = [-2.52 + 0.46 * k for k in range(11)]
TRACK_WIDTH = 0.32

BUS_NETS = ["pg", "m1_drain", "fixedp", "fixedn"] + [f"steer{g}{s}" for g in (1, 2, 3, 4) for s in "pn"]
TRUNK_NETS = (["o1p", "o1n", "m1d", "fixedp", "fixedn", "m1_drain"]
              + [f"steer{g}{s}" for g in (1, 2, 3, 4) for s in "pn"]
              + [f"dc{g}" for g in (1, 2, 3, 4)] + [f"tc{g}" for g in range(4)]
              + [f"tcb{g}" for g in range(4)] + ["vss"])
SWITCH_FINGERS = {1: 3, 2: 6, 3: 12, 4: 24}
HOLD_SIDE = {1: 6.1, 2: 8.7, 3: 12.2, 4: 17.3}

# Always-on switches in the middle of the switch row: cell, drain, source, and the side of their source riser
ALWAYS_ON_FINGER = 6
ALWAYS_ON_FINGERS = {"fixed": 14, "m1": 1}
ALWAYS_ON = [("fixed", "o1p", "fixedp", -1), ("m1", "m1d", "m1_drain", 1), ("fixed", "o1n", "fixedn", 1)]

DEVICE_TCL = """load {name}
box 0 0 0 0
magic::gencell sky130::{device} {instance} {options}
select top cell
gds write {name}.gds
"""


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via1(cell, x, y):
    """Via 1 with a metal 1 pad tall enough for a 0.23 um strap."""
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)
    rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def track(cell, x0, x1, y, width=TRACK_WIDTH, layer=MET2):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def column(cell, x, y0, y1, width=0.4, layer=MET3):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def read_row_plan(path=BANK_SCHEMATIC):
    """Unit drain nets row by row, as the schematic's row comments list them."""
    rows = []
    for line in path.read_text().splitlines():
        if re.match(r"\*\s*Row \d+", line):
            rows.append([])
        elif rows and line.startswith("x") and "w=20 l=2 nf=4" in line:
            name, drain = line.split()[:2]
            rows[-1].append((name, drain))
    return rows


def make_devices(build):
    """Draw every device kind with the kit's generators in Magic and read the cells back."""
    devices = {"unit": ("sky130_fd_pr__pfet_01v8_lvt", "w 5 l 2 nf 4 guard 1 botc 0 viagt 100")}
    for group, fingers in SWITCH_FINGERS.items():
        devices[f"switch{group}"] = ("sky130_fd_pr__pfet_01v8_lvt",
                                     f"w 8 l 0.35 nf {fingers} guard 1 botc 0 viagb 100")
        side = HOLD_SIDE[group]
        devices[f"hold{group}"] = ("sky130_fd_pr__cap_mim_m3_1", f"w {side} l {side}")
    for key, fingers in ALWAYS_ON_FINGERS.items():
        devices[f"switch_{key}"] = ("sky130_fd_pr__pfet_01v8_lvt",
                                    f"w {ALWAYS_ON_FINGER} l 0.35 nf {fingers} guard 1 botc 0 viagb 100")
    return run_magic(build, devices, "dev")


def track_order(nets):
    """Row tracks from fixedp to fixedn, the p steering nets, vdd and the n steering nets between them."""
    p_side = sorted(net for net in nets if net.startswith("steer") and net.endswith("p"))
    n_side = sorted(net for net in nets if net.startswith("steer") and net.endswith("n"))
    order = ["fixedp"] + p_side + ["m1_drain", "vdd"] + n_side + ["fixedn"]
    return [net for net in order if net in nets]


def draw_unit_wiring(cell, x, y, nets, drain, dummy):
    """Gate bar, strap vias to the row tracks, and the dummy's gate tie."""
    rect(cell, MET1, x - 4.415, y + 2.525, x + 4.415, y + 2.755)
    if dummy:
        rect(cell, MET1, x - 0.115, y + UNIT_STRIP_Y[1] - 0.01, x + 0.115, y + 2.6)
    else:
        via1(cell, x - 3.435, y + UNIT_GATE_Y)
    for strip in range(5):
        strip_x = x + (strip - 2) * UNIT_STRIP_PITCH
        net = "vdd" if strip % 2 == 0 else drain
        via1(cell, strip_x, y + ROW_TRACKS[nets.index(net)])


def half_width(device):
    """Half the spacing of a switch's centre from its neighbour's in a shared well."""
    (well_x0, _), (well_x1, _) = device.bounding_box()
    return (well_x1 - well_x0) / 2 - 0.265


def draw_bank(library, devices, rows):
    cell = gdstk.Cell("atrpga_bank_c")
    library.add(cell)
    columns = len(rows[0])
    array_left = -UNIT_PITCH_X / 2 - 0.3
    array_right = (columns - 0.5) * UNIT_PITCH_X + 0.3
    array_top = UNIT_PITCH_Y / 2 + 0.3
    array_bottom = -(len(rows) - 0.5) * UNIT_PITCH_Y - 0.3

    # Buses right of both the array and the switch row's last well
    pairs = sum(4 * half_width(devices[f"switch{group}"]) + 3.0 for group in SWITCH_FINGERS) * 2
    singles = sum(2 * half_width(devices[f"switch_{key}"]) + 3.0 for key, _, _, _ in ALWAYS_ON)
    row_right = -3.0 + pairs + singles - 3.0 + 0.265
    bus_x = {net: max(array_right, row_right) + 2.5 + 1.4 * index for index, net in enumerate(BUS_NETS)}
    vdd_x = array_left - 3.5
    mesh_offset = 1.145

    # Place the unit array
    for row, members in enumerate(rows):
        y = -row * UNIT_PITCH_Y
        nets = track_order({drain for _, drain in members} | {"vdd"})
        for col, (name, drain) in enumerate(members):
            x = col * UNIT_PITCH_X
            cell.add(gdstk.Reference(devices["unit"], (x, y)))
            draw_unit_wiring(cell, x, y, nets, drain, name.startswith("xdummy"))

        # Run the row tracks out to the buses
        for index, net in enumerate(nets):
            track_y = y + ROW_TRACKS[index]
            if net == "vdd":
                track(cell, vdd_x - 0.5, array_right - 0.5, track_y)
                via2(cell, vdd_x, track_y)
                for col in range(columns):
                    via2(cell, col * UNIT_PITCH_X + mesh_offset, track_y)
            else:
                first = min(col for col, (_, drain) in enumerate(members) if drain == net)
                track(cell, first * UNIT_PITCH_X - 5.0, bus_x[net] + 0.3, track_y)
                via2(cell, bus_x[net], track_y)
        first = min(col for col, (name, _) in enumerate(members) if not name.startswith("xdummy"))
        track(cell, first * UNIT_PITCH_X - 3.8, bus_x["pg"] + 0.3, y + UNIT_GATE_Y)
        via2(cell, bus_x["pg"], y + UNIT_GATE_Y)

    # Tie the well rings to the vdd mesh
    for boundary in range(len(rows) + 1):
        ring_y = UNIT_RING_Y - boundary * UNIT_PITCH_Y
        rect(cell, MET1, array_left + 0.2, ring_y - 0.115, array_right - 0.2, ring_y + 0.115)
        track(cell, vdd_x - 0.5, array_right - 0.5, ring_y)
        via2(cell, vdd_x, ring_y)
        for col in range(columns):
            via1(cell, col * UNIT_PITCH_X - 1.145, ring_y)
            via2(cell, col * UNIT_PITCH_X + mesh_offset, ring_y)
    for col in range(columns):
        column(cell, col * UNIT_PITCH_X + mesh_offset, array_bottom, array_top, width=1.2)

    # Steering channel below the array
    trunk_top = array_bottom - 2.0
    trunk_y = {net: trunk_top - 0.9 * index for index, net in enumerate(TRUNK_NETS)}
    switch_top = trunk_y[TRUNK_NETS[-1]] - 2.5

    # Place the steering pairs, p half mirrored onto the n half, and the always-on switches between
    order = [(group, "p") for group in (4, 3, 2, 1)] + [(0, None)] + [(group, "n") for group in (1, 2, 3, 4)]
    trunk_span = {net: [bus_x.get(net, array_left), bus_x.get(net, array_left)] for net in TRUNK_NETS}
    holds = []
    x = -3.0
    for group, side in order:
        if not group:
            x = draw_always_on(cell, devices, x, switch_top, trunk_y, trunk_span)
            continue
        fingers = SWITCH_FINGERS[group]
        (well_x0, _), (well_x1, _) = devices[f"switch{group}"].bounding_box()
        half = (well_x1 - well_x0) / 2 - 0.265
        switch_y = switch_top - SWITCH_RING_Y - 0.265
        steer = f"steer{group}{side}"
        on = ("o1" + side, f"tcb{group - 1}")
        off = (f"dc{group}", f"tc{group - 1}")
        pair = [on, off] if side == "p" else [off, on]
        left = x + half
        centres = [left, left + 2 * half]
        for centre, (drain, gate) in zip(centres, pair):
            cell.add(gdstk.Reference(devices[f"switch{group}"], (centre, switch_y)))
            draw_switch_wiring(cell, centre, switch_y, fingers, drain, gate, trunk_y, trunk_span)
        steer_x = left + half
        steer_y = switch_y - 3.5
        track(cell, centres[0] - half + 0.6, centres[1] + half - 0.6, steer_y)
        for centre in centres:
            for strip in range(0, fingers + 1, 2):
                via1(cell, centre + (strip - fingers / 2) * SWITCH_STRIP_PITCH, steer_y)
        rect(cell, MET1, centres[0] - half + 0.1, switch_y + SWITCH_RING_BAR_Y - 0.23,
             centres[1] + half - 0.1, switch_y + SWITCH_RING_BAR_Y)
        hold_y = switch_y - SWITCH_RING_Y - 3.0
        column(cell, steer_x, hold_y, trunk_y[steer] + 0.25)
        via2(cell, steer_x, steer_y)
        via2(cell, steer_x, trunk_y[steer])
        trunk_span[steer][0] = min(trunk_span[steer][0], steer_x)
        holds.append((group, steer_x, hold_y))
        x += 4 * half + 3.0

    # Join each trunk to its bus and label the control and dummy-load ports
    for net in TRUNK_NETS:
        start, end = trunk_span[net]
        track(cell, start - 0.4, end + 0.4, trunk_y[net], width=0.4)
        if net in bus_x:
            via2(cell, bus_x[net], trunk_y[net])
        else:
            label(cell, MET2, net, start - 0.2, trunk_y[net])
    for net, bus in bus_x.items():
        bottom = trunk_y[net] - 0.3 if net in trunk_y else array_bottom
        column(cell, bus, bottom, array_top, width=0.8)
        label(cell, MET3, net, bus, array_top - 0.4)

    # Reservoir capacitors under their pairs, bottom plates on a vdd bar
    placed = []
    for group, steer_x, hold_y in holds:
        hold = devices[f"hold{group}"]
        plate = max((p for p in hold.polygons if (p.layer, p.datatype) == MET4),
                    key=lambda p: p.area())
        (plate_x0, plate_y0), (plate_x1, plate_y1) = plate.bounding_box()
        origin_x = steer_x - (plate_x0 + plate_x1) / 2
        origin_y = hold_y - 2.6 - plate_y1
        cell.add(gdstk.Reference(hold, (origin_x, origin_y)))
        column(cell, steer_x, origin_y + plate_y1 - 0.5, hold_y + 0.25, width=0.6, layer=MET4)
        via3(cell, steer_x, hold_y)
        (box_x0, box_y0), (box_x1, _) = hold.bounding_box()
        placed.append((origin_x + (box_x0 + box_x1) / 2, origin_y + box_y0))
    bar_top = min(bottom for _, bottom in placed) - 1.6
    for centre, bottom in placed:
        column(cell, centre, bar_top - 0.1, bottom + 0.1, width=2.0)
    rect(cell, MET3, vdd_x - 1.0, bar_top - 2.0, x, bar_top)
    column(cell, vdd_x, bar_top - 2.0, array_top, width=2.0)
    label(cell, MET3, "vdd", vdd_x, array_top - 0.4)
    return cell


def draw_always_on(cell, devices, x, switch_top, trunk_y, trunk_span):
    """M1's switch between the base and leg switches, each with its well and source on a riser beside it."""
    trim = (SWITCH_FINGER - ALWAYS_ON_FINGER) / 2
    y = switch_top - SWITCH_RING_Y - 0.265
    for key, drain, source, riser_side in ALWAYS_ON:
        device = devices[f"switch_{key}"]
        fingers = ALWAYS_ON_FINGERS[key]
        half = half_width(device)
        centre = x + half
        cell.add(gdstk.Reference(device, (centre, y)))
        draw_switch_wiring(cell, centre, y, fingers, drain, "vss", trunk_y, trunk_span, trim)

        # Source track out to the riser, and the ring bar that ties the well to it
        source_y = y - 3.5 + trim
        riser_x = centre + riser_side * (half + 1.465)
        sources = [centre + (strip - fingers / 2) * SWITCH_STRIP_PITCH for strip in range(0, fingers + 1, 2)]
        for strip_x in sources:
            via1(cell, strip_x, source_y)
        track(cell, min(sources + [riser_x]) - 0.2, max(sources + [riser_x]) + 0.2, source_y)
        rect(cell, MET1, centre - half + 0.1, y + SWITCH_RING_BAR_Y + trim - 0.23,
             centre + half - 0.1, y + SWITCH_RING_BAR_Y + trim)
        column(cell, riser_x, source_y - 0.25, trunk_y[source] + 0.25)
        via2(cell, riser_x, source_y)
        via2(cell, riser_x, trunk_y[source])
        trunk_span[source][0] = min(trunk_span[source][0], riser_x)
        x += 2 * half + 3.0
    return x


def draw_switch_wiring(cell, x, y, fingers, drain, gate, trunk_y, trunk_span, trim=0.0):
    """Gate bar, drain track and the two drops to the channel; trim shortens each end for narrower fingers."""
    first = x - fingers * SWITCH_STRIP_PITCH / 2
    gate_x0 = first + SWITCH_STRIP_PITCH / 2 - 0.155
    gate_x1 = first + (fingers - 0.5) * SWITCH_STRIP_PITCH + 0.155
    gate_y = y + SWITCH_GATE_Y - trim
    rect(cell, MET1, gate_x0, gate_y - 0.115, gate_x1, gate_y + 0.115)
    via1(cell, first + SWITCH_STRIP_PITCH / 2, gate_y)
    track(cell, min(gate_x0, x - 0.8), gate_x1, gate_y)

    drain_y = y + 2.9 - trim
    strips = [first + strip * SWITCH_STRIP_PITCH for strip in range(1, fingers + 1, 2)]
    for strip_x in strips:
        via1(cell, strip_x, drain_y)
    track(cell, strips[0] - 0.16, strips[-1] + 0.16, drain_y)

    # Source straps down to the ring, which ties the well to the steering node
    for strip in range(0, fingers + 1, 2):
        strip_x = first + strip * SWITCH_STRIP_PITCH
        rect(cell, MET1, strip_x - 0.115, y + SWITCH_RING_BAR_Y + trim - 0.05,
             strip_x + 0.115, y + SWITCH_STRIP_Y[0] + trim + 0.05)

    for net, drop_x, drop_y in ((gate, x - 0.6, gate_y), (drain, x + 0.6, drain_y)):
        column(cell, drop_x, drop_y - 0.25, trunk_y[net] + 0.25)
        via2(cell, drop_x, drop_y)
        via2(cell, drop_x, trunk_y[net])
        trunk_span[net][0] = min(trunk_span[net][0], drop_x)
        trunk_span[net][1] = max(trunk_span[net][1], drop_x)


# Operational amplifier: placement rows from the bottom, each with its wiring channel above.
# A unit is (cell key, schematic instance, nets override); split devices repeat their instance.
OTA_SCHEMATIC = ROOT / "spice" / "atrpga_ota_c.spice"
OTA_PORTS = ["vdd", "vss", "xp", "xn", "sinkp", "sinkn", "yp", "yn", "sensep", "sensen",
             "vcmi", "vcmo", "pg", "ena", "enb"]

# Per-finger widths are the schematic's W / nf; only the finger count is split between units
OTA_MOS = {
    "m15": ("nfet_01v8_lvt", 20, 1, 25),
    "m15_dummy": ("nfet_01v8_lvt", 20, 1, 2),
    "m3": ("nfet_01v8", 8, 4, 21),
    "m3_trim": ("nfet_01v8", 4, 4, 1),
    "mb2": ("nfet_01v8", 8, 4, 1),
    "m4": ("nfet_01v8_lvt", 4.25, 0.5, 8),
    "m8": ("nfet_01v8_lvt", 4, 0.5, 16),
    "m9": ("nfet_01v8_lvt", 4, 1, 4),
    "m9c": ("nfet_01v8_lvt", 9, 0.5, 2),
    "m9pn": ("nfet_01v8_lvt", 4, 1, 2),
    "m11": ("nfet_01v8_lvt", 10, 2, 8),
    "mb4": ("nfet_01v8_lvt", 4.25, 0.5, 2),
    "m3r": ("nfet_01v8", 12, 4, 2),
    "mb9": ("nfet_01v8", 2, 8, 1),
    "mdiode": ("nfet_01v8_lvt", 1, 0.5, 1),
    "msub": ("nfet_01v8_lvt", 2, 0.5, 1),
    "enable_n": ("nfet_01v8", 1, 0.15, 1),
    "m1": ("pfet_01v8_lvt", 5, 0.5, 55),
    "m1_dummy": ("pfet_01v8_lvt", 5, 0.5, 4),
    "tail": ("pfet_01v8_lvt", 5, 2, 28),
    "m5": ("pfet_01v8_lvt", 10, 2, 24),
    "mb5": ("pfet_01v8_lvt", 10, 2, 16),
    "m7": ("pfet_01v8_lvt", 5, 0.5, 56),
    "m10": ("pfet_01v8_lvt", 4, 1, 8),
    "m10pn": ("pfet_01v8_lvt", 4, 1, 4),
    "mrep": ("pfet_01v8_lvt", 5.288, 0.5, 13),
    "mbias": ("pfet_01v8_lvt", 5, 2, 4),
    "mb3": ("pfet_01v8_lvt", 5, 2, 40),
    "m7r": ("pfet_01v8_lvt", 5, 0.5, 1),
    "mfeed": ("pfet_01v8_lvt", 7, 2, 1),
    "m13": ("pfet_01v8_lvt", 4, 2, 16),
    "enable_p": ("pfet_01v8", 1, 0.15, 1),
}

# Resistor arrays: generator, strip width and length, and the strips as (instance, segments)
OTA_RESISTORS = {
    "r3": ("res_high_po_5p73", 21.5, 18, [("xr3p", 1), ("xr3n", 1)]),
    "r15": ("res_high_po_0p69", 5, 7.5, [(None, 1)] + [(name, 1) for name in
                                          ["xr15p", "xr15n", "xr15n", "xr15p"] * 2] + [(None, 1)]),
    "rs7": ("res_high_po_0p35", 0.35, 10, [("xrsp7", 1), ("xrsn7", 1)]),
    "rg": ("res_high_po_0p35", 0.35, 8.75, [("xrgp", 1), ("xrgn", 1)]),
    "rs": ("res_high_po_0p35", 0.35, 25, [("xrsp", 6), ("xrsn", 6)]),
    "rb": ("res_high_po_0p69", 1, 18, [("xrb2", 1), ("xrb6", 1)]),
    "rb9": ("res_high_po_0p69", 1, 17, [("xrb9", 8)]),
    "rm": ("res_high_po_0p69", 1, 13, [("xrm", 1)]),
    "r3r": ("res_high_po_0p69", 2, 18, [("xr3r", 1)]),
    "rct": ("res_high_po_0p69", 1, 15, [("xrct", 1)]),
    "rz": ("res_high_po_0p69", 1, 8, [("xrzp", 1), ("xrzn", 1)]),
}

OTA_CAPS = {"cac": 27, "cc": 28, "cs": 7}

OTA_ROWS = [
    [("cac", "xcacp_0"), ("cac", "xcacn_0"), ("cac", "xcacp_1"), ("cac", "xcacn_1"), ("cc", "xccp"), ("cc", "xccn"),
     ("cs", "xcsp"), ("cs", "xcsn")],
    [("r15", None), ("r3", None), ("rb", None), ("rb9", None), ("rct", None), ("rm", None), ("r3r", None), ("rz", None),
     ("rs7", None), ("rg", None), ("rs", None)],
    [("m15_dummy", "dummy_n"), ("m15", "xm15p"), ("m15", "xm15n"), ("m15", "xm15n"), ("m15", "xm15p"),
     ("m15_dummy", "dummy_n")],
    [("m3", "xm3p"), ("m3_trim", "xm3pt"), ("mb2", "xmb2"), ("mb2", "xmb6"), ("m3_trim", "xm3nt"), ("m3", "xm3n")],
    [("m4", "xm4p"), ("m4", "xm4n"), ("mb4", "xmb4"), ("m9c", "xm9c"), ("m9", "xm9"), ("m9pn", "xm9p"),
     ("m9pn", "xm9n"), ("m11", "xm11"), ("m11", "xm12"), ("m8", "xm8p"), ("m8", "xm8n")]
    + [("enable_n", name) for name in ["xme_vbn", "xme_vcn", "xme_xg", "xme_tail", "xme_sref"]],
    [("mdiode", "xmdp"), ("mdiode", "xmdn"), ("msub", "xmsp"), ("msub", "xmsn"), ("mdiode", "xm8rp"),
     ("mdiode", "xm8rn"), ("mb9", "xmb9"), ("m3r", "xm3r")],
    [("m1_dummy", "dummy_p"), ("m1", "xm1p_0"), ("m1", "xm1n_0"), ("m1", "xm1n_1"), ("m1", "xm1p_1"),
     ("m1_dummy", "dummy_p")],
    [("m1_dummy", "dummy_p"), ("m1", "xm1n_0"), ("m1", "xm1p_0"), ("m1", "xm1p_1"), ("m1", "xm1n_1"),
     ("m1_dummy", "dummy_p")],
    [("tail", "xmtail")] * 4,
    [("m5", "xm5p"), ("m5", "xm5n")],
    [("m5", "xm5n"), ("m5", "xm5p")],
    [("m5", "xm5p"), ("m5", "xm5n")],
    [("m5", "xm5n"), ("m5", "xm5p")],
    [("m7", "xm7p"), ("mb5", "xmb5"), ("m7", "xm7n")],
    [("m10", "xm10"), ("m10pn", "xm10p"), ("m10pn", "xm10n"), ("m13", "xm13"), ("m13", "xm14"),
     ("mrep", "xmrep"), ("mbias", "xmrepb"), ("mbias", "xmb1"), ("mbias", "xmb10")]
    + [("enable_p", name) for name in ["xme_vbc", "xme_ap", "xme_an", "xme_dcm", "xme_dci"]],
    [("m7r", "xm7rp"), ("m7r", "xm7rn"), ("mfeed", "xmfp"), ("mfeed", "xmfn"), ("mb3", "xmb3")],
]

RISER_PITCH = 0.9
CHANNEL_PITCH = 1.0
SPINE_PITCH = 1.2


def read_instances(path):
    """Instance name to its nets, from the subcircuit's device lines."""
    instances = {}
    for line in path.read_text().splitlines():
        if line.startswith("x"):
            fields = line.split()
            nets = [field for field in fields[1:] if not field.startswith("sky130") and "=" not in field]
            instances[fields[0]] = nets
    return instances


def make_ota_devices(build):
    devices = {}
    for key, (model, width, length, fingers) in OTA_MOS.items():
        devices[key] = (f"sky130_fd_pr__{model}", f"w {width} l {length} nf {fingers} guard 1 botc 0 viagt 100")
    for key, (model, width, length, strips) in OTA_RESISTORS.items():
        count = sum(segments for _, segments in strips)
        devices[key] = (f"sky130_fd_pr__{model}", f"w {width} l {length} nx {count} wmax {width} viagt 100")
    for key, side in OTA_CAPS.items():
        devices[key] = ("sky130_fd_pr__cap_mim_m3_1", f"w {side} l {side}")
    return run_magic(build, devices, "ota")


def run_magic(build, devices, prefix):
    script = ["drc off"]
    for name, (device, options) in devices.items():
        script.append(DEVICE_TCL.format(name=f"{prefix}_{name}", device=device, instance=name, options=options))
    script.append("quit -noprompt\n")
    build.mkdir(parents=True, exist_ok=True)
    (build / "devices.tcl").write_text("\n".join(script))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    print(f"layout: drawing {len(devices)} device cells in Magic")
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                       cwd=build, check=True, stdin=subprocess.DEVNULL, stdout=log, stderr=log)
    cells = {}
    for name in devices:
        library = gdstk.read_gds(str(build / f"{prefix}_{name}.gds"))
        top = next(cell for cell in library.cells if cell.name == f"{prefix}_{name}")
        cells[name] = top.references[0].cell
    return cells


def boxes(cell, layer):
    return sorted([tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer], key=lambda box: (box[0][0], box[0][1]))


def via1_flat(cell, x, y):
    """Via 1 on a horizontal metal 1 bar 0.23 um tall, with a pad that encloses it by 0.07 um."""
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.175, y - 0.145, x + 0.175, y + 0.145)
    rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


class Row:
    """Devices side by side on one base line, and the risers they need into the channel above."""

    def __init__(self, cell, base):
        self.cell = cell
        self.base = base
        self.x = 0.0
        self.top = base
        self.risers = []

    def riser(self, net, x, y, via=True):
        if via:
            via2(self.cell, x, y)
        self.risers.append((net, x, y))

    def place(self, device):
        (x0, y0), (x1, y1) = device.bounding_box()
        origin = (self.x - x0, self.base - y0)
        self.cell.add(gdstk.Reference(device, origin))
        self.top = max(self.top, self.base + y1 - y0 + 0.6)
        return origin, self.x + x1 - x0

    def add_mos(self, device, nets):
        drain, gate, source, body = nets
        (ox, oy), right = self.place(device)
        metal1 = [((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)) for (x0, y0), (x1, y1) in boxes(device, MET1)]
        (_, diff_y0), (_, diff_y1) = next(iter(boxes(device, (65, 20))))
        diff_y0, diff_y1 = diff_y0 + oy, diff_y1 + oy
        strips = sorted(box for box in metal1 if abs(box[0][1] - diff_y0) < 0.05 and abs(box[1][1] - diff_y1) < 0.05)
        ring = max(metal1, key=lambda box: box[1][1])
        pads = [box for box in metal1 if box[0][1] > diff_y1 and box is not ring]

        # Gate bar over the poly contacts, out to the riser zone
        gate_y = snap((pads[0][0][1] + pads[0][1][1]) / 2)
        zone = [snap(right + 0.6 + RISER_PITCH * k) for k in range(3)]
        rect(self.cell, MET1, pads[0][0][0], pads[0][0][1], zone[0] + 0.175, pads[0][1][1])
        via1_flat(self.cell, zone[0], gate_y)
        self.riser(gate, zone[0], gate_y)

        # Drain and source tracks across the strips
        drain_y = snap(diff_y1 - 0.3)
        source_y = drain_y - 0.5
        for index, ((x0, _), (x1, _)) in enumerate(strips):
            via1(self.cell, snap((x0 + x1) / 2), source_y if index % 2 == 0 else drain_y)
        for net, y, x_end in ((drain, drain_y, zone[1]), (source, source_y, zone[2])):
            track(self.cell, strips[0][0][0], x_end + 0.2, y)
            self.riser(net, x_end, y)

        # Well or substrate ring
        ring_x = snap(ring[0][0] + 0.5)
        ring_y = snap((ring[0][1] + ring[1][1]) / 2)
        via1_flat(self.cell, ring_x, ring_y)
        self.riser(body, ring_x, ring_y)
        self.x = zone[-1] + 1.2

    def add_resistors(self, device, strips):
        (ox, oy), right = self.place(device)
        metal1 = [((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)) for (x0, y0), (x1, y1) in boxes(device, MET1)]
        ring = max(metal1, key=lambda box: box[1][1])
        pads = [box for box in metal1 if box is not ring]
        (_, cell_y0), (_, cell_y1) = device.bounding_box()
        centre_y = oy + (cell_y0 + cell_y1) / 2
        top_pads = sorted((box for box in pads if box[0][1] > centre_y), key=lambda box: box[0][0])
        bottom_pads = sorted((box for box in pads if box[1][1] < centre_y), key=lambda box: box[0][0])
        ends = {"top": top_pads, "bottom": bottom_pads}
        zone_x = snap(right + 0.6)
        for end, nets in (("top", [top for top, _ in strips]), ("bottom", [bottom for _, bottom in strips])):
            end_pads = ends[end]
            outer = sorted({net for net in nets if not net.startswith("_")}, key=nets.index)
            pad_y = snap((end_pads[0][0][1] + end_pads[0][1][1]) / 2)
            for index, net in enumerate(nets):
                if net.startswith("_") and index + 1 < len(nets) and nets[index + 1] == net:
                    (x0, y0), _ = end_pads[index]
                    _, (x1, y1) = end_pads[index + 1]
                    rect(self.cell, MET1, x0, y0, x1, y1)
            for order, net in enumerate(outer):
                y = pad_y + (order - (len(outer) - 1) / 2) * 0.6
                columns = [index for index, other in enumerate(nets) if other == net]
                for index in columns:
                    (x0, _), (x1, _) = end_pads[index]
                    via1(self.cell, snap((x0 + x1) / 2), y)
                (first_x, _), _ = end_pads[columns[0]]
                track(self.cell, first_x, zone_x + 0.2, y)
                self.riser(net, zone_x, y)
                zone_x += RISER_PITCH
        ring_x = snap(ring[0][0] + 0.5)
        ring_y = snap((ring[0][1] + ring[1][1]) / 2)
        via1_flat(self.cell, ring_x, ring_y)
        self.riser("vss", ring_x, ring_y)
        self.x = zone_x + 1.2

    def add_cap(self, device, top, bottom):
        """Both plates leave on metal 4 stubs, because metal 3 must keep 1.34 um from the cap."""
        (ox, oy), right = self.place(device)
        (_, _), (_, plate_y1) = boxes(device, MET3)[0]
        plates = sorted(boxes(device, MET4), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        via_y = snap(plate_y1 + oy + 1.6)
        for net, ((x0, _), (x1, y1)), offset in ((top, plates[-1], 2.0), (bottom, plates[0], None)):
            x = snap(x0 + ox + offset if offset else (x0 + x1) / 2 + ox)
            column(self.cell, x, y1 + oy - 0.5, via_y + 0.25, width=0.48, layer=MET4)
            via3(self.cell, x, via_y)
            self.riser(net, x, via_y, via=False)
        self.top = max(self.top, via_y + 0.8)
        self.x = right + 1.5


def resistor_strips(instances, strips):
    """(top net, bottom net) for every strip, series segments joined end to end."""
    nets = []
    for name, segments in strips:
        if name is None:
            nets.append(("vss", "vss"))
            continue
        if name in instances:
            first, last = instances[name][:2]
        else:
            first, last = instances[f"{name}_0"][0], instances[f"{name}_{segments - 1}"][1]
        nodes = [first] + [f"_{name}_{k}" for k in range(1, segments)] + [last]
        for k in range(segments):
            low, high = nodes[k], nodes[k + 1]
            nets.append((high, low) if k % 2 == 0 else (low, high))
    return nets


def draw_ota(library, devices):
    cell = gdstk.Cell("atrpga_ota_c")
    library.add(cell)
    instances = read_instances(OTA_SCHEMATIC)
    instances["dummy_n"] = ["vss"] * 4
    instances["dummy_p"] = ["vdd"] * 4
    base = 0.0
    channels = []
    for units in OTA_ROWS:
        row = Row(cell, base)
        for key, name in units:
            if key in OTA_MOS:
                row.add_mos(devices[key], instances[name])
            elif key in OTA_RESISTORS:
                row.add_resistors(devices[key], resistor_strips(instances, OTA_RESISTORS[key][3]))
            else:
                top, bottom = instances[name]
                row.add_cap(devices[key], top, bottom)

        # Channel above the row, one trunk a net
        nets = sorted({net for net, _, _ in row.risers}, key=lambda net: (net not in ("vdd", "vss"), net))
        trunk_y = {net: row.top + 0.8 + CHANNEL_PITCH * index for index, net in enumerate(nets)}
        for net, x, y in row.risers:
            column(cell, x, y - 0.25, trunk_y[net] + 0.25)
            via2(cell, x, trunk_y[net])
        channels.append((trunk_y, {net: [x for other, x, _ in row.risers if other == net] for net in nets}))
        base = row.top + 0.8 + CHANNEL_PITCH * len(nets) + 1.0
        print(f"layout: OTA row {len(channels)}, {len(units)} units, {len(nets)} nets, {row.x:.1f} um wide")

    # Spines on the left for the ports and every net that spans two channels
    spans = {}
    for trunk_y, _ in channels:
        for net in trunk_y:
            spans[net] = spans.get(net, 0) + 1
    spine_nets = sorted((net for net, count in spans.items() if count > 1 or net in OTA_PORTS),
                        key=lambda net: (net not in ("vdd", "vss"), net))
    spine_x = {net: -2.0 - SPINE_PITCH * index for index, net in enumerate(spine_nets)}
    spine_y = {net: [] for net in spine_nets}
    for trunk_y, risers in channels:
        for net, y in trunk_y.items():
            start = min(risers[net]) - 0.25
            end = max(risers[net]) + 0.25
            if net in spine_x:
                start = spine_x[net] - 0.25
                via2(cell, spine_x[net], y)
                spine_y[net].append(y)
            track(cell, start, end, y)
    for net, x in spine_x.items():
        low, high = min(spine_y[net]), max(spine_y[net])
        column(cell, x, low - 0.25, high + 0.25)
        if net in OTA_PORTS:
            label(cell, MET3, net, x, high)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    build = Path(args.out)
    devices = make_devices(build / "devices")
    library = gdstk.Library("atrpga_core_c")
    for device in devices.values():
        library.add(device)
    rows = read_row_plan()
    print(f"layout: bank array of {len(rows)} rows by {len(rows[0])} units")
    bank = draw_bank(library, devices, rows)
    library.write_gds(str(build / "atrpga_bank_c.gds"))
    (x0, y0), (x1, y1) = bank.bounding_box()
    print(f"layout: wrote {build / 'atrpga_bank_c.gds'} ({x1 - x0:.1f} x {y1 - y0:.1f} um)")

    # Coarse-stage amplifier in its own library, because Magic names the device cells by their sizes
    ota_devices = make_ota_devices(build / "devices_ota")
    ota_library = gdstk.Library("atrpga_ota_c")
    for device in ota_devices.values():
        ota_library.add(device)
    ota = draw_ota(ota_library, ota_devices)
    ota_library.write_gds(str(build / "atrpga_ota_c.gds"))
    (x0, y0), (x1, y1) = ota.bounding_box()
    print(f"layout: wrote {build / 'atrpga_ota_c.gds'} ({x1 - x0:.1f} x {y1 - y0:.1f} um)")


if __name__ == "__main__":
    main()
