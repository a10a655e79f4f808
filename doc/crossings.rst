Corners and crossings of the start-up
=====================================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we powered the whole
circuit up at crossings that the specification's ranges allow, besides the three locked corners.
Every run is one power-up of the schematic (all six blocks as transistors, estimated wire loads)
at midscale code with the VREF pin load, run with ngspice 45 outside CI from a scratch harness on
this 8-core machine on 2026-12-22, with the cells of this tree. The figures come from the project's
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
     - 274.2
     - 0.01%
     - 1
     - 0
     - 59.6, 18.3
     - 603.1
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 118.6
     - 0.06%
     - 1
     - 0
     - 59.6, 2.2
     - 603.1
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 446.8
     - 0.00%
     - 1
     - 0
     - 45.3, 8.4
     - 604.9
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 232.8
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
     - 71.2, 14.7
     - 602.6
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 37.4
     - 0.51%
     - 1
     - 0
     - 50.4, 1.6
     - 602.6
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 us
     - 252.1
     - 0.00%
     - 1
     - 0
     - 45.6, 6.2
     - 612.1
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 ms
     - 115.6
     - 0.00%
     - 1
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
     - 106.9
     - 0.66%
     - 1
     - 0
     - 60.1, 2.4
     - 603.0
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 215.9
     - 0.00%
     - 1
     - 0
     - 41.5, 7.0
     - 602.9
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 207.2
     - 0.01%
     - 1
     - 0
     - 40.9, 6.8
     - 602.9
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 330.6
     - 0.01%
     - 1
     - 0
     - 81.4, 26.0
     - 602.9
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 317.5
     - 0.01%
     - 1
     - 0
     - 80.2, 25.7
     - 603.0

Every crossing starts with one kick, never shows REF_OK high while VREF is outside 1%, and is
ready within the 500 us of the startup rows. The slowest is the locked slow_cold corner at 447 us,
because the kick parks the core there only after about 200 us and both handover delays are
longest.

An earlier version of this circuit counted two kicks at slow MOS with low rhigh on the 1 ms ramp.
The first was a 23 us pulse of the kick's enable while VDD passed 0.9 V, because STARTING lagged
the supply and RUN rose with it. STARTING's capacitor now goes to VDD, and the table shows one
kick there.

The supply current peaks at 41 to 81 uA for a few nanoseconds at the logic edges of the handover
and the kick, and spends 1 to 26 us above 5 uA in a power-up. It settles at 0.59 to 1.43 uA.

Before this design the same kind of run found a second kick at tt and at slow MOS with low rhigh,
REF_OK high with VREF 24% low at fast MOS with high rhigh on the 1 ms ramp, and a transient that
stopped at Q1 at fast MOS with high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the psrr, loop, tempco and ladder benches, and any crossing with
mismatch.
