"""Trimmed dies at both ends of the trim window on a slow supply ramp up and back down."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import bench, measure, spice, trim

# Dies sit this far inside the window the codes correct
INSIDE_V = 5e-3
FARTHEST_INSIDE_V = 10e-3
# Output branch of the die read next to the nominal one, for the sensitivity of VREF to it
PROBE_FACTOR = 1.08

TOP_V = 3.63
RISE_S = 1.5e-3
HOLD_S = 1e-3
FALL_S = 1e-3
TAIL_S = 50e-6
SETTLED_V = 50e-6
KICK_S = 10e-6
SAVES = ["v(VDD)", "v(VREF)", "v(REF_OK)", "v(XASSRA.XHAND.SUPPLY_OK)", "v(XASSRA.VSEL)", "v(XASSRA.VTAP)"]


class NetlistError(RuntimeError):
    """No die can be made: the netlist has no output branch to scale, or the readings give no factor."""


def window_ends():
    """Lowest and highest midscale reading that the 32 codes bring exactly to the target."""
    low = trim.TARGET_V * (trim.BASE_UNITS + trim.MIDSCALE) / (trim.BASE_UNITS + trim.CODES - 1)
    high = trim.TARGET_V * (trim.BASE_UNITS + trim.MIDSCALE) / trim.BASE_UNITS
    return low, high


# Netlist of the die

def _subcircuit(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", cell.lower()]:
            start = index
        elif start is not None and words[:1] == [".ends"]:
            return start, index
    raise NetlistError(f"no complete subcircuit {cell}")


def output_branch(lines, cell="bandgap_core", output="IOUT", gate="PG", rail="VDD"):
    """Line numbers of the PMOS in series from output to rail inside cell, every one on gate."""
    start, end = _subcircuit(lines, cell)
    devices = {}
    for index in range(start + 1, end):
        words = lines[index].lower().split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] == "sg13_hv_pmos":
            if index + 1 < end and lines[index + 1].lstrip().startswith("+"):
                raise NetlistError(f"PMOS {words[0]} of {cell} runs on over a continuation line")
            devices[index] = words[1:5]

    output, gate, rail = output.lower(), gate.lower(), rail.lower()
    chain, nets, reached = [], [output], False
    while nets:
        net = nets.pop()
        for index, (drain, device_gate, source, _) in devices.items():
            if index in chain or net not in (drain, source):
                continue
            if device_gate != gate:
                raise NetlistError(f"{lines[index].split()[0]} on {net} of {cell} has its gate on {device_gate}, not {gate}")
            chain.append(index)
            other = source if drain == net else drain
            if other == rail:
                reached = True
            elif other != output and other not in nets:
                nets.append(other)
    if not chain:
        raise NetlistError(f"no PMOS on {output} in {cell}")
    if not reached:
        raise NetlistError(f"the PMOS from {output} in {cell} never reach {rail}")

    # Every inner net of a series branch joins two devices of it at least
    ends = [terminal for index in chain for terminal in (devices[index][0], devices[index][2])]
    stubs = sorted({net for net in ends if net not in (output, rail) and ends.count(net) < 2})
    if stubs:
        raise NetlistError(f"the PMOS from {output} in {cell} end on {', '.join(stubs)}")
    return sorted(chain)


_WIDTH = re.compile(r"(\sw\s*=\s*)(\S+)", re.I)


def scaled_netlist(text, factor):
    """The netlist with the widths of bandgap_core's output branch multiplied by factor."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise NetlistError(f"width factor {factor!r} is not a positive number")
    lines = text.split("\n")
    for index in output_branch(lines):
        found = _WIDTH.findall(lines[index])
        if len(found) != 1:
            raise NetlistError(f"{lines[index].split()[0]} has {len(found)} widths")
        try:
            width = measure.spice_number(found[0][1]) * factor
        except measure.MeasureError as problem:
            raise NetlistError(f"{lines[index].split()[0]}: {problem}") from None
        lines[index] = _WIDTH.sub(lambda match: f"{match[1]}{width * 1e6:.6g}u", lines[index])
    return "\n".join(lines)


