"""Tests of the saturation margin on device tables with known answers."""

import re
import tempfile
from pathlib import Path

import pytest

from atrpga import saturation as sat
from atrpga.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SHOW = CASES / "saturation_show.txt"
ENTRIES = [("ota_c", "xme_*", "enable switches")]


def schematic_cells():
    return "\n".join((ROOT / "spice" / f"atrpga_{block}.spice").read_text() for block in sat.BLOCKS.values())


def test_show_table_read():
    print("reading a show table with an nMOS, a pMOS and a bench buffer")
    devices = sat.parse_show(SHOW)
    assert devices["m.xdut.xotac.xm1p_0.msky130_fd_pr__pfet_01v8_lvt"] == (-8.9e-05, -0.3, 0.12)
    assert len(devices) == 5


@pytest.mark.parametrize("change", [("0.0830", "0.0830 0.1"), ("      vdsat              0.0830\n", ""),
                                    ("vds              0.0820", "vds              n/a")])
def test_garbled_show_fails(tmp_path, change):
    print(f"garbling the show table: {change}")
    path = tmp_path / "show.txt"
    path.write_text(SHOW.read_text().replace(*change, 1))
    with pytest.raises(MeasureError):
        sat.parse_show(path)


def test_margins_schematic():
    print("judging a table against the schematic cells")
    judged, used = sat.margins({14: sat.parse_show(SHOW)}, schematic_cells(), ENTRIES)
    by_name = {row[1][0]: row for row in judged}
    assert set(by_name) == {"xm15p", "xm1p_0"}
    assert by_name["xm15p"][5] == pytest.approx(-0.001)
    assert by_name["xm1p_0"][5] == pytest.approx(0.18)
    assert by_name["xm15p"][0] == "ota_f"
    assert used == {ENTRIES[0]}


def test_least_margin_either_order():
    print("the least margin whichever device comes first")
    text = SHOW.read_text()
    first, second = text.index("m.xdut.xotaf"), text.index("m.xdut.xotac.xm1p_0")
    third = text.index("m.xdut.xotac.xme_ap")
    swapped = text[:first] + text[second:third] + text[first:second] + text[third:]
    for table in (text, swapped):
        rows, _ = sat.margins({0: parse_text(table)}, schematic_cells(), ENTRIES)
        assert min(rows, key=lambda row: row[5])[1] == ["xm15p"]


def parse_text(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "show.txt"
        path.write_text(text)
        return sat.parse_show(path)


def test_drawn_device_named_from_schematic():
    print("naming an extracted device after the schematic device on its nets")
    cells = schematic_cells()
    drawn = re.sub(r"^xm15p sinkp xg s15p vss ", "X7_sinkp_xg_s15p_vss sinkp xg s15p vss ", cells, flags=re.M)
    drawn = re.sub(r"^xm3p fp vbn s3p vss ", "X9_s3p_vbn_fp_vss s3p vbn fp vss ", drawn, flags=re.M)
    table = SHOW.read_text().replace("xotaf.xm15p.", "xotaf.x7_sinkp_xg_s15p_vss.")
    rows, _ = sat.margins({0: parse_text(table)}, drawn, ENTRIES)
    assert ["xm15p"] in [row[1] for row in rows]


def test_drawn_device_without_schematic_fails():
    print("an extracted device on nets of no schematic device")
    cells = re.sub(r"^xm15p sinkp xg s15p vss ", "X7_sinkp_xg_vss_vss sinkp xg vss vss ", schematic_cells(), flags=re.M)
    with pytest.raises(MeasureError):
        sat.margins({0: sat.parse_show(SHOW)}, cells, ENTRIES)


def test_device_outside_the_blocks_fails():
    print("a device under an instance that is no block of the IP")
    table = SHOW.read_text().replace("m.xdut.xotaf.xm15p", "m.xdut.xstray.xm15p")
    with pytest.raises(MeasureError):
        sat.margins({0: parse_text(table)}, schematic_cells(), ENTRIES)


def test_triode_list_read_and_garbled(tmp_path):
    print("reading the project's triode list, then a garbled one")
    entries = sat.read_triode_list()
    assert ("ota_c", "xme_*") in [entry[:2] for entry in entries]
    path = tmp_path / "triode.txt"
    path.write_text("ota_x xme_* no such block\n")
    with pytest.raises(MeasureError):
        sat.read_triode_list(path)


def test_label():
    print("naming groups of unit instances")
    assert sat.label(["xgroup4p_02", "xgroup4p_01", "xgroup4p_16"]) == "xgroup4p_01..16"
    assert sat.label(["xm15p"]) == "xm15p"
    assert sat.label(["xbasep_01", "xlegp_01", "xlegp_02"]) == "xbasep_01/xlegp_01..02"
