"""Draws one datasheet curve, doc/plots/NAME.png, from the run folders of signoff sim."""

import argparse
import datetime
import io
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


class Missing(Exception):
    """A run folder, file or figure that a curve needs is absent or unreadable."""


class Run:
    """One signoff sim run folder, BENCH at CORNER."""

    def __init__(self, runs, bench, corner):
        self.bench, self.corner = bench, corner
        self.folder = Path(runs) / f"assra.sim.{bench}" / "spec" / bench / corner
        logs = [self.folder / name for name in ("command.log", "run.log") if (self.folder / name).is_file()]
        if not logs:
            raise Missing(f"{self.folder} has no command.log or run.log; make curves runs every corner of {bench} at once, "
                          "because each run of a bench empties its folder")
        self.log = logs[0]
        self.figures = {}
        for line in self.log.read_text(errors="replace").splitlines():
            if match := re.match(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", line):
                self.figures[match[1]] = float(match[2])
        if self.figures.get("state_ok") != 1:
            raise Missing(f"{self.log} does not show state_ok = 1, so the run left the running state or failed")

    def figure(self, name):
        if name not in self.figures:
            raise Missing(f"{self.log} printed no {name}")
        return self.figures[name]

    def table(self, name, columns):
        """The real columns of a wrdata file (ngspice repeats the scale before every vector)."""
        path = self.folder / name
        try:
            data = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as problem:
            raise Missing(f"{path}: {problem}") from None
        if data.shape[0] < 2 or data.shape[1] != 2 * columns or not numpy.isfinite(data).all():
            raise Missing(f"{path}: expected {columns} vectors of finite values, found shape {data.shape}")
        return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]

    def kind(self):
        try:
            cells = (self.folder / "cells.spice").read_text(errors="replace")
        except OSError as problem:
            raise Missing(f"{self.folder}: no cells.spice to tell schematic from extracted ({problem})") from None
        blocks = ["prereference", "bandgap_core", "error_amp", "trim_ladder", "handover", "buffer"]
        drawn = [block for block in blocks if f"* {block}, extracted" in cells]
        if len(drawn) == len(blocks):
            return "every block extracted"
        return f"extracted: {', '.join(drawn)}" if drawn else "schematic blocks"

    def date(self):
        return datetime.date.fromtimestamp(self.log.stat().st_mtime).isoformat()


def figure(title, runs, panels=1):
    fig, axes = plt.subplots(panels, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, squeeze=False)
    dates = sorted({run.date() for run in runs})
    kinds = sorted({run.kind() for run in runs})
    fig.suptitle(f"{title}\nsignoff sim, {'; '.join(kinds)}, {' to '.join(dict.fromkeys([dates[0], dates[-1]]))}", fontsize=9)
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    return fig, axes[:, 0]