def factors_for(nominal_v, probe_v, aims, probe_factor=PROBE_FACTOR):
    """Width factor of each aim, from the midscale readings of the nominal and the probe die, with
    VREF taken as a power of the factor."""
    for value in (nominal_v, probe_v, probe_factor, *aims):
        if trim.real_value(value) is None or value <= 0:
            raise NetlistError(f"{value!r} is not a positive number")
    if probe_factor == 1 or (probe_v - nominal_v) * (probe_factor - 1) <= 0:
        raise NetlistError(f"VREF at midscale went from {nominal_v * 1e3:.2f} to {probe_v * 1e3:.2f} mV "
                           f"with the output branch at {probe_factor:g}")
    power = math.log(probe_v / nominal_v) / math.log(probe_factor)
    return [(aim / nominal_v) ** (1 / power) for aim in aims], power


# Simulations

def die_netlist(text, folder, name, factor):
    path = Path(folder) / f"{name}_netlist.spice"
    path.write_text(scaled_netlist(text, factor))
    return path


def die_folder(folder, name):
    path = Path(folder) / name
    path.mkdir(exist_ok=True)
    return path


def midscale_v(header, netlist, folder, vdd):
    return trim.read_settled(bench.NgspiceReader(header, netlist, folder, vdd), trim.MIDSCALE)


def ramp_deck(header, netlist, code, temp):
    top = RISE_S + HOLD_S
    pins = "\n".join(f"RTRIM{bit} {'VSUPPLY' if code >> bit & 1 else '0'} TRIM{bit} 10k" for bit in range(5))
    return f"""* ASSRA at code {code} on a slow supply ramp up and back down
.include {header}
.include {netlist}
.include {bench.ROOT}/cells/assra.spice
.temp {temp}
VSUP VSUPPLY 0 PWL(0 0 {RISE_S:.6g} {TOP_V} {top:.6g} {TOP_V} {top + FALL_S:.6g} 0)
RSUP VSUPPLY VDD 1
{pins}
XASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg
.save {' '.join(SAVES)}
.control
tran 1u {top + FALL_S + TAIL_S:.6g} 0 0.5u
wrdata ramp.txt {' '.join(SAVES)}
.endc
.end
"""


def ramp_figures(times, vdd, vref, ref_ok, supply_ok, vtap, fall_from):
    """Figures of one ramp up, plateau and ramp down, the supply falling from fall_from."""
    times, vdd, vref, ref_ok, supply_ok, vtap = measure._waveforms(times, vdd, vref, ref_ok, supply_ok, vtap)
    final = float(numpy.interp(fall_from, times, vref))
    earlier = float(numpy.interp(fall_from - 2 * trim.SPACING_S, times, vref))
    if abs(final - earlier) > SETTLED_V:
        raise measure.MeasureError(f"VREF still moves by {abs(final - earlier) * 1e6:.0f} uV at the end of the plateau")
    vth_rise, vth_fall = measure.ramp_thresholds(times, supply_ok, vdd, fall_from)
    refok_rise, refok_fall = measure.ramp_thresholds(times, ref_ok, vdd, fall_from)
    rising, falling = times < fall_from, times >= fall_from
    return {
        "vth_rise_v": vth_rise,
        "vth_fall_v": vth_fall,
        "refok_rise_v": refok_rise,
        "refok_fall_v": refok_fall,
        "plateau_mv": final * 1e3,
        "vref_exit_v": measure.band_exit_vdd(times, vref, vdd, final, fall_from),
        # VTAP holds its level after the handover has switched VREF back to VPRE. The mux kicks
        # it out of its band for about a microsecond then, which is passed over.
        "vtap_exit_v": measure.band_exit_vdd(times, vtap, vdd, float(numpy.interp(fall_from, times, vtap)),
                                             fall_from, lasting_s=KICK_S),
        "refok_invalid_rise_us": measure.refok_invalid_us(times[rising], vdd[rising], ref_ok[rising], vref[rising], final),
        "refok_invalid_us": measure.refok_invalid_us(times[falling], vdd[falling], ref_ok[falling], vref[falling], final),
    }


def run_ramp(header, netlist, folder, code, temp):
    spice.run(ramp_deck(header, netlist, code, temp), "ramp", folder)
    columns = numpy.loadtxt(Path(folder) / "ramp.txt", ndmin=2)
    if columns.shape[1] != 2 * len(SAVES):
        raise spice.SimulationError(f"{folder}/ramp.txt has {columns.shape[1]} columns, expected {2 * len(SAVES)}")
    times, vdd, vref, ref_ok, supply_ok, vtap = (columns[:, k] for k in (0, 1, 3, 5, 7, 11))
    return ramp_figures(times, vdd, vref, ref_ok, supply_ok, vtap, RISE_S + HOLD_S)


