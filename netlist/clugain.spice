* clugain top level

.include clugain_wires.spice

* The CM loops close here, at the bleed gates, and the offset loop at its sense inputs, so that
* the cmfb and dcoc benches can break them in clugain_channel without touching the product.
.subckt clugain inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd vss
xch inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 vbp1 vbp2 vbp2 outp outn vdd vss clugain_channel
.ends clugain

.subckt clugain_channel inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 bleed1 vbp2 bleed2 senp senn vdd vss

* gain decoder
xdec g2 g1 g0 f2 f1 f0 sw1_2 sw1_1 sw1_0
+ sw2_11 sw2_10 sw2_9 sw2_8 sw2_7 sw2_6 sw2_5 sw2_4 sw2_3 sw2_2 sw2_1 sw2_0 vdd vss clugain_dec
xdec_w g2 g1 g0 f2 f1 f0 sw1_2 sw1_1 sw1_0
+ sw2_11 sw2_10 sw2_9 sw2_8 sw2_7 sw2_6 sw2_5 sw2_4 sw2_3 sw2_2 sw2_1 sw2_0 vss clugain_dec_wires

* bias
xbias ibias vcm vbn vdd vss clugain_bias
xbias_w ibias vcm vbn vss clugain_bias_wires

* stage 1 and its CM loop
xs1 inp inn o1p o1n sw1_2 sw1_1 sw1_0 bleed1 vbn vdd vss clugain_stage1
xs1_route inp inn o1p o1n bleed1 vss clugain_stage1_route
xcm1 o1p o1n vcm vbp1 vbn vdd vss clugain_cmfb1
xcm1_w vcm vbp1 vss clugain_cmfb_wires

* stage 2 and its CM loop
xs2 o1p o1n outp outn
+ sw2_11 sw2_10 sw2_9 sw2_8 sw2_7 sw2_6 sw2_5 sw2_4 sw2_3 sw2_2 sw2_1 sw2_0 bleed2 vbn vdd vss clugain_stage2
xs2_w outp outn bleed2 vss clugain_stage2_wires
xcm2 outp outn vcm vbp2 vbn vdd vss clugain_cmfb2
xcm2_w vcm vbp2 vss clugain_cmfb_wires

* offset loop: senses the outputs (senp, senn), pulls stage 1's outputs
xdcoc senp senn dcoc o1p o1n vbn vcm vdd vss clugain_dcoc
xdcoc_w senp senn dcoc o1p o1n vcm vss clugain_dcoc_wires

.ends clugain_channel
