* clugain startup: supply ramp, IBIAS with VDD or ibias_delay_us later, or absent

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

* ibias_on = 0 leaves IBIAS out, to show the core's state without its start-up current
.param ibias_delay_us=0 ibias_on=1
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
iref mirror 0 pwl(0 0 {ibias_delay_us * 1u + 1n} 0 {ibias_delay_us * 1u + 1u} {10u * ibias_on})

vsp src_p 0 dc 0.7
vsn src_n 0 dc 0.7

vg2 gate2 0 pwl(0 0 1u {vdd})
vg1 gate1 0 dc 0
vg0 gate0 0 pwl(0 0 1u {vdd})
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

* stage 1's tails come from the supply balance, as in probes.spice
.save v(vdd) i(vdd) @iref[current] @n.xmirror_out.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xbias.xmp1.nsg13_lv_pmos[ids] @n.xdut.xch.xbias.xmp2.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xch.xbias.xmp4.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xcm1.xmt.nsg13_lv_nmos[ids] @n.xdut.xch.xcm2.xmt.nsg13_lv_nmos[ids]
.save @n.xdut.xch.xcm1.xmf.nsg13_lv_nmos[ids] @n.xdut.xch.xcm2.xmf.nsg13_lv_nmos[ids]
.save @n.xdut.xch.xs2.xmtp.nsg13_lv_nmos[ids] @n.xdut.xch.xs2.xmtn.nsg13_lv_nmos[ids]
.save @n.xdut.xch.xdcoc.xmbd.nsg13_lv_pmos[ids] @n.xdut.xch.xdcoc.xmbm.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xdcoc.xmld.nsg13_lv_pmos[ids] @n.xdut.xch.xdcoc.xmlo.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xdcoc.xmrd.nsg13_lv_pmos[ids] @n.xdut.xch.xdcoc.xmrp.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xdcoc.xmrn.nsg13_lv_pmos[ids] @n.xdut.xch.xdcoc.xmf.nsg13_lv_nmos[ids]
.save @n.xdut.xch.xbias.xmref.nsg13_lv_nmos[ids]
.save v(outp) v(outn) v(xdut.xch.o1p) v(xdut.xch.o1n)

.tran 10n {ibias_delay_us * 1u + 25u} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let i_offered = @iref[current]
let i_ibias = @n.xmirror_out.nsg13_lv_pmos[ids]
let i_bias_cmfb = @n.xdut.xch.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xch.xbias.xmp2.nsg13_lv_pmos[ids]
let i_bias_cmfb = i_bias_cmfb + @n.xdut.xch.xbias.xmp3.nsg13_lv_pmos[ids] + @n.xdut.xch.xbias.xmp4.nsg13_lv_pmos[ids]
let i_bias_cmfb = i_bias_cmfb + @n.xdut.xch.xcm1.xmt.nsg13_lv_nmos[ids] + @n.xdut.xch.xcm2.xmt.nsg13_lv_nmos[ids]
let i_bias_cmfb = i_bias_cmfb + @n.xdut.xch.xcm1.xmf.nsg13_lv_nmos[ids] + @n.xdut.xch.xcm2.xmf.nsg13_lv_nmos[ids]
let i_tail2p = @n.xdut.xch.xs2.xmtp.nsg13_lv_nmos[ids]
let i_tail2n = @n.xdut.xch.xs2.xmtn.nsg13_lv_nmos[ids]
let i_tail1 = (-i(vdd) - i_ibias - i_bias_cmfb - i_tail2p - i_tail2n) / 2
let i_vbn_ref = @n.xdut.xch.xbias.xmref.nsg13_lv_nmos[ids]
wrdata startup.txt vdd i_offered i_ibias i_tail1 i_tail2p i_tail2n i_vbn_ref
.endc

.include probes.spice
.end
