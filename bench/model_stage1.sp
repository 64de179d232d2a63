* clugain model: stage 1 block bench, gain, pole, noise and DC transfer of each setting

.include stage1_around.spice

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* one differential source at VCM through the surround's 50 ohm per side
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

* IBIAS through the surround's mirror
iref mirror 0 dc 10u

* each switch line of both stages from its own source through 1 kohm, a decoder cell's output
* resistance (see the gain pins in fixture.spice), set for each setting by model/fit.py
vsw0 line0 0 dc 0
vsw1 line1 0 dc 0
vsw2 line2 0 dc 0
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k
rsw2 line2 sw2 1k
vs2w0 s2line0 0 dc 0
vs2w1 s2line1 0 dc 0
vs2w2 s2line2 0 dc 0
vs2w3 s2line3 0 dc 0
vs2w4 s2line4 0 dc 0
vs2w5 s2line5 0 dc 0
vs2w6 s2line6 0 dc 0
vs2w7 s2line7 0 dc 0
vs2w8 s2line8 0 dc 0
vs2w9 s2line9 0 dc 0
vs2w10 s2line10 0 dc 0
vs2w11 s2line11 0 dc 0
rs2w0 s2line0 s2w0 1k
rs2w1 s2line1 s2w1 1k
rs2w2 s2line2 s2w2 1k
rs2w3 s2line3 s2w3 1k
rs2w4 s2line4 s2w4 1k
rs2w5 s2line5 s2w5 1k
rs2w6 s2line6 s2w6 1k
rs2w7 s2line7 s2w7 1k
rs2w8 s2line8 s2w8 1k
rs2w9 s2line9 s2w9 1k
rs2w10 s2line10 s2w10 1k
rs2w11 s2line11 s2w11 1k

* Every operating point of this bench has needed gmin stepping, so the direct Newton attempt
* before it is skipped, which nearly halves the time of each setting.
.option noopiter

* The analyses and the probes of the extracted stage's devices are written by model/fit.py.
