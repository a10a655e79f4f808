"""Model bench: fits the Verilog-A model from block simulations and compares it with the transistors."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
from scipy import optimize

from . import bench, measure, spice, trim, window

ROOT = bench.ROOT
FIXTURES = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "assra.va"
TEMPS_C = list(range(0, 75, 5))
FIT_TEMP_C = 27
# the supply range of the specification, for the supply terms
SUPPLY_LOW_V, SUPPLY_HIGH_V = 2.97, 3.63
SUPPLY_STEPS = 6
# The handover bench ramps the supply as the window bench does. The monitor's thresholds move with
# the ramp rate, because its divider lags the supply, so the model copies them on this ramp only.
RAMP = {"rise": window.RISE_S, "top": window.TOP_V, "hold": window.HOLD_S, "fall": window.FALL_S}
RAMP_STEP_S = 2e-6
# VREF holds VPRE from here to the monitor's rising threshold. VPRE on the rising ramp below it gives
# the pre-reference's power-up step.
HOLD_FROM_V = 1.8
# VDD on the rising ramp where the model's VREF is read while it holds
HOLD_CHECK_V = 2.2


def _deck(title, header, netlist, fixture, params, body):
    """A block deck: the corner's header and cells, the fixture with its parameters, then body."""
    cards = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f"""{title}
.include {header}
.include {netlist}
.param {cards}
.include {FIXTURES / fixture}
.temp {FIT_TEMP_C}
{body}
.end
"""


def _nodesets(header, netlist, folder, fixture, params, name, check):
    """Every node of the block at the end of a 1 ms power-up, as .nodeset cards."""
    body = f""".control
set filetype=ascii
tran 1u {bench.SETTLE_S:.6g} {bench.SETTLE_S - 10e-6:.6g} 0.5u
write {name}.raw
.endc"""
    spice.run(_deck(f"ASSRA model fit: {name}", header, netlist, fixture, params, body), name, folder)
    nets = spice.last_values(Path(folder) / f"{name}.raw")
    check(nets)
    return bench.nodeset_cards(nets)


def _sweeps(header, netlist, folder, fixture, params, name, nodesets, vdd, probes):
    """Temperature sweeps from 25 C each way and supply sweeps over the range, from the running state.
    The first probe must stay above 0.4 V at every point, or the block has left its running state."""
    columns = " ".join(probes)
    low = [round(vdd - SUPPLY_LOW_V, 6), -(SUPPLY_HIGH_V - SUPPLY_LOW_V) / SUPPLY_STEPS]
    high = [round(SUPPLY_HIGH_V - vdd, 6), (SUPPLY_HIGH_V - SUPPLY_LOW_V) / SUPPLY_STEPS]
    lines = [bench.OP_OPTIONS, nodesets, ".control", "op", f"wrdata {name}_op.txt {columns}"]
    lines += [f"dc temp {bench.SWEEP_FROM_C} {TEMPS_C[-1]} {bench.SWEEP_STEP_C}", f"wrdata {name}_warm.txt {columns}",
              f"dc temp {bench.SWEEP_FROM_C} {TEMPS_C[0]} -{bench.SWEEP_STEP_C}", f"wrdata {name}_cold.txt {columns}"]
    # the supply sweeps start at the corner's supply and run to each end of the range
    for part, (span, step) in (("low", low), ("high", high)):
        if span > 1e-6:
            target = vdd - span if part == "low" else vdd + span
            lines += [f"dc VSUP {vdd:.6g} {target:.6g} {step:.6g}", f"wrdata {name}_{part}.txt {columns}"]
    lines.append(".endc")
    spice.run(_deck(f"ASSRA model fit: {name} sweeps", header, netlist, fixture, params, "\n".join(lines)),
              f"{name}_sweeps", folder)
    table = {}
    for part in ("op", "warm", "cold", "low", "high"):
        path = Path(folder) / f"{name}_{part}.txt"
        if path.exists():
            table[part] = numpy.loadtxt(path, ndmin=2)
        elif part not in ("low", "high"):
            raise spice.SimulationError(f"{path} was not written")
    for part, data in table.items():
        if data[:, 1].min() < 0.4:
            raise spice.SimulationError(f"{probes[0]} fell to {data[:, 1].min():.3g} V in the {part} sweep of {name}")
    return table


