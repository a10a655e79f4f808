# ASSRA

ASSRA is an always-on 600 mV reference macro in IHP SG13G2 for an optical transceiver. It runs from
the 3.3 V rail alone (2.97 to 3.63 V, 0 to 70 C) and keeps the loss-of-signal detector and the
wake-domain regulator alive while the SerDes is powered down. A threshold-voltage pre-reference comes
up first and holds VREF while a Banba bandgap core, closed by a subthreshold error amplifier, starts
from the pre-reference's kick. The core current flows into a 5-bit rhigh trim ladder, and the selected
tap is buffered to the pin. A handover comparator moves the buffer's input from the pre-reference to
the tap, waits for the buffer to settle, and only then raises REF_OK. Every MOS is sg13_hv.

```
 VDD ──┬───────────────┬────────────────┬─────────────────┐
  ┌────┴──────┐ KICK ┌──┴──────────┐ IOUT ┌─────────────┐  │
  │prereference├────►│ bandgap_core├─────►│ trim_ladder │◄─┼── TRIM[4:0]
  │ (VPRE,     │◄────┤Q1 x25,Q8x200│      └──────┬──────┘  │
  │  NBIAS,    │ISENSE└─┬───▲──────┘        VTAP │          │
  │  CORE_OK)  │     VA,VB│   │PG                ▼          │
  │            │     ┌────▼───┴──┐        ┌────────────┐    │   ┌────────┐
  │            │     │ error_amp │        │  handover  ├VSEL┼──►│ buffer ├──► VREF (2 pF, 10 MOhm)
  │            ├─────┴───────────┴───────►│ comparator,│    │   └────────┘
  │            ├─ VPRE, NBIAS, CORE_OK ──►│ delays,mux ├────┴──────────────► REF_OK
  └────────────┘                          └────────────┘
```

## Results

Every block is drawn (layout/CELL.py) and passes DRC and LVS in its own analog configuration, and
every row of `signoff/assra.toml` and `signoff/crossings.toml` simulates all six extracted
(capacitance only): bandgap_core from signoff's extraction less the 64 shorted dummy npn of its
array, which `make extracted` drops (assra/extraction.py), and the other five from signoff's own
extraction. cells/assra.spice is still the top, with estimated wire loads between the blocks,
until the top cell is drawn. The figures below are from the clean-clone `.ci/run` of 2026-12-23 on
commit 443d273 on this 8-core machine. It ended SIGNOFF OPEN on signoff/assra.toml: 28 of its 29
gating rows met, and model_agreement, missed at slow_cold, stands in signoff/pending with the
planted fault that needs it; the planted ladder fault was caught. signoff/crossings.toml and the
six blocks' configurations ended SIGNOFF PASS. The limit column is the specification's, or ours
for the rows marked "own". The rows judge the transistors, and model_agreement the fitted
Verilog-A model against them. Commit 314de09 adds a substrate tie strip beside the
pre-reference's long NMOS XNV. The clean-clone `.ci/run` of 2026-12-24 on commit 53a3c7a, which
has it, gave model_agreement 0.9986, 1.2507 and 0.7452 mV (tt, slow_cold, fast_hot), and every
other figure of the table below within one unit of its last printed digit, with the same
verdicts.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vref_trimmed (code) | at most 3 mV | 0.21 mV (14) | 0.83 mV (14) | 1.24 mV (13) |
| vref_trimmed_mismatch, 30 samples | at most 3 mV | 1.43 mV (sample 22) | | |
| vref_pretrim_spread (reported) | | 5.71 mV sigma | | |
| trim_window_margin (own) | at least 36 mV | 48.4 mV | 47.7 mV | 46.6 mV |
| trim_single_kick (own), also every sample | exactly 1 | 1 | 1 | 1 |
| tempco | at most 60 ppm/C | 5.1 ppm/C | 6.4 ppm/C | 4.4 ppm/C |
| tempco_mismatch (own), 30 samples | at most 60 ppm/C | 46.1 ppm/C (sample 23) | | |
| supply_current | at most 1.5 uA | 0.849 uA | | |
| supply_current_corners (own), corner's own temperature | at most 1.5 uA | 0.849 uA | 0.591 uA | 1.445 uA |
| psrr at 100 Hz | at least 40 dB | 57.2 dB | 65.6 dB | 48.2 dB |
| psrr_10khz (own) | at least 40 dB | 43.4 dB | 40.9 dB | 44.0 dB |
| phase_margin_bandgap | at least 50 deg | 60.1 deg | 57.7 deg | 64.3 deg |
| phase_margin_buffer | at least 50 deg | 76.5 deg | 73.1 deg | 76.4 deg |
| startup_time, nominal die, 1 us / 1 ms ramp | at most 500 us | 304 / 0 us | 492 / 78 us | 164 / 0 us |
| startup_overshoot, 1 us / 1 ms | at most 5% | 0.09 / 0.35% | 0.16 / 0.20% | 0.03 / 0.58% |
| startup_single_kick (own), both ramps | exactly 1 | 1 | 1 | 1 |
| startup_refok_valid (own), both ramps | 0 us | 0 | 0 | 0 |
| startup_hold_level (own), 1 us / 1 ms | at most 660 mV | 607 / 608 mV | 608 / 609 mV | 647 / 610 mV |
| startup_before_refok (own), 1 us / 1 ms | at most 660 mV | 607 / 610 mV | 608 / 609 mV | 647 / 641 mV |
| steps_refok_valid (own) | 0 us | 0 | 0 | 0 |
| steps_vsel_on_tap (own) | 0 us | 0 | 0 | 0 |
| steps_refok_back (own) | 0 steps | 0 | 0 | 0 |
| steps_150mv_down (own), pair starting 300 us after a full-range step | at most 1% | 0.40% | 0.51% | 0.35% |
| steps_150mv_up (own), pair starting 300 us after a full-range step | at most 1% | 0.46% | 0.57% | 0.41% |
| window_supply_threshold (own) | at most 2.90 V | 2.43 V | 2.45 V | 2.52 V |
| window_refok_ramp_down (own) | 0 us | 0 | 0 | 0 |
| trim_range | at least 8% | 8.06% | 8.06% | 8.05% |
| trim_step | at most 3.2 mV | 3.147 mV | 3.159 mV | 3.155 mV |
| model_agreement | at most 1 mV | 0.999 mV | 1.250 mV, missed | 0.745 mV |
| tempco_crossings (own, crossings.toml) | at most 60 ppm/C | fast MOS, high rhigh, low-VBE npn, 3.63 V: 56.7 ppm/C; slow MOS, low rhigh, high-VBE npn, 2.97 V: 56.6 ppm/C; slow MOS, high rhigh, low-VBE npn, 2.97 V: 43.8 ppm/C; sf, 2.97 V, 70 C: 3.6 ppm/C | | |
| startup_before_refok_crossings (own, crossings.toml), 1 us / 1 ms | at most 660 mV | fast MOS, high rhigh: 595 / 601 mV; slow MOS, low rhigh: 641 / 658 mV; slow MOS, high rhigh: 601 / 602 mV; sf, 2.97 V, 70 C: 644 / 644 mV | | |

