* clugain fine: gain, bandwidth and input noise of all 31 settings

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
* the offset loop open unless a row sets dcoc = 1
.param dcoc=0
vdcoc loop_enable 0 dc {vdd * dcoc}

.control
op
.endc

.include probes.spice

* Setting N is driven as G = floor(N / 6) and F = N - 6 G, which gives G = 5 and F = 0 at 30 dB.
.control
let high = v(vdd)
set high = $&high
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

  ac dec 40 1meg 1g
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_setting{$setting}_db find gain at=1meg
  let corner = gain_setting{$setting}_db - 3
  meas ac f3db_setting{$setting} when gain=corner fall=1
  let f3db_setting{$setting}_mhz = f3db_setting{$setting} / 1e6
  print gain_setting{$setting}_db f3db_setting{$setting}_mhz

  noise v(outp, outn) vdiff lin 1 1meg 1meg
  let vn_setting{$setting}_nv = inoise_spectrum * 1e9
  print vn_setting{$setting}_nv
  destroy all
end
.endc
.end
