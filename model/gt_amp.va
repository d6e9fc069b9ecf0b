// Gull-Tail amplifier model
//
// V(out) = V(vref) + clamp(y + a2 y^2 + a3 y^3 + Kdd(s) vdd~ + Kss(s) vss~)
// y      = A(s) (vd + vn),  A(s) = a0 s/(s + wh) / (1 + s/(w0 q) + s^2/w0^2)
// wh     = 2 pi (fh + fhfs g(fs))            fast-settle switches close the high-pass
// K(s)   = (k0 + khf s/wp)/(1 + s/wp)        supply gain of a pin, OUT - VREF
// vn     = white (sw) plus flicker (kf/f), input-referred
// clamp  = the output stage's range, vlo to vhi about VREF, bending over vknee
// V(vref) = V(vss) + vref0
// Continuous time only: OpenVAF miscompiles cross, timer, transition, idtmod and absdelay.

`include "constants.vams"
`include "disciplines.vams"

module gt_amp(inp, inn, out, vref, fs, vdd, vss);
    inout inp, inn, out, vref, fs, vdd, vss;
    electrical inp, inn, out, vref, fs, vdd, vss;
    electrical xn, xh, xl1, xl2, xpd, xps;

    // in-band gain and poles
    parameter real a0    = 100     from (0:inf);    // V/V
    parameter real fh    = 1       from (0:inf);    // Hz, high-pass: 1/(2 pi R_PR Cf)
    parameter real flp   = 10k     from (0:inf);    // Hz, closed-loop low-pass, w0/(2 pi)
    parameter real qlp   = 0.1     from (0:inf);    // its quality factor
    // fast-settle mode
    parameter real fhfs  = 100k    from [0:inf);    // Hz, high-pass with FS = 1
    parameter real vfs   = 0.9     from (-inf:inf); // V, FS threshold (VDD/2)
    parameter real sfs   = 0.05    from (0:inf);    // V, FS transition width
    // nonlinearity, on y (V)
    parameter real a2    = 0       from (-inf:inf); // 1/V
    parameter real a3    = 0       from (-inf:inf); // 1/V^2
    // output stage's range, about VREF
    parameter real vlo   = -0.6    from (-inf:0);   // V
    parameter real vhi   = 0.9     from (0:inf);    // V
    parameter real vknee = 0.01    from (0:inf);    // V
    // reference and supply gains (ripple against the simulator's ground)
    parameter real vref0 = 0.7     from (-inf:inf); // V, VREF - VSS
    parameter real vdd0  = 1.8     from (-inf:inf); // V, VDD at the fit
    parameter real kdd0  = 0       from (-inf:inf); // V/V, VDD pin, low frequency
    parameter real kddhf = 0       from (-inf:inf); // V/V, VDD pin, high frequency
    parameter real fpdd  = 100k    from (0:inf);    // Hz
    parameter real kss0  = 0       from (-inf:inf); // V/V, VSS pin, low frequency
    parameter real ksshf = 0       from (-inf:inf); // V/V, VSS pin, high frequency
    parameter real fpss  = 100k    from (0:inf);    // Hz
    // input-referred noise
    parameter real sw    = 1e-17   from [0:inf);    // V^2/Hz, white
    parameter real kf    = 1e-15   from [0:inf);    // V^2, flicker: kf/f
    // output drive
    parameter real rout  = 10      from (0:inf);    // Ohm

    real wh, w0, wpd, wps, g, vd, y, yo, udd, uss, z1, z2;

    analog begin
        w0  = `M_TWO_PI * flp;
        wpd = `M_TWO_PI * fpdd;
        wps = `M_TWO_PI * fpss;
        g   = 0.5 * (1 + tanh((V(fs, vss) - vfs) / sfs));
        wh  = `M_TWO_PI * (fh + fhfs * g);

        // input noise: V(xn) = vn
        I(xn) <+ V(xn);
        I(xn) <+ white_noise(sw, "white");
        I(xn) <+ flicker_noise(kf, 1, "flicker");
        vd = V(inp, inn) + V(xn);

        // high-pass: V(xh) follows vd below wh, so vd - V(xh) = vd s/(s + wh)
        I(xh) <+ wh * (V(xh) - vd) + ddt(V(xh));
        // low-pass: y = V(xl1), V(xl2) = ddt(y)/w0
        I(xl1) <+ ddt(V(xl1)) - w0 * V(xl2);
        I(xl2) <+ ddt(V(xl2)) - w0 * (a0 * (vd - V(xh)) - V(xl1) - V(xl2) / qlp);
        y  = V(xl1);
        yo = y + a2 * y * y + a3 * y * y * y;

        // supply gains: p = u/(1 + s/wp), K u = k0 p + khf (u - p)
        udd = V(vdd) - vdd0;
        uss = V(vss);
        I(xpd) <+ wpd * (V(xpd) - udd) + ddt(V(xpd));
        I(xps) <+ wps * (V(xps) - uss) + ddt(V(xps));
        yo = yo + kdd0 * V(xpd) + kddhf * (udd - V(xpd))
                + kss0 * V(xps) + ksshf * (uss - V(xps));

        // output range: softplus bends, stable for any z
        z1 = (yo - vhi) / vknee;
        z2 = (vlo - yo) / vknee;
        yo = yo - vknee * (max(z1, 0) + ln(1 + exp(-abs(z1))))
                + vknee * (max(z2, 0) + ln(1 + exp(-abs(z2))));

        // outputs
        V(vref, vss) <+ vref0;
        I(out, vref) <+ (V(out, vref) - yo) / rout;
    end
endmodule
