* clugain stage-1 block benches: stage 1 with its bias and CM loop, loaded by stage 2, its CM loop
* and the surround's 2 pF next stage, with the estimated wire loads of the blocks around it as in
* the channel. The decks drive stage 1's lines sw2 sw1 sw0 and stage 2's lines s2w11 to s2w0; the
* gain and fine pins are not driven here, so their wire loads sit on vss.

.include ../netlist/clugain_wires.spice
.include surround.spice

xbias ibias vcm vbn vdd 0 clugain_bias
xs1 inp inn o1p o1n sw2 sw1 sw0 vbp1 vbn vdd 0 clugain_stage1
xcm1 o1p o1n vcm vbp1 vbn vdd 0 clugain_cmfb1
xs2 o1p o1n outp outn
+ s2w11 s2w10 s2w9 s2w8 s2w7 s2w6 s2w5 s2w4 s2w3 s2w2 s2w1 s2w0 vbp2 vbn vdd 0 clugain_stage2
xcm2 outp outn vcm vbp2 vbn vdd 0 clugain_cmfb2

xs1_route inp inn o1p o1n vbp1 0 clugain_stage1_route
xdec_w 0 0 0 0 0 0 sw2 sw1 sw0
+ s2w11 s2w10 s2w9 s2w8 s2w7 s2w6 s2w5 s2w4 s2w3 s2w2 s2w1 s2w0 0 clugain_dec_wires
xbias_w ibias vcm vbn 0 clugain_bias_wires
xcm1_w vcm vbp1 0 clugain_cmfb_wires
xs2_w outp outn vbp2 0 clugain_stage2_wires
xcm2_w vcm vbp2 0 clugain_cmfb_wires
