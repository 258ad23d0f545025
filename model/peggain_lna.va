`include "constants.vams"
`include "disciplines.vams"

// peggain_core with its source coil, seen from gate_feed (feed), g1 (in) and out; mode 1 is high
// gain, 2 mid gain, 0 low gain
module peggain_lna(feed, in, out, gnd);
    inout feed, in, out, gnd;
    electrical feed, in, out, gnd;
    electrical gate, bottom, lagged, drain_noise_node;

    (* type="instance" *) parameter real mode = 1;

    parameter real gm1 = 40m from (0:inf);
    parameter real rdc = 1G from (0:inf);
    parameter real cfeed = 0 from [0:inf);
    parameter real drain_noise = 0 from [0:inf);

    parameter real rgs_hg = 35 from (0:inf);
    parameter real cgs_hg = 550f from (0:inf);
    parameter real cf_hg = 0 from [0:inf);
    parameter real share_hg = 1 from (0:inf);
    parameter real lag_hg = 0 from [0:inf);
    parameter real gm3_hg = 300m from (0:inf);
    parameter real rout_hg = 5k from (0:inf);
    parameter real cout_hg = 250f from [0:inf);
    parameter real output_noise_hg = 0 from [0:inf);
    parameter real input_noise_hg = 0 from [0:inf);

    parameter real rgs_mg = 35 from (0:inf);
    parameter real cgs_mg = 550f from (0:inf);
    parameter real cf_mg = 0 from [0:inf);
    parameter real share_mg = 0.6 from (0:inf);
    parameter real lag_mg = 0 from [0:inf);
    parameter real gm3_mg = 300m from (0:inf);
    parameter real rout_mg = 700 from (0:inf);
    parameter real cout_mg = 250f from [0:inf);
    parameter real output_noise_mg = 0 from [0:inf);
    parameter real input_noise_mg = 0 from [0:inf);

    parameter real rgs_lg = 35 from (0:inf);
    parameter real cgs_lg = 550f from (0:inf);
    parameter real cf_lg = 0 from [0:inf);
    parameter real share_lg = 0.4 from (0:inf);
    parameter real lag_lg = 0 from [0:inf);
    parameter real gm3_lg = 300m from (0:inf);
    parameter real rout_lg = 400 from (0:inf);
    parameter real cout_lg = 250f from [0:inf);
    parameter real output_noise_lg = 0 from [0:inf);
    parameter real input_noise_lg = 0 from [0:inf);

    real rgs, cgs, cf, share, lag, gm3, rout, cout, output_noise, input_noise;
    real passed, forward, peak_drive, output_current;

    analog begin
        // any other mode stops the run with a message
        @(initial_step) begin
            if (mode != 0 && mode != 1 && mode != 2) begin
                $strobe("peggain_lna: mode = %g, expected 1 (high gain), 2 (mid gain) or 0 (low gain)", mode);
                $finish(0);
            end
        end

        if (mode == 1) begin
            rgs = rgs_hg; cgs = cgs_hg; cf = cf_hg; share = share_hg; lag = lag_hg; gm3 = gm3_hg;
            rout = rout_hg; cout = cout_hg; output_noise = output_noise_hg; input_noise = input_noise_hg;
        end else if (mode == 2) begin
            rgs = rgs_mg; cgs = cgs_mg; cf = cf_mg; share = share_mg; lag = lag_mg; gm3 = gm3_mg;
            rout = rout_mg; cout = cout_mg; output_noise = output_noise_mg; input_noise = input_noise_mg;
        end else begin
            rgs = rgs_lg; cgs = cgs_lg; cf = cf_lg; share = share_lg; lag = lag_lg; gm3 = gm3_lg;
            rout = rout_lg; cout = cout_lg; output_noise = output_noise_lg; input_noise = input_noise_lg;
        end

        // the core's capacitance at gate_feed beside cin: the off standby shunt and its wiring.
        // cin itself is the kit's capacitor in the integrator's deck
        I(feed, gnd) <+ cfeed * ddt(V(feed, gnd));

        // drain noise of the input device as a voltage of one volt per ampere, since it appears
        // both at out and, through the source coil, in series with the gate capacitance
        I(drain_noise_node, gnd) <+ V(drain_noise_node, gnd) + white_noise(drain_noise, "drain");

        // input: series loss into the gate capacitance, a dc path, and the input noise current.
        // rgs is the source coil's gm1 ls / cgs, so ls follows from the fitted branch
        I(in, gate) <+ V(in, gate) / rgs;
        I(gate, bottom) <+ cgs * ddt(V(gate, bottom));
        V(bottom, gnd) <+ (rgs * cgs / gm1) * ddt(V(drain_noise_node, gnd));
        I(in, gnd) <+ V(in, gnd) / rdc + white_noise(input_noise, "input");

        // first-order all-pass, (1 - s lag) / (1 + s lag), for the phase of the forward path
        I(lagged, gnd) <+ V(lagged, gnd) + lag * ddt(V(lagged, gnd)) - V(gate, bottom);
        passed = 2 * V(lagged, gnd) - V(gate, bottom);

        // the share of the input device's current that reaches out, with a cubic term there,
        // since the same current into out compresses in every state. past the peak of the cubic
        // the current is held at its peak value, so that a large input never folds it back
        forward = share * gm1;
        peak_drive = sqrt(forward / (3 * gm3));
        if (abs(passed) < peak_drive)
            output_current = forward * passed - gm3 * passed * passed * passed;
        else if (passed > 0)
            output_current = 2 * forward * peak_drive / 3;
        else
            output_current = -2 * forward * peak_drive / 3;
        I(out, gnd) <+ output_current + share * V(drain_noise_node, gnd);

        // noise of the switch and its feed at out, beside the input device's
        I(out, gnd) <+ white_noise(output_noise, "output");

        // output and reverse path
        I(out, gnd) <+ V(out, gnd) / rout + cout * ddt(V(out, gnd));
        I(out, in) <+ cf * ddt(V(out, in));
    end
endmodule
