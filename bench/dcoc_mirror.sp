* clugain dcoc_mirror: loop gain of the integrator's level-shifted mirror by double injection at its gate line

.include fixture.spice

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
* the loop under test is on
.param dcoc=1
vdcoc loop_enable 0 dc {vdd * dcoc}

* With the offset loop closed, the last gmin step failed at ss_hot and setting 22, and ngspice's
* 10 us transient fallback left the loop unsettled. A 1e14 ohm shunt on every node, which gives
* the decoder cells' floating inner nodes a level, lets the operating point converge; it moves
* the integrator's DC gain by about 0.001 dB.
.options rshunt=1e14

* measure/dcoc_loop.py writes clugain_channel_gl_open, a copy of the channel whose offset-loop
* block has its gate line split into gl (the follower's side) and gl_load (the mirror's gates).
.subckt clugain_gl_open inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias gl gl_load vdd vss
xch inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 vbp1 vbp2 vbp2 outp outn vdd vss gl gl_load
+ clugain_channel_gl_open
.ends clugain_gl_open

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias gl gl_load vdd 0 clugain_gl_open
vinj gl_load gl dc 0 ac 0
iinj 0 gl_load dc 0 ac 0

.control
op
.endc

.include probes.spice

.control
set wr_singlescale
set wr_vecnames

* voltage injection
alter vinj acmag = 1
ac dec 20 10 1g
let va_re = real(v(gl))
let va_im = imag(v(gl))
let vb_re = real(v(gl_load))
let vb_im = imag(v(gl_load))
wrdata mirror_voltage.txt va_re va_im vb_re vb_im
alter vinj acmag = 0

* current injection
alter iinj acmag = 1
ac dec 20 10 1g
let ia_re = real(i(vinj))
let ia_im = imag(i(vinj))
let ib_re = 1 - ia_re
let ib_im = -ia_im
wrdata mirror_current.txt ia_re ia_im ib_re ib_im
alter iinj acmag = 0
.endc
