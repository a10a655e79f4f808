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
     - high while VREF is valid: the core runs, VDD is above about 2.8 V, no fast supply drop is
       in progress, and the buffer has settled onto the bandgap tap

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
signoff/assra.toml: the error amplifier extracted from its layout (capacitance only), the bandgap
core as its schematic (the extracted core is judged in signoff/bandgap_core.toml, see the README),
and the other blocks as schematics with estimated wire loads. No figure here comes from an
extracted core. All runs were made on 2026-12-22 on the 8-core design machine.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - what it gives
   * - S
     - `.ci/run` on a clean clone of commit 6433d1b, that is `signoff run signoff/assra.toml`,
       SIGNOFF PASS
     - every specification row at tt, slow_cold and fast_hot, and the 30-sample mismatch trim
   * - C
     - `make curves`
     - PSRR, loop gain, VREF against code and supply, output noise (doc/curves.rst)
   * - P
     - `make corner-curves`
     - power-up waveforms, VREF against temperature, settled supply current at each corner's
       own temperature
   * - T
     - `make tempco-mismatch`
     - tempco of 10 mismatch samples at tt (doc/tempco_mismatch.rst)
   * - Y
     - `make yield`
     - trim yield of 500 model draws (doc/trim_yield.rst)
   * - B
     - `make brownout`
     - supply dips and a droop (doc/brownout.rst)

Corners are tt (3.3 V, 27 C), slow_cold (slow MOS, high rhigh, 2.97 V, 0 C) and fast_hot (fast
MOS, low rhigh, 3.63 V, 70 C). Crossed corners (sf, fs, and MOS against rhigh) were powered up
once in doc/crossings.rst and are not in this table.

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
     - 0.07
     - 0.10
     - 1.45
     - mV
     - S, transistors
   * - same, worst of 30 mismatch samples
     - tt
     -
     -
     - 1.68
     - mV
     - S, transistors
   * - same, worst of 500 model draws
     - tt, all binned PASS
     -
     - 0.93 sigma
     - 1.63
     - mV
     - Y, model
   * - untrimmed VREF at code 16, sigma
     - 27 C, 30 mismatch samples
     -
     - 8.01
     -
     - mV
     - S, transistors
   * - trim range, 100 (V31 - V0) / (V31 + V0)
     -
     - 8.11
     - 8.12
     - 8.14
     - %
     - S, transistors
   * - largest trim step
     -
     - 3.155
     -
     - 3.167
     - mV
     - S, transistors
   * - temperature coefficient, box method
     - 0 to 70 C, trimmed at 27 C
     - 15.9
     - 25.6
     - 27.2
     - ppm/C
     - S, transistors
   * - same, 10 mismatch samples
     - tt
     - 9.0
     - 44.5 mean, 28.1 sigma
     - 94.5
     - ppm/C
     - T, transistors
   * - VREF against VDD
     - 2.97 to 3.63 V, code 16
     - -1.95
     - -1.36
     - -1.02
     - mV/V
     - C, transistors
   * - PSRR at 100 Hz
     -
     - 48.8
     - 57.9
     - 69.3
     - dB
     - S, transistors
   * - PSRR at 1 kHz
     -
     - 48.8
     - 56.7
     - 58.9
     - dB
     - C, transistors
   * - PSRR at 10 kHz
     -
     - 30.7
     - 37.3
     - 45.8
     - dB
     - C, transistors
   * - output noise, 0.1 to 10 Hz
     - integrated from .noise
     - 51.3
     - 51.8
     - 53.2
     - uV rms
     - C, transistors
   * - output noise density at 1 kHz
     -
     - 2.82
     - 3.05
     - 3.25
     - uV/rtHz
     - C, transistors
   * - supply current, settled
     - 27 C, code 16
     - 0.678
     - 0.870
     - 1.211
     - uA
     - S (trim bench), transistors
   * - supply current, settled
     - corner's own temperature
     - 0.603
     - 0.870
     - 1.474
     - uA
     - P, transistors
   * - supply current peak during power-up
     - 1 us and 1 ms ramps
     - 45.4
     - 59.8
     - 71.4
     - uA
     - P, transistors
   * - time above 5 uA during power-up
     - 1 us ramp
     - 8.5
     - 18.2
     - 18.2
     - us
     - P, transistors
   * - start-up time, from VDD crossing 2.97 V to REF_OK set and VREF within 1%
     - 1 us ramp
     - 147
     - 277
     - 451
     - us
     - S, transistors
   * - same
     - 1 ms ramp
     - 30
     - 111
     - 225
     - us
     - S, transistors
   * - overshoot of VREF after REF_OK rises
     - both ramps
     - 0.01
     - 0.12
     - 0.26
     - %
     - S, transistors
   * - phase margin, bandgap loop
     -
     - 57.9
     - 60.0
     - 63.9
     - deg
     - S, transistors
   * - crossover, bandgap loop
     -
     - 7.9
     - 9.1
     - 10.5
     - kHz
     - C, transistors
   * - phase margin, buffer loop
     - 2 pF and 10 MOhm
     - 78.0
     - 79.5
     - 79.5
     - deg
     - S, transistors
   * - crossover, buffer loop
     - 2 pF and 10 MOhm
     - 49.5
     - 74.9
     - 123.8
     - kHz
     - C, transistors
   * - model against transistors, largest VREF difference
     - 0 to 70 C, at the transistors' trimmed code
     - 0.031
     - 0.043
     - 0.056
     - mV
     - S, model and transistors

