// ----------------------------------------------------------------------------
// squeezebias.va    Behavioural model of the 10 nA reference
// ----------------------------------------------------------------------------
// Continuous-time only (ddt and smooth functions), because OpenVAF compiles
// event functions such as cross and transition but gives wrong results.

`include "constants.vams"
`include "disciplines.vams"

module squeezebias(vdd, vss, en, out_a, out_b);
    inout vdd, vss, out_a, out_b;
    input en;
    electrical vdd, vss, en, out_a, out_b;
    electrical wake_1, wake_2;

    // ==== Core A, res_high_po ===============================================
    parameter real ia0 = 17e-9  from [0:inf);
    parameter real a_a = 0.0;
    parameter real b_a = 0.0;
    parameter real g_a = 0.0;

    // ==== Core B, res_xhigh_po ==============================================
    parameter real ib0 = 7e-9   from [0:inf);
    parameter real a_b = 0.0;
    parameter real b_b = 0.0;
    parameter real g_b = 0.0;

    // ==== Reference point ===================================================
    parameter real v0   = 1.0   from (0:inf);
    parameter real tref = 27.0;

    // ==== Wake-up ===========================================================
    parameter real tau_1     = 20e-6 from (0:inf);
    parameter real tau_2     = 5e-6  from (0:inf);
    parameter real en_level  = 0.5   from (0:1);
    parameter real en_width  = 0.05  from (0:inf);
    parameter real vdd_floor = 0.01  from (0:inf);

    // ==== Outputs and supply ================================================
    parameter real v_knee   = 0.05  from (0:inf);
    parameter real iout_off = 1e-12 from [0:inf);
    parameter real idd_on   = 80e-9 from [0:inf);
    parameter real idd_off  = 0.3e-9 from [0:inf);

    real dt, vsup, ia, ib, ratio, step, s, iout;

    analog begin
        // core currents
        dt   = $temperature - `P_CELSIUS0 - tref;
        vsup = V(vdd, vss);
        ia   = ia0 * (1 + a_a * dt + b_a * dt * dt) * (1 + g_a * (vsup - v0));
        ib   = ib0 * (1 + a_b * dt + b_b * dt * dt) * (1 + g_b * (vsup - v0));

        // enable, as a fraction of the supply
        ratio = V(en, vss) / sqrt(vsup * vsup + vdd_floor * vdd_floor);
        step  = 0.5 * (1 + tanh((ratio - en_level) / en_width));

        // two real poles, states in volts from 0 to 1
        I(wake_1) <+ V(wake_1) - step;
        I(wake_1) <+ ddt(tau_1 * V(wake_1));
        I(wake_2) <+ V(wake_2) - V(wake_1);
        I(wake_2) <+ ddt(tau_2 * V(wake_2));
        s = V(wake_2);

        // outputs sink, falling to zero with their voltage
        iout = (ia - ib) * s + iout_off * (1 - s);
        I(out_a, vss) <+ iout * tanh(V(out_a, vss) / v_knee);
        I(out_b, vss) <+ iout * tanh(V(out_b, vss) / v_knee);

        // supply
        I(vdd, vss) <+ idd_off + (idd_on - idd_off) * s;
    end
endmodule
