Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan.
A second reading of the plan and the specification added four cases (C1 to C4). The table keeps
each failing case in our own words, how bad it was, what the design does about it, and the test or
run that covers it. "Open" means the part is not built yet, and the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the amplifier's output referred to VSS, the Miller capacitor holds PG still above the
       dominant pole, so supply ripple lands on every PMOS source. Rejection falls to the loop gain
       alone.
     - blocker
     - The error amplifier's second stage is a PMOS common source from VDD, so PG follows VDD.
     - psrr row at every corner, with pg_tracking printed beside psrr_db; phase_margin_bandgap row.
   * - R2
     - One npn13G2 instance for Q1 gives 10% area sigma, which alone moves VREF by about 16 mV and
       leaves parts outside the trim window.
     - blocker
     - Q1 is 25 unit instances and Q8 is 200 (first four and 32, then nine and 72, see R24), each
       its own instance with no m, in a 15 x 15 common-centroid array inside a ring of dummies.
     - vref_trimmed_mismatch over 30 samples; vref_pretrim_spread is printed; make yield, 500
       draws on the model, all binned PASS (doc/trim_yield.rst).
   * - R3
     - REF_OK rising with the VSEL switch-over shows the VPRE-to-VTAP step as overshoot after
       REF_OK.
     - blocker
     - Two-step handover: VSEL moves after the first delay, REF_OK rises after the second.
     - startup_overshoot at both ramps and every corner.
   * - R4
     - Measuring start-up from the supply crossing 2.97 V fails where the pin never reaches it, and
       goes negative where the part is ready earlier.
     - major
     - t0 comes from the stimulus; ready_us = max(0, t_ready - t0), and the whole run length where
       the part is never ready.
     - startup_time; pytest cases of the measurement (ready before t0 gives 0, never ready gives
       the run length).
   * - R5
     - A set-dominant latch reset only at power-up keeps REF_OK high through a brown-out.
     - major
     - Reset-dominant latch, reset while CORE_OK is low, which also empties both delays and
       returns VSEL to VPRE; REF_OK is the latch AND the comparator.
     - handover block bench (reset_ok, refok_drop). The brown-out bench is open.
   * - R6
     - A failed operating point silently becomes a short transient and leaves the circuit half
       started, so psrr and loop judge the wrong circuit.
     - major
     - The op benches set their operating point explicitly: a 1 ms transient from a 1 us supply
       ramp (ngspice's optran), polished by Newton's method. Nodesets on PG, VA, VB, VSEL and the
       latch stay in the decks. Every op bench checks REF_OK, CORE_OK and VSEL = VTAP and prints a
       failing figure when the state is wrong.
     - psrr, loop and ladder print state_ok. A planted state error is not built yet.
   * - R7
     - A reading taken at REF_OK, before the bandgap settles, biases the trim code.
     - major
     - The procedure takes a value only from two readings at least 100 us apart that agree
       within 50 uV, retries a bounded number of times, and fails otherwise.
     - pytest cases of the trim procedure (unsettled fails, settling passes, missing or garbled
       readings fail, numpy readings pass, a recorded log replays).
   * - R8
     - Two separate trims of model and transistors differ by one code, three times the
       model_agreement limit.
     - major
     - The model bench trims the transistors once and applies that code to both. Its code law is
       fitted to the trim_ladder's 32 taps on the core's current (C4).
     - model_agreement row at every corner; the planted top-level fault trim_bus_reversed.
   * - R9
     - A temperature sweep in every mismatch sample costs most of the CI time.
     - major
     - tempco is its own bench at three corners; trim runs at 27 C only; the fault is aimed at the
       short ladder bench.
     - .ci/run prints its run time.
   * - R10
     - R2/R1 taken from the textbook gives hundreds of ppm/C with this kit's npn.
     - minor
     - R2/R1 = 9.64 with Q1 of 25 units (9 with nine, 8.75 with four), found on the core with the
       kit's npn13G2 and rhigh; since R24 the slope at tt is centred between the crossings of the
       MOS against the rhigh and npn corners.
     - tempco row at every corner.
   * - C1
     - A kick limit set as an absolute current from the MOS pre-reference cannot track the false
       state and the running current, which both scale with 1/rhigh; crossed corners never start.
     - major
     - The limit is a voltage: ISENSE, half the branch current, flows into six 1800 um units of
       rhigh of the same width as R2 (three times R2), so V(ISENSE) is about 1.5 V running and
       below 0.7 V in the false state. The detector trips at 0.81 V rising and 0.75 V falling at
       tt (pre-reference block bench).
     - prereference block bench (thr_rise_v, thr_fall_v at 0, 27 and 70 C); start-up rows. The
       crossed corners (fast MOS with high rhigh, slow MOS with low rhigh) were not run.
   * - C2
     - With an adverse offset the amplifier's second stage pulls PG up against the kick, and no
       bench powers up a mismatched sample.
     - major
     - While CORE_OK is low a PMOS ties the first stage's output to a diode copy of the second
       stage on the sink's current, so the second stage is neutral during the kick (first
       landing: held at VDD, which caused R11).
     - The trim bench powers every one of the 30 mismatch samples up in transient and takes
       readings only while REF_OK is high.
   * - C3
     - REF_OK can be high before the pre-reference runs, because a dead reference reads a large
       ISENSE as good.
     - major
     - CORE_OK is gated by a running flag from a replica of the start-up injector, which needs no
       bias to hold it low; the handover is held reset while CORE_OK is low. The start-up figure
       is the whole run length when REF_OK rises more than once.
     - prereference block bench (coreok_early); startup rows; pytest case of an early REF_OK
       pulse.
   * - C4
     - A model fitted to the whole-circuit VREF is compared with that same VREF, so
       model_agreement passes by construction.
     - major
     - The model's code law and level come from block benches of the core with its amplifier
       into the ladder, the trim_ladder alone and the buffer on the pin load, each wired by the
       model bench itself (benches/model), never from cells/assra.spice or the whole-circuit
       ladder and trim benches.
     - model_agreement row; the planted fault trim_bus_reversed reverses the trim bus in the top
       level only, which no block bench sees, and model_agreement fails by 47 mV.

