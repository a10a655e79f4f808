Corners and crossings
=====================

The start-up and the hand-over between the kick, the amplifier and the handover logic depend on
the MOS corner, the rhigh corner, the supply and the temperature at once, so we ran the whole
circuit at crossings that the specification's ranges allow, besides the three locked corners.

Every block drawn
-----------------

With every block drawn and extracted (capacitance only), the startup bench was run at the seven
crossings of the earlier runs below, on both ramps, with `signoff sim` on a scratch configuration
that adds them as corners to signoff/assra.toml, outside CI, on this 8-core machine on
2026-12-23 on commit 443d273 (run X2 of the datasheet). The crossings kept as rows of
signoff/crossings.toml and the three locked corners are from the clean-clone CI run (run S).

.. list-table::
   :header-rows: 1

   * - MOS and passives
     - VDD, temp
     - ramp
     - ready (us)
     - overshoot
     - kicks
     - REF_OK invalid (us)
     - IDD peak (uA), time above 5 uA (us)
     - VREF from the ramp's start to REF_OK, highest (mV)
     - VREF final (mV)
   * - ff, rhigh wcs, npn wcs
     - 2.97 V, 70 C
     - 1u
     - 280.8
     - 0.041%
     - 1
     - 0
     - 45.98, 16.995
     - 605.53
     - 607.29
   * - ff, rhigh wcs, npn wcs
     - 2.97 V, 70 C
     - 1m
     - 0.0
     - 0.378%
     - 1
     - 0
     - 37.39, 0.265
     - 610.68
     - 607.29
   * - ff, rhigh wcs, npn wcs
     - 3.63 V, 70 C
     - 1u
     - 280.2
     - 0.078%
     - 1
     - 0
     - 71.69, 36.912
     - 604.87
     - 605.9
   * - ff, rhigh wcs, npn wcs
     - 3.63 V, 70 C
     - 1m
     - 0.0
     - 0.61%
     - 1
     - 0
     - 41.33, 0.507
     - 610.37
     - 605.9
   * - fs
     - 2.97 V, 70 C
     - 1u
     - 238.7
     - 0%
     - 1
     - 0
     - 41.67, 11.043
     - 615.18
     - 606.92
   * - fs
     - 2.97 V, 70 C
     - 1m
     - 0.0
     - 0.212%
     - 1
     - 0
     - 35.72, 0.519
     - 615.85
     - 606.92
   * - fs
     - 3.63 V, 0 C
     - 1u
     - 346.7
     - 0.15%
     - 1
     - 0
     - 80.65, 41.629
     - 607.63
     - 606.13
   * - fs
     - 3.63 V, 0 C
     - 1m
     - 7.0
     - 0.355%
     - 1
     - 0
     - 52.27, 1.442
     - 607.91
     - 606.13
   * - sf
     - 2.97 V, 70 C
     - 1u
     - 245.7
     - 0.028%
     - 1
     - 0
     - 42.32, 11.208
     - 643.68
     - 606.88
   * - sf
     - 2.97 V, 70 C
     - 1m
     - 0.0
     - 0.339%
     - 1
     - 0
     - 40.81, 0.613
     - 644.34
     - 606.88
   * - sf
     - 3.63 V, 0 C
     - 1u
     - 362.3
     - 0.176%
     - 1
     - 0
     - 81.99, 41.382
     - 608.6
     - 606.03
   * - sf
     - 3.63 V, 0 C
     - 1m
     - 40.7
     - 0.484%
     - 1
     - 0
     - 58.41, 1.89
     - 610.9
     - 606.03
   * - ss, rhigh bcs, npn wcs
     - 2.97 V, 0 C
     - 1u
     - 278.8
     - 0.093%
     - 1
     - 0
     - 47.09, 10.101
     - 641.19
     - 616.88
   * - ss, rhigh bcs, npn wcs
     - 2.97 V, 0 C
     - 1m
     - 1.8
     - 0.173%
     - 1
     - 0
     - 47.1, 1.121
     - 658.3
     - 616.88

Every crossing starts with one kick, never shows REF_OK high while VREF is outside 1%, and is
ready within 362 us on the 1 us ramp (500 us in the startup rows; the locked slow_cold corner is
the slowest of all at 491.7 us in run S). VREF stays at most 658.3 mV from the start of the ramp
until REF_OK, the highest at slow MOS with low rhigh on the 1 ms ramp, where the pre-reference's
VPRE sits near 658 mV before the supply reaches 2.97 V; this crossing is also a row of
signoff/crossings.toml. The supply current peaks at up to 82 uA for a few nanoseconds at
logic edges and spends up to 42 us above 5 uA. The inner nodes of the locked corners' power-ups
(PG, CORE_OK, ISENSE, VA, VB, VSEL, VTAP, VPRE, REF_OK, the supply monitor and the supply current)
were plotted outside CI at tt and slow_cold on the 1 us ramp and at fast_hot on the 1 ms ramp:
one kick, no REF_OK pulse while VREF is wrong, and the supply monitor reading good from the first
volts while VPRE is still low, with one dip of about 5 us when VPRE settles, while CORE_OK still
holds REF_OK low. Supply steps and supply rejection were not run again at the crossings.

