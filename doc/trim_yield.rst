Trim yield
==========

The production trim is judged on the Verilog-A model over 500 mismatch draws, because 500 trims of
the transistors would take hours. `make yield` runs it in three steps:

1. `signoff sim signoff/assra.toml model_fit --corner tt --samples 30` fits the model's block
   parameters (the core with its amplifier into the ladder, the ladder's code law, the buffer's
   offset) for each of the sign-off's 30 fixed mismatch seeds at tt.
2. `python3 -m assra.trim_yield` draws 500 parameter sets (seed 1) from a normal distribution with
   each block's sample mean and covariance. The core, the ladder and the buffer are drawn apart,
   because their benches are separate netlists whose mismatch draws are unrelated. Each draw is
   trimmed by the production procedure of assra/trim.py at 27 C and 3.3 V, reading the model's
   VREF from an operating point, and is binned against 600 mV +/- 3 mV.
3. `doc/plots/draw_yield.py` draws the pre-trim and trimmed distributions (plots/trim_yield.png).

The run recorded here was made on 2026-12-22 on this 8-core machine, from the schematic blocks with
error_amp extracted, as the sign-off configuration simulates them. Step 1 took 3 min 43 s with other
simulations beside it, and steps 2 and 3 took 10 s.

Result
------

.. list-table::
   :header-rows: 1

   * - figure
     - model, 500 draws
     - transistors, 30 samples (sign-off trim bench)
   * - parts binned PASS
     - 500 (100%)
     - 30
   * - pre-trim VREF at code 16, mean
     - 605.24 mV
     -
   * - pre-trim sigma
     - 7.65 mV
     - 8.01 mV
   * - worst trimmed error
     - 1.63 mV
     - 1.68 mV
   * - trimmed sigma
     - 0.93 mV
     -
   * - draws that needed a step correction
     - 19
     -

No draw failed, so there is no failing draw to list. The codes used were

.. list-table::
   :header-rows: 1

   * - code
     - 5
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
     - 21
   * - draws
     - 1
     - 3
     - 3
     - 14
     - 32
     - 60
     - 65
     - 76
     - 85
     - 71
     - 45
     - 27
     - 10
     - 4
     - 4

The draw at code 5 is 37.8 mV high before trim, 4.3 sigma out, and still trims to 600.8 mV.

.. image:: plots/trim_yield.png

What the model leaves out
-------------------------

The model's code law is a straight ladder, VTAP(code) = VTAP(16) (Rb/Ru + code)/(Rb/Ru + 16), with
Rb/Ru fitted per sample. With mismatch the 31 units of Ru differ, and the fit leaves 150 to 515 uV
between the law and the ladder's own 32 taps (255 uV on average). The draws therefore lack the
ladder's differential nonlinearity, which can add up to about half a millivolt to a trimmed error.
The transistors' own 30-sample trim, which has it, gives a worst error of 1.68 mV.

Rb/Ru comes out at 172.3 on average over the 30 samples (170.5 to 174.2, sigma 0.93), against 175.3
at tt without mismatch. The kit's mismatch model of rhigh draws the number of standard deviations
of each resistor about 1 rather than 0, so every resistor moves by one sigma of its own mismatch,
and a short Ru unit moves more than the long Rb. Every mismatch run of the macro carries this
shift. The trim procedure assumes 175, which is why 19 of the 500 draws missed by more than half a
step after the computed code and took one step correction.
