"""Command benches: the production trim on the transistors, and the benches that start from a settled power-up."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
READ_FROM_S = 600e-6
READ_UNTIL_S = 1.2e-3
TRIM_TEMP_C = 27
TEMPS_C = [0, 70]
# 5 C steps from 25 C reach both ends exactly; 1 C steps cost 20 minutes a corner extracted
SWEEP_FROM_C = 25
SWEEP_STEP_C = 5


def _level(value, steady):
    return f"DC {value}" if steady else f"PWL(0 0 1u {value})"


def _pins(code, vdd, steady=False):
    """Code pins driven through 10 kOhm, rising with the supply."""
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"VTRIM{bit} PIN{bit} 0 {_level(level, steady)}", f"RTRIM{bit} PIN{bit} TRIM{bit} 10k"]
    return "\n".join(lines)


def circuit(header, netlist, code, vdd, steady=False, saves=".save v(VREF) v(REF_OK) i(VSUP) v(VDD) v(XASSRA.XPRE.KICKEN)"):
    """The macro on its tester load at the code at 27 C, powered up by a 1 us ramp, or with
    steady sources for an operating point."""
    return f"""* ASSRA at code {code}
.include {header}
.include {netlist}
.include {ROOT}/cells/assra.spice
.temp {TRIM_TEMP_C}
VSUP VSUPPLY 0 {_level(vdd, steady)}
RSUP VSUPPLY VDD 1
{_pins(code, vdd, steady)}
XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg
{saves}
"""


# Operating points start from the end of a power-up. Newton's method from every net's value there
# converged in a few iterations at every locked corner tried with the schematic core, where optran
# stopped at Q1 at some corners and nodesets on a few nets fell into the dead state. rshunt puts
# 1 TOhm on every node, because the rhigh bodies hang on 1e15 Ohm and leave the DC matrix near
# singular.
SETTLE_S = 1e-3
OP_OPTIONS = ".option rshunt=1e12"
_TOP_NETS = {"vdd", "vref", "ref_ok", "trim0", "trim1", "trim2", "trim3", "trim4"}


def settled_nodesets(header, netlist, folder, vdd, code, name):
    """.nodeset cards of every net of the macro at the end of a power-up at the code."""
    deck = circuit(header, netlist, code, vdd, saves="") + f""".control
set filetype=ascii
tran 1u {SETTLE_S:.6g} {SETTLE_S - 10e-6:.6g} 0.5u
write {name}.raw
.endc
.end
"""
    spice.run(deck, name, folder)
    nets = spice.last_values(Path(folder) / f"{name}.raw")
    if nets.get("ref_ok", 0) < vdd / 2:
        raise spice.SimulationError(f"REF_OK is low {SETTLE_S * 1e3:g} ms after power-up in {name}")
    return macro_nets(nets)


def macro_nets(nets):
    """The macro's own nets and the bench's top-level nets of a table of node voltages."""
    return {net: volts for net, volts in nets.items() if net.startswith("xassra.") or net in _TOP_NETS}


def nodeset_cards(nets):
    items = [f"v({net})={volts:.9g}" for net, volts in sorted(nets.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))


class NgspiceReader:
    """Powers the circuit up at the code and reads VREF every 100 us once REF_OK is high.

    The readings are noiseless points of a settled VREF, which stand for the tester's readings
    averaged over trim.APERTURE_S, so the transient stays 1.2 ms long instead of 40 ms.
    """

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.last = {}
        self.kicks = []
        # every net at the end of the last read at each code, where a temperature sweep starts
        self.states = {}

    def read(self, code, attempt):
        until = READ_UNTIL_S * (1 + attempt)
        times = [READ_FROM_S + 100e-6 * k for k in range(int(round((until - READ_FROM_S) / 100e-6)) + 1)]
        lines = [f"meas tran r{k} find v(VREF) at={time:.6g}" for k, time in enumerate(times)]
        lines += [f"meas tran h{k} find v(REF_OK) at={time:.6g}" for k, time in enumerate(times)]
        lines += [f"meas tran refok_s when v(REF_OK)={self.vdd / 2} rise=1",
                  f"meas tran idd avg i(VSUP) from={until - 100e-6:.6g} to={until:.6g}"]
        name = f"read_code{code}_try{attempt}"
        # Every net is saved, and the binary raw file is read for its last point and removed. A 2 us
        # step limit gave the figures of a 0.5 us one within 1 uV and 0.1 us at the three corners,
        # in 15% less time.
        deck = circuit(self.header, self.netlist, code, self.vdd, saves="") + f""".control
