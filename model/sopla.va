// ----------------------------------------------------------------------------
// sopla.va  Behavioural model of the SOPLA amplifier and detectors
// ----------------------------------------------------------------------------
// A small-signal model about the operating point, fitted at 4 GHz from block
// runs of the transistor circuit, on the chip's supply and ground pins. CT
// alone returns on vssi, Ls ends on board, the board's ground, and Ld on
// vdd_board, the board's supply, as in sopla_ana. The load's shunt at d,
// which the trim bank and CL dominate, returns on vssl. Nodes d and lc rest at vdda, rfout at vddb and the others at
// 0 V. A conductance from d or rfout to a ground goes through a 1 nF block,
// so that no DC flows where the circuit has none.

`include "constants.vams"
`include "disciplines.vams"

module sopla(rfin, rfout, vdda, vssa, vddb, vssb, vssi, vssl, board, vdd_board, vcal, det_rf, det_ref);
    inout rfin, rfout, vdda, vssa, vddb, vssb, vssi, vssl, board, vdd_board, vcal, det_rf, det_ref;
    electrical rfin, rfout, vdda, vssa, vddb, vssb, vssi, vssl, board, vdd_board, vcal, det_rf, det_ref;
    electrical tn, gi, g, s, d, lc;
    electrical l1_m, lg_m, ls_m, ld_m;
    electrical nqs, cas, xb, bp, dec, decb, det_in, dblk, oblk;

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

    // buffer, on vddb and vssb
    parameter real gm3    = 30.6e-3;
    parameter real tau_3  = 1.0e-12   from [0:inf);
    parameter real g_mb3  = 7.4e-3;     // driver's body effect, its body on vssa
    parameter real b3     = 0;          // third-order term of the driver, 1/V^2
    parameter real c_db   = 127e-15;    // driver's gate through Cc
    parameter real c_dr   = 32e-15;
    parameter real g_dr   = 0;
    parameter real g_m4   = 2.1e-3;
    parameter real c_m4   = 110e-15;
    parameter real g_o    = 18.1e-3;
    parameter real c_o    = 49e-15;
    parameter real c_oa   = 82e-15;     // rfout to vssa, the bodies of the strips
    parameter real g_bs   = 0.12e-3;    // vssb to vssa
    parameter real c_bs   = 93e-15;

    // supply decoupling and current, stage and buffer
    parameter real r_dec  = 1.1       from (0:inf);
    parameter real c_dec  = 6.5e-12   from (0:inf);
    parameter real r_decb = 1.1       from (0:inf);
    parameter real c_decb = 6.5e-12   from (0:inf);
    parameter real idd    = 6.3e-3;
    parameter real idd_b  = 3.4e-3;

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
    parameter real drop_rf  = 0.4;      // idle drop of det_rf below vdda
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
        V(b_l1)        <+ ddt(l1 * tl1 * I(b_l1));
        V(b_lg)        <+ ddt(lg * tlg * I(b_lg));
        V(b_ls)        <+ ddt(ls * tls * I(b_ls));
        V(b_ld)        <+ ddt(ld * tld * I(b_ld));
        I(l1_m, tn)    <+ V(l1_m, tn) / r1;
        I(lg_m, gi)    <+ V(lg_m, gi) / rg;
        I(ls_m, board) <+ V(ls_m, board) / rs;
        I(ld_m, vdd_board) <+ V(ld_m, vdd_board) / rd;
        I(l1_m, tn)    <+ white_noise(kt4 / r1, "l1");
        I(lg_m, gi)    <+ white_noise(kt4 / rg, "lg");
        I(ls_m, board) <+ white_noise(kt4 / rs, "ls");
        I(ld_m, vdd_board) <+ white_noise(kt4 / rd, "ld");

        // input network
        I(tn, vssi) <+ ddt((c_tn + dc_tn) * V(tn, vssi));
        I(gi, vssa) <+ ddt(c_gi * V(gi, vssa));
        I(gi, g)    <+ ddt((c_dc + dc_dc) * V(gi, g)) + g_dc * V(gi, g);
        I(g, vssa)  <+ ddt(c_g * V(g, vssa)) + g_g * V(g, vssa);
        I(g, vssa)  <+ white_noise(kt4 * g_g, "rg");

        // input device: gate charge, channel current with its lag
        I(g, s)      <+ ddt(c_gs * V(g, s)) + g_gs * V(g, s);
        I(g, d)      <+ ddt(c_gd * V(g, d));
        I(s, vssa)   <+ ddt(c_s * V(s, vssa)) + g_s * V(s, vssa);
        I(s, d)      <+ ddt(c_sd * V(s, d)) + g_sd * V(s, d);
        I(nqs, vssa) <+ V(nqs, vssa) - V(g, s) + tau_m * ddt(V(nqs, vssa));
        i_dev = gm * V(nqs, vssa) - gmb * V(s, vssa);
        I(vssa, s)   <+ i_dev;

        // cascode: the channel current reaches d through one pole
        I(cas, vssa) <+ V(cas, vssa) - i_dev * 1e3 + tau_c * ddt(V(cas, vssa));
        I(d, vssa)   <+ a_cas * V(cas, vssa) / 1e3;
        I(d, vssa)   <+ white_noise(in_d, "devices");

        // load and trim bank
        I(d, lc)      <+ V(d, lc) / r_l + ddt(c_rl * V(d, lc));
        I(d, lc)      <+ white_noise(kt4 / r_l, "rl");
        I(lc, vssa)   <+ ddt(c_lc * V(lc, vssa));
        I(d, vssl)    <+ ddt(cd * V(d, vssl));
        I(d, dblk)    <+ gd * V(d, dblk);
        I(dblk, vssl) <+ ddt(1e-9 * V(dblk, vssl));
        I(d, vdda)    <+ g_dv * V(d, vdda) + ddt(c_dv * V(d, vdda));

        // buffer: d's swing against vssb passes a high-pass of 100 ns, placed
        // below the band rather than fitted (the circuit's Cc Rbb is about
        // 10 ns), then the driver's pole and its cubic term, and the pfet diode
        I(xb, vssb)    <+ V(xb, vssb) - V(d, vssb) + 100e-9 * ddt(V(xb, vssb));
        I(bp, vssb)    <+ V(bp, vssb) - V(d, xb) + tau_3 * ddt(V(bp, vssb));
        u = V(bp, vssb);
        I(rfout, vssb) <+ gm3 * (u + b3 * u * u * u) + g_mb3 * V(vssa, vssb);
        I(d, vssb)     <+ ddt(c_db * V(d, vssb));
        I(d, rfout)    <+ ddt(c_dr * V(d, rfout)) + g_dr * V(d, rfout);
        I(rfout, vddb) <+ g_m4 * V(rfout, vddb) + ddt(c_m4 * V(rfout, vddb));
        I(rfout, oblk) <+ g_o * V(rfout, oblk);
        I(oblk, vssb)  <+ ddt(1e-9 * V(oblk, vssb));
        I(rfout, vssb) <+ ddt(c_o * V(rfout, vssb));
        I(rfout, vssa) <+ ddt(c_oa * V(rfout, vssa));
        I(vssb, vssa)  <+ g_bs * V(vssb, vssa) + ddt(c_bs * V(vssb, vssa));

        // supplies
        I(vdda, dec)  <+ V(vdda, dec) / r_dec;
        I(dec, vssa)  <+ ddt(c_dec * V(dec, vssa));
        I(vdda, vssa) <+ idd;
        I(vddb, decb) <+ V(vddb, decb) / r_decb;
        I(decb, vssb) <+ ddt(c_decb * V(decb, vssb));
        I(vddb, vssb) <+ idd_b;

        // RF detector's input: Cdet in series with its gate
        I(rfout, det_in) <+ V(rfout, det_in) / r_di;
        I(det_in, vssa)  <+ ddt(c_di * V(det_in, vssa));

        // detectors: square law under a cascode, Rd Cf output filter
        v_rf  = alpha * V(rfout, vddb);
        v_ref = V(vcal, vssa) - v0 * test;
        I(vcal, vssa)    <+ V(vcal, vssa) / r_b - v0 * test / r_b;
        I(vdda, det_rf)  <+ V(vdda, det_rf) / r_d;
        I(vdda, det_ref) <+ V(vdda, det_ref) / r_d;
        I(det_rf, vssa)  <+ ddt(c_f * V(det_rf, vssa))
                         + test * (drop_rf + g1 * v_rf + k2 * v_rf * v_rf) / r_d;
        I(det_ref, vssa) <+ ddt(c_f * V(det_ref, vssa))
                         + test * (drop_ref + g1 * v_ref + k2 * v_ref * v_ref) / r_d;
    end
endmodule