def _values(table, part, index):
    """Sweep variable and probe number index of a wrdata table (pairs of columns)."""
    data = table[part]
    return data[:, 0], data[:, 2 * index + 1]


def _running(vdd, needed):
    def check(nets):
        for net, low in needed.items():
            if nets.get(net, 0) < low:
                raise spice.SimulationError(f"{net} is {nets.get(net, 0):.3g} V after the power-up, not running")
    return check


def _supply_slope(table, index, vdd):
    """Least-squares slope of a probe against the supply over the swept range, V/V."""
    supplies, volts = [], []
    for part in ("low", "high"):
        if part in table:
            sweep, values = _values(table, part, index)
            supplies += list(sweep)
            volts += list(values)
    if len(set(numpy.round(supplies, 6))) < 3:
        raise measure.MeasureError("the supply sweep has fewer than three points")
    return float(numpy.polyfit(numpy.array(supplies) - vdd, volts, 1)[0])


def _temperature_curve(table, index):
    temps, volts = [], []
    for part in ("cold", "warm"):
        sweep, values = _values(table, part, index)
        temps += list(sweep)
        volts += list(values)
    order = numpy.argsort(temps)
    temps, volts = numpy.array(temps)[order], numpy.array(volts)[order]
    if temps[0] > TEMPS_C[0] or temps[-1] < TEMPS_C[-1]:
        raise measure.MeasureError(f"the temperature sweep covers {temps[0]:g} to {temps[-1]:g} C only")
    return temps, volts


def fit_core(header, netlist, folder, vdd):
    """VTAP at midscale against temperature and supply, the core's output current, the power-up lag."""
    params = {"vdd": vdd}
    sets = _nodesets(header, netlist, folder, "core.cir", params, "core_settle",
                     _running(vdd, {"core_ok": vdd / 2, "vtap": 0.4}))
    table = _sweeps(header, netlist, folder, "core.cir", params, "core", sets, vdd,
                    ["v(VTAP)", "i(VLADDER)", "i(VSUP)"])
    temps, taps = _temperature_curve(table, 0)
    cubic, curvature, slope, mid = numpy.polyfit(temps - FIT_TEMP_C, taps, 3)
    residual = numpy.max(numpy.abs(numpy.polyval([cubic, curvature, slope, mid], temps - FIT_TEMP_C) - taps))

    # power-up lag: a first-order step reaches 1% of its final value after ln(100) time constants
    body = """.control
tran 1u 1m 0 0.5u
wrdata core_powerup.txt v(VTAP) v(VDD)
.endc"""
    spice.run(_deck("ASSRA model fit: core power-up", header, netlist, "core.cir", params, body), "core_powerup", folder)
    wave = numpy.loadtxt(Path(folder) / "core_powerup.txt", ndmin=2)
    time, tap = wave[:, 0], wave[:, 1]
    outside = numpy.abs(tap - tap[-1]) > 0.01 * tap[-1]
    start = 1e-6 * SUPPLY_LOW_V / vdd
    settle_s = time[outside][-1] - start if outside.any() else 0.0
    if settle_s >= time[-1] - 100e-6:
        raise measure.MeasureError("VTAP did not settle within 1% in the core's power-up")
    return {
        "tap_mid": mid, "tap_slope": slope, "tap_curvature": curvature, "tap_cubic": cubic,
        "tap_supply": _supply_slope(table, 0, vdd),
        "startup_tau": max(settle_s, 1e-6) / math.log(100),
        "_iout": table["op"][0, 3], "_idd": -table["op"][0, 5], "_tap_fit_uv": residual * 1e6,
    }


