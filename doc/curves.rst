Datasheet curves
================

`make curves` runs the psrr, loop, ladder, vref_vdd and noise benches at the three corners, one
`signoff sim signoff/assra.toml BENCH --corner tt,slow_cold,fast_hot -j 1` for each bench, two
benches at a time, and then draws the five pictures in doc/plots/ with doc/plots/draw.py. The run
recorded here took 9 minutes 30 s on this 8-core machine on 2026-12-22, with make corner-curves
beside it, on commit 13a0bab (Q1 of 25 units, the buffer's output stage of 21 units), with
bandgap_core and error_amp extracted (capacitance only) and the other blocks as schematics. Every bench starts at midscale (code 16) and checks the running state (REF_OK,
CORE_OK, VSEL = VTAP) before it measures.

The curves
----------

=============  ========  =======================================================
picture        bench     what is drawn
=============  ========  =======================================================
psrr.png       psrr      20 log(VDD / VREF) and 20 log(VDD / VTAP), 10 Hz to 100 kHz
loop.png       loop      magnitude and phase of both loop gains by Tian's method
vref_code.png  ladder    VREF at the end of each 500 us code step
vref_vdd.png   vref_vdd  mean of a rising and a falling supply ramp at 220 V/s
noise.png      noise     output noise density at VREF, 10 mHz to 1 MHz
=============  ========  =======================================================

Each corner runs at its own supply and temperature (tt 3.3 V and 27 C, slow_cold 2.97 V and 0 C,
fast_hot 3.63 V and 70 C), except that vref_vdd sweeps every corner from 2.97 to 3.63 V.

Figures
-------

Supply rejection. The buffer takes VTAP through the handover's 75 us low pass, which takes 7 to
12 dB off the tap's ripple at 10 kHz. Above about 30 kHz the buffer's own rejection, near 40 dB,
sets the curve.

=========  =======  =======  =======
corner     100 Hz   1 kHz    10 kHz
=========  =======  =======  =======
tt         57.5 dB  56.1 dB  47.7 dB
slow_cold  68.5 dB  58.1 dB  43.5 dB
fast_hot   48.3 dB  48.6 dB  50.2 dB
=========  =======  =======  =======

Loop gain, crossover frequency and phase margin.

=========  ===================  ===================
corner     bandgap loop         buffer loop
=========  ===================  ===================
tt         8.77 kHz, 60.2 deg   77.6 kHz, 78.5 deg
slow_cold  7.64 kHz, 57.8 deg   49.1 kHz, 75.1 deg
fast_hot   10.08 kHz, 64.4 deg  132.5 kHz, 78.4 deg
=========  ===================  ===================

Trim ladder, untrimmed part.

=========  =========  =========  =========  ============  =====
corner     code 0     code 16    code 31    largest step  range
=========  =========  =========  =========  ============  =====
tt         553.16 mV  603.63 mV  650.96 mV  3.161 mV      8.12%
slow_cold  555.08 mV  605.56 mV  652.97 mV  3.174 mV      8.10%
fast_hot   552.80 mV  603.39 mV  650.83 mV  3.165 mV      8.14%
=========  =========  =========  =========  ============  =====

VREF against VDD at midscale. The slope is taken between the settled values at 2.97 and 3.63 V.
The value at 3.30 V is the mean of both ramps. The falling ramp reads lower by the figure in the
last column, which scales with the ramp rate (tt gave -105 uV at 330 V/s).
The ends of the curve carry the loop's response to the corners of the ramp, about 50 uV.

=========  =========  =========  =========  ==========  ==============================
corner     2.97 V     3.30 V     3.63 V     slope       falling minus rising at 3.30 V
=========  =========  =========  =========  ==========  ==============================
tt         603.92 mV  603.64 mV  602.98 mV  -1.43 mV/V  -153.1 uV
slow_cold  605.64 mV  605.43 mV  604.94 mV  -1.07 mV/V  -190.4 uV
fast_hot   604.74 mV  604.32 mV  603.39 mV  -2.05 mV/V  -116.3 uV
=========  =========  =========  =========  ==========  ==============================

Output noise at VREF with 2 pF and 10 MOhm. The 0.1 to 10 Hz figure is the rms that .noise
integrates over that band, not a peak-to-peak reading of a transient.

=========  ============  ============  ============
corner     1 Hz          1 kHz         0.1 to 10 Hz
=========  ============  ============  ============
tt         24.0 uV/rtHz  2.74 uV/rtHz  52.4 uV rms
slow_cold  24.5 uV/rtHz  2.58 uV/rtHz  53.6 uV rms
fast_hot   23.9 uV/rtHz  2.77 uV/rtHz  52.1 uV rms
=========  ============  ============  ============

The noise bench
---------------

ngspice refuses .noise under KLU, which the configuration selects for every deck, so
benches/noise.sp adds `.options sparse` after the configuration's header. Its log, noise.log,
names Sparse 1.3 for the operating point and both noise analyses. The settling power-up before
it still runs under KLU.

We checked first that the kit's rhigh makes thermal noise in .noise. One rhigh of w=0.5u and
l=308.7u (999.9 kOhm at 27 C) into 1 pF gave 128.74 nV/rtHz at low frequency, where 4kTR gives
128.74 nV/rtHz. With 0.3 uA through it, its 1/f noise shows as well.

The bench writes the share of every noise source to noise_sources.raw and counts the vectors that
are negative or not a number anywhere, because a fully-on switch of the kit can give a negative
thermal share. None was at any corner of the run above, so noise_suspects.txt is empty. In an
earlier run with the core as its schematic and no VTAP filter, the flicker noise of the core's PMOS
current sources dominated at 1 Hz, followed by the error amplifier's PMOS devices, and R1 and the
amplifier's PMOS devices led at 1 kHz. The shares were not read again for this run.
