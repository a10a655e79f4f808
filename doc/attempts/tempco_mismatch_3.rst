Tempco over mismatch, attempt 3 (not kept)
==========================================

Change, on top of attempt 1: Q1 of 36 and Q8 of 288 npn13G2 units, R1 of 366 um to centre the
nominal slope again.

Run: the trim bench with its temperature sweep on 30 samples at tt, on a scratch configuration
with the core as its schematic, outside CI, 2026-12-22.

Result: 1 of 30 above 60 ppm/C, 73.1 ppm/C at sample 7; mean 21.6, sigma 16.4 ppm/C; slope sigma
16.2 uV/C; pre-trim sigma 6.27 mV.

Not kept: a nominal trim run at tt took 172 s against 151 s with 225 units (schematic cores, one
run each), and the CI run with 225 units already takes 18.5 of its 20 minutes.
