// Behavioural model of the Heilo channel between the pins of its top cell.

`include "constants.vams"
`include "disciplines.vams"

module heilo(vdd, vss, en, clk, vtune, ipd, iset, outp, outn, vgate);
    inout vdd, vss, en, clk, vtune, ipd, iset, outp, outn, vgate;
    electrical vdd, vss, en, clk, vtune, ipd, iset, outp, outn, vgate;

    // Differential states: TIA outputs, integrator nodes, capacitor plates, lagged cell inputs
    electrical vt, vs, v1, plate1, vo, plate2, xin, xfwd, xfb, vg;

    // FRONT
    parameter real r_f = 39.9e3 from (0:inf);           // transresistance of each TIA
    parameter real f_tia = 100e3 from (0:inf);          // TIA pole
    parameter real r_in = 100 from (0:inf);             // input resistance of ipd and iset
    parameter real vcm_drop = 0.506;                    // VDD less the common-mode reference

    // TUNING LAW
    parameter real vgate_low = 1.477 from (0:inf);      // doubler output at vtune = 0
    parameter real vgate_high = 2.978 from (0:inf);     // doubler output at vtune = VDD
    parameter real tau_pump = 11e-6 from (0:inf);       // doubler start-up
    parameter real ripple = 1.4e-3 from [0:inf);        // peak-to-peak ripple on vgate
    parameter real f_clock = 500e3 from (0:inf);
    parameter real r_vgate = 10e3 from (0:inf);         // output resistance of the vgate probe

    // CELL LAW
    // G = gm_c1*u + gm_c2*u^2 + gm_c3*u^3 per side and volt of differential input, with u the
    // triode's effective overdrive, a softplus of vgate about gm_von. The cubic term of the
    // current, G*k3, is a cubic in u as well.
    parameter real gm_von = 1.419;                      // knee of the triode
    parameter real gm_slope = 0.0414 from (0:inf);      // width of the knee
    parameter real gm_c1 = 3.27e-6;
    parameter real gm_c2 = -0.589e-6;
    parameter real gm_c3 = 0.110e-6;
    parameter real gm3_c1 = -11.1e-6;                   // cubic term G*k3, in A/V^3
    parameter real gm3_c2 = 25.5e-6;
    parameter real gm3_c3 = -12.3e-6;
    parameter real gin_low = 0.994 from (0:inf);        // G of gm_in over G, vtune = 0
    parameter real gin_high = 0.998 from (0:inf);       // and vtune = VDD
    // The law holds with the inputs at vcm. gm_fwd and gm_fb see the common mode of v1 and vout,
    // which their CMFB cells hold a few mV off vcm, and a lower input lifts G as a higher vgate
    // would, by cm_gain volts of vgate per volt.
    parameter real cm_gain_low = 0.88;
    parameter real cm_gain_high = 1.03;

    // Values at the two tuning ends, linear in vgate between them
    parameter real tau_in_low = 2.11e-6 from [0:inf);   // excess phase of gm_in as an input lag
    parameter real tau_in_high = 1.87e-6 from [0:inf);
    parameter real tau_fwd_low = 1.33e-6 from [0:inf);  // of gm_fwd
    parameter real tau_fwd_high = 1.41e-6 from [0:inf);
    parameter real tau_fb_low = 1.52e-6 from [0:inf);   // of gm_fb, whose unused pair sits at VDD
    parameter real tau_fb_high = 1.60e-6 from [0:inf);
    parameter real cm1_low = -4.4e-3;                   // common mode of v1 less vcm
    parameter real cm1_high = -1.6e-3;
    parameter real cm2_low = -4.0e-3;                   // of vout
    parameter real cm2_high = -1.4e-3;
    parameter real g1_low = 0.92e-9 from [0:inf);       // node conductance on v1
    parameter real g1_high = 5.1e-9 from [0:inf);
    parameter real g2_low = 0.37e-9 from [0:inf);       // node conductance on vout
    parameter real g2_high = 2.1e-9 from [0:inf);

    // CAPACITORS
    parameter real c1 = 33.5e-12 from (0:inf);          // per side on v1
    parameter real r1 = 17.4e3 from [1:inf);            // in series with c1
    parameter real c2 = 80.3e-12 from (0:inf);          // per side on vout
    parameter real r2 = 7.48e3 from [1:inf);
    parameter real c_node1 = 0.42e-12 from [0:inf);     // cell and CMFB pins on v1
    parameter real c_node2 = 0.43e-12 from [0:inf);     // on vout
    parameter real c_load = 1e-12 from [0:inf);         // load on outp and outn
    // The outputs follow vo through r_out, so c_load puts their load on the integrator node,
    // where the transistors carry it.

    // NOISE
    // White level of one cell's differential output current noise (o1p less o1n) and its
    // flicker corner, at each end. It enters as voltage noise at the cell's input.
    parameter real in_low = 2.1e-25 from [0:inf);       // A^2/Hz
    parameter real in_high = 1.9e-24 from [0:inf);
    parameter real fk_low = 246 from [0:inf);
    parameter real fk_high = 616 from [0:inf);

    // PINS
    parameter real r_out = 100 from (0:inf);
    parameter real g_park = 10e-6 from (0:inf);
    parameter real g_pin = 1e-12 from [0:inf);          // leakage of en, clk and vtune
    parameter real en_width = 0.05 from (0:inf);

    real supply, enable, vcm, target, vgate_now, shifted, span, share, cm_gain;
    real g, g_in, g_fwd, g_fb, k3, k3_fwd, k3_fb;
    real tau_in, tau_fwd, tau_fb, g1, g2, vn, fk, i_pd, i_set, v_pin, out_cm;

    // Effective overdrive of the triode, a softplus of vgate about its knee
    analog function real overdrive;
        input v, knee, width;
        real v, knee, width, x;
        begin
            x = (v - knee) / width;
            if (x > 40)
                overdrive = width * x;
            else
                overdrive = width * ln(1 + exp(x));
        end
    endfunction

    // Cubic in the overdrive, without a constant term
    analog function real polynomial;
        input v, knee, width, a, b, c;
        real v, knee, width, a, b, c, u;
        begin
            u = overdrive(v, knee, width);
            polynomial = a * u + b * u * u + c * u * u * u;
        end
    endfunction

    // Current per side of a cell with differential input v
    analog function real law;
        input v, g, k3;
        real v, g, k3;
        begin
            law = g * (v - k3 * v * v * v);
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.1);
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / en_width));
        vcm = V(vdd, vss) - vcm_drop;

        // PIN LEAKAGE
        I(en, vss) <+ g_pin * V(en, vss);
        I(clk, vss) <+ g_pin * V(clk, vss);
        I(vtune, vss) <+ g_pin * V(vtune, vss);

        // DOUBLER
        target = vgate_low + (vgate_high - vgate_low) * V(vtune, vss) / supply;
        I(vg) <+ V(vg) - enable * target + tau_pump * ddt(V(vg));
        I(vgate, vss) <+ (V(vgate, vss) - V(vg) - enable * 0.5 * ripple * sin(`M_TWO_PI * f_clock * $abstime)) / r_vgate;

        // CELL LAW AT THE PIN'S VGATE
        vgate_now = V(vgate, vss);
        span = vgate_high - vgate_low;
        share = (vgate_now - vgate_low) / span;
        g = enable * polynomial(vgate_now, gm_von, gm_slope, gm_c1, gm_c2, gm_c3);
        g_in = g * (gin_low + (gin_high - gin_low) * share);
        k3 = polynomial(vgate_now, gm_von, gm_slope, gm3_c1, gm3_c2, gm3_c3) / max(g / max(enable, 1e-9), 1e-15);
        cm_gain = cm_gain_low + (cm_gain_high - cm_gain_low) * share;
        shifted = vgate_now - cm_gain * (cm1_low + (cm1_high - cm1_low) * share);
        g_fwd = enable * polynomial(shifted, gm_von, gm_slope, gm_c1, gm_c2, gm_c3);
        k3_fwd = polynomial(shifted, gm_von, gm_slope, gm3_c1, gm3_c2, gm3_c3) / max(g_fwd / max(enable, 1e-9), 1e-15);
        shifted = vgate_now - cm_gain * (cm2_low + (cm2_high - cm2_low) * share);
        g_fb = enable * polynomial(shifted, gm_von, gm_slope, gm_c1, gm_c2, gm_c3);
        k3_fb = polynomial(shifted, gm_von, gm_slope, gm3_c1, gm3_c2, gm3_c3) / max(g_fb / max(enable, 1e-9), 1e-15);
        tau_in = max(tau_in_low + (tau_in_high - tau_in_low) * share, 0);
        tau_fwd = max(tau_fwd_low + (tau_fwd_high - tau_fwd_low) * share, 0);
        tau_fb = max(tau_fb_low + (tau_fb_high - tau_fb_low) * share, 0);
        g1 = max(g1_low + (g1_high - g1_low) * share, 0);
        g2 = max(g2_low + (g2_high - g2_low) * share, 0);
        vn = max(in_low + (in_high - in_low) * share, 0) / (4 * max(g * g, 1e-24));
        fk = max(fk_low + (fk_high - fk_low) * share, 0);

        // FRONT
        v_pin = vcm - 0.5 * V(vs);
        i_pd = (v_pin - V(ipd, vss)) / r_in;
        i_set = (v_pin - V(iset, vss)) / r_in;
        I(vt) <+ V(vt) - enable * r_f * (i_pd - i_set) + ddt(V(vt)) / (`M_TWO_PI * f_tia);
        I(vs) <+ V(vs) - r_f * (i_pd + i_set) + ddt(V(vs)) / (`M_TWO_PI * f_tia);
        I(ipd, vss) <+ -i_pd;
        I(iset, vss) <+ -i_set;

        // EXCESS PHASE AND NOISE OF EACH CELL
        I(xin) <+ V(xin) - V(vt) + tau_in * ddt(V(xin));
        I(xfwd) <+ V(xfwd) - V(v1) + tau_fwd * ddt(V(xfwd));
        I(xfb) <+ V(xfb) - V(vo) + tau_fb * ddt(V(xfb));
        I(xin) <+ white_noise(vn, "gm_in") + flicker_noise(vn * fk, 1, "gm_in_flicker");
        I(xfwd) <+ white_noise(vn, "gm_fwd") + flicker_noise(vn * fk, 1, "gm_fwd_flicker");
        I(xfb) <+ white_noise(vn, "gm_fb") + flicker_noise(vn * fk, 1, "gm_fb_flicker");

        // BIQUAD
        // Differential form with per-side elements: each node sums p less n, so a cell that
        // sources G*v into one side and sinks it from the other adds 2*G*v.
        I(v1) <+ -2 * (2 * law(V(xin), g_in, k3) - law(V(xfwd), g_fwd, k3_fwd) - law(V(xfb), g_fb, k3_fb));
        I(v1) <+ (g1 + (1 - enable) * g_park) * V(v1) + c_node1 * ddt(V(v1));
        I(v1, plate1) <+ V(v1, plate1) / r1;
        I(plate1) <+ c1 * ddt(V(plate1));
        I(vo) <+ -2 * law(V(xfwd), g_fwd, k3_fwd);
        I(vo) <+ (g2 + (1 - enable) * g_park) * V(vo) + (c_node2 + c_load) * ddt(V(vo));
        I(vo, plate2) <+ V(vo, plate2) / r2;
        I(plate2) <+ c2 * ddt(V(plate2));

        // OUTPUTS
        // The CMFB cells pull both integrator nodes to VDD while en is low.
        out_cm = enable * vcm + (1 - enable) * V(vdd, vss);
        I(outp, vss) <+ (V(outp, vss) - out_cm - 0.5 * V(vo)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - out_cm + 0.5 * V(vo)) / r_out;
    end
endmodule
