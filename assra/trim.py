"""Production trim of ASSRA: one settled reading at midscale, the code from the ladder's ratio, a verify."""

import dataclasses
import math
from typing import Protocol, Sequence

TARGET_V = 0.600
BASE_UNITS = 175          # Rb / Ru of the trim ladder
MIDSCALE = 16
CODES = 32
SPACING_S = 100e-6        # settled: two readings at least this far apart ...
TOLERANCE_V = 50e-6       # ... that agree within this


class TrimError(RuntimeError):
    """A reading is missing, garbled or never settles, or the part can't be trimmed."""


@dataclasses.dataclass(frozen=True)
class Reading:
    time_s: float
    volts: float


class Reader(Protocol):
    """Whatever measures VREF: ngspice, the Verilog-A model or a tester channel."""

    def read(self, code: int, attempt: int) -> Sequence[Reading]:
        """Readings of VREF, in time order, with the code pins at code. attempt counts from 0."""


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    midscale_v: float
    trimmed_v: float

    @property
    def error_mv(self):
        return abs(self.trimmed_v - TARGET_V) * 1e3

    @property
    def pretrim_mv(self):
        return (self.midscale_v - TARGET_V) * 1e3


def settled_value(readings):
    """The later of the first two readings at least SPACING_S apart that agree within TOLERANCE_V."""
    if readings is None:
        raise TrimError("no reading")
    checked = []
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"garbled reading {reading!r}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (reading.time_s, reading.volts)):
            raise TrimError(f"garbled reading {reading!r}")
        if checked and reading.time_s <= checked[-1].time_s:
            raise TrimError(f"readings out of time order at {reading.time_s} s")
        checked.append(reading)
    if not checked:
        raise TrimError("no reading")
    for late in checked:
        for early in checked:
            if late.time_s - early.time_s >= SPACING_S - 1e-12 and abs(late.volts - early.volts) <= TOLERANCE_V:
                return late.volts
    raise TrimError(f"VREF did not settle within {TOLERANCE_V * 1e6:.0f} uV over {len(checked)} readings")


def read_settled(reader, code, attempts=3):
    """Read VREF at code until a settled value comes back, at most attempts times."""
    problem = None
    for attempt in range(attempts):
        try:
            return settled_value(reader.read(code, attempt))
        except TrimError as error:
            problem = error
    raise TrimError(f"code {code}: {problem}")


def ladder_ratio(code):
    """VTAP(code) / VTAP(midscale) of the ladder."""
    return (BASE_UNITS + code) / (BASE_UNITS + MIDSCALE)


def code_for(midscale_v):
    """The code that brings VREF nearest TARGET_V, from the settled reading at midscale.

    A die whose ideal code lies past either end gets that end: the verified reading then
    decides whether it is within the limit, since code 0 or 31 still trims some of them.
    """
    if not (isinstance(midscale_v, (int, float)) and math.isfinite(midscale_v)) or midscale_v <= 0:
        raise TrimError(f"midscale reading {midscale_v!r} is not a voltage")
    ideal = TARGET_V / midscale_v * (BASE_UNITS + MIDSCALE) - BASE_UNITS
    return min(CODES - 1, max(0, int(math.floor(ideal + 0.5))))


def window_margin_v(midscale_v):
    """Distance of a midscale reading to the nearer end of the range the codes correct exactly."""
    low = TARGET_V * (BASE_UNITS + MIDSCALE) / (BASE_UNITS + CODES - 1)
    high = TARGET_V * (BASE_UNITS + MIDSCALE) / BASE_UNITS
    return min(midscale_v - low, high - midscale_v)


def trim(reader, attempts=3):
    """Read at midscale, compute and apply the code, and verify it."""
    midscale_v = read_settled(reader, MIDSCALE, attempts)
    code = code_for(midscale_v)
    trimmed_v = midscale_v if code == MIDSCALE else read_settled(reader, code, attempts)
    return TrimResult(code, midscale_v, trimmed_v)