def fit_ladder(header, netlist, folder, vdd, iout):
    """Rb/Ru from VTAP at the 32 codes, the ladder fed by the core's output current."""
    body = f""".control
let k = 0
while k < {trim.CODES}
  alterparam code = $&k
  reset
  op
  let tap = v(TAP)
  echo "tap_$&k = $&tap"
  let k = k + 1
end
.endc"""
    params = {"vdd": vdd, "iout": iout, "code": trim.MIDSCALE}
    wanted = [f"tap_{code}" for code in range(trim.CODES)]
    values = spice.run(_deck("ASSRA model fit: ladder codes", header, netlist, "ladder.cir", params, body), "ladder",
                       folder, wanted)
    taps = numpy.array([values[name] for name in wanted])
    codes = numpy.arange(trim.CODES)

    def law(code, base, mid):
        return mid * (base + code) / (base + trim.MIDSCALE)

    (base, mid), _ = optimize.curve_fit(law, codes, taps, p0=[trim.BASE_UNITS, taps[trim.MIDSCALE]])
    residual = numpy.max(numpy.abs(law(codes, base, mid) - taps))
    return {"base_units": base, "_ladder_fit_uv": residual * 1e6}


def fit_buffer(header, netlist, folder, vdd, vtap):
    """Offset of the buffer (VREF - VSEL) against temperature and supply, on the pin load."""
    params = {"vdd": vdd, "vtap": vtap}
    sets = _nodesets(header, netlist, folder, "buffer.cir", params, "buffer_settle",
                     _running(vdd, {"core_ok": vdd / 2, "vref": 0.4}))
    table = _sweeps(header, netlist, folder, "buffer.cir", params, "buffer", sets, vdd,
                    ["v(VREF)", "v(VSEL)", "i(VBUFFER)", "v(VPRE)"])
    offsets = {}
    for part, data in table.items():
        offsets[part] = numpy.column_stack([data[:, 0], data[:, 1] - data[:, 3]])
    temps, offset = _temperature_curve(offsets, 0)
    slope, at_fit = numpy.polyfit(temps - FIT_TEMP_C, offset, 1)
    residual = numpy.max(numpy.abs(numpy.polyval([slope, at_fit], temps - FIT_TEMP_C) - offset))

    # VPRE of the pre-reference that biases the buffer
    temps, pre = _temperature_curve(table, 3)
    pre_slope, pre_at_fit = numpy.polyfit(temps - FIT_TEMP_C, pre, 1)
    pre_residual = numpy.max(numpy.abs(numpy.polyval([pre_slope, pre_at_fit], temps - FIT_TEMP_C) - pre))
    return {"buffer_offset": at_fit, "buffer_offset_slope": slope, "buffer_supply": _supply_slope(offsets, 0, vdd),
            "vpre": pre_at_fit, "vpre_slope": pre_slope,
            "_ibuffer": table["op"][0, 5], "_offset_fit_uv": residual * 1e6, "_vpre_fit_uv": pre_residual * 1e6}


def _edge(edges, after, what):
    """First (time, VDD) of the edges at or after a time."""
    found = [edge for edge in edges if edge[0] >= after]
    if not found:
        raise measure.MeasureError(f"{what} never comes")
    return found[0]


