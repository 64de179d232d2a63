* clugain gain: 1 MHz gain of every code from .ac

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
  let gain_code{$code}_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  print gain_code{$code}_db
end
.endc
.end