def run_die(header, text, folder, vdd, temp, name, factor, aim_v):
    """Trim of the die at 27 C, then its ramp at the corner's temperature: its figures, and what
    went wrong, if anything."""
    netlist = die_netlist(text, folder, name, factor)
    place = die_folder(folder, name)
    figures = {"factor": factor, "aim_mv": aim_v * 1e3}
    problems = []
    try:
        result = trim.trim(bench.NgspiceReader(header, netlist, place, vdd))
        figures.update({"trimmed": 1, "pretrim_mv": result.midscale_v * 1e3, "code": result.code,
                        "vref_mv": result.trimmed_v * 1e3})
        margin = trim.window_margin_v(result.midscale_v)
        figures["margin_mv"] = margin * 1e3
        if not 0 < margin <= FARTHEST_INSIDE_V:
            problems.append(f"the {name} die reads {result.midscale_v * 1e3:.2f} mV at midscale, "
                            f"{margin * 1e3:.2f} mV inside the window")
    except (trim.TrimError, spice.SimulationError) as problem:
        # The die is still ramped, at the code of its aim: the supply monitor does not depend on
        # the code, and its thresholds tell why the trim failed.
        figures.update({"trimmed": 0, "code": trim.code_for(aim_v)})
        problems.append(f"the {name} die did not trim at {vdd:g} V and {bench.TRIM_TEMP_C} C: {problem}")
    try:
        figures.update(run_ramp(header, netlist, place, figures["code"], temp))
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as problem:
        problems.append(f"the ramp of the {name} die failed: {problem}")
    if not figures["trimmed"] and "vth_rise_v" in figures:
        problems.append(f"at code {figures['code']} the {name} die's supply monitor reads good from "
                        f"{figures['vth_rise_v']:.3f} V at {temp:g} C")
    return figures, problems


def worst(dies):
    """Worst figures over the dies, from each die's figures by name."""
    if not dies:
        raise measure.MeasureError("no die")
    figures = list(dies.values())
    return {
        "vth_rise_max_v": max(die["vth_rise_v"] for die in figures),
        "vth_fall_min_v": min(die["vth_fall_v"] for die in figures),
        "vref_exit_max_v": max(die["vref_exit_v"] for die in figures),
        "vtap_exit_max_v": max(die["vtap_exit_v"] for die in figures),
        "fall_margin_min_v": min(die["vth_fall_v"] - die["vtap_exit_v"] for die in figures),
        "refok_rise_max_v": max(die["refok_rise_v"] for die in figures),
        "refok_invalid_us": max(die["refok_invalid_us"] for die in figures),
    }


def run(header, netlist, folder, vdd, temp):
    text = Path(netlist).read_text()
    output_branch(text.split("\n"))
    low, high = window_ends()
    aims = {"low": low + INSIDE_V, "high": high - INSIDE_V}

    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(midscale_v, header, netlist, die_folder(folder, "nominal"), vdd)
        probe = pool.submit(midscale_v, header, die_netlist(text, folder, "probe", PROBE_FACTOR),
                            die_folder(folder, "probe"), vdd)
        nominal_v, probe_v = nominal.result(), probe.result()
    factors, power = factors_for(nominal_v, probe_v, list(aims.values()))
    print(f"nominal_midscale_mv = {nominal_v * 1e3:.3f}")
    print(f"probe_midscale_mv = {probe_v * 1e3:.3f}")
    print(f"vref_power = {power:.4f}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_die, header, text, folder, vdd, temp, name, factor, aims[name])
                for name, factor in zip(aims, factors)}
        dies = {name: future.result() for name, future in runs.items()}
    for name, (figures, _) in dies.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value}" if isinstance(value, int) else f"{name}_{key} = {value:.6g}")
    problems = [problem for _, found in dies.values() for problem in found]
    if problems:
        raise spice.SimulationError("; ".join(problems))
    for key, value in worst({name: figures for name, (figures, _) in dies.items()}).items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder = spice.environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not (math.isfinite(vdd) and math.isfinite(temp)):
            raise spice.SimulationError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
        run(header, netlist, folder, vdd, temp)
    except (trim.TrimError, spice.SimulationError, measure.MeasureError, NetlistError, OSError, ValueError) as problem:
        print(f"window failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
