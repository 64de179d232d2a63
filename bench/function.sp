* clugain function: power-up, then 14 gain and fine codes with a 1 MHz tone

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
iref mirror 0 dc 10u

* 10 mVppd differential tone at VCM
vsp src_p 0 dc 0.7 sin(0.7 2.5m 1meg)
vsn src_n 0 dc 0.7 sin(0.7 -2.5m 1meg)

* Gain and fine codes (G, F), 4 us each from 10 us: (0, 0) (6, 0) (0, 5) (1, 0) (7, 0) (1, 3) (2, 0)
* (5, 0) (2, 5) (3, 0) (3, 7) (4, 0) (4, 6) (5, 3), that is 0 30 5 6 30 9 12 30 17 18 23 24 29 30 dB.
* Every coarse code is applied at F = 0, the carries from 5 to 6 dB and from 17 to 18 dB are taken
* directly, and F = 6 and 7 and G = 5 with F above 0 show the two saturations.
vg2 gate2 0 pwl(0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 26u 0 26.001u {vdd} 30u {vdd} 30.001u 0
+ 38u 0 38.001u {vdd} 42u {vdd} 42.001u 0 54u 0 54.001u {vdd})
vg1 gate1 0 pwl(0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 26u 0 26.001u {vdd} 30u {vdd} 30.001u 0
+ 34u 0 34.001u {vdd} 38u {vdd} 38.001u 0 42u 0 42.001u {vdd} 54u {vdd} 54.001u 0)
vg0 gate0 0 pwl(0 0 22u 0 22.001u {vdd} 34u {vdd} 34.001u 0 38u 0 38.001u {vdd} 42u {vdd} 42.001u 0
+ 46u 0 46.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
vf2 fine2 0 pwl(0 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0 42u 0 42.001u {vdd} 46u {vdd} 46.001u 0
+ 50u 0 50.001u {vdd} 54u {vdd} 54.001u 0 58u 0 58.001u {vdd} 62u {vdd} 62.001u 0)
vf1 fine1 0 pwl(0 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0 50u 0 50.001u {vdd} 54u {vdd} 54.001u 0
+ 58u 0 58.001u {vdd})
vf0 fine0 0 pwl(0 0 18u 0 18.001u {vdd} 22u {vdd} 22.001u 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0
+ 42u 0 42.001u {vdd} 46u {vdd} 46.001u 0 50u 0 50.001u {vdd} 54u {vdd} 54.001u 0 62u 0 62.001u {vdd})
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

.control
set wr_singlescale
set wr_vecnames
tran 2n 66u 0 5n uic
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let g2 = v(g2)
let g1 = v(g1)
let g0 = v(g0)
let f2 = v(f2)
let f1 = v(f1)
let f0 = v(f0)
wrdata function.txt vin vout g2 g1 g0 f2 f1 f0
.endc

.include probes.spice
.end
