"""The small ngspice helper of the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
_FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such (vector|variable)|Undefined parameter|Unable to open|failed!|"
                    r"Transient op failed|could not be simulated", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, complained, or left out a figure that was asked for."""


def environment():
    """The header and netlist that signoff hands to a command bench, and the run folder."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def run(deck, name, folder, wanted=(), minutes=30):
    """Run deck text as folder/name.sp and return the figures it printed as name = number."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if _FAULT.search(line)]
    if done.returncode or faults:
        raise SimulationError(f"{path}: {faults[0] if faults else f'exit {done.returncode}'}")
    values = {}
    for line in log.splitlines():
        if match := _VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{path} printed no {', '.join(missing)}")
    return values


def last_binary_values(path):
    """Node voltages at the last point of an ngspice binary raw file of real vectors, by lower-case
    net name. Only the header and the last point are read."""
    try:
        with open(path, "rb") as raw:
            head = b""
            while not head.endswith(b"Binary:\n"):
                line = raw.readline()
                if not line:
                    raise ValueError("no Binary: section")
                head += line
            lines = head.decode().splitlines()
            table = lines.index("Variables:")
            fields = dict(line.split(":", 1) for line in lines[:table] if ":" in line)
            if fields["Flags"].strip() != "real":
                raise ValueError(f"flags {fields['Flags'].strip()}")
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
            names = [line.split()[1] for line in lines[table + 1:] if line.strip() and line != "Binary:"]
            if len(names) != count or points < 1:
                raise ValueError(f"{len(names)} names for {count} variables, {points} points")
            start = raw.tell()
            raw.seek(start + (points - 1) * count * 8)
            last = numpy.frombuffer(raw.read(count * 8), dtype="<f8")
            if len(last) != count:
                raise ValueError("the last point is incomplete")
    except (OSError, ValueError, KeyError, UnicodeDecodeError) as problem:
        raise SimulationError(f"{path}: unreadable binary raw file ({problem})") from None
    return _node_voltages(zip(names, (float(value) for value in last)))


def last_values(path):
    """Node voltages at the last point of an ngspice ASCII raw file, by lower-case net name."""
    try:
        text = Path(path).read_text()
        head, values = text.split("Values:\n", 1)
        names = [line.split()[1] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
        numbers = values.split()
        points = len(numbers) // (len(names) + 1)
        last = numbers[(points - 1) * (len(names) + 1) + 1:points * (len(names) + 1)]
        table = dict(zip(names, (float(number) for number in last)))
    except (OSError, ValueError, IndexError) as problem:
        raise SimulationError(f"{path}: unreadable raw file ({problem})") from None
    if not names or points < 1 or len(table) != len(names):
        raise SimulationError(f"{path}: no complete point in the raw file")
    return _node_voltages(table.items())


def _node_voltages(pairs):
    """{net: volts} from (raw-file name, value) pairs: the v(...) vectors of nets, by lower-case name,
    without the devices' internal nodes (their names hold '#')."""
    return {name[2:-1].lower(): value for name, value in pairs if name.startswith("v(") and "#" not in name}