The temperature coefficient meets the specification's 60 ppm/C at every corner, but not over
mismatch: 3 of the 10 samples of run T exceed it (doc/tempco_mismatch.rst). The trim at 27 C sets
the level of VREF and not its slope, so a user who needs 60 ppm/C on every die must screen at a
second temperature. At fast_hot the settled supply current is 1.474 uA, close to the 1.5 uA that
the specification sets at typical only.

Curves
------

VREF against temperature after the 27 C trim, at the three corners (run P, transistors).

.. image:: plots/vref_temp.png

VREF against temperature of 10 mismatch samples at tt, each at its own trimmed code (run T,
transistors).

.. image:: plots/tempco_mismatch.png

VREF against VDD at code 16 (run C, transistors).

.. image:: plots/vref_vdd.png

Supply rejection against frequency (run C, transistors).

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
resistor, which gave sqrt(4kTR)). Below 100 Hz the flicker noise of the core's PMOS current sources
dominates, then that of the amplifier's PMOS devices.

.. image:: plots/noise.png

Power-up and REF_OK
-------------------

On power-up the buffer first follows the pre-reference (VSEL = VPRE). Once the core has started
from its single kick and VTAP has risen past the handover's threshold, VSEL moves to the bandgap
tap, and REF_OK rises after a second delay that lets the buffer settle. REF_OK also waits for VDD
above about 2.8 V, and stays low while the fast-drop detector sees the supply falling. A power-up
has exactly one kick at every corner and crossing that was run, and REF_OK is never high while
VREF is more than 1% from its final value.

Before REF_OK rises, VREF is not regulated. On the 1 ms ramp the pre-reference overdrives VPRE
while it starts, so VSEL briefly reaches 1.2 to 1.54 V and VREF 0.73 to 0.86 V, with REF_OK
low (plots/powerup.png). Consumers must gate on REF_OK.

Brown-out
---------

From run B (doc/brownout.rst): a dip to 1.2 V for 200 us and a dip to 0 V for 10 us, both with
1 us edges, take REF_OK low before VREF leaves its 1% band at every corner, and after both dips the
macro starts again as on a power-up, with one kick after the 0 V dip. A droop from the rail to
2.97 V in 10 us is inside the operating range and too slow for the fast-drop detector: VREF leaves
its 1% band by 1.5% at tt and 2.4% at fast_hot for about 37 to 40 us while REF_OK stays high.

Trim
----

Test engineering trims each part at 27 C with assra/trim.py. It reads VREF at code 16 once two
readings 100 us apart agree within 50 uV, computes the code from the ladder's ratio
Rb/Ru = 175, clamps it to 0 to 31, applies it and verifies. If the verified reading is more than
half a step from 600 mV it steps one code toward the target, at most twice, and keeps the code
nearest 600 mV. The part is binned PASS within 600 mV +/- 3 mV. `python3 -m assra.replay LOG.csv`
replays a tester's log through the same procedure. In the mismatch runs the ladder's ratio comes
out near 172 rather than 175, and 19 of the 500 model draws used a step correction (run Y).

Model
-----

The Verilog-A model gives VREF against temperature, supply and code, its power-up as a first-order
lag and REF_OK as a smooth function of its state (README, section Model). Its parameters are fitted
at each corner from block benches of the core, the ladder and the buffer, and it agrees with the
trimmed transistors within 0.06 mV over 0 to 70 C at every corner (run S). It does not copy the
ladder's unit mismatch, the pre-reference phase of the power-up, the supply monitor's 2.8 V
threshold on REF_OK, or the brown-out behaviour.

Layout
------

The bandgap core (165 x 218 um) and the error amplifier (129 x 251 um) are drawn by
layout/bandgap_core.py and layout/error_amp.py and pass DRC and LVS in their own configurations.
The pre-reference, ladder, handover and buffer are not drawn yet.

.. image:: bandgap_core_layout.png

.. image:: error_amp_layout.png
