* clugain model: stage 1 block bench, gain, pole, noise and DC transfer of each code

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

* switch lines of both stages through 1 kohm, a decoder cell's output resistance (see the gain
* pins in fixture.spice), set for each code by model/fit.py
vsw0 line0 0 dc 0
vsw1 line1 0 dc 0
vsw2 line2 0 dc 0
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k
rsw2 line2 sw2 1k
vs2w0 s2line0 0 dc 0
vs2w1 s2line1 0 dc 0
rs2w0 s2line0 s2w0 1k
rs2w1 s2line1 s2w1 1k

* The analyses and the probes of the extracted stage's devices are written by model/fit.py.
