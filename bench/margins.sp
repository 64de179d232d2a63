* clugain margins: Vds - Vdsat of every bias, tail, bleed and CMFB device at code 5, no signal

.include fixture.spice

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

* The margin probes are written by measure/margins.py, which finds the devices in the netlist
* that is simulated (the drawn stage's devices are renumbered there).
