ASSRA 600 mV always-on reference
================================

ASSRA is a 600 mV voltage reference for IHP SG13G2 that runs from the 3.3 V rail alone and draws
under 1 uA at typical. It keeps the loss-of-signal detector and the wake regulator of an optical
transceiver supplied with a reference while the SerDes is powered down. A threshold-voltage
pre-reference holds VREF during power-up, a Banba bandgap core closed by a subthreshold error
amplifier takes over, and a 5-bit trim ladder and a unity-gain buffer drive the pin. REF_OK tells
the consumers when VREF is valid. Every part is trimmed once at 27 C by the production procedure
of assra/trim.py, and a Verilog-A model (model/assra.va) stands in for the transistors in system
simulations.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - pin
     - type
     - function
   * - VDD
     - supply
     - 3.3 V rail, 2.97 to 3.63 V
   * - VSS
     - ground
     -
   * - TRIM0 to TRIM4
     - input, VDD logic
     - trim code, TRIM0 the LSB. Code 16 (TRIM4 high) is the untrimmed midscale. Each step
       moves VREF by about 0.52%
   * - VREF
     - output
     - 600 mV after trim, for loads up to 2 pF and down to 10 MOhm
   * - REF_OK
     - output, VDD logic
     - high while VREF is valid: the core runs, VDD is above the supply monitor's threshold
       (about 2.4 V), no fast supply step is in progress, and the buffer has settled onto the
       bandgap tap

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - max
   * - VDD
     - 2.97 V
     - 3.63 V
   * - junction temperature
     - 0 C
     - 70 C
   * - supply ramp from 0 V to VDD
     - 1 us
     - 1 ms
   * - load on VREF
     - 10 MOhm
     - 2 pF
   * - source resistance of a code pin
     -
     - 10 kOhm

Runs behind the figures
-----------------------

