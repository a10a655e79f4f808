Design failures
===============

Each note gives what failed, its cause and the fix. They are in the order they were met.

Core settled back in its false state after every kick
  The error amplifier's second-stage sink first mirrored the first stage's diode, so its current
  followed the core current. Once a kick let go, the whole loop could fall back to zero current with
  the amplifier balanced at VA = VB, because nothing pulled PG down. The sink now runs on the
  pre-reference's NBIAS, and the amplifier's second stage is held off while CORE_OK is low.

Operating point of the core bench fell into a transient operating point
  With nodesets on PG, VA and VB only, Newton's method started the middle nodes of the stacked PMOS
  sources at 0 V, failed, and ngspice silently fell back to a short transient, which left the core
  mid-kick (V(ISENSE) at 0.49 V with 134 nA in the sense device). The nodesets now cover the stack
  nodes and the amplifier's inner nodes, and the op converges directly.

Strings of 140 rhigh units stalled the solver
  R2 written as 140 series units of 25 um gave a singular matrix in gmin stepping. Each resistor of
  the core is now one device of the same total length in the schematic. The mismatch of the kit's
  rhigh scales with the area, so one long device draws the same spread as the string.

Sense copy read 17% high
  The quarter-size sense source was one 0.5 um finger while the branch sources were one 2 um finger,
  and the narrow device carried more than a quarter of the current. The branch sources are now four
  0.5 um fingers, so V(ISENSE) lands at 0.99 V against the 1.0 V that the detector expects.

Transients stopped with "timestep too small" at the kick release
  Whole-circuit power-ups stopped a few microseconds after the kick let go, with ngspice naming Q1's
  VBIC instance, and with NaN on every node in some runs. The step size decided which runs failed.
  The pre-reference and handover now carry small capacitors on their slow logic nodes, and every
  transient runs with trtol=1 and a 0.5 us maximum step. A gmin of 1e-10 also cured it but moved
  VREF by 13 mV through the amplifier's high-impedance nodes, so it was not kept.

