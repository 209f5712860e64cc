"""Converter transfer model."""

import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass

from bunvic.errors import MeasurementError

BITS = 5
CODES = range(1 << BITS)


def _positive(name: str, value: float) -> float:
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")
    return float(value)


def _not_negative(name: str, value: float) -> float:
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{name} must be finite and not negative, got {value}")
    return float(value)


@dataclass(frozen=True)
class Ramp:
    """The timing capacitor, the two comparator thresholds and the loop delay at each of them.

    The capacitance while charging and while discharging differ by the node
    that each steering switch joins to the capacitor.
    """

    capacitance_charge: float
    capacitance_discharge: float
    threshold_high: float
    threshold_low: float
    delay_high: float
    delay_low: float

    def __post_init__(self) -> None:
        _positive("capacitance_charge", self.capacitance_charge)
        _positive("capacitance_discharge", self.capacitance_discharge)
        _not_negative("delay_high", self.delay_high)
        _not_negative("delay_low", self.delay_low)
        _positive("swing", self.threshold_high - self.threshold_low)

    @property
    def swing(self) -> float:
        return self.threshold_high - self.threshold_low

    def period(self, charge: float, discharge: float) -> float:
        """Period of the oscillation for a charge and a discharge current.

        The ramp runs past each threshold for the loop delay at that threshold
        before the current reverses, so each crossing adds its delay to both
        ramps in the ratio of the two currents:

            T = dV (Cc/Ic + Cd/Id) + tH (1 + Ic/Id) + tL (1 + Id/Ic)
        """
        charge = _positive("charge current", charge)
        discharge = _positive("discharge current", discharge)
        swing_time = self.swing * (self.capacitance_charge / charge + self.capacitance_discharge / discharge)
        high_time = self.delay_high * (1.0 + charge / discharge)
        low_time = self.delay_low * (1.0 + discharge / charge)
        return swing_time + high_time + low_time

    def frequency(self, charge: float, discharge: float) -> float:
        return 1.0 / self.period(charge, discharge)


@dataclass(frozen=True)
class Bank:
    """Output current of one trimmed bank: the current at code 0 and the step that each bit adds."""

    base: float
    bits: tuple[float, ...]

    def __post_init__(self) -> None:
        _positive("base current", self.base)
        if len(self.bits) != BITS:
            raise MeasurementError(f"a bank has {BITS} bit currents, got {len(self.bits)}")
        for i, step in enumerate(self.bits):
            _positive(f"bit {i} current", step)

    @classmethod
    def from_codes(cls, currents: Mapping[int, float]) -> "Bank":
        """Build a bank from its currents at code 0 and at each single-bit code."""
        needed = [0] + [1 << i for i in range(BITS)]
        missing = [code for code in needed if code not in currents]
        if missing:
            raise MeasurementError(f"bank currents missing at codes {missing}")
        base = _positive("current at code 0", currents[0])
        return cls(base, tuple(_positive(f"current at code {1 << i}", currents[1 << i]) - base for i in range(BITS)))

    def current(self, code: int) -> float:
        if code not in CODES:
            raise MeasurementError(f"code {code} out of range")
        return self.base + sum(step for i, step in enumerate(self.bits) if code >> i & 1)

    def scaled(self, factor: float) -> "Bank":
        factor = _positive("scale factor", factor)
        return Bank(self.base * factor, tuple(step * factor for step in self.bits))


@dataclass(frozen=True)
class Converter:
    """The whole transfer at one input: both banks through the ramp."""

    charge: Bank
    discharge: Bank
    ramp: Ramp

    def period(self, code: int) -> float:
        return self.ramp.period(self.charge.current(code), self.discharge.current(code))

    def frequency(self, code: int) -> float:
        return 1.0 / self.period(code)

    def frequencies(self, codes: Sequence[int] = CODES) -> list[float]:
        return [self.frequency(code) for code in codes]


def ramp_average(currents: Sequence[float]) -> float:
    """Current that charges the swing in the same time as one that varies along it.

    Takes the current at the bottom, the middle and the top of the swing and
    integrates dV/I by Simpson's rule.
    """
    if len(currents) != 3:
        raise MeasurementError(f"three currents along the swing are needed, got {len(currents)}")
    low, middle, high = (_positive("current along the swing", value) for value in currents)
    return 6.0 / (1.0 / low + 4.0 / middle + 1.0 / high)
