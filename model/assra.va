// ASSRA behavioural model: VREF against temperature, supply and trim code, with its power-up and hand-over
// Not modelled: the monitor's thresholds and the delays against temperature and ramp rate, the fast-step blanking of REF_OK, and VREF while the pre-reference starts

`include "disciplines.vams"

module assra(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK);
    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK;
    electrical state, monitor, handover, ready;

    // Tap at midscale
    parameter real tap_mid = 0.605;                       // V, VTAP at code 16, 27 C, vdd_fit
    parameter real tap_slope = 0;                         // V/K
    parameter real tap_curvature = -1e-6;                 // V/K^2
    parameter real tap_cubic = 0;                         // V/K^3
    parameter real tap_supply = 0;                        // V/V, about vdd_fit

    // Trim ladder
    parameter real base_units = 175 from (0:inf);         // Rb / Ru

    // Buffer
    parameter real buffer_offset = 0;                     // V, VREF - VTAP at 27 C, vdd_fit
    parameter real buffer_offset_slope = 0;               // V/K
    parameter real buffer_supply = 0;                     // V/V

    // Pre-reference
    parameter real vpre = 0.598;                          // V, VPRE at 27 C, vdd_fit
    parameter real vpre_slope = 0;                        // V/K
    parameter real vpre_supply = 0;                       // V/V

    // Supply and power-up
    parameter real vdd_fit = 3.3;                         // V
    parameter real supply_on = 1.0;                       // V, middle of the pre-reference's power-up step
    parameter real supply_width = 0.1 from (0:inf);       // V
    parameter real startup_tau = 60e-6 from (0:inf);      // s

    // Supply monitor and hand-over
    parameter real monitor_rise = 2.4;                    // V, the monitor reads good above this on a rising supply
    parameter real monitor_fall = 1.95;                   // V, and bad below this on a falling supply
    parameter real monitor_width = 0.01 from (0:inf);     // V
    parameter real monitor_tau = 1e-6 from (0:inf);       // s
    parameter real handover_delay = 85e-6 from (0:inf);   // s, supply good to VREF on the target
    parameter real refok_delay = 50e-6 from (0:inf);      // s, hand-over to REF_OK

    // REF_OK
    parameter real refok_band = 0.01;                     // fraction either side of the target
    parameter real refok_width = 1e-3 from (0:inf);       // fraction of the target

    // Pins
    parameter real supply_current = 0.87e-6;              // A, settled, while powered
    parameter real output_resistance = 100 from (0:inf);  // Ohm
    parameter real code_width = 0.05 from (0:inf);        // V, about VDD/2

    // Smooth threshold of a code pin at half the supply
    analog function real bit;
        input pin, supply, width;
        real pin, supply, width;
        bit = 0.5 * (1 + tanh((pin - supply / 2) / width));
    endfunction

    // Smooth step from 0 to 1
    analog function real step;
        input value, width;
        real value, width;
        step = 0.5 * (1 + tanh(value / width));
    endfunction

    // Smooth test of a value within band either side of a target, its edges width x target wide
    // The width is held at width x 1 mV or more, because the target can pass through zero while
    // VDD is low.
    analog function real within;
        input value, target, band, width;
        real value, target, band, width, scale;
        begin
            scale = width * max(abs(target), 1e-3);
            within = step(value - (1 - band) * target, scale) * step((1 + band) * target - value, scale);
        end
    endfunction

    real supply, dtemp, code, vtap, offset, target, held, powered, threshold, starting, handed, level;

    analog begin
        supply = V(VDD, VSS);
        dtemp = $temperature - 273.15 - 27;

        // Trim code
        code = bit(V(TRIM0, VSS), supply, code_width) + 2 * bit(V(TRIM1, VSS), supply, code_width)
               + 4 * bit(V(TRIM2, VSS), supply, code_width) + 8 * bit(V(TRIM3, VSS), supply, code_width)
               + 16 * bit(V(TRIM4, VSS), supply, code_width);

        // Tap and target
        vtap = (tap_mid + tap_slope * dtemp + tap_curvature * dtemp * dtemp
                + tap_cubic * dtemp * dtemp * dtemp + tap_supply * (supply - vdd_fit))
               * (base_units + code) / (base_units + 16);
        offset = buffer_offset + buffer_offset_slope * dtemp + buffer_supply * (supply - vdd_fit);
        target = vtap + offset;

        // Hold level, VPRE through the buffer
        held = vpre + vpre_slope * dtemp + vpre_supply * (supply - vdd_fit) + offset;

        // Core's power-up state, on a 1 S scale: startup_tau ds/dt = powered target - s
        powered = step(supply - supply_on, supply_width);
        I(state, VSS) <+ startup_tau * ddt(V(state, VSS)) - (powered * target - V(state, VSS));

        // Supply monitor, 0 or 1, with hysteresis: monitor_tau dm/dt = good - m
        // The threshold moves only once m passes 1/2, so the monitor snaps at monitor_rise or
        // monitor_fall and not a few widths early.
        threshold = monitor_rise - (monitor_rise - monitor_fall) * step(V(monitor, VSS) - 0.5, 0.05);
        I(monitor, VSS) <+ monitor_tau * ddt(V(monitor, VSS)) - (step(supply - threshold, monitor_width) - V(monitor, VSS));

        // Hand-over and REF_OK delays
        // Each state rises towards its input with a time constant of delay / ln 2, so it crosses 1/2
        // after the delay, and falls at the monitor's pace once the input is below it. The first
        // waits for the supply and for the core's state within the band, which stands for the
        // handover's comparator and the core's settling that the first delay covers.
        starting = V(monitor, VSS) * within(V(state, VSS), target, refok_band, refok_width);
        I(handover, VSS) <+ handover_delay / ln(2) * ddt(V(handover, VSS))
                            - (starting - V(handover, VSS))
                              * (1 + (handover_delay / ln(2) / monitor_tau - 1) * step(V(handover, VSS) - starting, 0.01));
        handed = step(V(handover, VSS) - 0.5, 0.01);
        I(ready, VSS) <+ refok_delay / ln(2) * ddt(V(ready, VSS))
                         - (handed - V(ready, VSS))
                           * (1 + (refok_delay / ln(2) / monitor_tau - 1) * step(V(ready, VSS) - handed, 0.01));

        // VREF on the pre-reference until the hand-over, then on the core, through the output resistance
        level = handed * V(state, VSS) + (1 - handed) * powered * held;
        I(VREF, VSS) <+ (V(VREF, VSS) - level) / output_resistance;

        // REF_OK, once ready and with VREF within the band
        V(REF_OK, VSS) <+ supply * step(V(ready, VSS) - 0.5, 0.01) * within(level, target, refok_band, refok_width);

        // Supply current
        I(VDD, VSS) <+ powered * supply_current;
    end
endmodule
