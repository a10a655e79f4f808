Brown-out
=========

`make brownout` powers the macro up, dips the supply to 1.2 V for 200 us at 1.2 ms and to 0 V for
10 us at 2.4 ms, both with 1 us edges, then lets the supply droop to the lowest rail of 2.97 V in
10 us at 3.6 ms, holds it for 100 us and brings it back in 10 us, and runs to 4 ms at each locked
corner, with the code pins following the rail. benches/brownout_post.py measures each part from
the moment the supply starts back up: the start-up figures as the startup rows define them, the
kicks, and the time REF_OK is high while VREF is outside 1% of its final value over the whole part.

The run recorded here was made on this 8-core machine on 2026-12-23 on commit 443d273, with every
block extracted (capacitance only) and the sign-off configuration's solver options, three corners
in parallel beside make yield (6.8 minutes in all). On the droop the ready figure is the whole
part, because the fast-drop detector blanks REF_OK and restarts its second delay while VSEL stays
on VTAP; at slow_cold the rail is already 2.97 V, so there is no droop to measure.

.. list-table::
   :header-rows: 1

   * - corner
     - part
     - ready (us)
     - overshoot
     - kicks
     - REF_OK invalid (us)
   * - tt
     - power-up
     - 303.96
     - 0.085%
     - 1
     - 0
   * - tt
     - 1.2 V dip
     - 201.69
     - 0.248%
     - 0
     - 0
   * - tt
     - 0 V dip
     - 247.26
     - 0.081%
     - 1
     - 0
   * - tt
     - droop to 2.97 V
     - 290.00
     - 0.119%
     - 0
     - 0
   * - slow_cold
     - power-up
     - 491.70
     - 0.163%
     - 1
     - 0
   * - slow_cold
     - 1.2 V dip
     - 337.37
     - 0.218%
     - 0
     - 0
   * - slow_cold
     - 0 V dip
     - 390.87
     - 0.158%
     - 1
     - 0
   * - slow_cold
     - droop to 2.97 V
     - none
     - 0%
     - 0
     - 0
   * - fast_hot
     - power-up
     - 164.48
     - 0.029%
     - 1
     - 0
   * - fast_hot
     - 1.2 V dip
     - 108.58
     - 0.357%
     - 0
     - 0.57
   * - fast_hot
     - 0 V dip
     - 138.61
     - 0.028%
     - 1
     - 0
   * - fast_hot
     - droop to 2.97 V
     - 290.00
     - 0.328%
     - 0
     - 0

Each 0 V dip restarts the core with exactly one kick, and the 1.2 V dip needs none. REF_OK stays
low while VREF is outside 1% in every part but one: at fast_hot, 48 us into the 1.2 V dip, REF_OK
rises to 0.65 to 0.86 V for 0.57 us while VDD is 1.2 V and VREF 453 mV, above the instantaneous
VDD/2 that the bench judges against. With the pre-reference, ladder, handover and buffer as
schematics it stayed low (earlier run below). The pulse has not been traced to a node yet; no row
bounds the brown-out bench. The earlier run below, with the pre-reference, ladder,
handover and buffer as schematics, is kept for comparison.

Earlier tree
------------

The run recorded here took about 2.5 minutes on this 8-core machine on 2026-12-22 (three corners
in parallel), on commit f1a48dc with the handover's VTAP filter, with bandgap_core and error_amp
extracted, the other blocks as schematics, and the KLU solver of the sign-off configuration with a
0.25 us step limit.

.. list-table::
   :header-rows: 1

   * - corner
     - part
     - ready (us)
     - overshoot
     - kicks
     - REF_OK invalid (us)
   * - tt
     - power-up
     - 286.76
     - 0%
     - 1
     - 0
   * - tt
     - 1.2 V dip
     - 189.85
     - 0.101%
     - 0
     - 0
   * - tt
     - 0 V dip
     - 232.28
     - 0%
     - 1
     - 0
   * - tt
     - droop to 2.97 V
     - REF_OK blanked
     - 0.08%
     - 0
     - 0
   * - slow_cold
     - power-up
     - 463.22
     - 0%
     - 1
     - 0
   * - slow_cold
     - 1.2 V dip
     - 316.69
     - 0.047%
     - 0
     - 0
   * - slow_cold
     - 0 V dip
     - 368.18
     - 0%
     - 1
     - 0
   * - slow_cold
     - droop to 2.97 V
     - none
     - 0%
     - 0
     - 0
   * - fast_hot
     - power-up
     - 155
     - 0%
     - 1
     - 0
   * - fast_hot
     - 1.2 V dip
     - 102.42
     - 0.138%
     - 0
     - 0
   * - fast_hot
     - 0 V dip
     - 130.33
     - 0%
     - 1
     - 0
   * - fast_hot
     - droop to 2.97 V
     - REF_OK blanked
     - 0.226%
     - 0
     - 0

In the 1.2 V dip the core keeps running at a reduced current, so CORE_OK stays high and no kick
is needed. The supply monitor compares a quarter of VDD with VPRE, which the pre-reference still
holds at 1.2 V, and its capacitive divider reads the dip within a few microseconds, so the handover
is reset and VSEL returns to VPRE. The fast-drop detector has already pulled REF_OK low on the
edge. After both dips the handover runs its whole sequence again, so REF_OK returns only after
both delays, and the 0 V dip restarts the core with exactly one kick.

On the droop the fast-drop detector blanks REF_OK and restarts its second delay, and VSEL stays
on VTAP, so the part's ready figure is the whole part (REF_OK rises twice in it) and stands as
"REF_OK blanked" above. The buffer now takes VTAP through the handover's 75 us low pass, so REF_OK
is never high while VREF is outside 1%. Before the filter VREF left its band about 1.4 us into the
droop and the blank came 0.09 us (tt) and 0.10 us (fast_hot) too late, and before the detector was
reworked the same droop left REF_OK high for 36.9 and 39.5 us. At slow_cold the rail is already
2.97 V, so there is no droop to measure.
