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
  │ (VPRE,     │◄────┤ Q1 x9, Q8 x72│      └──────┬──────┘  │
  │  NBIAS,    │ISENSE└─┬───▲──────┘        VTAP │          │
  │  CORE_OK)  │     VA,VB│   │PG                ▼          │
  │            │     ┌────▼───┴──┐        ┌────────────┐    │   ┌────────┐
  │            │     │ error_amp │        │  handover  ├VSEL┼──►│ buffer ├──► VREF (2 pF, 10 MOhm)
  │            ├─────┴───────────┴───────►│ comparator,│    │   └────────┘
  │            ├─ VPRE, NBIAS, CORE_OK ──►│ delays,mux ├────┴──────────────► REF_OK
  └────────────┘                          └────────────┘
```

## Results

bandgap_core and error_amp are drawn (layout/*.py) and pass DRC and LVS in their own analog
configurations. Every row of `signoff/assra.toml` simulates those two blocks as extracted
(capacitance only) and the other four as schematics with estimated wire loads. The limit column is
the specification's, or ours for the rows marked "own".

| row | limit | tt, extracted core and amplifier | from |
|---|---|---|---|
| vref_trimmed_typical, vref_trimmed | at most 3 mV | 0.33 mV (code 15, midscale 602.8 mV) | trim bench |
| trim_window_margin (own) | at least 36 mV | 46.5 mV | trim bench |
| trim_single_kick (own) | exactly 1 | 1 | trim bench |
| startup_time, 1 us and 1 ms ramps | at most 500 us | 264.4 us and 6.6 us | startup bench |
| startup_overshoot | at most 5% | 0.29% and 0.51% | startup bench |
| startup_single_kick (own) | exactly 1 | 1 and 1 | startup bench |
| startup_refok_valid (own) | 0 us | 0 and 0 | startup bench |

These tt figures come from `signoff sim signoff/assra.toml trim --corner tt --samples 0` and
`signoff sim signoff/assra.toml startup --corner tt` on this tree. The other rows, corners and the
30 mismatch samples are judged by `signoff run signoff/assra.toml` in CI, whose table
(build/signoff/assra/spec/table.md) is the record; this README does not restate figures that were
not seen. Start-up at the locked corners and at crossings of MOS, rhigh, supply and temperature is
tabulated in doc/crossings.rst (schematic, every case one kick and REF_OK never early; slowest is
slow_cold at 436 us).

The drawn blocks, from their analog configurations:

| block | area | wiring capacitance | row on the block alone (tt, slow_cold, fast_hot) |
|---|---|---|---|
| bandgap_core | 165 x 218 um | 1337 fF | core_balance, 87.4, 65.9 and 128.9 nA (60 to 140 nA) |
| error_amp | 124 x 251 um | 1811 fF | amp_gain, 127.8, 141.1 and 113.6 dB (at least 60 dB) |

Supply current at tt is 0.86 uA (trim bench, extracted core and amplifier). During power-up the
supply current peaks at 56 uA for a few nanoseconds at each logic edge and spends 6 us above 5 uA
at tt (startup bench, idd_peak_ua and idd_above_5ua_us); doc/crossings.rst lists the peak at
every crossing (31 to 76 uA).

## Blocks

| cell | ports | what it does |
|---|---|---|
| `prereference` | VDD VSS VPRE NBIAS KICK ISENSE CORE_OK | beta-multiplier bias with a start-up that turns off, VPRE from a diode NMOS, NBIAS for every sink, a kick that ties PG to a diode copy of a core source on eight NBIAS units while RUN and not ABOVED, and CORE_OK = RUN and ABOVED, where ABOVE comes from V(ISENSE) across three R2 of rhigh and ABOVED rises about 15 us after it |
| `bandgap_core` | VDD VSS PG VA VB IOUT ISENSE IBIAS | Banba core: Q1 of 9 unit npn13G2 at VA, Q8 of 72 under R1 at VB, R2 from each, PMOS sources on PG for both branches, the output branch, a half copy for the sense and a quarter copy for the amplifier's tail |
| `error_amp` | VDD VSS INP INN OUT IBIAS NBIAS EN | PMOS-input two-stage Miller amplifier with 5 MOhm of degeneration in every mirror device and a keep-alive tail unit from NBIAS. Its second stage is a PMOS common source from VDD, so PG follows VDD. While EN (CORE_OK) is low the first-stage output sits on a diode copy of the second stage, which then carries only its sink's current |
| `trim_ladder` | VDD VSS IN TAP TRIM0..TRIM4 | Rb of 175 units and 31 units Ru of rhigh, a 5-level NMOS switch tree and the code inverters |
| `handover` | VDD VSS VPRE VTAP NBIAS CORE_OK VSEL REF_OK | comparator of VTAP against half of VPRE plus 70 mV, first delay then VSEL moves to VTAP, second delay then REF_OK. Each delay ends at an NMOS threshold. Everything is held reset unless CORE_OK, the supply monitor (VDD/5 against VTAP, good above about 2.87 V) and the fast-drop detector all agree, and a fast supply drop pulls REF_OK low directly |
| `buffer` | VDD VSS INP INN OUT NBIAS | PMOS-input two-stage Miller buffer in unity gain, driving 2 pF and 10 MOhm |

`cells/assra.spice` wires the six blocks and adds the wire loads between them. It is not a listed
cell, so the benches include it and signoff supplies the leaf cells. Against the plan, the error
amplifier has two more ports: NBIAS, because a second-stage sink that followed the core current let
the loop fall back to zero current, and EN, for the kick. The core resistors R1 and R2 and the
ladder's Rb are one device each in the schematic, because strings of the kit's resistor model
stalled the solver; the layout draws R1 and R2 as 200 um units, which LVS merges.

## Trim

Test engineering runs `assra/trim.py`. It reads VREF at midscale (code 16) at 27 C, takes the value
only once two readings at least 100 us apart agree within 50 uV, computes the code from the ladder's
ratio Rb/Ru = 175 as round(600 mV / V16 x 191 - 175), clamped to 0 to 31, applies it and reads
again; the verified reading judges the part. A missing, garbled
or unsettled reading fails the trim. The procedure talks to whatever reads VREF through one method,
`read(code, attempt)`, so the same code drives ngspice now (`assra/bench.py`), the model later and a
tester channel in production.

## Using it

Two commands do everything from a clone. The first powers up and trims the typical die and prints
VREF, the code, REF_OK's time and the supply current; the second runs the unit tests.

```
make typical     # signoff sim signoff/assra.toml trim --corner tt --samples 0
make test        # python3 -m pytest -q tests
```

`signoff` is the project's sign-off command and must be installed (it is on the design machines).
`signoff run signoff/assra.toml` runs every bench at the three corners and the mismatch samples; its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every unmet row and every part of the
specification not built yet. `make blocks` runs the block benches at the three corners.

The tools are ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. Both commands first install the
Python packages of requirements.txt (numpy and pytest). scipy is not used yet, so it is not installed.

## Simulation cost

On this 8-core machine a power-up of the whole circuit to 1.5 ms takes 15 to 30 s at tt and about
80 s at slow_cold with every block as a schematic; with bandgap_core and error_amp extracted it
takes about three times as long. The op benches (psrr, loop) still take their operating point from
ngspice's transient start with up to three step sizes, and one such bench took 3.6 minutes at tt on
the schematic. `.ci/run` prints the time of each configuration and of the whole run; the figure of
the last clean-clone run is in the closing notes of the work, not here, since it moves with every
change.

## Open work

See `signoff/pending`: the Verilog-A model and its bench (model_agreement), the 500-draw trim yield,
the brown-out bench, the planted layout fault and the datasheet. Besides those, three repairs of the
first landing's review are open (doc/design_review.rst): psrr and loop still use the step-size
retries, tempco powers the part up at six temperatures instead of continuing one power-up, and the
block benches of the pre-reference and the core still use stand-ins. The pre-trim spread and its
contributions are in doc/mismatch.rst. `doc/design_review.rst` keeps the review table and
`doc/failures.rst` the design failures.