Earlier tree
------------

The sections below were run with bandgap_core and error_amp extracted from their layouts
(capacitance only) and the other blocks as schematics with estimated wire loads, at midscale code
with the VREF pin load, and the solver options of the sign-off configuration (KLU, 1 TOhm from
every node to ground). The crossings were run with `signoff sim` on a scratch configuration that
adds them as corners to signoff/assra.toml, outside CI, on this 8-core machine on 2026-12-22, on
commit e417504 (Q1 of 25 units, the centred slope, the shorter ladder and the buffer's output
stage of 21 units), all corners at once; the rows of the three locked corners are from the
clean-clone CI run on commit 13a0bab, whose cells are the same. The figures are the benches' own,
from assra/measure.py. The handover's PMOS switch that holds VSEL on VPRE at low supply came
after these runs.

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
     - 285
     - 0%
     - 1
     - 0
     - 59.14, 21.7
     - 603
     - 603.64
     - 603.641
   * - tt
     - typ
     - 3.3 V, 27 C
     - 1 ms
     - 0
     - 0.109%
     - 1
     - 0
     - 42.93, 0.6
     - 604.27
     - 638.5
     - 603.641
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 us
     - 460.37
     - 0%
     - 1
     - 0
     - 44.7, 10.2
     - 605.49
     - 605.65
     - 605.645
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1 ms
     - 54.66
     - 0.034%
     - 1
     - 0
     - 44.7, 0.6
     - 605.79
     - 605.85
     - 605.645
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 us
     - 154.38
     - 0%
     - 1
     - 0
     - 71.09, 19.4
     - 643.63
     - 643.63
     - 603.39
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.349%
     - 1
     - 0
     - 38.77, 0.8
     - 604.85
     - 777.92
     - 603.39
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 us
     - 260.44
     - 0%
     - 1
     - 0
     - 45.18, 8.0
     - 634.23
     - 634.23
     - 611.925
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 1 ms
     - 0
     - 0.015%
     - 1
     - 0
     - 43.53, 0.8
     - 612.02
     - 761.4
     - 611.925
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 us
     - 263.81
     - 0%
     - 1
     - 0
     - 44.99, 12.6
     - 602.65
     - 605.75
     - 605.754
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.106%
     - 1
     - 0
     - 34.81, 0.2
     - 606.03
     - 651.24
     - 605.754
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 us
     - 263.71
     - 0%
     - 1
     - 0
     - 70.93, 29.6
     - 601.81
     - 604.37
     - 604.373
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 1 ms
     - 0
     - 0.316%
     - 1
     - 0
     - 38.66, 0.3
     - 606.21
     - 606.28
     - 604.373
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 230.59
     - 0%
     - 1
     - 0
     - 41.22, 8.3
     - 641.2
     - 641.2
     - 604.039
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.106%
     - 1
     - 0
     - 38.2, 0.4
     - 604.36
     - 833.27
     - 604.039
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 us
     - 224.1
     - 0%
     - 1
     - 0
     - 40.6, 8.0
     - 612.78
     - 612.78
     - 604.073
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1 ms
     - 0
     - 0.011%
     - 1
     - 0
     - 33.25, 0.4
     - 604.11
     - 672.72
     - 604.073
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 338.64
     - 0.002%
     - 1
     - 0
     - 80.79, 32.7
     - 603.12
     - 603.19
     - 603.184
   * - sf
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 25.77
     - 0.24%
     - 1
     - 0
     - 54.37, 1.4
     - 604.71
     - 605.01
     - 603.184
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 us
     - 325.07
     - 0%
     - 1
     - 0
     - 79.53, 32.1
     - 603.03
     - 603.28
     - 603.284
   * - fs
     - typ
     - 3.63 V, 0 C
     - 1 ms
     - 0
     - 0.175%
     - 1
     - 0
     - 49.14, 1.1
     - 603.8
     - 604.34
     - 603.284

Every corner and crossing starts with one kick, never shows REF_OK high while VREF is outside 1%,
and is ready within the 500 us of the startup rows. The slowest is the locked slow_cold corner at
460 us on the 1 us ramp, because the kick parks the core there only after about 200 us and both
handover delays are longest. The VTAP filter's 3 pF hang on VTAP through the power-up and cost
about 5 us there. On the 1 ms ramp most corners are ready before the supply reaches
2.97 V, since the supply monitor reads good near 2.4 V.

