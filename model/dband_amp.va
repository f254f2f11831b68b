// D-band receive amplifier, behavioural two-port with an enable input
`include "disciplines.vams"
`include "constants.vams"

module dband_amp(rfin, rfout, en, gnd);
    inout rfin, rfout, en, gnd;
    electrical rfin, rfout, en, gnd;

    // resonator states: response x and its integral y
    electrical x1, y1, x2, y2;
    // inductive part of each port, as its current
    electrical lin, lout;
    // bias level, 0 disabled and 1 settled
    electrical bias;

    // stage 1 with its input network: A/V from rfin to the stage-1 differential current
    parameter real f1 = 140e9 from (0:inf);
    parameter real q1 = 2.0 from (0:inf);
    parameter real g1 = 0.1;

    // interstage, stage 2 and output network: V/A from that current to the output source
    parameter real f2 = 140e9 from (0:inf);
    parameter real q2 = 2.0 from (0:inf);
    parameter real g2 = 100.0;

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

    real w1, w2, wport;
    real gin, bin, cin, lin_g, has_lin, gout, bout, cout, lout_g, has_lout;
    real enabled, drive, open;

    analog begin
        w1 = 2 * `M_PI * f1;
        w2 = 2 * `M_PI * f2;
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

        // resonator 1: x1 = g1 bias vin / (1 + j q1 (f/f1 - f1/f))
        drive = g1 * V(bias) * V(rfin, gnd);
        I(y1) <+ ddt(V(y1)) / w1 - V(x1);
        I(x1) <+ ddt(V(x1)) / w1 + (V(x1) - drive) / q1 + V(y1);

        // resonator 2: x2 = g2 x1 / (1 + j q2 (f/f2 - f2/f))
        I(y2) <+ ddt(V(y2)) / w2 - V(x2);
        I(x2) <+ ddt(V(x2)) / w2 + (V(x2) - g2 * V(x1)) / q2 + V(y2);

        // output: the open voltage through tanh, then the port admittance
        open = vsat * tanh(V(x2) / vsat);
        I(rfout, gnd) <+ -open * gout + gout * V(rfout, gnd) + cout * ddt(V(rfout, gnd)) + lout_g * V(lout);
        I(lout) <+ ddt(V(lout)) / wport - has_lout * V(rfout, gnd) + (1 - has_lout) * V(lout);
    end
endmodule
