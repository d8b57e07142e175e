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

# Row tracks over the units: eleven via positions on the strips, one gate track above
ROW_TRACKS = [-2.52 + 0.46 * k for k in range(11)]
TRACK_WIDTH = 0.32

BUS_NETS = ["pg", "m1d", "o1p", "o1n"] + [f"steer{g}{s}" for g in (1, 2, 3, 4) for s in "pn"]
TRUNK_NETS = (["o1p", "o1n"] + [f"steer{g}{s}" for g in (1, 2, 3, 4) for s in "pn"]
              + [f"dc{g}" for g in (1, 2, 3, 4)] + [f"tc{g}" for g in range(4)]
              + [f"tcb{g}" for g in range(4)])
SWITCH_FINGERS = {1: 3, 2: 6, 3: 12, 4: 24}
HOLD_SIDE = {1: 6.1, 2: 8.7, 3: 12.2, 4: 17.3}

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

    script = ["drc off"]
    for name, (device, options) in devices.items():
        script.append(DEVICE_TCL.format(name=f"dev_{name}", device=device, instance=name, options=options))
    script.append("quit -noprompt\n")
    build.mkdir(parents=True, exist_ok=True)
    (build / "devices.tcl").write_text("\n".join(script))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    print("layout: drawing device cells in Magic")
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                       cwd=build, check=True, stdin=subprocess.DEVNULL, stdout=log, stderr=log)

    cells = {}
    for name in devices:
        library = gdstk.read_gds(str(build / f"dev_{name}.gds"))
        top = next(cell for cell in library.cells if cell.name == f"dev_{name}")
        cells[name] = top.references[0].cell
    return cells


def track_order(nets):
    """Row tracks from o1p to o1n, the p steering nets, vdd and the n steering nets between them."""
    p_side = sorted(net for net in nets if net.startswith("steer") and net.endswith("p"))
    n_side = sorted(net for net in nets if net.startswith("steer") and net.endswith("n"))
    order = ["o1p"] + p_side + ["m1d", "vdd"] + n_side + ["o1n"]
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


def draw_bank(library, devices, rows):
    cell = gdstk.Cell("atrpga_bank_c")
    library.add(cell)
    columns = len(rows[0])
    array_left = -UNIT_PITCH_X / 2 - 0.3
    array_right = (columns - 0.5) * UNIT_PITCH_X + 0.3
    array_top = UNIT_PITCH_Y / 2 + 0.3
    array_bottom = -(len(rows) - 0.5) * UNIT_PITCH_Y - 0.3
    bus_x = {net: array_right + 2.5 + 1.4 * index for index, net in enumerate(BUS_NETS)}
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

    # Place the steering pairs, p half mirrored onto the n half
    order = [(group, "p") for group in (4, 3, 2, 1)] + [(group, "n") for group in (1, 2, 3, 4)]
    trunk_span = {net: [bus_x.get(net, array_left), bus_x.get(net, array_left)] for net in TRUNK_NETS}
    holds = []
    x = -3.0
    for group, side in order:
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


def draw_switch_wiring(cell, x, y, fingers, drain, gate, trunk_y, trunk_span):
    """Gate bar, drain track and the two drops to the channel."""
    first = x - fingers * SWITCH_STRIP_PITCH / 2
    gate_x0 = first + SWITCH_STRIP_PITCH / 2 - 0.155
    gate_x1 = first + (fingers - 0.5) * SWITCH_STRIP_PITCH + 0.155
    rect(cell, MET1, gate_x0, y + 4.025, gate_x1, y + 4.255)
    via1(cell, first + SWITCH_STRIP_PITCH / 2, y + SWITCH_GATE_Y)
    track(cell, gate_x0, gate_x1, y + SWITCH_GATE_Y)

    drain_y = y + 2.9
    strips = [first + strip * SWITCH_STRIP_PITCH for strip in range(1, fingers + 1, 2)]
    for strip_x in strips:
        via1(cell, strip_x, drain_y)
    track(cell, strips[0] - 0.16, strips[-1] + 0.16, drain_y)

    # Source straps down to the ring, which ties the well to the steering node
    for strip in range(0, fingers + 1, 2):
        strip_x = first + strip * SWITCH_STRIP_PITCH
        rect(cell, MET1, strip_x - 0.115, y + SWITCH_RING_BAR_Y - 0.05, strip_x + 0.115, y + SWITCH_STRIP_Y[0] + 0.05)

    for net, drop_x, drop_y in ((gate, x - 0.6, y + SWITCH_GATE_Y), (drain, x + 0.6, drain_y)):
        column(cell, drop_x, drop_y - 0.25, trunk_y[net] + 0.25)
        via2(cell, drop_x, drop_y)
        via2(cell, drop_x, trunk_y[net])
        trunk_span[net][0] = min(trunk_span[net][0], drop_x)
        trunk_span[net][1] = max(trunk_span[net][1], drop_x)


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


if __name__ == "__main__":
    main()
