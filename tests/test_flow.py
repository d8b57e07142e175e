"""Report parsing and netlist comparison of flow/run_flow.py."""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError

# pin orders of the kit cells in the cases, as the kit's SPICE gives them
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
KIT = {
    "sky130_fd_sc_hd__inv_2": (["A"] + SUPPLIES + ["Y"], []),
    "sky130_fd_sc_hd__nand2_4": (["A", "B"] + SUPPLIES + ["Y"], []),
    "sky130_fd_sc_hd__nand2_1": (["A", "B"] + SUPPLIES + ["Y"], []),
    "sky130_fd_sc_hd__nor4_1": (["A", "B", "C", "D"] + SUPPLIES + ["Y"], []),
}


def routed(text=None):
    return run_flow.routed_netlist(text or (CASES / "flow_routed.v").read_text())


def spice(tmp_path, replace=None):
    text = (CASES / "flow_ctrl.spice").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path = tmp_path / "ctrl.spice"
    path.write_text(text)
    return run_flow.spice_netlist(str(path), KIT)


# Route reports

def test_route_violations_known_answer():
    log = (CASES / "flow_route.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert run_flow.route_violations(log, report) == (2, 1)


def test_route_violations_report_and_log_disagree():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowError, match="lists 0"):
        run_flow.route_violations(log, "")


@pytest.mark.parametrize("line", ["Number of violations", "net violations", "pin violations"])
def test_route_violations_missing_figure(line):
    log = "\n".join(
        text for text in (CASES / "flow_route.log").read_text().splitlines() if line not in text
    )
    with pytest.raises(FlowError):
        run_flow.route_violations(log, (CASES / "flow_route_drc.rpt").read_text())


# STA lines

def test_sta_slacks_known_answer():
    text = (CASES / "flow_sta.log").read_text()
    assert run_flow.sta_slacks(text, outputs=2) == (2.625, 0.7)


def test_sta_slacks_worst_in_either_order():
    lines = (CASES / "flow_sta.log").read_text().splitlines()
    ports = [line for line in lines if line.startswith("sta: port")]
    others = [line for line in lines if not line.startswith("sta: port")]
    forward = run_flow.sta_slacks("\n".join(others + ports), outputs=2)
    backward = run_flow.sta_slacks("\n".join(others + ports[::-1]), outputs=2)
    assert forward == backward == (2.625, 0.7)


@pytest.mark.parametrize(
    "old, new",
    [
        ("sta: port tc[1] max slack 2.6250 from g[0]", "sta: port tc[1] max slack 2.6250 g[0]"),
        ("sta: port tc[1] max slack 2.6250 from g[0]", "sta: port tc[1] max slack two from g[0]"),
        ("sta: port tc[1] max slack 2.6250 from g[0]", "sta: port tc[1] max untimed"),
        ("sta: port tc[1] max slack 2.6250 from g[0]", ""),
        ("sta: loop_edges 0", "sta: loop_edges 2"),
        ("sta: loop_edges 0", ""),
        ("sta: cut sel_gate pins 2", "sta: cut sel_gate pins 0"),
    ],
)
def test_sta_slacks_garbled_or_missing(old, new):
    text = (CASES / "flow_sta.log").read_text()
    assert old in text
    with pytest.raises((FlowError, ValueError)):
        run_flow.sta_slacks(text.replace(old, new), outputs=2)


def test_sta_slacks_empty_log():
    with pytest.raises(FlowError):
        run_flow.sta_slacks("", outputs=2)


# Netlist comparison

def test_netlists_match():
    cells, ties = routed()
    assert ties == Counter({"sky130_fd_sc_hd__conb_1": 1})
    assert run_flow.cell_counts(cells) == Counter(
        {"sky130_fd_sc_hd__inv_2": 1, "sky130_fd_sc_hd__nor4_1": 1, "sky130_fd_sc_hd__nand2_4": 1}
    )
    assert cells["pair_sel_gate"][1] == {"A": "en", "B": "net:core.g_bar", "Y": "tc0"}


def test_netlists_match_spice(tmp_path):
    assert run_flow.compare(routed()[0], spice(tmp_path)) == []


def test_one_cell_of_another_kind(tmp_path):
    other = spice(tmp_path, ("tc0 atrpga_ctrl_nand2_4", "tc0 atrpga_ctrl_nand2_1"))
    differences = run_flow.compare(routed()[0], other)
    assert len(differences) == 1 and "pair_sel_gate" in differences[0]


def test_one_cell_missing(tmp_path):
    text = (CASES / "flow_routed.v").read_text()
    start = text.index(" sky130_fd_sc_hd__inv_2")
    end = text.index(";", start) + 1
    differences = run_flow.compare(routed(text[:start] + text[end:])[0], spice(tmp_path))
    assert differences == ["core_code_inverter0_inverter (sky130_fd_sc_hd__inv_2) is only in the SPICE"]


def test_swapped_pins(tmp_path):
    text = (CASES / "flow_routed.v").read_text()
    swapped = text.replace(".A(\\core.g_bar ),\n    .B(g[1])", ".A(g[1]),\n    .B(\\core.g_bar )")
    assert swapped != text
    assert run_flow.compare(routed(swapped)[0], spice(tmp_path))


def test_tie_to_the_wrong_rail(tmp_path):
    text = (CASES / "flow_routed.v").read_text().replace(".LO(_00_)", ".HI(_00_)")
    assert run_flow.compare(routed(text)[0], spice(tmp_path))


def test_port_swapped_in_spice(tmp_path):
    other = spice(tmp_path, ("vdd vdd tc1 atrpga_ctrl_nor4_1", "vdd vdd tc0 atrpga_ctrl_nor4_1"))
    assert run_flow.compare(routed()[0], other)


def test_garbled_verilog():
    text = (CASES / "flow_routed.v").read_text().replace(".Y(tc[1]));", ".Y(tc[1]);")
    with pytest.raises(FlowError):
        routed(text)


def test_missing_module():
    with pytest.raises(FlowError):
        routed("module other (a);\n input a;\nendmodule\n")


def test_spice_without_the_block(tmp_path):
    with pytest.raises(FlowError):
        spice(tmp_path, (".subckt atrpga_ctrl ", ".subckt atrpga_other "))


def test_spice_short_instance(tmp_path):
    with pytest.raises(FlowError):
        spice(tmp_path, ("en core_g_bar vss vss", "en core_g_bar vss"))


# DEF components

def test_def_components_known_answer():
    placed = run_flow.def_components((CASES / "flow_final.def").read_text())
    assert placed == Counter(
        {
            "sky130_fd_sc_hd__conb_1": 1,
            "sky130_fd_sc_hd__nor4_1": 1,
            "sky130_fd_sc_hd__fill_2": 2,
            "sky130_fd_sc_hd__tapvpwrvgnd_1": 1,
        }
    )


def test_def_components_count_disagrees():
    text = (CASES / "flow_final.def").read_text().replace("COMPONENTS 5 ;", "COMPONENTS 6 ;")
    with pytest.raises(FlowError):
        run_flow.def_components(text)


def test_def_without_components():
    with pytest.raises(FlowError):
        run_flow.def_components("VERSION 5.8 ;\nEND DESIGN\n")