def fit_handover(header, netlist, folder, vdd, vtap, vpre):
    """The supply monitor's thresholds, the two delays of the hand-over, the pre-reference's
    power-up step and VPRE's supply term over the hold, from the pre-reference and the handover on
    a slow supply ramp. vpre is VPRE at vdd from an operating point."""
    params = {"vdd": vdd, "vtap": vtap, **RAMP}
    fall_from = RAMP["rise"] + RAMP["hold"]
    saves = ["v(VDD)", "v(VPRE)", "v(XHAND.SUPPLY_OK)", "v(XHAND.LATCH)", "v(REF_OK)"]
    # The default tolerances (1 pA, 10 fC) let a node of 10 fF on nA move by a volt unchecked,
    # and the handover's block bench then stopped at logic edges with a time step too small.
    body = f""".options abstol=1e-15 chgtol=1e-16
.control
tran {RAMP_STEP_S:.6g} {fall_from + RAMP["fall"] + window.TAIL_S:.6g} 0 {RAMP_STEP_S:.6g}
wrdata handover_ramp.txt {" ".join(saves)}
.endc"""
    spice.run(_deck("ASSRA model fit: handover ramp", header, netlist, "handover.cir", params, body), "handover_ramp",
              folder)
    columns = numpy.loadtxt(Path(folder) / "handover_ramp.txt", ndmin=2)
    if columns.shape[1] != 2 * len(saves):
        raise spice.SimulationError(f"handover_ramp.txt has {columns.shape[1]} columns, expected {2 * len(saves)}")
    times, supply, pre, supply_ok, latch, ref_ok = (columns[:, k] for k in (0, 1, 3, 5, 7, 9))

    # thresholds and delays
    rise_v, fall_v = measure.ramp_thresholds(times, supply_ok, supply, fall_from)
    good_s = [edge for edge in measure.logic_edges(times, supply_ok, supply)[0] if edge[0] < fall_from][-1][0]
    latch_s = _edge(measure.logic_edges(times, latch, supply)[0], good_s, "the latch's rise after the supply reads good")[0]
    refok_s, refok_v = _edge(measure.logic_edges(times, ref_ok, supply)[0], latch_s, "REF_OK's rise after the latch")

    # pre-reference's power-up step, on VPRE below HOLD_FROM_V
    up = times < RAMP["rise"]
    rising = up & (supply < HOLD_FROM_V)
    if numpy.count_nonzero(rising) < 20 or pre[rising][-1] < 0.4:
        raise measure.MeasureError(f"VPRE is {pre[rising][-1] if rising.any() else 0:.3g} V at {HOLD_FROM_V} V")

    def law(volts, level, middle, width):
        return level * 0.5 * (1 + numpy.tanh((volts - middle) / width))

    (_, middle, width), _ = optimize.curve_fit(law, supply[rising], pre[rising], p0=[pre[rising][-1], 1.0, 0.1],
                                              bounds=([0.3, 0.3, 0.01], [1.0, HOLD_FROM_V, 0.5]))

    # VPRE's supply term: the chord from vpre at vdd to the middle of the hold. The ramps move
    # VPRE by about 1 mV each way, so the static VPRE is taken as the mean of the two ramps.
    down = (times > fall_from) & (supply > 0.2)
    grid = numpy.linspace(HOLD_FROM_V, rise_v, 25)
    static = (numpy.interp(grid, supply[up], pre[up]) + numpy.interp(grid, supply[down][::-1], pre[down][::-1])) / 2
    middle_v = (HOLD_FROM_V + rise_v) / 2
    supply_term = (vpre - numpy.interp(middle_v, grid, static)) / (vdd - middle_v)
    hold_error = numpy.max(numpy.abs(vpre + supply_term * (grid - vdd) - static))
    return {"monitor_rise": rise_v, "monitor_fall": fall_v, "handover_delay": latch_s - good_s,
            "refok_delay": refok_s - latch_s, "supply_on": middle, "supply_width": width,
            "vpre_supply": supply_term, "_refok_rise_v": refok_v,
            "_vpre_check_v": float(numpy.interp(HOLD_CHECK_V, grid, static)), "_hold_fit_uv": hold_error * 1e6}


def fit(header, netlist, folder, vdd):
    """Every model parameter at this corner, from the four block benches."""
    core = fit_core(header, netlist, folder, vdd)
    ladder = fit_ladder(header, netlist, folder, vdd, core["_iout"])
    buffer = fit_buffer(header, netlist, folder, vdd, core["tap_mid"])
    handover = fit_handover(header, netlist, folder, vdd, core["tap_mid"], buffer["vpre"])
    parameters = {**core, **ladder, **buffer, **handover, "vdd_fit": vdd,
                  "supply_current": core["_idd"] + buffer["_ibuffer"]}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"the fit gave {name} = {value}")
    return parameters


def model_card(parameters, name="assra_fit"):
    cards = [f"{key}={value:.9g}" for key, value in sorted(parameters.items()) if not key.startswith("_")]
    return f".model {name} assra " + " ".join(cards)


def compile_model(folder):
    """The model's OSDI library, compiled by OpenVAF into the run folder."""
    if shutil.which("openvaf") is None:
        raise spice.SimulationError("openvaf is not installed")
    library = Path(folder).resolve() / "assra.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], capture_output=True, text=True)
    if done.returncode or not library.exists():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: {(done.stdout + done.stderr).strip()[:400]}")
    return library


