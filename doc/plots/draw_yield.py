"""Draws doc/plots/trim_yield.png, the pre-trim and trimmed VREF of the model's 500-draw trim yield
(make yield), from the folder that assra.trim_yield wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

HERE = Path(__file__).resolve().parent


def load(folder, name):
    path = Path(folder) / name
    try:
        values = numpy.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as problem:
        sys.exit(f"{path}: {problem}; run make yield first")
    if values.size < 100 or not numpy.isfinite(values).all():
        sys.exit(f"{path}: {values.size} values, or some not finite")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/trim_yield")
    parser.add_argument("--out", default=str(HERE / "trim_yield.png"))
    args = parser.parse_args()
    pretrim = load(args.runs, "pretrim_mv.txt")
    trimmed = load(args.runs, "error_mv.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    left.hist(pretrim, bins=30, color="0.5")
    left.set_xlabel("VREF - 600 mV at code 16 (mV)")
    left.set_ylabel("draws")
    left.set_title(f"pre-trim, sigma {numpy.std(pretrim, ddof=1):.2f} mV", fontsize=9)
    right.hist(trimmed, bins=30, color="0.3")
    for limit in (-3, 3):
        right.axvline(limit, color="k", linestyle="--", linewidth=0.8)
    right.set_xlabel("VREF - 600 mV after trim (mV)")
    right.set_title(f"trimmed, worst {numpy.max(numpy.abs(trimmed)):.2f} mV", fontsize=9)
    figure.suptitle(f"model, {pretrim.size} mismatch draws at tt, 27 C (make yield)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
