Tempco over mismatch, attempt 2 (not kept)
==========================================

Change, on top of attempt 1: the core's six matched PMOS sources and their half and quarter copies
with W and L both doubled (2/160 as two 80 um halves in series), for half their current error at
the same operating point. Doubling L alone (1/160) left the amplifier unable to close the loop:
VA settled 35 mV above VB and REF_OK never rose at tt.

Run: the trim bench with its temperature sweep on 30 samples at tt, on a scratch configuration
with the core as its schematic (R1 374 um, the ladder of attempt 1 before it was shortened),
outside CI, 2026-12-22.

Result: 1 of 30 above 60 ppm/C, 60.9 ppm/C at sample 24; mean 20.5, sigma 14.0 ppm/C; slope sigma
14.7 uV/C; pre-trim sigma 6.63 mV. The schematic core draws other dies than the extracted one.

Not kept: PG carries four times the gate, and REF_OK rose 57 us later at tt (343 against 286 us),
which the start-up at slow_cold, 460 of its 500 us, has no room for.
