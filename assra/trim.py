"""Production trim of ASSRA: a settled reading at midscale, the code from the ladder's ratio, a verify and up to two steps."""

import dataclasses
import math
import numbers
from typing import Protocol, Sequence

TARGET_V = 0.600
LIMIT_V = 3e-3            # bin PASS within TARGET_V +/- LIMIT_V, edges included
BASE_UNITS = 175          # Rb / Ru of the trim ladder
MIDSCALE = 16
CODES = 32
# A reading is VREF integrated over APERTURE_S (one 50 Hz line cycle), readings back to back.
# Two such readings differ by the macro's noise alone by
#   sqrt( integral S(f) |H_T(f)|^2 |1 - exp(-j 2 pi f D)|^2 df ),  H_T(f) = sin(pi f T) / (pi f T),
# with S the output noise density at VREF, T the aperture and D the spacing of their starts. This is
# 39 uV at T = D = 20 ms from the tt density (tests/cases/noise_density_tt.txt), so TOLERANCE_V is
# 4 times that, rounded up, and a settled die fails a read about once in 22 000 from noise.
# Simulated readers return noiseless point samples of a settled VREF, which stand for such averages.
APERTURE_S = 20e-3
SPACING_S = 100e-6        # settled: two readings whose starts are at least this far apart ...
TOLERANCE_V = 160e-6      # ... that agree within this
CORRECTIONS = 2           # one-code steps after the computed code, at most


class TrimError(RuntimeError):
    """A reading is missing, garbled or never settles, or the part can't be trimmed.

    records holds every read taken before the failure, for the test log.
    """

    def __init__(self, message, records=()):
        super().__init__(message)
        self.records = tuple(records)


@dataclasses.dataclass(frozen=True)
class Reading:
    time_s: float
    volts: float


@dataclasses.dataclass(frozen=True)
class Record:
    """One call of the reader: the code, the attempt and what came back."""

    code: int
    attempt: int
    readings: tuple


class Reader(Protocol):
    """Whatever measures VREF: ngspice, the Verilog-A model or a tester channel."""

    def read(self, code: int, attempt: int) -> Sequence[Reading]:
        """Readings of VREF, in time order, with the code pins at code. attempt counts from 0."""


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    midscale_v: float
    trimmed_v: float
    corrections: int = 0
    records: tuple = ()

    @property
    def error_mv(self):
        return abs(self.trimmed_v - TARGET_V) * 1e3

    @property
    def pretrim_mv(self):
        return (self.midscale_v - TARGET_V) * 1e3

    @property
    def passed(self):
        return passes(self.trimmed_v)

    @property
    def bin(self):
        return "PASS" if self.passed else "FAIL"


