"""Tempco of every mismatch sample at tt, each after its own trim: a table on stdout and
doc/plots/tempco_mismatch.png. It reads the trim bench's runs of a signoff run or sim, by default
those of make tempco-mismatch; another run folder's spec/ may be given as the argument."""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from plotting import need, save  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/tempco_mismatch/spec"
PNG = ROOT / "doc/plots/tempco_mismatch.png"
FIGURES = ["code", "tc_ppm", "vref_0_mv", "vref_27_mv", "vref_70_mv"]
TITLE = "trim bench, 30 mismatch samples at tt, every block extracted"


def figures(folder):
    """name = value lines that the bench printed"""
    text = need(folder / "command.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        sys.exit(f"{folder / 'command.log'} lacks {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def curve(folder):
    """VREF against temperature from the cold and warm sweeps, 25 C taken once"""
    cold = numpy.loadtxt(need(folder / "tempco_cold.txt"), ndmin=2)
    warm = numpy.loadtxt(need(folder / "tempco_warm.txt"), ndmin=2)
    both = numpy.vstack([cold[::-1], warm[1:]])
    return both[:, 0], both[:, 1]


need(RUNS / "values.csv")
samples = sorted((path for path in (RUNS / "trim").glob("tt_sample_*")), key=lambda path: int(path.name.rsplit("_", 1)[1]))
if not samples:
    sys.exit(f"no tt_sample_* folders in {RUNS / 'trim'}")
nominal = figures(RUNS / "trim" / "tt")
rows = [(path.name.rsplit("_", 1)[1], figures(path)) for path in samples]

print(f"{'sample':>8} {'code':>5} {'tc_ppm':>8} {'vref_0_mv':>10} {'vref_27_mv':>11} {'vref_70_mv':>11}")
for label, values in [("nominal", nominal)] + rows:
    print(f"{label:>8} {values['code']:5.0f} {values['tc_ppm']:8.3f} {values['vref_0_mv']:10.4f} "
          f"{values['vref_27_mv']:11.4f} {values['vref_70_mv']:11.4f}")
tc = numpy.array([values["tc_ppm"] for _, values in rows])
worst = rows[int(numpy.argmax(tc))][0]
print(f"samples = {len(tc)}")
print(f"tc_mean_ppm = {tc.mean():.3f}")
print(f"tc_sigma_ppm = {tc.std(ddof=1):.3f}")
print(f"tc_max_ppm = {tc.max():.3f} (sample {worst})")
print(f"above_60_ppm = {int((tc > 60).sum())}")

figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
LIMIT_PPM = 60
colours = iter(plt.cm.tab10(numpy.linspace(0, 1, 10)))
for (label, values), path in zip(rows, samples):
    temps, volts = curve(path)
    if values["tc_ppm"] > LIMIT_PPM:
        axes.plot(temps, volts * 1e3, color=next(colours), lw=1.4,
                  label=f"sample {label}: code {values['code']:.0f}, {values['tc_ppm']:.1f} ppm/C")
    else:
        axes.plot(temps, volts * 1e3, color="0.6", lw=0.8)
axes.plot([], [], color="0.6", lw=0.8, label=f"{sum(values['tc_ppm'] <= LIMIT_PPM for _, values in rows)} samples within {LIMIT_PPM} ppm/C")
temps, volts = curve(RUNS / "trim" / "tt")
axes.plot(temps, volts * 1e3, color="black", lw=1.6, ls="--", label=f"nominal: code {nominal['code']:.0f}, {nominal['tc_ppm']:.1f} ppm/C")
axes.set_xlabel("temperature (C)")
axes.set_ylabel("VREF (mV)")
axes.set_title(TITLE, fontsize=8)
axes.grid(alpha=0.3)
axes.legend(fontsize=6, ncol=2, title="tt sample, trimmed at 27 C", title_fontsize=6)
figure.tight_layout()
save(figure, PNG)
