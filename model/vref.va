// ----------------------------------------------------------------------
// vref.va    Behavioural model of the suwa-vref output
// ----------------------------------------------------------------------
// Normal-mode VREF and the buffered test reading, continuous-time only.
// The parameters of one corner come from scripts/vref_model.py.

`include "constants.vams"
`include "disciplines.vams"

module vref_model(vdd, vss, vref, test_out, test_mode, trim4, trim3, trim2, trim1, trim0);
    inout  vdd, vss, vref, test_out;
    input  test_mode, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, vref, test_out, test_mode, trim4, trim3, trim2, trim1, trim0;
    electrical vref_raw;

    // PTAT stack: slope factor n and ln K at code 16, their drifts, and
    // the upper device's moderate-inversion bend against x (k2, k3)
    parameter real t_ref  = 27.0;
    parameter real n_eff  = 1.35;
    parameter real tc_n1  = 0.0;
    parameter real tc_n2  = 0.0;
    parameter real ln_k16 = 4.47;
    parameter real tc_k1  = 0.0;
    parameter real tc_k2  = 0.0;
    parameter real k2     = 0.0;
    parameter real k2_t1  = 0.0;
    parameter real k2_t2  = 0.0;
    parameter real k3     = 0.0;
    parameter real k3_t1  = 0.0;
    parameter real k3_t2  = 0.0;

    // CTAT device: VGS at code 16 and its drift, and the body-effect
    // coupling to vptat's move from code 16 (eta, eta2) with their drifts
    parameter real vgs_ct  = 0.6;
    parameter real tc_c1   = -1.5e-3;
    parameter real tc_c2   = 0.0;
    parameter real eta     = 0.0;
    parameter real eta_t1  = 0.0;
    parameter real eta_t2  = 0.0;
    parameter real eta2    = 0.0;
    parameter real eta2_t1 = 0.0;
    parameter real eta2_t2 = 0.0;

    // supply, filter and buffer
    parameter real vdd_nom     = 1.8;
    parameter real line        = 0.0;
    parameter real f_lpf       = 1.0 from (0:inf);
    parameter real c_lpf       = 1e-12 from (0:inf);
    parameter real read_offset = 0.0;
    parameter real r_buf       = 1e3 from (0:inf);

    real half, code, upper, x, dt, ut, n_t, nk_t, k2_t, k3_t, vptat, vptat16, dp, vctat, raw, test_on;

    analog begin
        // trim code from the pins
        half = 0.5 * V(vdd, vss);
        code = (V(trim0, vss) > half) + 2 * (V(trim1, vss) > half)
             + 4 * (V(trim2, vss) > half) + 8 * (V(trim3, vss) > half)
             + 16 * (V(trim4, vss) > half);

        // upper device in 0.5/2 um units: base and fingers 1 to 31
        upper = 14 + 2 * (code >= 1) + 2 * (code >= 2) + 2 * (code >= 3)
              + 2 * (code >= 4) + 3 * (code >= 5) + 3 * (code >= 6)
              + 4 * (code >= 7) + 4 * (code >= 8) + 4 * (code >= 9)
              + 5 * (code >= 10) + 6 * (code >= 11) + 6 * (code >= 12)
              + 7 * (code >= 13) + 8 * (code >= 14) + 9 * (code >= 15)
              + 10 * (code >= 16) + 12 * (code >= 17) + 13 * (code >= 18)
              + 15 * (code >= 19) + 17 * (code >= 20) + 19 * (code >= 21)
              + 21 * (code >= 22) + 24 * (code >= 23) + 28 * (code >= 24)
              + 30 * (code >= 25) + 35 * (code >= 26) + 40 * (code >= 27)
              + 44 * (code >= 28) + 50 * (code >= 29) + 56 * (code >= 30)
              + 64 * (code >= 31);

        // vptat = UT (n ln K + bend), with ln K = ln_k16 + x and x the ln
        // of the upper device's size against code 16. The weak-inversion
        // law is n (ln_k16 + x); a smaller upper device runs nearer
        // moderate inversion, which bends the law (k2 x^2 + k3 x^3). Every
        // coefficient drifts as a parabola in dt.
        x       = ln(upper / 91.0);
        dt      = $temperature - `P_CELSIUS0 - t_ref;
        ut      = $vt;
        n_t     = n_eff * (1 + tc_n1 * dt + tc_n2 * dt * dt);
        nk_t    = n_eff * ln_k16 * (1 + tc_k1 * dt + tc_k2 * dt * dt);
        k2_t    = k2 + k2_t1 * dt + k2_t2 * dt * dt;
        k3_t    = k3 + k3_t1 * dt + k3_t2 * dt * dt;
        vptat   = ut * (nk_t + n_t * x + k2_t * x * x + k3_t * x * x * x);
        vptat16 = ut * nk_t;

        // VGS of the CTAT device on its source vptat: its own drift, and its
        // threshold raised by the body effect as vptat moves from code 16
        dp    = vptat - vptat16;
        vctat = vgs_ct + tc_c1 * dt + tc_c2 * dt * dt
              + (eta + eta_t1 * dt + eta_t2 * dt * dt) * dp
              + (eta2 + eta2_t1 * dt + eta2_t2 * dt * dt) * dp * dp;

        raw = (vctat + vptat) * (1 + line * (V(vdd, vss) - vdd_nom));
        V(vref_raw, vss) <+ raw;

        // pseudo-resistor into the filter capacitor
        I(vref_raw, vref) <+ V(vref_raw, vref) * `M_TWO_PI * f_lpf * c_lpf;
        I(vref, vss)      <+ c_lpf * ddt(V(vref, vss));

        // test buffer reading vref_raw in test mode, pulled to vss otherwise
        test_on = V(test_mode, vss) > half;
        I(test_out, vss) <+ (V(test_out, vss) - test_on * (raw + read_offset)) / r_buf;
    end
endmodule
