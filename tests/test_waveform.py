"""Waveform reading and crossings."""

import shutil
import subprocess

import numpy as np
import pytest

from bunvic import WaveformError
from bunvic.waveform import crossings, read_print, read_table, read_trace, read_wrdata, trace_crossings

PERIOD = 1.0 / 720e3


def test_square_rising_edges(cases):
    trace = read_trace(cases / "square_720k.txt")
    edges = trace_crossings(trace, 0.9, "rising")

    # Rises start at 0.5 us and take 10 ns, so 0.9 V is passed 5 ns in
    expected = 0.5e-6 + PERIOD * np.arange(20) + 5e-9
    assert edges.size == 20
    np.testing.assert_allclose(edges, expected, rtol=0, atol=1e-12)


def test_square_falling_edges(cases):
    trace = read_trace(cases / "square_720k.txt")
    edges = trace_crossings(trace, 0.9, "falling")

    # Falls start 30% of a period after each rise and take 20 ns
    expected = 0.5e-6 + PERIOD * np.arange(20) + 0.3 * PERIOD + 10e-9
    assert edges.size == 20
    np.testing.assert_allclose(edges, expected, rtol=0, atol=1e-12)


def test_swapped_direction_moves_edges(cases):
    trace = read_trace(cases / "square_720k.txt")
    rising = trace_crossings(trace, 0.9, "rising")
    falling = trace_crossings(trace, 0.9, "falling")
    assert np.all(np.abs(falling - rising - (0.3 * PERIOD + 5e-9)) < 1e-12)


def test_both_directions_interleave(cases):
    trace = read_trace(cases / "square_720k.txt")
    both = trace_crossings(trace, 0.9, "both")
    np.testing.assert_array_equal(both[0::2], trace_crossings(trace, 0.9, "rising"))
    np.testing.assert_array_equal(both[1::2], trace_crossings(trace, 0.9, "falling"))


def test_interpolation_between_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    value = np.array([0.0, 1.0, 0.0])

    # Threshold 0.37 lies 3.7 ns into the rise and 6.3 ns into the fall
    assert crossings(time, value, 0.37, "rising")[0] == pytest.approx(3.7e-9, abs=1e-18)
    assert crossings(time, value, 0.37, "falling")[0] == pytest.approx(16.3e-9, abs=1e-18)


def test_sample_on_threshold_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "rising"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, 0.5, "falling"), [3.0])


def test_ringing_needs_hysteresis(cases):
    trace = read_trace(cases / "ringing_720k.txt")

    # Count each dip below 0.9 V as an extra rise without hysteresis
    plain = trace_crossings(trace, 0.9, "rising")
    assert plain.size == 20

    # Keep only the first crossing of each rise with a 50 mV band
    kept = trace_crossings(trace, 0.9, "rising", hysteresis=0.05)
    expected = 0.5e-6 + PERIOD * np.arange(10) + 5e-9 * 0.9 / 0.95
    np.testing.assert_allclose(kept, expected, rtol=0, atol=1e-12)
    assert trace_crossings(trace, 0.9, "falling", hysteresis=0.05).size == 10


