"""Power-up on 1 us and 1 ms supply ramps at the three corners: doc/plots/powerup.png."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from plotting import need, save  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/assra.sim.startup/spec/startup"
PNG = ROOT / "doc/plots/powerup.png"
CORNERS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
# the runs last 1.5 ms after the ramp; the plot stops once every corner has settled
RAMPS = {"1u": ("1 us ramp, first 0.8 of 1.5 ms", 0.8), "1m": ("1 ms ramp, first 1.6 of 2.5 ms", 1.6)}
TITLE = "signoff sim startup at tt, slow_cold, fast_hot, every block extracted, 2026-12-23"


figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), dpi=100, sharex="col", sharey="row")
for column, (ramp, (words, end_ms)) in enumerate(RAMPS.items()):
    for corner, colour in CORNERS.items():
        path = need(RUNS / f"{corner}_ramp_{ramp}" / "startup.txt")
        data = numpy.loadtxt(path, ndmin=2)
        # time and value pairs: VREF, REF_OK, VDD, kick enable, supply current, VSEL
        if data.shape[1] != 12:
            sys.exit(f"{path} has {data.shape[1]} columns, expected 12 with VSEL last")
        time_ms = data[:, 0] * 1e3
        top, bottom = axes[0, column], axes[1, column]
        top.plot(time_ms, data[:, 5], color=colour, lw=1.2)
        top.plot(time_ms, data[:, 3], color=colour, lw=1.0, ls="--")
        bottom.plot(time_ms, data[:, 1] * 1e3, color=colour, lw=1.2)
        bottom.plot(time_ms, data[:, 11] * 1e3, color=colour, lw=1.0, ls=":")
    axes[0, column].set_title(words, fontsize=8)
    axes[1, column].set_xlabel("time (ms)", fontsize=8)
    axes[1, column].set_xlim(0, end_ms)

axes[0, 0].set_ylabel("VDD, REF_OK (V)", fontsize=8)
axes[1, 0].set_ylabel("VREF, VSEL (mV)", fontsize=8)
for axis in axes.flat:
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
corners = [Line2D([], [], color=colour, label=corner) for corner, colour in CORNERS.items()]
axes[0, 1].legend(handles=corners + [Line2D([], [], color="0.3", label="VDD"), Line2D([], [], color="0.3", ls="--", label="REF_OK")],
                  fontsize=6, ncol=2, loc="lower right")
axes[1, 1].legend(handles=corners + [Line2D([], [], color="0.3", label="VREF"), Line2D([], [], color="0.3", ls=":", label="VSEL")],
                  fontsize=6, ncol=2, loc="upper right")
figure.suptitle(TITLE, fontsize=8)
figure.tight_layout()
save(figure, PNG)
