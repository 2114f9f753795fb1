// Behavioural model of the safestartref reference: static VREF and wake-up from power-down.

`include "constants.vams"
`include "disciplines.vams"

module safestartref(VDD, VSS, PD, KICK, FASTCHG, VREF);
    inout VDD, VSS, VREF;
    input PD, KICK, FASTCHG;
    electrical VDD, VSS, PD, KICK, FASTCHG, VREF;
    electrical dead, rise, settle, out;

    // STATIC VREF
    parameter real vref0 = 0.5966;                  // at tnom and vnom
    parameter real tc1 = -13.0e-6;                  // V/C
    parameter real tc2 = -45.0e-9;                  // V/C^2
    parameter real tc3 = 1.2e-9;                    // V/C^3
    parameter real supply_slope = 1.6e-3;           // V/V
    parameter real tnom = 27.0;
    parameter real vnom = 1.2;

    // CORE START
    parameter real dead_time = 0.44e-6 from (0:inf);
    parameter real dead_kick = 0.44e-6 from (0:inf);  // dead time with KICK high
    parameter real tau_core = 1.4e-6 from (0:inf);     // rise
    parameter real tau_kick = 1.4e-6 from (0:inf);     // rise with KICK high
    parameter real overdrive = 1.2 from [1.02:inf);    // level the rise aims at, clipped at one
    parameter real tau_settle = 0.3e-6 from (0:inf);   // from the knee into the band
    parameter real knee = 0.9 from (0:1);
    parameter real gate_step = 0.02 from (0:0.5);
    parameter real gate_width = 2.0e-3 from (0:inf);

    // OUTPUT BUFFER
    parameter real tau_buffer = 0.31e-6 from (0:inf);
    parameter real pull = 500.0e6 from [0:inf);     // 1/s, beyond the dead zone
    parameter real dead_zone = 0.04 from [0:inf);
    parameter real dead_width = 5.0e-3 from (0:inf);
    parameter real slew_limit = 0.68e6 from (0:inf); // V/s, the enhancer's limit
    parameter real rout = 10.0 from (0:inf);
    parameter real input_min = 0.4 from [0:inf);     // vbg at which the input pair takes over
    parameter real input_width = 0.01 from (0:inf);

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
    real dead_rate, opened, handover, fraction, vbg, enable, error, drive, enhancer;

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
        // The dead state crosses one half after exactly the dead time, and a difference of two
        // softplus terms turns that crossing into a step. The rise aims above one and is clipped
        // at one, so that it reaches the knee at a finite time, where the settling stage takes over.
        reset = (1 - run) / tau_off;
        dead_rate = run * ln(2) / (dead_time + (dead_kick - dead_time) * kick);
        I(dead) <+ cstate * (ddt(V(dead)) - dead_rate * (1 - V(dead)) + reset * V(dead));
        opened = (softplus(V(dead) - 0.5 + gate_step, gate_width) - softplus(V(dead) - 0.5, gate_width)) / gate_step;

        rate = run / (tau_core + (tau_kick - tau_core) * kick);
        I(rise) <+ cstate * (ddt(V(rise)) - rate * (overdrive * opened - V(rise)) + reset * V(rise));
        handover = (softplus(V(rise) - 1 + gate_step, gate_width) - softplus(V(rise) - 1, gate_width)) / gate_step;
        I(settle) <+ cstate * (ddt(V(settle)) - run * (handover - V(settle)) / tau_settle + reset * V(settle));
        fraction = knee * (1 - softplus(1 - V(rise), gate_width)) + (1 - knee) * V(settle);

        // OUTPUT BUFFER
        // The NMOS input pair holds VREF near zero until vbg reaches input_min.
        vbg = target * fraction;
        enable = 0.5 * (1 + tanh((vbg - input_min) / input_width));
        error = vbg - V(out);
        drive = pull * (softplus(error - dead_zone, dead_width) - softplus(-error - dead_zone, dead_width));
        enhancer = boost * slew_limit * tanh(drive / slew_limit);
        I(out) <+ cstate * (ddt(V(out)) - run * enable * (error / tau_buffer + enhancer) + reset * V(out));
        I(VDD, VREF) <+ (V(out) - V(VREF, VSS)) / rout;

        // SUPPLY CURRENT
        I(VDD, VSS) <+ ipd + (iactive - ipd) * fraction;
    end
endmodule
