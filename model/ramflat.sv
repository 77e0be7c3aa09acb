// Real-number model of Ramflat: VREF from temperature, supply and trim code
//
// The equations are those of the cell. Q1's V_BE follows the pnp's saturation-current
// law at the PTAT branch current, R_A/R1 carries the TCs of res_generic_nd and
// res_high_po in their share, and the scale G with R_g adds the core current. The
// trim follows the ladder's step law, and the amplifier adds its own offset and a line
// sensitivity. The model bench fits the parameters at each corner (model/fit.py holds
// the same equations), and model/parts.svh lists them.
`timescale 1ns / 1ps

module ramflat_model #(
    parameter real IS_LN = -40.1,          // ln of Q1's saturation current at 27 C (A)
    parameter real XTI = 5.5,
    parameter real EG = 1.11,              // V
    parameter real G = 1.048,              // 1 + R_g/R_h
    parameter real RA_R1 = 4.61,           // R_A/R1 at 30 C
    parameter real SHARE_ND = 0.85,        // effective res_generic_nd share of R_A, heads included
    parameter real LEAK_MV = 1.3,          // VREF lift by the nd junction leakage at 125 C
    parameter real STEP_MV = 1.49,         // trim step at the middle code, 27 C
    parameter real BOW = 0.0,              // step change per code from the middle
    parameter real TRIM_SHARE_ND = 1.1,    // nd share that the trim step follows over temperature
    parameter real OS_MV = 0.0,            // amplifier offset at VREF, 27 C
    parameter real OS_TC1 = 0.0,           // mV/K
    parameter real OS_TC2 = 0.0,           // mV/K^2
    parameter real LINE_MV = 0.0,          // mV/V
    parameter real VDD_NOM = 1.8           // V
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic [5:0] code,
    output real        vref
);

    localparam real K_OVER_Q = 8.617333262e-5;
    localparam real KELVIN = 273.15;
    localparam real T_REF_C = 27.0;
    localparam real T_NOM_C = 30.0;
    localparam real LN_RATIO = 3.1780538303479458;  // ln 24
    localparam real RG_R1 = 4.71 / 16.45;
    localparam real PNP_CURRENT = 5e-6;
    localparam real PO_TC1 = 0.514e-3, PO_TC2 = 1.22e-6;
    localparam real ND_TC1 = 1.422e-3, ND_TC2 = 0.657e-6;
    localparam real LEAK_EG = 1.05, LEAK_XTI = 2.0, LEAK_N = 1.2928, T_HOT_C = 125.0;

    function automatic real poly_body(input real t);
        real x;
        x = t - T_NOM_C;
        return 1.0 + PO_TC1 * x + PO_TC2 * x * x;
    endfunction

    function automatic real diffusion(input real t);
        real x;
        x = t - T_NOM_C;
        return 1.0 + ND_TC1 * x + ND_TC2 * x * x;
    endfunction

    function automatic real split_ratio(input real share, input real t);
        return (share * diffusion(t) + (1.0 - share) * poly_body(t)) / poly_body(t);
    endfunction

    function automatic real leakage(input real t);
        real kelvin, hot;
        kelvin = t + KELVIN;
        hot = T_HOT_C + KELVIN;
        return $pow(kelvin / hot, LEAK_XTI / LEAK_N) * $exp(LEAK_EG / (LEAK_N * K_OVER_Q) * (1.0 / hot - 1.0 / kelvin));
    endfunction

    function automatic real vref_at(input real t, input real supply, input int trim);
        real kelvin, t0, vt, current, log_is, vbe, ptat, ra_r1, vbg, offset, law, trim_mv, x, amplifier_mv;
        kelvin = t + KELVIN;
        t0 = T_REF_C + KELVIN;
        vt = K_OVER_Q * kelvin;

        // Q1 at the branch current, PTAT over R1's poly TC
        current = PNP_CURRENT * kelvin / t0 * poly_body(T_REF_C) / poly_body(t);
        log_is = IS_LN + XTI * $ln(kelvin / t0) + EG / K_OVER_Q * (1.0 / t0 - 1.0 / kelvin);
        vbe = vt * ($ln(current) - log_is);

        // PTAT term, scale and core current in R_g
        ptat = vt * LN_RATIO;
        ra_r1 = RA_R1 * split_ratio(SHARE_ND, t);
        vbg = vbe + ra_r1 * ptat;

        // step law
        offset = trim - 32;
        law = STEP_MV * offset * (1.0 + BOW * offset);
        trim_mv = law * kelvin / t0 * split_ratio(TRIM_SHARE_ND, t) / split_ratio(TRIM_SHARE_ND, T_REF_C);

        // amplifier offset and line
        x = t - T_REF_C;
        amplifier_mv = OS_MV + OS_TC1 * x + OS_TC2 * x * x + LINE_MV * (supply - VDD_NOM);

        return G * vbg + 2.0 * RG_R1 * ptat + 1e-3 * (trim_mv + LEAK_MV * leakage(t) + amplifier_mv);
    endfunction

    always @* vref = vref_at(temp_c, vdd, code);

endmodule
