// -----------------------------------------------------------------------------
// karto_ota.va    Behavioural model of the KARTO amplifier
// -----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module karto_ota(VDD, VSS, INP, INN, OUTP, OUTN, VCM, MODE0, MODE1,
                 TRIM0, TRIM1, TRIM2, TRIM3, ATEST);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, MODE0, MODE1;
    inout TRIM0, TRIM1, TRIM2, TRIM3, ATEST;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, MODE0, MODE1;
    electrical TRIM0, TRIM1, TRIM2, TRIM3, ATEST;
    electrical fold;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // one unit at the reference code
    parameter real gm0       = 250e-6 from (0:inf);   // differential transconductance (S)
    parameter real gout0     = 0.5e-6 from (0:inf);   // output conductance per side (S)
    parameter real fp2       = 300e6  from (0:inf);   // folding-node pole (Hz)
    parameter real iunit     = 60e-6  from [0:inf);   // supply current (A)

    // shared parts
    parameter real ishared   = 50e-6  from [0:inf);   // bias, CMFB and parked units (A)
    parameter real cout      = 0.1e-12 from [0:inf);  // output capacitance per side (F)
    parameter real cin       = 0.0    from [0:inf);   // input capacitance per side (F)

    // common-mode loop, read with cload_ref on each output
    parameter real cm_gain   = 30     from (1:inf);   // DC loop gain (V/V)
    parameter real cm_ugf    = 50e6   from (0:inf);   // loop crossover (Hz)
    parameter real cload_ref = 1e-12  from (0:inf);   // load on each output when read (F)

    // bias and trim
    parameter real itest_ref = 5e-6   from (0:inf);   // ITEST at the reference code (A)
    parameter integer code_ref = 8    from [0:15];
    parameter real r_high    = 1e3    from [0:inf);   // rhigh part of the trim resistor (ohm)
    parameter real r_fixed   = 10e3   from [0:inf);   // fixed rppd part (ohm)
    parameter real r_lsb     = 290    from (0:inf);   // rppd per code (ohm)
    parameter real rsh       = 1      from (0:inf);   // rppd sheet resistance, relative
    parameter real alpha     = 1      from (0:inf);   // ITEST against 1/R exponent

    // bias dependence, exponents against ITEST
    parameter real k_gm      = 1      from [0:inf);
    parameter real k_gout    = 1      from [0:inf);
    parameter real k_fp2     = 1      from [0:inf);
    parameter real k_idd     = 1      from [0:inf);

    // test pin: 6 routes ITEST to ATEST, 0 leaves it open
    parameter integer channel = 0     from [0:7];

    real vth, n, code, r_trim, r_ref, itest, x;
    real gm, gout, wp2, g_cmfb, g_cm, vd, voc, i_dm;

    analog begin
        vth = V(VDD, VSS) / 2;

        // mode and trim decode
        n = 1 + (V(MODE0, VSS) > vth ? 1 : 0) + 2 * (V(MODE1, VSS) > vth ? 1 : 0);
        code = (V(TRIM0, VSS) > vth ? 1 : 0) + 2 * (V(TRIM1, VSS) > vth ? 1 : 0)
             + 4 * (V(TRIM2, VSS) > vth ? 1 : 0) + 8 * (V(TRIM3, VSS) > vth ? 1 : 0);

        // beta multiplier: ITEST follows the trim resistor
        r_trim = r_high + rsh * (r_fixed + (15 - code) * r_lsb);
        r_ref  = r_high + r_fixed + (15 - code_ref) * r_lsb;
        itest  = itest_ref * pow(r_ref / r_trim, alpha);
        x      = itest / itest_ref;

        // one unit at this bias
        gm   = gm0 * pow(x, k_gm);
        gout = gout0 * pow(x, k_gout);
        wp2  = `M_TWO_PI * fp2 * pow(x, k_fp2);

        // CM loop L(s) = g_cmfb / (g_cm + s (cout + cload_ref))
        g_cmfb = `M_TWO_PI * cm_ugf * (cout + cload_ref);
        g_cm   = g_cmfb / cm_gain;

        // folding-node pole on the input signal
        vd = V(INP, INN);
        I(fold) <+ V(fold) - vd;
        I(fold) <+ ddt(V(fold)) / wp2;

        // n units in parallel on each output
        voc  = (V(OUTP, VSS) + V(OUTN, VSS)) / 2;
        i_dm = n * gm * V(fold) / 2;
        I(OUTP, VSS) <+ -i_dm + n * gout * (V(OUTP, VSS) - voc);
        I(OUTN, VSS) <+  i_dm + n * gout * (V(OUTN, VSS) - voc);

        // CMFB against VCM, and the open loop's own output CM at mid-supply
        I(OUTP, VSS) <+ g_cmfb * (voc - V(VCM, VSS)) + g_cm * (voc - vth);
        I(OUTN, VSS) <+ g_cmfb * (voc - V(VCM, VSS)) + g_cm * (voc - vth);
        I(OUTP, VSS) <+ ddt(cout * V(OUTP, VSS));
        I(OUTN, VSS) <+ ddt(cout * V(OUTN, VSS));
        I(INP, VSS)  <+ ddt(cin * V(INP, VSS));
        I(INN, VSS)  <+ ddt(cin * V(INN, VSS));

        // supply and test pin
        I(VDD, VSS)   <+ pow(x, k_idd) * (ishared + n * iunit);
        I(VDD, ATEST) <+ (channel == 6 ? itest : 0);
        I(ATEST, VSS) <+ 1e-12 * V(ATEST, VSS);
    end
endmodule
