* clugain model: the Verilog-A channel in the same fixture

.include fixture.spice

nch inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain_fit

.model clugain_fit clugain
+ a1_0={a1_0} a1_1={a1_1} a1_2={a1_2} a1_3={a1_3} a2_0={a2_0} a2_1={a2_1} a2_2={a2_2}
+ fp1_0={fp1_0} fp1_1={fp1_1} fp1_2={fp1_2} fp1_3={fp1_3} fp1_4={fp1_4} fp1_5={fp1_5}
+ fp2_0={fp2_0} fp2_1={fp2_1} fp2_2={fp2_2}
+ k1_0={k1_0} k1_1={k1_1} k1_2={k1_2} k1_3={k1_3} k2_0={k2_0} k2_1={k2_1} k2_2={k2_2}
+ nw1_0={nw1_0} nw1_1={nw1_1} nw1_2={nw1_2} nw1_3={nw1_3} nf1_0={nf1_0} nf1_1={nf1_1} nf1_2={nf1_2} nf1_3={nf1_3}
+ nw2_0={nw2_0} nw2_1={nw2_1} nw2_2={nw2_2} nf2_0={nf2_0} nf2_1={nf2_1} nf2_2={nf2_2}

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* one differential source, split around VCM; the tone is for the HD3 sweep
.param amplitude=0
vdiff diff 0 dc 0 ac 1 sin(0 {amplitude} 1meg)
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc 0

* The analyses are written by model/fit.py and model/hd3_sweep.py.
