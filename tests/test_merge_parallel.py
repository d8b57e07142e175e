"""Merging of extracted parallel fingers (atrpga/merge_parallel.py)."""

from pathlib import Path

from atrpga import merge_parallel

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def merged_lines():
    out, before, after = merge_parallel.merge(CASE.read_text().splitlines(keepends=True))
    return out, before, after


def test_same_nets_and_geometry_merge_either_way_round():
    out, before, after = merged_lines()
    assert (before, after) == (5, 3)
    first = [line for line in out if line.startswith("Xa_d1_g1_s1_vdd ")]
    assert len(first) == 1 and first[0].endswith(" m=3 mult=3")


def test_other_length_or_net_stays_apart():
    out, _, _ = merged_lines()
    assert any(line.startswith("Xc_d1_g1_s1_vdd ") and "m=" not in line for line in out)
    assert any(line.startswith("Xd_d1_g1_n2_vdd ") and "m=" not in line for line in out)


def test_other_lines_kept():
    out, _, _ = merged_lines()
    assert "C0 d1 g1 1.5e-15" in out
    assert out[-1] == ".ends fingers"
