Tempco under mismatch
=====================

The production trim at 27 C sets the level of VREF but not its slope. An error in the core that
is proportional to absolute temperature (the area ratio of Q1 and Q8, the ratio of the two branch
currents, an amplifier offset that comes from a current ratio at a pair in weak inversion) scales
the PTAT term, and the output trim scales it together with the rest, so the die keeps its tilt.
A constant offset at the amplifier's input adds a constant to VREF, which the trim takes out with
the level. The tempco row judges the nominal die at each corner; the own row tempco_mismatch
judges each of the 30 locked mismatch samples at tt after its own trim.

Run
---

The trim bench runs the production trim at 27 C on power-up transients, then sweeps the trimmed
die from 25 C down to 0 C and up to 70 C in 5 C steps, starting from every net's voltage at the
end of the read at the trimmed code, and prints the box-method coefficient over 0 to 70 C. The
samples use the kit's mismatch libraries with seeds 1 to 30, the draws of the trim rows. The
figures below are from the clean-clone `.ci/run` on commit 443d273 (signoff run of
signoff/assra.toml, every block drawn and extracted, capacitance only), on this 8-core machine on
2026-12-23; `make tempco-mismatch` runs the same 31 dies and draws the plot, and
doc/plots/draw_tempco_mismatch.py prints the table from either run. Each drawn unit of a block
draws its own mismatch, so the 30 samples are other dies than those of the schematic blocks.

Results
-------

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - tc (ppm/C)
     - VREF at 0 C (mV)
     - VREF at 27 C (mV)
     - VREF at 70 C (mV)
   * - nominal
     - 14
     - 5.1
     - 600.34
     - 600.20
     - 600.23
   * - 1
     - 12
     - 25.3
     - 599.95
     - 599.44
     - 598.89
   * - 2
     - 10
     - 5.8
     - 599.27
     - 599.25
     - 599.49
   * - 3
     - 14
     - 19.8
     - 601.46
     - 601.04
     - 600.65
   * - 4
     - 14
     - 20.7
     - 599.29
     - 598.86
     - 598.44
   * - 5
     - 10
     - 11.5
     - 598.93
     - 598.68
     - 598.49
   * - 6
     - 10
     - 8.9
     - 601.34
     - 601.13
     - 601.03
   * - 7
     - 11
     - 25.2
     - 600.79
     - 601.11
     - 601.85
   * - 8
     - 8
     - 42.9
     - 598.78
     - 599.36
     - 600.58
   * - 9
     - 9
     - 4.9
     - 600.00
     - 599.98
     - 600.18
   * - 10
     - 11
     - 4.6
     - 601.01
     - 600.90
     - 600.90
   * - 11
     - 14
     - 32.3
     - 601.94
     - 601.32
     - 600.58
   * - 12
     - 14
     - 36.1
     - 601.58
     - 600.88
     - 600.06
   * - 13
     - 10
     - 15.7
     - 600.26
     - 599.93
     - 599.62
   * - 14
     - 13
     - 21.7
     - 599.87
     - 600.12
     - 600.78
   * - 15
     - 9
     - 43.0
     - 599.80
     - 600.41
     - 601.61
   * - 16
     - 12
     - 8.6
     - 600.68
     - 600.48
     - 600.38
   * - 17
     - 12
     - 4.9
     - 599.45
     - 599.45
     - 599.65
   * - 18
     - 10
     - 41.9
     - 599.59
     - 598.79
     - 597.83
   * - 19
     - 11
     - 25.4
     - 601.55
     - 601.03
     - 600.48
   * - 20
     - 10
     - 23.7
     - 598.97
     - 599.28
     - 599.97
   * - 21
     - 11
     - 5.8
     - 599.49
     - 599.33
     - 599.38
   * - 22
     - 11
     - 14.3
     - 601.27
     - 601.42
     - 601.87
   * - 23
     - 10
     - 46.1
     - 599.15
     - 599.80
     - 601.09
   * - 24
     - 11
     - 6.2
     - 600.61
     - 600.46
     - 600.44
   * - 25
     - 14
     - 15.2
     - 601.39
     - 601.06
     - 600.78
   * - 26
     - 14
     - 3.4
     - 599.25
     - 599.16
     - 599.22
   * - 27
     - 10
     - 34.7
     - 598.84
     - 599.29
     - 600.30
   * - 28
     - 10
     - 14.5
     - 600.48
     - 600.16
     - 599.90
   * - 29
     - 11
     - 20.4
     - 600.11
     - 599.69
     - 599.27
   * - 30
     - 14
     - 40.8
     - 599.75
     - 598.95
     - 598.03