A start-up time of 0 us means that REF_OK was set and VREF settled before the supply reached
2.97 V. The smallest margins are the nominal die's start-up time at slow_cold on the 1 us ramp
(8 us), VREF before REF_OK at slow MOS with low rhigh on the 1 ms ramp (1.7 mV), PSRR at 10 kHz
at slow_cold (0.9 dB), the tempco at two of the crossings (3.3 ppm/C) and the trim step
(0.041 mV at slow_cold). The stretch rows hold at every corner. The pre-trim sigma of 5.71 mV is
within the plan's 8 mV (7.79 mV with the pre-reference, ladder, handover and buffer as
schematics, commit 79fd202). The supply current at tt is 0.849 uA, and at each corner's own temperature 0.591 uA at
slow_cold and 1.445 uA at fast_hot. During a power-up it peaks at 41 to 72 uA for a few
nanoseconds at the logic edges and spends up to 27 us above 5 uA.

Drawing the blocks cost start-up time and supply rejection, which the layouts then won back in
part (doc/failures.rst). With the four newer blocks as schematics REF_OK came at 286, 461 and
154 us on the 1 us ramp (tt, slow_cold, fast_hot); each drawn block's wiring capacitance on the
handover's delay nodes and the pre-reference's logic adds some, and keeping the handover's NBIAS
away from PBIAS, which PSRR at 10 kHz needed, costs about 4 us at slow_cold. PSRR at 10 kHz fell
from 43.5 to 39.5 dB at slow_cold as the blocks were drawn and came back to 40.9 dB once the PMOS
gate biases of the pre-reference and handover and the error amplifier's OUT1 faced only VDD.

model_agreement misses at slow_cold. The transistor runs put VSEL 0.79 mV below VTAP there,
because the configuration's rshunt of 1 TOhm on every node draws about 45 pA through the VTAP
filter's 18 MOhm from the internal nodes of its drawn units and their kit models. The model does
not carry this solver aid, and a higher rshunt stopped the tempco bench's temperature sweep, so
the row stands in signoff/pending (doc/failures.rst).

Tempco over mismatch (row tempco_mismatch, doc/tempco_mismatch.rst): over the 30 samples at tt,
each after its own trim, the box-method coefficient has a mean of 20.8 ppm/C, a sigma of
13.6 ppm/C and a worst of 46.1 ppm/C at sample 23. Each drawn unit draws its own mismatch, so
these are other dies than those of the schematic blocks, which gave one sample at 89.6 ppm/C
(commit 79fd202). The error left is proportional to absolute temperature, mostly from the npn
array, and the 27 C output trim can't take it out; a die like that one, about one in 30 to 60,
would still miss the row. The shares by device group in doc/mismatch.rst are from the schematic
blocks and were not run again.