Operating points at the corners fell into the dead state
  Nodesets copied from a tt power-up failed at slow_cold and fast_hot, a long .nodeset card was
  refused after parameter expansion, and nodesets named nodes that a block no longer had. With
  exact nodesets from a settled power-up at the same corner, Newton's method still met a singular
  matrix at the internal nodes of the kit's resistor model. The op benches now take their operating
  point from a 1 ms transient from a 1 us supply ramp (ngspice's optran), which ngspice polishes by
  gmin stepping, and check REF_OK, CORE_OK and VSEL. That transient still stops with NaN now and
  then at one step size and not at another, so psrr and loop try up to three step sizes and print
  the one that converged. A DC temperature sweep continued from that point fell back to the dead
  state, so tempco powers the part up at each temperature.

Buffer loop measured with the bandgap probe still injecting
  The loop bench's two voltage probes both carried an AC magnitude of 1 during the buffer
  measurement, so the bandgap loop was driven too and the buffer showed a right-half-plane pole and
  12 degrees. Each probe now has its own magnitude, switched with alter between the four AC runs.

Pre-trim spread of 25 mV and three untrimmable samples
  The error amplifier's first stage had 1/10 NMOS loads. In weak inversion their VTh mismatch adds
  to the input offset one for one, and the offset reaches VREF about six times over, so three of
  30 samples needed codes outside 0 to 31. The loads and the pair are now 100 and 80 um2; the
  spread fell to about 16 mV sigma and every sample trims within 1.6 mV. The spread is still above
  the 8 mV at which the plan moves Q1 to nine units.

Core started twice
  The kick ended only when CORE_OK rose, and CORE_OK also waited for the pre-reference's running
  flag, so the core ran at ten times its current for 25 us. Ending the kick on ABOVE alone was not
  enough: the detector's lag still let the current pass its running value, and the amplifier,
  released from a first-stage output held at VDD, slewed PG past the running point. The kick now
  ties PG to a diode copy of a core source on eight NBIAS units, which parks the core near 90%
  of its running current, and the amplifier's first-stage output is held at a diode copy of its
  second stage instead of VDD.

Current limit on the amplifier's second stage made start-up worse
  A PMOS limiter in series with the second stage, meant to let the kick win against an adverse
  offset, turned the kick and the amplifier into a relaxation oscillator at tt and left slow_cold
  in the dead state. It was not kept.

Strong-inversion amplifier loads latched into a high-current state
  NMOS loads of W/L 1/50 in the first stage raised the pair's drains so far that the pair ran out of
  headroom once the core current grew, and the loop settled with PG near 1.4 V and VTAP at 2.9 V.
  The loads are now 6/30 with 5 MOhm of rhigh in every source, which gives most of the matching
  gain with the drains near 0.9 V.

Delay threshold latched at power-up
  The snap transistor that speeds the second delay's threshold was driven by its own output, so at
  power-up it held t2b low and REF_OK rose together with VSEL. The snap now runs only while the
  latch is set, and the first delay's snap only while CORE_OK is high.

Supply monitor read backwards
  The first supply comparator took its output from the wrong side of the mirror and reported a good
  supply as bad, so REF_OK never rose. The output now comes one inversion later, and the hysteresis
  switch follows the bad state.

Time step too small at Q1 after the delays were redrawn
  The new threshold detectors switched nodes with only device capacitance, and the transient
  stopped at fast_hot with ngspice naming Q1's VBIC instance, as in the first landing. The slow logic
  nodes of the handover now carry 100 fF. The collector-base straps of Q1 and Q8 were removed: with
  them the same run still failed, and without the bounded kick they had only moved the failure.

Core current dipped to 60% after every hand-over
  With the kick parking the core, the current still fell to about 60% of its running value after
  the amplifier took over, and at slow_cold VTAP needed 260 us to settle. The amplifier's tail is a
  copy of the core current, so during the kick its first stage was still charging its mirror nodes,
  and the PMOS side of the fold was off at the hand-over. One NBIAS unit now feeds the tail from the
  pre-reference as a keep-alive, and the current rises from the parked value without a dip.

Phase margin of the bandgap loop under 50 degrees
  The W/L 1/80 core sources and the doubled tail took the bandgap loop to 47 degrees at tt. The tail
  went back to a quarter copy, the keep-alive added a unit, and the Miller network grew to 1.5 pF
  with 2.2 MOhm, which gives 61 to 67 degrees over the three corners.

optran stopped at Q1 at fast_hot
  Without the step-size retries, the psrr deck's transient operating point stopped at Q1 at
  fast_hot, while the loop deck, with the same circuit and two 0 V probes more, converged. Its
  nodesets were from the first landing and no longer matched the circuit. The op benches now take
  every net's value at the end of a plain 1 ms power-up as nodesets and add 1 TOhm on every node,
  and Newton's method converges in a few iterations at every corner tried.

REF_OK stayed high through a dip to 1.2 V
  CORE_OK stayed high at 1.2 V because the core still ran at a reduced current, the supply monitor
  cannot decide at 1.2 V, and its 100 fF node loads made it take 100 us at 3.3 V. A fast drop
  detector now pulls REF_OK low within a microsecond, the handover's enable includes the supply
  monitor and the detector, and the monitor's nodes carry 13.5 fF.

REF_OK fell after VREF had left its band
  On a 1 us supply edge to 1.2 V, VREF was 1% low 70 ns into the edge, with VDD only 150 mV
  down, while the first fast-drop detector (a PMOS from a lagging copy of VDD) tripped only a
  threshold down, at about 380 ns. Gate capacitance to nodes that follow VDD pulled the
  high-impedance ladder and the buffer. The buffer's input pair had its well on VDD, 60 um2 of
  gate to well on VSEL and on VREF, and its Miller nulling resistor was triode NMOS with their
  gates on VDD. The comparator's and the supply monitor's pairs on VTAP and IOUT also had their
  wells on VDD, and the 31 on switches of the ladder take their gates from inverters on VDD. VSEL
  fell by half of the supply step. The pairs now sit in wells on their own tails and the nulling
  resistor is rhigh, which took VSEL's fall at 70 ns from 79 to 25 mV. Running the ladder's
  inverters from a rail that lags VDD by 2.5 us took it to 5 mV, but every code change then
  pulled that rail down by 0.4 to 0.7 V, VTAP dipped by 50 to 80 mV for 10 us, and the ladder
  bench stopped with a time step too small at slow_cold, so the inverters stay on VDD. The detector is now a matched PMOS pair in a
  well on the lagging copy, with one gate on a diode and the other following VDD through a
  capacitor, so it trips about 80 mV into a fast drop. REF_OK now falls 85 to 137 ns into the
  edge and VREF leaves its band 179 to 385 ns into it, at all three corners and both dips.

Handover faster than the core at fast_hot
  With the shorter threshold-based delays, REF_OK rose at fast_hot while VTAP was still 7% low,
  because the core settled 80 us after the hand-over. Holding the kick until the core is parked,
  the keep-alive tail and 20% larger delay capacitors fixed it. At slow_cold, where the delays
  are longest, the part is ready 447 us after the supply crosses 2.97 V.

Supply monitor tied to the code
  The first supply monitor compared VDD/5 with VTAP. VTAP moves with the trim code, so at code 31
  the threshold rose above 2.97 V, the handover dropped REF_OK at slow_cold during the ladder bench,
  and trim_range and trim_step failed there. The monitor now compares 2/9 of VDD with IOUT, the top
  of the ladder, which carries the same current into every code.

Operating point of the extracted core
  With bandgap_core extracted, Newton's method from the settled power-up failed for loop at tt and
  fast_hot and for psrr at fast_hot, and gmin and source stepping then found the dead state. The
  same extracted netlist without its 40 dummy npn13G2 converged (loop at tt, 62 degrees). The
  cause is in the simulator, not in the circuit. ngspice starts every bipolar junction at its
  critical voltage in the first iteration of an operating point, unless the instance is marked
  off, and from there the VBIC model does not converge to a junction at 0 V. A deck with one
  npn13G2 whose base and emitter sit on the same node and a 1 kOhm divider fails the same way
  (with any collector voltage, and with the base up to 0.3 V), while base-emitter biases of 0.5 V,
  or the same model card with `off` on its instance, converge at once. The kit's subcircuit gives
  no way to pass `off`. These did not help: selft=0 on every npn (the extraction also leaves out
  the schematic's selft=0, so self-heating is on and adds a NaN in the temperature limiting),
  a gmin of 1e-10, 1000 or 5000 iterations, reltol 1e-3, the dummies' collectors on VDD, and the
  dummies on a net of their own. A transient operating point (ngspice's optran) from the failed
  Newton iterate reached the running state, but not its DC point, so psrr at fast_hot read 50.4,
  46.9 and 48.1 dB after 1 us, 100 us and 2 ms against 48.8 dB without the dummies. The rows
  simulate the core as its schematic, and its extracted netlist is judged in its own
  configuration.

tempco timed out with the extracted blocks
  The DC sweep over temperature in 1 C steps took more than 30 minutes per corner with the
  extracted blocks, so signoff stopped it. It now runs in 5 C steps from 25 C.

Model 0.62 mV low at slow_cold
  The first fit put the middle of the model's power-up step at 2.8 V with a width of 50 mV, the
  supply monitor's threshold. At slow_cold VDD is 2.97 V, where tanh reaches only 0.9978, so the
  model's VREF sat 0.11% (0.62 mV) low against the transistors. The step now sits at 2.5 V and is
  flat to 1e-8 over the operating range, and model_agreement fell to 0.056 mV at slow_cold.

Model trim read VREF to four digits
  The model's reader took VREF from an ngspice echo, which prints four significant digits, so the
  yield's readings came in 0.1 mV steps. It now reads the value from a wrdata file at full
  precision.

Extracted core in the rows
  The dummies that stopped the operating point (note above) carry no current and hold no
  capacitance between nets, since all four of their terminals sit on VSS, and LVS drops them too.
  The rows now simulate signoff's extraction with those 40 instances dropped, named by the cell's
  `extracted` key. Every operating point converged at once at the three corners (psrr at fast_hot
  48.79 dB, the same as on the schematic).

Supply monitor tied to the die
  On IOUT the monitor carried the die's untrimmed level, about 37 mV of threshold per sigma of
  pre-trim spread, so a die near the top of the trim window read good only above 3.1 V at
  slow_cold (window bench on the cell as it was). Referred to VTAP it no longer did, but on a dip
  to 1.2 V VTAP collapsed to 0.38 V along with the core, the monitor's 110 MOhm string took about
  100 us to follow the supply, and REF_OK came back after its second delay with VREF at 0.38 V
  (brown-out bench, 75 us of REF_OK invalid at tt). VPRE holds at 1.2 V, so the monitor now
  compares with VPRE, and a capacitive divider beside the string follows a dip at once. The string's
  own substrate capacitance still made the monitor lag a 1 ms ramp by about 0.3 V with a 2/9 tap
  (rising threshold 2.83 V at fast_hot against the window row's 2.90 V), so the tap is now a
  quarter of VDD, with the rising threshold near 2.4 V on the ramp.

Fast-drop detector too slow for small steps
  With 40 nA of sinks against the diode's 10 nA (a trip about 70 mV into the edge) and its
  lagging rail on 0.49 pF, a 150 mV drop in 1 us never tripped the detector at tt and fast_hot, and
  VREF was 2.3% low for 6 us with REF_OK high. Part of the gate's swing is lost to the diode,
  whose own impedance (about 3 MOhm at 10 nA) is close to the 5 MOhm that joins it to the gate, so
  the diode follows the gate down. Two sinks (a trip about 20 mV in), 1 pF on the lagging rail and
  0.66 pF on the gate now trip it before VREF leaves its band at the three corners and the seven
  crossings of the step bench. Halving the detectors' bias to 5 nA to save supply current was tried, and
  REF_OK then fell 0.11 us after VREF had left its band on the 150 mV drop at fast_hot.

Rise detector tripped by the power-up ramp
  With 10 MOhm and 0.66 pF the rise detector's gate lagged the 1 ms power-up ramp by 33 mV, which
  tripped it for the whole ramp and held REF_OK off until 15 us after the ramp ended. 5 MOhm
  halves the lag, and neither detector now trips on a 1 ms ramp.

Pre-reference spread
  A single narrow NMOS diode put VPRE anywhere from 544 to 724 mV over the MOS, rhigh and
  temperature crossings of the block. A diode plus a PTAT voltage is flat only near 0.8 V, and a
  PMOS diode spread as much, so VPRE is now three quarters of a long diode held near its flat
  point (571 to 640 mV). The divider doubled VPRE's impedance, and as the buffer started its input
  well threw enough charge onto VSEL and VPRE to lift VREF to 670 mV at fast_hot on the 1 us ramp;
  2 pF on VPRE holds it to 643 mV.

Brown-out bench stopped at fast_hot
  With the extracted core, the brown-out transient stopped with a time step too small at a Q8 unit
  on the falling edge of the 0 V dip at fast_hot. A step limit of 0.25 us instead of 0.5 us runs
  through, at about 2.4 minutes a corner.


VTAP filter bypassed only until the latch
  The first filter had 20 MOhm and 5 pF, and its bypass was closed while the latch was low. The
  5 pF on VTAP slowed the tap's rise, so at the latch VTAP was still 3% below its final value at
  tt. The filter froze that error and VREF crept up over 150 us after REF_OK had risen
  (startup_refok_valid 157 us at tt, start-up 603 us at slow_cold). With 3 pF and the same bypass,
  REF_OK was still 12 us early at fast_hot on the 1 us ramp. The bypass now stays closed until
  delay1 passes half the supply, after REF_OK, and the capacitor is 3 pF.

Bypass threshold on delay1
  A threshold of two NMOS gate voltages on delay1 drew its 5 nA load for as long as the macro ran
  and left the bypass gate at 0.5 V. A CMOS inverter draws nothing once delay1 has reached the
  rail, but its gates slowed delay1 and moved the start-up at slow_cold to 478 us. With
  3 um gates the inverter's crossbar current kept the supply above 5 uA for 16 us longer at
  fast_hot. The inverter keeps 10 um gates, and delay1's capacitor is smaller by their
  capacitance (117 instead of 135 fF), which brings slow_cold back to 463 us.

Ladder bench behind the VTAP filter
  With the filter in, the ladder bench's 20 us a code left VREF far from each code's value, and the
  bench reported range 0 and step 999 mV. Operating points per code from the running state's
  nodesets fell into the core's zero-current state at most codes, and so did a dc sweep of the
  code. The bench now dwells 500 us a code (about seven time constants) at a 5 us step limit. With
  100 ns code edges that limit stopped the transient at a Q8 unit at fast_hot, so the edges take
  1 us.

Tempco of the trimmed dies spread over mismatch
  The tempco row judged only the nominal die. Ten mismatch samples at tt, each after its own
  trim, gave 3 of 10 (schematic core) and 4 of 10 (extracted core) above 60 ppm/C. The curves
  were straight lines of different slope: an error proportional to absolute temperature in the
  core's PTAT term, which the output trim scales with the rest and can't take out. By device
  group (assra/contributions.py, 10 samples a group on the extracted core of nine and 72 npn),
  the slope's sigma was 23.7 uV/C from the npn array, 6.7 from the core's PMOS sources, 6.4 from
  the amplifier's mirrors (their current error is a PTAT offset at a pair in weak inversion),
  4.7 from R1 and R2 and 0.7 from the amplifier's pair. The kit draws every npn13G2 with a 10%
  area sigma whatever its size, so Q1 is now 25 units and Q8 200 in a 17 x 17 array, and R1
  (373.3 um) puts the nominal slope near zero. Over 30 samples at tt the slope's sigma fell
  from about 26 to 17.5 uV/C, and 1 of 30 dies still exceeds 60 ppm/C (doc/tempco_mismatch.rst).

Core sources twice as long
  With the core's PMOS sources at W/L 1/160 instead of 1/80, for half the current error, the
  macro never raised REF_OK at tt: the core settled with VA 35 mV above VB, VTAP at 0.29 V and
  CORE_OK low, so the amplifier no longer closed the loop at the larger VSG (PG at 1.98 V). With
  W and L both doubled (2/160) the operating point is the old one, but PG carries four times the
  gate and REF_OK rose 57 us later at tt. That variant gave 1 of 30 dies above 60 ppm/C (60.9) on
  the schematic core and was not kept, because the start-up at slow_cold already sits 37 us
  inside its 500 us limit.

Operating points per code in the tempco bench
  To save the power-up of each read, the tempco bench first read each code from an operating
  point started from the nodesets of a power-up at midscale. At another code the operating point
  fell into the core's zero-current state, with or without the ladder's nets among the
  nodesets, and a transient that moved the code pins from that state stalled at a 10 ps step. The
  bench keeps the power-up reads; each read now saves every net and its end state is where the
  temperature sweep starts, which takes out the second power-up at the trimmed code.

Crossings of the MOS and passive corners tilt VREF
  A fast MOS with high rhigh and the npn's low-VBE corner at 3.63 V gave 78.0 ppm/C, and a slow
  MOS with high rhigh and the same npn corner 65.6 ppm/C (tempco bench outside CI on the drawn
  core of nine and 72 npn). High rhigh lowers every branch current and the npn corner raises Is,
  and both lower VBE by an amount proportional to T that the output trim scales and can't take
  out. The locked corners pair them so that they cancel. After the array grew the first case
  still read 61.4 ppm/C against 54.4 ppm/C for its mirror (slow MOS, low rhigh, high-VBE npn),
  so R1 went from 374 to 373.3 um to centre the slope between the two: both read 57.8 ppm/C,
  and three crossings are rows of signoff/crossings.toml.

Ladder bench stopped under the planted ladder fault
  With the array at 225 units the planted swapped-LSB ladder stopped the ladder bench with a time
  step too small at a Q8 unit at slow_cold, 9.5 ms into the run at a code edge, so the fault check
  saw an error instead of a missed trim_step. A 2 us step limit stopped in the same way; code
  edges of 5 us instead of 1 us run through (step 9.14 mV under the fault, 3.174 mV without it at
  slow_cold).

Trim step over its limit after the slope was centred
  Shortening R1 for a flat slope raised the untrimmed midscale to about 611 mV at slow_cold, and
  the ladder's step, a fixed fraction of it, to 3.2012 mV against the 3.2 mV of trim_step. The
  ladder's base and units are 1.1% shorter, which brings midscale back near 604 mV and the step to
  3.174 mV at slow_cold.

VREF on a 1 ms ramp above its final value before REF_OK
  On the 1 ms ramp VREF reached 778 mV at fast_hot and 833 mV at sf MOS, 2.97 V and 70 C while
  VDD was near 1.2 V. The handover's NMOS switch from VPRE to VSEL had only VDD - VPRE of gate
  drive there, and the buffer, starting with its tail near VDD, coupled VSEL up through its input
  pair's gate capacitance. A PMOS switch (XMPP, in its own well on VSEL) beside the NMOS one,
  whose gate sits on GTAP, conducts from the first volts of the ramp and holds VSEL on VPRE: the
  same runs then read 638 and 642 mV, with the ready times unchanged (startup bench, schematic
  handover).

Pre-reference drawn with its logic over the resistor array
  The first drawing of the pre-reference put the start-up and detector nodes' capacitors over the
  resistor array, with long parallel Metal4 drops at 1 um pitch and trunks at 0.8 um pitch. Its
  extraction gave the logic nets 50 to 120 fF of wiring coupling each (DET 85 fF, 30 fF of it to
  KICKENB) and the bias nets 10 to 20 fF to the kick's switching nodes. With it in the macro the
  power-up at slow_cold on the 1 us ramp took 517 us against 500 us, VREF before REF_OK reached
  688 mV at fast_hot and PSRR at 10 kHz fell to 38.4 dB at tt, from NBIAS ripple. The block was
  redrawn as three groups (bias, start-up, detector), each an NMOS row under a PMOS row around one
  shared channel, with each small capacitor beside its devices and the supplies between the bias
  trunks and ISENSE. Logic nets now carry at most 23 fF of wiring capacitance in all, no bias net
  couples more than 0.8 fF to a switching net, and the same runs read 471 us, 646 mV and 41.8 dB
  (handover still as its schematic).

Trim step read high at slow_cold once the ladder was drawn
  With the ladder extracted, the ladder bench read a trim step of 3.2565 mV at slow_cold against
  3.2 mV. Each code dwelt 500 us, about 3.6 time constants of the VTAP filter at slow_cold (about
  140 us with its high rhigh at 0 C), and the code edges' kicks had not settled by the read. A
  dwell of 800 us gives 3.1707 mV there, and the bench takes about 4 minutes a corner.

Handover drawn with long parallel tracks
  The first drawing of the handover ran its logic on long Metal3 tracks side by side, and the
  delay and latch nodes carried about 100 fF of wiring capacitance each (delay1 107 fF, 34 fF of
  it to delay2). With it in the macro REF_OK came at 421 us at tt on the 1 us ramp instead of
  286 us. The script also read its devices from the schematic. It was redrawn in six tiers by
  function with every device listed, the delay nodes on short Metal1 buses beside their devices
  and each capacitor over its own devices: delay1 and delay2 now carry 12 and 8 fF, and REF_OK
  comes about 10 us later than with the schematic handover at tt and 16 us later at slow_cold.
  A first version of the redrawing shorted VDD to NBIAS on Metal3 where two channels' tracks ran
  to their trunks at one height, and the script now rejects Metal3 overlaps across channels.

Supply rejection at 10 kHz lost to bias nets that must follow VDD
  With every block extracted, PSRR at 10 kHz read 39.5 dB at slow_cold against 40 dB. Removing
  wiring capacitance net by net in the extracted netlist (scratch ngspice runs of the psrr deck)
  showed where it went: the PMOS gate biases PBIAS of the pre-reference and the handover and
  the error amplifier's OUT1 must follow VDD, and a few femtofarads from them to VSS or to
  NBIAS put the supply's ripple into every current source. Moving only the pre-reference's
  PBIAS capacitance to VDD was worth 1.9 dB, OUT1's 1.7 dB and the handover's NBIAS 1.4 dB. The
  pre-reference now has VDD shields beside and Metal1 VDD under every PBIAS track, the error
  amplifier has Metal1 VDD under OUT1, and the handover keeps NBIAS away from PBIAS. PSRR at
  10 kHz then reads 40.8 dB at slow_cold. Keeping the handover's NBIAS from PBIAS costs about
  4 us of start-up at slow_cold, which now takes 491.7 us against 500 us. A 1 pF capacitor from
  the pre-reference's PBIAS to VDD, tried in a scratch run, gave another 1.8 dB but 13 us more
  start-up at slow_cold, and was not kept.

Tempco at a crossing over its limit once every block was drawn
  With the pre-reference, ladder, handover and buffer extracted, the slow MOS with low rhigh
  crossing read 61.8 ppm/C and the fast MOS with high rhigh one 51.2 ppm/C (signoff run of
  signoff/crossings.toml outside CI), against 57.8 ppm/C for both with the core and amplifier
  alone extracted. The drawn blocks tilted VREF by about 5 ppm/C towards a rising slope. R1 went
  from 373.3 to 374.36 um, two units of 187.18 um, which gives 56.7 and 56.6 ppm/C.

Model against transistors off by 1.25 mV once the handover was drawn
  With every block extracted, model_agreement read 1.25 mV at slow_cold against 1 mV (clean-clone
  CI). VSEL sat 0.79 mV below VTAP at slow_cold and VTAP 0.37 mV below the core bench's tap,
  because the configuration's rshunt of 1 TOhm on every node drew about 45 pA through the VTAP
  filter's 18 MOhm from the nodes on its far side, most of them the internal nodes of the 25
  drawn units of the filter resistor and of their kit models. An operating point with 1e14 Ohm
  gave 7.9 uV (scratch run outside CI). rshunt is a solver aid and not a circuit element, but
  with 10 TOhm the tempco bench's temperature sweep at tt left the running state at 5 C, so the
  configuration keeps 1 TOhm and the row stands in signoff/pending, with the planted fault that
  needs it.

REF_OK pulse in a 1.2 V dip at fast_hot with every block drawn
  make brownout on the drawn blocks showed REF_OK at 0.65 to 0.86 V for 0.57 us, 48 us into the
  200 us dip to 1.2 V at fast_hot, while VREF sat at 453 mV: above the instantaneous VDD/2 that
  the bench judges. With the four newer blocks as schematics it stayed low. Not yet traced or
  fixed; doc/brownout.rst records it.

N+ diffusion of the long pre-reference NMOS beyond 20 um of a substrate tie
  XNV (0.5 by 100 um) had its ptap strip only below it, so the upper 82 um of its N+ diffusion
  lay more than 20 um from a substrate tie, against latch-up rule LU.b, which the kit's rule table
  states for every portion of N+ Activ. The kit's KLayout deck flags only an N+ shape that has no
  part within 20 um of a tie, so its DRC passed. A unit longer than 18 um now gets a tie strip
  along its right side in NMOS rows as it did in PMOS rows; a scratch KLayout script that
  subtracts the ties grown by 20 um from the N+ Activ outside NWell finds nothing left in any of
  the six drawn blocks.
