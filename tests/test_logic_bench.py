"""The control logic bench reads its simulations strictly and compares the netlists."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPICE = ROOT / "spice" / "atrpga_ctrl.spice"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def replace_once(text, old, new):
    assert text.count(old) >= 1, f"{old!r} not in the text"
    return text.replace(old, new, 1)


def require_tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")


# parsing of the simulations' output

def test_bench_output_known_answer():
    summary, details = logic.parse_output(case("logic_bench_output.txt"), "bench", "gate")
    assert summary == {"checks": 1360, "mismatches": 2, "complements": 0, "overlaps": 1, "unsettled": 3}
    assert details[1] == "mismatch gate code 8 en 1 tc1 is 0, expected 1"
    assert len(details) == 7


def test_reset_output_known_answer():
    summary, details = logic.parse_output(case("logic_reset_output.txt"), "reset", "rtl")
    assert summary == {"cases": 160, "unknown_at_power_up": 160, "unknowns": 2, "mismatches": 1}
    assert sum(line.startswith("unknown ") for line in details) == 2


@pytest.mark.parametrize("old, new", [
    ("summary bench gate checks=1360 mismatches=2 complements=0 overlaps=1 unsettled=3\n", ""),
    ("mismatches=2", "mismatches=two"),
    ("mismatches=2", "mismatches=2 mismatches=2"),
    (" unsettled=3", ""),
    ("checks=1360", "checks=1359"),
    ("summary bench gate", "summary bench rtl"),
    ("benches/logic/atrpga_ctrl_tb.sv:148: $finish called at 6491000 (1ps)\n", ""),
    ("logic_bench: gate enable toggles", "ERROR: gate enable toggles"),
])
def test_garbled_bench_output_fails(old, new):
    text = replace_once(case("logic_bench_output.txt"), old, new)
    with pytest.raises(logic.BenchError):
        logic.parse_output(text, "bench", "gate")


def test_output_after_finish_fails():
    text = case("logic_bench_output.txt") + "logic_bench: gate late line\n"
    with pytest.raises(logic.BenchError):
        logic.parse_output(text, "bench", "gate")


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_output("", "reset", "rtl")


def test_reset_without_an_unknown_start_fails():
    text = replace_once(case("logic_reset_output.txt"), "unknown_at_power_up=160", "unknown_at_power_up=159")
    with pytest.raises(logic.BenchError):
        logic.parse_output(text, "reset", "rtl")


# netlist comparison

def test_instance_differences_in_both_orders():
    simulated = {"a": "sky130_fd_sc_hd__inv_2", "b": "sky130_fd_sc_hd__buf_4"}
    written = {"a": "sky130_fd_sc_hd__inv_2", "b": "sky130_fd_sc_hd__buf_8", "c": "sky130_fd_sc_hd__inv_2"}
    assert len(logic.instance_differences(simulated, written)) == 2
    assert len(logic.instance_differences(written, simulated)) == 2
    assert logic.instance_differences(simulated, dict(simulated)) == []


def compare(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    kit = logic.ctrl_spice.read_cells(logic.ctrl_spice.default_cell_library())
    differences, _, _ = logic.compare_netlists(logic.GATE_VERILOG, logic.GATE_JSON, netlist, tmp_path, kit)
    return differences


def test_the_committed_netlist_matches_the_gate_netlist(tmp_path):
    assert compare(tmp_path, SPICE.read_text()) == []


def test_one_cell_of_another_kind_is_one_failure(tmp_path):
    text = replace_once(SPICE.read_text(), "coarse_driver0_pair_on_request atrpga_ctrl_buf_4",
                        "coarse_driver0_pair_on_request atrpga_ctrl_buf_8")
    differences = compare(tmp_path, text)
    assert len(differences) == 1
    assert "xcoarse_driver0_pair_on_buffer" in differences[0]


def test_one_swapped_connection_is_one_failure(tmp_path):
    text = replace_once(SPICE.read_text(), "coarse_driver0_pair_sel_b_drive_n vss vss vdd vdd tcb0",
                        "coarse_driver0_pair_sel_drive_n vss vss vdd vdd tcb0")
    assert len(compare(tmp_path, text)) == 1


def test_a_missing_instance_is_one_failure(tmp_path):
    lines = SPICE.read_text().splitlines()
    dropped = [line for line in lines if not line.startswith("xena_buffer ")]
    assert len(dropped) == len(lines) - 1
    differences = compare(tmp_path, "\n".join(dropped) + "\n")
    assert differences == ["instance xena_buffer (atrpga_ctrl_buf_8) missing"]


def test_a_changed_transcribed_cell_is_one_failure(tmp_path):
    text = SPICE.read_text()
    body = re.search(r"^\.subckt atrpga_ctrl_inv_2 .*?^\.ends", text, re.M | re.S).group(0)
    assert "w=650000u" in body
    changed = text.replace(body, body.replace("w=650000u", "w=420000u", 1))
    assert compare(tmp_path, changed) == ["cell atrpga_ctrl_inv_2 differs from the kit cell it transcribes"]


def test_a_netlist_without_the_logic_fails(tmp_path):
    text = re.sub(r"^\.subckt atrpga_ctrl .*?^\.ends atrpga_ctrl$", "", SPICE.read_text(), flags=re.M | re.S)
    assert ".subckt atrpga_ctrl " not in text
    with pytest.raises(logic.BenchError):
        compare(tmp_path, text)


def test_a_missing_netlist_fails(tmp_path):
    status = logic.main(["--dir", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")])
    assert status != 0


# the simulations

def copy_rtl(tmp_path):
    for source in logic.SOURCES["rtl"]:
        shutil.copy(source, tmp_path / source.name)
    return [tmp_path / source.name for source in logic.SOURCES["rtl"]]


def test_the_planted_decode_fault_counts_its_mismatches(tmp_path):
    require_tools()
    sources = copy_rtl(tmp_path)
    patch = ROOT / "tests" / "faults" / "ctrl_tc1_term_mask.patch"
    subprocess.run(["patch", "-p2", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    summary, _ = logic.simulate("bench", "rtl", sources, tmp_path, logic.kit_models())
    # tc1 and tcb1 at each of the 51 enabled checks of code 8
    assert summary["mismatches"] == 102
    assert summary["overlaps"] == summary["unsettled"] == summary["complements"] == 0


def test_a_latch_that_holds_unknown_is_counted(tmp_path):
    require_tools()
    sources = copy_rtl(tmp_path)
    pair = sources[1]
    pair.write_text(replace_once(pair.read_text(), "sel_gate   (.A(on_request),", "sel_gate   (.A(sel_b_low),"))
    summary, details = logic.simulate("reset", "rtl", sources, tmp_path, logic.kit_models())
    assert summary["unknowns"] > 0
    assert any(line.startswith("unknown rtl") for line in details)


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("bench", "gate", [tmp_path / "absent.v"], tmp_path, logic.kit_models())


def test_a_compile_error_fails(tmp_path):
    require_tools()
    sources = copy_rtl(tmp_path)
    sources[0].write_text(sources[0].read_text().replace("endmodule", ""))
    with pytest.raises(logic.BenchError):
        logic.simulate("bench", "rtl", sources, tmp_path, logic.kit_models())


def test_a_compile_warning_fails(tmp_path):
    require_tools()
    sources = copy_rtl(tmp_path)
    sources[1].write_text(replace_once(sources[1].read_text(), ".Y(en_bar));", ".Y(en_bar_typo));"))
    with pytest.raises(logic.BenchError):
        logic.simulate("bench", "rtl", sources, tmp_path, logic.kit_models())
