* clugain model: the transistor channel that the model is held to, gain of every code at 1 MHz, and bandwidth and noise at code 5

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* one differential source, split around VCM
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc 0

.control
op
.endc

.include probes.spice

.control
let high = v(vdd)
set high = $&high
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let level2 = floor(bits / 4) * $high
  let level1 = floor((bits - 4 * floor(bits / 4)) / 2) * $high
  let level0 = (bits - 2 * floor(bits / 2)) * $high
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac lin 1 1meg 1meg
  let channel_code{$code}_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  print channel_code{$code}_db
end

* code 5 is the last code with its own gain, and the noise row's code
alter vg2 dc = $high
alter vg1 dc = 0
alter vg0 dc = $high
ac dec 40 1meg 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_ref find gain at=1meg
let corner = gain_ref - 3
meas ac f3db when gain=corner fall=1
let channel_f3db_mhz = f3db / 1e6
print channel_f3db_mhz

* a noise run at one frequency leaves its spectrum as the current plot
noise v(outp, outn) vdiff lin 1 1meg 1meg
let channel_vn_1mhz_nv = inoise_spectrum * 1e9
print channel_vn_1mhz_nv
noise v(outp, outn) vdiff lin 1 10meg 10meg
let channel_vn_10mhz_nv = inoise_spectrum * 1e9
print channel_vn_10mhz_nv
.endc
.end
