Datasheet curves
================

`make curves` runs the psrr, loop, ladder, vref_vdd and noise benches at the three corners, one
`signoff sim signoff/assra.toml BENCH --corner tt,slow_cold,fast_hot -j 1` for each bench, two
benches at a time, and then draws the five pictures in doc/plots/ with doc/plots/draw.py. The run
recorded here took 6 minutes 51 s on this 8-core machine on 2026-12-22, with error_amp extracted
(capacitance only) and the other blocks as schematics. Every bench starts at midscale (code 16)
and checks the running state (REF_OK, CORE_OK, VSEL = VTAP) before it measures. The psrr, loop
and ladder benches printed the same figures at tt before and after they got the lines that write
their curves.

The curves
----------

=============  ========  =======================================================
picture        bench     what is drawn
=============  ========  =======================================================
psrr.png       psrr      20 log(VDD / VREF) of the ac sweep, 10 Hz to 100 kHz
loop.png       loop      magnitude and phase of both loop gains by Tian's method
vref_code.png  ladder    VREF at the end of each 20 us code step
vref_vdd.png   vref_vdd  mean of a rising and a falling supply ramp at 220 V/s
noise.png      noise     output noise density at VREF, 10 mHz to 1 MHz
=============  ========  =======================================================

Each corner runs at its own supply and temperature (tt 3.3 V and 27 C, slow_cold 2.97 V and 0 C,
fast_hot 3.63 V and 70 C), except that vref_vdd sweeps every corner from 2.97 to 3.63 V.

Figures
-------

Supply rejection. The 1 kHz and 10 kHz values are points of the sweep in psrr_ac.txt.

=========  =======  =======  =======
corner     100 Hz   1 kHz    10 kHz
=========  =======  =======  =======
tt         57.9 dB  56.7 dB  37.3 dB
slow_cold  69.3 dB  58.9 dB  30.7 dB
fast_hot   48.8 dB  48.8 dB  45.8 dB
=========  =======  =======  =======

Loop gain, crossover frequency and phase margin.

=========  ===================  ===================
corner     bandgap loop         buffer loop
=========  ===================  ===================
tt         9.09 kHz, 60.0 deg   74.9 kHz, 79.5 deg
slow_cold  7.88 kHz, 57.9 deg   49.5 kHz, 79.0 deg
fast_hot   10.50 kHz, 63.9 deg  123.8 kHz, 78.0 deg
=========  ===================  ===================

Trim ladder, untrimmed part.

=========  =========  =========  =========  ============  =====
corner     code 0     code 16    code 31    largest step  range
=========  =========  =========  =========  ============  =====
tt         552.62 mV  603.05 mV  650.35 mV  3.155 mV      8.12%
slow_cold  554.40 mV  604.92 mV  652.28 mV  3.167 mV      8.11%
fast_hot   552.03 mV  602.55 mV  649.92 mV  3.160 mV      8.14%
=========  =========  =========  =========  ============  =====

VREF against VDD at midscale. The slope is taken between the settled values at 2.97 and 3.63 V.
The value at 3.30 V is the mean of both ramps. The falling ramp reads lower by the figure in the
last column, which scales with the ramp rate (tt gave -105 uV at 330 V/s).
The ends of the curve carry the loop's response to the corners of the ramp, about 50 uV.

=========  =========  =========  =========  ==========  ==============================
corner     2.97 V     3.30 V     3.63 V     slope       falling minus rising at 3.30 V
=========  =========  =========  =========  ==========  ==============================
tt         603.32 mV  603.05 mV  602.43 mV  -1.36 mV/V  -70.5 uV
slow_cold  604.90 mV  604.71 mV  604.23 mV  -1.02 mV/V  -94.7 uV
fast_hot   603.83 mV  603.43 mV  602.55 mV  -1.95 mV/V  -46.9 uV
=========  =========  =========  =========  ==========  ==============================

Output noise at VREF with 2 pF and 10 MOhm. The 0.1 to 10 Hz figure is the rms that .noise
integrates over that band, not a peak-to-peak reading of a transient.

=========  ============  ============  ============
corner     1 Hz          1 kHz         0.1 to 10 Hz
=========  ============  ============  ============
tt         23.7 uV/rtHz  3.05 uV/rtHz  51.8 uV rms
slow_cold  24.3 uV/rtHz  3.25 uV/rtHz  53.2 uV rms
fast_hot   23.5 uV/rtHz  2.82 uV/rtHz  51.3 uV rms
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
thermal share. None of the 8029 vectors was at any corner, so noise_suspects.txt is empty. At
1 Hz the flicker noise of the core's PMOS current sources dominates (XP2A, XP2B, XP3A, XP3B and
XP1A give 4 to 12 uV/rtHz each at tt), followed by the PMOS devices of the error amplifier. At
1 kHz the largest shares are the thermal noise of R1 (0.82 uV/rtHz) and the error amplifier's
PMOS devices (0.64 uV/rtHz each).
