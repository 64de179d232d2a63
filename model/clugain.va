// clugain behavioural model, fitted per corner by model/fit.py

`include "constants.vams"
`include "disciplines.vams"

module clugain(inp, inn, outp, outn, g2, g1, g0, vcm, ibias, vdd, vss);
    inout inp, inn, outp, outn, g2, g1, g0, vcm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, g2, g1, g0, vcm, ibias, vdd, vss;

    // stage inputs with their noise, stage outputs behind their poles
    electrical x1, y1, x2, y2;

    // gain at 1 MHz, stage 1 by its code 0..3, stage 2 by its code 0..2
    parameter real a1_0 = 1.0 from (0:inf);
    parameter real a1_1 = 2.0 from (0:inf);
    parameter real a1_2 = 4.0 from (0:inf);
    parameter real a1_3 = 8.0 from (0:inf);
    parameter real a2_0 = 1.0 from (0:inf);
    parameter real a2_1 = 2.0 from (0:inf);
    parameter real a2_2 = 4.0 from (0:inf);

    // pole in Hz; stage 1 also by the stage-2 code that loads it (codes 3, 4 and 5)
    parameter real fp1_0 = 150e6 from (0:inf);
    parameter real fp1_1 = 150e6 from (0:inf);
    parameter real fp1_2 = 150e6 from (0:inf);
    parameter real fp1_3 = 150e6 from (0:inf);
    parameter real fp1_4 = 150e6 from (0:inf);
    parameter real fp1_5 = 150e6 from (0:inf);
    parameter real fp2_0 = 45e6 from (0:inf);
    parameter real fp2_1 = 45e6 from (0:inf);
    parameter real fp2_2 = 45e6 from (0:inf);

    // cubic term in 1/V^2 at each stage's own input, y = a (x + k x^3)
    parameter real k1_0 = 0.0;
    parameter real k1_1 = 0.0;
    parameter real k1_2 = 0.0;
    parameter real k1_3 = 0.0;
    parameter real k2_0 = 0.0;
    parameter real k2_1 = 0.0;
    parameter real k2_2 = 0.0;

    // noise at each stage's input: white in V^2/Hz, flicker in V^2 at 1 Hz
    parameter real nw1_0 = 0.0 from [0:inf);
    parameter real nw1_1 = 0.0 from [0:inf);
    parameter real nw1_2 = 0.0 from [0:inf);
    parameter real nw1_3 = 0.0 from [0:inf);
    parameter real nf1_0 = 0.0 from [0:inf);
    parameter real nf1_1 = 0.0 from [0:inf);
    parameter real nf1_2 = 0.0 from [0:inf);
    parameter real nf1_3 = 0.0 from [0:inf);
    parameter real nw2_0 = 0.0 from [0:inf);
    parameter real nw2_1 = 0.0 from [0:inf);
    parameter real nw2_2 = 0.0 from [0:inf);
    parameter real nf2_0 = 0.0 from [0:inf);
    parameter real nf2_1 = 0.0 from [0:inf);
    parameter real nf2_2 = 0.0 from [0:inf);

    integer code, code1, code2;
    real a1, a2, fp1, fp2, k1, k2, nw1, nf1, nw2, nf2;
    real vin, vx1, vx2;

    analog begin
        // gain code, read once against half of VDD
        code = 4 * (V(g2, vss) > 0.5 * V(vdd, vss)) + 2 * (V(g1, vss) > 0.5 * V(vdd, vss))
            + (V(g0, vss) > 0.5 * V(vdd, vss));
        code1 = (code < 3) ? code : 3;
        code2 = (code < 4) ? 0 : ((code == 4) ? 1 : 2);

        // stage 1 at its code
        case (code1)
            0: begin a1 = a1_0; k1 = k1_0; nw1 = nw1_0; nf1 = nf1_0; end
            1: begin a1 = a1_1; k1 = k1_1; nw1 = nw1_1; nf1 = nf1_1; end
            2: begin a1 = a1_2; k1 = k1_2; nw1 = nw1_2; nf1 = nf1_2; end
            default: begin a1 = a1_3; k1 = k1_3; nw1 = nw1_3; nf1 = nf1_3; end
        endcase
        case (code < 5 ? code : 5)
            0: fp1 = fp1_0;
            1: fp1 = fp1_1;
            2: fp1 = fp1_2;
            3: fp1 = fp1_3;
            4: fp1 = fp1_4;
            default: fp1 = fp1_5;
        endcase

        // stage 2 at its code
        case (code2)
            0: begin a2 = a2_0; fp2 = fp2_0; k2 = k2_0; nw2 = nw2_0; nf2 = nf2_0; end
            1: begin a2 = a2_1; fp2 = fp2_1; k2 = k2_1; nw2 = nw2_1; nf2 = nf2_1; end
            default: begin a2 = a2_2; fp2 = fp2_2; k2 = k2_2; nw2 = nw2_2; nf2 = nf2_2; end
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

        // outputs about VCM
        V(outp, vss) <+ V(vcm, vss) + 0.5 * V(y2);
        V(outn, vss) <+ V(vcm, vss) - 0.5 * V(y2);
    end
endmodule
