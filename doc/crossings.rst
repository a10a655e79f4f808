Corners and crossings
=====================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we ran the whole
circuit at crossings that the specification's ranges allow, besides the three locked corners.
Every run uses the cells of this tree with bandgap_core and error_amp extracted from their layouts
(capacitance only) and the other blocks as schematics with estimated wire loads, at midscale code
with the VREF pin load, and the solver options of the sign-off configuration (KLU, 1 TOhm from
every node to ground). They were made with `signoff sim` on a scratch configuration that adds the
crossings as corners to signoff/assra.toml, outside CI, on this 8-core machine on 2026-12-22, on
commit f1a48dc (the handover with its VTAP filter), three corners at a time. The figures are the
benches' own, from assra/measure.py.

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
     - 286.74
     - 0%
     - 1
     - 0
     - 59.2, 22.3
     - 602.07
     - 602.83
     - 602.833
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 0
     - 0.102%
     - 1
     - 0
     - 42.96, 0.7
     - 603.45
     - 610.22
     - 602.833
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 463.21
     - 0%
     - 1
     - 0
     - 44.73, 10.1
     - 604.51
     - 604.73
     - 604.733
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 55.01
     - 0.011%
     - 1
     - 0
     - 44.73, 0.8
     - 604.73
     - 604.8
     - 604.733
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 154.99
     - 0%
     - 1
     - 0
     - 71.19, 19.8
     - 643.63
     - 643.63
     - 602.261
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.342%
     - 1
     - 0
     - 38.85, 0.9
     - 603.68
     - 779.91
     - 602.261
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 us
     - 262.33
     - 0%
     - 1
     - 0
     - 45.24, 8.1
     - 646.39
     - 646.39
     - 611.859
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 ms
     - 0
     - 0%
     - 1
     - 0
     - 43.95, 1.0
     - 611.78
     - 735.86
     - 611.859
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 us
     - 265.1
     - 0%
     - 1
     - 0
     - 45.06, 12.8
     - 600.61
     - 603.98
     - 603.984
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.105%
     - 1
     - 0
     - 34.89, 0.2
     - 604.28
     - 652.76
     - 603.984
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 us
     - 264.98
     - 0%
     - 1
     - 0
     - 70.98, 30.0
     - 599.92
     - 602.67
     - 602.673
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.303%
     - 1
     - 0
     - 38.71, 0.4
     - 604.47
     - 604.5
     - 602.673
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 231.56
     - 0%
     - 1
     - 0
     - 41.29, 8.4
     - 641.22
     - 641.22
     - 602.552
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.11%
     - 1
     - 0
     - 38.28, 0.5
     - 602.9
     - 834.55
     - 602.552
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 225.05
     - 0%
     - 1
     - 0
     - 40.64, 8.2
     - 612.85
     - 612.85
     - 602.585
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.011%
     - 1
     - 0
     - 33.33, 0.4
     - 602.62
     - 678.44
     - 602.585
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 340.05
     - 0%
     - 1
     - 0
     - 80.83, 32.6
     - 602.57
     - 602.72
     - 602.716
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 25.6
     - 0.233%
     - 1
     - 0
     - 54.38, 1.4
     - 604.15
     - 604.25
     - 602.716
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 326.56
     - 0%
     - 1
     - 0
     - 79.54, 32.0
     - 602.44
     - 602.81
     - 602.812
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 3.68
     - 0.171%
     - 1
     - 0
     - 50.07, 1.1
     - 603.16
     - 603.84
     - 602.812

