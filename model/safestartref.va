// Behavioural model of the safestartref reference: static VREF and wake-up from power-down.

`include "constants.vams"
`include "disciplines.vams"

module safestartref(VDD, VSS, PD, KICK, FASTCHG, VREF);
    inout VDD, VSS, VREF;
    input PD, KICK, FASTCHG;
    electrical VDD, VSS, PD, KICK, FASTCHG, VREF;
    electrical core1, core2, core3, core4, out;

    // STATIC VREF
    parameter real vref0 = 0.5966;                  // at tnom and vnom
    parameter real tc1 = -13.0e-6;                  // V/C
    parameter real tc2 = -45.0e-9;                  // V/C^2
    parameter real tc3 = 1.2e-9;                    // V/C^3
    parameter real supply_slope = 1.6e-3;           // V/V
    parameter real tnom = 27.0;
    parameter real vnom = 1.2;

    // CORE START
    parameter real tau_core = 0.35e-6 from (0:inf);
    parameter real tau_kick = 0.35e-6 from (0:inf);

    // OUTPUT BUFFER
    parameter real tau_buffer = 0.31e-6 from (0:inf);
    parameter real pull = 500.0e6 from [0:inf);     // 1/s, beyond the dead zone
    parameter real dead_zone = 0.04 from [0:inf);
    parameter real dead_width = 5.0e-3 from (0:inf);
    parameter real slew_limit = 0.68e6 from (0:inf); // V/s, the enhancer's limit
    parameter real rout = 10.0 from (0:inf);

    // POWER-DOWN AND PINS
    parameter real tau_off = 50.0e-9 from (0:inf);
    parameter real logic_width = 0.03 from (0:inf);

    // SUPPLY CURRENT, LOAD EXCLUDED
    parameter real iactive = 43.0e-6 from [0:inf);
    parameter real ipd = 5.0e-9 from [0:inf);

    // The states are voltages on internal nodes with this capacitance, so that their
    // currents are of the size the simulator's tolerances expect.
    parameter real cstate = 1.0e-12 from (0:inf);

    real supply, half, run, kick, boost, delta, target, rate, reset;
    real error, drive, enhancer;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        // LOGIC LEVELS
        supply = V(VDD, VSS);
        half = supply / 2;
        run = 0.5 * (1 - tanh((V(PD, VSS) - half) / logic_width));
        kick = 0.5 * (1 + tanh((V(KICK, VSS) - half) / logic_width));
        boost = 0.5 * (1 + tanh((V(FASTCHG, VSS) - half) / logic_width));

        // SETTLED VREF
        delta = $temperature - `P_CELSIUS0 - tnom;
        target = vref0 + delta * (tc1 + delta * (tc2 + delta * tc3)) + supply_slope * (supply - vnom);

        // CORE CURRENT FRACTION
        rate = run / (tau_core + (tau_kick - tau_core) * kick);
        reset = (1 - run) / tau_off;
        I(core1) <+ cstate * (ddt(V(core1)) - rate * (1 - V(core1)) + reset * V(core1));
        I(core2) <+ cstate * (ddt(V(core2)) - rate * (V(core1) - V(core2)) + reset * V(core2));
        I(core3) <+ cstate * (ddt(V(core3)) - rate * (V(core2) - V(core3)) + reset * V(core3));
        I(core4) <+ cstate * (ddt(V(core4)) - rate * (V(core3) - V(core4)) + reset * V(core4));

        // OUTPUT BUFFER
        error = target * V(core4) - V(out);
        drive = pull * (softplus(error - dead_zone, dead_width) - softplus(-error - dead_zone, dead_width));
        enhancer = boost * slew_limit * tanh(drive / slew_limit);
        I(out) <+ cstate * (ddt(V(out)) - run * (error / tau_buffer + enhancer) + reset * V(out));
        I(VDD, VREF) <+ (V(out) - V(VREF, VSS)) / rout;

        // SUPPLY CURRENT
        I(VDD, VSS) <+ ipd + (iactive - ipd) * V(core4);
    end
endmodule
