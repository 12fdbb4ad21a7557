// Q-enhanced 3.6 GHz bandpass stage as one differential resonator
//
// Every quantity is differential: v = V(tankp) - V(tankn) and each current is half the
// difference of the two halves' currents, so a half's capacitance C appears as C/2.

`include "disciplines.vams"
`include "constants.vams"

module resonator(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    // tank voltage, inductor current (in A, on a node of its own), and V_tune's departure
    // from its setting on the varactors' side of the control's drive
    electrical tank, il, tune;

    // LNA: port transconductance into the tank at f0, and the input resistance
    parameter real gm = 10m from (0:inf);
    parameter real r_in = 100 from (0:inf);

    // tank: inductance, loss and the linear capacitance besides the varactors
    parameter real l = 1n from (0:inf);
    parameter real g_tank = 5m from [0:inf);
    parameter real c_fix = 0 from (-inf:inf);

    // varactors, one half, as a polynomial around u_ref: C(u) = sum of c_vk (u - u_ref)^k, u the
    // gate to body voltage, V_tune plus half the swing. It holds within about 0.1 V of u_ref.
    parameter real v_tune = 0.3;
    parameter real u_ref = 0.3;
    parameter real c_v0 = 1p;
    parameter real c_v1 = 0;
    parameter real c_v2 = 0;
    parameter real c_v3 = 0;
    parameter real c_v4 = 0;

    // the rest of the core's differential capacitance, mostly the pair's: c_fix + c_x2 v^2 + c_x4 v^4
    parameter real c_x2 = 0;
    parameter real c_x4 = 0;

    // pair: i_pair = -i_pair_max f(v / v_pair), tanh (shape 0) or square law (shape 1)
    parameter real i_pair_max = 0.5m from [0:inf);
    parameter real v_pair = 0.1 from (0:inf);
    parameter integer shape = 0 from [0:1];

    // the vtune node: the control's drive resistance and the capacitance to AC ground
    parameter real r_tune = 10k from (0:inf);
    parameter real c_tune = 19p from [0:inf);

    // follower: v_out = a_f v_f tanh(v / v_f)
    parameter real a_f = 0.8 from (0:inf);
    parameter real v_f = 1 from (0:inf);

    real v, e, q_p, q_n, q_x, x, f, i_pair, v_out;

    // charge of one half's varactors, the integral of C(u) from u_ref
    analog function real q_half;
        input d, c_v0, c_v1, c_v2, c_v3, c_v4;
        real d, c_v0, c_v1, c_v2, c_v3, c_v4;
        begin
            q_half = d * (c_v0 + d * (c_v1 / 2 + d * (c_v2 / 3 + d * (c_v3 / 4 + d * c_v4 / 5))));
        end
    endfunction

    analog begin
        v = V(tank);
        e = V(tune);

        // halves at V_tune + v/2 and V_tune - v/2, less the rise of vtune
        q_p = q_half(v_tune - e + 0.5 * v - u_ref, c_v0, c_v1, c_v2, c_v3, c_v4);
        q_n = q_half(v_tune - e - 0.5 * v - u_ref, c_v0, c_v1, c_v2, c_v3, c_v4);
        q_x = c_fix * v + v * v * v * (c_x2 / 3 + c_x4 * v * v / 5);

        x = v / v_pair;
        if (shape == 0)
            f = tanh(x);
        else if (abs(x) < sqrt(2.0))
            f = x * sqrt(1.0 - 0.25 * x * x);
        else
            f = (x > 0) ? 1.0 : -1.0;
        i_pair = -i_pair_max * f;

        // 0 = ddt(q_C(v)) + i_L + G_tank v + i_pair(v) - Gm v_in
        I(tank) <+ ddt(q_x + 0.5 * (q_p - q_n)) + V(il) + g_tank * v + i_pair - gm * V(inp, inn);

        // The halves' charge leaves through the varactors' bodies into vtune. Its even part
        // beats there at the tone spacing and moves the C-V under both halves.
        I(tune) <+ c_tune * ddt(e) + e / r_tune - ddt(q_p + q_n);

        // v = L di_L/dt
        I(il) <+ l * ddt(V(il)) - v;

        I(inp, inn) <+ V(inp, inn) / r_in;

        v_out = a_f * v_f * tanh(v / v_f);
        V(outp, vss) <+ 0.5 * v_out;
        V(outn, vss) <+ -0.5 * v_out;
    end
endmodule
