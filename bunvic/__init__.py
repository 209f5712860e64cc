"""Bunvic measurement library."""

from bunvic.errors import BunvicError, MeasurementError, WaveformError

__all__ = ["BunvicError", "MeasurementError", "WaveformError"]
