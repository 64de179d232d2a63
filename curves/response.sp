* clugain response: differential gain of every code from 100 kHz to 1 GHz

.include ../bench/fixture.spice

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

.include ../bench/probes.spice

* Code 5 is swept last, so the bandwidth measure after the loop reads its sweep.
.control
set wr_singlescale
set wr_vecnames
let high = v(vdd)
set high = $&high
foreach code 0 1 2 3 4 6 7 5
  let bits = $code
  let level2 = floor(bits / 4) * $high
  let level1 = floor((bits - 4 * floor(bits / 4)) / 2) * $high
  let level0 = (bits - 2 * floor(bits / 2)) * $high
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0
  ac dec 40 100k 1g
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata response_code{$code}.txt gain
end

meas ac gain_1mhz_db find gain at=1meg
let corner = gain_1mhz_db - 3
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db / 1e6
print gain_1mhz_db f3db_mhz
.endc
.end