Before REF_OK the always-on consumers see VREF on the pre-reference. Since the handover's PMOS
switch holds VSEL on VPRE from the first volts of a ramp, with 2 pF and 10 MOhm on VREF, the
startup bench's load, VREF stays at most 647 mV from the start of the ramp until REF_OK at the
three corners and 658 mV at the kept crossings (rows startup_before_refok and
startup_before_refok_crossings). With a lighter load VREF rises higher before REF_OK, while the
buffer's bias comes up; at slow_cold on the 1 us ramp with nothing on VREF, REF_OK stayed low
throughout. Before that switch it reached 778 mV at fast_hot and 833 mV at sf, 2.97 V and 70 C on
the 1 ms ramp, while VDD was near 1.2 V.

Above about 5 kHz the bandgap loop no longer holds PG on VDD, and the core's sources carry the
supply's ripple into IOUT, which the ladder turns into ripple at VTAP. The buffer therefore takes
VTAP through a 75 us low pass in the handover, bypassed through the power-up. Supply rejection at
VREF, psrr bench in the same run (10 kHz is row psrr_10khz, and 1 kHz is printed by the same
bench):

| frequency | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 Hz | 57.2 dB | 65.6 dB | 48.2 dB |
| 1 kHz | 50.7 dB | 50.5 dB | 47.4 dB |
| 10 kHz | 43.4 dB | 40.9 dB | 44.0 dB |
| 10 kHz at VTAP, ahead of the filter | 36.0 dB | 30.0 dB | 41.9 dB |

Supply steps of 1 us inside the operating range (steps bench, same run) never leave REF_OK high
while VREF is outside 1% of its settled value, and VSEL stays on VTAP throughout. A fast drop or
rise blanks REF_OK and restarts its second delay, so REF_OK is low for 35 to 182 us after a step.
The largest VREF deviations are these, in percent of the settled VREF; only the 150 mV steps are
rows. The bench takes each step 300 us after the one before, so its pair of 150 mV steps starts
300 us after a full-range step, while VREF at slow_cold is still settling from that step. From a
settled supply a 150 mV step at slow_cold moves VREF further than the table gives.

| step | tt | slow_cold | fast_hot |
|---|---|---|---|
| corner's supply to 3.63 V | 0.95% | 2.10% | |
| 3.63 to 2.97 V | 1.78% | 2.68% | 1.42% |
| 2.97 to 3.63 V | 1.63% | 2.02% | 1.42% |
| 3.63 V back to the corner's supply | 0.85% | 2.69% | |
| 150 mV down, pair starting 300 us after a full-range step | 0.40% | 0.51% | 0.35% |
| 150 mV up, pair starting 300 us after a full-range step | 0.46% | 0.57% | 0.41% |

The whole-range steps were 1.0 to 1.5% with the four newer blocks as schematics (commit 79fd202).

The output noise at tt (noise bench, `make curves` on commit 13a0bab, schematic pre-reference,
ladder, handover and buffer) is 52.4 uV rms from 0.1 to 10 Hz as .noise integrates it, and 258 uV
rms from 10 Hz to 1 MHz by integrating the bench's density in a scratch script outside CI. The
density at 1 kHz is 2.74 uV/rtHz and at 10 kHz 0.69 uV/rtHz. The noise bench was not run again on
the drawn blocks.

The window bench (assra/window.py) scales the core's output source in its own copy of the
netlist until the untrimmed midscale sits 5 mV inside each end of the trim window (561.3 and
649.9 mV), trims both dies at 27 C (codes 29 and 1) and ramps the supply slowly at the corner's
temperature. The supply monitor then reads good from 2.43, 2.45 and 2.52 V and bad below 1.93,
1.82 and 2.14 V (tt, slow_cold, fast_hot), the same for both dies, since it compares a quarter of
VDD with VPRE. VTAP holds within 1% of its value down to 1.27 to 1.48 V. Start-up, supply steps
and supply rejection at crossings of MOS, rhigh, supply and temperature are in doc/crossings.rst,
and the brown-out bench in doc/brownout.rst.

The drawn blocks, from their own configurations in the same run (pictures in doc/, written by
`make pictures`; wiring capacitance is the sum of the extraction's coupling and ground
capacitors):

| block | area | wiring capacitance | row on the block alone (tt, slow_cold, fast_hot) |
|---|---|---|---|
| bandgap_core | 45 283 um2 | 1587 fF | core_balance, 88.2, 66.5 and 130.2 nA (60 to 140 nA) |
| error_amp | 32 441 um2 | 1953 fF | amp_gain, 126.9, 139.6 and 113.3 dB (at least 60 dB) |
| prereference | 48 578 um2 | 3011 fF | vpre_level, 594.6, 559.8 and 638.4 mV (540 to 660 mV) |
| trim_ladder | 21 167 um2 | 831 fF | ladder_range, 8.05% at each corner (at least 8%) |
| handover | 84 926 um2 | 6311 fF | threshold, 396.5, 388.5 and 407.5 mV (350 to 450 mV) |
| buffer | 6 044 um2 | 204 fF | buffer_phase_margin, 75.2, 85.7 and 64.7 deg (at least 50 deg) |

The pre-reference's wiring capacitance is from `signoff run signoff/prereference.toml` on commit
314de09, which added a substrate tie strip beside XNV; its area and vpre_level read the same as
above.

