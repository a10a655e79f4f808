"""Supply step figures from the waveforms that benches/steps.sp wrote."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assra import measure  # noqa: E402

# Schedule of benches/steps.sp
SETTLE_S = 1e-3
WINDOW_S = 300e-6
VOID_S = 2e-6
LOW_V = 2.97
HIGH_V = 3.63

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
columns = numpy.loadtxt(folder / "steps.txt")
if columns.ndim != 2 or columns.shape[1] != 14:
    sys.exit(f"steps.txt has {columns.shape} values, expected 7 columns of time and value")
# VSEL, VTAP and the supply current are saved for the waveform plots only
times, rail, vref, ref_ok, gtap = (columns[:, k] for k in (0, 1, 3, 5, 11))

near = vdd + 0.15 if vdd < 3.29 else vdd - 0.15
levels = [("to_max", vdd, HIGH_V), ("drop", HIGH_V, LOW_V), ("rise", LOW_V, HIGH_V), ("back", HIGH_V, vdd),
          ("up150" if near > vdd else "down150", vdd, near), ("down150" if near > vdd else "up150", near, vdd)]

# Each step runs from its edge to the next edge. A step to the level the supply already has is
# void and kept out of the figures.
steps = []
start = SETTLE_S
for name, before, after in levels:
    void = abs(after - before) < 1e-3
    end = start + (VOID_S if void else WINDOW_S)
    reached = numpy.interp(end, times, rail)
    if abs(reached - after) > 5e-3:
        sys.exit(f"VDD is {reached:.3f} V at the end of {name}, expected {after:.3f} V")
    if not void:
        steps.append((name, start, end))
    start = end

# The run's last time carries the simulator's rounding, not ours
if abs(times[-1] - start) > 1e-9:
    sys.exit(f"the run ends at {times[-1] * 1e6:.3f} us, expected {start * 1e6:.3f} us")
steps[-1] = (steps[-1][0], steps[-1][1], times[-1])

figures, refok_total, away_total = measure.supply_steps(times, rail, vref, ref_ok, gtap, steps)
print(f"refok_invalid_us = {refok_total:.2f}")
print(f"vsel_away_us = {away_total:.2f}")
# REF_OK must be back by the end of every step, else a REF_OK that never rises again passes
recoveries = {name: measure.refok_recovery(times, rail, ref_ok, start, end) for name, start, end in steps}
print(f"refok_lost_steps = {sum(not back for _, back in recoveries.values())}")
for name, (refok_us, away_us, deviation) in figures.items():
    print(f"refok_invalid_{name}_us = {refok_us:.2f}")
    print(f"vsel_away_{name}_us = {away_us:.2f}")
    print(f"refok_low_{name}_us = {recoveries[name][0]:.2f}")
    print(f"dev_{name}_pct = {deviation:.3f}")