def model_deck(library, parameters, code, vdd, body, supply=None):
    """The model on the tester's load, its code pins through 10 kOhm, the supply at vdd or as given."""
    return f"""* ASSRA Verilog-A model at code {code}
.control
pre_osdi {library}
.endc
.temp {FIT_TEMP_C}
VSUP VSUPPLY 0 {supply or f"DC {vdd}"}
RSUP VSUPPLY VDD 1
{bench._pins(code, vdd, steady=True)}
NASSRA VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra_fit
{model_card(parameters)}
CLOAD VREF 0 2p
RLOAD VREF 0 10Meg
{body}
.end
"""


def model_curve(folder, library, parameters, code, vdd):
    """VREF of the model against temperature at the code."""
    body = f""".control
dc temp {TEMPS_C[0]} {TEMPS_C[-1]} 1
wrdata model_curve.txt v(VREF)
.endc"""
    spice.run(model_deck(library, parameters, code, vdd, body), "model_curve", folder)
    data = numpy.loadtxt(Path(folder) / "model_curve.txt", ndmin=2)
    return data[:, 0], data[:, 1]


def model_ramp(folder, library, parameters, code, vdd):
    """The model on the handover bench's ramp: its monitor's thresholds, REF_OK's rise and the
    hold level."""
    fall_from = RAMP["rise"] + RAMP["hold"]
    supply = (f"PWL(0 0 {RAMP['rise']:.6g} {RAMP['top']:.6g} {fall_from:.6g} {RAMP['top']:.6g} "
              f"{fall_from + RAMP['fall']:.6g} 0)")
    body = f""".control
tran {RAMP_STEP_S:.6g} {fall_from + RAMP["fall"] + window.TAIL_S:.6g} 0 {RAMP_STEP_S:.6g}
wrdata model_ramp.txt v(VDD) v(VREF) v(REF_OK) v(nassra#monitor)
.endc"""
    spice.run(model_deck(library, parameters, code, vdd, body, supply), "model_ramp", folder)
    columns = numpy.loadtxt(Path(folder) / "model_ramp.txt", ndmin=2)
    if columns.shape[1] != 8:
        raise spice.SimulationError(f"model_ramp.txt has {columns.shape[1]} columns, expected 8")
    times, supply, vref, ref_ok, monitor = (columns[:, k] for k in (0, 1, 3, 5, 7))

    # the monitor's state is 0 or 1, scaled to the supply for the logic edges
    rise_v, fall_v = measure.ramp_thresholds(times, monitor * supply, supply, fall_from)
    refok_v = measure.ramp_thresholds(times, ref_ok, supply, fall_from)[0]
    up = times < RAMP["rise"]
    return {"vth_rise_v": rise_v, "vth_fall_v": fall_v, "refok_rise_v": refok_v,
            "vref_hold_v": float(numpy.interp(HOLD_CHECK_V, supply[up], vref[up]))}


class ModelReader:
    """Reads the model's settled VREF at a code from an operating point, for its own trim."""

    def __init__(self, folder, library, parameters, vdd):
        self.folder, self.library, self.parameters, self.vdd = folder, library, parameters, vdd

    def read(self, code, attempt):
        name = f"model_code{code}_try{attempt}"
        body = f".control\nop\nwrdata {name}.txt v(VREF)\n.endc"
        spice.run(model_deck(self.library, self.parameters, code, self.vdd, body), name, self.folder)
        try:
            volts = float(numpy.loadtxt(Path(self.folder) / f"{name}.txt", ndmin=2)[0, 1])
        except (OSError, ValueError, IndexError) as problem:
            raise spice.SimulationError(f"{name}: no VREF written ({problem})") from None
        return [trim.Reading(bench.READ_FROM_S, volts), trim.Reading(bench.READ_FROM_S + 100e-6, volts)]


