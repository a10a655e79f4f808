Corners and crossings of the start-up
=====================================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we powered the whole
circuit up at crossings that the specification's ranges allow, besides the three locked corners.
Every run is one power-up of the schematic (all six blocks as transistors, estimated wire loads)
at midscale code with the VREF pin load, run with ngspice 45 outside CI from a scratch harness on
this 8-core machine on 2026-12-22, with the cells of this tree and the solver options of the
sign-off configuration (KLU, 1 TOhm from every node to ground). The figures come from the
project's own measurements in assra/measure.py: ready_us and overshoot as the startup rows define them, the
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
     - 276.5
     - 0.01%
     - 1
     - 0
     - 59.8, 17.8
     - 603.0
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 112.5
     - 0.06%
     - 1
     - 0
     - 59.8, 2.1
     - 603.0
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 450.3
     - 0.01%
     - 1
     - 0
     - 45.4, 8.8
     - 604.9
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 226.1
     - 0.01%
     - 1
     - 0
     - 45.4, 0.9
     - 604.9
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 147.4
     - 0.01%
     - 1
     - 0
     - 71.4, 15.4
     - 602.5
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 31.2
     - 0.36%
     - 1
     - 0
     - 49.7, 1.6
     - 602.5
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 us
     - 254.8
     - 0.01%
     - 1
     - 0
     - 45.8, 6.4
     - 612.2
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 ms
     - 110.4
     - 0.01%
     - 1
     - 0
     - 45.8, 1.3
     - 612.2
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 2.97 V, 70 C
     - 1 us
     - 248.7
     - 0.00%
     - 1
     - 0
     - 45.4, 10.8
     - 604.2
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 3.63 V, 70 C
     - 1 ms
     - 99.6
     - 0.42%
     - 1
     - 0
     - 59.1, 2.2
     - 602.8
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 218.1
     - 0.00%
     - 1
     - 0
     - 41.6, 7.4
     - 602.8
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 209.3
     - 0.01%
     - 1
     - 0
     - 40.9, 6.6
     - 602.8
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 332.8
     - 0.01%
     - 1
     - 0
     - 81.6, 26.9
     - 602.9
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 319.6
     - 0.01%
     - 1
     - 0
     - 80.3, 25.6
     - 603.0

Every crossing starts with one kick, never shows REF_OK high while VREF is outside 1%, and is
ready within the 500 us of the startup rows. The slowest is the locked slow_cold corner at 450 us,
because the kick parks the core there only after about 200 us and both handover delays are
longest.

An earlier version of this circuit counted two kicks at slow MOS with low rhigh on the 1 ms ramp.
The first was a 23 us pulse of the kick's enable while VDD passed 0.9 V, because STARTING lagged
the supply and RUN rose with it. STARTING's capacitor now goes to VDD, and the table shows one
kick there.

The supply current peaks at 41 to 82 uA for a few nanoseconds at the logic edges of the handover
and the kick, and spends 1 to 27 us above 5 uA in a power-up. It settles at 0.60 to 1.47 uA.

Before this design the same kind of run found a second kick at tt and at slow MOS with low rhigh,
REF_OK high with VREF 24% low at fast MOS with high rhigh on the 1 ms ramp, and a transient that
stopped at Q1 at fast MOS with high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the psrr, loop, tempco and ladder benches, and any crossing with
mismatch.
