"""VREF noise against the production trim: the noise bench's density, the rms of a reading and of
the difference of two, and a seeded reader that adds synthesized noise to a noiseless VREF."""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import numpy

from . import bench, measure, trim

ROOT = bench.ROOT
DENSITY = ROOT / "tests" / "cases" / "noise_density_tt.txt"
POINTS_PER_DECADE = 10
SAMPLES_PER_APERTURE = 64
# 2^20 samples reach down to 10 mHz for a 20 ms aperture and to 61 mHz for a 1 ms one
LONGEST_RECORD = 2 ** 20


class Density:
    """Output noise density at VREF, V/rtHz, between the first and last frequency of its table."""

    def __init__(self, freqs, volts):
        freqs, volts = numpy.asarray(freqs, dtype=float), numpy.asarray(volts, dtype=float)
        if freqs.ndim != 1 or freqs.shape != volts.shape or len(freqs) < 2:
            raise measure.MeasureError("a noise density needs at least two frequencies, each with a value")
        if not (numpy.isfinite(freqs).all() and numpy.isfinite(volts).all()):
            raise measure.MeasureError("the noise density holds a value that is not a number")
        if freqs[0] <= 0 or (numpy.diff(freqs) <= 0).any() or (volts <= 0).any():
            raise measure.MeasureError("the noise density needs rising positive frequencies and positive values")
        self.freqs, self.volts = freqs, volts

    def power(self, freqs):
        """V^2/Hz at freqs, log-log between table points and zero outside the table."""
        freqs = numpy.asarray(freqs, dtype=float)
        inside = (freqs >= self.freqs[0]) & (freqs <= self.freqs[-1])
        values = numpy.zeros_like(freqs)
        values[inside] = numpy.exp(numpy.interp(numpy.log(freqs[inside]), numpy.log(self.freqs),
                                                2 * numpy.log(self.volts)))
        return values


def load_density(path):
    """The density of a file of lines 'frequency_hz density_v_per_rthz'. Lines starting with # are comments."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise measure.MeasureError(f"{path}: {problem}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasureError(f"{path}: line {number} is not a frequency and a density: {line.strip()!r}") from None
    if not rows:
        raise measure.MeasureError(f"{path}: no density in the file")
    try:
        return Density(*numpy.array(rows).T)
    except measure.MeasureError as problem:
        raise measure.MeasureError(f"{path}: {problem}") from None


def _integral(density, aperture_s, spacing_s=None):
    """Integral of S(f) |H_T(f)|^2, times |1 - exp(-j 2 pi f D)|^2 if a spacing D is given."""
    # The linear grid resolves the ripple of both factors, the log grid the 1/f end.
    period = max(aperture_s, spacing_s or 0.0)
    low, high = density.freqs[0], density.freqs[-1]
    freqs = numpy.union1d(numpy.geomspace(low, high, 2000 * int(numpy.ceil(numpy.log10(high / low))) + 1),
                          numpy.arange(low, high, 1 / (64 * period)))
    weight = numpy.sinc(freqs * aperture_s) ** 2
    if spacing_s is not None:
        weight = weight * 4 * numpy.sin(numpy.pi * freqs * spacing_s) ** 2
    return float(numpy.trapezoid(density.power(freqs) * weight, freqs))


def reading_rms(density, aperture_s):
    """rms noise of one reading that averages VREF over aperture_s."""
    return _integral(density, aperture_s) ** 0.5


def difference_rms(density, aperture_s, spacing_s):
    """rms of the difference of two such readings whose starts are spacing_s apart."""
    return _integral(density, aperture_s, spacing_s) ** 0.5


class NoiseRecord:
    """A Gaussian time series whose one-sided spectrum is the density, SAMPLES_PER_APERTURE samples to
    an aperture. Spectral lines below 1 / record and above half the sample rate are left out."""

    def __init__(self, density, aperture_s, generator):
        self.step_s = aperture_s / SAMPLES_PER_APERTURE
        count = 2 ** int(numpy.ceil(numpy.log2(1 / (density.freqs[0] * self.step_s))))
        count = min(LONGEST_RECORD, count)
        freqs = numpy.fft.rfftfreq(count, self.step_s)
        # A line of amplitude A contributes 4 A^2 / n^2 to the variance after irfft, which must be S df
        amplitude = numpy.sqrt(density.power(freqs) * count / (4 * self.step_s))
        amplitude[0] = amplitude[-1] = 0.0
        lines = amplitude * (generator.standard_normal(len(freqs)) + 1j * generator.standard_normal(len(freqs)))
        self.series = numpy.fft.irfft(lines, count)
        self.duration_s = count * self.step_s

    def reading(self, start_s):
        """Mean of the series over one aperture from start_s."""
        first = int(round(start_s / self.step_s))
        if first < 0 or first + SAMPLES_PER_APERTURE > len(self.series):
            raise measure.MeasureError(f"a reading at {start_s:.4g} s lies outside the {self.duration_s:.4g} s noise record")
        return float(self.series[first:first + SAMPLES_PER_APERTURE].mean())


class NoisyReader:
    """A noiseless reader's VREF plus the noise averaged over each reading's aperture.

    Each read waits wait_s after the code is applied and then takes as many readings as the
    noiseless reader returned, back to back, one aperture each. The noiseless readings stand for
    aperture averages of a settled VREF, so only their values are kept and the times are the tester's.
    """

    def __init__(self, reader, density, aperture_s, seed, wait_s=bench.READ_FROM_S):
        self.reader, self.aperture_s, self.wait_s = reader, aperture_s, wait_s
        self.record = NoiseRecord(density, aperture_s, numpy.random.default_rng(seed))
        self.clock_s = 0.0

    def read(self, code, attempt):
        readings = []
        start_s = self.clock_s + self.wait_s
        for number, reading in enumerate(self.reader.read(code, attempt)):
            time_s = start_s + number * self.aperture_s
            volts = trim.real_value(getattr(reading, "volts", None))
            # a garbled noiseless reading goes through as it is, for the procedure to refuse
            if volts is not None:
                reading = trim.Reading(time_s, volts + self.record.reading(time_s))
            readings.append(reading)
        self.clock_s = start_s + len(readings) * self.aperture_s
        return readings


class TableReader:
    """Two readings of a settled VREF per read, from a function of the code."""

    def __init__(self, volts):
        self.volts = volts

    def read(self, code, attempt):
        value = self.volts(code)
        return [trim.Reading(bench.READ_FROM_S, value), trim.Reading(bench.READ_FROM_S + trim.SPACING_S, value)]


# Density file from a noise bench run

def _bench_state(folder):
    """Refuses a run whose log does not say state_ok = 1, because its density is then not the running macro's."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise measure.MeasureError(f"{path}: {problem}") from None
    if "state_ok = 1" not in [line.strip() for line in lines]:
        raise measure.MeasureError(f"{path}: the noise bench did not report state_ok = 1")


