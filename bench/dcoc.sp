* clugain dcoc: offset loop's high-pass corner, in-band gain and noise over all 31 settings

.include fixture.spice

xdut inp inn outp outn g2 g1 g0 f2 f1 f0 dcoc vcm ibias vdd 0 clugain

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
iref mirror 0 dc 10u

* one differential source for .ac and .noise, split around VCM
vdiff diff 0 dc 0 ac 1
vcm_in cm_in 0 dc 0.7
esp src_p cm_in diff 0 0.5
esn src_n cm_in diff 0 -0.5

vg2 gate2 0 dc 0
vg1 gate1 0 dc 0
vg0 gate0 0 dc 0
vf2 fine2 0 dc 0
vf1 fine1 0 dc 0
vf0 fine0 0 dc 0
* the deck turns the offset loop on and off itself at every setting
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

* With the offset loop closed, the last gmin step failed at ss_hot and setting 22, and ngspice's
* 10 us transient fallback left the loop unsettled. A 1e14 ohm shunt on every node, which gives
* the decoder cells' floating inner nodes a level, lets the operating point converge; it moves
* the integrator's DC gain by about 0.001 dB.
.options rshunt=1e14

* The bias is printed with the loop on, so that i_dcoc shows the loop's own current.
.control
op
let high = v(vdd)
set high = $&high
alter vdcoc dc = $high
op
.endc

.include probes.spice

* Setting N is driven as G = floor(N / 6) and F = N - 6 G, as in the fine bench. Each setting's
* sweep with the loop on goes to dcoc_settingN.txt, where measure/dcoc.py finds its corner.
.control
set wr_singlescale
set wr_vecnames
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let coarse = floor($setting / 6)
  let fine = $setting - 6 * coarse
  let level = floor(coarse / 4) * $high
  alter vg2 dc = $&level
  let level = floor((coarse - 4 * floor(coarse / 4)) / 2) * $high
  alter vg1 dc = $&level
  let level = (coarse - 2 * floor(coarse / 2)) * $high
  alter vg0 dc = $&level
  let level = floor(fine / 4) * $high
  alter vf2 dc = $&level
  let level = floor((fine - 4 * floor(fine / 4)) / 2) * $high
  alter vf1 dc = $&level
  let level = (fine - 2 * floor(fine / 2)) * $high
  alter vf0 dc = $&level

  * loop on
  alter vdcoc dc = $high
  ac dec 20 10 100meg
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata dcoc_setting{$setting}.txt gain_db
  meas ac gain_on_setting{$setting}_db find gain_db at=1meg
  print gain_on_setting{$setting}_db

  * loop off
  alter vdcoc dc = 0
  ac dec 20 10 100meg
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_off_setting{$setting}_db find gain_db at=1meg
  print gain_off_setting{$setting}_db
  destroy all
end

* noise at code 5 (setting 30, where the loop leaves the pins), loop on and off
alter vdcoc dc = $high
noise v(outp, outn) vdiff lin 1 1meg 1meg
let vn_on_nv = inoise_spectrum * 1e9
print vn_on_nv
destroy all
alter vdcoc dc = 0
noise v(outp, outn) vdiff lin 1 1meg 1meg
let vn_off_nv = inoise_spectrum * 1e9
print vn_off_nv
.endc
.end