The six blocks cover 0.238 mm2 before the top cell adds its ring, straps and the wiring between
them. About 0.11 mm2 of it is rhigh, 91.6 mm of strips 0.5 um wide, most of it at a 1.2 um pitch.
The largest resistors are these.

| block | resistor | value | drawn | area |
|---|---|---|---|---|
| handover | supply monitor string, XRV1 to XRV8 | 98 MOhm | 136 units of 264 um | 43 100 um2 |
| prereference | ISENSE sense string, XRS1 to XRS6 (three R2) | 29 MOhm | 10.8 mm | 13 000 um2 |
| error_amp | mirror degeneration, XR3 to XR8 | 6 x 5 MOhm | 6 x 1838 um | 13 200 um2 |
| prereference | VPRE divider, XRV1 to XRV8 | 23 MOhm | 8.5 mm | 10 200 um2 |
| bandgap_core | R2A and R2B | 2 x 9.8 MOhm | 2 x 18 units of 200 um | 10 800 um2 |
| handover | VTAP filter, XRT | 18 MOhm | 25 units of 264 um | 7 900 um2 |

The supply monitor's string is the largest single item, half of the handover. It draws 34 nA at
3.3 V and 37 nA at 3.63 V. Half the resistance would save about 0.022 mm2 (9% of the blocks) and
cost another 37 nA at 3.63 V, which takes the supply current at fast_hot from 1.445 to about
1.482 uA against 1.5 uA; a quarter would exceed 1.5 uA there. The capacitive divider
beside the string sets how fast a dip reads low and would keep its ratio. We kept the 98 MOhm.

## Blocks

| cell | ports | what it does |
|---|---|---|
| `prereference` | VDD VSS VPRE NBIAS KICK ISENSE CORE_OK | beta-multiplier bias with a start-up that turns off, VPRE as three quarters of a long NMOS diode near its temperature-flat point (about 598 mV at tt) on 2 pF, NBIAS for every sink, a kick that ties PG to a diode copy of a core source on eight NBIAS units while RUN and not ABOVED, and CORE_OK = RUN and ABOVED, where ABOVE comes from V(ISENSE) across three R2 of rhigh and ABOVED rises about 15 us after it |
| `bandgap_core` | VDD VSS PG VA VB IOUT ISENSE IBIAS | Banba core: Q1 of 25 unit npn13G2 at VA, Q8 of 200 under R1 at VB, R2 from each, PMOS sources on PG for both branches, the output branch, a half copy for the sense and a quarter copy for the amplifier's tail |
| `error_amp` | VDD VSS INP INN OUT IBIAS NBIAS EN | PMOS-input two-stage Miller amplifier with 5 MOhm of degeneration in every mirror device and a keep-alive tail unit from NBIAS. Its second stage is a PMOS common source from VDD, so PG follows VDD. While EN (CORE_OK) is low the first-stage output sits on a diode copy of the second stage, which then carries only its sink's current |
| `trim_ladder` | VDD VSS IN TAP TRIM0..TRIM4 | Rb of 177 units and 31 units Ru of rhigh, all 10.92 um, a 5-level NMOS switch tree and the code inverters |
| `handover` | VDD VSS VPRE VTAP NBIAS CORE_OK VSEL REF_OK | comparator of VTAP against half of VPRE plus 70 mV, first delay then VSEL moves to VTAP, second delay then REF_OK. Each delay ends at an NMOS threshold. Everything, VSEL's switch included, is held reset unless CORE_OK and the supply monitor agree. VSEL's switch to VPRE is an NMOS with a PMOS beside it in its own well on VSEL, so that it holds VSEL from the first volts of a ramp. The monitor compares a quarter of VDD with VPRE (good above about 2.4 V on a slow ramp, whatever the die's untrimmed level or code). Two matched PMOS pairs, one on a lagging copy of VDD and one with its gate lagging VDD, see a fast supply drop or rise some 20 to 35 mV into the edge; either pulls REF_OK low and restarts the second delay, and VSEL stays on VTAP. The buffer takes VTAP through a 75 us low pass (18 MOhm and 3 pF with the ladder's own 6.9 MOhm), whose bypass holds it on VTAP through the power-up until delay1 passes half the supply |
| `buffer` | VDD VSS INP INN OUT NBIAS | PMOS-input two-stage Miller buffer in unity gain, driving 2 pF and 10 MOhm, its input pair in a well on its tail and an rhigh nulling resistor |