tran 1u {until:.6g} 0 2u
set filetype=binary
write {name}_state.raw
{chr(10).join(lines)}
wrdata {name}_kick.txt v(VDD) v(XASSRA.XPRE.KICKEN)
.endc
.end
"""
        wanted = [f"r{k}" for k in range(len(times))] + [f"h{k}" for k in range(len(times))] + ["refok_s", "idd"]
        values = spice.run(deck, name, self.folder, wanted)
        self.last = values
        state = Path(self.folder) / f"{name}_state.raw"
        self.states[code] = spice.last_binary_values(state)
        state.unlink()
        columns = numpy.loadtxt(Path(self.folder) / f"{name}_kick.txt")
        self.kicks.append(measure.kicks(columns[:, 0], columns[:, 3], columns[:, 1]))
        return [trim.Reading(time, values[f"r{k}"]) for k, time in enumerate(times) if values[f"h{k}"] > self.vdd / 2]


PROBES = {
    "XAMP VDD VSS VB VA PG IBIAS NBIAS CORE_OK error_amp": "XAMP VDD VSS VB VA PGA IBIAS NBIAS CORE_OK error_amp",
    "XBUF VDD VSS VSEL VREF VREF NBIAS buffer": "XBUF VDD VSS VSEL INN VREF NBIAS buffer",
}
PROBE_SOURCES = """VPROBEPG PGA PG DC 0 AC 1
IPROBEPG VSS PGA DC 0 AC 0
VPROBEBUF VREF INN DC 0 AC 0
IPROBEBUF VSS VREF DC 0 AC 0
"""


def probed_top():
    """cells/assra.spice as assra_probed, with the two loops opened by 0 V probes."""
    text = (ROOT / "cells" / "assra.spice").read_text()
    for old, new in {".subckt assra ": ".subckt assra_probed ", **PROBES, ".ends assra": PROBE_SOURCES + ".ends assra_probed"}.items():
        if text.count(old) != 1:
            raise spice.SimulationError(f"cells/assra.spice no longer has exactly one '{old}' to probe")
        text = text.replace(old, new)
    return text


def run_ac_bench(name, header, netlist, folder, vdd, wanted):
    """benches/NAME.sp at the operating point of a settled power-up at midscale."""
    nets = settled_nodesets(header, netlist, folder, vdd, trim.MIDSCALE, f"{name}_settle")
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    top = [f".include {ROOT}/cells/assra.spice"]
    if name == "loop":
        nets.update({"xassra.pga": nets["xassra.pg"], "xassra.inn": nets["vref"]})
        top = [probed_top()]
    body = [line for line in lines[1:] if line.strip() != ".include ../cells/assra.spice"]
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}", *top, OP_OPTIONS, nodeset_cards(nets), *body])
    for key, value in spice.run(deck + "\n", name, folder, wanted).items():
        print(f"{key} = {value:.6g}")


def noise_sources(path):
    """(name, values over frequency) of every vector of an ngspice ASCII raw file of a noise plot.
    Names repeat (PSP lists two flicker sources), so this is a list, not a table."""
    try:
        head, values = Path(path).read_text().split("Values:\n", 1)
        # r3_cmc names its sources with spaces, so the type is split off the right
        names = [line.split(None, 1)[1].rsplit(None, 1)[0] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
        numbers = numpy.array([float(number) for number in values.split()])
        table = numbers.reshape(-1, len(names) + 1)[:, 1:]
    except (OSError, ValueError, IndexError) as problem:
        raise spice.SimulationError(f"{path}: unreadable raw file ({problem})") from None
    return [(name, table[:, k]) for k, name in enumerate(names)]


def report_noise_sources(folder):
    """Counts the noise vectors that are negative or not a number anywhere, and lists them in
    noise_suspects.txt. A fully-on switch of the kit can give a negative thermal share."""
    sources = noise_sources(Path(folder) / "noise_sources.raw")
    density = [values for name, values in sources if name == "onoise_spectrum"]
    if len(density) != 1 or not numpy.isfinite(density[0]).all():
        raise spice.SimulationError("the output noise density is missing or not a number")
    negative = [(name, values.min()) for name, values in sources if (values < 0).any()]
    invalid = [name for name, values in sources if not numpy.isfinite(values).all()]
    lines = [f"negative {name} {low:.4g}" for name, low in negative] + [f"nan {name}" for name in invalid]
    (Path(folder) / "noise_suspects.txt").write_text("".join(line + "\n" for line in lines))
    print(f"noise_vectors = {len(sources)}")
    print(f"negative_sources = {len(negative)}")
    print(f"nan_sources = {len(invalid)}")


def run_trim(header, netlist, folder, vdd):
    # The trimmed die is also swept over 0 to 70 C, so that every mismatch sample's tempco is judged
    reader, result, temps, volts = trimmed_sweep(header, netlist, folder, vdd)
    print(f"code = {result.code}")
    print(f"pretrim_mv = {result.pretrim_mv:.4f}")
    print(f"vref_mv = {result.trimmed_v * 1e3:.4f}")
    print(f"error_mv = {result.error_mv:.4f}")
    print(f"refok_us = {reader.last['refok_s'] * 1e6:.2f}")
    print(f"idd_ua = {-reader.last['idd'] * 1e6:.4f}")
    print(f"kicks = {max(reader.kicks)}")
    print(f"margin_mv = {trim.window_margin_v(result.midscale_v) * 1e3:.3f}")
    print_tempco(temps, volts)


def temperature_sweep(header, netlist, folder, vdd, code, nets, step_c=SWEEP_STEP_C):
    """VREF of the running macro at the code from 0 to 70 C, by DC sweeps from 25 C each way,
    starting from nets, every net at the end of a power-up at the code (NgspiceReader.states)."""
    nets = macro_nets(nets)
    # Both sweeps start next to the running state at 27 C and follow it step by step.
    deck = circuit(header, netlist, code, vdd, steady=True, saves="") + f"""{OP_OPTIONS}
{nodeset_cards(nets)}
.control
op
dc temp {SWEEP_FROM_C} {TEMPS_C[-1]} {step_c}
wrdata tempco_warm.txt v(VREF) v(REF_OK) v(XASSRA.VSEL) v(XASSRA.VTAP)
dc temp {SWEEP_FROM_C} {TEMPS_C[0]} -{step_c}
wrdata tempco_cold.txt v(VREF) v(REF_OK) v(XASSRA.VSEL) v(XASSRA.VTAP)
.endc
.end
"""
    spice.run(deck, "tempco", folder)
    temps, volts = [], []
    for part in ("cold", "warm"):
        columns = numpy.loadtxt(Path(folder) / f"tempco_{part}.txt", ndmin=2)
        lost = (columns[:, 3] < vdd / 2) | (numpy.abs(columns[:, 5] - columns[:, 7]) > 1e-3)
        if lost.any():
            raise spice.SimulationError(f"the temperature sweep left the running state at {columns[lost, 0][0]:g} C")
        temps += list(columns[:, 0])
        volts += list(columns[:, 1])
    if min(temps) > TEMPS_C[0] or max(temps) < TEMPS_C[-1]:
        raise spice.SimulationError(f"the temperature sweep covers {min(temps):g} to {max(temps):g} C only")
    order = numpy.argsort(temps)
    return numpy.array(temps)[order], numpy.array(volts)[order]


def trimmed_sweep(header, netlist, folder, vdd):
    """The production trim at 27 C, then VREF against temperature at its code: the reader, the
    trim's result and the sweep."""
    reader = NgspiceReader(header, netlist, folder, vdd)
    result = trim.trim(reader)
    temps, volts = temperature_sweep(header, netlist, folder, vdd, result.code, reader.states[result.code])
    return reader, result, temps, volts


