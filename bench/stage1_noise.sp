* stage-1 noise at 1 MHz and code 5, hand formula against .noise

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* one differential source for .noise, split around VCM
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

vg2 gate2 0 dc {vdd}
vg1 gate1 0 dc 0
vg0 gate0 0 dc {vdd}
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

* The operating-point probes and the analyses are written by measure/stage1_noise.py, which finds
* stage 1's devices in the netlist that is simulated.
