* clugain bias_loop: loop gain of the bias's replica loop that sets vbn, by double injection at vbn

.include fixture.spice

* measure/bias_loop.py breaks the loop in its copy of the netlist: the devices that drive vbn
* (MLS, MVB) move to vbn_drive behind a zero-volt source, so every gate on vbn is the load.
xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

vsp src_p 0 dc 0.7
vsn src_n 0 dc 0.7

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

* voltage injection
alter v.xdut.xch.xbias.vbreak acmag = 1
ac dec 20 10 10g
let va_re = real(v(xdut.xch.xbias.vbn_drive))
let va_im = imag(v(xdut.xch.xbias.vbn_drive))
let vb_re = real(v(xdut.xch.vbn))
let vb_im = imag(v(xdut.xch.vbn))
let iload_re = -real(i(v.xdut.xch.xbias.vbreak))
let iload_im = -imag(i(v.xdut.xch.xbias.vbreak))
wrdata bias_loop_voltage.txt va_re va_im vb_re vb_im iload_re iload_im
alter v.xdut.xch.xbias.vbreak acmag = 0

* current injection
alter i.xdut.xch.xbias.ibreak acmag = 1
ac dec 20 10 10g
let ia_re = real(i(v.xdut.xch.xbias.vbreak))
let ia_im = imag(i(v.xdut.xch.xbias.vbreak))
let ib_re = 1 - ia_re
let ib_im = -ia_im
wrdata bias_loop_current.txt ia_re ia_im ib_re ib_im
alter i.xdut.xch.xbias.ibreak acmag = 0
.endc
