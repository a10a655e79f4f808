// ASSRA behavioural model: VREF against temperature, supply and trim code, with its power-up

`include "disciplines.vams"

module assra(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK);
    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, VREF, REF_OK;
    electrical state;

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

    // Supply and power-up
    parameter real vdd_fit = 3.3;                         // V
    parameter real supply_on = 1.8;                       // V, middle of the power-up step
    parameter real supply_width = 0.05 from (0:inf);      // V
    parameter real startup_tau = 60e-6 from (0:inf);      // s

    // REF_OK
    parameter real refok_band = 0.01;                     // fraction below the target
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

    real supply, dtemp, code, vtap, target, powered, refok_scale;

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
        target = vtap + buffer_offset + buffer_offset_slope * dtemp
                 + buffer_supply * (supply - vdd_fit);

        // Power-up state, on a 1 S scale: startup_tau ds/dt = powered target - s
        powered = 0.5 * (1 + tanh((supply - supply_on) / supply_width));
        I(state, VSS) <+ startup_tau * ddt(V(state, VSS)) - (powered * target - V(state, VSS));

        // VREF through the output resistance
        I(VREF, VSS) <+ (V(VREF, VSS) - V(state, VSS)) / output_resistance;

        // REF_OK
        // The step's width is held at refok_width x 1 mV or more, because the target can pass
        // through zero while VDD is low.
        refok_scale = refok_width * max(abs(target), 1e-3);
        V(REF_OK, VSS) <+ supply * powered
                          * 0.5 * (1 + tanh((V(state, VSS) - (1 - refok_band) * target) / refok_scale));

        // Supply current
        I(VDD, VSS) <+ powered * supply_current;
    end
endmodule
