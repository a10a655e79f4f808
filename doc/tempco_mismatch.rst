Tempco under mismatch
=====================

The production trim at 27 C sets the level of VREF but not its slope. Mismatch in the core (the
npn pair, the amplifier's offset, R1 against R2) moves the balance between the PTAT current and
the base-emitter voltage, so a die that reads 600 mV at 27 C can still tilt over 0 to 70 C. The
tempco row judges the nominal die at each corner. This page records the spread of the same figure
over mismatch samples at tt.

Run
---

`make tempco-mismatch` runs the tempco bench on the nominal die and ten mismatch samples at tt and
then doc/plots/draw_tempco_mismatch.py, which prints the table below and draws the plot.

::

   signoff sim signoff/assra.toml tempco --corner tt --samples 10 -j 3 --out build/signoff/tempco_mismatch
   python3 doc/plots/draw_tempco_mismatch.py

For each die the bench runs the production trim at 27 C, then sweeps the temperature from 25 C
down to 0 C and up to 70 C in 5 C steps at the trimmed code, and gives the box-method
coefficient over 0 to 70 C. The samples use the kit's mismatch libraries with seeds 1 to 10, the
same draws as samples 1 to 10 of the 30 in the trim rows. The run's values.csv holds only the
nominal die's figures for the two tempco rows, because those rows have no samples, so the script
reads each sample's figures from the bench's output in its run folder
(build/signoff/tempco_mismatch/spec/tempco/tt_sample_N).

The run recorded here was made on 2026-12-22 on this 8-core machine with the sign-off
configuration: bandgap_core as its schematic, error_amp extracted (capacitance only), the other
blocks as schematics with estimated wire loads, and the KLU solver. The eleven runs took 5 minutes
on 3 cores (one ngspice each), and a second run of the target gave the same figures in 6.5
minutes with other jobs on the machine. Every sample trimmed and completed its sweep in the
running state.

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
     - 25.615
     - 600.347
     - 599.896
     - 599.271
   * - 1
     - 10
     - 13.396
     - 599.837
     - 600.009
     - 600.400
   * - 2
     - 13
     - 11.785
     - 600.116
     - 599.903
     - 599.621
   * - 3
     - 18
     - 53.979
     - 601.638
     - 600.738
     - 599.369
   * - 4
     - 16
     - 67.909
     - 600.082
     - 598.961
     - 597.236
   * - 5
     - 18
     - 94.530
     - 601.747
     - 600.152
     - 597.779
   * - 6
     - 11
     - 40.090
     - 597.725
     - 598.316
     - 599.405
   * - 7
     - 15
     - 36.566
     - 601.127
     - 600.510
     - 599.590
   * - 8
     - 13
     - 9.001
     - 599.708
     - 599.824
     - 600.086
   * - 9
     - 15
     - 49.870
     - 601.285
     - 600.407
     - 599.190
   * - 10
     - 18
     - 67.786
     - 600.627
     - 599.489
     - 597.784

Over the ten samples the coefficient has a mean of 44.5 ppm/C, a standard deviation of
28.1 ppm/C and a maximum of 94.5 ppm/C (sample 5). With ten samples the standard deviation itself
is known to about 24%.

Three samples (4, 5 and 10) miss the tempco row's limit of 60 ppm/C, and seven miss the 25 ppm/C
stretch. The row has no samples, so sign-off does not see this. Over 0 to 70 C every sample stays
between 597.2 and 601.7 mV.

The slope follows the trim code. The dies trimmed to codes 16 to 18, whose untrimmed VREF was
lowest, fall by 32 to 57 uV/C, while those at codes 10 to 13 move by less than 25 uV/C and three
of them rise with temperature. This fits an offset between VA and VB, which adds a part to the
voltage across R1 that does not track temperature. The trim restores the level by scaling the
whole output, so the balance between PTAT and CTAT stays off. We have not split the spread by
device group.

.. image:: plots/tempco_mismatch.png

VREF against temperature for every sample and the nominal die, each at its own trimmed code
(signoff sim tempco, 10 mismatch samples at tt, schematic core, 2026-12-22, this 8-core machine).
