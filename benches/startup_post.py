"""Start-up figures from the waveforms that benches/startup.sp wrote."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assra import measure  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
ramp = measure.spice_number(os.environ["SIGNOFF_RAMP"])
columns = numpy.loadtxt(folder / "startup.txt")
# VSEL is the last pair, read by doc/plots/draw_powerup.py only
if columns.ndim != 2 or columns.shape[1] != 12:
    sys.exit(f"startup.txt has {columns.shape} values, expected 6 columns of time and value")
times, vref, ref_ok, rail, kicken, supply = (columns[:, k] for k in (0, 1, 3, 5, 7, 9))
ready_us, overshoot_pct = measure.startup(times, vref, ref_ok, vdd, ramp * 2.97 / vdd)
hold_v, before_v = measure.hold_levels(times, vref, ref_ok, vdd, ramp * 2.97 / vdd)
peak_a, peak_us = measure.peak_current(times, supply, 5e-6)
print(f"ready_us = {ready_us:.2f}")
print(f"overshoot_pct = {overshoot_pct:.3f}")
print(f"vref_final_mv = {vref[-1] * 1e3:.3f}")
print(f"kicks = {measure.kicks(times, kicken, rail)}")
print(f"refok_invalid_us = {measure.refok_invalid_us(times, rail, ref_ok, vref, vref[-1]):.2f}")
print(f"idd_peak_ua = {peak_a * 1e6:.2f}")
print(f"idd_above_5ua_us = {peak_us:.3f}")
print(f"vref_hold_max_mv = {hold_v * 1e3:.2f}")
print(f"vref_before_refok_mv = {before_v * 1e3:.2f}")
print(f"vref_peak_mv = {vref.max() * 1e3:.2f}")
