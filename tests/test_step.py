"""Search step bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bunvic import MeasurementError
from bunvic.search import search
from bunvic.simulate import SimulationError

ROOT = Path(__file__).resolve().parent.parent

# Load the bench by path, because benches is no package
spec = importlib.util.spec_from_file_location("step_bench", ROOT / "benches" / "step.py")
step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step)

VDD = 1.8
COUNTS_PER_SECOND = 40e6 * 8


def test_next_code_of_a_higher_bit():
    assert step.next_code(16, 4, kept=True) == 24
    assert step.next_code(16, 4, kept=False) == 8
    assert step.next_code(12, 2, kept=True) == 14
    assert step.next_code(12, 2, kept=False) == 10
    assert step.next_code(14, 1, kept=True) == 15
    assert step.next_code(14, 1, kept=False) == 13


def test_next_code_of_bit_zero_takes_the_other_code_of_the_bracket():
    assert step.next_code(13, 0, kept=True) == 14
    assert step.next_code(13, 0, kept=False) == 12
    assert step.next_code(1, 0, kept=True) == 2
    assert step.next_code(1, 0, kept=False) == 0


def test_next_code_at_the_end_code():
    assert step.next_code(31, 0, kept=True) == 31
    assert step.next_code(31, 0, kept=False) == 30
    assert step.next_code(31, 4, kept=True) == 31 | 8
    assert step.next_code(31, 4, kept=False) == 15 | 8


def test_next_code_refuses_a_code_that_does_not_try_its_bit():
    for code, bit in ((16, 0), (0, 0), (32, 5), (7, 5), (-1, 0), (8, 6)):
        with pytest.raises(MeasurementError):
            step.next_code(code, bit, kept=True)


def test_next_code_follows_the_search():
    # Follow each of the search's first five steps on counts that fall with the code
    counts = [600 - 6 * code for code in range(32)]
    result = search(lambda code: (counts[code] + 0.5) / COUNTS_PER_SECOND)
    trials = [entry.code for entry in result.steps]
    print(f"search trials {trials}")
    for index in range(5):
        code, bit = trials[index], 4 - index
        kept = 9 * result.steps[index].count > 4000
        assert step.next_code(code, bit, kept) == trials[index + 1]


def outcome(count: int, after: int, applied: int = 31) -> object:
    return step.Outcome(count=count, applied=applied, after=after)


def test_judge_a_clear_decision():
    # 450 counts is above the target, so code 31 keeps bit 0 and stays at the end
    assert step.judge(31, 0, outcome(450, 31)) == (0, 31, "right")
    assert step.judge(31, 0, outcome(450, 30)) == (1, 31, "wrong")

    # 400 counts is below the target, so bit 0 is cleared
    assert step.judge(31, 0, outcome(400, 30)) == (0, 30, "right")
    assert step.judge(31, 0, outcome(400, 31)) == (1, 30, "wrong")

    # From code 1 a kept bit steps to its neighbour 2
    assert step.judge(1, 0, outcome(500, 2, applied=1)) == (0, 2, "right")
    assert step.judge(1, 0, outcome(500, 0, applied=1)) == (1, 2, "wrong")


def test_judge_within_one_count_takes_either_next_code():
    # 444 counts is below 4000/9 by less than one count, 445 above it
    assert step.judge(31, 0, outcome(444, 30)) == (0, 30, "right")
    assert step.judge(31, 0, outcome(444, 31)) == (0, 30, "within one count, either is right")
    assert step.judge(1, 0, outcome(445, 0, applied=1)) == (0, 2, "within one count, either is right")

    # A code that neither decision gives is wrong
    assert step.judge(31, 0, outcome(444, 29)) == (1, 30, "wrong")


def test_judge_one_count_beyond_the_window_is_clear():
    assert step.judge(31, 0, outcome(443, 31))[0] == 1
    assert step.judge(31, 0, outcome(446, 30))[0] == 1


def test_judge_a_count_at_the_wrong_code():
    wrong, expected, verdict = step.judge(31, 0, outcome(450, 31, applied=30))
    assert (wrong, expected) == (1, 31)
    assert verdict == "right, code 30 applied instead of 31"
    wrong, _, verdict = step.judge(31, 0, outcome(450, 30, applied=30))
    assert wrong == 2
    assert verdict == "wrong, code 30 applied instead of 31"


def write_step(path: Path, period: float, before: int, after: int, edges: int = 12, end: float | None = None) -> Path:
    """A step's waveform: two edges in the wait, then edges after it, the code switching 75 ns after the count's last edge."""
    first = step.RESET_RELEASE + step.SETTLE + 0.3e-6
    rises = first + period * np.arange(-2, edges)
    change = first + step.COUNTED * period + 75e-9
    stop = end if end is not None else rises[-1] + period / 2
    time = np.arange(0.0, stop, 10e-9)
    fout = np.zeros_like(time)
    for rise in rises:
        fout[(time >= rise) & (time < rise + period / 2)] = VDD
    code = np.where(time < change, before, after)
    columns = [time, fout]
    for bit in range(5):
        columns += [time, VDD * ((code >> bit) & 1)]
    header = " ".join(["time", "v(fout)"] + [name for bit in range(5) for name in ("time", f"v(t{bit})")])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_read_outcome_of_a_step(tmp_path):
    # 1.39 us a period is 444.8 counts, which the logic floors to 444
    wave = write_step(tmp_path / "step", 1.39e-6, before=31, after=30)
    assert step.read_outcome(wave, VDD, 31) == step.Outcome(count=444, applied=31, after=30)

    wave = write_step(tmp_path / "slow", 1.8e-6, before=1, after=2)
    assert step.read_outcome(wave, VDD, 1) == step.Outcome(count=576, applied=1, after=2)


def test_read_outcome_needs_nine_edges_after_the_wait(tmp_path):
    wave = write_step(tmp_path / "short", 1.39e-6, before=31, after=30, edges=8)
    with pytest.raises(SimulationError, match="only 8 edges"):
        step.read_outcome(wave, VDD, 31)


def test_read_outcome_needs_the_code_after_the_count(tmp_path):
    # End the run before the next code can be read
    first = step.RESET_RELEASE + step.SETTLE + 0.3e-6
    wave = write_step(tmp_path / "early", 1.39e-6, before=31, after=30, edges=9, end=first + 8 * 1.39e-6 + 0.1e-6)
    with pytest.raises(SimulationError, match="before"):
        step.read_outcome(wave, VDD, 31)


def test_read_outcome_of_a_garbled_wave(tmp_path):
    wave = write_step(tmp_path / "garbled", 1.39e-6, before=31, after=30)
    lines = wave.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises((SimulationError, MeasurementError, ValueError)):
        step.read_outcome(wave, VDD, 31)
