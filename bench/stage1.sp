* clugain stage1: the input stage's own gain steps, codes 0 to 3 at 1 MHz

* the blocks around the drawn stage, from their schematics
.include ../build/xschem/clugain_bias.spice
.include ../build/xschem/clugain_cmfb1.spice
.include ../build/xschem/clugain_stage2.spice
.include ../build/xschem/clugain_cmfb2.spice
.include stage1_around.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})

* 10 mVppd differential tone at VCM through 50 ohm per side
vsp src_p 0 dc 0.7 sin(0.7 2.5m 1meg)
vsn src_n 0 dc 0.7 sin(0.7 -2.5m 1meg)

* IBIAS through the surround's mirror
iref mirror 0 dc 10u

* codes 0 1 2 3, 4 us each from 8 us, on switch lines through 1 kohm (a decoder cell's output
* resistance, see the gain pins in fixture.spice) with 1 ns edges;
* stage 2 held at 0 dB
vsw0 line0 0 pwl(0 0 12u 0 12.001u {vdd})
vsw1 line1 0 pwl(0 0 16u 0 16.001u {vdd})
vsw2 line2 0 pwl(0 0 20u 0 20.001u {vdd})
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k
rsw2 line2 sw2 1k
vlo2 lo_src 0 dc 0
rlo2_11 lo_src s2w11 1k
rlo2_10 lo_src s2w10 1k
rlo2_9 lo_src s2w9 1k
rlo2_8 lo_src s2w8 1k
rlo2_7 lo_src s2w7 1k
rlo2_6 lo_src s2w6 1k
rlo2_5 lo_src s2w5 1k
rlo2_4 lo_src s2w4 1k
rlo2_3 lo_src s2w3 1k
rlo2_2 lo_src s2w2 1k
rlo2_1 lo_src s2w1 1k
rlo2_0 lo_src s2w0 1k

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
let i_others = i_others + @n.xcm1.xmf.nsg13_lv_nmos[ids] + @n.xcm2.xmf.nsg13_lv_nmos[ids]
let supply = -i(vdd)
let i_tail1 = (supply[last] - i_ibias - i_others - i_tail2p - i_tail2n) / 2
let v_o1_cm = (v(o1p)[last] + v(o1n)[last]) / 2
print i_ibias i_tail1 i_tail2p i_tail2n v_o1_cm
.endc
.end
