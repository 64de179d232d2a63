* clugain dcoc_offset: residual output offset with the offset loop on, after a gain change

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

vsp src_p 0 dc 0.7
vsn src_n 0 dc 0.7

* code 0 at the operating point, code 5 from 2 us
vg2 gate2 0 pwl(0 0 2u 0 2.001u {vdd})
vg1 gate1 0 dc 0
vg0 gate0 0 pwl(0 0 2u 0 2.001u {vdd})
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
.param dcoc=1
vdcoc loop_enable 0 dc {vdd * dcoc}

* A sign slip in the loop leaves a balanced operating point that no transient can keep once the
* gain code moves the channel's offset, so the offset is read after the change, not from the
* operating point.
.control
op
let offset_code0_mv = (v(outp) - v(outn)) * 1e3
print offset_code0_mv
tran 100n 600u 0 1u
let output = v(outp) - v(outn)
meas tran settled avg output from=580u to=600u
meas tran early avg output from=100u to=110u
let residual_mv = settled * 1e3
let offset_mv = abs(residual_mv)
let offset_100us_mv = early * 1e3
print residual_mv offset_mv offset_100us_mv
.endc

.include probes.spice
.end
