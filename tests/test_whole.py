"""Whole bench arithmetic."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import whole  # noqa: E402
from bunvic.simulate import SimulationError  # noqa: E402

VDD = 1.8

# Periods worth 449 and 440 counts: |9 count - 4000| is 41 and 40
PERIOD_449 = 449.5 / 320e6
PERIOD_440 = 440.5 / 320e6


def test_transistor_code_takes_the_nearer_count():
    assert whole.transistor_code({0: PERIOD_449, 1: PERIOD_440}, 0) == 1


def test_transistor_code_in_both_orders():
    assert whole.transistor_code({1: PERIOD_440, 0: PERIOD_449}, 0) == 1
    assert whole.transistor_code({5: PERIOD_449, 4: PERIOD_440}, 5) == 4


def test_transistor_code_tie_goes_to_the_model_code():
    periods = {13: PERIOD_440, 14: PERIOD_440, 15: PERIOD_449}
    assert whole.transistor_code(periods, 14) == 14
    assert whole.transistor_code(periods, 13) == 13


def test_transistor_code_needs_a_code():
    with pytest.raises(SimulationError):
        whole.transistor_code({}, 3)


def test_agreement_is_signed_against_the_transistors():
    assert whole.agreement([101.0, 99.0], [100.0, 100.0]) == pytest.approx([1.0, -1.0])
    assert whole.agreement([100.0], [200.0]) == pytest.approx([-50.0])


def test_agreement_worst_in_both_orders():
    forward = whole.agreement([100.2, 100.5], [100.0, 100.0])
    backward = whole.agreement([100.5, 100.2], [100.0, 100.0])
    assert max(abs(value) for value in forward) == pytest.approx(0.5)
    assert max(abs(value) for value in backward) == pytest.approx(0.5)


@pytest.mark.parametrize("model, transistors", [([1.0], [1.0, 2.0]), ([], []), ([1.0], [0.0]), ([float("nan")], [1.0]),
                                                ([-1.0], [1.0])])
def test_agreement_rejects_bad_points(model, transistors):
    with pytest.raises(SimulationError):
        whole.agreement(model, transistors)


def values_of(code: int, prefix: str, bits: int) -> dict[str, float]:
    return {f"{prefix}{i}": (VDD if code >> i & 1 else 0.0) for i in range(bits)}


@pytest.mark.parametrize("code", [0, 1, 14, 16, 30, 31])
def test_word_reads_the_trim(code):
    assert whole.word(values_of(code, "t", 5), "t", 5, VDD) == code


def test_word_reads_the_offset_bit_order():
    assert whole.word(values_of(1710, "offset", 12), "offset", 12, VDD) == 1710
    assert whole.word(values_of(1, "offset", 12), "offset", 12, VDD) == 1
    assert whole.word(values_of(2048, "offset", 12), "offset", 12, VDD) == 2048


def test_word_threshold_is_half_the_supply():
    values = {"t0": 0.91, "t1": 0.89, "t2": 0.0, "t3": 0.0, "t4": 0.0}
    assert whole.word(values, "t", 5, VDD) == 1


def test_word_fails_on_a_missing_bit():
    with pytest.raises(KeyError):
        whole.word({"t0": VDD}, "t", 5, VDD)


def cosim_log(tmp_path, lines):
    path = tmp_path / "cosim.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def full_cosim_lines():
    lines = ["cosim done_at = 1.34e-04", "cosim done = 1.8", "cosim error = 0"]
    lines += [f"cosim t{i} = {VDD if 14 >> i & 1 else 0}" for i in range(5)]
    lines += [f"cosim offset{i} = {VDD if 1710 >> i & 1 else 0}" for i in range(12)]
    return lines


def test_read_cosim_reads_every_value(tmp_path):
    values = whole.read_cosim(cosim_log(tmp_path, ["ngspice noise", *full_cosim_lines()]), VDD)
    assert values["done_at"] == pytest.approx(1.34e-4)
    assert whole.word(values, "t", 5, VDD) == 14
    assert whole.word(values, "offset", 12, VDD) == 1710


def test_read_cosim_fails_on_a_missing_value(tmp_path):
    lines = [line for line in full_cosim_lines() if not line.startswith("cosim offset7 ")]
    with pytest.raises(SimulationError):
        whole.read_cosim(cosim_log(tmp_path, lines), VDD)


def test_read_cosim_fails_on_a_garbled_number(tmp_path):
    lines = [line if not line.startswith("cosim done =") else "cosim done = high" for line in full_cosim_lines()]
    with pytest.raises(SimulationError):
        whole.read_cosim(cosim_log(tmp_path, lines), VDD)


def test_matching_finds_the_reference_inputs():
    assert [whole.matching(whole.INPUTS, vin) for vin in whole.REFERENCE_INPUTS] == [0, 4, 8]


def test_matching_fails_off_the_grid():
    with pytest.raises(SimulationError):
        whole.matching(whole.INPUTS, 0.9)


def test_neighbours_stop_at_the_ends():
    assert whole.neighbours(0) == [0, 1]
    assert whole.neighbours(14) == [13, 14, 15]
    assert whole.neighbours(31) == [30, 31]


def test_held_temp_drops_the_corner_temperature():
    assert whole.held_temp(27.0, 27.0) is None
    assert whole.held_temp(-20.0, 27.0) == -20.0
