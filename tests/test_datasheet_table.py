import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError, read_values, table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


@pytest.fixture
def two_rows(monkeypatch):
    chosen = {
        "dc_gain": {"name": "dc_gain", "figure": "ac.dc_gain_db", "min": 80, "unit": "dB"},
        "settling": {"name": "settling", "figure": "step.settle_ns", "max": 150, "unit": "ns"},
    }
    monkeypatch.setattr(datasheet_table, "rows", lambda: chosen)
    monkeypatch.setattr(datasheet_table, "drawn", lambda: ["cotar_core"])


def test_worst_and_best_in_either_order(tmp_path, two_rows):
    lines = [
        "dc_gain,tt,90.9,dB,extracted",
        "dc_gain,slow_hot,79.5,dB,extracted",
        "settling,tt,35.2,ns,extracted",
        "settling,fast_hot,164.7,ns,extracted",
    ]
    forward = table(read_values(write(tmp_path, lines)))
    backward = table(read_values(write(tmp_path, lines[::-1])))
    assert forward == backward
    assert "     - 79.5 dB (slow_hot)\n     - 90.9 dB (tt)\n     - extracted\n     - missed" in forward
    assert "     - 164.7 ns (fast_hot)\n     - 35.2 ns (tt)" in forward


def test_met_row(tmp_path, two_rows):
    lines = ["dc_gain,tt,84.7,dB,extracted", "settling,tt,64.7,ns,schematic"]
    text = table(read_values(write(tmp_path, lines)))
    assert text.count("     - met") == 2
    assert "     - cotar_core extracted" in text


def test_missing_row_fails(tmp_path, two_rows):
    with pytest.raises(TableError, match="settling has no value"):
        table(read_values(write(tmp_path, ["dc_gain,tt,84.7,dB,extracted"])))


def test_garbled_files_fail(tmp_path):
    with pytest.raises(TableError, match="value 'n/a'"):
        read_values(write(tmp_path, ["dc_gain,tt,n/a,dB,extracted"]))
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(TableError, match="no rows"):
        read_values(path)
    with pytest.raises(TableError, match="cannot read"):
        read_values(tmp_path / "missing.csv")


def test_markdown_rows_match_the_list_table(tmp_path, two_rows):
    lines = ["dc_gain,tt,84.7,dB,schematic", "settling,fast_hot,64.7,ns,schematic"]
    text = table(read_values(write(tmp_path, lines)), markdown=True)
    assert text.splitlines()[0] == "| Row | Limit | Worst (where) | Best (where) | Label | Status |"
    assert "| settling | at most 150 ns | 64.7 ns (fast_hot) | 64.7 ns (fast_hot) | cotar_core extracted | met |" in text


def test_two_sided_row_in_either_order(tmp_path, monkeypatch):
    chosen = {"cm_error": {"name": "cm_error", "figure": "swing.cm_error_mv", "min": -20, "max": 20, "unit": "mV"}}
    monkeypatch.setattr(datasheet_table, "rows", lambda: chosen)
    monkeypatch.setattr(datasheet_table, "drawn", lambda: ["cotar_core"])
    lines = ["cm_error,tt,-3.1,mV,extracted", "cm_error,slow_cold,24.5,mV,extracted", "cm_error,slow_hot,-12.1,mV,extracted"]
    forward = table(read_values(write(tmp_path, lines)), markdown=True)
    backward = table(read_values(write(tmp_path, lines[::-1])), markdown=True)
    assert forward == backward
    assert "| cm_error | -20 to 20 mV | 24.5 mV (slow_cold) | -3.1 mV (tt) | extracted | missed |" in forward
    inside = table(read_values(write(tmp_path, lines[::2])), markdown=True)
    assert "| -12.1 mV (slow_hot) | -3.1 mV (tt) | extracted | met |" in inside
