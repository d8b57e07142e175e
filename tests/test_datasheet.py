"""Datasheet tables from sign-off values."""

import pytest

from atrpga import datasheet

CASES = "tests/cases/datasheet_values.csv"


def rows_by_name(lines):
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - ") and not line.endswith("- row"):
            current = line.split("- ", 1)[1]
            rows[current] = []
        elif current and line.startswith("     - "):
            rows[current].append(line.split("- ", 1)[1])
    return rows


def test_worst_follows_the_limit_side():
    values = datasheet.read_values(CASES)
    upper = {"name": "step_error", "figure": "gain.step_err_db", "max": 0.25}
    lower = {"name": "bw_min", "figure": "bw.bw_min_mhz", "min": 10}
    assert datasheet.worst(upper, values["step_error"])[:2] == ("ss_hot", "")
    assert datasheet.worst(upper, list(reversed(values["step_error"])))[2] == pytest.approx(0.09)
    assert datasheet.worst(lower, values["bw_min"])[2] == pytest.approx(10.4)
    assert datasheet.worst(lower, list(reversed(values["bw_min"])))[0] == "ss_hot"


def test_table_marks_pending_and_met_rows():
    rows = [{"name": "noise", "figure": "noise.vn_nv", "max": 35, "unit": "nV/rtHz"},
            {"name": "settle_time", "figure": "settle.settle_us", "max": 1.0, "unit": "us"},
            {"name": "model_bw", "figure": "model.bw_err_pct", "max": 10, "unit": "%"}]
    table = rows_by_name(datasheet.table("atrpga", rows, datasheet.read_values(CASES),
                                         {"atrpga:spec:noise"}))
    assert table["noise"] == ["at most 35 nV/rtHz", "33.9", "38.8 at ff_hot", "extracted", "pending"]
    assert table["settle_time"][2] == "0.1 at ss_hot (vdd=1.08)"
    assert table["settle_time"][4] == "met"
    assert table["model_bw"][1:] == ["not run", "not run", "model against extracted", "missing"]


def test_missed_row_not_pending_is_missed():
    rows = [{"name": "noise", "figure": "noise.vn_nv", "max": 35}]
    table = rows_by_name(datasheet.table("atrpga", rows, datasheet.read_values(CASES), set()))
    assert table["noise"][-1] == "missed"


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nnoise,tt,thirty,nV/rtHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value,unit,netlist\nnoise,hot_corner,30,nV/rtHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(unknown)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(empty)
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "missing.csv")
