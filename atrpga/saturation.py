"""Saturation margin of the IP's transistors from ngspice's 'show' tables."""

import fnmatch
import re
from pathlib import Path

from atrpga.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TRIODE_LIST = ROOT / "benches" / "triode.txt"
SCHEMATIC = ROOT / "spice" / "atrpga_{cell}.spice"

# instance of each block in spice/atrpga.spice
BLOCKS = {"xctrl": "ctrl", "xrtoi": "rtoi", "xvref": "vref", "xrnetc": "rnet_c", "xbankc": "bank_c",
          "xotac": "ota_c", "xrnetf": "rnet_f", "xbankf": "bank_f", "xotaf": "ota_f"}
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def parse_show(path):
    """Devices of an 'altshow' listing of 'show m : id vds vdsat': name to (id, vds, vdsat)."""
    devices, name = {}, None
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        if line.endswith(":") and not line.startswith(" "):
            name = line[:-1].lower()
            devices[name] = {}
            continue
        fields = line.split()
        if name is None:
            raise MeasureError(f"{path}: value before any device: {line!r}")
        if fields[0] == "model":
            continue
        if len(fields) != 2 or fields[0] not in ("id", "vds", "vdsat"):
            raise MeasureError(f"{path}: unparsed line: {line!r}")
        try:
            devices[name][fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line!r}") from None
    if not devices:
        raise MeasureError(f"{path}: no devices")
    for name, values in devices.items():
        if set(values) != {"id", "vds", "vdsat"}:
            raise MeasureError(f"{path}: {name} lacks {sorted({'id', 'vds', 'vdsat'} - set(values))}")
    return {name: (values["id"], values["vds"], values["vdsat"]) for name, values in devices.items()}


def subcircuit_fets(text):
    """Kit transistors of each subcircuit: cell to {instance: (model, drain, gate, source, body)}."""
    cells, cell, lines = {}, None, []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower()
            cells[cell] = {}
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x") and len(fields) > 5 and KIT_FET.fullmatch(fields[5]):
            cells[cell][keyword] = (fields[5].lower(),) + tuple(net.lower() for net in fields[1:5])
    return cells


def fet_key(fet):
    """Model, gate, body and the two channel ends, whichever end is called drain."""
    model, drain, gate, source, body = fet
    return model, gate, body, frozenset((drain, source))


def schematic_names(cell, simulated):
    """Simulated instance to its schematic instances: itself where the cell is simulated from its
    schematic, else the schematic instances on the same nets (a drawn cell, simulated extracted).
    Dummies, whose terminals share one net, are left out."""
    path = Path(str(SCHEMATIC).format(cell=cell.removeprefix("atrpga_")))
    schematic = subcircuit_fets(path.read_text()).get(cell)
    if schematic is None:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    live = {instance: fet for instance, fet in simulated.items() if len({fet[1], fet[2], fet[3]}) > 1}
    if set(simulated) == set(schematic):
        return {instance: [instance] for instance in live}
    by_key = {}
    for instance, fet in schematic.items():
        by_key.setdefault(fet_key(fet), []).append(instance)
    names = {}
    for instance, fet in live.items():
        if fet_key(fet) not in by_key:
            raise MeasureError(f"{cell}: drawn device {instance} has no schematic device on its nets")
        names[instance] = by_key[fet_key(fet)]
    return names


def read_triode_list(path=TRIODE_LIST):
    """(block, instance pattern, reason) of the transistors not meant to be saturated."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 2)
        if len(fields) < 3 or fields[0] not in BLOCKS.values():
            raise MeasureError(f"{path}:{number}: expected 'block pattern reason': {line!r}")
        entries.append(tuple(fields))
    return entries


def listed(entries, block, names):
    """The triode-list entry that covers every schematic name, or None."""
    for entry in entries:
        if entry[0] == block and all(fnmatch.fnmatchcase(name, entry[1]) for name in names):
            return entry
    return None


def margins(shows, cells_text, entries):
    """Judged devices as (block, schematic names, code, VDS, VDSAT, margin), and the entries used.

    shows maps a code to its parsed 'show' table; cells_text is the cells file the run simulated,
    so that a drawn cell's devices are named after the schematic devices on the same nets."""
    cells = subcircuit_fets(cells_text)
    names_of = {}
    for block in BLOCKS.values():
        cell = f"atrpga_{block}"
        if cell not in cells:
            raise MeasureError(f"the simulated cells hold no {cell}")
        if block != "ctrl":
            names_of[block] = schematic_names(cell, cells[cell])
    judged, used = [], set()
    for code, devices in shows.items():
        for path, (_, vds, vdsat) in devices.items():
            parts = path.split(".")
            if len(parts) < 5 or parts[0] != "m" or parts[1] != "xdut":
                continue
            block = BLOCKS.get(parts[2])
            if block is None:
                raise MeasureError(f"device {path} is in no block of the IP")
            instance = ".".join(parts[3:-1])
            if block == "ctrl":
                names = [instance]
            elif instance in names_of[block]:
                names = names_of[block][instance]
            elif instance in cells[f"atrpga_{block}"]:
                continue  # dummy
            else:
                raise MeasureError(f"device {path} is not in the simulated atrpga_{block}")
            entry = listed(entries, block, names)
            if entry is not None:
                used.add(entry)
                continue
            judged.append((block, names, code, abs(vds), abs(vdsat), abs(vds) - abs(vdsat)))
    if not judged:
        raise MeasureError("no transistors judged")
    return judged, used


def label(names):
    """One name for a group of schematic instances (xgroup4p_01 to _16 as xgroup4p_01..16)."""
    stems = {}
    for name in sorted(names):
        stem, _, number = name.rpartition("_")
        if stem and number.isdigit():
            stems.setdefault(stem, []).append(number)
        else:
            stems.setdefault(name, [])
    parts = []
    for stem, numbers in stems.items():
        if len(numbers) > 1:
            parts.append(f"{stem}_{numbers[0]}..{numbers[-1]}")
        elif numbers:
            parts.append(f"{stem}_{numbers[0]}")
        else:
            parts.append(stem)
    return "/".join(parts)
