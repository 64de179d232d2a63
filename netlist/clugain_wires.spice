* Estimated wire loads of the undrawn blocks, on their port nets
* Metal2 at about 0.2 fF/um over substrate; a drawn block drops its own subcircuit.

.subckt clugain_dec_wires g2 g1 g0 f2 f1 f0 sw1_2 sw1_1 sw1_0
+ sw2_11 sw2_10 sw2_9 sw2_8 sw2_7 sw2_6 sw2_5 sw2_4 sw2_3 sw2_2 sw2_1 sw2_0 vss
* gain pins 100 um, switch lines to stage 1 200 um, to stage 2's ladder 300 um
cg2 g2 vss 20f
cg1 g1 vss 20f
cg0 g0 vss 20f
cf2 f2 vss 20f
cf1 f1 vss 20f
cf0 f0 vss 20f
cs12 sw1_2 vss 40f
cs11 sw1_1 vss 40f
cs10 sw1_0 vss 40f
cs2_11 sw2_11 vss 60f
cs2_10 sw2_10 vss 60f
cs2_9 sw2_9 vss 60f
cs2_8 sw2_8 vss 60f
cs2_7 sw2_7 vss 60f
cs2_6 sw2_6 vss 60f
cs2_5 sw2_5 vss 60f
cs2_4 sw2_4 vss 60f
cs2_3 sw2_3 vss 60f
cs2_2 sw2_2 vss 60f
cs2_1 sw2_1 vss 60f
cs2_0 sw2_0 vss 60f
.ends clugain_dec_wires

.subckt clugain_bias_wires ibias vcm vbn vss
* vbn runs to all four tails, both CMFB amplifiers and the offset loop, about 500 um; vcm's branch to the
* pair replica about 50 um
cib ibias vss 20f
cvcm vcm vss 10f
cvbn vbn vss 100f
.ends clugain_bias_wires

.subckt clugain_stage2_wires outp outn bleed2 vss
* output pins and the sense resistors, 150 um
coutp outp vss 30f
coutn outn vss 30f
cbl bleed2 vss 10f
.ends clugain_stage2_wires

.subckt clugain_cmfb_wires vcm vbp vss
* vcm shared by both loops, vbp to the bleed gates
cvcm vcm vss 20f
cvbp vbp vss 10f
.ends clugain_cmfb_wires

.subckt clugain_stage1_route inp inn o1p o1n bleed1 vss
* The drawn stage's extraction ends at its pins, so the route to the input pins, stage 2, CMFB1's
* sense resistors and the bleed gate line is added here: inputs 100 um, outputs 150 um, bleed 50 um.
cinp inp vss 20f
cinn inn vss 20f
co1p o1p vss 30f
co1n o1n vss 30f
cbl bleed1 vss 10f
.ends clugain_stage1_route

.subckt clugain_dcoc_wires senp senn dcoc o1p o1n vcm vss
* sense lines from the output pins to the sense resistors, 100 um each; the DCOC pin 100 um;
* the injector's and returns' drains to stage 1's outputs, 100 um each; VCM to the injector 50 um
csenp senp vss 20f
csenn senn vss 20f
cdcoc dcoc vss 20f
co1p o1p vss 20f
co1n o1n vss 20f
cvcm vcm vss 10f
.ends clugain_dcoc_wires
