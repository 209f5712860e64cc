"""Waveform files and crossings."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bunvic.errors import WaveformError

DIRECTIONS = ("rising", "falling", "both")


@dataclass(frozen=True)
class Trace:
    """One vector against its scale, time for a transient or frequency for a noise run."""

    name: str | None
    scale: np.ndarray
    value: np.ndarray


def read_lines(path) -> list[str]:
    """Lines of a text file, failing clearly on a missing, unreadable or binary file."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: no such file")
    if not path.is_file():
        raise WaveformError(f"{path}: not a regular file")

    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file (undecodable byte at offset {error.start})") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    if "\x00" in text:
        raise WaveformError(f"{path}: not a text file (NUL byte)")
    return text.splitlines()


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_field(path, line_number: int, field: str) -> float:
    try:
        number = float(field)
    except ValueError:
        raise WaveformError(f"{path}: line {line_number}: non-numeric field {field!r}") from None
    if not np.isfinite(number):
        raise WaveformError(f"{path}: line {line_number}: non-finite value {field!r}")
    return number


def _check_increasing(path, scale: np.ndarray, line_numbers: np.ndarray, what: str) -> None:
    steps = np.diff(scale)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        raise WaveformError(
            f"{path}: line {line_numbers[index]}: {what} does not increase "
            f"({scale[index - 1]:.9g} then {scale[index]:.9g})"
        )


def read_table(path) -> tuple[list[str] | None, np.ndarray, np.ndarray]:
    """Read a whitespace-separated numeric table as ngspice wrdata writes it.

    Blank lines and lines starting with '#' are skipped. The first other line
    is taken as a header of vector names when none of its fields is a number,
    as wrdata writes it with wr_vecnames set. Every other line must hold the
    same number of finite numbers. Returns the names (or None), the data with
    one row per line, and the line number of each row.
    """
    lines = read_lines(path)
    names = None
    rows = []
    line_numbers = []
    first = True

    # Split lines into fields
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if first and not any(_is_number(field) for field in fields):
            names = fields
            first = False
            continue
        first = False
        rows.append(fields)
        line_numbers.append(number)

    if not rows:
        raise WaveformError(f"{path}: no data rows")

    # Check the column count
    width = len(rows[0])
    for number, fields in zip(line_numbers, rows):
        if len(fields) != width:
            raise WaveformError(f"{path}: line {number}: {len(fields)} fields where line {line_numbers[0]} has {width}")
    if names is not None and len(names) != width:
        raise WaveformError(f"{path}: header names {len(names)} vectors for {width} columns")

    # Convert all fields at once
    flat = np.array([field for fields in rows for field in fields])
    try:
        data = flat.astype(float).reshape(len(rows), width)
        converted = bool(np.all(np.isfinite(data)))
    except ValueError:
        converted = False

    # Locate the offending field
    if not converted:
        for number, fields in zip(line_numbers, rows):
            for field in fields:
                _parse_field(path, number, field)
        raise WaveformError(f"{path}: fields could not be converted")

    return names, data, np.array(line_numbers)


def read_wrdata(path, single_scale: bool = False) -> list[Trace]:
    """Read every vector of a wrdata file.

    By default each vector occupies a (scale, value) pair of columns, as ngspice
    writes it. Set single_scale when the deck sets wr_singlescale, so that the
    first column is the one scale and each further column is a vector. The
    scale must increase strictly on every line.
    """
    names, data, line_numbers = read_table(path)
    width = data.shape[1]
    traces = []

    # Split single-scale columns
    if single_scale:
        if width < 2:
            raise WaveformError(f"{path}: {width} column, a scale and at least one vector are needed")
        scale = data[:, 0]
        _check_increasing(path, scale, line_numbers, "scale column 1")
        for column in range(1, width):
            name = names[column] if names else None
            traces.append(Trace(name, scale, data[:, column]))
        return traces

    # Split scale-value pairs
    if width % 2:
        raise WaveformError(
            f"{path}: {width} columns cannot be read as scale-value pairs "
            "(written with wr_singlescale, or a complex vector)"
        )
    scale = data[:, 0]
    _check_increasing(path, scale, line_numbers, "scale column 1")
    for column in range(0, width, 2):
        if not np.array_equal(data[:, column], scale):
            raise WaveformError(
                f"{path}: scale column {column + 1} differs from column 1 "
                "(written with wr_singlescale, or from different plots)"
            )
        if names and names[column] != names[0]:
            raise WaveformError(f"{path}: header names scale {names[column]!r} beside {names[0]!r}")
        name = names[column + 1] if names else None
        traces.append(Trace(name, scale, data[:, column + 1]))
    return traces


