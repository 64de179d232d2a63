* clugain hd3: third harmonic at 400 mVppd output, 1 MHz, code 5 unless the row sets code

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* amplitude set from the small-signal gain, so that the output is 400 mVppd
.param amplitude=6.3m
vsp src_p 0 dc 0.7 ac 0.5 sin(0.7 {amplitude / 2} 1meg)
vsn src_n 0 dc 0.7 ac -0.5 sin(0.7 {-amplitude / 2} 1meg)

.param code=5
vg2 gate2 0 dc {vdd * floor(code / 4)}
vg1 gate1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg0 gate0 0 dc {vdd * (code - 2 * floor(code / 2))}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let wanted = 0.2 / abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
alterparam amplitude = $&wanted
reset
tran 1n 12u 0 1n
set transient = $curplot
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3.txt vout
setplot $transient
.endc

.include probes.spice
.end
