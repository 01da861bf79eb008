"""Datasheet table tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, capsys, lines):
    (tmp_path / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    sys.argv = ["datasheet_table.py", str(tmp_path)]
    datasheet_table.main()
    return {line.split("|")[1].strip(): line for line in capsys.readouterr().out.splitlines()[2:]}


# Known answer

def test_worst_value_at_each_corner(tmp_path, capsys):
    rows = table(tmp_path, capsys, [
        "dc_triangle,tt vin_code=16.3,1.0,LSB,schematic",
        "dc_triangle,tt vin_code=240.3,2.0,LSB,schematic",
        "sndr,ss_hot,44.784,dB,schematic",
        "sndr,tt,45.458,dB,schematic",
        "dnl_mc,\"tt, 3sigma of 40 samples\",0.4344,LSB,schematic",
    ])
    assert "| 2 (worst of 2) |" in rows["dc_triangle"] and rows["dc_triangle"].endswith("| no |")
    assert "| 45.46 |" in rows["sndr"] and "| 44.78 |" in rows["sndr"] and rows["sndr"].endswith("| yes |")
    assert "0.4344" in rows["dnl_mc"]
    assert "not run" in rows["wake"]


# Records it cannot read

def test_value_without_corner_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        table(tmp_path, capsys, ["sndr,nocorner,45.0,dB,schematic"])


def test_value_that_is_no_number_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        table(tmp_path, capsys, ["sndr,tt,nan-ish,dB,schematic"])


def test_missing_record_fails(tmp_path, capsys):
    sys.argv = ["datasheet_table.py", str(tmp_path)]
    with pytest.raises(OSError):
        datasheet_table.main()