@pytest.mark.parametrize(
    "time, value, threshold, direction, hysteresis",
    [
        ([0.0, 1.0], [0.0, 1.0], 0.5, "up", 0.0),
        ([0.0], [0.0], 0.5, "rising", 0.0),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rising", 0.0),
        ([0.0, 1.0], [0.0, np.nan], 0.5, "rising", 0.0),
        ([0.0, 1.0], [0.0, 1.0], 0.5, "rising", -0.1),
        ([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rising", 0.0),
    ],
    ids=["direction", "one sample", "time repeats", "nan value", "negative hysteresis", "length mismatch"],
)
def test_crossings_refuse_bad_input(time, value, threshold, direction, hysteresis):
    with pytest.raises(WaveformError):
        crossings(time, value, threshold, direction, hysteresis)


def test_named_pairs(cases):
    traces = read_wrdata(cases / "pairs_named.txt")
    assert [trace.name for trace in traces] == ["v(fout)", "v(ramp)"]
    ramp = read_trace(cases / "pairs_named.txt", "v(ramp)")
    assert ramp.value[0] == pytest.approx(0.4)
    assert ramp.value[1] == pytest.approx(0.44)
    with pytest.raises(WaveformError, match="no vector named"):
        read_trace(cases / "pairs_named.txt", "v(out)")
    with pytest.raises(WaveformError, match="vector 2"):
        read_trace(cases / "pairs_named.txt", 2)


def test_single_scale(cases):
    traces = read_wrdata(cases / "single_scale.txt", single_scale=True)
    assert len(traces) == 2
    np.testing.assert_array_equal(traces[0].scale, traces[1].scale)
    assert traces[1].value[1] == pytest.approx(0.44)

    # Refuse the three columns as pairs
    with pytest.raises(WaveformError, match="pairs"):
        read_wrdata(cases / "single_scale.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_text.txt", "line 5: 5 fields"),
        ("garbled_field.txt", "line 4: non-numeric field '1.2e-0x'"),
        ("garbled_truncated.txt", "line 8: 1 fields"),
        ("garbled_time_back.txt", "line 6: scale column 1 does not increase"),
        ("garbled_time_repeat.txt", "line 5: scale column 1 does not increase"),
        ("garbled_nan.txt", "line 5: non-finite value 'nan'"),
        ("comment_only.txt", "no data rows"),
        ("garbled_binary.txt", "not a text file"),
    ],
)
def test_garbled_files_fail(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        read_trace(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_trace(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="no data rows"):
        read_trace(path)


def test_folder_fails(tmp_path):
    with pytest.raises(WaveformError, match="not a regular file"):
        read_trace(tmp_path)


def test_header_must_match_columns(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(fout) v(ramp)\n 0 1\n 1 2\n")
    with pytest.raises(WaveformError, match="header names 3 vectors for 2 columns"):
        read_table(path)


def test_pairs_with_different_scales_fail(tmp_path):
    path = tmp_path / "pairs.txt"
    path.write_text(" 0 1 0 5\n 1 2 2 6\n 2 3 4 7\n")
    with pytest.raises(WaveformError, match="scale column 3 differs"):
        read_wrdata(path)


def test_print_listing_pages(cases):
    columns = read_print(cases / "noise_rc_print.txt")
    assert list(columns) == ["frequency", "onoise_spectrum", "inoise_spectrum"]

    # Span four decades at 20 points a decade across several pages
    frequency = columns["frequency"]
    assert frequency.size == 81
    assert frequency[0] == pytest.approx(1e3)
    assert frequency[-1] == pytest.approx(1e7)
    np.testing.assert_allclose(np.diff(np.log10(frequency)), 0.05, rtol=1e-5)


def test_print_listing_groups(cases):
    columns = read_print(cases / "print_wide.txt")
    assert list(columns) == ["time", "v(a)", "v(b)", "v(c)", "i(v1)", "v(a)+1", "v(b)*2"]
    assert len({values.size for values in columns.values()}) == 1

    # Check the second group against the first
    np.testing.assert_allclose(columns["v(a)+1"], columns["v(a)"] + 1, atol=1e-6)
    np.testing.assert_allclose(columns["v(b)*2"], 2 * columns["v(b)"], atol=1e-6)


def test_print_listing_short_row_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("Index   frequency       onoise_spectrum\n" "0\t1.0e+03\t4.0e-09\n" "1\t2.0e+03\n")
    with pytest.raises(WaveformError, match="line 3: 2 fields"):
        read_print(path)


def test_print_listing_gap_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("Index   frequency       onoise_spectrum\n" "0\t1.0e+03\t4.0e-09\n" "2\t2.0e+03\t4.0e-09\n")
    with pytest.raises(WaveformError, match="without gaps"):
        read_print(path)


def test_print_listing_absent_fails(cases):
    with pytest.raises(WaveformError, match="no print table"):
        read_print(cases / "comment_only.txt")


def test_fresh_ngspice_output(cases, tmp_path):
    # Fail rather than skip when ngspice is missing, since the benches need it too
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(cases / "pulse_250k.cir", tmp_path)
    print("running ngspice on pulse_250k.cir")
    subprocess.run(["ngspice", "-b", "pulse_250k.cir"], cwd=tmp_path, capture_output=True, check=True, timeout=120)

    # Rises start at 1 us every 4 us and take 10 ns
    edges = trace_crossings(read_trace(tmp_path / "fout.txt"), 0.9, "rising")
    np.testing.assert_allclose(edges, 1e-6 + 4e-6 * np.arange(8) + 5e-9, rtol=0, atol=1e-12)

    # Read the named pairs
    current = read_trace(tmp_path / "named.txt", "i(v1)")
    fout = read_trace(tmp_path / "named.txt", "v(fout)")
    high = fout.value > 1.7
    np.testing.assert_allclose(current.value[high], -fout.value[high] / 1e3, rtol=1e-6)