def read_trace(path, vector: int | str = 0, single_scale: bool = False) -> Trace:
    """Read one vector of a wrdata file, chosen by position or by header name."""
    traces = read_wrdata(path, single_scale=single_scale)

    if isinstance(vector, str):
        matches = [trace for trace in traces if trace.name == vector]
        if not matches:
            known = [trace.name for trace in traces]
            raise WaveformError(f"{path}: no vector named {vector!r} (header gives {known})")
        return matches[0]

    if not 0 <= vector < len(traces):
        raise WaveformError(f"{path}: vector {vector} asked for, the file holds {len(traces)}")
    return traces[vector]


def read_print(path) -> dict[str, np.ndarray]:
    """Read the tables of an ngspice print listing.

    The listing holds pages of rows 'index value value ...' under a header
    'Index name name ...'. Pages repeat the header, and wide listings split the
    vectors into groups that each restart at index 0 with the scale repeated.
    Title, date and rule lines outside the tables are skipped. Inside a table
    every line must be a complete row. Returns one array per name, in the order
    of first appearance, the scale included.
    """
    lines = read_lines(path)
    columns: dict[str, dict[int, float]] = {}
    names = None

    for number, line in enumerate(lines, start=1):
        stripped = line.strip()

        # End a table at a blank line or page break
        if not stripped or stripped.startswith("\f"):
            names = None
            continue
        if stripped.startswith("#") or set(stripped) == {"-"}:
            continue

        fields = stripped.split()
        if fields[0] == "Index":
            names = fields[1:]
            if not names:
                raise WaveformError(f"{path}: line {number}: header names no vectors")
            for name in names:
                columns.setdefault(name, {})
            continue
        if names is None:
            continue

        # Parse one row
        if len(fields) != len(names) + 1:
            raise WaveformError(f"{path}: line {number}: {len(fields)} fields under a header of {len(names) + 1}")
        if not fields[0].isdigit():
            raise WaveformError(f"{path}: line {number}: index {fields[0]!r} is not a whole number")
        index = int(fields[0])
        for name, field in zip(names, fields[1:]):
            value = _parse_field(path, number, field)
            known = columns[name].setdefault(index, value)
            if known != value:
                raise WaveformError(f"{path}: line {number}: {name}[{index}] given as {known:.9g} and {value:.9g}")

    if not columns or not any(columns.values()):
        raise WaveformError(f"{path}: no print table found")

    # Assemble complete columns
    length = None
    result = {}
    for name, values in columns.items():
        if sorted(values) != list(range(len(values))):
            raise WaveformError(f"{path}: rows of {name} are not numbered 0 to {len(values) - 1} without gaps")
        if length is not None and len(values) != length:
            raise WaveformError(f"{path}: {name} has {len(values)} rows where others have {length}")
        length = len(values)
        result[name] = np.array([values[index] for index in range(length)])
    return result


def _armed(starts: np.ndarray, arming: np.ndarray) -> np.ndarray:
    kept = []
    last = -1
    for start in starts:
        position = np.searchsorted(arming, last, side="right")
        if position < arming.size and arming[position] <= start:
            kept.append(start)
            last = start
    return np.array(kept, dtype=int)


def crossings(time, value, threshold: float, direction: str = "rising", hysteresis: float = 0.0) -> np.ndarray:
    """Times where value crosses threshold, found by linear interpolation.

    A rising crossing lies between a sample below the threshold and the next
    sample at or above it; a falling crossing is the reverse. With a positive
    hysteresis a rising crossing counts only when the signal has been below
    threshold - hysteresis since the previous counted rising crossing, and a
    falling crossing only when it has been above threshold + hysteresis. The
    reported times stay at the threshold itself.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    # Check the arguments
    if direction not in DIRECTIONS:
        raise WaveformError(f"direction {direction!r} is not one of {DIRECTIONS}")
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError(f"time and value must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise WaveformError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("time or value holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase strictly")
    if not np.isfinite(threshold) or hysteresis < 0 or not np.isfinite(hysteresis):
        raise WaveformError(f"threshold {threshold} or hysteresis {hysteresis} is not usable")

    # Find segments that cross
    above = value >= threshold
    starts = np.flatnonzero(above[:-1] != above[1:])
    rising = starts[above[starts + 1]]
    falling = starts[~above[starts + 1]]

    # Apply the hysteresis
    if hysteresis > 0:
        rising = _armed(rising, np.flatnonzero(value < threshold - hysteresis))
        falling = _armed(falling, np.flatnonzero(value > threshold + hysteresis))

    # Pick the direction
    if direction == "rising":
        starts = rising
    elif direction == "falling":
        starts = falling
    else:
        starts = np.sort(np.concatenate([rising, falling]))

    # Interpolate within each segment
    before = value[starts]
    after = value[starts + 1]
    fraction = (threshold - before) / (after - before)
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def trace_crossings(trace: Trace, threshold: float, direction: str = "rising", hysteresis: float = 0.0) -> np.ndarray:
    """Crossings of a trace read from a file."""
    return crossings(trace.scale, trace.value, threshold, direction=direction, hysteresis=hysteresis)
