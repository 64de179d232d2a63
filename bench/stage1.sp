* clugain stage1: the input stage's own gain steps, codes 0 to 3 at 1 MHz

* the blocks around the drawn stage, from their schematics
.include ../build/xschem/clugain_bias.spice
.include ../build/xschem/clugain_cmfb1.spice
.include ../build/xschem/clugain_stage2.spice
.include ../build/xschem/clugain_cmfb2.spice
.include ../netlist/clugain_wires.spice

* stage 1 with its bias and CM loop, loaded by stage 2 at 0 dB and the 2 pF next stage
xbias ibias vbn vdd 0 clugain_bias
xs1 inp inn o1p o1n sw2 sw1 sw0 vbp1 vbn vdd 0 clugain_stage1
xcm1 o1p o1n vcm vbp1 vbn vdd 0 clugain_cmfb1
xs2 o1p o1n outp outn lo2 lo2 vbp2 vbn vdd 0 clugain_stage2
xcm2 outp outn vcm vbp2 vbn vdd 0 clugain_cmfb2
xload outp outn cap_cmim w=36.5u l=36.5u

* the estimated wire loads of the blocks around it, as in the channel (the gain pins are not
* driven here, so their wire loads sit on vss)
xdec_w 0 0 0 sw2 sw1 sw0 lo2 lo2 0 clugain_dec_wires
xbias_w ibias vbn 0 clugain_bias_wires
xcm1_w vcm vbp1 0 clugain_cmfb_wires
xs2_w outp outn vbp2 0 clugain_stage2_wires
xcm2_w vcm vbp2 0 clugain_cmfb_wires

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})

* 10 mVppd differential tone at VCM through 50 ohm per side
vsp src_p 0 dc 0.7 sin(0.7 2.5m 1meg)
vsn src_n 0 dc 0.7 sin(0.7 -2.5m 1meg)
rsp src_p inp r=50 noisy=0
rsn src_n inn r=50 noisy=0

* VCM through 1 kohm
vvcm vcm_src 0 0.7
rvcm vcm_src vcm 1k

* IBIAS from a PMOS mirror on VDD
iref mirror 0 dc 10u
xmirror_ref mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* codes 0 1 2 3, 4 us each from 8 us, on switch lines through 1 kohm with 1 ns edges;
* stage 2 held at 0 dB
vsw0 line0 0 pwl(0 0 12u 0 12.001u {vdd})
vsw1 line1 0 pwl(0 0 16u 0 16.001u {vdd})
vsw2 line2 0 pwl(0 0 20u 0 20.001u {vdd})
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k
rsw2 line2 sw2 1k
vlo2 lo_src 0 dc 0
rlo2 lo_src lo2 1k

.control
set wr_singlescale
set wr_vecnames
tran 2n 24u 0 5n uic
let vin = v(inp) - v(inn)
let vo1 = v(o1p) - v(o1n)
let sw0 = v(sw0)
let sw1 = v(sw1)
let sw2 = v(sw2)
wrdata stage1.txt vin vo1 sw0 sw1 sw2

* stage 1's tails from the supply balance, since the extracted stage's devices are renumbered
let last = length(vin) - 1
let i_ibias = @n.xmirror_out.nsg13_lv_pmos[ids]
let i_tail2p = @n.xs2.xmtp.nsg13_lv_nmos[ids]
let i_tail2n = @n.xs2.xmtn.nsg13_lv_nmos[ids]
let i_others = @n.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xbias.xmp2.nsg13_lv_pmos[ids]
let i_others = i_others + @n.xbias.xmp3.nsg13_lv_pmos[ids] + @n.xbias.xmp4.nsg13_lv_pmos[ids]
let i_others = i_others + @n.xcm1.xmt.nsg13_lv_nmos[ids] + @n.xcm2.xmt.nsg13_lv_nmos[ids]
let supply = -i(vdd)
let i_tail1 = (supply[last] - i_ibias - i_others - i_tail2p - i_tail2n) / 2
let v_o1_cm = (v(o1p)[last] + v(o1n)[last]) / 2
print i_ibias i_tail1 i_tail2p i_tail2n v_o1_cm
.endc
.end
