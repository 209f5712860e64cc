"""Measurement errors."""


class BunvicError(ValueError):
    """A measurement that cannot give a trustworthy number."""


class WaveformError(BunvicError):
    """A waveform or spectrum file that cannot be read."""


class MeasurementError(BunvicError):
    """Data that do not support the measurement asked for."""
