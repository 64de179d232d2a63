* stage-1 noise at 1 MHz and code 5, hand formula against .noise

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain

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

.control
op

* stage-1 operating point
let s1_ibias_a = @n.xmirror_out.nsg13_lv_pmos[ids]
let s1_tail_a = @n.xdut.xch.xs1.xmt1.nsg13_lv_nmos[ids]
let s1_bleed_a = @n.xdut.xch.xs1.xmb1.nsg13_lv_pmos[ids]
let s1_gm1_s = @n.xdut.xch.xs1.xm2.nsg13_lv_nmos[gm]
let s1_gmb_s = @n.xdut.xch.xs1.xm2.nsg13_lv_nmos[gmb]
let s1_gds1_s = @n.xdut.xch.xs1.xm2.nsg13_lv_nmos[gds]
let s1_gm3_s = @n.xdut.xch.xs1.xmb1.nsg13_lv_pmos[gm]
let s1_gds3_s = @n.xdut.xch.xs1.xmb1.nsg13_lv_pmos[gds]
let s1_sfl1_a2 = @n.xdut.xch.xs1.xm2.nsg13_lv_nmos[sfl]
let s1_sfl3_a2 = @n.xdut.xch.xs1.xmb1.nsg13_lv_pmos[sfl]
let s1_rl_ohm = @n.xdut.xch.xs1.xrl1.nr1[r_dc]
let s1_rsense_ohm = @n.xdut.xch.xcm1.xrsp.nr1[r_dc]
let s1_rs0_ohm = @n.xdut.xch.xs1.xrs0.nr1[r_dc]
let s1_rs1_ohm = @n.xdut.xch.xs1.xrs1p.nr1[r_dc] + @n.xdut.xch.xs1.xrs1n.nr1[r_dc]
let s1_rs2_ohm = @n.xdut.xch.xs1.xrs2p.nr1[r_dc] + @n.xdut.xch.xs1.xrs2n.nr1[r_dc]
let s1_gsw1_s = @n.xdut.xch.xs1.xms1.nsg13_lv_nmos[gds]
let s1_gsw2_s = @n.xdut.xch.xs1.xms2.nsg13_lv_nmos[gds]
let s1_gsw3_s = @n.xdut.xch.xs1.xms3.nsg13_lv_nmos[gds]
let s1_cm_v = (v(xdut.xch.o1p) + v(xdut.xch.o1n)) / 2
print s1_ibias_a s1_tail_a s1_bleed_a s1_gm1_s s1_gmb_s s1_gds1_s s1_gm3_s s1_gds3_s s1_sfl1_a2 s1_sfl3_a2
print s1_rl_ohm s1_rsense_ohm s1_rs0_ohm s1_rs1_ohm s1_rs2_ohm s1_gsw1_s s1_gsw2_s s1_gsw3_s s1_cm_v

* stage-1 gain at 1 MHz
ac lin 1 1meg 1meg
let s1_gain = abs(v(xdut.xch.o1p) - v(xdut.xch.o1n))
print s1_gain

* output noise of stage 1, referred back by the gain above
noise v(xdut.xch.o1p, xdut.xch.o1n) vdiff lin 1 1meg 1meg
setplot noise1
let s1_onoise_v = mean(onoise_spectrum)
let s1_inoise_v = mean(inoise_spectrum)
print s1_onoise_v s1_inoise_v
.endc
