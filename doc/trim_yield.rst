Trim yield
==========

The production trim is judged on the Verilog-A model over 500 mismatch draws, because 500 trims of
the transistors would take hours. `make yield` runs it in three steps:

1. `signoff sim signoff/assra.toml model_fit --corner tt --samples 30` fits the model's block
   parameters (the core with its amplifier into the ladder, the ladder's code law, the buffer's
   offset) for each of the sign-off's 30 fixed mismatch seeds at tt.
2. `python3 -m assra.trim_yield` draws 500 parameter sets (seed 1) from a normal distribution with
   each block's sample mean and covariance. The core, the ladder and the buffer are drawn apart,
   because their benches are separate netlists whose mismatch draws are unrelated. Each draw is
   trimmed by the production procedure of assra/trim.py at 27 C and 3.3 V, reading the model's
   VREF from an operating point, and is binned against 600 mV +/- 3 mV.
3. `doc/plots/draw_yield.py` draws the pre-trim and trimmed distributions (plots/trim_yield.png).

The run recorded here was made on 2026-12-23 on this 8-core machine on commit 443d273, with every
block extracted, as the sign-off configuration simulates them. Step 1 took 9 min 40 s with make
brownout beside it, and steps 2 and 3 took about 15 s.

Result
------

.. list-table::
   :header-rows: 1

   * - figure
     - model, 500 draws
     - transistors, 30 samples (sign-off trim bench, run S of the datasheet)
   * - parts binned PASS
     - 500 (100%)
     - 30
   * - pre-trim VREF at code 16, mean
     - 615.21 mV
     -
   * - pre-trim sigma
     - 5.51 mV
     - 5.71 mV
   * - worst trimmed error
     - 1.61 mV
     - 1.43 mV
   * - trimmed sigma
     - 0.92 mV
     -
   * - draws that needed a step correction
     - 15
     -

No draw failed, so there is no failing draw to list. The codes used were 4 (1 draw), 7 (5), 8 (12),
9 (62), 10 (88), 11 (102), 12 (110), 13 (78), 14 (28), 15 (11) and 16 (3).

Rb/Ru of the drawn ladder, 177 units of Ru's length, fits 176.72 on average over the 30 samples
(174.79 to 178.36, sigma 0.87). The trim procedure assumes 175, and 15 of the 500 draws missed by
more than half a step after the computed code and took one step correction.

The sections below are from the run on the schematic blocks (2026-12-22, with error_amp
extracted). There the pre-trim sigma was 7.65 mV on the model and 8.01 mV on the transistors, the
worst trimmed error 1.63 mV, Rb/Ru 172.3 on average, and 19 draws took a step correction.

Earlier run
-----------

The run recorded here was made on 2026-12-22 on this 8-core machine, from the schematic blocks with
error_amp extracted, as the sign-off configuration simulates them. Step 1 took 3 min 43 s with other
simulations beside it, and steps 2 and 3 took 10 s.

Result on the schematic blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - model, 500 draws
     - transistors, 30 samples (sign-off trim bench)
   * - parts binned PASS
     - 500 (100%)
     - 30
   * - pre-trim VREF at code 16, mean
     - 605.24 mV
     -
   * - pre-trim sigma
     - 7.65 mV
     - 8.01 mV
   * - worst trimmed error
     - 1.63 mV
     - 1.68 mV
   * - trimmed sigma
     - 0.93 mV
     -
   * - draws that needed a step correction
     - 19
     -

No draw failed, so there is no failing draw to list. The codes used were

.. list-table::
   :header-rows: 1

   * - code
     - 5
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
     - 21
   * - draws
     - 1
     - 3
     - 3
     - 14
     - 32
     - 60
     - 65
     - 76
     - 85
     - 71
     - 45
     - 27
     - 10
     - 4
     - 4

The draw at code 5 is 37.8 mV high before trim, 4.3 sigma out, and still trims to 600.8 mV.

.. image:: plots/trim_yield.png

What the model leaves out
-------------------------

The model's code law is a straight ladder, VTAP(code) = VTAP(16) (Rb/Ru + code)/(Rb/Ru + 16), with
Rb/Ru fitted per sample. With mismatch the 31 units of Ru differ, and the fit leaves 150 to 515 uV
between the law and the ladder's own 32 taps (255 uV on average). The draws therefore lack the
ladder's differential nonlinearity, which can add up to about half a millivolt to a trimmed error.
The transistors' own 30-sample trim, which has it, gives a worst error of 1.68 mV.

Rb/Ru comes out at 172.3 on average over the 30 samples (170.5 to 174.2, sigma 0.93), against 175.3
at tt without mismatch. The kit's mismatch model of rhigh draws the number of standard deviations
of each resistor about 1 rather than 0, so every resistor moves by one sigma of its own mismatch,
and a short Ru unit moves more than the long Rb. Every mismatch run of the macro carries this
shift. The trim procedure assumes 175, which is why 19 of the 500 draws missed by more than half a
step after the computed code and took one step correction.

Trim against the macro's noise
------------------------------

The trims above read a noiseless VREF. On a tester every reading also carries the macro's own
noise, about 52 uV rms from 0.1 to 10 Hz and 261 uV rms from 10 Hz to 1 MHz, which the handover's
VTAP filter rolls off above about 2 kHz. The
procedure therefore defines a reading as VREF integrated over a 20 ms aperture, with the readings
of one read taken back to back, and accepts a read when two readings agree within 160 uV. Two
readings of aperture T whose starts are D apart differ by

