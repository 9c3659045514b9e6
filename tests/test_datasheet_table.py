# ---------------------------------------------------------------------------
# test_datasheet_table.py   electrical characteristics from signoff values
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet_table.read_values(str(path))


@pytest.mark.parametrize("order", [("2.1", "2.6", "2.0"), ("2.0", "2.6", "2.1"), ("2.6", "2.1", "2.0")])
def test_least_typical_greatest_in_any_order(tmp_path, order):
    corners = ("tt_3v3_27", "ss_3v0_m40", "ff_3v6_85")
    typical_value = dict(zip(corners, order))["tt_3v3_27"]
    table = values(tmp_path, [f"wake,{corner} iload=0.001,{value},us,schematic" for corner, value in zip(corners, order)])
    least, typical, greatest = datasheet_table.span(table["wake"])
    assert (least, greatest) == (2.0, 2.6)
    assert typical == float(typical_value)


def test_loads_kept_apart(tmp_path):
    table = values(tmp_path, [
        "loop_pm,tt_3v3_27 iload=0.0,69.3,deg,schematic",
        "loop_pm,tt_3v3_27 iload=0.005,100.1,deg,schematic",
        "loop_pm,ff_3v6_85 iload=0.0,65.3,deg,schematic",
    ])
    text = datasheet_table.table(table)
    no_load = next(line for line in text.splitlines() if "Loop phase margin" in line and "no load" in line)
    heavy = next(line for line in text.splitlines() if "Loop phase margin" in line and "5 mA" in line)
    assert no_load.split()[-7:-4] == ["65.3", "69.3", "69.3"]
    assert "100.1" in heavy and "65.3" not in heavy


def test_place_is_a_whole_word():
    assert datasheet_table.placed("tt_3v3_27 iload=0.0", "iload=0.0")
    assert not datasheet_table.placed("tt_3v3_27 iload=0.005", "iload=0.0")
    assert datasheet_table.placed("tt_3v3_27 iload=0.0, 3sigma of 20 samples", "iload=0.0")


def test_row_missing_from_run_is_said(tmp_path):
    text = datasheet_table.table(values(tmp_path, ["iq,tt_3v3_27 iload=0.0,115.6,uA,schematic"]))
    assert "not in this run" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        datasheet_table.read_values(str(tmp_path / "values.csv"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(TableError):
        values(tmp_path, ["iq,tt_3v3_27 iload=0.0,11S.6,uA,schematic"])


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\niq,115.6\n")
    with pytest.raises(TableError):
        datasheet_table.read_values(str(path))
