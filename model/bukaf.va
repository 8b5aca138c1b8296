`include "constants.vams"
`include "disciplines.vams"

module bukaf(inp, inm, outp, outm, vdd, vss);
    inout inp, inm, outp, outm, vdd, vss;
    electrical inp, inm, outp, outm, vdd, vss;
    electrical lq1p, lq1m, midp, midm, hq1p, hq1m;
    electrical u_lq_in, u_lq_damp, u_lq_loop, u_lq_int;  // input of each cell behind its pole
    electrical u_hq_in, u_hq_damp, u_hq_loop, u_hq_int;

    // TRIM AND GMB LOCK
    parameter integer code = 14 from [0:31];
    parameter real dv_units = 9 from (0:inf);  // dV current in DAC units
    parameter real r_dv = 607e3 from (0:inf);
    parameter real w_replica = 18.75e-6 from (0:inf);

    // CELL LAW AND POLE
    parameter real tau = 0 from [0:inf);
    parameter real a3 = 0;  // third-order coefficient of the differential law, 1/V^2

    // CELLS: input width, gm over the lock law at that width, and gm/gds
    parameter real w_lq_in = 80.4e-6 from (0:inf);
    parameter real w_lq_damp = 59.7e-6 from (0:inf);
    parameter real w_lq_loop = 75e-6 from (0:inf);
    parameter real w_lq_int = 75e-6 from (0:inf);
    parameter real w_hq_in = 80.4e-6 from (0:inf);
    parameter real w_hq_damp = 52.95e-6 from (0:inf);
    parameter real w_hq_loop = 75e-6 from (0:inf);
    parameter real w_hq_int = 75e-6 from (0:inf);
    parameter real lock_lq_in = 0.97 from (0:inf);
    parameter real lock_lq_damp = 0.97 from (0:inf);
    parameter real lock_lq_loop = 0.97 from (0:inf);
    parameter real lock_lq_int = 0.97 from (0:inf);
    parameter real lock_hq_in = 0.97 from (0:inf);
    parameter real lock_hq_damp = 0.97 from (0:inf);
    parameter real lock_hq_loop = 0.97 from (0:inf);
    parameter real lock_hq_int = 0.97 from (0:inf);
    parameter real gain_lq_in = 14 from (0:inf);
    parameter real gain_lq_damp = 14 from (0:inf);
    parameter real gain_lq_loop = 14 from (0:inf);
    parameter real gain_lq_int = 14 from (0:inf);
    parameter real gain_hq_in = 14 from (0:inf);
    parameter real gain_hq_damp = 14 from (0:inf);
    parameter real gain_hq_loop = 14 from (0:inf);
    parameter real gain_hq_int = 14 from (0:inf);

    // NODE CAPACITANCE, each side
    parameter real c_in = 0.4e-12 from [0:inf);
    parameter real c_lq1 = 2.9e-12 from (0:inf);
    parameter real c_lq2 = 9.8e-12 from (0:inf);
    parameter real c_hq1 = 7.1e-12 from (0:inf);
    parameter real c_hq2 = 3.9e-12 from (0:inf);

    // Large-signal law of one cell for gm = 1: tanh for a compressive fit, sinh for an
    // expansive one, each with the fitted third-order term.
    analog function real law;
        input v, a;
        real v, a, vl;
        begin
            if (a < 0) begin
                vl = sqrt(-1 / (3 * a));
                law = vl * tanh(v / vl);
            end else if (a > 0) begin
                vl = sqrt(1 / (6 * a));
                law = vl * sinh(v / vl);
            end else
                law = v;
        end
    endfunction

    real gm_unit, vmid;
    real gm_lq_in, gm_lq_damp, gm_lq_loop, gm_lq_int;
    real gm_hq_in, gm_hq_damp, gm_hq_loop, gm_hq_int;
    real i_lq1, i_lq2, i_hq1, i_hq2;
    real g_lq1, g_lq2, g_hq1, g_hq2;

    analog begin
        // LOCK LAW: gmb of every cell is (W / W_replica) (34 + code) / (dv_units R)
        gm_unit = (34 + code) / (dv_units * r_dv * w_replica);
        gm_lq_in = gm_unit * w_lq_in * lock_lq_in;
        gm_lq_damp = gm_unit * w_lq_damp * lock_lq_damp;
        gm_lq_loop = gm_unit * w_lq_loop * lock_lq_loop;
        gm_lq_int = gm_unit * w_lq_int * lock_lq_int;
        gm_hq_in = gm_unit * w_hq_in * lock_hq_in;
        gm_hq_damp = gm_unit * w_hq_damp * lock_hq_damp;
        gm_hq_loop = gm_unit * w_hq_loop * lock_hq_loop;
        gm_hq_int = gm_unit * w_hq_int * lock_hq_int;
        vmid = V(vdd, vss) / 2;

        // CELL POLES
        I(u_lq_in, vss) <+ V(u_lq_in, vss) - V(inp, inm) + tau * ddt(V(u_lq_in, vss));
        I(u_lq_damp, vss) <+ V(u_lq_damp, vss) - V(lq1m, lq1p) + tau * ddt(V(u_lq_damp, vss));
        I(u_lq_loop, vss) <+ V(u_lq_loop, vss) - V(midm, midp) + tau * ddt(V(u_lq_loop, vss));
        I(u_lq_int, vss) <+ V(u_lq_int, vss) - V(lq1p, lq1m) + tau * ddt(V(u_lq_int, vss));
        I(u_hq_in, vss) <+ V(u_hq_in, vss) - V(midp, midm) + tau * ddt(V(u_hq_in, vss));
        I(u_hq_damp, vss) <+ V(u_hq_damp, vss) - V(hq1m, hq1p) + tau * ddt(V(u_hq_damp, vss));
        I(u_hq_loop, vss) <+ V(u_hq_loop, vss) - V(outm, outp) + tau * ddt(V(u_hq_loop, vss));
        I(u_hq_int, vss) <+ V(u_hq_int, vss) - V(hq1p, hq1m) + tau * ddt(V(u_hq_int, vss));

        // NODE CURRENTS, half the differential current of the cells on each side
        i_lq1 = (gm_lq_in * law(V(u_lq_in, vss), a3) + gm_lq_damp * law(V(u_lq_damp, vss), a3) +
                 gm_lq_loop * law(V(u_lq_loop, vss), a3)) / 2;
        i_lq2 = gm_lq_int * law(V(u_lq_int, vss), a3) / 2;
        i_hq1 = (gm_hq_in * law(V(u_hq_in, vss), a3) + gm_hq_damp * law(V(u_hq_damp, vss), a3) +
                 gm_hq_loop * law(V(u_hq_loop, vss), a3)) / 2;
        i_hq2 = gm_hq_int * law(V(u_hq_int, vss), a3) / 2;

        // OUTPUT CONDUCTANCE of the cells on each node
        g_lq1 = gm_lq_in / gain_lq_in + gm_lq_damp / gain_lq_damp + gm_lq_loop / gain_lq_loop;
        g_lq2 = gm_lq_int / gain_lq_int;
        g_hq1 = gm_hq_in / gain_hq_in + gm_hq_damp / gain_hq_damp + gm_hq_loop / gain_hq_loop;
        g_hq2 = gm_hq_int / gain_hq_int;

        // INPUT
        I(inp, vss) <+ c_in * ddt(V(inp, vss));
        I(inm, vss) <+ c_in * ddt(V(inm, vss));

        // LOW-Q SECTION: C dV/dt + g (V - vdd/2) = cell current, on each side
        I(lq1p, vss) <+ c_lq1 * ddt(V(lq1p, vss)) + g_lq1 * (V(lq1p, vss) - vmid) - i_lq1;
        I(lq1m, vss) <+ c_lq1 * ddt(V(lq1m, vss)) + g_lq1 * (V(lq1m, vss) - vmid) + i_lq1;
        I(midp, vss) <+ c_lq2 * ddt(V(midp, vss)) + g_lq2 * (V(midp, vss) - vmid) - i_lq2;
        I(midm, vss) <+ c_lq2 * ddt(V(midm, vss)) + g_lq2 * (V(midm, vss) - vmid) + i_lq2;

        // HIGH-Q SECTION
        I(hq1p, vss) <+ c_hq1 * ddt(V(hq1p, vss)) + g_hq1 * (V(hq1p, vss) - vmid) - i_hq1;
        I(hq1m, vss) <+ c_hq1 * ddt(V(hq1m, vss)) + g_hq1 * (V(hq1m, vss) - vmid) + i_hq1;
        I(outp, vss) <+ c_hq2 * ddt(V(outp, vss)) + g_hq2 * (V(outp, vss) - vmid) - i_hq2;
        I(outm, vss) <+ c_hq2 * ddt(V(outm, vss)) + g_hq2 * (V(outm, vss) - vmid) + i_hq2;
    end
endmodule