.. code-block:: text

   sqrt( integral S(f) |H_T(f)|^2 |1 - exp(-j 2 pi f D)|^2 df ),   H_T(f) = sin(pi f T) / (pi f T)

rms, with S the output noise density at VREF. From the tt density this is

.. list-table::
   :header-rows: 1

   * - aperture T = D
     - 1 ms
     - 20 ms
   * - one reading, rms
     - 100 uV
     - 72 uV
   * - difference of two, rms
     - 94 uV
     - 39 uV

The 160 uV are 4.1 times the 39 uV, so a settled die fails a read from noise about once in 22 000
and fails the trim (three failed reads at one code) practically never. At a 60 Hz site a 16.7 ms
aperture gives 40 uV, still 4.0 sigma. Longer apertures gain little, because the 1/f part stays.
The earlier rule, 50 uV between readings at least 100 us apart, left the aperture to the tester.
It is 0.5 sigma for 1 ms readings and 1.3 sigma for 20 ms readings.

`make trim-noise` checks this on the model. It fits the model's blocks at tt without mismatch
(the nominal die) and on the 30 mismatch samples, and `python3 -m assra.trim_noise` then trims
the nominal die 1000 times and the 500 draws of the yield run (seed 1) once each, under three
rules. Each die's settled VREF per code comes from one operating point of the model. The noise is
a Gaussian time series synthesized with numpy (seed 1, the population and the die's number)
whose spectrum is the density, sampled 64 times an aperture, and each reading adds its mean over
the aperture to the settled VREF. A die keeps its noise under every rule. The density is read from
tests/cases/noise_density_tt.txt, which `make noise-density` writes from a fresh run of the noise
bench at tt, resampled to 10 points a decade from 10 mHz to 1 MHz. Lines outside that range and
below 1/record (61 mHz for 1 ms readings) are left out of the synthesis.

The run recorded here was made on 2026-12-23 on this 8-core machine with `make trim-noise` on
commit 443d273, with every block extracted: the nominal fit ran on one core (2 minutes), the 30
sample fits are those of the make yield run above (the same command and seeds), and the 4500
trims took 223 s on one core. The density file is the one that `make noise-density` wrote on
commit a9f1d61 with the schematic blocks, which was not run again. The figures come from the
Verilog-A model plus synthesized noise, not from the transistors.

.. list-table::
   :header-rows: 1

   * - rule
     - nominal die, 1000 trims: PASS / unsettled
     - worst verified error
     - 500 draws: PASS / unsettled
     - worst verified error
   * - old, 1 ms readings, 50 uV
     - 639 / 361
     - 1.427 mV
     - 311 / 189
     - 1.620 mV
   * - old, 20 ms readings, 50 uV
     - 980 / 20
     - 1.357 mV
     - 492 / 8
     - 1.622 mV
   * - new, 20 ms readings, 160 uV
     - 1000 / 0
     - 1.387 mV
     - 500 / 0
     - 1.622 mV

No trim binned FAIL. The nominal die (tap_mid 607.38 mV, Rb/Ru 176.73) trims to code 14, whose
settled VREF on the model is 1.144 mV from 600 mV, so its verified errors sit near 1.1 to 1.4 mV.
A trim took 2.0 reads on average under the new rule against 3.5 (1 ms) and 2.5 (20 ms) under the
old one, nominal die. The earlier run below was on the schematic blocks.

The run recorded here was made on 2026-12-22 on this 8-core machine with `make trim-noise
NOISE_FITS=...` on commit 827be2e, whose model carries the supply monitor and the pre-reference
hold, with the density file that `make noise-density` wrote on commit a9f1d61 (the VTAP filter in
place). The fits ran five samples at a time and the 4500 trims took 229 s on one core. The
figures come from the Verilog-A model plus synthesized noise, not from the transistors.

.. list-table::
   :header-rows: 1

   * - rule
     - nominal die, 1000 trims: PASS / unsettled
     - worst verified error
     - 500 draws: PASS / unsettled
     - worst verified error
   * - old, 1 ms readings, 50 uV
     - 639 / 361
     - 0.451 mV
     - 327 / 173
     - 1.643 mV
   * - old, 20 ms readings, 50 uV
     - 980 / 20
     - 0.425 mV
     - 492 / 8
     - 1.640 mV
   * - new, 20 ms readings, 160 uV
     - 1000 / 0
     - 0.430 mV
     - 500 / 0
     - 1.608 mV

No trim binned FAIL. An unsettled die needed three failed reads at one code, so under the old
rule at 1 ms 36% of good dies are lost, and at 20 ms 2%. A trim took 2.0 reads on average under
the new rule against 3.5 (1 ms) and 2.5 (20 ms) under the old one, nominal die.

The nominal die (tap_mid 602.9 mV, Rb/Ru 175.27) trims to code 15, 599.785 mV settled, in every
trim that settles. Its verified reading moves by the noise of one reading, up to 0.43 mV from 600 mV. The draws'
settled VREF at the kept code is at most 1.683 mV from 600 mV under every rule, against 1.606 mV
when the same 500 draws from the same fits are trimmed without noise (`python3 -m
assra.trim_yield`, 11 s on eight cores). A few draws sit near the middle between two codes, and
the noise on the midscale reading moves them to the neighbouring code, up to half a step away.
