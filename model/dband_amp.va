// D-band receive amplifier, behavioural two-port with an enable input
`include "disciplines.vams"
`include "constants.vams"

module dband_amp(rfin, rfout, en, gnd);
    inout rfin, rfout, en, gnd;
    electrical rfin, rfout, en, gnd;

    // resonator states: response x and its integral y
    electrical x1, y1, x2a, y2a, x2b, y2b, x3a, y3a, x3b, y3b;
    // inductive part of each port, as its current
    electrical lin, lout;
    // bias level, 0 disabled and 1 settled
    electrical bias;

    // stage 1 with its input network: A/V from rfin to the stage-1 differential current
    parameter real f1 = 140e9 from (0:inf);
    parameter real q1 = 2.0 from (0:inf);
    parameter real g1 = 0.1;

    // interstage 1 and stage 2: A/A from that current to the stage-2 differential current
    parameter real f2a = 130e9 from (0:inf);
    parameter real q2a = 4.0 from (0:inf);
    parameter real f2b = 150e9 from (0:inf);
    parameter real q2b = 4.0 from (0:inf);
    parameter real g2 = 1.0;

    // interstage 2, stage 3 and output network: V/A from that current to the output source
    parameter real f3a = 130e9 from (0:inf);
    parameter real q3a = 4.0 from (0:inf);
    parameter real f3b = 150e9 from (0:inf);
    parameter real q3b = 4.0 from (0:inf);
    parameter real g3 = 100.0;

    // port impedances at fport
    parameter real fport = 140e9 from (0:inf);
    parameter real zin_re = 50.0 from (0:inf);
    parameter real zin_im = 0.0;
    parameter real zout_re = 50.0 from (0:inf);
    parameter real zout_im = 0.0;

    // compression of the open output voltage
    parameter real vsat = 1.0 from (0:inf);

    // bias turn-on
    parameter real tau = 2e-9 from (0:inf);
    parameter real ven_on = 0.6;
    parameter real ven_width = 0.03 from (0:inf);
    parameter real cen = 20e-15 from [0:inf);

    real w1, w2a, w2b, w3a, w3b, wport;
    real gin, bin, cin, lin_g, has_lin, gout, bout, cout, lout_g, has_lout;
    real enabled, open;

    analog begin
        w1 = 2 * `M_PI * f1;
        w2a = 2 * `M_PI * f2a;
        w2b = 2 * `M_PI * f2b;
        w3a = 2 * `M_PI * f3a;
        w3b = 2 * `M_PI * f3b;
        wport = 2 * `M_PI * fport;

        // each port as G in parallel with C (B > 0) or L (B < 0) at fport
        gin = zin_re / (zin_re * zin_re + zin_im * zin_im);
        bin = -zin_im / (zin_re * zin_re + zin_im * zin_im);
        gout = zout_re / (zout_re * zout_re + zout_im * zout_im);
        bout = -zout_im / (zout_re * zout_re + zout_im * zout_im);
        cin = (bin > 0) ? bin / wport : 0;
        cout = (bout > 0) ? bout / wport : 0;
        has_lin = (bin < 0) ? 1 : 0;
        has_lout = (bout < 0) ? 1 : 0;
        lin_g = -bin * has_lin;
        lout_g = -bout * has_lout;

        // Each inductor is a node that integrates its port voltage, scaled by wport so it stays
        // near a volt; with no inductor the node is tied to zero and the port is open at DC.
        I(rfin, gnd) <+ gin * V(rfin, gnd) + cin * ddt(V(rfin, gnd)) + lin_g * V(lin);
        I(lin) <+ ddt(V(lin)) / wport - has_lin * V(rfin, gnd) + (1 - has_lin) * V(lin);

        // bias follows EN with one time constant
        enabled = 0.5 * (1 + tanh((V(en, gnd) - ven_on) / ven_width));
        I(en, gnd) <+ cen * ddt(V(en, gnd));
        I(bias) <+ tau * ddt(V(bias)) + V(bias) - enabled;

        // stage 1: x1 = g1 bias vin / (1 + j q1 (f/f1 - f1/f))
        I(y1) <+ ddt(V(y1)) / w1 - V(x1);
        I(x1) <+ ddt(V(x1)) / w1 + (V(x1) - g1 * V(bias) * V(rfin, gnd)) / q1 + V(y1);

        // stage 2: x2b = g2 x1 / (1 + j q2a (f/f2a - f2a/f)) / (1 + j q2b (f/f2b - f2b/f))
        I(y2a) <+ ddt(V(y2a)) / w2a - V(x2a);
        I(x2a) <+ ddt(V(x2a)) / w2a + (V(x2a) - g2 * V(x1)) / q2a + V(y2a);
        I(y2b) <+ ddt(V(y2b)) / w2b - V(x2b);
        I(x2b) <+ ddt(V(x2b)) / w2b + (V(x2b) - V(x2a)) / q2b + V(y2b);

        // stage 3: x3b = g3 x2b / (1 + j q3a (f/f3a - f3a/f)) / (1 + j q3b (f/f3b - f3b/f))
        I(y3a) <+ ddt(V(y3a)) / w3a - V(x3a);
        I(x3a) <+ ddt(V(x3a)) / w3a + (V(x3a) - g3 * V(x2b)) / q3a + V(y3a);
        I(y3b) <+ ddt(V(y3b)) / w3b - V(x3b);
        I(x3b) <+ ddt(V(x3b)) / w3b + (V(x3b) - V(x3a)) / q3b + V(y3b);

        // output: the open voltage through tanh, then the port admittance
        open = vsat * tanh(V(x3b) / vsat);
        I(rfout, gnd) <+ -open * gout + gout * V(rfout, gnd) + cout * ddt(V(rfout, gnd)) + lout_g * V(lout);
        I(lout) <+ ddt(V(lout)) / wport - has_lout * V(rfout, gnd) + (1 - has_lout) * V(lout);
    end
endmodule
