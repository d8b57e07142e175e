"""Control logic SPICE writer."""

import argparse
import json
import os
import re
import sys

PORT_ORDER = (
    "vdd vss g0 g1 g2 g3 en tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 "
    "tf0 tf1 tfb0 tfb1 ena enb"
).split()

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}


class ConversionError(Exception):
    pass


def default_cell_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ConversionError("PDK_ROOT is not set; the kit's cell library is read from it")
    return os.path.join(
        pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"
    )


def read_cells(path):
    """Pins and transistor lines of every cell in the kit's SPICE library."""
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt" and len(fields) >= 2:
                current = fields[1]
                cells[current] = (fields[2:], [])
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "Xx":
                cells[current][1].append(fields)
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


def local_name(kind):
    """The project's name for its transcription of a kit cell."""
    return "atrpga_ctrl_" + kind.removeprefix("sky130_fd_sc_hd__")


def merged_cell(kind, pins, devices):
    """A kit cell's transistors with parallel fingers written once, with m.

    Fingers are parallel when they share gate, bulk, model and parameters and join the same
    two nets; the kit's cells give them no diffusion areas, so m of them is the same device
    count. Every kit transistor instance is a subcircuit with a model of its own that ngspice
    evaluates at every iteration, so one device for each group of fingers cuts that work.
    """
    groups = {}
    for fields in devices:
        if len(fields) < 6:
            raise ConversionError(f"{kind}: transistor line {' '.join(fields)} is short")
        drain, gate, source, bulk, model = fields[1:6]
        if any("=" in node for node in (drain, gate, source, bulk, model)):
            raise ConversionError(f"{kind}: transistor line {' '.join(fields)} is not d g s b model")
        if any(field.split("=")[0].lower() in ("m", "mult") for field in fields[6:]):
            raise ConversionError(f"{kind}: transistor {fields[0]} already has a multiplier")
        key = (tuple(sorted((drain, source))), gate, bulk, model, tuple(fields[6:]))
        groups.setdefault(key, [drain, gate, source, bulk, model, fields[6:], 0])[6] += 1
    lines = [f".subckt {local_name(kind)} {' '.join(pins)}"]
    for index, (drain, gate, source, bulk, model, params, count) in enumerate(groups.values()):
        multiplier = [f"m={count}"] if count > 1 else []
        lines.append(" ".join([f"X{index}", drain, gate, source, bulk, model] + params + multiplier))
    lines.append(f".ends {local_name(kind)}")
    return lines


def spice_name(name):
    name = name.lstrip("\\$")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def name_nets(module, top):
    names = {}

    # Name port bits after the pins
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise ConversionError(f"port {port} is tied to constant {bit}")
            pin = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise ConversionError(
                    f"pins {names[bit]} and {pin} share one net; buffer one of them"
                )
            names[bit] = pin

    # Name internal nets after public wires
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            suffix = "" if len(bits) == 1 else str(index)
            names[bit] = spice_name(wire) + suffix

    # Check that every fixed pin is present
    missing = [pin for pin in PORT_ORDER if pin not in names.values() and pin not in ("vdd", "vss")]
    if missing:
        raise ConversionError(f"{top} lacks pins {' '.join(missing)}")
    return names


def net(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANT_NETS:
            raise ConversionError(f"undriven or unknown constant bit {bit!r}")
        return CONSTANT_NETS[bit]
    return names.setdefault(bit, f"n{bit}")


def convert(netlist, cells, top="atrpga_ctrl", source=""):
    if top not in netlist.get("modules", {}):
        raise ConversionError(f"module {top} not in the netlist")
    module = netlist["modules"][top]
    names = name_nets(module, top)

    lines = [
        f"* {top} gate netlist",
        f"* Generated by atrpga.ctrl_spice from the yosys netlist {source}".rstrip(),
        "* Regenerate it from rtl/ with make ctrl; do not edit.",
        "* Each atrpga_ctrl_CELL is the kit's sky130_fd_sc_hd__CELL transcribed with its parallel",
        "* fingers merged (m), which cuts the kit transistor instances that ngspice evaluates in",
        "* this block from about 1280 to about 300.",
        "",
        f".subckt {top} " + " ".join(PORT_ORDER),
    ]
    used = set()

    # Instance every cell in the kit pin order
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise ConversionError(f"cell {cell_name} has type {kind}, which is not a kit cell")
        used.add(kind)
        nodes = []
        for pin in cells[kind][0]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise ConversionError(f"cell {cell_name} pin {pin} is not connected to one bit")
            nodes.append(net(bits[0], names))
        label = f"x{count}" if cell.get("hide_name") else "x" + spice_name(cell_name)
        lines.append(f"{label} {' '.join(nodes)} {local_name(kind)}")
    lines += [f".ends {top}", ""]

    # The kit cells it uses, fingers merged
    for kind in sorted(used):
        lines += merged_cell(kind, *cells[kind]) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the control logic as a SPICE subcircuit.")
    parser.add_argument("netlist", help="yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cell_library(), help="sky130_fd_sc_hd SPICE library")
    parser.add_argument("--top", default="atrpga_ctrl")
    args = parser.parse_args(argv)

    # Read the netlist and the kit pin orders
    try:
        print(f"ctrl_spice: reading {args.netlist}")
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        cells = read_cells(args.cells)
        text = convert(netlist, cells, args.top, os.path.basename(args.netlist))
    except (OSError, ValueError, KeyError, ConversionError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    with open(args.output, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"ctrl_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
