* clugain mismatch: gain at code 5 and output common mode of one sample

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

vsp src_p 0 dc 0.7 ac 0.5
vsn src_n 0 dc 0.7 ac -0.5

vg2 gate2 0 dc {vdd}
vg1 gate1 0 dc 0
vg0 gate0 0 dc {vdd}
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

.control
op
let cm_err_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let out_offset_mv = (v(outp) - v(outn)) * 1e3
print cm_err_mv
print out_offset_mv
.endc

.include probes.spice

.control
ac lin 1 1meg 1meg
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_db
.endc
.end
