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

from . import bench, measure, spice, trim

ROOT = bench.ROOT
FIXTURES = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "assra.va"
TEMPS_C = list(range(0, 75, 5))
FIT_TEMP_C = 27
# the supply range of the specification, for the supply terms
SUPPLY_LOW_V, SUPPLY_HIGH_V = 2.97, 3.63
SUPPLY_STEPS = 6
# Middle of the model's power-up step, not fitted. It sits 0.47 V below the lowest operating supply,
# so that the step is flat to 1e-8 over 2.97 to 3.63 V; the transistors' REF_OK also waits for the
# handover's supply monitor (about 2.4 V on a slow ramp), which the model does not copy.
SUPPLY_ON_V = 2.5
SUPPLY_WIDTH_V = 0.05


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
                    ["v(VREF)", "v(VSEL)", "i(VBUFFER)"])
    offsets = {}
    for part, data in table.items():
        offsets[part] = numpy.column_stack([data[:, 0], data[:, 1] - data[:, 3]])
    temps, offset = _temperature_curve(offsets, 0)
    slope, at_fit = numpy.polyfit(temps - FIT_TEMP_C, offset, 1)
    residual = numpy.max(numpy.abs(numpy.polyval([slope, at_fit], temps - FIT_TEMP_C) - offset))
    return {"buffer_offset": at_fit, "buffer_offset_slope": slope, "buffer_supply": _supply_slope(offsets, 0, vdd),
            "_ibuffer": table["op"][0, 5], "_offset_fit_uv": residual * 1e6}


def fit(header, netlist, folder, vdd):
    """Every model parameter at this corner, from the three block benches."""
    core = fit_core(header, netlist, folder, vdd)
    ladder = fit_ladder(header, netlist, folder, vdd, core["_iout"])
    buffer = fit_buffer(header, netlist, folder, vdd, core["tap_mid"])
    parameters = {**core, **ladder, **buffer, "vdd_fit": vdd, "supply_on": SUPPLY_ON_V,
                  "supply_width": SUPPLY_WIDTH_V, "supply_current": core["_idd"] + buffer["_ibuffer"]}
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


def model_deck(library, parameters, code, vdd, body):
    """The model on the tester's load, its code pins through 10 kOhm."""
    return f"""* ASSRA Verilog-A model at code {code}
.control
pre_osdi {library}
.endc
.temp {FIT_TEMP_C}
VSUP VSUPPLY 0 DC {vdd}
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
    result = trim.trim(bench.NgspiceReader(header, netlist, folder, vdd))
    temps, volts = bench.temperature_sweep(header, netlist, folder, vdd, result.code)
    return result, numpy.array(temps), numpy.array(volts)


def run_model(header, netlist, folder, vdd):
    parameters = fit(header, netlist, folder, vdd)
    library = compile_model(folder)
    result, temps, transistors = transistor_curve(header, netlist, folder, vdd)
    model_temps, model = model_curve(folder, library, parameters, result.code, vdd)
    model_at = numpy.interp(temps, model_temps, model)
    errors = numpy.abs(model_at - transistors) * 1e3
    own = trim.trim(ModelReader(folder, library, parameters, vdd))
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
