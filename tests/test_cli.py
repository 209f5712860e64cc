"""Figure printing for benches."""

import subprocess
import sys

import pytest

from conftest import ROOT


def run(*arguments):
    print("running python3 -m bunvic " + " ".join(arguments))
    return subprocess.run([sys.executable, "-m", "bunvic", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def figure(line: str) -> tuple[str, float]:
    name, value = line.split(" = ")
    return name, float(value)


def test_frequency_in_kilohertz():
    done = run("frequency", "tests/cases/square_720k.txt", "--threshold", "0.9", "--name", "trim.f_1v2_khz", "--scale", "1e-3")
    assert done.returncode == 0, done.stderr
    name, value = figure(done.stdout.strip())
    assert name == "trim.f_1v2_khz"
    assert value == pytest.approx(720.0, rel=1e-6)


def test_frequency_after_settling():
    done = run("frequency", "tests/cases/settling_720k.txt", "--threshold", "0.9", "--skip", "2")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout.strip()) == ("frequency_hz", pytest.approx(720e3, rel=1e-6))


def test_jitter():
    done = run("jitter", "tests/cases/alternating_720k.txt", "--threshold", "0.9")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout.strip()) == ("period_jitter_pct", pytest.approx(0.2, rel=1e-5))


def test_noise():
    done = run("noise", "tests/cases/noise_rc_wrdata.txt", "--low", "1e3", "--high", "1e7", "--name", "noise.out_rms")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout.strip()) == ("noise.out_rms", pytest.approx(2.012276e-06, rel=1e-5))


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("frequency", "tests/cases/absent.txt", "--threshold", "0.9"), "no such file"),
        (("frequency", "tests/cases/garbled_text.txt", "--threshold", "0.9"), "5 fields"),
        (("frequency", "tests/cases/square_720k.txt", "--threshold", "0.9", "--count", "30"), "needed"),
        (("frequency", "tests/cases/square_720k.txt", "--threshold", "2.5"), "needed"),
    ],
    ids=["missing file", "garbled file", "too few edges", "no crossings"],
)
def test_failures_print_no_figure(arguments, message):
    done = run(*arguments)
    assert done.returncode == 1
    assert done.stdout == ""
    assert message in done.stderr
