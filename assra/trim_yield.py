"""Trim yield on the Verilog-A model: parameters drawn from the block fits' mismatch samples, each draw
trimmed by the production procedure."""

import argparse
import json
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from . import measure, model, spice, trim

# Parameters are drawn block by block: the fits of one block share a mismatch draw, while the
# three block benches are separate netlists whose draws are unrelated.
BLOCKS = {
    "core": ["tap_mid", "tap_slope", "tap_curvature", "tap_cubic", "tap_supply", "startup_tau", "_idd"],
    "ladder": ["base_units"],
    "buffer": ["buffer_offset", "buffer_offset_slope", "buffer_supply", "_ibuffer"],
}
# Copied from the first sample. The trim reads VREF at vdd_fit after the hand-over, where the
# pre-reference, the monitor and the delays play no part.
FIXED = ["vdd_fit", "supply_on", "supply_width", "vpre", "vpre_slope", "vpre_supply", "monitor_rise", "monitor_fall",
         "handover_delay", "refok_delay"]


def load_samples(folders):
    samples = []
    for folder in folders:
        path = Path(folder) / "parameters.json"
        try:
            samples.append(json.loads(path.read_text()))
        except (OSError, ValueError) as problem:
            raise measure.MeasureError(f"{path}: {problem}") from None
    if len(samples) < 10:
        raise measure.MeasureError(f"{len(samples)} mismatch samples of the block fits, at least 10 are needed")
    names = [name for block in BLOCKS.values() for name in block] + FIXED
    for number, sample in enumerate(samples):
        missing = [name for name in names if not isinstance(sample.get(name), (int, float))]
        if missing:
            raise measure.MeasureError(f"sample {number} lacks {', '.join(missing)}")
    return samples


def draw(samples, count, seed):
    """count parameter sets from a normal distribution with each block's sample mean and covariance."""
    generator = numpy.random.default_rng(seed)
    draws = [{name: samples[0][name] for name in FIXED} for _ in range(count)]
    for names in BLOCKS.values():
        table = numpy.array([[sample[name] for name in names] for sample in samples])
        mean = table.mean(axis=0)
        covariance = numpy.atleast_2d(numpy.cov(table, rowvar=False))
        values = generator.multivariate_normal(mean, covariance, size=count, method="eigh")
        for parameters, row in zip(draws, values):
            parameters.update(zip(names, row))
    for parameters in draws:
        parameters["supply_current"] = parameters["_idd"] + parameters["_ibuffer"]
    return draws


def trim_one(job):
    """One draw through the production trim, in its own folder."""
    number, parameters, library, folder = job
    work = Path(folder) / f"draw{number:03d}"
    work.mkdir(parents=True, exist_ok=True)
    try:
        result = trim.trim(model.ModelReader(work, library, parameters, parameters["vdd_fit"]))
    except (trim.TrimError, spice.SimulationError) as problem:
        return {"draw": number, "failure": str(problem)}
    return {"draw": number, "code": result.code, "midscale_v": result.midscale_v, "trimmed_v": result.trimmed_v,
            "passed": result.passed, "corrections": result.corrections}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", nargs="+", help="run folders of the model_fit bench, one per mismatch sample")
    parser.add_argument("--draws", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--out", default="build/trim_yield", help="folder for the draws' table and runs")
    args = parser.parse_args(argv)
    try:
        samples = load_samples(args.samples)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        library = model.compile_model(out)
        draws = draw(samples, args.draws, args.seed)
        with tempfile.TemporaryDirectory(dir=out) as folder, ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(trim_one, [(k, p, library, folder) for k, p in enumerate(draws)]))
    except (measure.MeasureError, spice.SimulationError) as problem:
        print(f"trim yield failed: {problem}", file=sys.stderr)
        return 1

    failures = [result for result in results if "failure" in result or not result["passed"]]
    trimmed = [result for result in results if "failure" not in result]
    pretrim_mv = numpy.array([(result["midscale_v"] - trim.TARGET_V) * 1e3 for result in trimmed])
    error_mv = numpy.array([(result["trimmed_v"] - trim.TARGET_V) * 1e3 for result in trimmed])
    codes = numpy.bincount([result["code"] for result in trimmed], minlength=trim.CODES)
    with open(out / "draws.csv", "w") as table:
        table.write("draw,code,midscale_v,trimmed_v,bin,corrections\n")
        for result in results:
            if "failure" in result:
                table.write(f"{result['draw']},,,,ERROR,\n")
            else:
                table.write(f"{result['draw']},{result['code']},{result['midscale_v']:.7f},{result['trimmed_v']:.7f},"
                            f"{'PASS' if result['passed'] else 'FAIL'},{result['corrections']}\n")
    numpy.savetxt(out / "pretrim_mv.txt", pretrim_mv)
    numpy.savetxt(out / "error_mv.txt", error_mv)

    print(f"samples = {len(samples)}")
    print(f"draws = {len(draws)}")
    print(f"passed = {len(draws) - len(failures)}")
    print(f"yield_pct = {100 * (len(draws) - len(failures)) / len(draws):.2f}")
    print(f"pretrim_sigma_mv = {numpy.std(pretrim_mv, ddof=1):.3f}")
    print(f"pretrim_mean_mv = {numpy.mean(pretrim_mv):.3f}")
    print(f"trimmed_worst_mv = {numpy.max(numpy.abs(error_mv)):.3f}")
    print(f"trimmed_sigma_mv = {numpy.std(error_mv, ddof=1):.3f}")
    print(f"corrected = {sum(1 for result in trimmed if result['corrections'])}")
    print("codes = " + " ".join(f"{code}:{count}" for code, count in enumerate(codes) if count))
    for result in failures:
        if "failure" in result:
            print(f"failing draw {result['draw']}: {result['failure']}")
        else:
            print(f"failing draw {result['draw']}: code {result['code']}, midscale {result['midscale_v'] * 1e3:.3f} mV, "
                  f"verified {result['trimmed_v'] * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
