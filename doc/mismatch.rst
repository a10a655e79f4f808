Pre-trim spread
===============

The trim window only helps a die whose midscale VREF lies between 556.3 and 654.9 mV, so the
spread before trim sets the yield. VREF is the ladder's resistance times the core's output current,
and any offset between VA and VB reaches VREF about six times over (R_ladder/R1), which is why the
error amplifier's matching matters as much as the npn's.

Contributions
-------------

We found the share of each device group by sampling the kit's mismatch with mm_ok=0 on every
instance outside the group. The runs were a scratch bench of the core and the error amplifier with
the ladder as one rhigh load and the kick as a current pulse, 24 seeds per group at tt, on an
earlier variant of the amplifier with 10 MOhm of mirror degeneration and a half-copy tail (the
cell carries 5 MOhm, which the same bench put within 0.5 mV of it, and a quarter-copy tail with
one keep-alive unit). They were run outside CI, are not a recorded target, and were not repeated
on the final cells.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at VTAP (mV)
   * - npn, Q1 of 9 and Q8 of 72 units
     - 6.6
   * - amplifier input pair, 16/16
     - 3.3
   * - core PMOS sources, W/L 1/80
     - 3.1
   * - R1 and R2
     - 1.9
   * - amplifier mirrors, 6/30 and 4/30 with degeneration
     - 1.5
   * - all together
     - 8.7

The buffer's offset and the ladder's units were not in that bench. The vref_pretrim_spread row
over 30 samples of the whole circuit is the figure of record.

Attempts
--------

The plan's budget is 8 mV sigma. These are the three recorded attempts.

1. First landing, with Q1 of four units and the amplifier's pair and loads of 80 and 100 um2 in
   weak inversion, 15.6 mV over 30 samples of the whole circuit (trim bench).
2. Amplifier mirrors at 3/30 and 6/30 and a 16/16 pair, Q1 of nine units, 12.5 to 14.0 mV on the
   scratch bench above. Longer mirrors alone did little because at 10 to 20 nA the hv devices stay
   near weak inversion, and shorter ones lost the pair's headroom (doc/failures.rst).
3. 5 to 10 MOhm of rhigh in the source of every mirror device and the core's sources at W/L 1/80,
   8.7 mV on the scratch bench, 8.12 mV over 30 samples of the whole circuit with every block as
   a schematic, and 7.47 mV in the clean-clone CI run on commit 7559f47, with error_amp
   extracted. The npn array is now the largest share, and Q1 is already at the nine units that
   the plan allows.

The clean-clone CI run on commit 7cf3510, after the buffer's input pair moved into a well on its
tail, the handover gained the devices of its new fast-drop detector and the solver moved to KLU
with 1 TOhm from every node, gives 8.01 mV over the same 30 seeds, just above the 8 mV budget. A
trim run of the 30 samples with the pair's well back on VDD gave 8.00 mV, so the pair is not the
cause. With 30 samples the sigma itself is known to about 13%, and the change is within that
spread. The figure of record is the CI run's.

Midscale sits near 603 mV at every locked corner (602.6 to 604.9 mV in the start-up runs of
doc/crossings.rst), so both ends of the window are at least 46 mV away, 5.8 sigma of 8.01 mV.
The own row trim_window_margin holds that distance at 36 mV or more at every corner.