def resampled(density, per_decade=POINTS_PER_DECADE):
    """The density on a grid of per_decade points a decade, on whole decades inside its table."""
    first = int(numpy.ceil(numpy.log10(density.freqs[0]) * per_decade - 1e-6))
    last = int(numpy.floor(numpy.log10(density.freqs[-1]) * per_decade + 1e-6))
    freqs = 10.0 ** (numpy.arange(first, last + 1) / per_decade)
    freqs = numpy.clip(freqs, density.freqs[0], density.freqs[-1])
    return Density(freqs, numpy.sqrt(density.power(freqs)))


def write_density(folder, out, corner):
    _bench_state(folder)
    density = resampled(load_density(Path(folder) / "noise_density.txt"))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip() or "unknown"
    header = [
        f"# Written by assra/noise.py (make noise-density) from the noise bench at {corner}, run in",
        f"# {Path(folder).resolve()} on {datetime.date.today().isoformat()} from commit {commit}.",
        "# Output noise density at VREF of the running macro at code 16, resampled to "
        f"{POINTS_PER_DECADE} points a decade.",
        "# frequency_hz density_v_per_rthz",
    ]
    rows = [f"{freq:.6g} {volts:.6g}" for freq, volts in zip(density.freqs, density.volts)]
    Path(out).write_text("\n".join(header + rows) + "\n")
    return density


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the noise density file from a run of the noise bench.")
    parser.add_argument("folder", help="the noise bench's run folder, holding noise_density.txt and command.log")
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        density = write_density(args.folder, args.out, args.corner)
    except measure.MeasureError as problem:
        print(f"noise density failed: {problem}", file=sys.stderr)
        return 1
    for aperture_s in (1e-3, trim.APERTURE_S):
        print(f"reading_{aperture_s * 1e3:g}ms_uv = {reading_rms(density, aperture_s) * 1e6:.2f}")
        print(f"difference_{aperture_s * 1e3:g}ms_uv = {difference_rms(density, aperture_s, aperture_s) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
