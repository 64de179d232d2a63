* clugain hd3: third harmonic at 400 mVppd output, 1 MHz, code 5 unless the row sets code

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* first guess from the small-signal gain; the control block rescales it once from the
* measured fundamental, because compression leaves the output 2 to 3% short
.param amplitude=6.3m
vsp src_p 0 dc 0.7 ac 0.5 sin(0.7 {amplitude / 2} 1meg)
vsn src_n 0 dc 0.7 ac -0.5 sin(0.7 {-amplitude / 2} 1meg)

.param code=5
vg2 gate2 0 dc {vdd * floor(code / 4)}
vg1 gate1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg0 gate0 0 dc {vdd * (code - 2 * floor(code / 2))}
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let wanted = 0.2 / abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
set guess = "$&wanted"
alterparam amplitude = $guess
reset

* first pass: fundamental over the last 4 periods, from a 1 ns grid
tran 1n 8u 0 1n
linearize v(outp) v(outn)
let window = time[4000,7999]
let segment = v(outp)[4000,7999] - v(outn)[4000,7999]
let in_phase = 2 * mean(segment * cos(2 * pi * 1meg * window))
let quadrature = 2 * mean(segment * sin(2 * pi * 1meg * window))
let first_pass_ppd = 2 * sqrt(in_phase * in_phase + quadrature * quadrature)
print first_pass_ppd
let wanted = $guess * 0.4 / first_pass_ppd
alterparam amplitude = $&wanted
reset

* second pass at the corrected level
tran 1n 12u 0 1n
set transient = $curplot
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3.txt vout
setplot $transient
.endc

.include probes.spice
.end