VREF before REF_OK stays within 644 mV at every corner and crossing. Over the whole run it reaches
639 to 833 mV on the 1 ms ramp at six of the ten (tt, fast_hot, slow MOS with low rhigh, and the
three crossings at 70 C and 2.97 V), each time while VDD is near 1.1 to 1.4 V: there the
handover's VPRE switch has too little gate drive to hold VSEL, whose input well in the buffer
pulls it up. The supply current peaks at 33 to 81 uA for a few nanoseconds at the logic edges of
the handover and the kick, and spends up to 33 us above 5 uA in a power-up.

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
     - 0.71%, 77
     - 1.02%, 64
     - 1.09%, 101
     - 0.47%, 64
     - 0.22%, 62
     - 0.40%, 71
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 1.45%, 163
     - 1.28%, 108
     - 1.41%, 163
     - 1.28%, 108
     - 0.23%, 105
     - 0.52%, 118
   * - ff
     - bcs
     - 3.63 V, 70 C
     - void
     - 1.03%, 32
     - 0.94%, 53
     - void
     - 0.25%, 30
     - 0.36%, 36
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 0.95%, 89
     - 0.96%, 58
     - 0.94%, 89
     - 0.96%, 58
     - 0.18%, 56
     - 0.32%, 64
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 1.18%, 96
     - 1.03%, 59
     - 1.16%, 96
     - 1.04%, 59
     - 0.20%, 56
     - 0.37%, 65
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - void
     - 1.07%, 59
     - 1.15%, 96
     - void
     - 0.24%, 57
     - 0.46%, 67
   * - sf
     - typ
     - 2.97 V, 70 C
     - 1.05%, 79
     - 0.98%, 51
     - 1.04%, 79
     - 0.98%, 51
     - 0.19%, 48
     - 0.33%, 56
   * - fs
     - typ
     - 2.97 V, 70 C
     - 1.03%, 76
     - 0.98%, 48
     - 1.02%, 76
     - 0.98%, 48
     - 0.19%, 46
     - 0.33%, 53
   * - sf
     - typ
     - 3.63 V, 0 C
     - void
     - 1.07%, 78
     - 1.16%, 120
     - void
     - 0.23%, 76
     - 0.48%, 86
   * - fs
     - typ
     - 3.63 V, 0 C
     - void
     - 1.07%, 74
     - 1.15%, 116
     - void
     - 0.23%, 72
     - 0.47%, 83

