* clugain model: the offset loop's gain, broken at the sense inputs of the transistor channel

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vbp1 vbp1 vbp2 vbp2 senp senn vdd 0 clugain_channel

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* the input held at VCM, quiet in AC
vdiff diff 0 dc 0
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc 0
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the offset loop closed throughout
.param dcoc=1
vdcoc loop_enable 0 dc {vdd * dcoc}

* Loop break: 1 V differential in series from the outputs to the sense inputs. The sense inputs
* are 150 kohm into gates, far above the outputs' impedance, so a voltage injection reads the loop
* gain. Both sources are 0 V at DC, so the operating point is the closed loop's.
vbreakp senp outp dc 0 ac 0.5
vbreakn outn senn dc 0 ac 0.5

* Every operating point here has needed gmin stepping, as in the channel's bench, so the direct
* Newton attempt is skipped. Every node gets 1 Tohm to ground (1 pA at 1 V, nothing beside the
* 150 kohm sense resistors), because without it setting 22 at ss_hot found no operating point, and
* more gmin steps instead left the loop dead (a loop gain of 0.1) at setting 3.
.option noopiter rshunt=1e12

* The settings, the loop gain records and the tail probes are written by model/fit.py.
