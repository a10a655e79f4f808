"""Production trim against the macro's noise, on the Verilog-A model: seeded trims of the nominal die
and of the trim yield's draws, every reading carrying synthesized VREF noise, at the old and the new
settling rule."""

import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

import numpy

from . import measure, model, noise, spice, trim, trim_yield

# name, reading aperture, tolerance. The old rule left the aperture to the tester, whose
# voltmeters integrate for 1 to 20 ms, so it is run at both ends.
RULES = [
    ("old_1ms", 1e-3, 50e-6),
    ("old_20ms", 20e-3, 50e-6),
    ("new", trim.APERTURE_S, trim.TOLERANCE_V),
]


class SettledTable:
    """The model's settled VREF at a code, from one operating point per code."""

    def __init__(self, reader):
        self.reader, self.volts = reader, {}

    def __call__(self, code):
        if code not in self.volts:
            self.volts[code] = trim.settled_value(self.reader.read(code, 0))
        return self.volts[code]


def trim_once(table, density, rule, seed):
    """One seeded trim of a die whose settled VREF per code is table(code)."""
    name, aperture_s, tolerance_v = rule
    reader = noise.NoisyReader(noise.TableReader(table), density, aperture_s, seed)
    try:
        result = trim.trim(reader, tolerance_v=tolerance_v)
    except trim.TrimError as problem:
        if "did not settle" not in str(problem):
            raise
        return {"bin": "UNSETTLED", "reads": len(problem.records), "problem": str(problem)}
    return {"bin": result.bin, "reads": len(result.records), "code": result.code, "midscale_v": result.midscale_v,
            "trimmed_v": result.trimmed_v, "true_v": table(result.code)}


def summary(outcomes):
    """Counts and worst errors of a list of trims."""
    binned = [outcome for outcome in outcomes if outcome["bin"] != "UNSETTLED"]
    verified = [abs(outcome["trimmed_v"] - trim.TARGET_V) * 1e3 for outcome in binned]
    true = [abs(outcome["true_v"] - trim.TARGET_V) * 1e3 for outcome in binned]
    return {
        "trims": len(outcomes),
        "pass": sum(outcome["bin"] == "PASS" for outcome in outcomes),
        "fail": sum(outcome["bin"] == "FAIL" for outcome in outcomes),
        "unsettled": len(outcomes) - len(binned),
        "worst_verified_mv": max(verified) if verified else float("nan"),
        "worst_true_mv": max(true) if true else float("nan"),
        "reads_mean": float(numpy.mean([outcome["reads"] for outcome in outcomes])),
    }


def run(density, nominal, draws, trims, seed, library, folder):
    """{(population, rule name): [outcomes]} for every rule."""
    # The nominal trims share one table, so the model is solved once per code
    typical = SettledTable(model.ModelReader(folder, library, nominal, nominal["vdd_fit"]))
    tables = [("nominal", number, typical) for number in range(trims)]
    for number, parameters in enumerate(draws):
        work = Path(folder) / f"draw{number:03d}"
        work.mkdir(parents=True, exist_ok=True)
        tables.append(("draws", number, SettledTable(model.ModelReader(work, library, parameters, parameters["vdd_fit"]))))

    # A die keeps its noise seed under every rule, so the two 20 ms rules see the same noise
    outcomes = {}
    for population, number, table in tables:
        noise_seed = [seed, 0 if population == "nominal" else 1, number]
        for rule in RULES:
            outcome = trim_once(table, density, rule, noise_seed)
            outcome["die"] = number
            outcomes.setdefault((population, rule[0]), []).append(outcome)
    return outcomes


def write_table(path, outcomes):
    with open(path, "w") as table:
        table.write("population,rule,die,bin,code,midscale_v,trimmed_v,true_v,reads\n")
        for (population, rule), rows in outcomes.items():
            for row in rows:
                values = [f"{row[key]:.7f}" if key in row else "" for key in ("midscale_v", "trimmed_v", "true_v")]
                table.write(f"{population},{rule},{row['die']},{row['bin']},{row.get('code', '')},"
                            f"{','.join(values)},{row['reads']}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("density", help="noise density file, as tests/cases/noise_density_tt.txt")
    parser.add_argument("nominal", help="run folder of the model_fit bench without mismatch")
    parser.add_argument("samples", nargs="+", help="run folders of the model_fit bench, one per mismatch sample")
    parser.add_argument("--trims", type=int, default=1000, help="seeded trims of the nominal die")
    parser.add_argument("--draws", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/trim_noise")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        density = noise.load_density(args.density)
        path = Path(args.nominal) / "parameters.json"
        try:
            nominal = json.loads(path.read_text())
        except (OSError, ValueError) as problem:
            raise measure.MeasureError(f"{path}: {problem}") from None
        samples = trim_yield.load_samples(args.samples)
        draws = trim_yield.draw(samples, args.draws, args.seed)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        library = model.compile_model(out)
        with tempfile.TemporaryDirectory(dir=out) as folder:
            outcomes = run(density, nominal, draws, args.trims, args.seed, library, folder)
    except (measure.MeasureError, spice.SimulationError, trim.TrimError) as problem:
        print(f"trim noise failed: {problem}", file=sys.stderr)
        return 1
    write_table(out / "trims.csv", outcomes)

    print(f"density = {args.density}")
    for name, aperture_s, tolerance_v in RULES:
        print(f"rule {name}: aperture {aperture_s * 1e3:g} ms, spacing {trim.SPACING_S * 1e6:g} us, "
              f"tolerance {tolerance_v * 1e6:g} uV, difference rms "
              f"{noise.difference_rms(density, aperture_s, aperture_s) * 1e6:.1f} uV")
    for (population, rule), rows in outcomes.items():
        figures = summary(rows)
        print(f"{population} {rule}: " + ", ".join(
            f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}" for key, value in figures.items()))
    print(f"seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