`cells/assra.spice` wires the six blocks and adds the wire loads between them. It is not a listed
cell, so the benches include it and signoff supplies the leaf cells. Against the plan, the error
amplifier has two more ports: NBIAS, because a second-stage sink that followed the core current let
the loop fall back to zero current, and EN, for the kick. The core resistors R1 and R2 and the
ladder's Rb are one device each in the schematic, and every long rhigh is written at the merged
length of its drawn units, which LVS merges (R1 as two units of 187.18 um, R2 as 18 of 200 um, Rb
as 177 of 10.92 um, the handover's resistors as units of 264 um).

## Trim

Test engineering runs `assra/trim.py`. A reading is VREF integrated by the tester's voltmeter over
a 20 ms aperture (one 50 Hz line cycle), and the readings of one read are taken back to back. The
procedure reads VREF at midscale (code 16) at 27 C, takes the value only once two readings whose
starts are at least 100 us apart agree within 160 uV, computes the code from the ladder's ratio
Rb/Ru = 175 as round(600 mV / V16 x 191 - 175), clamped to 0 to 31, applies it and reads again. A
missing, garbled or unsettled reading fails the trim. Every reading must be a finite real
number (numpy scalars are fine, a bool, a string or NaN is not). The procedure talks to whatever
reads VREF through one method, `read(code, attempt)`, so the same code drives ngspice now
(`assra/bench.py`), the model later and a tester channel in production.

The 160 uV come from the macro's own noise. Two readings of aperture T whose starts are D apart
differ by sqrt( integral S(f) |H_T(f)|^2 |1 - exp(-j 2 pi f D)|^2 df ) rms, where S is the output
noise density at VREF and H_T(f) = sin(pi f T) / (pi f T) is the aperture's response. With the
density of the noise bench at tt (tests/cases/noise_density_tt.txt, written by `make
noise-density`) this is 39 uV at T = D = 20 ms, so the tolerance is 4.1 sigma and a settled die
fails a read from noise about once in 22 000. The trim fails only after three failed reads at one
code. Shorter readings are noisier (94 uV at 1 ms, where the broadband part up to the VTAP filter's
2 kHz dominates), and longer ones gain little because the 1/f part stays. ngspice and the model return
noiseless points of a settled VREF 100 us apart, which stand for such averages. A new density
is written with `make noise-density`, and tests/test_noise.py then fails until TOLERANCE_V is
again 4.0 to 4.3 times the new figure. Trims of the model with
synthesized noise at this rule and at the earlier one (100 us, 50 uV) are in Trim yield, section
Trim against the macro's noise.

The drawn ladder's Rb is 177 units of Ru's length, and the model bench fits Rb/Ru = 176.66 to 176.80
at the three corners (CI run above). The procedure keeps 175: at the ends of the trim window the
difference moves the computed code by at most 0.16 of a step, and the verify below corrects a
code that it moves past half a step. One step of the ladder is V16 / 191 (about 3.1 mV) at every code. When the verified reading misses
600 mV by more than half a step, the code moves one step toward the target and is verified again,
at most twice and never past code 0 or 31. This rescues a die whose real ladder ratio is off. With
Rb/Ru = 157.5 and V16 = 560 mV, for example, the computed code 30 reads 605.19 mV, and two steps
bring the die to code 28 at 598.73 mV. A step overshoots when the real step is larger than assumed,
so we keep the code whose verified reading is nearest 600 mV (the earlier one on a tie) rather than
the last one. The midscale reading stands for code 16 and is not taken again.

The verified reading of the kept code bins the die.

| bin | verified VREF |
|---|---|
| PASS | 597 to 603 mV, both edges included |
| FAIL | anything else |

A die that misses the window at code 0 or 31 bins FAIL with that code. The result carries the code,
the midscale and verified readings, the bin, the number of step corrections and every read taken
(code, attempt and its readings).

A recorded log replays through the same procedure.

```
python3 -m assra.replay tests/cases/trim_log_pass.csv
```

The log is CSV with the header `code,time_s,volts` and one reading per row (code 0 to 31, time in
s, VREF in V). Lines starting with # are comments. A read is a run of consecutive rows at one code
with rising time, and the k-th read of a code answers attempt k (counting from 0), so the rows of a
retry must restart their time. The command prints the readings it used as comment lines and then
the result. The example log is a die with Rb/Ru = 157.5 whose first midscale read does not settle.

```
code = 28
pretrim_mv = -40.0000
vref_mv = 598.7320
error_mv = 1.2680
corrections = 2
bin = PASS
```

A FAIL bin is a result and exits 0. A missing or garbled log, a read the procedure asks for and
the log lacks, or a reading that never settles exits 1 with the reason on stderr.

## Model

`model/assra.va` is a Verilog-A model of the macro for test and system engineering. It gives VREF
against temperature, supply and trim code, the power-up of the core as a first-order lag, the
pre-reference's hold before the hand-over, the supply monitor with its hysteresis, the two delays
of the hand-over and REF_OK. Every input enters through a smooth function, so the code pins, the
supply and the temperature can all be swept. Its parameters are fitted from block simulations and
written onto a `.model` card, and the defaults below are typical values at 3.3 V and 27 C.

With dT the temperature above 27 C, step(x, w) = (1 + tanh(x / w)) / 2, and every voltage taken
from VSS, the model is

```
code        = sum of step(V(TRIMk) - VDD/2, code_width) 2^k
vtap        = (tap_mid + tap_slope dT + tap_curvature dT^2 + tap_cubic dT^3 + tap_supply (VDD - vdd_fit))
              (base_units + code) / (base_units + 16)
offset      = buffer_offset + buffer_offset_slope dT + buffer_supply (VDD - vdd_fit)
target      = vtap + offset
held        = vpre + vpre_slope dT + vpre_supply (VDD - vdd_fit) + offset
powered     = step(VDD - supply_on, supply_width)
startup_tau ds/dt = powered target - s
monitor_tau dm/dt = step(VDD - monitor_rise + (monitor_rise - monitor_fall) step(m - 1/2, 0.05), monitor_width) - m
handover_delay / ln 2  dh/dt = m settled - h        settled = 1 while s is within refok_band of target
refok_delay / ln 2     dr/dt = step(h - 1/2, 0.01) - r
VREF        = step(h - 1/2, 0.01) s + (1 - step(h - 1/2, 0.01)) powered held, behind output_resistance
REF_OK      = VDD step(r - 1/2, 0.01) (1 while VREF is within refok_band of target)
I(VDD)      = powered supply_current
```

The states s, m, h and r are internal nodes on a 1 S scale. The monitor state m switches its own
threshold from monitor_rise to monitor_fall once it passes 1/2, which gives the hysteresis, so at a
supply between the two thresholds the model keeps whichever state it had. The delay states h and r
cross 1/2 one delay after their input rises, and they clear at the monitor's pace (monitor_tau)
once their input falls, so a supply that reads bad returns VREF to VPRE and drops REF_OK at once,
as the handover's reset does. The first delay waits for the core's state to settle, which stands
for the handover's comparator and the core's settling that its first delay covers. The 10 MOhm
load pulls VREF 10 ppm below the level. REF_OK is a voltage source to VSS, so its load current is
not in I(VDD). The edges of the band tests are refok_width x target wide, and at least refok_width
x 1 mV, because the target can pass through zero while VDD is low.

| parameter | default | unit | meaning |
|---|---|---|---|
| `tap_mid` | 0.605 | V | VTAP at midscale (code 16), 27 C and vdd_fit |
| `tap_slope` | 0 | V/K | first-order temperature term of VTAP at midscale |
| `tap_curvature` | -1e-6 | V/K^2 | second-order temperature term |
| `tap_cubic` | 0 | V/K^3 | third-order temperature term |
| `tap_supply` | 0 | V/V | change of VTAP at midscale per volt of VDD |
| `base_units` | 175 | | Rb / Ru of the trim ladder |
| `buffer_offset` | 0 | V | VREF - VTAP of the buffer at 27 C and vdd_fit |
| `buffer_offset_slope` | 0 | V/K | temperature term of the offset |
| `buffer_supply` | 0 | V/V | supply term of the offset |
| `vpre` | 0.598 | V | VPRE at 27 C and vdd_fit |
| `vpre_slope` | 0 | V/K | temperature term of VPRE |
| `vpre_supply` | 0 | V/V | supply term of VPRE over the hold |
| `vdd_fit` | 3.3 | V | supply of the fit |
| `supply_on` | 1.0 | V | VDD in the middle of the pre-reference's power-up step |
| `supply_width` | 0.1 | V | width of that step |
| `startup_tau` | 60e-6 | s | time constant of the core's power-up |
| `monitor_rise` | 2.4 | V | the supply monitor reads good above this on a rising supply |
| `monitor_fall` | 1.95 | V | and bad below this on a falling supply |
| `monitor_width` | 0.01 | V | width of the monitor's step |
| `monitor_tau` | 1e-6 | s | time constant of the monitor, and of the delays' reset |
| `handover_delay` | 85e-6 | s | from the supply reading good, with the core settled, to VREF on the core |
| `refok_delay` | 50e-6 | s | from the hand-over to REF_OK |
| `refok_band` | 0.01 | | REF_OK needs VREF within this fraction of the target, either side |
| `refok_width` | 1e-3 | | width of the band's edges, as a fraction of the target |
| `supply_current` | 0.87e-6 | A | settled VDD current while powered |
| `output_resistance` | 100 | Ohm | VREF output resistance |
| `code_width` | 0.05 | V | width of each code pin's threshold at VDD/2 |

The model leaves out what the transistors do below the pre-reference's start, where VREF follows
VPRE through a step, and from 1 to 2 V, where the handover's VPRE switch has too little gate drive
(on the transistors the startup bench saw VREF reach 780 mV at fast_hot on the 1 ms ramp). It does not copy the supply monitor's short
good reading near 0.7 V on a power-up, which never reaches REF_OK, nor the fast-step detectors that
blank REF_OK after a supply step. The thresholds and delays are those of the fit's ramp at 27 C.
The monitor's divider lags the supply, so a slower or faster ramp moves its thresholds, and the
model does not follow that or the temperature. VPRE moves by about 1 mV with the ramp, which the
hold level leaves out.

`make model` compiles it with OpenVAF into build/model/assra.osdi. ngspice 45 loads the file with
`pre_osdi` in a `.control` section, which runs before the netlist is parsed (a plain `osdi` there
comes too late for the netlist), and a relative path is taken from the folder ngspice runs in.
OSDI devices take the instance letter N. A deck run from the tree's root reads

```
.model assra_typ assra tap_mid=0.605 base_units=175 startup_tau=60u
NREF VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF REF_OK assra_typ

.control
pre_osdi build/model/assra.osdi
.endc
```

`tests/test_model.py` compiles the model and checks the midscale level, codes 0 and 31, VREF at
70 C, the power-up on a 1 us ramp (VREF on VPRE until the hand-over, REF_OK one delay later) and a
supply that stops at 2.2 V, between the monitor's thresholds. On the way up REF_OK stays low and
VREF on VPRE there, on the way down REF_OK stays high and VREF on the target, and a supply that
falls on to 1.8 V drops REF_OK and returns VREF to VPRE.

### Fit and agreement

The model bench (`python3 -m assra.model`, bench `model`) fits the parameters at each corner from
four block benches that it wires itself from the cells, never from cells/assra.spice, so that a
slip in the top level shows as a disagreement rather than being fitted in:

| block bench | fixture | parameters |
|---|---|---|
| core | benches/model/core.cir: pre-reference, bandgap_core and error_amp into the trim_ladder at code 16, loaded as the handover and buffer load it | tap_mid to tap_cubic from a temperature sweep 0 to 70 C, tap_supply from a supply sweep 2.97 to 3.63 V, startup_tau from a 1 us power-up (1% settling over ln 100), the core's output current |
| ladder | benches/model/ladder.cir: the trim_ladder alone on the core's output current, codes 0 to 31 | base_units, by a least-squares fit of the ladder law to the 32 taps |
| buffer | benches/model/buffer.cir: the buffer on the VREF pin load, biased by the pre-reference, its input through 3 MOhm | buffer_offset and its temperature and supply terms, vpre and vpre_slope from the same pre-reference's VPRE |
| handover | benches/model/handover.cir: the pre-reference into the handover, VTAP at tap_mid through 3 MOhm, on the window bench's ramp (0 to 3.63 V in 1.5 ms, 1 ms plateau, down to 0 V in 1 ms) | monitor_rise and monitor_fall from the monitor's output, handover_delay from its rise to the latch's, refok_delay from the latch to REF_OK, supply_on and supply_width by a least-squares fit of the step to VPRE below 1.8 V, vpre_supply as the chord from vpre to the mean of the two ramps' VPRE halfway between 1.8 V and monitor_rise |

It then trims the whole circuit once at 27 C with the production procedure, sweeps the trimmed
transistors from 0 to 70 C, runs the compiled model at the same code, and prints the largest
difference as error_mv (row model_agreement, at most 1 mV). It also prints the code that the same
procedure finds on the model (model_code), which is not compared. Last it runs the model on the
handover bench's ramp and prints its monitor's thresholds and REF_OK's rise beside the handover
bench's (vth_rise_model_v and vth_rise_transistors_v, the same for vth_fall and refok_rise), and
VPRE at 2.2 V on the ramp beside the model's VREF there (vpre_hold_transistors_mv,
vref_hold_model_mv). monitor_tau, monitor_width, refok_band and the widths of the steps are not
fitted. The planted fault tests/faults/trim_bus_reversed.patch reverses the trim bus in the top
level only: the trim still bins the part PASS at code 30, while the model at code 30 is 47 mV away.

