"""VREF against temperature after the 27 C trim at the three corners: doc/plots/vref_temp.png."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from plotting import need, save  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/assra.sim.tempco/spec/tempco"
PNG = ROOT / "doc/plots/vref_temp.png"
CORNERS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TITLE = "signoff sim tempco at tt, slow_cold, fast_hot, every block extracted, 2026-12-23"


figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
for corner, colour in CORNERS.items():
    folder = RUNS / corner
    printed = dict(re.findall(r"^(\w+) = (\S+)$", need(folder / "command.log").read_text(), re.MULTILINE))
    if "code" not in printed or "tc_ppm" not in printed:
        sys.exit(f"{folder / 'command.log'} lacks the code or tc_ppm")
    cold = numpy.loadtxt(need(folder / "tempco_cold.txt"), ndmin=2)
    warm = numpy.loadtxt(need(folder / "tempco_warm.txt"), ndmin=2)
    both = numpy.vstack([cold[::-1], warm[1:]])
    axes.plot(both[:, 0], both[:, 1] * 1e3, color=colour, marker=".", lw=1.4,
              label=f"{corner}: code {printed['code']}, {float(printed['tc_ppm']):.1f} ppm/C")

axes.set_xlabel("temperature (C)")
axes.set_ylabel("VREF (mV)")
axes.set_title(TITLE, fontsize=8)
axes.grid(alpha=0.3)
axes.legend(fontsize=7, title="corner, trimmed at 27 C", title_fontsize=7)
figure.tight_layout()
save(figure, PNG)
