* clugain model: stage 1 block bench, gain, pole, noise and DC transfer of each code

.include ../netlist/clugain_wires.spice

* stage 1 with its bias and CM loop, loaded by stage 2, its CM loop and the 2 pF next stage
xbias ibias vbn vdd 0 clugain_bias
xs1 inp inn o1p o1n sw2 sw1 sw0 vbp1 vbn vdd 0 clugain_stage1
xcm1 o1p o1n vcm vbp1 vbn vdd 0 clugain_cmfb1
xs2 o1p o1n outp outn s2w1 s2w0 vbp2 vbn vdd 0 clugain_stage2
xcm2 outp outn vcm vbp2 vbn vdd 0 clugain_cmfb2
xload outp outn cap_cmim w=36.5u l=36.5u

* wire loads of the blocks around it; the gain pins are not driven, so theirs sit on vss
xdec_w 0 0 0 sw2 sw1 sw0 s2w1 s2w0 0 clugain_dec_wires
xbias_w ibias vbn 0 clugain_bias_wires
xcm1_w vcm vbp1 0 clugain_cmfb_wires
xs2_w outp outn vbp2 0 clugain_stage2_wires
xcm2_w vcm vbp2 0 clugain_cmfb_wires

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* one differential source at VCM through 50 ohm per side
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

* switch lines of both stages through 1 kohm, set for each code below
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

* The analyses and the probes of the extracted stage's devices are written by measure/model.py.
