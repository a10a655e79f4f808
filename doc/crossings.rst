Corners and crossings
=====================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we ran the whole
circuit at crossings that the specification's ranges allow, besides the three locked corners.
Every run uses the cells of this tree with bandgap_core and error_amp extracted from their layouts
(capacitance only) and the other blocks as schematics with estimated wire loads, at midscale code
with the VREF pin load, and the solver options of the sign-off configuration (KLU, 1 TOhm from
every node to ground). They were made with `signoff sim` on a scratch configuration that adds the
crossings as corners to signoff/assra.toml, outside CI, on this 8-core machine on 2026-12-22: the
startup and steps benches at all ten corners in one run of 3 minutes 51 s on eight cores. The
figures are the benches' own, from assra/measure.py.

Power-up
--------

ready_us and the overshoot are as the startup rows define them. The two VREF columns are the
highest VREF between VDD crossing 2.97 V and REF_OK's rise (own row startup_hold_level, at most
660 mV) and the highest VREF of the whole run.

.. list-table::
   :header-rows: 1

   * - MOS
     - passives
     - VDD, temp
     - ramp
     - ready (us)
     - overshoot
     - kicks
     - REF_OK invalid (us)
     - IDD peak (uA), time above 5 uA (us)
     - VREF before REF_OK, highest (mV)
     - VREF, highest (mV)
     - VREF final (mV)
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 us
     - 280.96
     - 0.019%
     - 1
     - 0
     - 59.01, 21.1
     - 611.98
     - 611.98
     - 602.91
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 0
     - 0.121%
     - 1
     - 0
     - 42.9, 0.6
     - 603.54
     - 610.2
     - 602.91
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 457.83
     - 0.012%
     - 1
     - 0
     - 44.52, 9.4
     - 608.38
     - 608.38
     - 604.84
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 60.19
     - 0.059%
     - 1
     - 0
     - 44.53, 0.6
     - 605.73
     - 608.66
     - 604.84
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 149.9
     - 0.003%
     - 1
     - 0
     - 71, 19.6
     - 643.67
     - 643.67
     - 602.32
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.275%
     - 1
     - 0
     - 38.61, 0.9
     - 603.84
     - 779.99
     - 602.32
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 us
     - 259.81
     - 0.01%
     - 1
     - 0
     - 45, 7.5
     - 646.38
     - 646.38
     - 611.92
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 ms
     - 0
     - 0.08%
     - 1
     - 0
     - 43.58, 0.8
     - 612.15
     - 735.88
     - 611.92
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 us
     - 253.05
     - 0.006%
     - 1
     - 0
     - 44.94, 12.5
     - 609.01
     - 609.01
     - 604.08
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.121%
     - 1
     - 0
     - 34.78, 0.2
     - 604.43
     - 652.74
     - 604.08
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 us
     - 257.5
     - 0.005%
     - 1
     - 0
     - 70.88, 30.2
     - 610.28
     - 610.28
     - 602.76
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.312%
     - 1
     - 0
     - 38.72, 0.3
     - 604.51
     - 607.16
     - 602.76
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 222.27
     - 0.002%
     - 1
     - 0
     - 41.12, 8.5
     - 641.25
     - 641.25
     - 602.63
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.082%
     - 1
     - 0
     - 38.1, 0.4
     - 602.86
     - 834.61
     - 602.63
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 213.45
     - 0.002%
     - 1
     - 0
     - 40.49, 8.1
     - 616.46
     - 616.46
     - 602.66
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.077%
     - 1
     - 0
     - 33.21, 0.4
     - 602.91
     - 678.46
     - 602.66
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 337.25
     - 0.013%
     - 1
     - 0
     - 80.62, 32.9
     - 613.36
     - 613.36
     - 602.8
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 27.98
     - 0.212%
     - 1
     - 0
     - 54.54, 1.4
     - 604.05
     - 609.3
     - 602.8
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 324.07
     - 0.011%
     - 1
     - 0
     - 79.31, 32.4
     - 609.17
     - 609.17
     - 602.9
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 0
     - 0.208%
     - 1
     - 0
     - 49.29, 1.0
     - 604.09
     - 606.47
     - 602.9

