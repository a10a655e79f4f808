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
figures below are from the clean-clone `.ci/run` on commit 79fd202 (signoff run of
signoff/assra.toml, both drawn blocks extracted, capacitance only), on this 8-core machine on
2026-12-22; `make tempco-mismatch` runs the same 31 dies and draws the plot (9 minutes on 8
cores), and doc/plots/draw_tempco_mismatch.py prints the table from either run.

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
     - 15
     - 5.2
     - 600.63
     - 600.48
     - 600.52
   * - 1
     - 11
     - 43.0
     - 600.65
     - 601.26
     - 602.46
   * - 2
     - 18
     - 21.6
     - 599.72
     - 599.26
     - 598.82
   * - 3
     - 15
     - 17.5
     - 601.43
     - 601.05
     - 600.71
   * - 4
     - 17
     - 42.7
     - 600.74
     - 599.98
     - 598.95
   * - 5
     - 14
     - 2.6
     - 601.29
     - 601.24
     - 601.31
   * - 6
     - 13
     - 32.4
     - 599.36
     - 598.74
     - 598.00
   * - 7
     - 18
     - 21.7
     - 599.15
     - 598.71
     - 598.25
   * - 8
     - 14
     - 27.5
     - 599.14
     - 598.56
     - 597.99
   * - 9
     - 13
     - 22.2
     - 599.99
     - 600.23
     - 600.92
   * - 10
     - 18
     - 43.1
     - 600.06
     - 599.23
     - 598.25
   * - 11
     - 14
     - 11.5
     - 600.22
     - 600.30
     - 600.70
   * - 12
     - 14
     - 7.9
     - 599.29
     - 599.10
     - 599.03
   * - 13
     - 11
     - 89.6
     - 599.40
     - 600.75
     - 603.17
   * - 14
     - 16
     - 11.9
     - 601.56
     - 601.30
     - 601.11
   * - 15
     - 17
     - 13.8
     - 601.22
     - 601.36
     - 601.80
   * - 16
     - 14
     - 16.5
     - 599.17
     - 599.36
     - 599.87
   * - 17
     - 16
     - 23.0
     - 600.58
     - 600.11
     - 599.61
   * - 18
     - 12
     - 5.9
     - 598.46
     - 598.43
     - 598.68
   * - 19
     - 15
     - 15.4
     - 598.56
     - 598.71
     - 599.21
   * - 20
     - 19
     - 4.1
     - 601.27
     - 601.16
     - 601.22
   * - 21
     - 9
     - 6.6
     - 599.85
     - 599.86
     - 600.13
   * - 22
     - 14
     - 58.0
     - 600.84
     - 599.81
     - 598.41
   * - 23
     - 15
     - 10.3
     - 599.92
     - 599.67
     - 599.55
   * - 24
     - 16
     - 17.6
     - 599.75
     - 599.36
     - 599.04
   * - 25
     - 14
     - 4.5
     - 601.19
     - 601.10
     - 601.27
   * - 26
     - 16
     - 17.4
     - 598.98
     - 598.62
     - 598.28
   * - 27
     - 13
     - 32.2
     - 598.47
     - 598.89
     - 599.82
   * - 28
     - 12
     - 3.2
     - 599.72
     - 599.62
     - 599.71
   * - 29
     - 16
     - 20.0
     - 600.47
     - 600.04
     - 599.65
   * - 30
     - 12
     - 27.1
     - 601.12
     - 601.47
     - 602.27

Over the 30 samples the coefficient has a mean of 22.4 ppm/C, a standard deviation of 18.6 ppm/C
and a maximum of 89.6 ppm/C (sample 13). One sample misses the row's 60 ppm/C, and the next is
sample 22 at 58.0 ppm/C. The slope (VREF at 70 C less VREF at 0 C, over 70 C) has a mean of
-1.6 uV/C and a standard deviation of 17.5 uV/C. The nominal die reads 5.2 ppm/C. Over 0 to 70 C
every sample stays between 597.99 and 603.17 mV.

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
a second trim temperature, both outside the specification's production trim. The row stands in
signoff/pending with the design of record's figure.
