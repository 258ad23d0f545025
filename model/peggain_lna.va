`include "constants.vams"
`include "disciplines.vams"

module peggain_lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical gate;

    (* type="instance" *) parameter integer mode = 1 from [0:1];

    parameter real cgs_hg = 400f from (0:inf);
    parameter real cgs_lg = 400f from (0:inf);
    parameter real rgs_hg = 50 from (0:inf);
    parameter real rgs_lg = 50 from (0:inf);

    parameter real gm1 = 50m from (0:inf);
    parameter real gm3 = 0;

    parameter real share_hg = 1 from (0:inf);
    parameter real share_lg = 0.3 from (0:inf);

    parameter real rout_hg = 1k from (0:inf);
    parameter real rout_lg = 1k from (0:inf);
    parameter real cout_hg = 100f from [0:inf);
    parameter real cout_lg = 100f from [0:inf);

    parameter real noise_density = 1e-18 from [0:inf);

    real cgs, rgs, share, rout, cout, vgate, drain_current;

    analog begin
        cgs = (mode == 1) ? cgs_hg : cgs_lg;
        rgs = (mode == 1) ? rgs_hg : rgs_lg;
        share = (mode == 1) ? share_hg : share_lg;
        rout = (mode == 1) ? rout_hg : rout_lg;
        cout = (mode == 1) ? cout_hg : cout_lg;

        // input: series loss, then the gate capacitance, with the gate-referred noise in series
        V(in, gate) <+ rgs * I(in, gate) + white_noise(noise_density, "gate");
        I(gate, gnd) <+ cgs * ddt(V(gate, gnd));

        // drain current of the input device, and the share that reaches the output
        vgate = V(gate, gnd);
        drain_current = gm1 * vgate + gm3 * vgate * vgate * vgate;
        I(out, gnd) <+ share * drain_current;

        // output
        I(out, gnd) <+ V(out, gnd) / rout + cout * ddt(V(out, gnd));
    end
endmodule
