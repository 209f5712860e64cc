"""Figure printing for benches."""

import argparse
import sys

from bunvic.errors import BunvicError
from bunvic.jitter import file_band_rms
from bunvic.measure import file_edges, frequency, period_jitter_pct


def format_figure(name: str, value: float) -> str:
    """One 'name = number' line as benches report a figure."""
    return f"{name} = {value:.7g}"


def _vector(text: str) -> int | str:
    return int(text) if text.isdigit() else text


def _edge_options(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--threshold", type=float, required=True, help="crossing level in volts")
    parser.add_argument("--skip", type=int, default=0, help="edges dropped for settling")
    parser.add_argument("--count", type=int, default=None, help="edges used after the skipped ones, all when absent")
    parser.add_argument("--falling", action="store_true", help="use falling instead of rising edges")
    parser.add_argument("--vector", type=_vector, default=0, help="vector position or header name")
    parser.add_argument("--hysteresis", type=float, default=0.0, help="band in volts the signal must leave")


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="python3 -m bunvic", description="Print Bunvic figures as 'name = number' lines.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Add the frequency command
    command = commands.add_parser("frequency", help="mean frequency from edges")
    _edge_options(command)
    command.add_argument("--name", default="frequency_hz", help="figure name")
    command.add_argument("--scale", type=float, default=1.0, help="factor applied before printing, 1e-3 for kHz")

    # Add the jitter command
    command = commands.add_parser("jitter", help="measured period jitter in percent")
    _edge_options(command)
    command.add_argument("--name", default="period_jitter_pct", help="figure name")

    # Add the noise command
    command = commands.add_parser("noise", help="rms of a noise density over a band")
    command.add_argument("file", help="wrdata file or print listing of a .noise run")
    command.add_argument("--low", type=float, required=True, help="band start in Hz")
    command.add_argument("--high", type=float, required=True, help="band end in Hz")
    command.add_argument("--vector", default=None, help="vector name, needed when the file holds several")
    command.add_argument("--power", action="store_true", help="density in V^2/Hz instead of V/sqrt(Hz)")
    command.add_argument("--name", default="noise_rms", help="figure name")
    return parser


def main(arguments: list[str] | None = None) -> int:
    options = build_parser().parse_args(arguments)
    try:
        if options.command == "noise":
            kind = "power" if options.power else "amplitude"
            value = file_band_rms(options.file, options.low, options.high, name=options.vector, kind=kind)
        else:
            direction = "falling" if options.falling else "rising"
            edges = file_edges(options.file, options.threshold, direction=direction, vector=options.vector, hysteresis=options.hysteresis)
            if options.command == "frequency":
                value = frequency(edges, skip=options.skip, count=options.count) * options.scale
            else:
                value = period_jitter_pct(edges, skip=options.skip, count=options.count)
    except BunvicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(format_figure(options.name, value))
    return 0
