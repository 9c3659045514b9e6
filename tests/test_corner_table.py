# ---------------------------------------------------------------------------
# test_corner_table.py   worst figure of each row at each corner
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner_table  # noqa: E402
from corner_table import TableError  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
figure = "ea_ol.gain_db"
min = 60

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 120

[[spec]]
name = "vout"
figure = "dc_out.vout_v"
min = 1.164
max = 1.236
"""


def write(tmp_path, values, limits=LIMITS):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "limits.toml").write_text(limits)
    return corner_table.read_values(tmp_path / "values.csv"), corner_table.read_limits([tmp_path / "limits.toml"])


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(row + " "))
    return [item.strip() for item in line[len(row):].split("  ") if item.strip()]


# ---------------------------------------------------------------------------
# Known answers, worst picked in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(61.0, 75.0), (75.0, 61.0)])
def test_lower_limit_takes_least(tmp_path, first, second):
    values, limits = write(tmp_path, f"gain,tt iload=0.0,{first},dB,schematic\ngain,tt iload=0.005,{second},dB,schematic\n")
    assert cells(corner_table.table(values, limits, ["tt"]), "gain") == ["61"]


@pytest.mark.parametrize("first, second", [(60.0, 121.0), (121.0, 60.0)])
def test_upper_limit_takes_greatest_and_marks_miss(tmp_path, first, second):
    values, limits = write(tmp_path, f"iq,ss sample 1,{first},uA,schematic\niq,ss sample 2,{second},uA,schematic\n")
    assert cells(corner_table.table(values, limits, ["ss"]), "iq") == ["121 (missed)"]


def test_range_and_corner_columns(tmp_path):
    values, limits = write(tmp_path, "vout,ff iload=0.0,1.21,V,schematic\nvout,tt iload=0.0,1.19,V,schematic\n"
                                      "vout,ff iload=0.005,1.18,V,schematic\n")
    text = corner_table.table(values, limits, ["tt", "ff"])
    assert cells(text, "vout") == ["1.19 to 1.19", "1.18 to 1.21"]


def test_includes_are_followed(tmp_path):
    (tmp_path / "inner.toml").write_text(LIMITS)
    (tmp_path / "outer.toml").write_text(f'include = "{tmp_path / "inner.toml"}"\n')
    assert corner_table.read_limits([tmp_path / "outer.toml"])["gain"] == (60, None)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_values_file(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        corner_table.read_values(tmp_path / "values.csv")


def test_garbled_value(tmp_path):
    with pytest.raises(TableError, match="not a number"):
        write(tmp_path, "gain,tt,sixty,dB,schematic\n")


def test_no_columns(tmp_path):
    (tmp_path / "values.csv").write_text("gain tt 61\n")
    with pytest.raises(TableError):
        corner_table.read_values(tmp_path / "values.csv")


def test_empty_values(tmp_path):
    with pytest.raises(TableError, match="no values"):
        write(tmp_path, "")


def test_row_without_limits(tmp_path):
    values, limits = write(tmp_path, "psrr,tt,70,dB,schematic\n")
    with pytest.raises(TableError, match="no configuration"):
        corner_table.table(values, limits, ["tt"])


def test_command_fails_on_missing_file(tmp_path, capsys):
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert corner_table.main([str(tmp_path / "none.csv"), str(tmp_path / "limits.toml"), "--corners", "tt"]) == 1