def run_tempco(header, netlist, folder, vdd):
    _, result, temps, volts = trimmed_sweep(header, netlist, folder, vdd)
    print(f"code = {result.code}")
    print_tempco(temps, volts)


def print_tempco(temps, volts):
    print(f"tc_ppm = {measure.box_tc_ppm(temps, volts):.3f}")
    for temp in (0, 27, 70):
        print(f"vref_{temp}_mv = {numpy.interp(temp, temps, volts) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "tempco", "psrr", "loop", "noise"])
    args = parser.parse_args(argv)
    header, netlist, folder = spice.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if args.bench == "psrr":
            run_ac_bench("psrr", header, netlist, folder, vdd, ["state_ok", "psrr_db", "psrr_1khz_db", "psrr_10khz_db", "tap_10khz_db"])
        elif args.bench == "loop":
            run_ac_bench("loop", header, netlist, folder, vdd, ["state_ok", "pm_bandgap_deg", "pm_buffer_deg"])
        elif args.bench == "noise":
            run_ac_bench("noise", header, netlist, folder, vdd, ["state_ok", "noise_1hz_nv", "noise_1khz_nv", "vn_01_10hz_uv"])
            report_noise_sources(folder)
        else:
            (run_trim if args.bench == "trim" else run_tempco)(header, netlist, folder, vdd)
    except (trim.TrimError, spice.SimulationError, measure.MeasureError) as problem:
        print(f"{args.bench} failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
