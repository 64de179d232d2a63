* clugain function: power-up, then codes 0 6 1 7 2 5 3 4 with a 1 MHz tone

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 vcm ibias vdd 0 clugain

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
iref mirror 0 dc 10u

* 10 mVppd differential tone at VCM
vsp src_p 0 dc 0.7 sin(0.7 2.5m 1meg)
vsn src_n 0 dc 0.7 sin(0.7 -2.5m 1meg)

* codes 0 6 1 7 2 5 3 4, 4 us each from 10 us
vg2 gate2 0 pwl(0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0
+ 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0 38u 0 38.001u {vdd})
vg1 gate1 0 pwl(0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 22u 0 22.001u {vdd} 30u {vdd} 30.001u 0
+ 34u 0 34.001u {vdd} 38u {vdd} 38.001u 0)
vg0 gate0 0 pwl(0 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 30u 0 30.001u {vdd} 38u {vdd} 38.001u 0)

.control
set wr_singlescale
set wr_vecnames
tran 2n 42u 0 5n uic
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let g2 = v(g2)
let g1 = v(g1)
let g0 = v(g0)
wrdata function.txt vin vout g2 g1 g0
.endc

.include probes.spice
.end