Over the 30 samples the coefficient has a mean of 20.8 ppm/C, a standard deviation of 13.6 ppm/C
and a maximum of 46.1 ppm/C (sample 23), so every sample meets the row's 60 ppm/C. The slope (VREF
at 70 C less VREF at 0 C, over 70 C) has a mean of -1.5 uV/C and a standard deviation of
14.9 uV/C. The nominal die reads 5.1 ppm/C. Over 0 to 70 C every sample stays between 597.83 and
601.94 mV. With the pre-reference, ladder, handover and buffer as schematics (clean-clone CI on
commit 79fd202) the same seeds gave a mean of 22.4, a sigma of 18.6 and one die at 89.6 ppm/C
(sample 13, the next 58.0), which is the tail that these 30 dies do not happen to reach.

.. image:: plots/tempco_mismatch.png

VREF against temperature for every sample and the nominal die, each at its own trimmed code (the
same run).

Sources and attempts
--------------------

The shares of the slope's spread by device group on the final cells are in doc/mismatch.rst. Before
this work the npn array led with 23.7 uV/C of 25.9 in quadrature, then the core's PMOS sources
(6.7), the amplifier's mirrors (6.4) and R1 against R2 (4.7); the amplifier's input pair, whose
offset is a threshold difference and does not scale with temperature, gave 0.7. The attempts on the
row:

1. Q1 of 25 units and Q8 of 200 in a 17 x 17 array (nine and 72 before), and R1 shortened so that
   the nominal slope is near zero (-15 uV/C before). Extracted, with the trim bench over the 30
   samples: 2 of 30 above 60 ppm/C with R1 at 374 um (worst 86.2, mean 23.1, sigma 18.6 ppm/C),
   and 1 of 30 with R1 at 373.3 um, the design of record (worst 89.6 ppm/C, above). Before, 10
   samples on the extracted core of nine and 72 units gave a sigma of 40.6 ppm/C, a worst of
   124.5 and 4 of 10 above 60 ppm/C (tempco bench on commit 39a61c8).
2. On top of 1, the core's PMOS sources with W and L both doubled (2/160), for half the current
   error: 1 of 30 above 60 ppm/C (60.9, sample 24), mean 20.5 and sigma 14.0 ppm/C, slope sigma
   14.7 uV/C (schematic core, the 30 samples' draws differ from the extracted core's). PG then
   carries four times the gate, and REF_OK rose 57 us later at tt; the start-up at slow_cold
   (460 us against 500) has no room for that, so it was not kept. Doubling L alone left the
   amplifier unable to close the loop (doc/failures.rst).
3. On top of 1, Q1 of 36 and Q8 of 288 units, with R1 re-centred to 366 um: 1 of 30 above
   60 ppm/C (73.1, sample 7), mean 21.6 and sigma 16.4 ppm/C, slope sigma 16.2 uV/C (schematic
   core). A nominal trim run at tt took 172 s against 151 s with 225 npn (schematic cores, one
   run each); by our estimate that would take CI past its 20 minutes with the 30 sweeps, so it
   was not kept.

Attempt 2 cut the sigma from 18.6 to 14.0 ppm/C and attempt 3 to 16.4 (a 30-sample sigma is known
to about 13%, and the schematic cores draw other dies than the extracted one), and each still left
one die above 60 ppm/C. The kit draws each npn13G2 instance's area with a 10% sigma whatever its
size, and with 225 units the array alone still gives 16.8 uV/C of slope sigma over 10 samples (make
contributions, doc/mismatch.rst), against 5.1 from R1 and R2, 5.0 from the core's sources and 6.7
from the amplifier's mirrors; a single-temperature trim of the output can't take a PTAT error out.
Reaching no die above 60 ppm/C with margin needs a trim of the PTAT term instead of the output, or
a second trim temperature, both outside the specification's production trim. With every block
drawn the 30 samples meet the row (worst 46.1 ppm/C), and the row left signoff/pending; a die like
sample 13 of the earlier draws, about one in 30 to 60, would still miss it.
