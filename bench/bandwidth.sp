* clugain bandwidth: -3 dB frequency at code 5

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
.endc

.include probes.spice

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 2g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_1mhz_db find gain at=1meg
let corner = gain_1mhz_db - 3
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db / 1e6

* stage 1 alone, loaded by stage 2 and its sense resistors
let stage1 = db((v(xdut.xch.o1p) - v(xdut.xch.o1n)) / (v(inp) - v(inn)))
meas ac stage1_1mhz_db find stage1 at=1meg
let corner1 = stage1_1mhz_db - 3
meas ac f3db_stage1 when stage1=corner1 fall=1
let f3db_stage1_mhz = f3db_stage1 / 1e6
print gain_1mhz_db f3db_mhz stage1_1mhz_db f3db_stage1_mhz
wrdata bandwidth.txt gain stage1
.endc
.end
