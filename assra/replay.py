"""Replays a recorded trim log through the production trim: python3 -m assra.replay LOG.csv

The log is CSV. Blank lines and lines starting with # are skipped, the first other line is the
header code,time_s,volts, and every row after it holds an integer code (0 to 31), a time in s and
VREF in V. One read is a run of consecutive rows with one code and rising time, so a new read
starts where the code changes or the time does not rise. The k-th read of a code in the file
answers attempt k of that code, counting from 0. A code or attempt the trim asks for and the log
lacks is a missing reading.
"""

import argparse
import csv
import sys

from . import trim

HEADER = ["code", "time_s", "volts"]


class LogReader:
    """Hands back the recorded reads of a log, by code and attempt."""

    def __init__(self, reads):
        self.reads = reads

    def read(self, code, attempt):
        held = self.reads.get(code, [])
        if attempt >= len(held):
            raise trim.TrimError(f"the log holds {len(held)} read(s) at code {code}, none for attempt {attempt}")
        return held[attempt]


def parse(lines):
    """{code: [reads in file order]} from the lines of a log. Raises TrimError on a garbled log."""
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise trim.TrimError("the log is empty")
    number, line = rows[0]
    if [field.strip() for field in line.split(",")] != HEADER:
        raise trim.TrimError(f"line {number}: expected the header {','.join(HEADER)}, found {line.strip()!r}")

    reads, previous = {}, None
    for (number, line), fields in zip(rows[1:], csv.reader(line for _, line in rows[1:])):
        try:
            code, time_s, volts = fields
            code, time_s, volts = int(code.strip()), float(time_s), float(volts)
        except ValueError:
            raise trim.TrimError(f"line {number}: garbled row {line.strip()!r}") from None
        if not 0 <= code < trim.CODES or trim.real_value(time_s) is None or trim.real_value(volts) is None:
            raise trim.TrimError(f"line {number}: garbled row {line.strip()!r}")
        if previous is None or previous[0] != code or time_s <= previous[1]:
            reads.setdefault(code, []).append([])
        reads[code][-1].append(trim.Reading(time_s, volts))
        previous = (code, time_s)
    if not reads:
        raise trim.TrimError("the log holds no reading")
    return reads


def show(records):
    if records:
        print("# code,attempt,time_s,volts")
    for record in records:
        for reading in record.readings:
            print(f"# {record.code},{record.attempt},{reading.time_s:.6g},{reading.volts:.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replay a recorded trim log through the production trim.")
    parser.add_argument("log", help="CSV log with the columns code,time_s,volts")
    args = parser.parse_args(argv)
    try:
        with open(args.log, encoding="utf-8") as log:
            reads = parse(log.read().splitlines())
        result = trim.trim(LogReader(reads))
    except OSError as problem:
        print(f"replay failed: {problem}", file=sys.stderr)
        return 1
    except (trim.TrimError, UnicodeDecodeError) as problem:
        show(getattr(problem, "records", ()))
        print(f"replay failed: {problem}", file=sys.stderr)
        return 1

    show(result.records)
    print(f"code = {result.code}")
    print(f"pretrim_mv = {result.pretrim_mv:.4f}")
    print(f"vref_mv = {result.trimmed_v * 1e3:.4f}")
    print(f"error_mv = {result.error_mv:.4f}")
    print(f"corrections = {result.corrections}")
    print(f"bin = {result.bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