Review of the first landing
---------------------------

The landed netlists were read and the whole circuit was powered up at the locked corners and at
crossings of process, passives, supply and temperature with its inner nodes plotted. The six cases
below came out of that, and each is closed or open as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Double start. The kick ended only when CORE_OK (RUN and ABOVE) rose, about 25 us after the
       core passed its limit, so the core ran at ten times its current. Released, the amplifier
       had to slew its first-stage output half a volt from VDD, PG ran past the running point, and
       the core fell into its false state and needed a second kick.
     - major
     - The kick enable is RUN and not ABOVED, so it ends on the core's own state. During the kick
       PG is tied to a diode copy of one core source carrying eight NBIAS units, which parks the
       core near 90% of its running current at every corner because both currents scale with
       1/rhigh, and ABOVED holds the kick about 15 us past the detector's trip so the core reaches
       that point. The amplifier's first-stage output sits on a diode copy of its second stage
       while CORE_OK is low, and a keep-alive tail of one NBIAS unit biases its first stage before
       the core runs, so the hand-over starts at the working point and the current rises
       monotonically from the parked value. A false state drops ABOVE and ABOVED within the
       detector's own delay.
     - Own rows startup_single_kick (both ramps, three corners) and trim_single_kick (30 mismatch
       power-ups); kicks counted by the startup bench and every trim power-up; doc/crossings.rst.
   * - R12
     - REF_OK high while VREF is wrong. The handover's delays ended at a fraction of VDD, so they
       were short at low supply, and nothing in REF_OK looked at the supply.
     - major
     - The handover runs only while enable = CORE_OK and supply_ok and no fast supply drop.
       supply_ok compares 2/9 of VDD from nine equal rhigh units with IOUT, the top of the trim
       ladder, through a 3:1 pair (good above about 2.80 V, bad below about 2.75 V); IOUT does not
       move with the code, where VTAP had taken the threshold above 2.97 V at code 31. A matched PMOS pair in a well on a 2.5 us lagging
       copy of VDD, one gate on a diode and one following VDD through a capacitor, catches a
       fast drop about 80 mV in and pulls REF_OK low directly. The pairs on VSEL, VREF, VTAP and
       IOUT sit in wells on their tails and the buffer's nulling resistor is rhigh, so a supply
       edge no longer pulls VREF out of its band before REF_OK falls. Both delays end
       where their capacitor reaches an NMOS threshold against a 5 nA load, not a fraction of VDD.
       R18 and R20 below later changed both the monitor's reference and what a fast drop does.
     - Own row startup_refok_valid (refok_invalid_us = 0, both ramps, three corners); pytest cases
       of refok_invalid_us (REF_OK high at low supply, both orders of two bad intervals, garbled
       input); make brownout, whose remaining misses stand in signoff/pending.
   * - R13
     - Fragile, slow simulation: NaN at Q1's VBIC in optran, a retry ladder of step sizes, tempco
       as 15 serial power-ups per corner, CI far past its stated time.
     - major
     - The NaN came from fast logic edges on nodes with only device capacitance, from the kick's
       overdrive, and in optran from stale nodesets. Every operating point now starts Newton's
       method from every net at the end of a 1 ms power-up, with rshunt = 1 TOhm because the rhigh
       bodies leave the DC matrix near singular; there are no retries. tempco follows the running
       state from 25 C to 0 and 70 C in 5 C steps of a DC sweep after one power-up. Every bench
       solves with KLU, which factors the macro's matrix about seven times faster than Sparse 1.3
       (17 s against 130 s for the first 150 us of a power-up at slow_cold with the extracted
       amplifier, a scratch run on this machine), with 1 TOhm from every node, and the ladder
       bench dwells 20 us a code instead of 60 us.
     - psrr, loop and tempco at every corner; .ci/run prints the time of each configuration, 480 s
       in all in the clean-clone run on commit 7cf3510 and 490 s with the model bench on 6433d1b,
       against the 20 minutes aimed at. With the extracted core's 40 dummy npn the same Newton
       runs failed at some corners, because the simulator starts every npn at its critical
       base-emitter voltage and does not reach a junction at 0 V from there; R17 closes that.
   * - R14
     - Pre-trim spread 15.6 mV sigma with midscale at 595.5 mV; dies just outside the window were
       rejected although code 0 or 31 trims them.
     - major
     - Q1 of nine units, the core's PMOS sources at W/L 1/80, the amplifier's pair at 16/16 and
       every amplifier mirror device on 5 MOhm of source degeneration; midscale raised to about
       603 mV with the ladder units scaled by 5%. The code is clamped to 0 to 31 and the verified
       reading judges the part. Contributions and attempts are in doc/mismatch.rst.
     - vref_pretrim_spread (30 samples, 8.01 mV in the CI run on commit 7cf3510, 7.47 mV on
       7559f47); own row trim_window_margin at every corner; pytest cases of the clamp, of dies
       just outside the window on both sides, and of a ladder ratio 10% off both ways, which the
       procedure's step correction brings back.
   * - R15
     - The core block bench used behavioural stand-ins for the pre-reference, and the loop bench
       keeps its own copy of the top level.
     - minor
     - The core block bench now starts the core with the real pre-reference, error amplifier and
       trim ladder, and the loop bench writes its probed top level from cells/assra.spice, failing
       if the lines it probes change. The pre-reference block bench still uses a sense-copy
       stand-in for the core in two of its four cases.
     - make blocks (core_block prints kicks, release and peak levels); the loop bench.
   * - R16
     - Supply current peaks of 35 to 70 uA at logic edges and about 10 uA during the kick.
     - minor
     - The kick no longer overdrives the core. The startup bench prints the peak and the time
       spent above 5 uA; the logic edges themselves are not reworked.
     - startup bench figures idd_peak_ua and idd_above_5ua_us; doc/crossings.rst; the
       datasheet's supply current table.

