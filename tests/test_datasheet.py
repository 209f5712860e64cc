"""Datasheet inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import make_datasheet  # noqa: E402
from make_datasheet import (bench_views, calibration_timing, corners_of, fitted_cards, read_config, read_figures,  # noqa: E402
                            read_values, results_table, rows_of, Corner, DatasheetError, Row, CONFIG)
from model.card import write_fitted, Fit  # noqa: E402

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
        make_datasheet.write_datasheet(path, "tt", {}, None, [], {})
    assert not (tmp_path / "datasheet.md").exists()


# Views of the sign-off's benches

def test_whole_bench_views():
    print("views: whole bench on the extracted core, done_us on the model")
    views = bench_views(read_config(CONFIG))
    assert views["whole"] == "extracted"
    assert views["whole.done_us"] == "model"
    assert views["whole.agreement_pct"] == "model and extracted"
    assert views["fit"] == "schematic"
    for old in ("trim", "linearity", "range", "drift", "model"):
        assert old not in views


def test_every_row_names_a_bench_of_the_configuration():
    config = read_config(CONFIG)
    views = bench_views(config)
    for row in rows_of(config, corners_of(config)):
        assert row.bench in views, row.name


def row(name: str, figure: str) -> Row:
    return Row(name, figure, name, "", None, None, ("tt",), False, 0)


def test_results_table_takes_the_figure_view_first(tmp_path):
    views = bench_views(read_config(CONFIG))
    corners = [Corner("tt", "tt", 1.8, 27.0, "nominal")]
    values = read_values(write(tmp_path, HEADER + "done_time,tt,133.9,us,schematic\nf_1v2,tt,718.19,kHz,extracted\n"))
    lines = results_table([row("done_time", "whole.done_us"), row("f_1v2", "whole.f_1v2_khz")], corners, values, views)
    assert lines[2].endswith("| 133.9 | whole | model |")
    assert lines[3].endswith("| 718.19 | whole | extracted |")


# Whole bench's figures and cards

CORNERS = [Corner("tt", "tt", 1.8, 27.0, "nominal"), Corner("ss_cold", "ss", 1.71, -20.0, "res high, cap high")]


def test_calibration_timing_from_the_whole_bench():
    print("timing: 741.6 kHz at code 16 and 718.2 kHz trimmed")
    lines = calibration_timing(CORNERS[:1], {"tt": {"f_untrimmed_khz": [741.6], "f_1v2_khz": [718.2]}})
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1].rstrip(" |") for line in lines[2:]}

    # Nine periods at each frequency, five steps at the slower, the offset count at a quarter
    assert rows["settle on VREF12"] == "5.0 us"
    assert rows["first step at code 16"] == f"{9 / 741.6e3 * 1e6:.1f} us" == "12.1 us"
    assert rows["five more steps"] == f"{45 / 718.2e3 * 1e6:.1f} us" == "62.7 us"
    assert rows["settle and count at VREF03"] == f"{5 + 36 / 718.2e3 * 1e6:.1f} us" == "55.1 us"
    assert rows["settle on VIN"] == "5.0 us"
    assert rows["total"] == f"{5 + 9 / 741.6e3 * 1e6 + 45 / 718.2e3 * 1e6 + 5 + 36 / 718.2e3 * 1e6 + 5:.1f} us"


def test_calibration_timing_takes_the_slower_frequency():
    lines = calibration_timing(CORNERS[:1], {"tt": {"f_untrimmed_khz": [600.0], "f_1v2_khz": [720.0]}})
    assert "| five more steps | 75.0 us |" in lines


def test_calibration_timing_without_a_figure_says_not_measured():
    lines = calibration_timing(CORNERS, {"tt": {"f_1v2_khz": [718.2]}})
    assert all(line.endswith("| not measured | not measured |") for line in lines[2:])


def test_figures_of_a_whole_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("whole: block runs at -20, 27 and 105 C\nf_1v2_khz = 718.190\nf_untrimmed_khz = 741.437\n"
                    "drift_pct = 0.2012\ndrift_pct = -1.0311\nwhole: .model vfc_fitted vfc a0=0.25\n")
    figures = read_figures(path)
    assert figures == {"f_1v2_khz": [718.19], "f_untrimmed_khz": [741.437], "drift_pct": [0.2012, -1.0311]}


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_figures(tmp_path / "command.log")


def test_figures_garbled_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("f_1v2_khz = fast\n")
    with pytest.raises(DatasheetError):
        read_figures(path)


def write_card(runs: Path, folder: str, corner: str, vdd: float, temp: float) -> Path:
    path = runs / "whole" / folder / "vfc_fitted.model"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_fitted(path, Fit({"a0": 0.2496, "g0": 5.08e-05}, []), corner, vdd, temp)
    return path


def test_cards_of_the_sign_off_run(tmp_path):
    print("cards: one a corner beside values.csv")
    tt = write_card(tmp_path, "tt", "tt", 1.8, 27.0)
    write_card(tmp_path, "ss_cold", "ss_cold", 1.71, -20.0)
    cards = fitted_cards(CORNERS, tmp_path)
    assert [(card[1], card[2], card[3]) for card in cards] == [("tt", 1.8, 27.0), ("ss_cold", 1.71, -20.0)]
    assert cards[0][0] == tt
    assert cards[1][4].parameters == {"a0": 0.2496, "g0": 5.08e-05}


def test_missing_card_fails(tmp_path):
    write_card(tmp_path, "tt", "tt", 1.8, 27.0)
    with pytest.raises(DatasheetError):
        fitted_cards(CORNERS, tmp_path)


def test_card_of_another_corner_fails(tmp_path):
    write_card(tmp_path, "tt", "tt", 1.8, 27.0)
    write_card(tmp_path, "ss_cold", "ff_hot", 1.89, 105.0)
    with pytest.raises(DatasheetError):
        fitted_cards(CORNERS, tmp_path)


def test_garbled_card_fails(tmp_path):
    write_card(tmp_path, "tt", "tt", 1.8, 27.0)
    path = tmp_path / "whole" / "ss_cold" / "vfc_fitted.model"
    path.parent.mkdir(parents=True)
    path.write_text("* Generated by the whole bench\n.model vfc_fitted vfc a0=0.25\n")
    with pytest.raises(DatasheetError):
        fitted_cards(CORNERS, tmp_path)
