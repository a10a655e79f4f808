Brown-out
=========

`make brownout` powers the macro up, dips the supply to 1.2 V for 200 us at 1.2 ms and to 0 V for
10 us at 2.4 ms, both with 1 us edges, then lets the supply droop to the lowest rail of 2.97 V in
10 us at 3.6 ms, holds it for 100 us and brings it back in 10 us, and runs to 4 ms at each locked
corner, with the code pins following the rail. benches/brownout_post.py measures each part from
the moment the supply starts back up: the start-up figures as the startup rows define them, the
kicks, and the time REF_OK is high while VREF is outside 1% of its final value over the whole part.

The run recorded here took 2 minutes 56 s on this 8-core machine on 2026-12-22 (three corners in
parallel), with bandgap_core and error_amp extracted, the other blocks as schematics, and the KLU
solver of the sign-off configuration with a 0.25 us step limit.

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
     - 280.97
     - 0.019%
     - 1
     - 0
   * - tt
     - 1.2 V dip
     - 187.82
     - 0.017%
     - 0
     - 0
   * - tt
     - 0 V dip
     - 230.12
     - 0.018%
     - 1
     - 0
   * - tt
     - droop to 2.97 V
     - REF_OK blanked
     - 0.006%
     - 0
     - 0.09
   * - slow_cold
     - power-up
     - 457.85
     - 0.012%
     - 1
     - 0
   * - slow_cold
     - 1.2 V dip
     - 315.19
     - 0.012%
     - 0
     - 0
   * - slow_cold
     - 0 V dip
     - 366.55
     - 0.012%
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
     - 149.91
     - 0.003%
     - 1
     - 0
   * - fast_hot
     - 1.2 V dip
     - 100.8
     - 0.023%
     - 0
     - 0
   * - fast_hot
     - 0 V dip
     - 127.99
     - 0.003%
     - 1
     - 0
   * - fast_hot
     - droop to 2.97 V
     - REF_OK blanked
     - 0.252%
     - 0
     - 0.1

In the 1.2 V dip the core keeps running at a reduced current, so CORE_OK stays high and no kick
is needed. The supply monitor compares a quarter of VDD with VPRE, which the pre-reference still
holds at 1.2 V, and its capacitive divider reads the dip within a few microseconds, so the handover
is reset and VSEL returns to VPRE. The fast-drop detector has already pulled REF_OK low on the
edge. After both dips the handover runs its whole sequence again, so REF_OK returns only after
both delays, and the 0 V dip restarts the core with exactly one kick.

On the droop the fast-drop detector now blanks REF_OK and restarts its second delay, and VSEL
stays on VTAP, so the part's ready figure is the whole part (REF_OK rises twice in it) and stands
as "REF_OK blanked" above. The blank comes about 0.1 us too late at tt and fast_hot: VREF leaves its
band about 1.4 us into the droop, when the supply has fallen by only 100 mV, and the detector's
excess builds more slowly than that on a 66 mV/us slope. That is the macro's supply rejection near
30 kHz, and before the detector was reworked the same droop left REF_OK high for 36.9 us at tt and
39.5 us at fast_hot with VREF out by 1.5 and 2.4%. At slow_cold the rail is already 2.97 V, so there
is no droop to measure. The miss stands in signoff/pending.
