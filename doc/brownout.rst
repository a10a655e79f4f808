Brown-out
=========

`make brownout` powers the macro up, dips the supply to 1.2 V for 200 us at 1.2 ms and to 0 V for
10 us at 2.4 ms, both with 1 us edges, then lets the supply droop to the lowest rail of 2.97 V in
10 us at 3.6 ms, holds it for 100 us and brings it back in 10 us, and runs to 4 ms at each locked
corner, with the code pins following the rail. benches/brownout_post.py measures each part from
the moment the supply starts back up: the start-up figures as the startup rows define them, the
kicks, and the time REF_OK is high while VREF is outside 1% of its final value over the whole part.

The run recorded here took 5 minutes on this 8-core machine on 2026-12-22, with error_amp
extracted and the other blocks as schematics, and the KLU solver of the sign-off configuration.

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
     - 276.63
     - 0.015%
     - 1
     - 0
   * - tt
     - 1.2 V dip
     - 173.8
     - 0.012%
     - 0
     - 0
   * - tt
     - 0 V dip
     - 226.3
     - 0.015%
     - 1
     - 0
   * - tt
     - droop to 2.97 V
     - 23.69
     - 1.545%
     - 0
     - 36.86
   * - slow_cold
     - power-up
     - 451.3
     - 0.009%
     - 1
     - 0
   * - slow_cold
     - 1.2 V dip
     - 287.06
     - 0.009%
     - 0
     - 0
   * - slow_cold
     - 0 V dip
     - 358.82
     - 0.009%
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
     - 147.28
     - 0.005%
     - 1
     - 0
   * - fast_hot
     - 1.2 V dip
     - 88.69
     - 0.053%
     - 0
     - 0
   * - fast_hot
     - 0 V dip
     - 125.93
     - 0.005%
     - 1
     - 0
   * - fast_hot
     - droop to 2.97 V
     - 21.26
     - 2.413%
     - 0
     - 39.46

In the 1.2 V dip the core keeps running at a reduced current, so CORE_OK stays high and no kick
is needed, while the fast-drop detector and the supply monitor hold the handover reset. After
both dips the handover runs its whole sequence again, so REF_OK returns only after both delays,
and the 0 V dip restarts the core with exactly one kick. On every 1 us falling edge REF_OK is low
before VREF leaves its band. Schematic scratch runs of the edges alone, outside CI with a 0.1 us
step, put REF_OK's fall 85 to 137 ns into the edge and VREF's exit from the band 179 to 385 ns
into it, over the three corners and both dips.

The droop is missed. A supply that falls from the rail to 2.97 V in 10 us is inside the operating
range and too slow for the fast-drop detector (its lagging copy follows in 2.5 us), so REF_OK stays
high, but VREF moves out of its band on the way down and overshoots on the way back up, by 1.5%
at tt and 2.4% at fast_hot. That is the macro's supply rejection near 30 kHz, not its handover.
At slow_cold the rail is already 2.97 V, so there is no droop to measure. The miss stands in
signoff/pending.
