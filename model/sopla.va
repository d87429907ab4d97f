// ----------------------------------------------------------------------------
// sopla.va  Behavioural model of the SOPLA amplifier and detectors
// ----------------------------------------------------------------------------
// A small-signal model about the operating point, fitted at 4 GHz from block
// runs of the transistor circuit. Nodes d, lc and rfout rest at vdd and the
// others at 0 V. A conductance from d or rfout to vss goes through a 1 nF
// block, so that no DC flows where the circuit has none. Ls returns to vss,
// which a bench ties to its package ground.

`include "constants.vams"
`include "disciplines.vams"

module sopla(rfin, rfout, vdd, vss, vcal, det_rf, det_ref);
    inout rfin, rfout, vdd, vss, vcal, det_rf, det_ref;
    electrical rfin, rfout, vdd, vss, vcal, det_rf, det_ref;
    electrical tn, gi, g, s, d, lc;
    electrical l1_m, lg_m, ls_m, ld_m;
    electrical nqs, cas, xb, bp, dec, det_in, dblk, oblk;

    // operating mode
    (* type="instance" *) parameter real code   = 4     from [0:7];
    (* type="instance" *) parameter real test   = 0     from [0:1];

    // coils, lumped with their 4 GHz series loss
    parameter real l1     = 2.65e-9 from (0:inf);
    parameter real lg     = 7.10e-9 from (0:inf);
    parameter real ls     = 0.51e-9 from (0:inf);
    parameter real ld     = 1.79e-9 from (0:inf);
    parameter real q      = 10      from (0:inf);
    parameter real f0     = 4e9     from (0:inf);
    (* type="instance" *) parameter real tl1    = 1       from (0:inf);
    (* type="instance" *) parameter real tlg    = 1       from (0:inf);
    (* type="instance" *) parameter real tls    = 1       from (0:inf);
    (* type="instance" *) parameter real tld    = 1       from (0:inf);

    // input network
    parameter real c_tn   = 584e-15;
    parameter real c_gi   = 26e-15;
    parameter real c_dc   = 3.13e-12;
    parameter real g_dc   = 0;
    parameter real c_g    = 100e-15;
    parameter real g_g    = 26e-6;
    (* type="instance" *) parameter real dc_tn  = 0;          // added at tn, for the MIM extremes
    (* type="instance" *) parameter real dc_dc  = 0;          // added across Cdc
    (* type="instance" *) parameter real dc_d   = 0;          // added at d, for CL

    // input device and cascode
    parameter real c_gs   = 218e-15;
    parameter real g_gs   = 185e-6;
    parameter real c_gd   = 5e-15;
    parameter real gm     = 52e-3;
    parameter real tau_m  = 1.7e-12   from [0:inf);
    parameter real gmb    = 11e-3;
    parameter real c_s    = 136e-15;
    parameter real g_s    = 0;
    parameter real c_sd   = 11e-15;
    parameter real g_sd   = 0.22e-3;
    parameter real a_cas  = 1         from (0:inf);
    parameter real tau_c  = 5.5e-12   from [0:inf);

    // load and trim bank, linear in the code
    parameter real r_l    = 21.1      from (0:inf);
    parameter real c_rl   = 3e-15;
    parameter real c_lc   = 24e-15;     // node lc is the port ld of the core
    parameter real c_d0   = 600e-15;
    parameter real c_du   = 15e-15;
    parameter real g_d0   = 0.8e-3;
    parameter real g_du   = 0;
    parameter real g_dv   = 0.27e-3;
    parameter real c_dv   = 2.6e-15;

    // buffer
    parameter real gm3    = 31e-3;
    parameter real tau_3  = 0.8e-12   from [0:inf);
    parameter real b3     = 0;          // third-order term of the driver, 1/V^2
    parameter real c_dr   = 29e-15;
    parameter real g_dr   = 0;
    parameter real g_m4   = 19.8e-3;
    parameter real c_m4   = 189e-15;
    parameter real g_o    = 2.4e-3;
    parameter real c_o    = 67e-15;

    // supply decoupling and current
    parameter real r_dec  = 0.5       from (0:inf);
    parameter real c_dec  = 13.8e-12  from (0:inf);
    parameter real idd    = 9.5e-3;

    // noise of the devices, one current at d, A^2/Hz
    parameter real in_d   = 0         from [0:inf);

    // detectors
    parameter real alpha  = 0.888;
    parameter real k2     = 19.2;       // V/V^2
    parameter real g1     = 3.0;        // V/V, first-order term of the square law
    parameter real v0     = 0.5;        // vcal left open
    parameter real r_b    = 10e3      from (0:inf);
    parameter real r_d    = 10e3      from (0:inf);
    parameter real c_f    = 200e-15   from (0:inf);
    parameter real drop_rf  = 0.4;      // idle drop of det_rf below vdd
    parameter real drop_ref = 0.4;
    parameter real r_di   = 50        from (0:inf);
    parameter real c_di   = 15e-15    from (0:inf);

    real r1, rg, rs, rd, w0, kt4, cd, gd;
    real i_dev, u, v_rf, v_ref;

    branch (rfin, l1_m) b_l1;
    branch (tn, lg_m)   b_lg;
    branch (s, ls_m)    b_ls;
    branch (lc, ld_m)   b_ld;

    analog begin
        w0  = 2 * `M_PI * f0;
        kt4 = 4 * `P_K * $temperature;
        r1  = w0 * l1 * tl1 / q;
        rg  = w0 * lg * tlg / q;
        rs  = w0 * ls * tls / q;
        rd  = w0 * ld * tld / q;
        cd  = c_d0 + code * c_du + dc_d;
        gd  = g_d0 + code * g_du;

        // coils
        V(b_l1) <+ ddt(l1 * tl1 * I(b_l1));
        V(b_lg) <+ ddt(lg * tlg * I(b_lg));
        V(b_ls) <+ ddt(ls * tls * I(b_ls));
        V(b_ld) <+ ddt(ld * tld * I(b_ld));
        I(l1_m, tn)  <+ V(l1_m, tn) / r1;
        I(lg_m, gi)  <+ V(lg_m, gi) / rg;
        I(ls_m, vss) <+ V(ls_m, vss) / rs;
        I(ld_m, vdd) <+ V(ld_m, vdd) / rd;
        I(l1_m, tn)  <+ white_noise(kt4 / r1, "l1");
        I(lg_m, gi)  <+ white_noise(kt4 / rg, "lg");
        I(ls_m, vss) <+ white_noise(kt4 / rs, "ls");
        I(ld_m, vdd) <+ white_noise(kt4 / rd, "ld");

        // input network
        I(tn, vss) <+ ddt((c_tn + dc_tn) * V(tn, vss));
        I(gi, vss) <+ ddt(c_gi * V(gi, vss));
        I(gi, g)   <+ ddt((c_dc + dc_dc) * V(gi, g)) + g_dc * V(gi, g);
        I(g, vss)  <+ ddt(c_g * V(g, vss)) + g_g * V(g, vss);
        I(g, vss)  <+ white_noise(kt4 * g_g, "rg");

        // input device: gate charge, channel current with its lag
        I(g, s)    <+ ddt(c_gs * V(g, s)) + g_gs * V(g, s);
        I(g, d)    <+ ddt(c_gd * V(g, d));
        I(s, vss)  <+ ddt(c_s * V(s, vss)) + g_s * V(s, vss);
        I(s, d)    <+ ddt(c_sd * V(s, d)) + g_sd * V(s, d);
        I(nqs, vss) <+ V(nqs, vss) - V(g, s) + tau_m * ddt(V(nqs, vss));
        i_dev = gm * V(nqs, vss) - gmb * V(s, vss);
        I(vss, s)  <+ i_dev;

        // cascode: the channel current reaches d through one pole
        I(cas, vss) <+ V(cas, vss) - i_dev * 1e3 + tau_c * ddt(V(cas, vss));
        I(d, vss)  <+ a_cas * V(cas, vss) / 1e3;
        I(d, vss)  <+ white_noise(in_d, "devices");

        // load and trim bank
        I(d, lc)   <+ V(d, lc) / r_l + ddt(c_rl * V(d, lc));
        I(d, lc)   <+ white_noise(kt4 / r_l, "rl");
        I(lc, vss) <+ ddt(c_lc * V(lc, vss));
        I(d, vss)  <+ ddt(cd * V(d, vss));
        I(d, dblk) <+ gd * V(d, dblk);
        I(dblk, vss) <+ ddt(1e-9 * V(dblk, vss));
        I(d, vdd)  <+ g_dv * V(d, vdd) + ddt(c_dv * V(d, vdd));

        // buffer: d's swing passes a high-pass of 100 ns, placed below the
        // band rather than fitted (the circuit's Cc Rbb is about 10 ns), then
        // the driver's pole and its cubic term, and the pfet diode
        I(xb, vss) <+ V(xb, vss) - V(d, vss) + 100e-9 * ddt(V(xb, vss));
        I(bp, vss) <+ V(bp, vss) - V(d, xb) + tau_3 * ddt(V(bp, vss));
        u = V(bp, vss);
        I(rfout, vss) <+ gm3 * (u + b3 * u * u * u);
        I(d, rfout)   <+ ddt(c_dr * V(d, rfout)) + g_dr * V(d, rfout);
        I(rfout, vdd) <+ g_m4 * V(rfout, vdd) + ddt(c_m4 * V(rfout, vdd));
        I(rfout, oblk) <+ g_o * V(rfout, oblk);
        I(oblk, vss)  <+ ddt(1e-9 * V(oblk, vss));
        I(rfout, vss) <+ ddt(c_o * V(rfout, vss));

        // supply
        I(vdd, dec)  <+ V(vdd, dec) / r_dec;
        I(dec, vss)  <+ ddt(c_dec * V(dec, vss));
        I(vdd, vss)  <+ idd;

        // RF detector's input: Cdet in series with its gate
        I(rfout, det_in) <+ V(rfout, det_in) / r_di;
        I(det_in, vss)   <+ ddt(c_di * V(det_in, vss));

        // detectors: square law under a cascode, Rd Cf output filter
        v_rf  = alpha * V(rfout, vdd);
        v_ref = V(vcal, vss) - v0 * test;
        I(vcal, vss)    <+ V(vcal, vss) / r_b - v0 * test / r_b;
        I(vdd, det_rf)  <+ V(vdd, det_rf) / r_d;
        I(vdd, det_ref) <+ V(vdd, det_ref) / r_d;
        I(det_rf, vss)  <+ ddt(c_f * V(det_rf, vss))
                         + test * (drop_rf + g1 * v_rf + k2 * v_rf * v_rf) / r_d;
        I(det_ref, vss) <+ ddt(c_f * V(det_ref, vss))
                         + test * (drop_ref + g1 * v_ref + k2 * v_ref * v_ref) / r_d;
    end
endmodule