Every corner and crossing starts with one kick, never shows REF_OK high while VREF is outside 1%,
and is ready within the 500 us of the startup rows. The slowest is the locked slow_cold corner at
458 us on the 1 us ramp, because the kick parks the core there only after about 200 us and both
handover delays are longest. On the 1 ms ramp most corners are ready before the supply reaches
2.97 V, since the supply monitor reads good near 2.4 V.

VREF before REF_OK stays within 647 mV at every corner and crossing. Over the whole run it reaches
653 to 835 mV on the 1 ms ramp at five of the ten (fast_hot, slow MOS with low rhigh, and the
three crossings at 70 C and 2.97 V), each time while VDD is between 1.07 and 1.36 V: there the
handover's VPRE switch has too little gate drive to hold VSEL, whose input well in the buffer
pulls it up. The supply current peaks at 33 to 81 uA for a few nanoseconds at the
logic edges of the handover and the kick, and spends up to 33 us above 5 uA in a power-up.

Supply steps
------------

The steps bench (benches/steps.sp) runs the macro to 1 ms and then steps the supply in 1 us to
3.63 V, down to 2.97 V, up to 3.63 V, back to the corner's supply, and 150 mV toward 3.3 V and
back, 300 us apart. A step to the level the supply already has is void. Each cell gives the
largest deviation of VREF from its settled value and the time REF_OK stays low after the edge.

.. list-table::
   :header-rows: 1

   * - MOS
     - passives
     - VDD, temp
     - to 3.63 V
     - 3.63 to 2.97 V
     - 2.97 to 3.63 V
     - back
     - 150 mV down
     - 150 mV up
   * - tt
     - typ
     - 3.3 V, 27 C
     - 4.2%, 77
     - 13.0%, 64
     - 7.4%, 101
     - 5.6%, 64
     - 2.2%, 62
     - 2.1%, 71
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 7.8%, 163
     - 14.9%, 108
     - 7.9%, 163
     - 14.9%, 108
     - 2.3%, 105
     - 2.0%, 118
   * - ff
     - bcs
     - 3.63 V, 70 C
     - void
     - 11.2%, 32
     - 8.8%, 53
     - void
     - 2.3%, 30
     - 2.4%, 36
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 7.5%, 89
     - 12.1%, 58
     - 7.5%, 89
     - 12.1%, 58
     - 2.1%, 56
     - 2.0%, 64
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 7.6%, 96
     - 12.9%, 59
     - 7.6%, 96
     - 12.9%, 59
     - 2.2%, 56
     - 2.2%, 65
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - void
     - 12.9%, 59
     - 7.6%, 96
     - void
     - 2.3%, 57
     - 2.3%, 67
   * - sf
     - typ
     - 2.97 V, 70 C
     - 7.7%, 79
     - 11.6%, 51
     - 7.7%, 79
     - 11.6%, 51
     - 2.1%, 48
     - 2.1%, 56
   * - fs
     - typ
     - 2.97 V, 70 C
     - 7.9%, 76
     - 11.7%, 48
     - 7.9%, 76
     - 11.7%, 48
     - 2.1%, 46
     - 2.2%, 53
   * - sf
     - typ
     - 3.63 V, 0 C
     - void
     - 14.0%, 78
     - 7.0%, 120
     - void
     - 2.3%, 76
     - 2.2%, 86
   * - fs
     - typ
     - 3.63 V, 0 C
     - void
     - 14.1%, 74
     - 7.3%, 116
     - void
     - 2.3%, 72
     - 2.2%, 83

At every corner and crossing REF_OK is never high while VREF is outside 1% of its settled value
(steps_refok_valid), VSEL never leaves VTAP (steps_vsel_on_tap), and REF_OK is back within each
300 us window (steps_refok_back). REF_OK stays low 30 to 163 us after a step, the second delay
after the detectors release. The deviations themselves are the macro's supply rejection above
1 kHz.

Earlier findings
----------------

An earlier version of this circuit counted two kicks at slow MOS with low rhigh on the 1 ms ramp.
The first was a 23 us pulse of the kick's enable while VDD passed 0.9 V, because STARTING lagged
the supply and RUN rose with it. STARTING's capacitor now goes to VDD. Before that the same kind
of run found a second kick at tt and at slow MOS with low rhigh, REF_OK high with VREF 24% low at
fast MOS with high rhigh on the 1 ms ramp, and a transient that stopped at Q1 at fast MOS with
high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the psrr, loop, tempco, ladder, window and brown-out benches, and any
crossing with mismatch.
