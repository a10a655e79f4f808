Corners and crossings of the start-up
=====================================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we powered the whole
circuit up at crossings that the specification's ranges allow, besides the three locked corners.
Every run is one power-up of the schematic (all six blocks as transistors, estimated wire loads)
at midscale code with the VREF pin load, run with ngspice 45 outside CI from a scratch harness on
this 8-core machine on 2026-12-22. The table's runs were made before the last two changes of the
circuit (the capacitor of STARTING tied to VDD, the supply monitor referred to IOUT), except
where a row says otherwise. The figures come from the project's
own measurements in assra/measure.py: ready_us and overshoot as the startup rows define them, the
number of kicks, refok_invalid_us, and the peak supply current with the time it spends above 5 uA.

.. list-table::
   :header-rows: 1

   * - MOS
     - rhigh, cap, npn
     - VDD, temp
     - ramp
     - ready (us)
     - overshoot
     - kicks
     - REF_OK invalid (us)
     - IDD peak (uA), time above 5 uA (us)
     - VREF (mV)
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 us
     - 274.1
     - 0.01%
     - 1
     - 0
     - 59.6, 18.3
     - 603.1
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 142.5
     - 0.02%
     - 1
     - 0
     - 59.7, 2.3
     - 603.1
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 446.8
     - 0.00%
     - 1
     - 0
     - 45.3, 8.6
     - 604.9
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 257.3
     - 0.00%
     - 1
     - 0
     - 45.3, 0.9
     - 604.9
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 145.9
     - 0.01%
     - 1
     - 0
     - 71.2, 14.6
     - 602.6
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 58.2
     - 0.49%
     - 1
     - 0
     - 53.3, 1.8
     - 602.6
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 us
     - 252.1
     - 0.00%
     - 1
     - 0
     - 45.6, 6.3
     - 612.1
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 ms
     - 141.0
     - 0.00%
     - 2
     - 0
     - 45.6, 1.3
     - 612.1
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 2.97 V, 70 C
     - 1 us
     - 246.6
     - 0.00%
     - 1
     - 0
     - 45.3, 10.7
     - 604.3
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 3.63 V, 70 C
     - 1 ms
     - 128.4
     - 0.63%
     - 1
     - 0
     - 63.2, 2.5
     - 603.0
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 215.9
     - 0.00%
     - 1
     - 0
     - 41.5, 7.2
     - 602.9
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 207.2
     - 0.01%
     - 1
     - 0
     - 40.9, 6.3
     - 602.9
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 330.6
     - 0.01%
     - 1
     - 0
     - 81.5, 26.2
     - 602.9
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 317.5
     - 0.01%
     - 1
     - 0
     - 80.2, 25.4
     - 603.0

Every crossing starts, never shows REF_OK high while VREF is outside 1%, and is ready within the
500 us of the startup rows. The slowest is the locked slow_cold corner at 447 us, because the kick
parks the core there only after about 200 us and both handover delays are longest.

One crossing counted two kicks: slow MOS with low rhigh at 0 C on the 1 ms ramp. The first was a
23 us pulse of the kick's enable while VDD passed 0.87 to 0.93 V, because STARTING lagged the
supply and RUN rose with it. With the capacitor of STARTING tied to VDD the same crossing counts
one kick, at 1.13 V (a run of the current pre-reference, before the supply monitor change).

The supply current peaks at 41 to 82 uA for a few nanoseconds at the logic edges of the handover
and the kick, and spends 1 to 26 us above 5 uA in a power-up. It settles at 0.59 to 1.43 uA.

Before this design the same kind of run found a second kick at tt and at slow MOS with low rhigh,
REF_OK high with VREF 24% low at fast MOS with high rhigh on the 1 ms ramp, and a transient that
stopped at Q1 at fast MOS with high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the psrr, loop, tempco and ladder benches, and any crossing with
mismatch.
