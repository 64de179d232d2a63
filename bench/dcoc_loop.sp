* clugain dcoc_loop: loop gain of the offset loop by double injection at the channel's sense ports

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

* The channel with the offset loop open at its sense ports; the CM loops close as in clugain.
.subckt clugain_sense_open inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias senp senn vdd vss
xch inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 vbp1 vbp2 vbp2 senp senn vdd vss clugain_channel
.ends clugain_sense_open

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias senp senn vdd 0 clugain_sense_open

* Differential injection, half on each side: vinjn and iinjn are turned round so that equal
* magnitudes on both sides give senp - senn one unit above outp - outn, or one unit of current
* into senp and out of senn. Every source is zero at DC, so the operating point is the closed loop's.
vinjp senp outp dc 0 ac 0
vinjn outn senn dc 0 ac 0
iinjp 0 senp dc 0 ac 0
iinjn senn 0 dc 0 ac 0

.control
op
.endc

.include probes.spice

* The settings and both runs of each are written by measure/dcoc_loop.py.
