Datasheet curves
================

`make curves` runs the psrr, loop, ladder, vref_vdd and noise benches at the three corners, one
`signoff sim signoff/assra.toml BENCH --corner tt,slow_cold,fast_hot -j 1` for each bench, two
benches at a time, and then draws the five pictures in doc/plots/ with doc/plots/draw.py. The run
recorded here took 7 minutes 18 s on this 8-core machine on 2026-12-22, on commit fb842c6 with the
handover's VTAP filter, bandgap_core and error_amp extracted (capacitance only) and the other blocks
as schematics. Every bench starts at midscale (code 16) and checks the running state (REF_OK,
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
13 dB off the tap's ripple at 10 kHz. Above about 30 kHz the buffer's own rejection, near 40 dB,
sets the curve.

=========  =======  =======  =======
corner     100 Hz   1 kHz    10 kHz
=========  =======  =======  =======
tt         57.9 dB  56.1 dB  48.1 dB
slow_cold  68.7 dB  57.8 dB  44.1 dB
fast_hot   48.8 dB  49.0 dB  50.7 dB
=========  =======  =======  =======

Loop gain, crossover frequency and phase margin.

=========  ===================  ===================
corner     bandgap loop         buffer loop
=========  ===================  ===================
tt         9.07 kHz, 59.2 deg   81.0 kHz, 84.5 deg
slow_cold  7.87 kHz, 57.0 deg   52.8 kHz, 83.7 deg
fast_hot   10.48 kHz, 63.2 deg  136.4 kHz, 83.0 deg
=========  ===================  ===================

Trim ladder, untrimmed part.

=========  =========  =========  =========  ============  =====
corner     code 0     code 16    code 31    largest step  range
=========  =========  =========  =========  ============  =====
tt         552.42 mV  602.82 mV  650.09 mV  3.155 mV      8.12%
slow_cold  554.24 mV  604.64 mV  651.99 mV  3.162 mV      8.10%
fast_hot   551.77 mV  602.26 mV  649.61 mV  3.159 mV      8.14%
=========  =========  =========  =========  ============  =====

VREF against VDD at midscale. The slope is taken between the settled values at 2.97 and 3.63 V.
The value at 3.30 V is the mean of both ramps. The falling ramp reads lower by the figure in the
last column, which scales with the ramp rate (tt gave -105 uV at 330 V/s).
The ends of the curve carry the loop's response to the corners of the ramp, about 50 uV.

=========  =========  =========  =========  ==========  ==============================
corner     2.97 V     3.30 V     3.63 V     slope       falling minus rising at 3.30 V
=========  =========  =========  =========  ==========  ==============================
tt         603.10 mV  602.83 mV  602.21 mV  -1.36 mV/V  -154.4 uV
slow_cold  604.73 mV  604.53 mV  604.06 mV  -1.02 mV/V  -191.9 uV
fast_hot   603.55 mV  603.14 mV  602.26 mV  -1.95 mV/V  -116.5 uV
=========  =========  =========  =========  ==========  ==============================

Output noise at VREF with 2 pF and 10 MOhm. The 0.1 to 10 Hz figure is the rms that .noise
integrates over that band, not a peak-to-peak reading of a transient.

=========  ============  ============  ============
corner     1 Hz          1 kHz         0.1 to 10 Hz
=========  ============  ============  ============
tt         23.7 uV/rtHz  2.66 uV/rtHz  51.8 uV rms
slow_cold  24.3 uV/rtHz  2.52 uV/rtHz  53.2 uV rms
fast_hot   23.5 uV/rtHz  2.69 uV/rtHz  51.3 uV rms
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