Every corner and crossing starts with one kick, never shows REF_OK high while VREF is outside 1%,
and is ready within the 500 us of the startup rows. The slowest is the locked slow_cold corner at
463 us on the 1 us ramp, because the kick parks the core there only after about 200 us and both
handover delays are longest. The VTAP filter's 3 pF hang on VTAP through the power-up and cost
about 5 us there. On the 1 ms ramp most corners are ready before the supply reaches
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
     - 0.60%, 77
     - 1.03%, 64
     - 0.92%, 101
     - 0.46%, 64
     - 0.21%, 62
     - 0.33%, 71
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1.13%, 163
     - 1.00%, 108
     - 1.09%, 163
     - 1.00%, 108
     - 0.20%, 105
     - 0.37%, 118
   * - ff
     - bcs
     - 3.63 V, 70 C
     - void
     - 1.03%, 32
     - 0.86%, 53
     - void
     - 0.24%, 30
     - 0.32%, 36
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 0.83%, 89
     - 0.97%, 58
     - 0.83%, 89
     - 0.97%, 58
     - 0.17%, 56
     - 0.27%, 64
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1.01%, 96
     - 1.04%, 59
     - 0.98%, 96
     - 1.05%, 59
     - 0.19%, 56
     - 0.29%, 65
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - void
     - 1.08%, 59
     - 0.98%, 96
     - void
     - 0.22%, 57
     - 0.38%, 67
   * - sf
     - typ
     - 2.97 V, 70 C
     - 0.93%, 79
     - 0.99%, 51
     - 0.92%, 79
     - 0.99%, 51
     - 0.18%, 48
     - 0.28%, 56
   * - fs
     - typ
     - 2.97 V, 70 C
     - 0.91%, 76
     - 0.98%, 48
     - 0.90%, 76
     - 0.98%, 48
     - 0.18%, 46
     - 0.28%, 53
   * - sf
     - typ
     - 3.63 V, 0 C
     - void
     - 1.09%, 78
     - 0.96%, 120
     - void
     - 0.21%, 76
     - 0.39%, 86
   * - fs
     - typ
     - 3.63 V, 0 C
     - void
     - 1.10%, 74
     - 0.95%, 116
     - void
     - 0.21%, 72
     - 0.38%, 83

At every corner and crossing REF_OK is never high while VREF is outside 1% of its settled value
(steps_refok_valid), VSEL never leaves VTAP (steps_vsel_on_tap), and REF_OK is back within each
300 us window (steps_refok_back). REF_OK stays low 30 to 163 us after a step, the second delay
after the detectors release. The 150 mV steps move VREF by at most 0.39% (own rows
steps_150mv_down and steps_150mv_up, at most 1%), and steps across the whole range by up to 1.13%,
which the detectors' blanking covers. Before the VTAP filter the same steps moved VREF by 2.0 to
2.4% and 11 to 15%.

Supply rejection
----------------

The psrr bench at the same corners, from the running state at midscale. The last column is the
rejection at VTAP, ahead of the filter, which shows what the filter takes out at 10 kHz.

.. list-table::
   :header-rows: 1

   * - MOS
     - passives
     - VDD, temp
     - 100 Hz
     - 1 kHz
     - 10 kHz
     - VTAP at 10 kHz
   * - tt
     - typ
     - 3.3 V, 27 C
     - 57.9 dB
     - 56.1 dB
     - 48.1 dB
     - 37.1 dB
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 68.7 dB
     - 57.8 dB
     - 44.1 dB
     - 31.6 dB
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 48.8 dB
     - 49.0 dB
     - 50.7 dB
     - 43.7 dB
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 69.9 dB
     - 60.4 dB
     - 53.7 dB
     - 44.0 dB
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 62.2 dB
     - 57.6 dB
     - 45.1 dB
     - 33.1 dB
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 48.7 dB
     - 49.5 dB
     - 45.0 dB
     - 33.4 dB
   * - sf
     - typ
     - 2.97 V, 70 C
     - 63.2 dB
     - 59.4 dB
     - 48.2 dB
     - 37.8 dB
   * - fs
     - typ
     - 2.97 V, 70 C
     - 64.5 dB
     - 59.3 dB
     - 48.0 dB
     - 37.8 dB
   * - sf
     - typ
     - 3.63 V, 0 C
     - 52.8 dB
     - 52.8 dB
     - 48.3 dB
     - 37.1 dB
   * - fs
     - typ
     - 3.63 V, 0 C
     - 53.5 dB
     - 53.0 dB
     - 48.1 dB
     - 37.1 dB

Every corner and crossing holds at least 44 dB at 10 kHz (own row psrr_10khz, at least 40 dB).
Before the filter the locked corners gave 34.4, 28.3 and 41.0 dB there (tt, slow_cold,
fast_hot).

Earlier findings
----------------

An earlier version of this circuit counted two kicks at slow MOS with low rhigh on the 1 ms ramp.
The first was a 23 us pulse of the kick's enable while VDD passed 0.9 V, because STARTING lagged
the supply and RUN rose with it. STARTING's capacitor now goes to VDD. Before that the same kind
of run found a second kick at tt and at slow MOS with low rhigh, REF_OK high with VREF 24% low at
fast MOS with high rhigh on the 1 ms ramp, and a transient that stopped at Q1 at fast MOS with
high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the loop, tempco, ladder, window and brown-out benches, and any crossing
with mismatch.
