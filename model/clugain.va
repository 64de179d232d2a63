// clugain behavioural model, fitted per corner by model/fit.py

`include "constants.vams"
`include "disciplines.vams"

module clugain(inp, inn, outp, outn, g2, g1, g0, f2, f1, f0, dcoc, vcm, ibias, vdd, vss);
    inout inp, inn, outp, outn, g2, g1, g0, f2, f1, f0, dcoc, vcm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, g2, g1, g0, f2, f1, f0, dcoc, vcm, ibias, vdd, vss;

    // stage inputs with their noise, stage outputs behind their poles, the offset loop's correction
    electrical x1, y1, x2, y2, z;

    // stage 1 by its code 0..3: gain at 1 MHz, cubic term in 1/V^2 at its input (y = a (x + k x^3)),
    // white input noise in V^2/Hz and flicker in V^2 at 1 Hz
    parameter real a1_0 = 1.0 from (0:inf), a1_1 = 2.0 from (0:inf), a1_2 = 4.0 from (0:inf),
        a1_3 = 8.0 from (0:inf);
    parameter real k1_0 = 0.0, k1_1 = 0.0, k1_2 = 0.0, k1_3 = 0.0;
    parameter real nw1_0 = 0.0 from [0:inf), nw1_1 = 0.0 from [0:inf), nw1_2 = 0.0 from [0:inf),
        nw1_3 = 0.0 from [0:inf);
    parameter real nf1_0 = 0.0 from [0:inf), nf1_1 = 0.0 from [0:inf), nf1_2 = 0.0 from [0:inf),
        nf1_3 = 0.0 from [0:inf);

    // Stage 1's pole in Hz is given for each of the 31 settings, because stage 2's input loads
    // stage 1 and changes with stage 2's setting. Every setting is one pair of stage codes.
    parameter real fp1_0 = 150e6 from (0:inf), fp1_1 = 150e6 from (0:inf), fp1_2 = 150e6 from (0:inf),
        fp1_3 = 150e6 from (0:inf), fp1_4 = 150e6 from (0:inf), fp1_5 = 150e6 from (0:inf),
        fp1_6 = 150e6 from (0:inf), fp1_7 = 150e6 from (0:inf), fp1_8 = 150e6 from (0:inf),
        fp1_9 = 150e6 from (0:inf), fp1_10 = 150e6 from (0:inf), fp1_11 = 150e6 from (0:inf),
        fp1_12 = 150e6 from (0:inf), fp1_13 = 150e6 from (0:inf), fp1_14 = 150e6 from (0:inf),
        fp1_15 = 150e6 from (0:inf), fp1_16 = 150e6 from (0:inf), fp1_17 = 150e6 from (0:inf),
        fp1_18 = 150e6 from (0:inf), fp1_19 = 150e6 from (0:inf), fp1_20 = 150e6 from (0:inf),
        fp1_21 = 150e6 from (0:inf), fp1_22 = 150e6 from (0:inf), fp1_23 = 150e6 from (0:inf),
        fp1_24 = 150e6 from (0:inf), fp1_25 = 150e6 from (0:inf), fp1_26 = 150e6 from (0:inf),
        fp1_27 = 150e6 from (0:inf), fp1_28 = 150e6 from (0:inf), fp1_29 = 150e6 from (0:inf),
        fp1_30 = 150e6 from (0:inf);

    // stage 2 by its setting 0..12 (dB): gain, pole, cubic term and noise as for stage 1
    parameter real a2_0 = 1.000 from (0:inf), a2_1 = 1.122 from (0:inf), a2_2 = 1.259 from (0:inf),
        a2_3 = 1.413 from (0:inf), a2_4 = 1.585 from (0:inf), a2_5 = 1.778 from (0:inf),
        a2_6 = 1.995 from (0:inf), a2_7 = 2.239 from (0:inf), a2_8 = 2.512 from (0:inf),
        a2_9 = 2.818 from (0:inf), a2_10 = 3.162 from (0:inf), a2_11 = 3.548 from (0:inf),
        a2_12 = 3.981 from (0:inf);
    parameter real fp2_0 = 45e6 from (0:inf), fp2_1 = 45e6 from (0:inf), fp2_2 = 45e6 from (0:inf),
        fp2_3 = 45e6 from (0:inf), fp2_4 = 45e6 from (0:inf), fp2_5 = 45e6 from (0:inf),
        fp2_6 = 45e6 from (0:inf), fp2_7 = 45e6 from (0:inf), fp2_8 = 45e6 from (0:inf),
        fp2_9 = 45e6 from (0:inf), fp2_10 = 45e6 from (0:inf), fp2_11 = 45e6 from (0:inf),
        fp2_12 = 45e6 from (0:inf);
    parameter real k2_0 = 0.0, k2_1 = 0.0, k2_2 = 0.0, k2_3 = 0.0, k2_4 = 0.0, k2_5 = 0.0, k2_6 = 0.0,
        k2_7 = 0.0, k2_8 = 0.0, k2_9 = 0.0, k2_10 = 0.0, k2_11 = 0.0, k2_12 = 0.0;
    parameter real nw2_0 = 0.0 from [0:inf), nw2_1 = 0.0 from [0:inf), nw2_2 = 0.0 from [0:inf),
        nw2_3 = 0.0 from [0:inf), nw2_4 = 0.0 from [0:inf), nw2_5 = 0.0 from [0:inf),
        nw2_6 = 0.0 from [0:inf), nw2_7 = 0.0 from [0:inf), nw2_8 = 0.0 from [0:inf),
        nw2_9 = 0.0 from [0:inf), nw2_10 = 0.0 from [0:inf), nw2_11 = 0.0 from [0:inf),
        nw2_12 = 0.0 from [0:inf);
    parameter real nf2_0 = 0.0 from [0:inf), nf2_1 = 0.0 from [0:inf), nf2_2 = 0.0 from [0:inf),
        nf2_3 = 0.0 from [0:inf), nf2_4 = 0.0 from [0:inf), nf2_5 = 0.0 from [0:inf),
        nf2_6 = 0.0 from [0:inf), nf2_7 = 0.0 from [0:inf), nf2_8 = 0.0 from [0:inf),
        nf2_9 = 0.0 from [0:inf), nf2_10 = 0.0 from [0:inf), nf2_11 = 0.0 from [0:inf),
        nf2_12 = 0.0 from [0:inf);

    // offset loop's high-pass corner in Hz at each of the 31 settings
    parameter real fhp_0 = 2e3 from (0:inf), fhp_1 = 2e3 from (0:inf), fhp_2 = 2e3 from (0:inf),
        fhp_3 = 2e3 from (0:inf), fhp_4 = 2e3 from (0:inf), fhp_5 = 2e3 from (0:inf),
        fhp_6 = 2e3 from (0:inf), fhp_7 = 2e3 from (0:inf), fhp_8 = 2e3 from (0:inf),
        fhp_9 = 2e3 from (0:inf), fhp_10 = 2e3 from (0:inf), fhp_11 = 2e3 from (0:inf),
        fhp_12 = 2e3 from (0:inf), fhp_13 = 2e3 from (0:inf), fhp_14 = 2e3 from (0:inf),
        fhp_15 = 2e3 from (0:inf), fhp_16 = 2e3 from (0:inf), fhp_17 = 2e3 from (0:inf),
        fhp_18 = 2e3 from (0:inf), fhp_19 = 2e3 from (0:inf), fhp_20 = 2e3 from (0:inf),
        fhp_21 = 2e3 from (0:inf), fhp_22 = 2e3 from (0:inf), fhp_23 = 2e3 from (0:inf),
        fhp_24 = 2e3 from (0:inf), fhp_25 = 2e3 from (0:inf), fhp_26 = 2e3 from (0:inf),
        fhp_27 = 2e3 from (0:inf), fhp_28 = 2e3 from (0:inf), fhp_29 = 2e3 from (0:inf),
        fhp_30 = 2e3 from (0:inf);

    integer coarse, fine, setting, code1, code2, loop;
    real half, a1, a2, fp1, fp2, fhp, k1, k2, nw1, nf1, nw2, nf2;
    real vin, vx1, vx2;

    analog begin
        // pins read against half of VDD
        half = 0.5 * V(vdd, vss);
        coarse = 4 * (V(g2, vss) > half) + 2 * (V(g1, vss) > half) + (V(g0, vss) > half);
        fine = 4 * (V(f2, vss) > half) + 2 * (V(f1, vss) > half) + (V(f0, vss) > half);
        loop = V(dcoc, vss) > half;

        // setting N = min(6 min(G, 5) + min(F, 5), 30) dB, split as 6 code1 + code2
        setting = 6 * ((coarse < 5) ? coarse : 5) + ((fine < 5) ? fine : 5);
        setting = (setting < 30) ? setting : 30;
        code1 = (setting / 6 < 3) ? setting / 6 : 3;
        code2 = setting - 6 * code1;

        // stage 1 at its code
        case (code1)
            0: begin a1 = a1_0; k1 = k1_0; nw1 = nw1_0; nf1 = nf1_0; end
            1: begin a1 = a1_1; k1 = k1_1; nw1 = nw1_1; nf1 = nf1_1; end
            2: begin a1 = a1_2; k1 = k1_2; nw1 = nw1_2; nf1 = nf1_2; end
            default: begin a1 = a1_3; k1 = k1_3; nw1 = nw1_3; nf1 = nf1_3; end
        endcase

        // stage 1's pole and the offset loop's corner at the setting
        case (setting)
            0: begin fp1 = fp1_0; fhp = fhp_0; end
            1: begin fp1 = fp1_1; fhp = fhp_1; end
            2: begin fp1 = fp1_2; fhp = fhp_2; end
            3: begin fp1 = fp1_3; fhp = fhp_3; end
            4: begin fp1 = fp1_4; fhp = fhp_4; end
            5: begin fp1 = fp1_5; fhp = fhp_5; end
            6: begin fp1 = fp1_6; fhp = fhp_6; end
            7: begin fp1 = fp1_7; fhp = fhp_7; end
            8: begin fp1 = fp1_8; fhp = fhp_8; end
            9: begin fp1 = fp1_9; fhp = fhp_9; end
            10: begin fp1 = fp1_10; fhp = fhp_10; end
            11: begin fp1 = fp1_11; fhp = fhp_11; end
            12: begin fp1 = fp1_12; fhp = fhp_12; end
            13: begin fp1 = fp1_13; fhp = fhp_13; end
            14: begin fp1 = fp1_14; fhp = fhp_14; end
            15: begin fp1 = fp1_15; fhp = fhp_15; end
            16: begin fp1 = fp1_16; fhp = fhp_16; end
            17: begin fp1 = fp1_17; fhp = fhp_17; end
            18: begin fp1 = fp1_18; fhp = fhp_18; end
            19: begin fp1 = fp1_19; fhp = fhp_19; end
            20: begin fp1 = fp1_20; fhp = fhp_20; end
            21: begin fp1 = fp1_21; fhp = fhp_21; end
            22: begin fp1 = fp1_22; fhp = fhp_22; end
            23: begin fp1 = fp1_23; fhp = fhp_23; end
            24: begin fp1 = fp1_24; fhp = fhp_24; end
            25: begin fp1 = fp1_25; fhp = fhp_25; end
            26: begin fp1 = fp1_26; fhp = fhp_26; end
            27: begin fp1 = fp1_27; fhp = fhp_27; end
            28: begin fp1 = fp1_28; fhp = fhp_28; end
            29: begin fp1 = fp1_29; fhp = fhp_29; end
            default: begin fp1 = fp1_30; fhp = fhp_30; end
        endcase

        // stage 2 at its setting
        case (code2)
            0: begin a2 = a2_0; fp2 = fp2_0; k2 = k2_0; nw2 = nw2_0; nf2 = nf2_0; end
            1: begin a2 = a2_1; fp2 = fp2_1; k2 = k2_1; nw2 = nw2_1; nf2 = nf2_1; end
            2: begin a2 = a2_2; fp2 = fp2_2; k2 = k2_2; nw2 = nw2_2; nf2 = nf2_2; end
            3: begin a2 = a2_3; fp2 = fp2_3; k2 = k2_3; nw2 = nw2_3; nf2 = nf2_3; end
            4: begin a2 = a2_4; fp2 = fp2_4; k2 = k2_4; nw2 = nw2_4; nf2 = nf2_4; end
            5: begin a2 = a2_5; fp2 = fp2_5; k2 = k2_5; nw2 = nw2_5; nf2 = nf2_5; end
            6: begin a2 = a2_6; fp2 = fp2_6; k2 = k2_6; nw2 = nw2_6; nf2 = nf2_6; end
            7: begin a2 = a2_7; fp2 = fp2_7; k2 = k2_7; nw2 = nw2_7; nf2 = nf2_7; end
            8: begin a2 = a2_8; fp2 = fp2_8; k2 = k2_8; nw2 = nw2_8; nf2 = nf2_8; end
            9: begin a2 = a2_9; fp2 = fp2_9; k2 = k2_9; nw2 = nw2_9; nf2 = nf2_9; end
            10: begin a2 = a2_10; fp2 = fp2_10; k2 = k2_10; nw2 = nw2_10; nf2 = nf2_10; end
            11: begin a2 = a2_11; fp2 = fp2_11; k2 = k2_11; nw2 = nw2_11; nf2 = nf2_11; end
            default: begin a2 = a2_12; fp2 = fp2_12; k2 = k2_12; nw2 = nw2_12; nf2 = nf2_12; end
        endcase

        // The internal nodes are written as 1 ohm branches, so a noise current of S A^2/Hz
        // is S V^2/Hz at the node.
        vin = V(inp, inn);

        // stage 1: input noise, cubic transfer, pole
        I(x1) <+ V(x1) - vin;
        I(x1) <+ white_noise(nw1, "stage1_white");
        I(x1) <+ flicker_noise(nf1, 1.0, "stage1_flicker");
        vx1 = V(x1);
        I(y1) <+ V(y1) - a1 * (vx1 + k1 * vx1 * vx1 * vx1);
        I(y1) <+ ddt(V(y1)) / (`M_TWO_PI * fp1);

        // stage 2: input noise, cubic transfer, pole
        I(x2) <+ V(x2) - V(y1);
        I(x2) <+ white_noise(nw2, "stage2_white");
        I(x2) <+ flicker_noise(nf2, 1.0, "stage2_flicker");
        vx2 = V(x2);
        I(y2) <+ V(y2) - a2 * (vx2 + k2 * vx2 * vx2 * vx2);
        I(y2) <+ ddt(V(y2)) / (`M_TWO_PI * fp2);

        // Offset loop: the correction z integrates the output, dz/dt = wc (y2 - z), and is taken
        // off it, so the output y2 - z is s / (s + wc) times y2. With the loop off the same
        // equation without y2 holds z at 0.
        I(z) <+ ddt(V(z)) / (`M_TWO_PI * fhp) + V(z) - loop * V(y2);

        // outputs about VCM
        V(outp, vss) <+ V(vcm, vss) + 0.5 * (V(y2) - V(z));
        V(outn, vss) <+ V(vcm, vss) - 0.5 * (V(y2) - V(z));
    end
endmodule
