* clugain model: stage 2 block bench, gain, pole, noise and DC transfer of each setting

.include ../netlist/clugain_wires.spice
.include surround.spice

* stage 2 with its bias and CM loop, loaded by the 2 pF next stage
xbias ibias vcm vbn vdd 0 clugain_bias
xs2 inp inn outp outn sw11 sw10 sw9 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 vbp2 vbn vdd 0 clugain_stage2
xcm2 outp outn vcm vbp2 vbn vdd 0 clugain_cmfb2

* wire loads of the blocks around it; the lines to stage 1 and the gain pins sit on vss
xdec_w 0 0 0 0 0 0 0 0 0 sw11 sw10 sw9 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 0 clugain_dec_wires
xbias_w ibias vcm vbn 0 clugain_bias_wires
xs2_w outp outn vbp2 0 clugain_stage2_wires
xcm2_w vcm vbp2 0 clugain_cmfb_wires

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

* one differential source at VCM through the surround's 50 ohm per side, in place of stage 1's
* output: stage 1's output resistance and stage 2's input make the pole that the stage-1 bench
* fits, where stage 2 loads stage 1, so a source of stage 1's resistance here would count it twice
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

* IBIAS through the surround's mirror
iref mirror 0 dc 10u

* each switch line from its own source through 1 kohm, a decoder cell's output resistance (see
* the gain pins in fixture.spice), set for each setting by model/fit.py
vsw0 line0 0 dc 0
vsw1 line1 0 dc 0
vsw2 line2 0 dc 0
vsw3 line3 0 dc 0
vsw4 line4 0 dc 0
vsw5 line5 0 dc 0
vsw6 line6 0 dc 0
vsw7 line7 0 dc 0
vsw8 line8 0 dc 0
vsw9 line9 0 dc 0
vsw10 line10 0 dc 0
vsw11 line11 0 dc 0
rsw0 line0 sw0 1k
rsw1 line1 sw1 1k
rsw2 line2 sw2 1k
rsw3 line3 sw3 1k
rsw4 line4 sw4 1k
rsw5 line5 sw5 1k
rsw6 line6 sw6 1k
rsw7 line7 sw7 1k
rsw8 line8 sw8 1k
rsw9 line9 sw9 1k
rsw10 line10 sw10 1k
rsw11 line11 sw11 1k

* Every operating point of this bench has needed gmin stepping, so the direct Newton attempt
* before it is skipped, which nearly halves the time of each setting.
.option noopiter

* The analyses are written by model/fit.py.