Every figure below names its run. All transistor runs use the sign-off configuration
signoff/assra.toml. Runs S, B, Y, N and X2 simulate every block extracted from its layout
(capacitance only, the core without its array's shorted dummy npn), with cells/assra.spice and
its estimated wire loads as the top, on commit 443d273 or a commit with the same circuits. Runs
C, P, X and M were made on commits 13a0bab and e417504, with the pre-reference, ladder, handover
and buffer as schematics and R1 at 373.3 um, and each of their figures says "earlier tree". Run N
is the model with synthesized noise. Runs S, B, Y, N and X2 were made on 2026-12-23, the others on
2026-12-22, all on the 8-core machine of this project. Commit 314de09 adds a substrate tie strip
beside the pre-reference's long NMOS XNV. The clean-clone `.ci/run` of 2026-12-24 on commit
53a3c7a, which has it, gave model_agreement 0.9986, 1.2507 and 0.7452 mV (tt, slow_cold,
fast_hot), and every other row of signoff/assra.toml and signoff/crossings.toml within one unit
of the last digit that the README's results table prints for run S; the other runs were not
repeated on it.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - what it gives
   * - S
     - `.ci/run` on a clean clone of commit 443d273, that is `signoff run` of signoff/assra.toml
       (SIGNOFF OPEN, model_agreement missed and pending), signoff/crossings.toml and each block's
       configuration (SIGNOFF PASS)
     - every specification row at tt, slow_cold and fast_hot, the 30-sample mismatch trim and
       tempco, the supply current at each corner's own temperature, the supply steps, the window
       bench, the tempco at three crossings and VREF before REF_OK at four; doc/tempco_mismatch.rst
       draws its 30 samples; each block's area and row
   * - B
     - `make brownout` on commit 443d273
     - supply dips and a droop (doc/brownout.rst)
   * - Y
     - `make yield` on commit 443d273
     - trim yield of 500 model draws (doc/trim_yield.rst)
   * - N
     - `make trim-noise` on commit 443d273, with the density of `make noise-density` (earlier tree)
     - trims of the model against the macro's noise (doc/trim_yield.rst)
   * - X2
     - `signoff sim` of the startup bench at seven crossings on commit 443d273
     - doc/crossings.rst
   * - C
     - `make curves` on commit 13a0bab (earlier tree)
     - PSRR, loop gain, VREF against code and supply, output noise (doc/curves.rst)
   * - P
     - `make corner-curves` on commit 13a0bab (earlier tree)
     - power-up waveforms and VREF against temperature at the three corners
   * - X
     - `signoff sim` of the startup, steps, psrr and tempco benches at crossings of the corners,
       on commit e417504 (earlier tree)
     - doc/crossings.rst
   * - M
     - `make contributions` on commit e417504 (earlier tree)
     - shares of the pre-trim and tempco spreads by device group (doc/mismatch.rst)

Corners are tt (3.3 V, 27 C), slow_cold (slow MOS, high rhigh, 2.97 V, 0 C) and fast_hot (fast
MOS, low rhigh, 3.63 V, 70 C). Crossed corners (sf, fs, and MOS against rhigh and the npn's
corners) were powered up, stepped and swept over temperature once in doc/crossings.rst and are not
in this table; three of them hold the tempco as rows of signoff/crossings.toml (run S).

Electrical characteristics
--------------------------

Min and max are over the three corners, and typical is tt, unless the condition says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - run
   * - VREF error after trim, abs(VREF - 600 mV)
     - 27 C, trimmed at 27 C
     - 0.21
     - 0.21
     - 1.24
     - mV
     - S, transistors
   * - same, worst of 30 mismatch samples
     - tt
     -
     -
     - 1.43
     - mV
     - S, transistors
   * - same, worst of 500 model draws
     - tt, all binned PASS
     -
     - 0.92 sigma
     - 1.61
     - mV
     - Y, model
   * - untrimmed VREF at code 16, sigma
     - 27 C, 30 mismatch samples
     -
     - 5.71
     -
     - mV
     - S, transistors
   * - trim range, 100 (V31 - V0) / (V31 + V0)
     -
     - 8.05
     - 8.06
     - 8.06
     - %
     - S, transistors
   * - largest trim step
     -
     - 3.147
     -
     - 3.159
     - mV
     - S, transistors
   * - temperature coefficient, box method
     - 0 to 70 C, trimmed at 27 C
     - 4.4
     - 5.1
     - 6.4
     - ppm/C
     - S, transistors
   * - same, 30 mismatch samples, each after its own trim
     - tt
     - 3.4
     - 20.8 mean, 13.6 sigma
     - 46.1
     - ppm/C
     - S, transistors
   * - VREF against VDD
     - 2.97 to 3.63 V, code 16
     - -2.05
     - -1.43
     - -1.07
     - mV/V
     - C, transistors, earlier tree
   * - PSRR at 100 Hz
     -
     - 48.2
     - 57.2
     - 65.6
     - dB
     - S, transistors
   * - PSRR at 1 kHz
     -
     - 47.4
     - 50.7
     - 50.7
     - dB
     - S, transistors
   * - PSRR at 10 kHz
     -
     - 40.9
     - 43.4
     - 44.0
     - dB
     - S, transistors
   * - output noise, 0.1 to 10 Hz
     - integrated from .noise
     - 52.1
     - 52.4
     - 53.6
     - uV rms
     - C, transistors, earlier tree
   * - output noise density at 1 kHz
     -
     - 2.58
     - 2.74
     - 2.77
     - uV/rtHz
     - C, transistors, earlier tree
   * - supply current, settled
     - 27 C, code 16
     - 0.664
     - 0.849
     - 1.178
     - uA
     - S (trim bench), transistors
   * - supply current, settled
     - corner's own temperature
     - 0.591
     - 0.849
     - 1.445
     - uA
     - S (row supply_current_corners), transistors
   * - supply current peak during power-up
     - 1 us and 1 ms ramps
     - 41.1
     - 60.4
     - 71.8
     - uA
     - S, transistors
   * - time above 5 uA during power-up
     - 1 us ramp
     - 13.6
     - 27.3
     - 27.3
     - us
     - S, transistors
   * - start-up time, from VDD crossing 2.97 V to REF_OK set and VREF within 1%
     - nominal die, 1 us ramp
     - 164
     - 304
     - 492
     - us
     - S, transistors
   * - same
     - nominal die, 1 ms ramp
     - 0
     - 0
     - 78
     - us
     - S, transistors
   * - overshoot of VREF after REF_OK rises
     - both ramps
     - 0.03
     - 0.35
     - 0.58
     - %
     - S, transistors
   * - highest VREF between VDD crossing 2.97 V and REF_OK
     - both ramps, 2 pF and 10 MOhm on VREF
     - 606.9
     - 608.5
     - 646.7
     - mV
     - S, transistors
   * - highest VREF from the start of the supply ramp until REF_OK
     - both ramps, 2 pF and 10 MOhm on VREF
     - 606.9
     - 609.6
     - 646.7
     - mV
     - S, transistors
   * - supply monitor, VDD where REF_OK's supply condition is met
     - slow ramp, trimmed dies at both window ends
     - 2.43
     - 2.43
     - 2.52
     - V
     - S (window bench), transistors
   * - supply monitor, VDD where it is lost
     - 1 ms ramp down, same dies
     - 1.82
     - 1.93
     - 2.14
     - V
     - S (window bench), transistors
   * - largest VREF deviation on a 150 mV supply step in 1 us
     - up and down, worst of the two, the pair starting 300 us after a full-range step
     - 0.41
     - 0.46
     - 0.57
     - %
     - S (steps bench), transistors
   * - time REF_OK stays low after a supply step in 1 us
     - steps inside 2.97 to 3.63 V
     - 35
     - 70 to 114
     - 182
     - us
     - S (steps bench), transistors
   * - phase margin, bandgap loop
     -
     - 57.7
     - 60.1
     - 64.3
     - deg
     - S, transistors
   * - crossover, bandgap loop
     -
     - 7.6
     - 8.8
     - 10.1
     - kHz
     - S (loop bench), transistors
   * - phase margin, buffer loop
     - 2 pF and 10 MOhm
     - 73.1
     - 76.5
     - 76.5
     - deg
     - S, transistors
   * - crossover, buffer loop
     - 2 pF and 10 MOhm
     - 47.9
     - 75.6
     - 128.4
     - kHz
     - S (loop bench), transistors
   * - model against transistors, largest VREF difference
     - 0 to 70 C, at the transistors' trimmed code
     - 0.745
     - 0.999
     - 1.250
     - mV
     - S, model and transistors; 1 mV missed at slow_cold

The temperature coefficient meets the specification's 60 ppm/C at every corner, at three
crossings of the MOS corners against the rhigh and npn corners kept as rows (56.7 ppm/C at worst,
signoff/crossings.toml) and on each of the 30 mismatch samples of run S (46.1 ppm/C at worst,
doc/tempco_mismatch.rst). Earlier draws of the same seeds with the schematic blocks had one die of
30 at 89.6 ppm/C. The trim at 27 C sets the level of VREF and not its slope, so a user who needs
60 ppm/C on every die with margin must screen at a second temperature. The settled supply current
stays within 1.5 uA at every corner at its own temperature (1.445 uA at fast_hot and 70 C).
Start-up times of 0 us mean that the macro was ready before the supply reached 2.97 V on the 1 ms
ramp. The model's agreement with the transistors misses its 1 mV at slow_cold, because the
simulator's node shunts draw about 45 pA through the drawn VTAP filter in the transistor runs
(doc/failures.rst).

Curves
------

VREF against temperature after the 27 C trim, at the three corners (run P, transistors, earlier tree).

.. image:: plots/vref_temp.png

VREF against temperature of the 30 mismatch samples at tt, each at its own trimmed code, none
above 60 ppm/C (run S, transistors).

.. image:: plots/tempco_mismatch.png

VREF against VDD at code 16 (run C, transistors, earlier tree).

.. image:: plots/vref_vdd.png

Supply rejection against frequency at VREF, and at VTAP ahead of the handover's filter in light
lines (run C, transistors, earlier tree).

.. image:: plots/psrr.png

Loop gain and phase of the bandgap and buffer loops by Tian's method (run C, transistors, earlier tree).

.. image:: plots/loop.png

Power-up on 1 us and 1 ms ramps: VDD, REF_OK, VREF and VSEL, the buffer's input (run P,
transistors, earlier tree).