Review of the drawn blocks, the model and the datasheet
-------------------------------------------------------

The tree with the model and the datasheet was run from a clean clone and read again, with short
runs outside CI of supply steps inside the operating range, slow ramps on dies at the ends of the
trim window and an operating point with the extracted core. Eight of its findings are closed here.
R24 (tempco over mismatch) is built; its row over 30 samples is missed by one die and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The rows that the specification marks extracted simulated bandgap_core as its schematic,
       because the 40 shorted dummy npn13G2 of its drawn array stopped the op benches' operating
       point.
     - blocker
     - `make extracted` writes build/netlist/bandgap_core.spice from signoff's own extraction
       with every kit npn13G2 whose four terminals sit on one net dropped (assra/extraction.py,
       with a header line that says so). The cell's `extracted` key names it in
       signoff/assra.toml beside its layout, and signoff matches it against the schematic and
       Magic's capacitance. .ci/run builds it before sign-off.
     - Every row of signoff/assra.toml with bandgap_core and error_amp extracted (clean-clone CI
       run in the README); tests/test_extraction.py.
   * - R18
     - A drop from 3.63 to 2.97 V in 1 us tripped the fast-drop detector, whose output reset the
       handover, so VSEL went back to VPRE and VREF sat 6.6% high (15% at slow_cold) for about
       90 us although the core had recovered in 35 us.
     - major
     - A fast step only blanks REF_OK and restarts the second delay. The handover's reset, which
       returns VSEL to VPRE, now follows CORE_OK and the supply monitor alone. The drop detector
       trips about 20 mV into a fast edge (20 nA of sinks against the diode's 10 nA), with its
       lagging rail on 1 pF and its gate on 0.66 pF.
     - supply step bench (benches/steps.sp), own rows steps_vsel_on_tap (no time off VTAP),
       steps_refok_valid and steps_refok_back, at the three corners; the same bench at seven
       crossings in doc/crossings.rst.
   * - R19a
     - A rise from 2.97 to 3.63 V in 1 us moved VREF between 573 and 640 mV for about 47 us with
       REF_OK high, and 150 mV steps moved it by about 2% with REF_OK high, because the detector
       only saw drops.
     - major
     - A rise detector mirrors the drop detector: a matched PMOS pair in a well on VDD, one gate
       on a diode and the other lagging behind 5 MOhm and 0.66 pF, tripping about 35 mV into a
       fast rise. Either detector blanks REF_OK and restarts the second delay, which then covers
       the time VREF is outside 1% (about 40 to 160 us). Neither trips on the 1 ms power-up ramp
       or a 1 ms ramp down.
     - Same bench and rows; the deviations of each step are printed and reported in the README.
   * - R20
     - The supply monitor compared 2/9 of VDD with IOUT, which carries the die's untrimmed level,
       so its rising threshold moved about 37 mV per sigma of pre-trim spread and reached
       2.957 V on a 3.6 sigma die at slow_cold.
     - major
     - The monitor compares a quarter of VDD with VPRE through a 3:1 pair. VPRE is the
       pre-reference's, so the threshold carries neither the untrimmed level nor the code, and
       VPRE still holds at 1.2 V, where VTAP has collapsed. A capacitive divider beside the 98 MOhm
       string makes a dip read low in microseconds.
     - Window bench (assra/window.py): dies scaled to the two ends of the trim window, trimmed at
       27 C, on a slow ramp up to 3.63 V and down to 0 V; own rows window_supply_threshold (rising
       threshold at most 2.90 V) and window_refok_ramp_down (REF_OK low before VREF leaves 1%) at
       the three corners; make brownout.
   * - R21
     - Before REF_OK, VREF sat on VPRE at 587 to 690 mV over the corners, and on the 1 ms ramp
       VSEL reached 1.2 to 1.55 V and VREF 0.75 to 0.86 V.
     - major
     - VPRE is three quarters of a long NMOS diode held near its temperature-flat point, about
       598 mV at tt and 571 to 640 mV over the block's crossings, on 2 pF so that neither the
       injector's surge nor the buffer's start lifts it. On the 1 ms ramp at fast_hot VREF still
       reaches about 780 mV while VDD is near 1 V, before the supply reaches 2.97 V, because the
       VPRE switch of the handover has too little gate drive there to hold VSEL.
     - startup bench figures vref_hold_max_mv (own row startup_hold_level, at most 660 mV, both
       ramps, three corners) and vref_peak_mv (reported); pytest cases of the measurement.
   * - R19
     - Above about 5 kHz the bandgap loop no longer holds PG on VDD, and the 2 to 3% of the
       supply's ripple left across the core's PMOS sources reaches IOUT about six times over
       (gm of the sources times the ladder's 7 MOhm). VTAP carried 15 to 18% of the ripple from
       30 kHz up, PSRR at 10 kHz was 34.4, 28.3 and 41.0 dB (tt, slow_cold, fast_hot), 150 mV
       steps in 1 us moved VREF by 2.0 to 2.4% and steps across the whole range by 11 to 15%.
     - major
     - The buffer takes VTAP through a low pass of 18 MOhm and 3 pF, 75 us with the ladder's own
       6.9 MOhm, in the handover. Its bypass holds the capacitor on VTAP through the power-up and
       opens once delay1 passes half the supply, after REF_OK has risen, so the filter costs the
       power-up about 5 us at slow_cold. A blank leaves the filter in, and only a reset of the
       handover bypasses it again. The core's own tracking error is not reworked, so VTAP still
       carries the ripple and the filter takes it out.
     - Own rows steps_150mv_down and steps_150mv_up (at most 1%) and psrr_10khz (at least 40 dB)
       at the three corners; the step, start-up and psrr benches at seven crossings
       (doc/crossings.rst); make brownout, whose 10 us droop now keeps REF_OK truthful.
   * - R22
     - The trim accepted a reading once two readings 100 us apart agreed within 50 uV, but the
       macro's own noise makes two readings of a tester's 1 to 20 ms aperture differ by 94 to
       39 uV rms. On the model with synthesized noise, 399 of 1000 nominal trims and 193 of 500
       yield draws failed as unsettled with 1 ms readings.
     - major
     - A reading is VREF integrated over a 20 ms aperture, the readings of a read are back to
       back, and two must agree within 160 uV, 4.1 times the rms difference that the noise
       bench's density gives at that aperture. The VTAP filter of R19 halves the noise from
       10 Hz to 1 MHz (533 to 261 uV rms at tt). The 1/f part below 10 Hz, which sets the 20 ms
       figure, is unchanged at 52 uV rms from 0.1 to 10 Hz.
     - tests/test_noise.py (a seeded noisy reader against the density's integrals, both rules, a
       guard that ties the tolerance to the committed density); make trim-noise, recorded in
       doc/trim_yield.rst.
   * - R23
     - The Verilog-A model raised REF_OK from a fixed step at 2.5 V and ramped VREF straight to
       its target, while the transistors hold VREF on VPRE and raise REF_OK only once the
       handover's supply monitor reads good and both delays have run (near 2.7 V at tt on the
       window bench's ramp). A sequence planned from the model was wrong below 2.97 V.
     - minor
     - The model has the monitor's rising and falling thresholds with their hysteresis, the hold
       on VPRE and the two delays, fitted at each corner from the pre-reference and the handover
       on the window bench's ramp at 27 C (benches/model/handover.cir), and VPRE's level and
       temperature term from the buffer bench's pre-reference. Not modelled: how the thresholds
       and delays move with temperature and ramp rate, VREF below the pre-reference's start and
       in the 1 to 2 V range where the VPRE switch lacks gate drive, and the blanking of REF_OK on
       fast steps.
     - The model bench prints the transistors' and the model's rising and falling thresholds and
       REF_OK's rise at each corner; tests/test_model.py stops a rising and a falling supply at
       2.2 V, between the thresholds.
   * - R24
     - The tempco row judged the nominal die only. Ten mismatch samples at tt, each after its own
       27 C trim, gave 4 of 10 above 60 ppm/C with the extracted core (sigma 40.6, worst
       124.5 ppm/C): the error is proportional to absolute temperature, mostly the area ratio
       of Q1 and Q8 (10% per npn13G2 instance in the kit), and the output trim scales it with the
       rest. The nominal die also fell by 15 uV/C at tt, and a fast MOS with high rhigh and the
       npn's low-VBE corner gave 78.0 ppm/C.
     - major
     - Q1 of 25 and Q8 of 200 units in a 17 x 17 array, R1 at 373.3 um so that the slope at tt is
       near zero and centred between the crossings of the MOS against the passive corners, the
       ladder 1.1% shorter to keep midscale near 604 mV. Over 30 samples 1 die still exceeds
       60 ppm/C (89.6); two further attempts are recorded and the row stands in signoff/pending.
       The buffer's output stage went from 27 to 21 units for the supply current at fast_hot.
     - Own rows tempco_mismatch (30 samples, the trim bench sweeps every trimmed die),
       supply_current_corners, and tempco_crossings in signoff/crossings.toml (three crossings);
       make contributions (shares by device group, doc/mismatch.rst); make tempco-mismatch.

Review of the specification as built, and of the plan for the hard macro
------------------------------------------------------------------------

The tree on commit de01efb was run from a clean clone, power-ups were plotted with inner nodes at
crossings, and the plan for the hard macro was read against the kit and the sign-off. Every block
is now drawn and extracted in every row. R27 (every row on the whole extracted macro) waits for
the top cell, and R29 and R30 belong to the wide version.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - On the 1 ms ramp VREF reached 778 mV at fast_hot and 833 mV at sf MOS, 2.97 V and 70 C
       while VDD was near 1.2 V. The NMOS switch from VPRE to VSEL had only VDD - VPRE of gate
       drive, and the buffer's start coupled VSEL up through its input pair.
     - major
     - A PMOS switch (XMPP) in its own well on VSEL, gate on GTAP, beside the NMOS one. It
       conducts from the first volts of the ramp and holds VSEL on VPRE until the hand-over.
     - Own row startup_before_refok (VREF at most 660 mV from the start of the ramp until
       REF_OK, both ramps, three corners) and startup_before_refok_crossings in
       signoff/crossings.toml, with the corner sf_low_supply_hot added; startup_post's
       vref_before_refok_mv and its pytest case.
   * - R26
     - The brown-out, trim-yield and noisy-trim records and the README's block diagram dated from
       earlier cells.
     - minor
     - make brownout, make yield and make trim-noise rerun on the final cells (commit 443d273),
       each record naming its run; the diagram shows Q1 of 25 and Q8 of 200 units. The brown-out
       rerun found a 0.57 us REF_OK pulse inside the 1.2 V dip at fast_hot, not traced yet. make
       curves, make corner-curves, make contributions and make noise-density were not run again,
       and their records say so.
     - doc/brownout.rst, doc/trim_yield.rst, the datasheet's runs table.
   * - R27
     - The command benches would keep the schematic top once the top is drawn.
     - major
     - Open: the top cell is drawn next, and until then cells/assra.spice, with its estimated wire
       loads between blocks, is the top of every row.
     - Not built.
   * - R28
     - The planted ladder fault patched only the schematic, which stops reaching the rows once the
       ladder is drawn.
     - major
     - tests/faults/ladder_lsb_swapped.patch patches cells/trim_ladder.spice and the selection
       table of layout/trim_ladder.py together, and its build redraws the ladder's GDS, so LVS
       passes and trim_step alone catches it. The reversed trim bus patches cells/assra.spice,
       which is the simulated top until the top is drawn.
     - The fault check of signoff/assra.toml: the ladder fault is caught with every block drawn.
       The reversed trim bus is caught by model_agreement, which now misses without it, so that
       fault stands in signoff/pending with the row.
   * - R31
     - A schematic length that is not the drawn units' merged length misses LVS's 1%. The macro
       lands above 0.2 mm2, and CI time grows with every extracted block.
     - minor
     - Every long rhigh is written at its drawn units' merged length (Rb 177 x 10.92 um, the VTAP
       filter 25 x 264 um, the monitor string 8 x 17 x 264 um). The buffer's NMOS mirror is
       interleaved beside its pair's well. Each block's area is in the README and the datasheet.
       CI prints each configuration's time and runs the small ones beside assra.toml. CI takes
       34 minutes with every block extracted against its 20, and no cut was found that leaves
       every row as it is (README, Simulation cost).
     - LVS of each drawn block in its own configuration; area figures; the CI log.
   * - R32
     - `make typical` on a fresh clone stopped at the error amplifier's missing GDS.
     - major
     - `make typical` depends on every drawn block's GDS and the core's netlist. .ci/run runs
       `make typical` and `make test` first, as written in the README, on its clean checkout.
     - .ci/run.
