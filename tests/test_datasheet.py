"""Datasheet inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import make_datasheet  # noqa: E402
from make_datasheet import DatasheetError, read_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder: Path, text: str) -> Path:
    path = folder / "values.csv"
    path.write_text(text)
    return path


def test_values_of_a_good_file(tmp_path):
    path = write(tmp_path, HEADER + "linearity,tt,0.7887,% of span,schematic\nvic_phase_margin,ff_hot vin=0.85,54.5068,deg,schematic\n")
    values = read_values(path)
    assert [value.row for value in values] == ["linearity", "vic_phase_margin"]
    assert values[1].corner == "ff_hot"
    assert values[1].value == pytest.approx(54.5068)
    assert values[0].unit == "% of span"


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "row,where,value\n",
        HEADER + "linearity,tt,abc,%,schematic\n",
        HEADER + "linearity,tt,0.7\n",
        HEADER + "linearity,tt,nan,%,schematic\n",
        HEADER + ",tt,0.7,%,schematic\n",
        HEADER + "linearity,tt,0.7,%,schematic,extra\n",
    ],
)
def test_values_garbled_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path, text))


def test_unknown_row_fails(tmp_path, monkeypatch):
    path = write(tmp_path, HEADER + "no_such_row,tt,1.0,%,schematic\n")
    monkeypatch.setattr(make_datasheet, "DATASHEET", tmp_path / "datasheet.md")
    with pytest.raises(DatasheetError):
        make_datasheet.write_datasheet(path, "tt", {}, None, [])
    assert not (tmp_path / "datasheet.md").exists()