.. image:: plots/powerup.png

VREF against trim code, untrimmed at each corner's own temperature (run C, transistors, earlier tree).

.. image:: plots/vref_code.png

Pre-trim and trimmed VREF of the 500 model draws of the trim yield (run Y, model).

.. image:: plots/trim_yield.png

Output noise density at VREF (run C, transistors, earlier tree, .noise with the Sparse solver, because KLU does
not support it). The kit's rhigh makes its thermal noise in .noise (checked on a single 1 MOhm
resistor, which gave sqrt(4kTR)). The VTAP filter rolls the density off above about 2 kHz, and
from 10 Hz to 1 MHz the noise is 258 uV rms at tt (533 uV before the filter, integrated from the
bench's density outside CI). Below 10 Hz the flicker noise sets the 0.1 to 10 Hz figure.

.. image:: plots/noise.png

Power-up and REF_OK
-------------------

On power-up the buffer first follows the pre-reference (VSEL = VPRE, about 598 mV at tt). Once the
core has started from its single kick and VTAP has risen past the handover's threshold, VSEL moves
to the bandgap tap, and REF_OK rises after a second delay that lets the buffer settle. REF_OK also
waits for the supply monitor, which compares a quarter of VDD with VPRE and reads good above about
2.4 V on a slow ramp (2.43 to 2.52 V over the corners in run S, the same for dies at both ends of
the trim window). A power-up has exactly one kick at every corner and crossing that was run, and
REF_OK is never high while VREF is more than 1% from its final value. Mismatch spreads the
start-up time around the nominal die's figures in the table, and at slow_cold on the 1 us ramp
some dies set REF_OK later than 500 us after VDD crosses 2.97 V.

Before REF_OK rises, VREF follows the pre-reference. With 2 pF and 10 MOhm on VREF, from the start
of the supply ramp until REF_OK it stays at most 647 mV at the three corners on both ramps
(run S), 658 mV at the four crossings kept as rows of signoff/crossings.toml (run S) and 658 mV
at the seven crossings of run X2, because the handover's PMOS switch holds VSEL on VPRE from the
first volts of a ramp. With a lighter load VREF rises higher before REF_OK, while the buffer's
bias comes up; at slow_cold on the 1 us ramp with nothing on VREF, REF_OK stayed low throughout.
Below about 0.6 V of supply VREF is at most VDD. Consumers must gate on REF_OK.

Supply steps
------------

A step of the supply in 1 us inside the operating range blanks REF_OK and restarts its second
delay, while VSEL stays on the bandgap tap, so REF_OK returns 35 to 182 us after the step (run S,
steps bench). REF_OK is never high while VREF is outside 1% of its settled value. The buffer takes
the tap through a 75 us low pass, so VREF moves by at most 0.57% on a 150 mV step of a pair that
starts 300 us after a full-range step, and by 0.85 to 2.69% on a step across the whole range at
the three corners (run S; 0.86 to 1.13% with the schematic blocks, run X at seven crossings,
earlier tree). From a settled supply a 150 mV step at slow_cold moves VREF further, because
300 us after a full-range step VREF there is still settling. Only a lost core (CORE_OK low) or a
supply below the monitor's threshold returns VSEL to the pre-reference.

Brown-out
---------

From run B (doc/brownout.rst): a dip to 1.2 V for 200 us and a dip to 0 V for 10 us, both with
1 us edges, take REF_OK low before VREF leaves its 1% band, and after both dips the macro starts
again as on a power-up, with one kick after the 0 V dip. At fast_hot, 48 us into the 1.2 V dip,
REF_OK rises to 0.65 to 0.86 V for 0.57 us, above half the 1.2 V supply, while VREF is 453 mV;
a consumer that samples REF_OK during a dip to 1.2 V may read it high. This is not traced yet. On a droop from the rail to
2.97 V in 10 us, inside the operating range, the fast-drop detector blanks REF_OK, and REF_OK is
never high while VREF is outside its band.

Trim
----

Test engineering trims each part at 27 C with assra/trim.py. A reading is VREF integrated over a
20 ms aperture. It reads VREF at code 16 once two back-to-back readings agree within 160 uV, 4.1
times the rms difference that the macro's noise gives them, computes the code from the ladder's
ratio
Rb/Ru = 175, clamps it to 0 to 31, applies it and verifies. If the verified reading is more than
half a step from 600 mV it steps one code toward the target, at most twice, and keeps the code
nearest 600 mV. The part is binned PASS within 600 mV +/- 3 mV. `python3 -m assra.replay LOG.csv`
replays a tester's log through the same procedure. In the mismatch runs of the drawn ladder its
ratio fits 174.8 to 178.4 (176.7 on average) against the procedure's 175, and 15 of the 500 model
draws used a step correction (run Y).
Against the macro's noise, 1000 trims of the nominal die and the 500 model draws all bin PASS with
none unsettled, worst verified errors 1.39 and 1.62 mV (run N, model plus synthesized noise). The
earlier rule, 50 uV between readings 100 us apart, lost 361 of the 1000 and 189 of the 500 as
unsettled with 1 ms readings.

Model
-----

The Verilog-A model gives VREF against temperature, supply and code, the core's power-up as a
first-order lag, VREF held on the pre-reference until the hand-over, the supply monitor with its
hysteresis, the two delays and REF_OK (README, section Model). Its parameters are fitted at each
corner from block benches of the core, the ladder, the buffer and the handover. Over 0 to 70 C at
the transistors' trimmed code its VREF differs from theirs by at most 0.999 mV at tt, 1.250 mV at
slow_cold, where it misses the specification's 1 mV, and 0.745 mV at fast_hot (run S; the cause
is under Electrical characteristics). Its monitor thresholds and REF_OK's rise agree with the
handover bench within 5 mV at 27 C. It does not copy the ladder's unit mismatch, how the
thresholds and delays move with temperature and ramp rate, VREF between 1 and 2 V on a slow ramp,
the step detectors, or the brown-out behaviour.

