Brown-out
=========

`make brownout` powers the macro up, dips the supply to 1.2 V for 200 us at 1.2 ms and to 0 V for
10 us at 2.4 ms, all with 1 us edges, and runs to 3.6 ms at each locked corner, with the code pins
following the rail. benches/brownout_post.py measures each part from the moment the supply starts
back up: the start-up figures as the startup rows define them, the kicks, and the time REF_OK is
high while VREF is outside 1% of its final value over the whole dip.

The run recorded here took 36 minutes on this 8-core machine on 2026-12-22, with bandgap_core and
error_amp extracted and the other blocks as schematics. It ran before the last change of the
pre-reference (the capacitor of STARTING moved from VSS to VDD), so the kick counts after the
0 V dip below are those of the earlier circuit.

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
     - 277.3
     - 0.01%
     - 1
     - 0
   * - tt
     - 1.2 V dip
     - 174.7
     - 0.01%
     - 0
     - 0.32
   * - tt
     - 0 V dip
     - 229.7
     - 0.01%
     - 2
     - 0.21
   * - slow_cold
     - power-up
     - 452.3
     - 0.00%
     - 1
     - 0
   * - slow_cold
     - 1.2 V dip
     - 291.4
     - 0.00%
     - 0
     - 0.43
   * - slow_cold
     - 0 V dip
     - 366.1
     - 0.00%
     - 2
     - 0.27
   * - fast_hot
     - power-up
     - 147.6
     - 0.00%
     - 1
     - 0
   * - fast_hot
     - 1.2 V dip
     - 90.3
     - 0.06%
     - 0
     - 0.18
   * - fast_hot
     - 0 V dip
     - 127.1
     - 0.00%
     - 1
     - 0.16

In the 1.2 V dip the core keeps running at a reduced current, so CORE_OK stays high and no kick
is needed, while the fast-drop detector and the supply monitor hold the handover reset. After
both dips the handover runs its whole sequence again, so REF_OK returns only after both delays.

Two aims are missed. On each falling edge REF_OK goes low 0.2 to 0.4 us after VREF has already
left its 1% band: a 1 us step of the supply moves VTAP through the PMOS sources' drain capacitance
faster than the detector, which needs the supply a PMOS threshold below its lagging copy. And
after the 0 V dip tt and slow_cold counted two kicks, the first a pulse of the kick's enable while
VDD passed 1.9 V on the way up, because STARTING lagged the fast rise. With the capacitor of
STARTING now tied to VDD, a schematic scratch run of the 0 V dip at tt and slow_cold counted one
kick, but the make target has not been run again on this circuit. Both stand in signoff/pending.