def transistor_curve(header, netlist, folder, vdd):
    """The production trim of the whole circuit at 27 C, then VREF against temperature at its code."""
    _, result, temps, volts = bench.trimmed_sweep(header, netlist, folder, vdd)
    return result, numpy.array(temps), numpy.array(volts)


def run_model(header, netlist, folder, vdd):
    parameters = fit(header, netlist, folder, vdd)
    library = compile_model(folder)
    result, temps, transistors = transistor_curve(header, netlist, folder, vdd)
    model_temps, model = model_curve(folder, library, parameters, result.code, vdd)
    model_at = numpy.interp(temps, model_temps, model)
    errors = numpy.abs(model_at - transistors) * 1e3
    own = trim.trim(ModelReader(folder, library, parameters, vdd))
    ramp = model_ramp(folder, library, parameters, result.code, vdd)
    (Path(folder) / "model_card.txt").write_text(model_card(parameters) + "\n")
    (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
    numpy.savetxt(Path(folder) / "model_compare.txt", numpy.column_stack([temps, transistors, model_at]),
                  header="temp_c vref_transistors_v vref_model_v")

    print(f"code = {result.code}")
    print(f"model_code = {own.code}")
    print(f"error_mv = {numpy.max(errors):.4f}")
    print(f"error_27c_mv = {numpy.interp(FIT_TEMP_C, temps, errors):.4f}")
    print(f"worst_temp_c = {temps[numpy.argmax(errors)]:g}")
    print(f"tap_mid_mv = {parameters['tap_mid'] * 1e3:.4f}")
    print(f"base_units = {parameters['base_units']:.4f}")
    print(f"buffer_offset_mv = {parameters['buffer_offset'] * 1e3:.4f}")
    print(f"startup_tau_us = {parameters['startup_tau'] * 1e6:.2f}")
    print(f"tap_fit_uv = {parameters['_tap_fit_uv']:.2f}")
    print(f"ladder_fit_uv = {parameters['_ladder_fit_uv']:.2f}")

    # power-up and hand-over on the slow ramp, the transistors from the handover bench
    print(f"vth_rise_transistors_v = {parameters['monitor_rise']:.4f}")
    print(f"vth_rise_model_v = {ramp['vth_rise_v']:.4f}")
    print(f"vth_fall_transistors_v = {parameters['monitor_fall']:.4f}")
    print(f"vth_fall_model_v = {ramp['vth_fall_v']:.4f}")
    print(f"refok_rise_transistors_v = {parameters['_refok_rise_v']:.4f}")
    print(f"refok_rise_model_v = {ramp['refok_rise_v']:.4f}")
    print(f"vpre_mv = {parameters['vpre'] * 1e3:.4f}")
    print(f"vpre_slope_uv = {parameters['vpre_slope'] * 1e6:.3f}")
    print(f"vpre_fit_uv = {parameters['_vpre_fit_uv']:.2f}")
    print(f"vpre_hold_transistors_mv = {parameters['_vpre_check_v'] * 1e3:.4f}")
    print(f"vref_hold_model_mv = {ramp['vref_hold_v'] * 1e3:.4f}")
    print(f"hold_fit_uv = {parameters['_hold_fit_uv']:.2f}")
    print(f"handover_delay_us = {parameters['handover_delay'] * 1e6:.2f}")
    print(f"refok_delay_us = {parameters['refok_delay'] * 1e6:.2f}")


def run_fit(header, netlist, folder, vdd):
    """The block fits alone, for the mismatch draws of the trim yield."""
    parameters = fit(header, netlist, folder, vdd)
    (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
    print(f"tap_mid_mv = {parameters['tap_mid'] * 1e3:.4f}")
    print(f"tap_slope_uv = {parameters['tap_slope'] * 1e6:.4f}")
    print(f"base_units = {parameters['base_units']:.4f}")
    print(f"buffer_offset_mv = {parameters['buffer_offset'] * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="block fits only, written to parameters.json")
    args = parser.parse_args(argv)
    header, netlist, folder = spice.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        (run_fit if args.fit_only else run_model)(header, netlist, folder, vdd)
    except (trim.TrimError, spice.SimulationError, measure.MeasureError, RuntimeError, ValueError, OSError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