Layout
------

Every block is drawn by its own KLayout script (layout/CELL.py) from the kit's cells and passes
DRC and LVS in its own configuration (run S). The areas are signoff's figures for each cell. The
top cell, which places the blocks inside a substrate ring with the pins and supply straps, is not
drawn yet.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - largest resistors
   * - bandgap_core
     - 45 283
     - R2A and R2B, 2 x 9.8 MOhm as 18 units of 200 um each
   * - error_amp
     - 32 441
     - six 5 MOhm mirror degenerations of 1838 um
   * - prereference
     - 48 578
     - ISENSE sense string, 29 MOhm, and VPRE divider, 23 MOhm
   * - trim_ladder
     - 21 167
     - Rb, 177 units of 10.92 um
   * - handover
     - 84 926
     - supply monitor string, 98 MOhm as 136 units of 264 um (43 100 um2), and VTAP filter, 18 MOhm
   * - buffer
     - 6 044
     - Miller resistor, 1.35 MOhm as eight units
   * - all six
     - 238 439
     -

The supply monitor's string is the largest single item. Half its resistance would save about
0.022 mm2 and cost 37 nA at 3.63 V, which leaves the supply current at fast_hot 18 nA
below 1.5 uA.

.. image:: bandgap_core_layout.png

.. image:: error_amp_layout.png

.. image:: prereference_layout.png

.. image:: trim_ladder_layout.png

.. image:: handover_layout.png

.. image:: buffer_layout.png
