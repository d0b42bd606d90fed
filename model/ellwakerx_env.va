`include "disciplines.vams"
`include "constants.vams"

module ellwakerx_env(env, out, vss);
    inout env, out, vss;
    electrical env, out, vss;
    electrical det, hold, stage, slope;

    // env is the carrier's amplitude at the open terminals of the 50 ohm source, in volts
    parameter real r_source = 50 from (0:inf);

    // front end
    parameter real k_conv = 1e5 from (0:inf);
    parameter real p_comp = 1e-6 from (0:inf);
    parameter real f_det = 3e6 from (0:inf);

    // band-pass stage, r1 including the replica's output resistance
    parameter real r1 = 45e3 from (0:inf);
    parameter real r2 = 400e3 from (0:inf);
    parameter real c1 = 68e-12 from (0:inf);
    parameter real f_loop = 1e6 from (0:inf);
    parameter real q_loop = 0.5 from (0:inf);

    // output
    parameter real v_out = 0.8;
    parameter real r_out = 100 from (0:inf);

    real power, drop, amplified;

    analog begin
        // available power to the det_p drop, square law with compression
        power = V(env, vss) * V(env, vss) / (8 * r_source);
        drop = k_conv * power / (1 + power / p_comp);

        // detector low-pass
        I(det, vss) <+ V(det, vss) - drop;
        I(det, vss) <+ ddt(V(det, vss)) / (`M_TWO_PI * f_det);

        // c1 charges through r1 from the inverting input, which follows det
        I(hold, vss) <+ (V(hold, vss) - V(det, vss)) / r1;
        I(hold, vss) <+ c1 * ddt(V(hold, vss));
        amplified = V(det, vss) + r2 * (V(det, vss) - V(hold, vss)) / r1;

        // the loop's high corner, second order: slope is the stage's rate over 2 pi f_loop
        I(stage, vss) <+ ddt(V(stage, vss)) / (`M_TWO_PI * f_loop) - V(slope, vss);
        I(slope, vss) <+ ddt(V(slope, vss)) / (`M_TWO_PI * f_loop);
        I(slope, vss) <+ V(stage, vss) + V(slope, vss) / q_loop - amplified;

        // out falls with det_p
        I(out, vss) <+ (V(out, vss) - v_out + V(stage, vss)) / r_out;
    end
endmodule
