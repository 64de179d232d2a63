* clugain model: stage 2 block bench, gain, pole, noise and DC transfer of each code

.include ../netlist/clugain_wires.spice

* stage 2 with its bias and CM loop, loaded by the 2 pF next stage
xbias ibias vbn vdd 0 clugain_bias
xs2 inp inn outp outn sw1 sw0 vbp2 vbn vdd 0 clugain_stage2
xcm2 outp outn vcm vbp2 vbn vdd 0 clugain_cmfb2
xload outp outn cap_cmim w=36.5u l=36.5u

* wire loads of the blocks around it; the lines to stage 1 and the gain pins sit on vss
xdec_w 0 0 0 0 0 0 sw1 sw0 0 clugain_dec_wires
xbias_w ibias vbn 0 clugain_bias_wires
xs2_w outp outn vbp2 0 clugain_stage2_wires
xcm2_w vcm vbp2 0 clugain_cmfb_wires

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* one differential source at VCM through 50 ohm per side, in place of stage 1's output
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5
rsp src_p inp r=50 noisy=0
rsn src_n inn r=50 noisy=0

* VCM through 1 kohm
vvcm vcm_src 0 0.7
rvcm vcm_src vcm 1k

* IBIAS from a PMOS mirror on VDD
iref mirror 0 dc 10u
xmirror_ref mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switch lines through 1 kohm, set for each code by measure/model.py
vsw0 line0 0 dc 0
vsw1 line1 0 dc 0
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k

* The analyses are written by measure/model.py.