def draw_psrr(runs):
    fig, (axis,) = figure("PSRR at VREF, and at VTAP ahead of the filter (light lines), midscale code", runs)
    for run in runs:
        frequency, rejection, _, _, tap, _ = run.table("psrr_ac.txt", 5)
        keep = (frequency >= 10) & (frequency <= 100e3)
        label = f"{run.corner}, {run.figure('psrr_db'):.1f} / {run.figure('psrr_10khz_db'):.1f} dB at 100 Hz / 10 kHz"
        line, = axis.semilogx(frequency[keep], rejection[keep], STYLES[run.corner], label=label)
        axis.semilogx(frequency[keep], tap[keep], STYLES[run.corner], color=line.get_color(), alpha=0.35, linewidth=0.8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.legend(fontsize=8)
    return fig


def draw_loop(runs):
    fig, (gain, phase) = figure("Loop gain, Tian's method, midscale code", runs, panels=2)
    for part, color in (("bandgap", "tab:blue"), ("buffer", "tab:red")):
        for run in runs:
            frequency, magnitude, angle = run.table(f"loop_{part}.txt", 2)
            label = f"{part} {run.corner}, {run.figure(f'ugf_{part}_hz') / 1e3:.1f} kHz, PM {run.figure(f'pm_{part}_deg'):.1f} deg"
            gain.semilogx(frequency, 20 * numpy.log10(magnitude), STYLES[run.corner], color=color, label=label)
            phase.semilogx(frequency, angle, STYLES[run.corner], color=color)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylim(-60, 110)
    phase.set_ylim(-300, 0)
    phase.set_xlim(1, 1e6)
    gain.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    phase.legend(*gain.get_legend_handles_labels(), fontsize=6, ncol=2, loc="lower left")
    return fig


def draw_vref_code(runs):
    fig, (axis,) = figure("VREF against trim code, each corner at its own supply and temperature", runs)
    for run in runs:
        code, vref = run.table("ladder.txt", 1)
        if len(code) != 32:
            raise Missing(f"{run.folder / 'ladder.txt'} has {len(code)} codes, expected 32")
        axis.plot(code, vref * 1e3, STYLES[run.corner], marker=".", label=f"{run.corner}, step at most {run.figure('step_mv'):.3f} mV")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("VREF (mV)", fontsize=8)
    axis.legend(fontsize=8)
    return fig


def draw_vref_vdd(runs):
    fig, (axis,) = figure("VREF against VDD, midscale code, mean of a rising and a falling ramp at 220 V/s", runs)
    for run in runs:
        time, vdd, vref, _ = run.table("vref_vdd.txt", 3)
        rising = (time >= 2e-3) & (time <= 5e-3)
        falling = (time >= 5.5e-3) & (time <= 8.5e-3)
        if rising.sum() < 10 or falling.sum() < 10:
            raise Missing(f"{run.folder / 'vref_vdd.txt'} lacks the supply ramps from 2 to 5 ms and 5.5 to 8.5 ms")
        # The mean of both passes cancels the lag, which changes sign with the ramp.
        order = numpy.argsort(vdd[falling])
        down = numpy.interp(vdd[rising], vdd[falling][order], vref[falling][order])
        axis.plot(vdd[rising], (vref[rising] + down) / 2 * 1e3, STYLES[run.corner],
                  label=f"{run.corner}, {run.figure('slope_mv_per_v'):.2f} mV/V")
    axis.set_xlabel("VDD (V)", fontsize=8)
    axis.set_ylabel("VREF (mV)", fontsize=8)
    axis.legend(fontsize=8)
    return fig


def draw_noise(runs):
    fig, (axis,) = figure("Output noise density at VREF, midscale code, 2 pF and 10 MOhm", runs)
    for run in runs:
        frequency, density = run.table("noise_density.txt", 1)
        label = f"{run.corner}, {run.figure('vn_01_10hz_uv'):.2f} uV rms in 0.1 to 10 Hz"
        axis.loglog(frequency, density * 1e9, STYLES[run.corner], label=label)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("noise density (nV/rtHz)", fontsize=8)
    axis.legend(fontsize=8)
    return fig


CURVES = {
    "psrr": ("psrr", draw_psrr, CORNERS),
    "loop": ("loop", draw_loop, CORNERS),
    "vref_code": ("ladder", draw_vref_code, CORNERS),
    "vref_vdd": ("vref_vdd", draw_vref_vdd, CORNERS),
    "noise": ("noise", draw_noise, CORNERS),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(CURVES))
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="folder of the signoff sim runs")
    parser.add_argument("--corners", help="comma-separated corners, in place of the curve's own")
    parser.add_argument("--out", help="PNG to write, doc/plots/NAME.png unless given")
    args = parser.parse_args(argv)
    bench, draw, corners = CURVES[args.name]
    if args.corners:
        corners = args.corners.split(",")
    try:
        runs = [Run(args.runs, bench, corner) for corner in corners]
        fig = draw(runs)
    except Missing as problem:
        print(f"draw.py {args.name}: {problem}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else HERE / f"{args.name}.png"
    fig.tight_layout()
    # a 64-colour palette keeps each picture small enough for the repository
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=100, format="png")
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"doc/plots/draw.py {args.name}")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, pnginfo=info, optimize=True)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
