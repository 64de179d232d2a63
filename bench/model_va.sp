* clugain model: the Verilog-A channel in the same fixture

.include fixture.spice

nch inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain_fit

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
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

* The model card clugain_fit is the parameter file that model/fit.py writes at the corner, and
* the analyses are written by model/fit.py and model/hd3_sweep.py.
