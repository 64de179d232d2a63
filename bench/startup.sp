* clugain startup: supply ramp, IBIAS with VDD or ibias_delay_us later

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain

.param ibias_delay_us=0
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
iref mirror 0 pwl(0 0 {ibias_delay_us * 1u + 1n} 0 {ibias_delay_us * 1u + 1u} 10u)

vsp src_p 0 dc 0.7
vsn src_n 0 dc 0.7

vg2 gate2 0 pwl(0 0 1u {vdd})
vg1 gate1 0 dc 0
vg0 gate0 0 pwl(0 0 1u {vdd})

.save v(vdd) @n.xmirror_out.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xs1.xmt1.nsg13_lv_nmos[ids] @n.xdut.xch.xs1.xmt2.nsg13_lv_nmos[ids]
.save @n.xdut.xch.xs2.xmtp.nsg13_lv_nmos[ids] @n.xdut.xch.xs2.xmtn.nsg13_lv_nmos[ids]
.save v(outp) v(outn) v(xdut.xch.o1p) v(xdut.xch.o1n)

.tran 10n {ibias_delay_us * 1u + 25u} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let i_ibias = @n.xmirror_out.nsg13_lv_pmos[ids]
let i_tail1p = @n.xdut.xch.xs1.xmt1.nsg13_lv_nmos[ids]
let i_tail1n = @n.xdut.xch.xs1.xmt2.nsg13_lv_nmos[ids]
let i_tail2p = @n.xdut.xch.xs2.xmtp.nsg13_lv_nmos[ids]
let i_tail2n = @n.xdut.xch.xs2.xmtn.nsg13_lv_nmos[ids]
wrdata startup.txt vdd i_ibias i_tail1p i_tail1n i_tail2p i_tail2n
.endc

.include probes.spice
.end
