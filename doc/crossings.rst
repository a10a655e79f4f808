Corners and crossings of the start-up
=====================================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we powered the whole
circuit up at crossings that the specification's ranges allow, besides the three locked corners.
Every run is one power-up of the schematic (all six blocks as transistors, estimated wire loads)
at midscale code with the VREF pin load, run with ngspice 45 outside CI from a scratch harness on
the design machine (8 cores) on 2026-12-22. The figures were computed with the project's own
measurements in assra/measure.py: ready_us and overshoot as the startup rows define them, the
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
     - 257.4
     - 0.13%
     - 1
     - 0
     - 55.7, 6.0
     - 603.0
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 435.9
     - 0.03%
     - 1
     - 0
     - 43.1, 1.8
     - 604.9
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 28.1
     - 0.30%
     - 1
     - 0
     - 43.1, 0.4
     - 604.9
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 140.7
     - 0.16%
     - 1
     - 0
     - 65.5, 4.1
     - 602.5
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.70%
     - 1
     - 0
     - 31.1, 0.3
     - 602.5
   * - ss (slow MOS, low rhigh)
     - bcs, typ, wcs
     - 2.97 V, 0 C
     - 1 us
     - 248.1
     - 0.02%
     - 1
     - 0
     - 43.1, 1.8
     - 612.1
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 2.97 V, 70 C
     - 1 us
     - 234.3
     - 0.60%
     - 1
     - 0
     - 42.2, 2.5
     - 604.3
   * - ff (fast MOS, high rhigh)
     - wcs, typ, wcs
     - 3.63 V, 70 C
     - 1 ms
     - 10.7
     - 0.92%
     - 1
     - 0
     - 32.1, 0.2
     - 602.8
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 206.3
     - 0.19%
     - 1
     - 0
     - 38.7, 2.0
     - 602.9
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 199.3
     - 0.19%
     - 1
     - 0
     - 38.3, 1.9
     - 602.9
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 311.6
     - 0.13%
     - 1
     - 0
     - 75.5, 5.6
     - 602.8
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 298.3
     - 0.10%
     - 1
     - 0
     - 74.8, 5.5
     - 602.9

Every crossing starts with one kick and never shows REF_OK high while VREF is outside 1%. The
slowest is the locked slow_cold corner, where the kick parks the core only after about 200 us and
REF_OK comes 436 us after the supply crosses 2.97 V, 64 us inside the limit.

Before this design the same kind of run found a second kick at tt and at slow MOS with low rhigh,
REF_OK high with VREF 24% low at fast MOS with high rhigh on the 1 ms ramp, and a transient that
stopped at Q1 at fast MOS with high rhigh at 2.97 V (the failures are in doc/failures.rst).

Not run: the slow MOS with low rhigh crossing on the 1 ms ramp finished too late for this table,
the crossings of the psrr, loop, tempco and ladder benches, and any crossing with mismatch.
