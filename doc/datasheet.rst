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
signoff/assra.toml with the other blocks as schematics with estimated wire loads, and simulate the
bandgap core and the error amplifier extracted from their layouts (capacitance only, the core
without its array's shorted dummy npn). Runs S, P, C and X are on the cells of this release: Q1
of 25 and Q8 of 200 units, the centred slope, the ladder 1.1% shorter and the buffer's output
stage of 21 units. Runs B and N were made on commits f1a48dc and 827be2e, with Q1 of nine units
and the buffer's stage of 27, and run Y on commit 6433d1b, before the handover's supply monitor,
step detectors and VTAP filter were reworked; each of their figures says so. Run N is the model
with synthesized noise. All runs were made on 2026-12-22 on the 8-core machine of this project.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - what it gives
   * - S
     - `.ci/run` on a clean clone of commit 79fd202, that is `signoff run` of signoff/assra.toml
       (SIGNOFF OPEN, the row tempco_mismatch missed and pending) and of signoff/crossings.toml
       (SIGNOFF PASS)
     - every specification row at tt, slow_cold and fast_hot, the 30-sample mismatch trim and
       tempco, the supply current at each corner's own temperature, the supply steps, the window
       bench and the tempco at three crossings; doc/tempco_mismatch.rst draws its 30 samples
   * - C
     - `make curves` on commit 13a0bab
     - PSRR, loop gain, VREF against code and supply, output noise (doc/curves.rst)
   * - P
     - `make corner-curves` on commit 13a0bab
     - power-up waveforms and VREF against temperature at the three corners
   * - Y
     - `make yield`
     - trim yield of 500 model draws (doc/trim_yield.rst)
   * - B
     - `make brownout` on commit f1a48dc
     - supply dips and a droop (doc/brownout.rst)
   * - X
     - `signoff sim` of the startup, steps, psrr and tempco benches at crossings of the corners,
       on commit e417504, whose cells are those of run S
     - doc/crossings.rst
   * - N
     - `make trim-noise` on commit 827be2e, with the density of `make noise-density`
     - trims of the model against the macro's noise (doc/trim_yield.rst)
   * - M
     - `make contributions` on commit e417504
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
     - 0.20
     - 0.47
     - 0.82
     - mV
     - S, transistors
   * - same, worst of 30 mismatch samples
     - tt
     -
     -
     - 1.58
     - mV
     - S, transistors
   * - same, worst of 500 model draws
     - tt, all binned PASS
     -
     - 0.93 sigma
     - 1.63
     - mV
     - Y, model, earlier tree
   * - untrimmed VREF at code 16, sigma
     - 27 C, 30 mismatch samples
     -
     - 7.79
     -
     - mV
     - S, transistors
   * - trim range, 100 (V31 - V0) / (V31 + V0)
     -
     - 8.10
     - 8.12
     - 8.14
     - %
     - S, transistors
   * - largest trim step
     -
     - 3.161
     -
     - 3.174
     - mV
     - S, transistors
   * - temperature coefficient, box method
     - 0 to 70 C, trimmed at 27 C
     - 3.4
     - 5.2
     - 5.9
     - ppm/C
     - S, transistors
   * - same, 30 mismatch samples, each after its own trim
     - tt, one sample above 60
     - 2.6
     - 22.4 mean, 18.6 sigma
     - 89.6
     - ppm/C
     - S, transistors
   * - VREF against VDD
     - 2.97 to 3.63 V, code 16
     - -2.05
     - -1.43
     - -1.07
     - mV/V
     - C, transistors
   * - PSRR at 100 Hz
     -
     - 48.3
     - 57.5
     - 68.5
     - dB
     - S, transistors
   * - PSRR at 1 kHz
     -
     - 48.6
     - 56.1
     - 58.1
     - dB
     - S, transistors
   * - PSRR at 10 kHz
     -
     - 43.5
     - 47.7
     - 50.2
     - dB
     - S, transistors
   * - output noise, 0.1 to 10 Hz
     - integrated from .noise
     - 52.1
     - 52.4
     - 53.6
     - uV rms
     - C, transistors
   * - output noise density at 1 kHz
     -
     - 2.58
     - 2.74
     - 2.77
     - uV/rtHz
     - C, transistors
   * - supply current, settled
     - 27 C, code 16
     - 0.663
     - 0.849
     - 1.178
     - uA
     - S (trim bench), transistors
   * - supply current, settled
     - corner's own temperature
     - 0.590
     - 0.849
     - 1.446
     - uA
     - S (row supply_current_corners), transistors
   * - supply current peak during power-up
     - 1 us and 1 ms ramps
     - 38.8
     - 59.1
     - 71.1
     - uA
     - S, transistors
   * - time above 5 uA during power-up
     - 1 us ramp
     - 10.2
     - 21.7
     - 21.7
     - us
     - S, transistors
   * - start-up time, from VDD crossing 2.97 V to REF_OK set and VREF within 1%
     - 1 us ramp
     - 154
     - 285
     - 460
     - us
     - S, transistors
   * - same
     - 1 ms ramp
     - 0
     - 0
     - 55
     - us
     - S, transistors
   * - overshoot of VREF after REF_OK rises
     - both ramps
     - 0
     - 0.109
     - 0.349
     - %
     - S, transistors
   * - highest VREF between VDD crossing 2.97 V and REF_OK
     - both ramps
     - 603.0
     - 604.3
     - 643.6
     - mV
     - S, transistors
   * - highest VREF of the whole power-up
     - 1 ms ramp
     - 605.9
     - 638.5
     - 777.9
     - mV
     - S, transistors
   * - supply monitor, VDD where REF_OK's supply condition is met
     - slow ramp, trimmed dies at both window ends
     - 2.40
     - 2.40
     - 2.49
     - V
     - S (window bench), transistors
   * - supply monitor, VDD where it is lost
     - 1 ms ramp down, same dies
     - 1.84
     - 1.95
     - 2.15
     - V
     - S (window bench), transistors
   * - largest VREF deviation on a 150 mV supply step in 1 us
     - up and down, worst of the two
     - 0.36
     - 0.40
     - 0.52
     - %
     - S (steps bench), transistors
   * - time REF_OK stays low after a supply step in 1 us
     - steps inside 2.97 to 3.63 V
     - 30
     - 62 to 101
     - 163
     - us
     - S (steps bench), transistors
   * - phase margin, bandgap loop
     -
     - 57.8
     - 60.2
     - 64.4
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
     - 75.1
     - 78.5
     - 78.5
     - deg
     - S, transistors
   * - crossover, buffer loop
     - 2 pF and 10 MOhm
     - 49.1
     - 77.6
     - 132.5
     - kHz
     - S (loop bench), transistors
   * - model against transistors, largest VREF difference
     - 0 to 70 C, at the transistors' trimmed code
     - 0.086
     - 0.117
     - 0.145
     - mV
     - S, model and transistors

The temperature coefficient meets the specification's 60 ppm/C at every corner, and at three
crossings of the MOS corners against the rhigh and npn corners kept as rows (57.8 ppm/C at worst,
signoff/crossings.toml), but not on every die: over the 30 mismatch samples of run S one die of 30
reads 89.6 ppm/C (doc/tempco_mismatch.rst). The trim at 27 C sets the level of VREF and not its
slope, so a user who needs 60 ppm/C on every die must screen at a second temperature. The settled
supply current stays within 1.5 uA at every corner at its own temperature (1.446 uA at fast_hot and
70 C). Start-up times of 0 us mean that the macro was ready before the supply reached 2.97 V on
the 1 ms ramp.

Curves
------

VREF against temperature after the 27 C trim, at the three corners (run P, transistors).

.. image:: plots/vref_temp.png

VREF against temperature of the 30 mismatch samples at tt, each at its own trimmed code, the dies
above 60 ppm/C in colour (run S, transistors).

.. image:: plots/tempco_mismatch.png

VREF against VDD at code 16 (run C, transistors).

.. image:: plots/vref_vdd.png

Supply rejection against frequency at VREF, and at VTAP ahead of the handover's filter in light
lines (run C, transistors).

.. image:: plots/psrr.png

Loop gain and phase of the bandgap and buffer loops by Tian's method (run C, transistors).

.. image:: plots/loop.png

Power-up on 1 us and 1 ms ramps: VDD, REF_OK, VREF and VSEL, the buffer's input (run P,
transistors).

