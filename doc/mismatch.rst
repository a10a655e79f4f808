Pre-trim spread
===============

The trim window only helps a die whose midscale VREF lies between 556.3 and 654.9 mV, so the
spread before trim sets the yield. VREF is the ladder's resistance times the core's output current,
and any offset between VA and VB reaches VREF about six times over (R_ladder/R1), which is why the
error amplifier's matching matters as much as the npn's.

Contributions
-------------

`make contributions` (assra/contributions.py) finds the share of each device group: it writes
copies of the cells and of both extracted blocks in which every kit device outside the group has
mm_ok=0, the kit's switch that leaves a device at its nominal values, and runs the trim bench on
10 samples at tt with each copy, so each die is trimmed and swept over 0 to 70 C. The whole macro
with every device drawing ("all") is the same bench on the sign-off configuration. The slope is
VREF at 70 C less VREF at 0 C over 70 C, after the die's own trim; its spread is what the trim
can't take out (doc/tempco_mismatch.rst).

The run recorded here is `make contributions` on commit e417504, whose cells are those of the
clean-clone CI run, on this 8-core machine on 2026-12-22 (25 minutes for the nine runs of 11
dies). Sigma is over the 10 samples; tc is the box-method coefficient after each die's trim.

.. list-table::
   :header-rows: 1

   * - group drawing mismatch
     - devices
     - pre-trim sigma (mV)
     - slope sigma (uV/C)
     - tc mean, sigma, worst (ppm/C)
   * - npn array, Q1 of 25 and Q8 of 200 units
     - 225
     - 4.77
     - 16.84
     - 21.6, 16.6, 58.5
   * - R1 and R2, 40 units
     - 40
     - 1.71
     - 5.11
     - 9.0, 5.8, 21.2
   * - core PMOS sources, W/L 1/80
     - 16
     - 2.76
     - 5.04
     - 8.1, 3.6, 13.5
   * - amplifier input pair, 16/16
     - 8
     - 2.64
     - 0.71
     - 5.5, 0.9, 6.8
   * - amplifier mirrors and their source resistors
     - 60
     - 2.98
     - 6.66
     - 10.4, 6.4, 25.7
   * - trim ladder
     - 114
     - 0.75
     - 0.00
     - 5.7, 0.0, 5.7
   * - buffer
     - 13
     - 1.70
     - 0.48
     - 5.7, 0.6, 6.9
   * - the rest: pre-reference, handover, amplifier's second stage and bias
     - 281
     - 0.01
     - 0.04
     - 5.6, 0.1, 5.7
   * - all (signoff/assra.toml)
     - 757
     - 8.61
     - 16.83
     - 27.4, 13.2, 43.1

The groups' shares add in quadrature to 7.3 mV before trim and 19.5 uV/C of slope, against 8.61
and 16.83 for the 10 dies with everything drawing; 30 samples of the whole circuit give 7.79 mV
and 17.5 uV/C in the CI run. The nominal die reads 5.2 ppm/C. The ladder's mismatch scales VREF
as a whole, which the trim takes out with the level, and the rest's devices do not reach VREF
once the macro runs.

With 10 samples a sigma is known to about 24%. Before the npn array grew, the same target's
method on the extracted core of nine and 72 units (commit 39a61c8 with the trim bench's sweep,
outside CI, five groups) gave a pre-trim sigma of 6.75 mV and a slope sigma of 23.7 uV/C from the
npn array, 2.01 mV and 6.7 uV/C from the core's PMOS sources, 1.62 mV and 4.7 uV/C from R1 and
R2, 2.53 mV and 0.7 uV/C from the amplifier's input pair and 2.87 mV and 6.4 uV/C from its
mirrors. The pair's offset is a threshold difference, which the trim takes out with the level;
the mirrors' current error reaches the input as n VT times the current ratio at a pair in weak
inversion, which scales with temperature like the PTAT term.

An earlier scratch bench of the core and the amplifier alone, 24 seeds per group at tt on an
earlier amplifier, gave the npn 6.6 mV of an 8.7 mV pre-trim sigma; it is superseded by the table
above.

Attempts
--------

The plan's budget is 8 mV sigma. These are the recorded attempts.

1. First landing, with Q1 of four units and the amplifier's pair and loads of 80 and 100 um2 in
   weak inversion, 15.6 mV over 30 samples of the whole circuit (trim bench).
2. Amplifier mirrors at 3/30 and 6/30 and a 16/16 pair, Q1 of nine units, 12.5 to 14.0 mV on the
   scratch bench above. Longer mirrors alone did little because at 10 to 20 nA the hv devices stay
   near weak inversion, and shorter ones lost the pair's headroom (doc/failures.rst).
3. 5 to 10 MOhm of rhigh in the source of every mirror device and the core's sources at W/L 1/80,
   8.7 mV on the scratch bench, 8.12 mV over 30 samples of the whole circuit with every block as
   a schematic, and 7.47 mV in the clean-clone CI run on commit 7559f47, with error_amp
   extracted. The npn array was then the largest share.
4. Q1 of 25 and Q8 of 200 units for the tempco over mismatch (doc/tempco_mismatch.rst):
   7.79 mV over the 30 samples in the clean-clone CI run on commit 79fd202, with both drawn
   blocks extracted, against 9.20 mV on commit 6ce7778 with nine and 72 units.

The clean-clone CI run on commit 7cf3510, after the buffer's input pair moved into a well on its
tail, the handover gained the devices of its new fast-drop detector and the solver moved to KLU
with 1 TOhm from every node, gives 8.01 mV over the same 30 seeds, just above the 8 mV budget. A
trim run of the 30 samples with the pair's well back on VDD gave 8.00 mV, so the pair is not the
cause. With 30 samples the sigma itself is known to about 13%, and the change is within that
spread. The figure of record is the CI run's.

Midscale sits at 603.4 to 605.5 mV at the three locked corners in the same CI run, so both ends
of the window are at least 47.1 mV away, 6.0 sigma of 7.79 mV. The own row trim_window_margin
holds that distance at 36 mV or more at every corner.
