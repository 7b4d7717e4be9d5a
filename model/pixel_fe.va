// Behavioural model of the pixel front end: charge preamplifier, Krummenacher discharge and discriminator
`include "constants.vams"
`include "disciplines.vams"

module pixel_fe(in, out, hit, vfbk, vthr, vddd, vss);
    inout in, out, hit, vfbk, vthr, vddd, vss;
    electrical in, out, hit, vfbk, vthr, vddd, vss;
    electrical charge, comp, tail, state;

    // preamplifier
    parameter real cf = 3e-15 from (0:inf);           // feedback capacitance, IN to OUT
    parameter real tau_rise = 10e-9 from (0:inf);     // CSA output time constant
    parameter real vin_rest = 0.3;                    // virtual ground at IN
    parameter real out_max = 0.9;                     // highest OUT, where the CSA saturates
    parameter real sat_width = 10e-3 from (0:inf);    // knee of the saturation

    // Krummenacher pair, its Ikrum/2 mirror and Cc
    parameter real ikrum = 3e-9 from (0:inf);         // tail current of the pair
    parameter real ileak = 0 from [0:inf);            // sensor leakage drawn from IN
    parameter real n_ut = 35e-3 from (0:inf);         // weak-inversion slope n UT of the pair
    parameter real vos = 0;                           // OUT - VFBK where the pair splits evenly
    parameter real mirror = 1 from (0:inf);           // IN-side over diode-side current of the mirror
    parameter real qc = 50e-15 from (0:inf);          // Cc n UT of the mirror diode
    parameter real c_gate = 0.5e-15;                  // OUT-side gate, passed to IN as that device turns off
    parameter real c_tail = 2.5e-15;                  // TAIL, drawn from the tail while it follows OUT
    parameter real c_loop = 0.3e-15 from [0:inf);     // capacitance at IN over the CSA's gain

    // discriminator
    parameter real trip = 0;                          // OUT - VTHR at which HIT rises
    parameter real hysteresis = 8e-3 from [0:inf);    // trip minus release, at OUT
    parameter real soft = 0.2e-3 from (0:inf);        // width of the comparator's transition
    parameter real tau_on = 10e-9 from (0:inf);       // HIT rising lag
    parameter real tau_off = 20e-9 from (0:inf);      // HIT falling lag

    real i_in, out_target, x_pair, share, x_tail, share_tail, softplus, q_pair, i_vfbk_side, i_out_side, i_diode, i_mirror;
    real headroom, drive, target, lag;

    analog begin
        // IN is a virtual ground, and what flows in from the sensor lands on Cf
        i_in = 1e-3 * (V(in, vss) - vin_rest);
        I(in, vss) <+ i_in;

        // pair: the VFBK side feeds IN, the OUT side feeds the diode and Cc
        x_pair = (V(out, vss) - V(vfbk, vss) - vos) / n_ut;
        share = 0.5 * (1 + tanh(x_pair / 2));
        i_vfbk_side = ikrum * share;
        i_out_side = ikrum - i_vfbk_side;

        // charge that the pair moves into IN as OUT moves, dq/dV = c_gate s^2 - c_tail s (1 - s), behind
        // the TAIL node's own lag of c_tail n UT / ikrum
        I(tail, vss) <+ 1e-12 * (c_tail * n_ut / ikrum * ddt(V(tail, vss)) + V(tail, vss) - V(out, vss));
        x_tail = (V(tail, vss) - V(vfbk, vss) - vos) / n_ut;
        share_tail = 0.5 * (1 + tanh(x_tail / 2));
        if (x_tail > 0)
            softplus = x_tail + ln(1 + exp(-x_tail));
        else
            softplus = ln(1 + exp(x_tail));
        q_pair = n_ut * (c_gate * (softplus - share_tail) - c_tail * share_tail);

        // V(comp) is the diode's gate on Cc in units of n UT, 0 where the diode carries ikrum / (1 + mirror)
        i_diode = ikrum / (1 + mirror) * limexp(V(comp, vss));
        i_mirror = mirror * i_diode;
        I(comp, vss) <+ qc * ddt(V(comp, vss)) - i_out_side + i_diode;

        // charge on Cf as the unsaturated output
        I(charge, vss) <+ ddt((cf + c_loop) * V(charge, vss) + q_pair) + i_in + i_vfbk_side - i_mirror - ileak;

        // CSA output with its saturation and rise
        headroom = (out_max - V(charge, vss)) / sat_width;
        if (headroom > 0)
            out_target = out_max - sat_width * (headroom + ln(1 + exp(-headroom)));
        else
            out_target = out_max - sat_width * ln(1 + exp(headroom));
        I(out, vss) <+ 1e-3 * (tau_rise * ddt(V(out, vss)) + V(out, vss) - out_target);

        // comparator with hysteresis from its own output and a lag that differs by edge
        drive = (V(out, vthr) - trip + hysteresis * V(state, vss)) / soft;
        target = 0.5 * (1 + tanh(drive / 2));
        lag = tau_off + (tau_on - tau_off) * 0.5 * (1 + tanh((target - V(state, vss)) / 0.1));
        I(state, vss) <+ 1e-12 * (ddt(V(state, vss)) + (V(state, vss) - target) / lag);
        V(hit, vss) <+ V(vddd, vss) * V(state, vss);
    end
endmodule
