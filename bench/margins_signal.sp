* clugain margins under signal: 1 MHz sine at 400 mVppd differential output, at the code that measure/margins.py sets

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* differential peak input; measure/margins.py sets it from the small-signal gain, then from
* the first run's measured fundamental
.param amplitude=0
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

* The transient, its probes and the bias printout are written by measure/margins.py, which
* finds the stages' devices in the netlist that is simulated.