## Using it

Two commands do everything from a clone. The first powers up and trims the typical die and prints
VREF, the code, REF_OK's time and the supply current. The second runs the unit tests.

```
make typical     # signoff sim signoff/assra.toml trim --corner tt --samples 0
make test        # python3 -m pytest -q tests
```

`signoff` is the project's sign-off command and must be installed (it is on the design machines).
`signoff run signoff/assra.toml` runs every bench at the three corners and the mismatch samples. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every unmet row and every part of the
specification not built yet. `signoff/bandgap_core.toml`, `error_amp.toml`, `prereference.toml`,
`trim_ladder.toml`, `handover.toml` and `buffer.toml` check the six drawn blocks (DRC, LVS,
extraction and one row each on the block alone, from its bench in benches/blocks/), and
`signoff/crossings.toml` holds the tempco at three crossings of the MOS corners against the rhigh
and npn corners, and VREF before REF_OK at the kept crossings, as rows. The
library, the drawn blocks' netlists and the solver options that assra.toml and crossings.toml share
are in `signoff/common/macro.toml`.

| target | what it does |
|---|---|
| `make layout` | runs each block's script (layout/CELL.py, on the drawing primitives of layout/primitives.py) in KLayout and writes build/gds/CELL.gds for all six blocks |
| `make extracted` | builds every block's GDS, extracts bandgap_core with `signoff extract` and writes build/netlist/bandgap_core.spice without the array's shorted dummy npn (assra/extraction.py), the core's netlist that the rows simulate; signoff extracts the other five itself; never committed |
| `make blocks` | runs the block benches at the three corners |
| `make brownout` | runs the brown-out bench at the three corners (about 2.5 minutes a corner on this 8-core machine), recorded in doc/brownout.rst |
| `make model` | compiles model/assra.va with OpenVAF into build/model/assra.osdi |
| `make pictures` | writes doc/CELL_layout.png of every drawn block from its GDS with layout/snapshot.py |
| `make noise-density` | runs the noise bench at tt and writes tests/cases/noise_density_tt.txt, the density that the trim's settling tolerance and the noisy reader of tests/test_noise.py use (about 45 s) |
| `make trim-noise` | fits the model's blocks at tt, nominal and on 30 mismatch samples, then trims the nominal die 1000 times and the 500 yield draws against that density at the old and the new settling rule (23 minutes on one core for the fits, 4 minutes for the trims), recorded in doc/trim_yield.rst |
| `make yield` | fits the model's blocks on 30 mismatch samples at tt, trims 500 model draws with the production procedure and draws doc/plots/trim_yield.png (4 minutes), recorded in doc/trim_yield.rst |
| `make tempco-mismatch` | runs the trim bench on the 30 mismatch samples at tt, as the row tempco_mismatch reads it, and draws doc/plots/tempco_mismatch.png (9 minutes on 8 cores), recorded in doc/tempco_mismatch.rst |
| `make contributions` | the shares of the pre-trim spread and of the tempco spread by device group: the trim bench on 10 samples at tt for each group, with every other device's mismatch off in copies of the cells under build/mismatch (assra/contributions.py), and the table (25 minutes on this 8-core machine), recorded in doc/mismatch.rst |
| `make corner-curves` | runs startup and tempco at the three corners and draws doc/plots/powerup.png and vref_temp.png (4 minutes on 3 cores) |
| `make curves` | runs the psrr, loop, ladder, vref_vdd and noise benches at the three corners, two benches at a time, and draws the datasheet curves in doc/plots/ with doc/plots/draw.py (7 minutes on this 8-core machine), recorded in doc/curves.rst |

