"""The control netlist decodes every code, evaluated gate by gate."""

import re
from pathlib import Path

import pytest

from atrpga import ctrl_spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "atrpga_ctrl.spice"

# logic function of each kit cell used, from its input pins in kit order
CELLS = {
    "inv_2": lambda a: not a,
    "clkinv_16": lambda a: not a,
    "buf_4": lambda a: a,
    "buf_8": lambda a: a,
    "and2_1": lambda a, b: a and b,
    "nand2_4": lambda a, b: not (a and b),
    "nor3_1": lambda a, b, c: not (a or b or c),
    "nor4_1": lambda a, b, c, d: not (a or b or c or d),
    "nand4_1": lambda a, b, c, d: not (a and b and c and d),
}


def read_netlist(path):
    """Ports and (cell, inputs, output) of every instance of atrpga_ctrl."""
    ports, gates, inside = None, [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = fields[1] == "atrpga_ctrl"
            if inside:
                ports = fields[2:]
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            cell = re.fullmatch(r"atrpga_ctrl_(\w+)", fields[-1])[1]
            if cell not in CELLS:
                raise AssertionError(f"no logic function for {cell}")
            # kit pin order: inputs, VGND VNB VPB VPWR, output
            gates.append((cell, fields[1:-6], fields[-2]))
    return ports, gates


def evaluate(gates, inputs, start=False):
    """Settle the gates from every net at start; the select drivers have feedback."""
    values = {"vss": False, "vdd": True} | inputs
    for _ in range(100):
        changed = False
        for cell, pins, output in gates:
            value = CELLS[cell](*(values.get(pin, start) for pin in pins))
            if values.get(output) != value:
                values[output] = value
                changed = True
        if not changed:
            return values
    raise AssertionError("the gates do not settle")


def expected(code, enable):
    code = min(code, 14)
    coarse, fine = divmod(code, 3)
    selects = {f"tc{n - 1}": enable and coarse <= 4 - n for n in range(1, 5)}
    selects |= {"tf0": enable and fine <= 1, "tf1": enable and fine == 0}
    return selects


@pytest.mark.parametrize("start", [False, True])
def test_every_code_and_enable(start):
    ports, gates = read_netlist(NETLIST)
    assert ports[:7] == ["vdd", "vss", "g0", "g1", "g2", "g3", "en"]
    print(f"evaluating {len(gates)} cells of {NETLIST.name}")
    for enable in (False, True):
        for code in range(16):
            inputs = {f"g{bit}": bool(code >> bit & 1) for bit in range(4)} | {"en": enable}
            values = evaluate(gates, inputs, start)
            for select, on in expected(code, enable).items():
                assert values[select] == on, f"{select} at code {code}, en {enable}"
                partner = select.replace("tc", "tcb").replace("tf", "tfb")
                assert values[partner] == (not on), f"{partner} at code {code}, en {enable}"
            assert values["ena"] == enable and values["enb"] == (not enable)


def test_a_swapped_term_is_found(tmp_path):
    text = NETLIST.read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("core_code_hot8 vss vss vss vss vss vdd vdd", "core_code_hot9 vss vss vss vss vss vdd vdd", 1))
    assert swapped.read_text() != text
    _, gates = read_netlist(swapped)
    values = evaluate(gates, {"g0": False, "g1": False, "g2": False, "g3": True, "en": True})
    assert values["tc1"] != expected(8, True)["tc1"]


def fingers(lines):
    """Each transistor as (its two channel nets, gate, bulk, model, parameters), m expanded."""
    found = []
    for fields in lines:
        params = [field for field in fields[6:] if not field.startswith("m=")]
        count = [int(field[2:]) for field in fields[6:] if field.startswith("m=")] or [1]
        key = (tuple(sorted((fields[1], fields[3]))), fields[2], fields[4], fields[5], tuple(params))
        found += [key] * count[0]
    return sorted(found)


def test_merged_cells_hold_every_kit_finger():
    """Each atrpga_ctrl_CELL has the kit cell's pins and, with m expanded, its transistors."""
    kit = ctrl_spice.read_cells(ctrl_spice.default_cell_library())
    merged = {name: cell for name, cell in ctrl_spice.read_cells(NETLIST).items()
              if name.startswith("atrpga_ctrl_")}
    assert merged, "no merged cells in the netlist"
    for name, (pins, lines) in merged.items():
        kind = "sky130_fd_sc_hd__" + name.removeprefix("atrpga_ctrl_")
        assert pins == kit[kind][0], f"{name}: pins differ from {kind}"
        assert fingers(lines) == fingers(kit[kind][1]), f"{name}: transistors differ from {kind}"
        assert len(lines) <= len(kit[kind][1])