At every corner and crossing REF_OK is never high while VREF is outside 1% of its settled value
(steps_refok_valid), VSEL never leaves VTAP (steps_vsel_on_tap), and REF_OK is back within each
300 us window (steps_refok_back). REF_OK stays low 30 to 163 us after a step, the second delay
after the detectors release. The 150 mV steps move VREF by at most 0.52% (own rows
steps_150mv_down and steps_150mv_up, at most 1%), and steps across the whole range by up to 1.45%
(slow_cold; 1.13% with the buffer's output stage at 27 units), which the detectors' blanking
covers. Before the VTAP filter the same steps moved VREF by 2.0 to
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
     - 57.5 dB
     - 56.1 dB
     - 47.7 dB
     - 36.8 dB
   * - ss
     - wcs
     - 2.97 V, 0 C
     - 68.5 dB
     - 58.1 dB
     - 43.5 dB
     - 31.4 dB
   * - ff
     - bcs
     - 3.63 V, 70 C
     - 48.3 dB
     - 48.6 dB
     - 50.2 dB
     - 43.1 dB
   * - ss (slow MOS, low rhigh)
     - rhigh bcs, cap typ, npn wcs
     - 2.97 V, 0 C
     - 69.7 dB
     - 60.8 dB
     - 53.1 dB
     - 43.3 dB
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 2.97 V, 70 C
     - 61.9 dB
     - 57.8 dB
     - 44.9 dB
     - 32.9 dB
   * - ff (fast MOS, high rhigh)
     - rhigh wcs, cap typ, npn wcs
     - 3.63 V, 70 C
     - 48.3 dB
     - 49.1 dB
     - 44.8 dB
     - 33.2 dB
   * - sf
     - typ
     - 2.97 V, 70 C
     - 62.8 dB
     - 59.6 dB
     - 48.0 dB
     - 37.5 dB
   * - fs
     - typ
     - 2.97 V, 70 C
     - 64.2 dB
     - 59.6 dB
     - 47.8 dB
     - 37.5 dB
   * - sf
     - typ
     - 3.63 V, 0 C
     - 52.4 dB
     - 52.5 dB
     - 47.7 dB
     - 36.6 dB
   * - fs
     - typ
     - 3.63 V, 0 C
     - 53.0 dB
     - 52.8 dB
     - 47.5 dB
     - 36.6 dB

Every corner and crossing holds at least 43.4 dB at 10 kHz (own row psrr_10khz, at least 40 dB).
Before the filter the locked corners gave 34.4, 28.3 and 41.0 dB there (tt, slow_cold,
fast_hot).

Temperature coefficient
-----------------------

The tempco bench trims at 27 C with the production procedure and sweeps the trimmed die from 0 to
70 C, so a corner's own temperature does not bear on it; its models and supply do. We crossed the
MOS corners with the rhigh and the npn13G2 corners both ways. The kit's npn corners scale Is by
1.26 (bcs) and 0.74 (wcs), which move VBE by about -6 and +8 mV at a given current. Runs: `signoff
sim` of the tempco bench on a scratch configuration that adds these corners to
signoff/assra.toml, outside CI, on this 8-core machine on 2026-12-22; "before" on commit 39a61c8
(Q1 of nine units, R1 of 400 um), "after" on commit e417504, the cells of the CI run. Both with
the drawn blocks extracted. Coefficient in ppm/C, with the slope (VREF at 70 C less VREF at 0 C,
over 70 C) in uV/C in brackets; code is the trimmed code after.

.. list-table::
   :header-rows: 1

   * - MOS
     - passives and npn
     - VDD
     - before
     - after
     - code
   * - ss
     - rhigh bcs, npn wcs
     - 2.97 V
     - 32.4 (+19.4)
     - 57.8 (+34.7)
     - 12
   * - ss
     - rhigh bcs, npn bcs
     - 2.97 V
     - 15.6 (-9.4)
     - 10.4 (+6.2)
     - 15
   * - ss
     - rhigh wcs, npn bcs
     - 2.97 V
     - 65.6 (-39.3)
     - 44.8 (-26.9)
     - 17
   * - ff
     - rhigh wcs, npn wcs
     - 3.63 V
     - 28.2 (-16.9)
     - 10.4 (-5.1)
     - 15
   * - ff
     - rhigh wcs, npn bcs
     - 3.63 V
     - 78.0 (-46.9)
     - 57.8 (-34.6)
     - 17
   * - ff
     - rhigh wcs, npn wcs
     - 2.97 V
     - 16.7 (-10.1)
     - 5.5 (+2.1)
     - 14
   * - ff
     - rhigh bcs, npn wcs
     - 3.63 V
     - 21.2 (+12.7)
     - 46.1 (+27.6)
     - 12
   * - sf
     - typ
     - 2.97 V
     - 22.5 (-13.5)
     - 3.7 (+0.4)
     - 15
   * - fs
     - typ
     - 2.97 V
     - 22.2 (-13.3)
     - 3.8 (+0.6)
     - 15
   * - sf
     - typ
     - 3.63 V
     - 33.2 (-19.9)
     - 11.6 (-6.3)
     - 15
   * - fs
     - typ
     - 3.63 V
     - 32.1 (-19.2)
     - 10.5 (-5.6)
     - 15

Where high rhigh meets the npn's high-Is corner, or low rhigh its low-Is corner, both shift VBE the
same way by an amount proportional to absolute temperature: the branch currents scale with
1/rhigh and VBE with ln(I/Is). The output trim scales that error with the rest and can't take it
out. The locked corners pair them so that the two shifts cancel (slow_cold: high rhigh and low
Is; fast_hot: low rhigh and high Is). Before, fast MOS with high rhigh and the high-Is npn read
78.0 ppm/C and slow MOS with high rhigh and the same npn 65.6 ppm/C. The array's growth and the
slope centred at tt (R1 of 373.3 um, doc/failures.rst) bring the two worst cases, that one and
its mirror (slow MOS, low rhigh, low-Is npn), to 57.8 ppm/C each. Those two and slow MOS with
high rhigh and the high-Is npn are rows of signoff/crossings.toml (tempco_crossings, at most
60 ppm/C), which CI runs. The MOS corner moves the slope by only about 7 uV/C between ss and ff
at the same passives.

Earlier findings
----------------

An earlier version of this circuit counted two kicks at slow MOS with low rhigh on the 1 ms ramp.
The first was a 23 us pulse of the kick's enable while VDD passed 0.9 V, because STARTING lagged
the supply and RUN rose with it. STARTING's capacitor now goes to VDD. Before that the same kind
of run found a second kick at tt and at slow MOS with low rhigh, REF_OK high with VREF 24% low at
fast MOS with high rhigh on the 1 ms ramp, and a transient that stopped at Q1 at fast MOS with
high rhigh at 2.97 V (doc/failures.rst).

Not run: the crossings of the loop, ladder, window and brown-out benches, and any crossing with
mismatch.
