* clugain power: VDD power after start-up, code 5, no signal

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
iref mirror 0 dc 10u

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

* VDD feeds the channel and the IBIAS mirror's output, so IBIAS is counted.
.control
tran 10n 30u 0 10n uic
meas tran i_vdd avg i(vdd) from=20u to=30u
let supply = v(vdd)
let p_mw = -i_vdd * supply[length(supply) - 1] * 1e3
print p_mw
.endc

.include probes.spice
.end