def real_value(value):
    """value as a float if it is a finite real number (bool excluded), otherwise None."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    try:
        value = float(value)
    except (TypeError, ValueError, OverflowError):
        return None
    return value if math.isfinite(value) else None


def passes(volts):
    """True if a verified reading is within the limit. Compared at 1 nV so that an edge reading passes."""
    return round(abs(volts - TARGET_V), 9) <= LIMIT_V


def step_v(midscale_v):
    """One code step of the ladder, from the midscale reading. It is the same at every code."""
    return midscale_v / (BASE_UNITS + MIDSCALE)


def settled_value(readings, tolerance_v=TOLERANCE_V):
    """The later of the first two readings at least SPACING_S apart that agree within tolerance_v."""
    if readings is None:
        raise TrimError("no reading")
    checked = []
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"garbled reading {reading!r}")
        time_s, volts = real_value(reading.time_s), real_value(reading.volts)
        if time_s is None or volts is None:
            raise TrimError(f"garbled reading {reading!r}")
        if checked and time_s <= checked[-1][0]:
            raise TrimError(f"readings out of time order at {time_s} s")
        checked.append((time_s, volts))
    if not checked:
        raise TrimError("no reading")
    # 1 ns of slack lets float32 times (a few ms into the read) still count as 100 us apart
    for late_s, late_v in checked:
        for early_s, early_v in checked:
            if late_s - early_s >= SPACING_S - 1e-9 and abs(late_v - early_v) <= tolerance_v:
                return late_v
    raise TrimError(f"VREF did not settle within {tolerance_v * 1e6:.0f} uV over {len(checked)} readings")


def _taken(returned):
    if returned is None:
        return ()
    if isinstance(returned, (str, bytes)):
        raise TrimError(f"garbled reading {returned!r}")
    try:
        return tuple(returned)
    except TypeError:
        raise TrimError(f"garbled reading {returned!r}") from None


def read_settled(reader, code, attempts=3, records=None, tolerance_v=TOLERANCE_V):
    """Read VREF at code until a settled value comes back, at most attempts times.

    Every call of the reader is appended to records when a list is given.
    """
    problems = []
    for attempt in range(attempts):
        try:
            readings = _taken(reader.read(code, attempt))
            if records is not None:
                records.append(Record(code, attempt, readings))
            return settled_value(readings, tolerance_v)
        except TrimError as error:
            problems.append(f"attempt {attempt}: {error}")
    raise TrimError(f"code {code}: " + "; ".join(problems))


def ladder_ratio(code):
    """VTAP(code) / VTAP(midscale) of the ladder."""
    return (BASE_UNITS + code) / (BASE_UNITS + MIDSCALE)


def code_for(midscale_v):
    """The code that brings VREF nearest TARGET_V, from the settled reading at midscale.

    A die whose ideal code lies past either end gets that end: the verified reading then
    decides whether it is within the limit, since code 0 or 31 still trims some of them.
    """
    value = real_value(midscale_v)
    if value is None or value <= 0:
        raise TrimError(f"midscale reading {midscale_v!r} is not a voltage")
    ideal = TARGET_V / value * (BASE_UNITS + MIDSCALE) - BASE_UNITS
    return min(CODES - 1, max(0, int(math.floor(ideal + 0.5))))


def window_margin_v(midscale_v):
    """Distance of a midscale reading to the nearer end of the range the codes correct exactly."""
    low = TARGET_V * (BASE_UNITS + MIDSCALE) / (BASE_UNITS + CODES - 1)
    high = TARGET_V * (BASE_UNITS + MIDSCALE) / BASE_UNITS
    return min(midscale_v - low, high - midscale_v)


def trim(reader, attempts=3, tolerance_v=TOLERANCE_V):
    """Read at midscale, compute and apply the code, verify it and step toward the target if needed.

    A verified reading more than half a step from TARGET_V moves the code one step toward it,
    at most CORRECTIONS times, never past 0 or 31 and never back to a code this trim has
    already verified. The code kept is the one whose verified reading is nearest TARGET_V,
    the earlier one on a tie. The last step can overshoot when the ladder's real ratio is
    off, so the last code is not always the best one. tolerance_v replaces TOLERANCE_V, for
    studies of the settling rule.
    """
    records = []
    try:
        midscale_v = read_settled(reader, MIDSCALE, attempts, records, tolerance_v)
        settled = {MIDSCALE: midscale_v}

        # The midscale reading stands for code 16 too, so code 16 is never read twice
        def verify(code):
            if code not in settled:
                settled[code] = read_settled(reader, code, attempts, records, tolerance_v)
            return settled[code]

        visited = [code_for(midscale_v)]
        corrections = 0
        while True:
            offset = verify(visited[-1]) - TARGET_V
            if corrections == CORRECTIONS or abs(offset) <= step_v(midscale_v) / 2:
                break
            following = visited[-1] + (1 if offset < 0 else -1)
            if not 0 <= following < CODES or following in visited:
                break
            visited.append(following)
            corrections += 1
    except TrimError as error:
        raise TrimError(str(error), records) from None

    best = min(visited, key=lambda code: abs(settled[code] - TARGET_V))
    return TrimResult(best, midscale_v, settled[best], corrections, tuple(records))
