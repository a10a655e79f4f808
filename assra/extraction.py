"""bandgap_core's extracted netlist without the npn array's shorted dummies."""

import argparse
import sys
from pathlib import Path

NPN = "npn13g2"


class ExtractionError(RuntimeError):
    """The extracted netlist is missing or is not one subcircuit."""


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_shorted_npn(line):
    """An instance of the kit's npn13G2 whose collector, base, emitter and substrate are one net."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5].lower() != NPN:
        return False
    return len({net.lower() for net in words[1:5]}) == 1


def drop_shorted_npn(text):
    """The netlist without its shorted npn13G2, and the names of those dropped."""
    lines = logical_lines(text)
    starts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1:
        raise ExtractionError("expected exactly one .subckt and one .ends")
    kept = [line for line in lines if not is_shorted_npn(line)]
    dropped = [line.split()[0] for line in lines if is_shorted_npn(line)]
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, dropped = drop_shorted_npn(args.source.read_text())
    except (OSError, UnicodeDecodeError, ExtractionError) as problem:
        print(f"{args.source}: {problem}", file=sys.stderr)
        return 1
    header = (f"* Written by python3 -m assra.extraction from {args.source}: {len(dropped)} npn13G2 dropped "
              "whose four terminals sit on one net. They carry no current and hold no capacitance "
              "between nets, and ngspice's start of their junctions stops the operating point.\n")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(header + text)
    print(f"{args.output}: {len(dropped)} shorted npn13G2 dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
