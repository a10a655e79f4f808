"""Command benches: the production trim procedure on the transistors, and the op benches' runner."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
READ_FROM_S = 600e-6
READ_UNTIL_S = 1.2e-3
TRIM_TEMP_C = 27
TEMPS_C = [0, 15, 27, 40, 55, 70]
TEMPCO_PROCESSES = 3
OP_STEPS = ("0.25u", "0.1u", "0.4u")


def _pins(code, vdd):
    """Code pins driven through 10 kOhm, rising with the supply."""
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"VTRIM{bit} PIN{bit} 0 PWL(0 0 1u {level})", f"RTRIM{bit} PIN{bit} TRIM{bit} 10k"]
    return "\n".join(lines)


def circuit(header, netlist, code, vdd):
    """The macro on its tester load at the code, powered up by a 1 us ramp at 27 C."""
    return f"""* ASSRA power-up at code {code}
.include {header}
.include {netlist}
.include {ROOT}/cells/assra.spice
.temp {TRIM_TEMP_C}
VSUP VSUPPLY 0 PWL(0 0 1u {vdd})
RSUP VSUPPLY VDD 1
{_pins(code, vdd)}
XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg
.save v(VREF) v(REF_OK) i(VSUP) v(VDD) v(XASSRA.XPRE.KICKEN)
"""


class NgspiceReader:
    """Powers the circuit up at the code and reads VREF every 100 us once REF_OK is high."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.last = {}
        self.kicks = []

    def read(self, code, attempt):
        until = READ_UNTIL_S * (1 + attempt)
        times = [READ_FROM_S + 100e-6 * k for k in range(int(round((until - READ_FROM_S) / 100e-6)) + 1)]
        lines = [f"meas tran r{k} find v(VREF) at={time:.6g}" for k, time in enumerate(times)]
        lines += [f"meas tran h{k} find v(REF_OK) at={time:.6g}" for k, time in enumerate(times)]
        lines += [f"meas tran refok_s when v(REF_OK)={self.vdd / 2} rise=1",
                  f"meas tran idd avg i(VSUP) from={until - 100e-6:.6g} to={until:.6g}"]
        name = f"read_code{code}_try{attempt}"
        deck = circuit(self.header, self.netlist, code, self.vdd) + f""".control
tran 1u {until:.6g} 0 0.5u
{chr(10).join(lines)}
wrdata {name}_kick.txt v(VDD) v(XASSRA.XPRE.KICKEN)
.endc
.end
"""
        wanted = [f"r{k}" for k in range(len(times))] + [f"h{k}" for k in range(len(times))] + ["refok_s", "idd"]
        values = spice.run(deck, name, self.folder, wanted)
        self.last = values
        columns = numpy.loadtxt(Path(self.folder) / f"{name}_kick.txt")
        self.kicks.append(measure.kicks(columns[:, 0], columns[:, 3], columns[:, 1]))
        return [trim.Reading(time, values[f"r{k}"]) for k, time in enumerate(times) if values[f"h{k}"] > self.vdd / 2]


def run_op_deck(name, header, netlist, folder, vdd):
    """Run benches/NAME.sp, whose operating point is a transient from a supply ramp (optran).

    ngspice's transient operating point of this circuit stops now and then with NaN at a logic
    edge, at one step size and not at another. The deck is run with up to three step sizes, each
    in its own deck and log, and the first run that converges gives the figures; the deck itself
    still checks the running state.
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    problems = []
    for step in OP_STEPS:
        body = []
        for line in lines[1:]:
            if line.strip() == ".include ../cells/assra.spice":
                line = f".include {ROOT}/cells/assra.spice"
            body.append(re.sub(r"^optran 0 0 0 \S+ ", f"optran 0 0 0 {step} ", line))
        deck = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
        try:
            values = spice.run(deck, f"{name}_step_{step}", folder)
        except spice.SimulationError as problem:
            problems.append(f"step {step}: {problem}")
            continue
        print(f"op_step_us = {measure.spice_number(step) * 1e6:g}")
        for key, value in values.items():
            print(f"{key} = {value:.6g}")
        return
    raise spice.SimulationError("; ".join(problems))


def run_trim(header, netlist, folder, vdd):
    reader = NgspiceReader(header, netlist, folder, vdd)
    result = trim.trim(reader)
    print(f"code = {result.code}")
    print(f"pretrim_mv = {result.pretrim_mv:.4f}")
    print(f"vref_mv = {result.trimmed_v * 1e3:.4f}")
    print(f"error_mv = {result.error_mv:.4f}")
    print(f"refok_us = {reader.last['refok_s'] * 1e6:.2f}")
    print(f"idd_ua = {-reader.last['idd'] * 1e6:.4f}")
    print(f"kicks = {max(reader.kicks)}")
    print(f"margin_mv = {trim.window_margin_v(result.midscale_v) * 1e3:.3f}")


def power_up_at(header, netlist, folder, vdd, code, temp):
    """VREF of a power-up at temp, read twice 100 us apart once REF_OK is high."""
    deck = circuit(header, netlist, code, vdd).replace(f".temp {TRIM_TEMP_C}", f".temp {temp}") + """.control
tran 1u 1.1m 0 0.5u
meas tran vref find v(VREF) at=1.1m
meas tran early find v(VREF) at=1m
meas tran refok find v(REF_OK) at=1.1m
.endc
.end
"""
    values = spice.run(deck, f"tempco_{temp}", folder, ["vref", "early", "refok"])
    if values["refok"] < vdd / 2:
        raise spice.SimulationError(f"REF_OK is low 1.1 ms after power-up at {temp} C")
    if abs(values["vref"] - values["early"]) > trim.TOLERANCE_V:
        raise spice.SimulationError(f"VREF still moves {abs(values['vref'] - values['early']) * 1e6:.0f} uV at {temp} C")
    return values["vref"]


def run_tempco(header, netlist, folder, vdd):
    result = trim.trim(NgspiceReader(header, netlist, folder, vdd))
    # Each temperature gets its own power-up. A DC sweep from a running operating point fell
    # back to the dead state, so the points are few and run side by side, one thread each.
    with ThreadPoolExecutor(TEMPCO_PROCESSES) as pool:
        volts = list(pool.map(lambda temp: power_up_at(header, netlist, folder, vdd, result.code, temp), TEMPS_C))
    print(f"code = {result.code}")
    print(f"tc_ppm = {measure.box_tc_ppm(TEMPS_C, volts):.3f}")
    for temp, volt in zip(TEMPS_C, volts):
        print(f"vref_{temp}_mv = {volt * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "tempco", "psrr", "loop"])
    args = parser.parse_args(argv)
    header, netlist, folder = spice.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if args.bench in ("psrr", "loop"):
            run_op_deck(args.bench, header, netlist, folder, vdd)
        else:
            (run_trim if args.bench == "trim" else run_tempco)(header, netlist, folder, vdd)
    except (trim.TrimError, spice.SimulationError, measure.MeasureError) as problem:
        print(f"{args.bench} failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
