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

    // PTAT stack
    parameter real t_ref  = 27.0;
    parameter real n_eff  = 1.35;
    parameter real tc_n1  = 0.0;
    parameter real tc_n2  = 0.0;
    parameter real ln_k16 = 4.47;

    // CTAT device
    parameter real vgs_ct = 0.6;
    parameter real tc_c1  = -1.5e-3;
    parameter real tc_c2  = 0.0;
    parameter real eta    = 0.0;

    // supply, filter and buffer
    parameter real vdd_nom     = 1.8;
    parameter real line        = 0.0;
    parameter real f_lpf       = 1.0 from (0:inf);
    parameter real c_lpf       = 1e-12 from (0:inf);
    parameter real read_offset = 0.0;
    parameter real r_buf       = 1e3 from (0:inf);

    real half, code, upper, dt, ut, n_t, vptat, vptat16, vctat, raw, test_on;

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

        // vptat = n_eff UT ln K, K scaling with the upper device
        dt      = $temperature - `P_CELSIUS0 - t_ref;
        ut      = $vt;
        n_t     = n_eff * (1 + tc_n1 * dt + tc_n2 * dt * dt);
        vptat   = n_t * ut * (ln_k16 + ln(upper / 91.0));
        vptat16 = n_t * ut * ln_k16;

        // VGS of the CTAT device, raised by its source on vptat
        vctat = vgs_ct + tc_c1 * dt + tc_c2 * dt * dt + eta * (vptat - vptat16);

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
