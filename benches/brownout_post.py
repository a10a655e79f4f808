"""Brown-out figures from the waveforms that benches/brownout.sp wrote."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assra import measure  # noqa: E402

RAMP_S = 1e-6
DROOP_S = 10e-6
folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
columns = numpy.loadtxt(folder / "brownout.txt")
if columns.ndim != 2 or columns.shape[1] != 10:
    sys.exit(f"brownout.txt has {columns.shape} values, expected 5 columns of time and value")
times, vref, ref_ok, rail, kicken, supply = (columns[:, k] for k in (0, 1, 3, 5, 7, 9))
final = vref[-1]

# Each part: where the supply leaves its level, where it starts back up, where it crosses
# 2.97 V on the way up, and where the part ends
parts = [("power_up", 0.0, 0.0, RAMP_S * 2.97 / vdd, 1.2e-3),
         ("dip_1v2", 1.2e-3, 1.4e-3 + RAMP_S, 1.4e-3 + RAMP_S * (1 + (2.97 - 1.2) / (vdd - 1.2)), 2.4e-3),
         ("dip_0v", 2.4e-3, 2.41e-3 + RAMP_S, 2.41e-3 + RAMP_S * (1 + 2.97 / vdd), 3.6e-3),
         ("droop", 3.6e-3, 3.7e-3 + DROOP_S, 3.7e-3 + DROOP_S, 4e-3)]
for name, leave, rise, back, end in parts:
    whole = (times >= leave) & (times <= end)
    recovery = (times >= rise) & (times <= end)
    ready_us, overshoot_pct = measure.startup(times[recovery], vref[recovery], ref_ok[recovery], vdd, back)
    print(f"{name}_ready_us = {ready_us:.2f}")
    print(f"{name}_overshoot_pct = {overshoot_pct:.3f}")
    print(f"{name}_kicks = {measure.kicks(times[recovery], kicken[recovery], rail[recovery])}")
    print(f"{name}_refok_invalid_us = "
          f"{measure.refok_invalid_us(times[whole], rail[whole], ref_ok[whole], vref[whole], final):.2f}")
print(f"refok_invalid_us = {measure.refok_invalid_us(times, rail, ref_ok, vref, final):.2f}")
print(f"vref_final_mv = {final * 1e3:.3f}")