The times in this table were measured on the earlier tree, with only bandgap_core and error_amp
extracted; with every block extracted each run takes longer (Simulation cost).

The tools are ngspice 45, OpenVAF, KLayout and the IHP SG13G2 kit under PDK_ROOT. The Python targets first
install the packages of requirements.txt (numpy, scipy, matplotlib, pillow and pytest).

## Simulation cost

The clean-clone `.ci/run` of 2026-12-23 on commit 443d273, with every block extracted and an
empty HOME on this 8-core machine, took 2030 s (33.8 minutes, 214 CPU minutes): about 160 s for
`make typical` and `make test`, and 1870 s for signoff/assra.toml, of which 1527 s were the rows
and 341 s the planted faults. Beside it, on two cores, crossings.toml took 1021 s and each block's
own configuration 13 to 39 s. Reruns of make brownout and make yield at the lowest priority shared
the machine, and got little of it. The run before, on commit a1cad7b with the same circuits and
nothing else running until its last four minutes, took 34.2 minutes. Commit f85f89d, after 443d273, moved
three drawing helpers into layout/primitives.py and leaves the six GDS files identical; c27d2b0
changes how two blocks' scripts draw their VDD strip vias and shield tracks, with the same merged
geometry on every layer, and 314de09
adds a substrate tie strip beside the pre-reference's XNV. The clean-clone `.ci/run` of
2026-12-24 on commit 53a3c7a, with nothing else running, took 2432 s (40.5 minutes, 265 CPU
minutes): 2237 s for signoff/assra.toml, of which 1835 s were the rows and 402 s the planted
faults, and crossings.toml 1210 s beside it. CI misses its 20 minutes. The machine is busy throughout, ten simulations on eight cores, so the
time is the simulation work: each extracted block adds its drawn resistor units as devices (the
ladder alone has 210 rhigh units and 2182 capacitors). In the run on a1cad7b the trim bench's 33 runs took
167 to 266 s each (6180 s in all, two power-up reads and a temperature sweep each), the window
runs 374 to 468 s, the model runs 390 to 439 s (run again under the top-level fault), the ladder
runs 308 to 341 s at an 800 us dwell (run again under the ladder fault), the steps runs 172 to
243 s and the startup runs 97 to 119 s. KLU factors the macro's matrix about seven times
faster than Sparse 1.3.

## Open work

`signoff/pending` lists what is not met: the row model_agreement, which the configuration's node
shunts through the drawn VTAP filter put 1.25 mV off at slow_cold, with the planted top-level fault
that needs that row, and the hard macro's top cell, which is not drawn. The estimated wire loads
between blocks in cells/assra.spice stand until the top is drawn and extracted. CI takes 34
minutes against its 20. make brownout on the drawn blocks shows REF_OK above VDD/2 for 0.57 us
inside the 1.2 V dip at fast_hot while VREF is 453 mV (doc/brownout.rst), which is not traced yet
and which no row bounds. The core's own tracking of the supply above 5 kHz is not reworked, and
the VTAP filter takes its ripple out. The pre-reference block bench drives ISENSE and KICK from
the bench to measure the block's thresholds.

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` keeps the review table,
`doc/failures.rst` the design failures, `doc/crossings.rst` the start-up at corners and crossings,
`doc/brownout.rst` the brown-out runs, `doc/mismatch.rst` the pre-trim spread and the shares
of both spreads by device group,
`doc/tempco_mismatch.rst` the tempco over mismatch, `doc/trim_yield.rst` the model's trim yield and
`doc/curves.rst` the runs behind the datasheet curves.