.. image:: plots/powerup.png

VREF against trim code, untrimmed at each corner's own temperature (run C, transistors).

.. image:: plots/vref_code.png

Pre-trim and trimmed VREF of the 500 model draws of the trim yield (run Y, model).

.. image:: plots/trim_yield.png

Output noise density at VREF (run C, transistors, .noise with the Sparse solver, because KLU does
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
2.4 V on a slow ramp (2.40 to 2.49 V over the corners in run S, the same for dies at both ends of
the trim window). A power-up has exactly one kick at every corner and crossing that was run, and
REF_OK is never high while VREF is more than 1% from its final value.

Before REF_OK rises, VREF follows the pre-reference. Between the supply crossing 2.97 V and REF_OK
it stays within 603 to 644 mV (run S) and within 647 mV at the crossings of run X. Earlier in a
1 ms ramp, while VDD is near 1.1 to 1.4 V, VREF can reach 780 mV at fast_hot and 835 mV at sf and
70 C (run X), because the handover's VPRE switch has too little gate drive there to hold VSEL.
Consumers must gate on REF_OK.

Supply steps
------------

A step of the supply in 1 us inside the operating range blanks REF_OK and restarts its second
delay, while VSEL stays on the bandgap tap, so REF_OK returns 30 to 163 us after the step (run S,
steps bench, and run X at seven crossings). REF_OK is never high while VREF is outside 1% of its
settled value. The buffer takes the tap through a 75 us low pass, so VREF moves by at most 0.39% on
a 150 mV step and by 0.86 to 1.13% on a step across the whole range, at every corner and crossing
that was run. Only a lost core (CORE_OK low) or a supply below the monitor's threshold returns VSEL
to the pre-reference.

Brown-out
---------

From run B (doc/brownout.rst): a dip to 1.2 V for 200 us and a dip to 0 V for 10 us, both with
1 us edges, take REF_OK low before VREF leaves its 1% band at every corner, and after both dips the
macro starts again as on a power-up, with one kick after the 0 V dip. On a droop from the rail to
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
replays a tester's log through the same procedure. In the mismatch runs the ladder's ratio comes
out near 172 rather than 175, and 19 of the 500 model draws used a step correction (run Y).
Against the macro's noise, 1000 trims of the nominal die and the 500 model draws all bin PASS with
none unsettled, worst verified errors 0.43 and 1.61 mV (run N, model plus synthesized noise). The
earlier rule, 50 uV between readings 100 us apart, lost 361 of the 1000 and 173 of the 500 as
unsettled with 1 ms readings.

Model
-----

The Verilog-A model gives VREF against temperature, supply and code, the core's power-up as a
first-order lag, VREF held on the pre-reference until the hand-over, the supply monitor with its
hysteresis, the two delays and REF_OK (README, section Model). Its parameters are fitted at each
corner from block benches of the core, the ladder, the buffer and the handover, and it agrees with
the trimmed transistors within 0.15 mV over 0 to 70 C at every corner (run S), most of it the
64 uV that the simulator's 1 TOhm node shunts draw across the VTAP filter. Its monitor thresholds
and REF_OK's rise agree with the handover bench within 5 mV at 27 C. It does not copy the ladder's
unit mismatch, how the thresholds and delays move with temperature and ramp rate, VREF between 1
and 2 V on a slow ramp, the step detectors, or the brown-out behaviour.

Layout
------

The bandgap core (165 x 218 um) and the error amplifier (129 x 251 um) are drawn by
layout/bandgap_core.py and layout/error_amp.py and pass DRC and LVS in their own configurations.
The pre-reference, ladder, handover and buffer are not drawn yet.

.. image:: bandgap_core_layout.png

.. image:: error_amp_layout.png
